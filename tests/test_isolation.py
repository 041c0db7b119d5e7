"""Isolation check"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from olarect.cli import main
from olarect.design import load_record
from olarect.isolation import Flat, isolation
from olarect.kit import load_kit

from .cases import layout_cases
from .conftest import ROOT, built_gds, one_line_error


def findings(kit_name: str, gds: Path):
    kit = load_kit(kit_name, need_pdk=False)
    return isolation(Flat(gds, gds.stem, kit))


def test_enclosure_exactly_at_the_rule_passes(cases: tuple[str, Path]) -> None:
    kit_name, folder = cases
    rule = load_kit(kit_name, need_pdk=False).rule("isolation_over_gate")
    [finding] = findings(kit_name, folder / f"enclosure_{round(rule * 1000)}nm.gds")
    assert finding.passed, finding.line()
    assert f"by {rule:.3f} um" in finding.detail


def test_enclosure_one_grid_step_short_fails(cases: tuple[str, Path]) -> None:
    kit_name, folder = cases
    rule = load_kit(kit_name, need_pdk=False).rule("isolation_over_gate")
    [finding] = findings(kit_name, folder / f"enclosure_{round(rule * 1000) - 5}nm.gds")
    assert not finding.passed
    assert f"by {rule - 0.005:.3f} um" in finding.detail


@pytest.mark.parametrize("name, bare_x", [("pair_bare_left", 0.0), ("pair_bare_right", 20.0)])
def test_pair_reports_the_bare_device(cases: tuple[str, Path], name: str, bare_x: float) -> None:
    kit_name, folder = cases
    results = findings(kit_name, folder / f"{name}.gds")
    failed = [finding for finding in results if not finding.passed]
    assert len(results) == 2 and len(failed) == 1
    assert failed[0].x_um == pytest.approx(bare_x + layout_cases.GATE_L_UM / 2)
    assert "outside" in failed[0].detail


def test_count_against_a_klayout_boolean(cases: tuple[str, Path]) -> None:
    """The check's count of unisolated gates equals gate AND n-diffusion NOT isolation well, counted apart."""
    kit_name, folder = cases
    gds = folder / "mixed_3_isolated_2_bare.gds"
    kit = load_kit(kit_name, need_pdk=False)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def layer(key: str) -> db.Region:
        index = layout.find_layer(*kit.layer(kit.data["checks"][key]))
        return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()

    diffusion = layer("diffusion")
    if kit.data["checks"]["n_implant"]:
        diffusion &= layer("n_implant")
    else:
        diffusion -= layer("p_implant")
    bare = (layer("gate") & diffusion) - layer("isolation")
    results = findings(kit_name, gds)
    assert bare.count() == 2
    assert sum(not finding.passed for finding in results) == bare.count()
    assert len(results) == 5


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_built_tcd_n_passes(kit_name: str) -> None:
    gds = built_gds("tcd_n", kit_name)
    results = findings(kit_name, gds)
    print("\n".join(finding.line() for finding in results))
    sizes = load_record(ROOT / "designs" / f"{kit_name}.toml", kit_name, cells=("tcd_n",))["tcd_n"]
    assert len(results) == sizes["mn_nf"] + sizes["mbn_nf"] + 2
    assert all(finding.passed for finding in results), [finding.line() for finding in results]


def run(argv: list[str]) -> int:
    print("olarect", " ".join(argv))
    return main(argv)


def test_exit_status(cases: tuple[str, Path], capsys: pytest.CaptureFixture[str]) -> None:
    kit_name, folder = cases
    rule_nm = round(load_kit(kit_name, need_pdk=False).rule("isolation_over_gate") * 1000)
    assert run(["isolation", str(folder / f"enclosure_{rule_nm}nm.gds"), "--kit", kit_name,
                "--cell", f"enclosure_{rule_nm}nm"]) == 0
    assert run(["isolation", str(folder / "pair_bare_left.gds"), "--kit", kit_name, "--cell", "pair_bare_left"]) == 1
    out = capsys.readouterr().out
    assert out.splitlines()[-1].endswith("2 checked, 1 pass, 1 fail: FAIL")


@pytest.mark.parametrize("content, words", [
    (None, ("is missing",)),
    (b"", ("is empty",)),
    (b"\x00\x06\x00\x02\x02\x58garbled", ("cannot be read",)),
    (b"not a layout at all\n", ("cannot be read",)),
])
def test_bad_layout_file(tmp_path: Path, capsys: pytest.CaptureFixture[str], content: bytes | None,
                         words: tuple[str, ...]) -> None:
    gds = tmp_path / "cell.gds"
    if content is not None:
        gds.write_bytes(content)
    assert run(["isolation", str(gds), "--kit", "sky130", "--cell", "cell"]) == 2
    one_line_error(capsys, *words)


def test_unknown_cell_and_kit(cases: tuple[str, Path], capsys: pytest.CaptureFixture[str]) -> None:
    _kit_name, folder = cases
    gds = str(folder / "pair_bare_left.gds")
    assert run(["isolation", gds, "--kit", "sky130", "--cell", "nocell"]) == 2
    one_line_error(capsys, "no cell 'nocell'")
    assert run(["isolation", gds, "--kit", "nokit", "--cell", "pair_bare_left"]) == 2
    one_line_error(capsys, "unknown kit 'nokit'")


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_cell_without_nmos_is_an_error(kit_name: str, capsys: pytest.CaptureFixture[str]) -> None:
    assert run(["isolation", str(built_gds("tcd_p", kit_name)), "--kit", kit_name, "--cell", "tcd_p"]) == 2
    one_line_error(capsys, "has no NMOS gate")


def test_kit_without_check_data(cases: tuple[str, Path]) -> None:
    from olarect.errors import OlarectError
    from olarect.kit import Kit
    _kit_name, folder = cases
    kit = load_kit("sky130", need_pdk=False)
    bare = Kit(kit.name, {key: value for key, value in kit.data.items() if key != "checks"})
    with pytest.raises(OlarectError, match=r"no \[checks\] section"):
        Flat(folder / "pair_bare_left.gds", "pair_bare_left", bare)
