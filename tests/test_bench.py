"""Load bench: reading, settling and the corners"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from olarect import bench
from olarect.cli import main
from olarect.errors import OlarectError

from .conftest import ROOT, one_line_error


def block(temp_c: float, vout: float = 2.0, drift_pct: float = 0.01, well_mv: float = 0.1,
          windows: tuple[float, float] = (1.99, 1.998)) -> str:
    """One temperature as ngspice prints it, meas lines included."""
    return (f"vout_w3             =  {vout:e} from=  3.687316e-05 to=  4.424779e-05\n"
            f"temp_c = {temp_c:g}\nvout_w1 = {windows[0]:e}\nvout_w2 = {windows[1]:e}\nvout = {vout:e}\n"
            f"pce_pct = 4.0e+01\ndrift_pct = {drift_pct:e}\nwell_drift_mv = {well_mv:e}\n")


def log(*blocks: str, tempdev: str | None = "tempdev_pct = 1.0e+00\n") -> str:
    return "".join(blocks) + (tempdev or "")


def test_a_full_log_reads_three_temperatures() -> None:
    result = bench.read_load(log(block(-40), block(27), block(60)), "case")
    print([window.words() for window in result.windows])
    assert [window.temp_c for window in result.windows] == [-40, 27, 60]
    assert result.tempdev_pct == 1.0 and result.settled


@pytest.mark.parametrize("drift_pct, well_mv, settled", [
    (0.499, 0.1, True), (0.501, 0.1, False), (0.01, 1.99, True), (0.01, 2.01, False)])
def test_settled_just_inside_and_just_past_each_limit(drift_pct: float, well_mv: float, settled: bool) -> None:
    result = bench.read_load(log(block(-40), block(27, drift_pct=drift_pct, well_mv=well_mv), block(60)), "case")
    print(result.windows[1].words())
    assert result.settled is settled
    assert ("NOT SETTLED" in result.windows[1].words()) is not settled


@pytest.mark.parametrize("text, words", [
    (log(block(-40), block(27)), "temperatures (-40.0, 27.0)"),
    (log(block(27), block(-40), block(60)), "expected"),
    (log(block(-40), block(27), block(60), tempdev=None), "no tempdev_pct"),
    (log(block(-40), block(27).replace("pce_pct = 4.0e+01\n", ""), block(60)), "27 C block printed no pce_pct"),
    (log(block(-40), block(27).replace("drift_pct = 1.000000e-02", "drift_pct = nan"), block(60)), "not finite"),
    (log(block(-40), block(27).replace("vout = 2.000000e+00", "vout = 2.0x"), block(60)), "is not a number"),
    ("", "printed the temperatures ()"),
])
def test_a_missing_or_garbled_figure_fails(text: str, words: str) -> None:
    with pytest.raises(OlarectError, match=re.escape(words)):
        bench.read_load(text, "case")


@pytest.mark.parametrize("windows, limit", [
    ((1.0, 1.5, 1.75), 2.0),       # rising towards 2 V
    ((2.0, 1.5, 1.25), 1.0),       # falling towards 1 V
    ((1.5, 1.0, 0.75), 0.5),
])
def test_exponential_limit_in_both_directions(windows: tuple[float, float, float], limit: float) -> None:
    assert bench.exponential_limit(*windows) == pytest.approx(limit)


@pytest.mark.parametrize("windows", [(1.0, 1.5, 2.5), (1.0, 1.5, 1.0), (1.0, 1.0, 1.2)])
def test_windows_that_do_not_decay_have_no_limit(windows: tuple[float, float, float]) -> None:
    assert bench.exponential_limit(*windows) is None


def test_an_unsettled_fall_towards_zero_is_called_the_dead_state() -> None:
    falling = block(27, vout=0.6, drift_pct=33.0, windows=(1.8, 1.0))
    words = bench.read_load(log(block(-40), falling, block(60)), "case").windows[1].words()
    print(words)
    assert "heading for the dead state" in words
    slow = block(27, vout=1.9, drift_pct=1.0, windows=(1.7, 1.85))
    words = bench.read_load(log(block(-40), slow, block(60)), "case").windows[1].words()
    print(words)
    assert "settling slowly" in words


@pytest.mark.parametrize("kit_name, names", [
    ("sky130", ["tt", "ss_low", "ss_high", "ff_low", "ff_high"]),
    ("sg13g2", ["tt", "ss_wcs", "ss_bcs", "ff_wcs", "ff_bcs"]),
])
def test_the_locked_corners_are_read(kit_name: str, names: list[str]) -> None:
    found = bench.corners(kit_name, ROOT)
    assert list(found) == names
    assert all(corner.vdd == 0.5 and corner.temp == 27 for corner in found.values())


def test_unknown_corner_bench_and_kit(capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["bench", "load", "--kit", "sky130", "--corner", "xx"]) == 2
    one_line_error(capsys, "no corner 'xx'")
    assert main(["bench", "vmax", "--kit", "sky130", "--corner", "tt"]) == 2
    one_line_error(capsys, "unknown bench 'vmax'")
    assert main(["bench", "load", "--kit", "nokit", "--corner", "tt"]) == 2
    one_line_error(capsys, "unknown kit 'nokit'")


def test_a_missing_table_or_deck_fails(tmp_path: Path) -> None:
    with pytest.raises(OlarectError, match="specification table .* is missing"):
        bench.corners("sky130", tmp_path)
    with pytest.raises(OlarectError, match="bench deck .* is missing"):
        bench.deck_body(tmp_path / "load.spice")
    (tmp_path / "load.spice").write_text("title\nV1 a 0 1\n.end\n")
    with pytest.raises(OlarectError, match="no control block"):
        bench.deck_body(tmp_path / "load.spice")


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_committed_deck_is_the_built_one(kit_name: str) -> None:
    built = ROOT / "build" / kit_name / "tb" / "tb_load.spice"
    if not built.is_file():
        pytest.fail(f"{built.relative_to(ROOT)} is missing: run `make` first")
    text = bench.finished_deck(kit_name, "load", built)
    committed = (ROOT / "benches" / kit_name / "load.spice").read_text()
    assert text == committed
    assert committed.startswith(f"rect5 load bench, {kit_name}\n* Generated by `make`")
    assert committed.count("\n.ic ") == 1 and "\n.control" in committed


def test_finished_deck_refuses_a_netlist_without_the_dut(tmp_path: Path) -> None:
    netlist = tmp_path / "tb_load.spice"
    netlist.write_text("** sch_path: x\nVRF rf 0 1\n.control\n.endc\n.end\n")
    with pytest.raises(OlarectError, match="no rect5 instance"):
        bench.finished_deck("sky130", "load", netlist)
    with pytest.raises(OlarectError, match="is missing"):
        bench.finished_deck("sky130", "load", tmp_path / "none.spice")
