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


@pytest.mark.parametrize("name", ["load", "vmin"])
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_committed_deck_is_the_built_one(kit_name: str, name: str) -> None:
    built = ROOT / "build" / kit_name / "tb" / f"tb_{name}.spice"
    if not built.is_file():
        pytest.fail(f"{built.relative_to(ROOT)} is missing: run `make` first")
    text = bench.finished_deck(kit_name, name, built)
    committed = (ROOT / "benches" / kit_name / f"{name}.spice").read_text()
    assert text == committed
    assert committed.startswith(f"rect5 {name} bench, {kit_name}\n* Generated by `make`")
    assert committed.count("\n.ic ") == 1 and "\n.control" in committed


def test_finished_deck_refuses_a_netlist_without_the_dut(tmp_path: Path) -> None:
    netlist = tmp_path / "tb_load.spice"
    netlist.write_text("** sch_path: x\nVRF rf 0 1\n.control\n.endc\n.end\n")
    with pytest.raises(OlarectError, match="no rect5 instance"):
        bench.finished_deck("sky130", "load", netlist)
    with pytest.raises(OlarectError, match="is missing"):
        bench.finished_deck("sky130", "load", tmp_path / "none.spice")


@pytest.mark.parametrize("windows, tau", [((1.0, 1.5, 1.75), 144.27), ((2.0, 1.5, 1.25), 144.27),
                                          ((0.0, 0.9, 0.99), 43.43)])
def test_time_constant_in_both_directions(windows: tuple[float, float, float], tau: float) -> None:
    """Halving steps over 100-cycle windows give 100 / ln 2 cycles; a tenth gives 100 / ln 10."""
    assert bench.time_constant_cycles(0.0, 0.9, 0.99) == pytest.approx(2 * 43.43, rel=1e-3)
    assert bench.time_constant_cycles(*windows, window_cycles=100) == pytest.approx(tau, rel=1e-4)
    assert bench.time_constant_cycles(1.0, 1.5, 2.5) is None


# The vmin search, run by ngspice on a scripted stand-in for rect5

def standin_deck(threshold_mv: float, unsettled_mv: tuple[float, float] = (0.0, 0.0)) -> str:
    """The committed vmin deck with rect5 replaced by a source: 1.5 V at or above the threshold, 0.3 V below it,
    and inside the unsettled band a 1.5 V output that still falls by about 2 % a window."""
    lines = [line for line in (ROOT / "benches" / "sky130" / "vmin.spice").read_text().splitlines()[1:]
             if not line.startswith(("D", "X", ".ic"))]
    low, high = unsettled_mv
    return "\n".join([
        "vmin search on a stand-in", ".param vdd=0.5", ".temp 27",
        f".param level = {{amp_mv >= {threshold_mv} ? 1.5 : 0.3}}",
        f".param slope = {{(amp_mv > {low}) * (amp_mv < {high}) * 2e3}}",
        ".subckt rect5 rf vdd vss", "B1 vdd vss V = {level} - {slope}*time", ".ends", *lines]) + "\n"


def run_standin(tmp_path: Path, threshold_mv: float, unsettled_mv: tuple[float, float] = (0.0, 0.0)):
    from olarect import spice
    from olarect.kit import load_kit
    kit = load_kit("sky130")
    name = f"vmin_{threshold_mv:g}_{unsettled_mv[0]:g}"
    result = spice.run_one(kit, spice.Run(name, standin_deck(threshold_mv, unsettled_mv), ()), tmp_path)
    found = bench.read_vmin((result.folder / "deck.log").read_text(), name, 27)
    print(found.words())
    return found


