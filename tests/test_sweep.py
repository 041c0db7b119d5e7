"""Half-wave TCD sweep"""
from __future__ import annotations

import re
import tomllib
from dataclasses import astuple, replace
from pathlib import Path

import pytest

from olarect import spice, sweep, sweep_report
from olarect.cli import main
from olarect.design import load_record
from olarect.errors import OlarectError
from olarect.kit import load_kit
from olarect.sweep import Diode, Point

from .conftest import ROOT, listed_miss, one_line_error

KITS = ("sky130", "sg13g2")
CASES = ROOT / "tests" / "cases"


def point(vb_v: float, pce_pct: float = 10.0, vce: float = 0.1, drift_pct: float = 0.0, vout_v: float | None = None,
          pin_w: float = 1e-6, device: str = "n", well_drift_mv: float = 0.0) -> Point:
    vout = vce * sweep.AMPLITUDE_V if vout_v is None else vout_v
    return Point(device, "coarse", "tt", 27, vb_v, vout, vce, pin_w, pce_pct * pin_w / 100, pce_pct, drift_pct,
                 vout - 0.01, well_drift_mv, 400)


def diode_of(points: list[Point], device: str = "n") -> Diode:
    return Diode(device, "tt", 27, "model", 8.0, 0.5, 2, 0.74, 1.6e-6, tuple(points))


def curve(pce: list[float]) -> list[Point]:
    return [point(round(0.1 * index, 4), value) for index, value in enumerate(pce)]


# Peak picker

def test_peak_is_found_in_either_order() -> None:
    rising = curve([1.0, 5.0, 7.0, 6.0])
    falling = curve([6.0, 7.0, 5.0, 1.0])
    for points, expected in ((rising, 0.2), (falling, 0.1)):
        print(f"peak of {[p.pce_pct for p in points]}")
        assert sweep.pick_peak(points).vb_v == expected
        assert sweep.pick_peak(list(reversed(points))).vb_v == expected


@pytest.mark.parametrize("pce", [[9.0, 5.0, 3.0, 1.0], [1.0, 3.0, 5.0, 9.0]])
def test_peak_at_an_edge_fails(pce: list[float]) -> None:
    with pytest.raises(OlarectError, match="edge"):
        sweep.pick_peak(curve(pce))


def test_flat_peak_fails_and_a_just_distinct_one_passes() -> None:
    step = sweep.FLAT_PCT
    with pytest.raises(OlarectError, match="flat"):
        sweep.pick_peak(curve([1.0, 5.0 - 0.9 * step, 5.0, 5.0 - 0.9 * step, 2.0]))
    assert sweep.pick_peak(curve([1.0, 5.0 - 0.9 * step, 5.0, 5.0 - 1.1 * step, 2.0])).vb_v == 0.2


def test_too_few_points_fail() -> None:
    with pytest.raises(OlarectError, match="at least 3"):
        sweep.pick_peak(curve([1.0, 2.0]))


# Shape checks

def test_vce_fall_just_past_tolerance_fails() -> None:
    tolerance = sweep.VCE_DROP_TOLERANCE
    inside = [point(0.1, vce=0.4), point(0.2, vce=0.4 * (1 - 0.99 * tolerance))]
    outside = [point(0.1, vce=0.4), point(0.2, vce=0.4 * (1 - 1.01 * tolerance))]
    sweep.check_vce_rises(inside, vt_v=0.7)
    with pytest.raises(OlarectError, match="VCE falls"):
        sweep.check_vce_rises(list(reversed(outside)), vt_v=0.7)


def test_vce_fall_past_vt_is_not_held() -> None:
    sweep.check_vce_rises([point(0.7, vce=0.5), point(0.8, vce=0.52), point(0.9, vce=0.4)], vt_v=-0.75)


