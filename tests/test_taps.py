"""Tap check"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from olarect.cli import main
from olarect.isolation import Flat, Nets, bodies, taps
from olarect.kit import load_kit

from .cases import layout_cases
from .conftest import built_gds, one_line_error


def findings(kit_name: str, gds: Path, cell: str | None = None):
    return taps(Flat(gds, cell or gds.stem, load_kit(kit_name, need_pdk=False)))


def only(results, what: str):
    [finding] = [finding for finding in results if finding.what == what]
    return finding


def nm(um: float) -> int:
    return round(um * 1000)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("cell", ["tcd_n", "tcd_p", "rbias"])
def test_built_cells_pass(kit_name: str, cell: str) -> None:
    results = findings(kit_name, built_gds(cell, kit_name), cell)
    print("\n".join(finding.line() for finding in results))
    assert all(finding.passed for finding in results), [finding.line() for finding in results]
    assert only(results, "substrate").passed


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_tcd_n_holds_three_bodies(kit_name: str) -> None:
    results = findings(kit_name, built_gds("tcd_n", kit_name), "tcd_n")
    assert sorted(finding.what for finding in results) == ["isolated p-well", "n-well", "substrate"]


@pytest.mark.parametrize("cell, body, net", [
    ("tcd_n", "isolated p-well", "PW"),
    ("tcd_n", "n-well", "DNW"),
    ("tcd_p", "n-well", "NW"),
])
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_well_taps_carry_the_well_names(kit_name: str, cell: str, body: str, net: str) -> None:
    """Each well's taps lie on a net labelled with the well's name, so that extraction keeps it."""
    flat = Flat(built_gds(cell, kit_name), cell, load_kit(kit_name, need_pdk=False))
    nets = Nets(flat)
    [well] = [found for found in bodies(flat) if found.what == body]
    contacts = flat.region(flat.setting("stack")[0]) & well.taps
    names = {nets.tie(db.Region(polygon))[1] for polygon in contacts.each()}
    print(f"{kit_name} {cell} {body}: {contacts.count()} tap contacts on {sorted(names)}")
    assert names == {net}


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_tcd_p_without_its_substrate_tap_fails(kit_name: str, tmp_path: Path) -> None:
    """The random layout-fault draw's survivor on SKY130: drc and lvs pass it, the tap check must not."""
    kit = load_kit(kit_name, need_pdk=False)
    gds = layout_cases.without_substrate_tap(built_gds("tcd_p", kit_name), "tcd_p", kit, tmp_path)
    results = findings(kit_name, gds, "tcd_p")
    print("\n".join(finding.line() for finding in results))
    substrate = only(results, "substrate")
    assert not substrate.passed
    assert "no contacted p-tap" in substrate.detail
    assert only(results, "n-well").passed


@pytest.mark.parametrize("body, case, rule_key", [
    ("substrate", "substrate_reach_{}nm_vss", "latchup_ptap"),
    ("n-well", "nwell_reach_{}nm", "latchup_ntap"),
])
@pytest.mark.parametrize("past_nm, passes", [(0, True), (5, False)])
def test_reach_at_and_one_grid_step_past_the_rule(cases: tuple[str, Path], body: str, case: str, rule_key: str,
                                                  past_nm: int, passes: bool) -> None:
    """A diffusion exactly at the latch-up distance passes and one grid step farther fails."""
    kit_name, folder = cases
    limit = load_kit(kit_name, need_pdk=False).rule(rule_key)
    finding = only(findings(kit_name, folder / f"{case.format(nm(limit) + past_nm)}.gds"), body)
    assert finding.passed == passes, finding.line()
    assert f" {limit + past_nm / 1000:.3f} um from one" in finding.detail


@pytest.mark.parametrize("order", ["5000nm_12000nm", "12000nm_5000nm"])
def test_farthest_diffusion_in_either_order(cases: tuple[str, Path], order: str) -> None:
    """The figure is the drawn distance of the farther diffusion, whichever is drawn first."""
    kit_name, folder = cases
    finding = only(findings(kit_name, folder / f"substrate_reach_{order}_vss.gds"), "substrate")
    assert finding.passed
    assert "farthest n-diffusion 12.000 um" in finding.detail


def test_substrate_tap_on_another_net_fails(cases: tuple[str, Path]) -> None:
    kit_name, folder = cases
    finding = only(findings(kit_name, folder / "substrate_reach_5000nm_gnd.gds"), "substrate")
    assert not finding.passed
    assert "on VSS" in finding.detail and "GND" in finding.detail


def test_contact_without_metal_fails(cases: tuple[str, Path]) -> None:
    kit_name, folder = cases
    finding = only(findings(kit_name, folder / "substrate_contact_only.gds"), "substrate")
    assert not finding.passed
    assert "no contacted p-tap" in finding.detail


def run(argv: list[str]) -> int:
    print("olarect", " ".join(argv))
    return main(argv)


def test_exit_status(cases: tuple[str, Path], capsys: pytest.CaptureFixture[str]) -> None:
    kit_name, folder = cases
    assert run(["taps", str(folder / "substrate_reach_5000nm_12000nm_vss.gds"), "--kit", kit_name,
                "--cell", "substrate_reach_5000nm_12000nm_vss"]) == 0
    assert run(["taps", str(folder / "substrate_contact_only.gds"), "--kit", kit_name,
                "--cell", "substrate_contact_only"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].endswith("1 checked, 0 pass, 1 fail: FAIL")


@pytest.mark.parametrize("content, words", [
    (None, "is missing"),
    (b"", "is empty"),
    (b"\x00\x06\x00\x02\x02\x58garbled", "cannot be read"),
])
def test_bad_layout_file(tmp_path: Path, capsys: pytest.CaptureFixture[str], content: bytes | None, words: str) -> None:
    gds = tmp_path / "cell.gds"
    if content is not None:
        gds.write_bytes(content)
    assert run(["taps", str(gds), "--kit", "sky130", "--cell", "cell"]) == 2
    one_line_error(capsys, words)


def test_unknown_kit(capsys: pytest.CaptureFixture[str]) -> None:
    assert run(["taps", str(built_gds("rbias")), "--kit", "nokit", "--cell", "rbias"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