@pytest.mark.parametrize("threshold_mv, unsettled_mv, trials, vin_mv", [
    (350, (0, 0), [400, 300, 350, 325], 350),         # a collapsed lower trial makes it bisect
    (450, (0, 0), [400, 450, 425, 437.5], 450),       # 400 mV misses: the least amplitude found is printed
    (250, (280, 320), [400, 300, 350, 325], 325),     # 300 mV reaches 1.5 V but still falls: collapsed
    (100, (0, 0), [400, 300, 250, 225], 225),
    (600, (0, 0), [400, 450, 475, 487.5], None),      # nothing reached 1.0 V: no vin_mv
])
def test_the_search_bisects_and_prints_only_a_settled_trial(tmp_path: Path, threshold_mv: float,
                                                             unsettled_mv: tuple[float, float], trials: list[float],
                                                             vin_mv: float | None) -> None:
    found = run_standin(tmp_path, threshold_mv, unsettled_mv)
    assert [trial.mv for trial in found.trials] == trials
    assert found.vin_mv == vin_mv
    if vin_mv is not None:
        [trial] = [trial for trial in found.trials if trial.mv == vin_mv]
        assert trial.reached and found.drift_pct == pytest.approx(trial.drift_pct)
    if unsettled_mv != (0, 0):
        [middle] = [trial for trial in found.trials if trial.mv == 300]
        assert middle.vout_v >= 1.0 and middle.drift_pct > 0.5 and not middle.reached


def trial_lines(*trials: tuple[float, float, float]) -> str:
    return "".join(f"trial_mv = {mv:g}\ntrial_vout = {vout:g}\ntrial_drift_pct = {drift:g}\n"
                   for mv, vout, drift in trials)


@pytest.mark.parametrize("text, words", [
    (trial_lines((400, 1.5, 0.1), (300, 1.2, 0.1)) + "vin_mv = 400\ndrift_pct = 0.1\n", "not the least trial"),
    (trial_lines((300, 1.2, 0.1), (400, 1.5, 0.1)) + "vin_mv = 300\ndrift_pct = 0.1\n", "first trial was 300"),
    (trial_lines((400, 1.5, 0.1), (300, 1.2, 0.6)) + "vin_mv = 300\ndrift_pct = 0.6\n", "not the least trial"),
    (trial_lines((400, 1.5, 0.1)), "no vin_mv was printed"),
    (trial_lines((400, 1.5, 0.1)) + "vin_mv = 400\n", "expected vin_mv and drift_pct"),
    ("trial_mv = 400\ntrial_vout = 1.5\n", "not printed whole"),
    ("", "not printed whole"),
    (trial_lines(*[(400, 1.5, 0.1)] * 5), "not printed whole"),
])
def test_a_log_that_breaks_the_search_rule_fails(text: str, words: str) -> None:
    with pytest.raises(OlarectError, match=words):
        bench.read_vmin(text, "case", 27)


def test_the_least_reaching_trial_is_found_in_either_order() -> None:
    later_lower = trial_lines((400, 1.5, 0.1), (300, 1.2, 0.2)) + "vin_mv = 300\ndrift_pct = 0.2\n"
    assert bench.read_vmin(later_lower, "case", 27).vin_mv == 300
    later_higher = trial_lines((400, 0.4, 0.1), (450, 1.2, 0.2)) + "vin_mv = 450\ndrift_pct = 0.2\n"
    assert bench.read_vmin(later_higher, "case", 27).vin_mv == 450


def test_committed_testbenches_are_the_generated_ones(tmp_path: Path) -> None:
    import subprocess
    import sys
    subprocess.run([sys.executable, str(ROOT / "xschem" / "tb" / "make_testbenches.py"), str(tmp_path)], check=True)
    for name in ("tb_load.sch", "tb_vmin.sch"):
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / "tb" / name).read_text(), name


def test_an_unsettled_run_whose_vout_stopped_but_wells_move_is_named() -> None:
    """Flat windows with moving wells: no time constant to print, and the words still say it did not settle."""
    flat = block(27, vout=2.0, drift_pct=0.0, well_mv=5.0, windows=(2.0, 2.0))
    words = bench.read_load(log(block(-40), flat, block(60)), "case").windows[1].words()
    print(words)
    assert "NOT SETTLED" in words and "time constant" not in words
