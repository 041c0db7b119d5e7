"""Half-wave TCD sweep"""
from __future__ import annotations

import csv
import math
import os
import subprocess
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path
from typing import Any

import numpy as np

from . import settle, spice, wells
from .design import load_record, record_path
from .errors import OlarectError
from .kit import Kit, load_kit

# Bench of the reference paper's Section II sweep
AMPLITUDE_V = 0.5
FREQUENCY_HZ = 13.56e6
LOAD_OHM = 50e3
# The paper gives no hold capacitor. 20 pF keeps the ripple near 20 mV at about 5 uA while the
# output settles with at most RL x C = 1 us, 13.6 RF cycles.
HOLD_PF = 20.0
# The p-TCD's n-well is held by switches that stay below threshold at this amplitude, so it floats at a
# leakage balance and settles with about 100 RF cycles on SKY130. Windows are one such time constant.
SETTLE_CYCLES = 400
WINDOW_CYCLES = 100
# A point that has not settled is run once more with this many times the settling cycles.
LONG_SETTLE_FACTOR = 4
STEPS_PER_CYCLE = 200
# The release figure is tt 27 C; the design also needs the optimum at the slow cold and fast hot ends.
TEMP_C = 27
CORNER = "tt"
CORNERS = (("tt", 27), ("ss", -40), ("ff", 60))

# Grid: 16 points from 0 to VT + 0.15 V, then 4 points on each side of the coarse peak.
COARSE_POINTS = 16
PAST_VT_V = 0.15
FINE_POINTS = 4

# VT by constant current, the plan's convention
VT_DENSITY_A = 0.1e-6
VT_VDS_V = 0.05
VT_STEP_V = 0.005

# Settled means the last window's mean moved less than this against the window before. Outputs below 1 %
# of the amplitude (the diode all but off) are judged against that floor, since their microvolts wander
# with the floating well and carry no weight in VCE or PCE.
DRIFT_LIMIT_PCT = 0.1
VOUT_FLOOR_V = 0.01 * AMPLITUDE_V
# With a window one time constant long, a settled point's mean may still be off by drift / (1 - 1/e).
# Two neighbours may each be off that much, so VCE may fall by twice it (0.32 %) and count as non-decreasing.
VCE_DROP_TOLERANCE = 2 * DRIFT_LIMIT_PCT / 100 / (1 - math.exp(-1))
# A peak whose two neighbours both lie within this many PCE points cannot be placed.
FLAT_PCT = 0.01

DEVICES = {
    "n": {"cell": "tcd_n", "role": "nmos_iso", "prefix": "mn"},
    "p": {"cell": "tcd_p", "role": "pmos", "prefix": "mp"},
}


@dataclass(frozen=True)
class Bench:
    """One half-wave bench: the TCD type, the terminal that RF drives, and whether it only stands beside the
    others for comparison. The output is the other terminal."""
    kind: str
    driven: str
    comparison: bool
    words: str


# Each TCD's DC terminal sits where the chain puts it: the p-TCD's anode takes RF from its flying capacitor and
# its cathode is a storage node; the n-TCD's cathode takes RF and its anode is a storage node, so its output is
# negative. The anode-driven n-TCD is the bench of the earlier sweeps, run again for comparison only.
BENCHES = {
    "n": Bench("n", "cathode", False, "n-TCD"),
    "p": Bench("p", "anode", False, "p-TCD"),
    "n_anode": Bench("n", "anode", True, "n-TCD driven at its anode"),
}


@dataclass(frozen=True)
class Point:
    device: str
    stage: str
    corner: str
    temp_c: int
    vb_v: float
    vout_v: float
    vce: float
    pin_w: float
    pout_w: float
    pce_pct: float
    drift_pct: float
    well_v: float
    well_drift_mv: float
    settle_cycles: int

    @property
    def settled(self) -> bool:
        output = abs(self.vout_v) * self.drift_pct <= DRIFT_LIMIT_PCT * max(abs(self.vout_v), VOUT_FLOOR_V)
        return output and self.well_drift_mv < 1e3 * settle.WELL_DRIFT_LIMIT_V