def test_vce_fall_below_the_floor_is_judged_against_the_floor() -> None:
    floor_vce = sweep.VOUT_FLOOR_V / sweep.AMPLITUDE_V
    allowed = sweep.VCE_DROP_TOLERANCE * floor_vce
    sweep.check_vce_rises([point(0.1, vce=0.001), point(0.2, vce=0.001 - 0.99 * allowed)], vt_v=0.7)
    with pytest.raises(OlarectError, match="VCE falls"):
        sweep.check_vce_rises([point(0.1, vce=0.001), point(0.2, vce=0.001 - 1.01 * allowed)], vt_v=0.7)


@pytest.mark.parametrize("vt_v", [0.72, -0.72])
def test_peak_at_vt_fails(vt_v: float) -> None:
    sweep.check_peak_below_vt(point(0.719), vt_v)
    with pytest.raises(OlarectError, match="not below"):
        sweep.check_peak_below_vt(point(0.72), vt_v)


def test_drift_just_past_limit_fails() -> None:
    limit = sweep.DRIFT_LIMIT_PCT
    sweep.check_point(point(0.5, vout_v=0.2, drift_pct=limit))
    with pytest.raises(OlarectError, match="did not settle"):
        sweep.check_point(point(0.5, vout_v=0.2, drift_pct=limit * 1.01))


def test_well_drift_just_past_limit_fails() -> None:
    limit_mv = 1e3 * sweep.settle.WELL_DRIFT_LIMIT_V
    sweep.check_point(point(0.5, vout_v=0.2, well_drift_mv=0.99 * limit_mv))
    with pytest.raises(OlarectError, match="well drift"):
        sweep.check_point(point(0.5, vout_v=0.2, well_drift_mv=limit_mv))


def test_drift_of_a_tiny_output_is_judged_against_the_floor() -> None:
    """1 mV output: 0.5 % drift is 5 uV, exactly 0.1 % of the 5 mV floor."""
    sweep.check_point(point(0.0, vout_v=0.001, drift_pct=0.5))
    with pytest.raises(OlarectError, match="did not settle"):
        sweep.check_point(point(0.0, vout_v=0.001, drift_pct=0.51))


def test_input_power_of_wrong_sign_fails() -> None:
    with pytest.raises(OlarectError, match="not positive"):
        sweep.check_point(point(0.5, pin_w=-1e-6))


def test_fine_grid_lies_between_the_neighbours() -> None:
    coarse = [0.0, 0.06, 0.12, 0.18]
    grid = sweep.fine_grid(list(reversed(coarse)), 0.12)
    assert len(grid) == 2 * sweep.FINE_POINTS and 0.06 < min(grid) and max(grid) < 0.18 and 0.12 not in grid
    with pytest.raises(OlarectError, match="edge"):
        sweep.fine_grid(coarse, 0.18)


# Sweep table

def test_table_round_trip(tmp_path: Path) -> None:
    cold = [Point("p", "fine", "ss", -40, *astuple(one)[4:]) for one in curve([2.0, 4.0, 3.0])]
    diodes = [diode_of(curve([1.0, 3.0, 2.0])), Diode("p", "ss", -40, "model", 8.0, 0.5, 2, -0.9, 1.6e-6, tuple(cold))]
    path = tmp_path / "sweep.csv"
    sweep.write_csv(diodes, path, "# Written by a test.\n")
    for read, written in zip(sweep.read_csv(path), [one for diode in diodes for one in diode.points], strict=True):
        assert astuple(read)[:4] + (read.settle_cycles,) == astuple(written)[:4] + (written.settle_cycles,)
        assert astuple(read)[4:-1] == pytest.approx(astuple(written)[4:-1], rel=1e-5)


@pytest.mark.parametrize("old, new, words", [
    ("n,coarse,tt,27,0.1,", "n,coarse,tt,27,wide,", "row 3 is garbled"),
    ("n,coarse,tt,27,0.1,", "x,coarse,tt,27,0.1,", "row 3 is garbled"),
    ("n,coarse,tt,27,0.1,", "n,coarse,tt,27,nan,", "row 3 is garbled"),
    ("n,coarse,tt,27,0.1,", "n,coarse,hot,27,0.1,", "row 3 is garbled"),
    ("n,coarse,tt,27,0.1,", "n,coarse,tt,27.5,0.1,", "row 3 is garbled"),
    (",400\n", ",400.5\n", "garbled"),
    ("device,stage", "device,step", "columns"),
])
def test_garbled_table_fails(tmp_path: Path, old: str, new: str, words: str) -> None:
    path = tmp_path / "sweep.csv"
    sweep.write_csv([diode_of(curve([1.0, 3.0, 2.0]))], path, "")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(OlarectError, match=words):
        sweep.read_csv(path)


