"""Half-wave TCD sweep"""
from __future__ import annotations

import re
import tomllib
from dataclasses import astuple
from pathlib import Path

import pytest

from olarect import spice, sweep, sweep_report
from olarect.cli import main
from olarect.design import load_record
from olarect.errors import OlarectError
from olarect.kit import load_kit
from olarect.sweep import Diode, Point

from .conftest import ROOT, one_line_error

KITS = ("sky130", "sg13g2")
CASES = ROOT / "tests" / "cases"


def point(vb_v: float, pce_pct: float = 10.0, vce: float = 0.1, drift_pct: float = 0.0, vout_v: float | None = None,
          pin_w: float = 1e-6, device: str = "n", well_drift_mv: float = 0.0) -> Point:
    vout = vce * sweep.AMPLITUDE_V if vout_v is None else vout_v
    return Point(device, "coarse", vb_v, vout, vce, pin_w, pce_pct * pin_w / 100, pce_pct, drift_pct, well_drift_mv,
                 400)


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
    diode = Diode("n", "model", 8.0, 0.5, 2, 0.74, 1.6e-6, tuple(curve([1.0, 3.0, 2.0])))
    path = tmp_path / "sweep.csv"
    sweep.write_csv([diode], path, "# Written by a test.\n")
    for read, written in zip(sweep.read_csv(path), diode.points, strict=True):
        assert (read.device, read.stage, read.settle_cycles) == (written.device, written.stage, written.settle_cycles)
        assert astuple(read)[2:-1] == pytest.approx(astuple(written)[2:-1], rel=1e-5)


@pytest.mark.parametrize("old, new, words", [
    ("n,coarse,0.1,", "n,coarse,wide,", "row 3 is garbled"),
    ("n,coarse,0.1,", "x,coarse,0.1,", "row 3 is garbled"),
    ("n,coarse,0.1,", "n,coarse,nan,", "row 3 is garbled"),
    (",400\n", ",400.5\n", "garbled"),
    ("device,stage", "device,step", "columns"),
])
def test_garbled_table_fails(tmp_path: Path, old: str, new: str, words: str) -> None:
    path = tmp_path / "sweep.csv"
    sweep.write_csv([Diode("n", "model", 8.0, 0.5, 2, 0.74, 1.6e-6, tuple(curve([1.0, 3.0, 2.0])))], path, "")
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


def test_sweep_needs_only_the_diode_cells_of_the_record() -> None:
    path = ROOT / "designs" / "sg13g2.toml"
    swept = tomllib.loads((CASES / "sweep_sg13g2.toml").read_text())["n"]["w_um"]
    assert load_record(path, "sg13g2", cells=("tcd_n", "tcd_p"))["tcd_n"]["mn_w_um"] == swept
    with pytest.raises(OlarectError, match=r"no \[rbias\] section"):
        load_record(path, "sg13g2")


# The committed sweeps

def committed(kit: str) -> tuple[dict, list[Diode]]:
    summary = tomllib.loads((CASES / f"sweep_{kit}.toml").read_text())
    points = sweep.read_csv(CASES / f"sweep_{kit}.csv")
    diodes = []
    for device in sweep.DEVICES:
        entry = summary[device]
        diodes.append(Diode(device, entry["model"], entry["w_um"], entry["l_um"], entry["nf"], entry["vt_v"],
                            entry["vt_current_a"], tuple(p for p in points if p.device == device)))
    return summary, diodes


@pytest.mark.parametrize("kit", KITS)
def test_committed_sweep_has_the_reference_shape(kit: str) -> None:
    summary, diodes = committed(kit)
    assert (CASES / f"sweep_{kit}.csv").read_text().startswith(f"# Generated by `olarect sweep --kit {kit}")
    for diode in diodes:
        print(f"{kit} {diode.device}-TCD: optimum {diode.optimum.vb_v} V, VT {diode.vt_v} V")
        sweep.check_shape(diode)
        assert summary[diode.device]["vb_opt_v"] == pytest.approx(diode.optimum.vb_v, abs=1e-6)
        assert summary[diode.device]["points"] == len(diode.points) == sweep.COARSE_POINTS + 2 * sweep.FINE_POINTS


@pytest.mark.parametrize("kit", KITS)
def test_committed_document_matches_the_committed_sweep(kit: str, tmp_path: Path) -> None:
    _, diodes = committed(kit)
    first = (CASES / f"sweep_{kit}.csv").read_text().splitlines()[0]
    run = re.fullmatch(r"# Generated by `(.+)` \(olarect/sweep\.py\) at commit (.+)\.", first)
    assert run, first
    summary = tomllib.loads((CASES / f"sweep_{kit}.toml").read_text())
    sweep_report.write_doc(kit, diodes, tmp_path, run[1], run[2], summary["well_tie"])
    assert (tmp_path / f"sweep-{kit}.md").read_text() == (ROOT / "doc" / f"sweep-{kit}.md").read_text()


@pytest.fixture(scope="module", params=KITS)
def rerun(request: pytest.FixtureRequest, tmp_path_factory: pytest.TempPathFactory):
    """The committed optimum of each device and its VT, simulated again with waveforms."""
    kit_name = request.param
    kit = load_kit(kit_name)
    record = load_record(ROOT / "designs" / f"{kit_name}.toml", kit_name, cells=("tcd_n", "tcd_p"))
    summary, diodes = committed(kit_name)
    runs = [sweep.vt_run(kit, record, device) for device in sweep.DEVICES]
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