@dataclass(frozen=True)
class Diode:
    device: str
    corner: str
    temp_c: int
    model: str
    w_um: float
    l_um: float
    nf: int
    vt_v: float
    vt_current_a: float
    points: tuple[Point, ...]

    @property
    def optimum(self) -> Point:
        return pick_peak(self.points)

    @property
    def bench(self) -> Bench:
        return BENCHES[self.device]

    @property
    def best(self) -> Point:
        """The optimum where the curve has one; else the point of greatest PCE, as the curve's best figure."""
        try:
            return self.optimum
        except OlarectError:
            return max(self.points, key=lambda point: point.pce_pct)

    @property
    def shape_error(self) -> str | None:
        try:
            check_shape(self)
        except OlarectError as error:
            return str(error)
        return None

    @property
    def where(self) -> str:
        return corner_words(self.corner, self.temp_c)


def corner_words(corner: str, temp_c: int) -> str:
    return f"{corner} {temp_c:+d} C" if temp_c != TEMP_C else f"{corner} {temp_c} C"


def corner_key(corner: str, temp_c: int) -> str:
    """The summary's table name of a corner: tt_27, ss_m40, ff_p60."""
    if temp_c == TEMP_C:
        return f"{corner}_{temp_c}"
    return f"{corner}_{'m' if temp_c < 0 else 'p'}{abs(temp_c)}"


def period_s() -> float:
    return 1.0 / FREQUENCY_HZ


def vt_current_a(w_um: float, l_um: float) -> float:
    return VT_DENSITY_A * w_um / l_um


# Grids

def coarse_grid(vt_v: float) -> list[float]:
    stop_v = math.ceil((abs(vt_v) + PAST_VT_V) / 0.05) * 0.05
    return [round(value, 4) for value in np.linspace(0.0, stop_v, COARSE_POINTS)]


def fine_grid(vbs: list[float], peak: float) -> list[float]:
    """FINE_POINTS points on each side of the coarse peak, inside its neighbours."""
    ordered = sorted(vbs)
    index = ordered.index(peak)
    if index in (0, len(ordered) - 1):
        raise OlarectError(f"coarse PCE peak at the sweep's edge (VB = {peak:.3f} V): the grid does not bracket it")
    grid = []
    for neighbour in (ordered[index - 1], ordered[index + 1]):
        step = (neighbour - peak) / (FINE_POINTS + 1)
        grid += [round(peak + step * count, 4) for count in range(1, FINE_POINTS + 1)]
    return sorted(grid)


# Checks

def label(point: Point) -> str:
    """The bench and corner of a point, for messages: `n-TCD at ss -40 C`."""
    bench = BENCHES.get(point.device)
    return f"{bench.words if bench else point.device} at {corner_words(point.corner, point.temp_c)}"


def check_point(point: Point) -> None:
    if point.pin_w <= 0:
        raise OlarectError(f"{label(point)} at VB = {point.vb_v:.4f} V: input power {point.pin_w:.4g} W is not "
                           f"positive, so the source or its current sense is wrong")
    if not point.settled:
        raise OlarectError(f"{label(point)} at VB = {point.vb_v:.4f} V did not settle in {point.settle_cycles} "
                           f"cycles: drift {point.drift_pct:.3f} % of {point.vout_v:.4g} V over {WINDOW_CYCLES} cycles, "
                           f"limit {DRIFT_LIMIT_PCT} % of at least {VOUT_FLOOR_V:g} V; well drift "
                           f"{point.well_drift_mv:.3f} mV, limit {1e3 * settle.WELL_DRIFT_LIMIT_V:g} mV")