def test_missing_or_empty_table_fails(tmp_path: Path) -> None:
    with pytest.raises(OlarectError, match="missing"):
        sweep.read_csv(tmp_path / "absent.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("# Nothing here.\n" + ",".join(sweep.CSV_FIELDS) + "\n")
    with pytest.raises(OlarectError, match="no points"):
        sweep.read_csv(empty)


# Command

def test_unknown_kit_is_one_line(capsys: pytest.CaptureFixture[str], tmp_path: Path) -> None:
    assert main(["sweep", "--kit", "nokit", "--out", str(tmp_path)]) == 2
    one_line_error(capsys, "nokit")
    assert not any(tmp_path.iterdir())


def test_no_cores_is_one_line(capsys: pytest.CaptureFixture[str], tmp_path: Path) -> None:
    assert main(["sweep", "--kit", "sky130", "--cores", "0", "--out", str(tmp_path)]) == 2
    one_line_error(capsys, "at least 1")
    assert not any(tmp_path.iterdir())


def test_missing_pdk_root_is_one_line(capsys: pytest.CaptureFixture[str], tmp_path: Path,
                                      monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.delenv("PDK_ROOT")
    assert main(["sweep", "--kit", "sky130", "--out", str(tmp_path)]) == 2
    one_line_error(capsys, "PDK_ROOT")


def test_sweep_needs_only_the_diode_cells_of_the_record(tmp_path: Path) -> None:
    text = (ROOT / "designs" / "sg13g2.toml").read_text()
    path = tmp_path / "sg13g2.toml"
    path.write_text(text[:text.index("[rbias]")] + text[text.index("[stage]"):])
    swept = tomllib.loads((CASES / "sweep_sg13g2.toml").read_text())["n"]["w_um"]
    assert load_record(path, "sg13g2", cells=("tcd_n", "tcd_p"))["tcd_n"]["mn_w_um"] == swept
    with pytest.raises(OlarectError, match=r"no \[rbias\] section"):
        load_record(path, "sg13g2")


# The committed sweeps

def committed(kit: str) -> tuple[dict, list[Diode]]:
    """The committed summary and every committed curve, each with the VT and sizes its summary table gives."""
    summary = tomllib.loads((CASES / f"sweep_{kit}.toml").read_text())
    points = sweep.read_csv(CASES / f"sweep_{kit}.csv")
    diodes = []
    for case in sweep.sweep_cases():
        mine = tuple(one for one in points if (one.device, one.corner, one.temp_c) == (case.device, case.corner,
                                                                                       case.temp_c))
        probe = Diode(case.device, case.corner, case.temp_c, "", 0, 0, 0, 0, 0, mine)
        entry = summary
        for key in sweep.summary_table(probe).split("."):
            entry = entry[key]
        diodes.append(Diode(case.device, case.corner, case.temp_c, entry["model"], entry["w_um"], entry["l_um"],
                            entry["nf"], entry["vt_v"], entry["vt_current_a"], mine))
    return summary, diodes


def release(diodes: list[Diode]) -> list[Diode]:
    return sweep_report.release_diodes(diodes)


@pytest.mark.parametrize("kit", KITS)
def test_committed_sweep_has_the_reference_shape(kit: str) -> None:
    """The release figures: each TCD type in its chain's orientation at tt 27 C."""
    summary, diodes = committed(kit)
    assert (CASES / f"sweep_{kit}.csv").read_text().startswith(f"# Generated by `olarect sweep --kit {kit}")
    assert [(diode.device, diode.bench.driven) for diode in release(diodes)] == [("n", "cathode"), ("p", "anode")]
    for diode in release(diodes):
        print(f"{kit} {diode.device}-TCD: optimum {diode.optimum.vb_v} V, VT {diode.vt_v} V")
        sweep.check_shape(diode)
        assert summary[diode.device]["vb_opt_v"] == pytest.approx(diode.optimum.vb_v, abs=1e-6)
        assert summary[diode.device]["shape"] == "passed"
        assert summary[diode.device]["points"] == len(diode.points) == sweep.COARSE_POINTS + 2 * sweep.FINE_POINTS


OTHER_CORNERS = [(corner, temp_c) for corner, temp_c in sweep.CORNERS if (corner, temp_c) != (sweep.CORNER, sweep.TEMP_C)]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("corner, temp_c", OTHER_CORNERS)
def test_committed_sweep_shape_at_the_other_corners(kit: str, corner: str, temp_c: int,
                                                    request: pytest.FixtureRequest) -> None:
    """Both TCD types at the slow cold and fast hot corners; a miss is listed with its figure."""
    listed_miss(request, f"olarect:test:sweep_shape_{kit}_{sweep.corner_key(corner, temp_c)}")
    summary, diodes = committed(kit)
    found = [diode for diode in diodes if (diode.corner, diode.temp_c) == (corner, temp_c)]
    assert sorted(diode.device for diode in found) == ["n", "p"]
    errors = []
    for diode in found:
        table = summary[sweep.corner_key(corner, temp_c)][diode.device]
        print(f"{kit} {diode.bench.words} at {diode.where}: VT {diode.vt_v:.3f} V, best VB {diode.best.vb_v:.3f} V, "
              f"PCE {diode.best.pce_pct:.2f} %, shape {table['shape']}")
        assert table["vb_opt_v"] == pytest.approx(diode.best.vb_v, abs=1e-6)
        assert (table["shape"] == "passed") == (diode.shape_error is None)
        if diode.shape_error:
            errors.append(diode.shape_error)
    assert not errors, "; ".join(errors)


@pytest.mark.parametrize("kit", KITS)
def test_the_anode_driven_form_is_printed_for_comparison_only(kit: str) -> None:
    summary, diodes = committed(kit)
    compared = sweep_report.comparison_diodes(diodes)
    assert [(diode.device, diode.corner, diode.temp_c) for diode in compared] == [("n_anode", "tt", 27)]
    assert summary["n_anode"]["comparison"] is True and summary["n_anode"]["driven"] == "anode"
    text = (ROOT / "doc" / f"sweep-{kit}.md").read_text()
    assert "The anode-driven n-TCD, for comparison only" in text


@pytest.mark.parametrize("kit", KITS)
def test_committed_document_matches_the_committed_sweep(kit: str, tmp_path: Path) -> None:
    _, diodes = committed(kit)
    first = (CASES / f"sweep_{kit}.csv").read_text().splitlines()[0]
    run = re.fullmatch(r"# Generated by `(.+)` \(olarect/sweep\.py\) at commit (.+)\.", first)
    assert run, first
    summary = tomllib.loads((CASES / f"sweep_{kit}.toml").read_text())
    sweep_report.write_doc(kit, diodes, tmp_path, run[1], run[2], summary["well_tie"])
    assert (tmp_path / f"sweep-{kit}.md").read_text() == (ROOT / "doc" / f"sweep-{kit}.md").read_text()


# Orientation, read from the netlist

def netlist_nodes(deck: str) -> dict[str, list[str]]:
    """Each element's nodes, by its name without the subcircuit prefix X."""
    nodes = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0][0] in "XVRCMxvrcm" and not line.startswith("*"):
            name = words[0][1:] if words[0][0] in "Xx" else words[0]
            nodes[name.upper()] = words[1:5]
    return nodes


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("device, rf_terminal", [("n", "cathode"), ("p", "anode"), ("n_anode", "anode")])
def test_the_netlist_drives_the_terminal_the_chain_drives(kit: str, device: str, rf_terminal: str) -> None:
    """The main device's drain is the anode and its source the cathode (current flows anode to cathode);
    the gate source VB hangs on the anode (n) or the cathode (p). RF must sit on the named terminal, and the
    load on the other one."""
    record = load_record(ROOT / "designs" / f"{kit}.toml", kit, cells=("tcd_n", "tcd_p"))
    deck = sweep.halfwave_run(load_kit(kit), record, device, 0.5).deck
    nodes = netlist_nodes(deck)
    main = nodes["MN"] if device.startswith("n") else nodes["MP"]
    anode, gate, cathode = main[0], main[1], main[2]
    rf, load = nodes["VRF"][0], nodes["RL"][0]
    assert nodes["VRF"][1] == "0" and nodes["RL"][1] == "0" and nodes["CL"][0] == load
    assert (anode, cathode) == ((rf, load) if rf_terminal == "anode" else (load, rf)), deck
    assert nodes["VB"][:2] == ([gate, anode] if device.startswith("n") else [cathode, gate])
    if device == "n":
        assert "deep n-well on VSS" in deck


def drawn_sweep(failing: sweep.Case | None) -> list[Diode]:
    """Every curve of a sweep as drawn numbers: a clear peak inside, or for the failing one a peak at the edge."""
    diodes = []
    for case in sweep.sweep_cases():
        pce = [3.0, 2.0, 1.0] if case == failing else [1.0, 3.0, 2.0]
        points = [Point(case.device, "coarse", case.corner, case.temp_c, *astuple(one)[4:]) for one in curve(pce)]
        diodes.append(Diode(case.device, case.corner, case.temp_c, "model", 8.0, 0.5, 2,
                            -0.74 if case.device == "p" else 0.74, 1.6e-6, tuple(points)))
    return diodes


@pytest.mark.parametrize("failing, fails", [
    (None, False),
    (sweep.Case("n_anode", "tt", 27), False),
    (sweep.Case("n", "ss", -40), False),
    (sweep.Case("n", "tt", 27), True),
    (sweep.Case("p", "tt", 27), True),
])
def test_only_the_release_curves_stop_the_command(failing, fails, tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                  capsys: pytest.CaptureFixture[str]) -> None:
    """A failed shape at tt 27 C stops `olarect sweep`; one at another corner is written into the summary as
    failed; the comparison form's shape gates nothing."""
    monkeypatch.setattr(sweep, "sweep", lambda *args: drawn_sweep(failing))
    record = ROOT / "designs" / "sky130.toml"
    if fails:
        with pytest.raises(OlarectError, match="shape check failed"):
            sweep_report.run("sky130", 1, tmp_path, None, "a test", record)
        assert not (tmp_path / "olarect" / "sky130" / "summary.toml").exists()
        return
    assert sweep_report.run("sky130", 1, tmp_path, None, "a test", record) == 0
    summary = tomllib.loads((tmp_path / "olarect" / "sky130" / "summary.toml").read_text())
    shapes = {(case.device, case.corner, case.temp_c): sweep.summary_table(Diode(case.device, case.corner, case.temp_c,
                                                                                 "", 0, 0, 0, 0, 0, ()))
              for case in sweep.sweep_cases()}
    for key, table in shapes.items():
        entry = summary
        for word in table.split("."):
            entry = entry[word]
        assert entry["shape"].startswith("failed" if failing and key == (failing.device, failing.corner,
                                                                          failing.temp_c) else "passed"), (key, entry)


@pytest.fixture(scope="module", params=KITS)
def rerun(request: pytest.FixtureRequest, tmp_path_factory: pytest.TempPathFactory):
    """The committed optimum of each release curve and its VT, simulated again with waveforms."""
    kit_name = request.param
    kit = load_kit(kit_name)
    record = load_record(ROOT / "designs" / f"{kit_name}.toml", kit_name, cells=("tcd_n", "tcd_p"))
    _, diodes = committed(kit_name)
    diodes = release(diodes)
    runs = [sweep.vt_run(kit, record, diode.device) for diode in diodes]
    runs += [sweep.halfwave_run(kit, record, diode.device, diode.optimum.vb_v, waveforms=True,
                                settle_cycles=diode.optimum.settle_cycles) for diode in diodes]
    print(f"running {len(runs)} {kit_name} sweep runs again")
    results = spice.run_all(kit, runs, tmp_path_factory.mktemp(f"rerun_{kit_name}"), sweep.default_cores())
    return kit_name, diodes, results[:2], results[2:]


def test_optimum_point_is_reproduced(rerun) -> None:
    kit, diodes, _, points = rerun
    for diode, result in zip(diodes, points):
        print(f"{kit} {diode.device}: committed {diode.optimum.pce_pct} %, now {result.figures['pce_pct']} %")
        assert result.figures["pce_pct"] == pytest.approx(diode.optimum.pce_pct, abs=0.05)
        assert result.figures["vout_v"] == pytest.approx(diode.optimum.vout_v, rel=0.002)


def test_pce_matches_integrated_waveforms(rerun) -> None:
    """PCE from the deck's measurements against numpy trapezoids of the same run's waveforms."""
    kit, diodes, _, points = rerun
    for diode, result in zip(diodes, points):
        integrated = sweep.integrated_pce_pct(result.raw, diode.optimum.settle_cycles)
        print(f"{kit} {diode.device}: measured {result.figures['pce_pct']:.4f} %, integrated {integrated:.4f} %")
        assert integrated == pytest.approx(result.figures["pce_pct"], rel=0.005)


def test_vt_is_reproduced_and_matches_max_gm_extraction(rerun) -> None:
    """Constant-current VT against the linear-region max-gm extrapolation of the same device. The two
    definitions differ by up to 0.09 V on these devices; a factor of 2 or a swapped sign is 0.3 V or more."""
    kit, diodes, vts, _ = rerun
    for diode, result in zip(diodes, vts):
        vt_v = result.figures["vt_v"]
        extrapolated = sweep.extrapolated_vt(*sweep.transfer_curve(result.raw), sweep.VT_VDS_V)
        print(f"{kit} {diode.device}: VT {vt_v:.4f} V at constant current, {extrapolated:.4f} V by max gm")
        assert vt_v == pytest.approx(diode.vt_v, abs=1e-3)
        assert (vt_v > 0) == (diode.device == "n")
        assert abs(abs(vt_v) - extrapolated) < 0.12


def test_max_gm_extraction_of_a_drawn_curve() -> None:
    """A square-law linear-region curve with mobility loss, VT 0.60 V, in both signs."""
    import numpy as np
    vgs = np.linspace(0, 1.5, 301)
    overdrive = np.log1p(np.exp((vgs - 0.6 - 0.025) / 0.03)) * 0.03
    ids = 1e-4 * overdrive * 0.05 / (1 + 0.8 * overdrive)
    for sign in (1, -1):
        assert sweep.extrapolated_vt(sign * vgs, sign * ids, sign * 0.05) == pytest.approx(0.6, abs=0.03)
    with pytest.raises(OlarectError, match="edge"):
        sweep.extrapolated_vt(vgs, vgs ** 2, 0.05)
    with pytest.raises(OlarectError, match="at least 5"):
        sweep.extrapolated_vt(vgs[:3], ids[:3], 0.05)


def test_the_summary_reads_the_figures_as_the_table_writes_them() -> None:
    """A figure on a rounding edge must reach the document as the CSV holds it, in either direction."""
    _, diodes = committed("sg13g2")
    first = diodes[0]
    edge = replace(first.points[0], vout_v=-0.349249996, pce_pct=52.600000049)
    [written] = sweep.as_written([replace(first, points=(edge,) + first.points[1:])])
    print(f"vout {edge.vout_v} -> {written.points[0].vout_v}, pce {edge.pce_pct} -> {written.points[0].pce_pct}")
    assert written.points[0].vout_v == -0.34925 and written.points[0].pce_pct == 52.6
    assert written.points[1:] == first.points[1:]
