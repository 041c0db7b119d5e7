"""The implant check of SKY130's res_xhigh_po bodies: urpm, psdm and npc enclosure"""
from __future__ import annotations

from pathlib import Path

import pytest

from olarect import implants
from olarect.cli import main
from olarect.isolation import Flat
from olarect.kit import load_kit

from .cases import implant_cases
from .conftest import built_gds, one_line_error

RESISTOR_CELLS = ("rbias", "tcd_n", "tcd_p")


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130", need_pdk=False)


@pytest.fixture(scope="module")
def folder(kit, tmp_path_factory: pytest.TempPathFactory) -> Path:
    """The generated implant layouts, in a scratch folder."""
    out = tmp_path_factory.mktemp("implant_cases")
    for sketch in implant_cases.all_cases(kit):
        sketch.write(out)
    return out


def least(path: Path, cell: str, kit) -> dict[str, implants.Enclosure]:
    return {found.layer: found for found in implants.enclosures(Flat(path, cell, kit))}


@pytest.mark.parametrize("cell", RESISTOR_CELLS)
def test_every_drawn_resistor_cell_passes(cell: str, kit, capsys: pytest.CaptureFixture[str]) -> None:
    """The built cells hold each implant at least at its rule; the layout draws them at urpm 0.20, psdm 0.125
    and npc 0.095 um, which the check must find again."""
    assert implants.run(built_gds(cell), cell, kit) == 0
    assert capsys.readouterr().out.rstrip().endswith("PASS")
    found = least(built_gds(cell), cell, kit)
    assert found["urpm"].least_um == pytest.approx(0.200, abs=1e-6)
    assert found["psdm"].least_um == pytest.approx(0.125, abs=1e-6)
    assert found["npc"].least_um == pytest.approx(0.095, abs=1e-6)


def test_the_draws_survivor_fails_with_its_enclosure(kit, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    """rbias with urpm's edge moved in by 0.13 um leaves 0.07 um round the outer body."""
    path = implant_cases.survivor(built_gds("rbias"), "rbias", kit, tmp_path)
    assert implants.run(path, "rbias", kit) == 1
    out = capsys.readouterr().out
    assert "FAIL  urpm" in out and "least enclosure 0.070 um" in out and out.rstrip().endswith("FAIL")
    found = least(path, "rbias", kit)
    assert found["urpm"].least_um == pytest.approx(0.07, abs=1e-6)
    # Only urpm moved; the cut lies at the cell's left edge, where the spot must be
    assert found["psdm"].passed and found["npc"].passed
    assert found["urpm"].x_um < 0.2


@pytest.mark.parametrize("layer, value, passes", [
    ("urpm", 0.19, False), ("urpm", 0.20, True),
    ("psdm", 0.10, False), ("psdm", 0.11, True),
    ("npc", 0.09, False), ("npc", 0.095, True),
])
def test_each_limit_exactly_and_just_past(layer: str, value: float, passes: bool, folder: Path, kit) -> None:
    cell = f"{layer}_{implant_cases.name_of(value)}"
    found = least(folder / f"{cell}.gds", cell, kit)
    assert found[layer].least_um == pytest.approx(value, abs=1e-6)
    assert found[layer].passed is passes
    assert all(one.passed for name, one in found.items() if name != layer)
    assert implants.run(folder / f"{cell}.gds", cell, kit) == (0 if passes else 1)


@pytest.mark.parametrize("first, second", [(0.25, 0.22), (0.22, 0.25), (0.15, 0.18), (0.18, 0.15)])
def test_the_least_of_two_resistors_is_reported_in_either_order(first: float, second: float, folder: Path,
                                                                 kit) -> None:
    cell = f"pair_{implant_cases.name_of(first)}_{implant_cases.name_of(second)}"
    urpm = least(folder / f"{cell}.gds", cell, kit)["urpm"]
    assert urpm.least_um == pytest.approx(min(first, second), abs=1e-6)
    assert urpm.bodies == 2
    # The spot lies at the body with the smaller enclosure: the left one (x near 0) or the right one (x near 5)
    assert (urpm.x_um < 2.5) == (first < second)
    assert urpm.passed is (min(first, second) >= 0.2)


def test_a_body_outside_urpm_fails(folder: Path, kit) -> None:
    urpm = least(folder / "no_urpm.gds", "no_urpm", kit)["urpm"]
    assert urpm.least_um is None and not urpm.passed
    assert urpm.outside_um2 == pytest.approx(implant_cases.BODY_W_UM * implant_cases.BODY_L_UM, rel=1e-6)
    assert "not inside urpm" in urpm.finding().line()


@pytest.mark.parametrize("cell", ["no_bodies", "empty"])
def test_a_cell_without_a_body_is_one_line(cell: str, folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["implants", str(folder / f"{cell}.gds"), "--kit", "sky130"]) == 2
    one_line_error(capsys, "no res_xhigh_po body")


def test_a_garbled_or_missing_file_is_one_line(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 10)
    assert main(["implants", str(garbled), "--kit", "sky130"]) == 2
    one_line_error(capsys, "cannot be read")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert main(["implants", str(empty), "--kit", "sky130"]) == 2
    one_line_error(capsys, "empty")
    assert main(["implants", str(tmp_path / "absent.gds"), "--kit", "sky130"]) == 2
    one_line_error(capsys, "missing")


@pytest.mark.parametrize("kit_name, words", [("nokit", "nokit"), ("sg13g2", "Rhi.c")])
def test_a_kit_without_the_check_is_one_line(kit_name: str, words: str, capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["implants", str(built_gds("rbias")), "--kit", kit_name]) == 2
    one_line_error(capsys, words)


def test_the_top_cell_is_taken_when_none_is_named(capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["implants", str(built_gds("rbias")), "--kit", "sky130"]) == 0
    assert "cell rbias" in capsys.readouterr().out


def test_two_top_cells_need_a_named_cell(kit, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    first, second = implant_cases.limit_case(kit, "urpm", 0.20), implant_cases.limit_case(kit, "npc", 0.09)
    second.layout.cell(second.cell.cell_index()).name = "other"
    first.layout.create_cell("other").copy_shapes(second.cell)
    path = first.write(tmp_path)
    assert main(["implants", str(path), "--kit", "sky130"]) == 2
    one_line_error(capsys, "2 top cells")
    assert main(["implants", str(path), "--kit", "sky130", "--cell", "other"]) == 1