def pick_peak(points: tuple[Point, ...] | list[Point]) -> Point:
    """The point of greatest PCE; it must lie inside the sweep and stand above its neighbours."""
    ordered = sorted(points, key=lambda point: point.vb_v)
    if len(ordered) < 3:
        raise OlarectError(f"a PCE peak needs at least 3 points, got {len(ordered)}")
    pce = [point.pce_pct for point in ordered]
    index = int(np.argmax(pce))
    peak = ordered[index]
    if index in (0, len(ordered) - 1):
        raise OlarectError(f"{label(peak)} PCE peaks at the sweep's edge, VB = {peak.vb_v:.4f} V "
                           f"({peak.pce_pct:.3f} %): no optimum inside the sweep")
    left, right = pce[index - 1], pce[index + 1]
    if peak.pce_pct - left < FLAT_PCT and peak.pce_pct - right < FLAT_PCT:
        raise OlarectError(f"{label(peak)} PCE is flat at its peak, VB = {peak.vb_v:.4f} V: {left:.4f}, "
                           f"{peak.pce_pct:.4f}, {right:.4f} % lie within {FLAT_PCT} points")
    return peak


def check_vce_rises(points: tuple[Point, ...] | list[Point], vt_v: float) -> None:
    """VCE non-decreasing in VB from 0 to VT, within VCE_DROP_TOLERANCE of each step."""
    ordered = [point for point in sorted(points, key=lambda point: point.vb_v) if point.vb_v <= abs(vt_v)]
    for lower, upper in zip(ordered, ordered[1:]):
        if upper.vce < lower.vce - VCE_DROP_TOLERANCE * max(lower.vce, VOUT_FLOOR_V / AMPLITUDE_V):
            raise OlarectError(f"{label(lower)} VCE falls from {lower.vce:.5f} at VB = {lower.vb_v:.4f} V to "
                               f"{upper.vce:.5f} at {upper.vb_v:.4f} V, below VT = {abs(vt_v):.4f} V "
                               f"(tolerance {100 * VCE_DROP_TOLERANCE:.2f} %)")


def check_peak_below_vt(optimum: Point, vt_v: float) -> None:
    if optimum.vb_v >= abs(vt_v):
        raise OlarectError(f"{label(optimum)} PCE peaks at VB = {optimum.vb_v:.4f} V, not below "
                           f"VT = {abs(vt_v):.4f} V")


def check_shape(diode: Diode) -> None:
    for point in diode.points:
        check_point(point)
    check_vce_rises(diode.points, diode.vt_v)
    check_peak_below_vt(diode.optimum, diode.vt_v)


# Decks

def sizes(record: dict[str, Any], kind: str) -> dict[str, Any]:
    cell = record[DEVICES[kind]["cell"]]
    prefix = DEVICES[kind]["prefix"]
    return {"w_um": cell[f"{prefix}_w_um"], "l_um": cell[f"{prefix}_l_um"], "nf": cell[f"{prefix}_nf"]}


# The switched well of each TCD type in the half-wave bench; its mean over the window is the point's well_v
WELLS = {"n": ("pw",), "p": ("nw",)}


def terminals(bench: Bench) -> tuple[str, str]:
    """The bench nodes of the anode and the cathode: RF on the driven one, the loaded output on the other."""
    return ("rf", "out") if bench.driven == "anode" else ("out", "rf")


def deep_nwell_node(bench: Bench) -> str:
    """The n-TCD's deep n-well sits on the bench's highest DC node: VSS when the output is negative (cathode
    driven, as in the chain), the output when the anode is driven and the terminals swing below VSS."""
    return "0" if bench.driven == "cathode" else "out"


