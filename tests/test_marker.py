"""The 5 V marker check of SKY130: every diffusion and tap of a 5 V cell inside hvi by diff/tap.22"""
from __future__ import annotations

from pathlib import Path

import pytest

from olarect import marker
from olarect.cli import main
from olarect.errors import OlarectError
from olarect.isolation import Flat
from olarect.kit import load_kit
from olarect.layout.draw import Drawing

from .cases import marker_cases
from .conftest import built_gds, one_line_error

MARKED_CELLS = ("tcd_n", "tcd_p")


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130", need_pdk=False)


@pytest.fixture(scope="module")
def folder(kit, tmp_path_factory: pytest.TempPathFactory) -> Path:
    """The generated marker layouts, in a scratch folder."""
    out = tmp_path_factory.mktemp("marker_cases")
    for sketch in marker_cases.all_cases(kit):
        sketch.write(out)
    return out


def found(path: Path, cell: str, kit) -> list[marker.Marked]:
    return marker.marked(Flat(path, cell, kit))


@pytest.mark.parametrize("cell", MARKED_CELLS)
def test_every_built_5v_cell_passes_at_the_drawn_enclosure(cell: str, kit, capsys: pytest.CaptureFixture[str]) -> None:
    """The layout draws hvi diff/tap.22 past the outermost diffusion and tap, which the check must find again."""
    assert marker.run(built_gds(cell), cell, kit) == 0
    assert capsys.readouterr().out.rstrip().endswith("PASS")
    least = marker.worst(found(built_gds(cell), cell, kit))
    assert least.least_um == pytest.approx(0.180, abs=1e-6)


@pytest.mark.parametrize("cell", MARKED_CELLS)
def test_a_built_cell_with_the_marker_edge_moved_in_fails_with_its_enclosure(
        cell: str, kit, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    """hvi's bottom edge 0.055 um higher leaves the substrate tap row 0.125 um of it, the implant's own reach."""
    path = marker_cases.moved_in(built_gds(cell), cell, kit, tmp_path, 0.055)
    assert marker.run(path, cell, kit) == 1
    out = capsys.readouterr().out
    assert "FAIL  tap" in out and "inside hvi by 0.125 um" in out and out.rstrip().endswith("FAIL")
    assert marker.worst(found(path, cell, kit)).least_um == pytest.approx(0.125, abs=1e-6)


@pytest.mark.parametrize("layer, value, passes", [
    ("diff", 0.175, False), ("diff", 0.18, True), ("tap", 0.175, False), ("tap", 0.18, True),
])
def test_each_layer_exactly_at_and_just_past_the_limit(layer: str, value: float, passes: bool, folder: Path,
                                                       kit) -> None:
    cell = f"{layer}_{marker_cases.name_of(value)}"
    (one,) = found(folder / f"{cell}.gds", cell, kit)
    assert one.layer == layer
    assert one.least_um == pytest.approx(value, abs=1e-6)
    assert one.passed is passes
    assert marker.run(folder / f"{cell}.gds", cell, kit) == (0 if passes else 1)


@pytest.mark.parametrize("first, second", [(0.20, 0.175), (0.175, 0.20), (0.19, 0.22), (0.22, 0.19)])
def test_the_least_of_two_shapes_is_the_worst_in_either_order(first: float, second: float, folder: Path,
                                                              kit) -> None:
    cell = f"pair_{marker_cases.name_of(first)}_{marker_cases.name_of(second)}"
    both = found(folder / f"{cell}.gds", cell, kit)
    least = marker.worst(both)
    assert len(both) == 2
    assert least.least_um == pytest.approx(min(first, second), abs=1e-6)
    # The worst is the diffusion on the left (x near 0) or the tap on the right (x near 5)
    assert least.layer == ("diff" if first < second else "tap")
    assert (least.x_um < 2.5) == (first < second)
    assert marker.run(folder / f"{cell}.gds", cell, kit) == (0 if min(first, second) >= 0.18 else 1)


def test_a_shape_across_the_marker_edge_is_worse_than_any_enclosure(folder: Path, kit,
                                                                    capsys: pytest.CaptureFixture[str]) -> None:
    both = found(folder / "straddle.gds", "straddle", kit)
    least = marker.worst(both)
    assert least.layer == "diff" and least.least_um is None and not least.passed
    assert least.outside_um2 == pytest.approx(marker_cases.SHAPE_W_UM / 2 * marker_cases.SHAPE_H_UM, rel=1e-6)
    assert marker.worst(list(reversed(both))) == least
    assert marker.run(folder / "straddle.gds", "straddle", kit) == 1
    assert "FAIL  diff" in capsys.readouterr().out


def test_a_cell_without_the_marker_fails(folder: Path, kit, capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["marker", str(folder / "no_hvi.gds"), "--kit", "sky130"]) == 1
    assert "not inside hvi" in capsys.readouterr().out


def test_a_cell_without_diffusion_or_tap_is_one_line(folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["marker", str(folder / "no_shapes.gds"), "--kit", "sky130"]) == 2
    one_line_error(capsys, "no diff or tap")


def test_a_garbled_or_missing_file_is_one_line(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 10)
    assert main(["marker", str(garbled), "--kit", "sky130"]) == 2
    one_line_error(capsys, "cannot be read")
    assert main(["marker", str(tmp_path / "absent.gds"), "--kit", "sky130"]) == 2
    one_line_error(capsys, "missing")


@pytest.mark.parametrize("kit_name, words", [("nokit", "nokit"), ("sg13g2", "no [marker] section")])
def test_a_kit_without_the_check_is_one_line(kit_name: str, words: str, capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["marker", str(built_gds("tcd_n")), "--kit", kit_name, "--cell", "tcd_n"]) == 2
    one_line_error(capsys, words)


def test_an_outline_of_layers_with_nothing_drawn_stops_the_drawing(kit) -> None:
    """The marker is drawn from the outline of the diffusions and taps, which a cell without them lacks."""
    drawing = Drawing(kit, "bare")
    with pytest.raises(OlarectError, match="nothing drawn on diff, tap"):
        drawing.bbox("diff", "tap")