def halfwave_devices(kit: Kit, record: dict[str, Any], bench: Bench) -> list[str]:
    """The TCD's main device, bulk switches, well tie and well junctions, placed as the cell places them."""
    anode, cathode = terminals(bench)
    main = sizes(record, bench.kind)
    cell = DEVICES[bench.kind]["cell"]
    sizes_of = record[cell]
    if bench.kind == "n":
        swn = (sizes_of["swn_w_um"], sizes_of["swn_l_um"])
        return [spice.instance(kit, "nmos_iso", "MN", (anode, "g", cathode, "pw"), main["w_um"], main["l_um"],
                               main["nf"]),
                spice.instance(kit, "nmos_iso", "MSN1", (anode, cathode, "pw", "pw"), *swn),
                spice.instance(kit, "nmos_iso", "MSN2", (cathode, anode, "pw", "pw"), *swn),
                *wells.tie_lines(record, kit, "n", "pw", anode),
                *wells.junction_lines(kit, record, cell, "n", {"PW": "pw", "DNW": deep_nwell_node(bench), "VSS": "0"})]
    swp = (sizes_of["swp_w_um"], sizes_of["swp_l_um"])
    return [spice.instance(kit, "pmos", "MP", (anode, "g", cathode, "nw"), main["w_um"], main["l_um"], main["nf"]),
            spice.instance(kit, "pmos", "MSP1", ("nw", cathode, anode, "nw"), *swp),
            spice.instance(kit, "pmos", "MSP2", ("nw", anode, cathode, "nw"), *swp),
            *wells.tie_lines(record, kit, "p", "nw", cathode),
            *wells.junction_lines(kit, record, cell, "p", {"NW": "nw", "VSS": "0"})]


def gate_bias_line(bench: Bench, vb_v: float) -> str:
    """VBN from the anode up to the gate, or VBP from the gate up to the cathode."""
    anode, cathode = terminals(bench)
    return f"VB g {anode} {vb_v:.4f}" if bench.kind == "n" else f"VB {cathode} g {vb_v:.4f}"


def halfwave_run(kit: Kit, record: dict[str, Any], device: str, vb_v: float, stage: str = "coarse",
                 waveforms: bool = False, settle_cycles: int = SETTLE_CYCLES, corner: str = CORNER,
                 temp_c: int = TEMP_C) -> spice.Run:
    bench = BENCHES[device]
    anode, cathode = terminals(bench)
    period = period_s()
    deck = spice.render(
        "halfwave.spice.j2", kind=bench.kind, driven=bench.driven, output=("cathode" if bench.driven == "anode"
                                                                             else "anode"),
        deep_nwell=deep_nwell_node(bench), bias_line=gate_bias_line(bench, vb_v),
        title=f"Half-wave {bench.words}, ideal gate bias {vb_v:.4f} V, {kit.name} {corner} {temp_c} C",
        models=spice.model_lines(kit, corner) + wells.model_lines(kit, corner),
        devices=halfwave_devices(kit, record, bench), temp_c=temp_c,
        amplitude_v=AMPLITUDE_V, frequency_hz=f"{FREQUENCY_HZ:.6g}", load_ohm=f"{LOAD_OHM:.6g}", hold_pf=f"{HOLD_PF:g}",
        settle_cycles=settle_cycles, window_cycles=WINDOW_CYCLES, step_s=f"{period / STEPS_PER_CYCLE:.6e}",
        early_s=f"{settle_cycles * period:.9e}", window_s=f"{(settle_cycles + WINDOW_CYCLES) * period:.9e}",
        stop_s=f"{(settle_cycles + 2 * WINDOW_CYCLES) * period:.9e}", wells=WELLS[bench.kind], waveforms=waveforms)
    well_figures = tuple(f"{well}{window}_v" for well in WELLS[bench.kind] for window in ("", "_early"))
    return spice.Run(f"{device}_{corner_key(corner, temp_c)}_{stage}_vb{round(vb_v * 1e4):05d}_{settle_cycles}", deck,
                     ("vout_v", "pin_w", "pout_w", "pce_pct", "vce", "drift_pct") + well_figures)


def vt_run(kit: Kit, record: dict[str, Any], kind: str, corner: str = CORNER, temp_c: int = TEMP_C) -> spice.Run:
    main = sizes(record, kind)
    role = DEVICES[kind]["role"]
    sign = 1 if kind == "n" else -1
    deck = spice.render(
        "vt.spice.j2", kind=kind, title=f"VT of the {kind}-TCD main device, {kit.name} {corner} {temp_c} C",
        models=spice.model_lines(kit, corner), temp_c=temp_c,
        current_a=f"{vt_current_a(main['w_um'], main['l_um']):.6e}", vds_v=f"{sign * VT_VDS_V:g}",
        vgs_stop_v=f"{sign * 1.5:g}", vgs_step_v=f"{sign * VT_STEP_V:g}",
        diode=spice.instance(kit, role, "M1", ("dg", "dg", "0", "0"), main["w_um"], main["l_um"], main["nf"]),
        transfer=spice.instance(kit, role, "M2", ("d2", "g2", "0", "0"), main["w_um"], main["l_um"], main["nf"]))
    return spice.Run(f"{kind}_{corner_key(corner, temp_c)}_vt", deck, ("vt_v",))


def point_from(result: spice.Result, device: str, stage: str, vb_v: float, settle_cycles: int,
               corner: str = CORNER, temp_c: int = TEMP_C) -> Point:
    figures = result.figures
    well = WELLS[BENCHES[device].kind][0]
    drifts = settle.well_drifts(figures, (well,), result.name)
    return Point(device, stage, corner, temp_c, vb_v, figures["vout_v"], figures["vce"], figures["pin_w"],
                 figures["pout_w"], figures["pce_pct"], figures["drift_pct"], figures[f"{well}_v"],
                 1e3 * drifts[well], settle_cycles)


# Second opinions from the waveforms

def integrated_pce_pct(raw: Path, settle_cycles: int = SETTLE_CYCLES) -> float:
    """PCE from the written waveforms: trapezoids of v(rf) i(rf) and v(out)^2 / RL over the last window."""
    waves = spice.read_waves(raw, ("time", "v(rf)", "v(out)", "i(vrf)"))
    time, vrf, vout, irf = waves["time"], waves["v(rf)"], waves["v(out)"], waves["i(vrf)"]
    period = period_s()
    start = (settle_cycles + WINDOW_CYCLES) * period
    stop = (settle_cycles + 2 * WINDOW_CYCLES) * period
    if time[-1] < stop * (1 - 1e-6):
        raise OlarectError(f"waveforms {raw} end at {time[-1]:.4g} s, before the window's end {stop:.4g} s")
    window = (time >= start) & (time <= stop)
    pin = np.trapezoid(-vrf[window] * irf[window], time[window])
    pout = np.trapezoid(vout[window] ** 2 / LOAD_OHM, time[window])
    return 100.0 * pout / pin


def extrapolated_vt(vgs: np.ndarray, ids: np.ndarray, vds_v: float) -> float:
    """Linear-region VT by maximum-gm extrapolation: VGS at the greatest gm, less ID/gm and VDS/2."""
    vgs = np.abs(np.asarray(vgs, dtype=float))
    ids = np.abs(np.asarray(ids, dtype=float))
    if len(vgs) < 5 or len(vgs) != len(ids) or not np.all(np.isfinite(vgs)) or not np.all(np.isfinite(ids)):
        raise OlarectError("a transfer curve needs at least 5 finite points of equal count")
    order = np.argsort(vgs)
    vgs, ids = vgs[order], ids[order]
    gm = np.gradient(ids, vgs)
    index = int(np.argmax(gm))
    if index in (0, len(vgs) - 1) or gm[index] <= 0:
        raise OlarectError(f"the greatest gm lies at the transfer curve's edge (VGS = {vgs[index]:.3f} V)")
    return float(vgs[index] - ids[index] / gm[index] - abs(vds_v) / 2)


def transfer_curve(raw: Path) -> tuple[np.ndarray, np.ndarray]:
    waves = spice.read_waves(raw, ("v(g2)", "i(vd)"))
    return waves["v(g2)"], waves["i(vd)"]


# The sweep

def run_commit(root: Path) -> str:
    """The commit that the run's figures belong to, marked when the tool or record had local changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "olarect", "designs"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"{head} with local changes" if dirty else head


@dataclass(frozen=True)
class Case:
    """One swept curve: a bench at a corner and temperature."""
    device: str
    corner: str
    temp_c: int

    @property
    def words(self) -> str:
        return f"{BENCHES[self.device].words} at {corner_words(self.corner, self.temp_c)}"


def sweep_cases() -> list[Case]:
    """Every bench at the release corner; the benches that gate (not the comparison) at the other corners."""
    return [Case(device, corner, temp_c) for corner, temp_c in CORNERS for device, bench in BENCHES.items()
            if not (bench.comparison and (corner, temp_c) != (CORNER, TEMP_C))]


Job = tuple[Case, float, str]


def sweep(kit_name: str, cores: int, out: Path, record_file: Path | None = None) -> list[Diode]:
    kit = load_kit(kit_name)
    record = load_record(record_file or record_path(kit_name), kit_name, cells=("tcd_n", "tcd_p"))
    runs_dir = out / "runs"
    cases = sweep_cases()

    vt_jobs = [(kind, corner, temp_c) for corner, temp_c in CORNERS for kind in DEVICES]
    print(f"sweep {kit_name}: VT of the n and p devices at {vt_current_a(1, 1) * 1e6:g} uA x W/L, "
          f"{', '.join(corner_words(*where) for where in CORNERS)}")
    results = spice.run_all(kit, [vt_run(kit, record, *job) for job in vt_jobs], runs_dir, cores)
    vts = {job: result.figures["vt_v"] for job, result in zip(vt_jobs, results)}

    def vt_of(case: Case) -> float:
        return vts[(BENCHES[case.device].kind, case.corner, case.temp_c)]

    print(f"sweep {kit_name}: {COARSE_POINTS} coarse points on each of {len(cases)} curves")
    grids = {case: coarse_grid(vt_of(case)) for case in cases}
    points = _simulate(kit, [(case, vb, "coarse") for case in cases for vb in grids[case]], record, runs_dir, cores)

    print(f"sweep {kit_name}: {2 * FINE_POINTS} points around each coarse peak")
    fine: list[Job] = []
    for case in cases:
        try:
            peak = pick_peak(points[case]).vb_v
        except OlarectError as error:
            print(f"sweep {kit_name}: {case.words}: no fine points: {error}")
            continue
        fine += [(case, vb, "fine") for vb in fine_grid(grids[case], peak)]
    for case, more in _simulate(kit, fine, record, runs_dir, cores).items():
        points[case] += more

    diodes = []
    for case in cases:
        kind = BENCHES[case.device].kind
        main = sizes(record, kind)
        diodes.append(Diode(case.device, case.corner, case.temp_c, kit.device(DEVICES[kind]["role"]), main["w_um"],
                            main["l_um"], main["nf"], vt_of(case), vt_current_a(main["w_um"], main["l_um"]),
                            tuple(sorted(points[case], key=lambda point: point.vb_v))))
    return diodes


def _simulate(kit: Kit, jobs: list[Job], record: dict[str, Any], runs_dir: Path, cores: int) -> dict[Case, list[Point]]:
    points = _run_points(kit, record, jobs, SETTLE_CYCLES, runs_dir, cores)

    # Run the unsettled points once more, longer
    slow = [index for index, point in enumerate(points) if not point.settled]
    if slow:
        long_cycles = LONG_SETTLE_FACTOR * SETTLE_CYCLES
        print(f"sweep {kit.name}: {len(slow)} points not settled, run again with {long_cycles} cycles")
        for index, point in zip(slow, _run_points(kit, record, [jobs[index] for index in slow], long_cycles,
                                                  runs_dir, cores)):
            points[index] = point
    by_case: dict[Case, list[Point]] = {}
    for (case, _, _), point in zip(jobs, points):
        by_case.setdefault(case, []).append(point)
    return by_case


def _run_points(kit: Kit, record: dict[str, Any], jobs: list[Job], settle_cycles: int, runs_dir: Path,
                cores: int) -> list[Point]:
    runs = [halfwave_run(kit, record, case.device, vb, stage, settle_cycles=settle_cycles, corner=case.corner,
                         temp_c=case.temp_c) for case, vb, stage in jobs]
    return [point_from(result, case.device, stage, vb, settle_cycles, case.corner, case.temp_c)
            for (case, vb, stage), result in zip(jobs, spice.run_all(kit, runs, runs_dir, cores))]


# Files

CSV_FIELDS = tuple(field.name for field in fields(Point))


def write_csv(diodes: list[Diode], path: Path, header: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(header)
        writer = csv.DictWriter(stream, fieldnames=CSV_FIELDS, lineterminator="\n")
        writer.writeheader()
        for diode in diodes:
            for point in diode.points:
                writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                                 for key, value in asdict(point).items()})


def as_written(diodes: list[Diode]) -> list[Diode]:
    """The curves with every figure rounded as write_csv writes it, so that the summary and the document
    say what the committed table says."""
    def rounded(point: Point) -> Point:
        return replace(point, **{key: float(f"{value:.6g}") for key, value in asdict(point).items()
                                 if isinstance(value, float)})

    return [replace(diode, points=tuple(rounded(point) for point in diode.points)) for diode in diodes]


def read_csv(path: Path) -> list[Point]:
    if not path.is_file():
        raise OlarectError(f"sweep table {path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != CSV_FIELDS:
        raise OlarectError(f"sweep table {path} has columns {reader.fieldnames}, expected {', '.join(CSV_FIELDS)}")
    points = []
    for number, row in enumerate(reader, start=2):
        try:
            if (row["device"] not in BENCHES or row["stage"] not in ("coarse", "fine")
                    or row["corner"] not in {corner for corner, _ in CORNERS} or None in row.values()):
                raise ValueError
            values: dict[str, Any] = {key: float(row[key]) for key in CSV_FIELDS[4:-1]}
            values["temp_c"] = int(row["temp_c"])
            values["settle_cycles"] = int(row["settle_cycles"])
            if not all(math.isfinite(value) for value in values.values()):
                raise ValueError
        except (ValueError, TypeError):
            raise OlarectError(f"sweep table {path}: row {number} is garbled: {row}") from None
        points.append(Point(row["device"], row["stage"], row["corner"], **values))
    if not points:
        raise OlarectError(f"sweep table {path} holds no points")
    return points


def is_release(diode: Diode) -> bool:
    return (diode.corner, diode.temp_c) == (CORNER, TEMP_C)


def summary_table(diode: Diode) -> str:
    """The summary's table of a curve: [n] and [p] at the release corner (which `olarect size` reads),
    [n_anode] for the comparison, and [ss_m40.n] and the like at the other corners."""
    return diode.device if is_release(diode) else f"{corner_key(diode.corner, diode.temp_c)}.{diode.device}"


def summary_text(kit_name: str, diodes: list[Diode], header: str, wells_tied: bool) -> str:
    """The optimum of every curve. Where a curve fails its shape check, its greatest PCE stands in for the
    optimum and `shape` says what failed."""
    lines = [header.rstrip("\n"), f'kit = "{kit_name}"', f'corner = "{CORNER}"', f"temp_c = {TEMP_C}",
             f"well_tie = {'true' if wells_tied else 'false'}", ""]
    for diode in diodes:
        error = diode.shape_error
        best = diode.best
        shape = "passed" if error is None else "failed: " + error.replace("\\", "/").replace('"', "'")
        lines += [f"[{summary_table(diode)}]", f'corner = "{diode.corner}"', f"temp_c = {diode.temp_c}",
                  f'driven = "{diode.bench.driven}"', f"comparison = {'true' if diode.bench.comparison else 'false'}",
                  f'model = "{diode.model}"', f"w_um = {diode.w_um:g}", f"l_um = {diode.l_um:g}",
                  f"nf = {diode.nf}", f"vt_v = {diode.vt_v:.6g}", f"vt_current_a = {diode.vt_current_a:.6g}",
                  f"vb_opt_v = {best.vb_v:.6g}", f"pce_opt_pct = {best.pce_pct:.6g}", f"vce_opt = {best.vce:.6g}",
                  f"vout_opt_v = {best.vout_v:.6g}", f"points = {len(diode.points)}", f'shape = "{shape}"', ""]
    return "\n".join(lines)


def default_cores() -> int:
    return len(os.sched_getaffinity(0))
