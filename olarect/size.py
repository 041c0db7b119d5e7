"""Bias resistor sizing"""
from __future__ import annotations

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Any, Callable

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from . import multiplier as chain
from . import settle, spice
from .design import load_record, record_path
from .errors import OlarectError
from .kit import Kit, load_kit

# Node voltages must move less than this between two rounds, within at most ROUNDS rounds.
CONVERGED_V = 0.005
ROUNDS = 5
# Below this VDD the chain has fallen out of its operating state (a vmin trial under 1.0 V counts as collapsed).
OPERATING_FLOOR_V = 1.0

# Cycles of each run before its two windows. Rounds start from the last state; the first starts from zero.
FIRST_SETTLE_CYCLES = 600
ROUND_SETTLE_CYCLES = 400
# Settled means VDD's last window moved less than this against the window before (tighter than the settle
# rule's 0.5 %, because the rounds converge to 5 mV) and every well less than the rule's 2 mV; else one run
# four times longer.
DRIFT_LIMIT_PCT = 0.1
LONG_SETTLE_FACTOR = 4

# Bias transistor I-V table: gate-drain voltage and reverse body voltage (source to p-well for n, n-well to
# source for p), both as magnitudes in the device's own sense.
IV_VB_STOP_V = 1.5
IV_VB_STEP_V = 0.005
# Below this the current is junction leakage and the simulator's gmin, which need not rise with VB.
IV_VB_FLOOR_V = 0.1
IV_BODY_V = (-0.1, 0.8, 0.05)

# The macro's design record is designs/K.toml; other stage counts and loads go to the build folder.
MACRO_STAGES = 5
MACRO_LOAD_OHM = 180e3

MAGNITUDE = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(k|meg|M)?\s*(?:ohm)?\s*$")


def parse_ohm(text: str) -> float:
    """A resistance as 500k, 0.5meg, 0.5M or 500000. A lone m is refused: SPICE reads it as milli."""
    match = MAGNITUDE.match(text)
    if not match:
        raise OlarectError(f"load '{text}' is not a resistance (examples: 500k, 180k, 1M or 1meg)")
    scale = {None: 1.0, "k": 1e3, "meg": 1e6, "M": 1e6}[match[2]]
    value = float(match[1]) * scale
    if value <= 0:
        raise OlarectError(f"load '{text}' must be positive")
    return value


def load_words(ohm: float) -> str:
    return f"{ohm / 1e6:g}M" if ohm >= 1e6 else f"{ohm / 1e3:g}k"


def output_path(kit_name: str, stages: int, load_ohm: float, root: Path, out: Path | None = None,
                record_file: Path | None = None) -> Path:
    """The design record for the macro (five stages into 180 kOhm); a file in the build folder for the rest."""
    if stages == MACRO_STAGES and math.isclose(load_ohm, MACRO_LOAD_OHM):
        return record_file or record_path(kit_name, root)
    return (out or root / "build") / "olarect" / kit_name / f"size-{stages}x{load_words(load_ohm)}.toml"


# The bias transistor's I-V

@dataclass(frozen=True)
class IvTable:
    """Current magnitude of the diode-connected bias transistor against VB and its reverse body voltage."""
    kind: str
    vb_v: np.ndarray
    body_v: np.ndarray
    current_a: np.ndarray

    def __post_init__(self) -> None:
        if self.current_a.shape != (len(self.vb_v), len(self.body_v)):
            raise OlarectError(f"{self.kind} I-V table: {self.current_a.shape} currents for "
                               f"{len(self.vb_v)} x {len(self.body_v)} points")
        if np.any(self.current_a <= 0) or not np.all(np.isfinite(self.current_a)):
            raise OlarectError(f"{self.kind} I-V table holds a current that is not positive and finite")
        if np.any(np.diff(self.current_a, axis=0) <= 0):
            raise OlarectError(f"{self.kind} I-V table: the current does not rise with VB at every body voltage")

    def current(self, vb_v: float, body_v: np.ndarray) -> float:
        """Mean current at a fixed VB over the body voltages given (one per time step of a window)."""
        body = np.atleast_1d(np.asarray(body_v, dtype=float))
        if not self.vb_v[0] <= vb_v <= self.vb_v[-1]:
            raise OlarectError(f"{self.kind} bias VB = {vb_v:.4f} V lies outside the I-V table "
                               f"({self.vb_v[0]:g} to {self.vb_v[-1]:g} V)")
        if body.min() < self.body_v[0] or body.max() > self.body_v[-1]:
            raise OlarectError(f"{self.kind} bias device body voltage {body.min():.3f} to {body.max():.3f} V lies "
                               f"outside the I-V table ({self.body_v[0]:g} to {self.body_v[-1]:g} V)")
        interpolate = RegularGridInterpolator((self.vb_v, self.body_v), np.log(self.current_a))
        points = np.column_stack((np.full(len(body), vb_v), body))
        return float(np.mean(np.exp(interpolate(points))))


def iv_run(kit: Kit, record: dict[str, Any], kind: str) -> spice.Run:
    cell, prefix, role = ("tcd_n", "mbn", "nmos_iso") if kind == "n" else ("tcd_p", "mbp", "pmos")
    sizes = record[cell]
    sign = 1 if kind == "n" else -1
    start, stop, step = IV_BODY_V
    device = spice.instance(kit, role, "MB", ("dg", "dg", "0", "bb"), sizes[f"{prefix}_w_um"],
                            sizes[f"{prefix}_l_um"], sizes[f"{prefix}_nf"])
    deck = spice.render(
        "iv.spice.j2", kind=kind, title=f"I-V of the {kind}-TCD bias transistor, {kit.name} {chain.CORNER} "
                                        f"{chain.TEMP_C} C",
        models=spice.model_lines(kit, chain.CORNER), temp_c=chain.TEMP_C, device=device,
        vg_stop_v=f"{sign * IV_VB_STOP_V:g}", vg_step_v=f"{sign * IV_VB_STEP_V:g}",
        vbs_start_v=f"{-sign * start:g}", vbs_stop_v=f"{-sign * stop:g}", vbs_step_v=f"{-sign * step:g}")
    return spice.Run(f"iv_{kind}", deck, ())


def read_iv(raw: Path, kind: str) -> IvTable:
    waves = spice.read_waves(raw, ("v(dg)", "v(bb)", "i(vg)"))
    sign = 1 if kind == "n" else -1
    vb = np.round(sign * waves["v(dg)"], 6)
    body = np.round(-sign * waves["v(bb)"], 6)
    current = np.abs(waves["i(vg)"])
    vbs, bodies = np.unique(vb), np.unique(body)
    if len(vb) != len(vbs) * len(bodies):
        raise OlarectError(f"I-V table {raw}: {len(vb)} points do not fill a {len(vbs)} x {len(bodies)} grid")
    grid = np.full((len(vbs), len(bodies)), np.nan)
    grid[np.searchsorted(vbs, vb), np.searchsorted(bodies, body)] = current
    if np.isnan(grid).any():
        raise OlarectError(f"I-V table {raw}: the sweep left holes in its grid")
    keep = vbs >= IV_VB_FLOOR_V - 1e-9
    return IvTable(kind, vbs[keep], bodies, grid[keep])


# One branch

@dataclass(frozen=True)
class Sized:
    tcd: str
    v_avail_v: float
    vb_opt_v: float
    vb_v: float
    capped: bool
    r_ohm: float
    current_a: float
    # Bias current at VB_opt, which the next round's step aims at
    current_opt_a: float = math.nan


def resistor_ohm(tcd: str, v_avail_v: float, vb_v: float, current_a: float) -> float:
    """R = (V_avail - VB) / I_B; a value of zero or less raises, never reaches a deck."""
    if current_a <= 0:
        raise OlarectError(f"{tcd}: bias current {current_a:.4g} A is not positive")
    r_ohm = (v_avail_v - vb_v) / current_a
    if r_ohm <= 0:
        raise OlarectError(f"{tcd}: bias resistor R = ({v_avail_v:.4f} - {vb_v:.4f}) V / {current_a:.4g} A = "
                           f"{r_ohm:.4g} ohm is not positive: the branch has {v_avail_v:.4f} V for a "
                           f"{vb_v:.4f} V bias")
    return r_ohm


def check_drawable(tcd: str, r_ohm: float, r_min: float, r_max: float) -> float:
    if r_ohm < r_min:
        raise OlarectError(f"{tcd}: bias resistor {r_ohm:.4g} ohm is below the least drawable {r_min:.4g} ohm")
    if r_ohm > r_max:
        raise OlarectError(f"{tcd}: bias resistor {r_ohm:.4g} ohm is above the largest drawable {r_max:.4g} ohm")
    return r_ohm


def reachable_vb(tcd: str, v_avail_v: float, r_min: float, current: Callable[[float], float],
                 vb_min_v: float, vb_max_v: float) -> float:
    """The VB that the bias device holds with the least drawable resistor from V_avail."""
    if v_avail_v <= 0:
        raise OlarectError(f"{tcd}: the bias branch has {v_avail_v:.4f} V, so any bias resistor would be zero "
                           f"or negative")
    top = min(v_avail_v, vb_max_v)

    def balance(vb: float) -> float:
        return current(vb) - (v_avail_v - vb) / r_min

    if balance(top) <= 0:
        return top
    if top <= vb_min_v:
        raise OlarectError(f"{tcd}: the bias branch has {v_avail_v:.4f} V, below the I-V table's {vb_min_v:g} V")
    if balance(vb_min_v) >= 0:
        raise OlarectError(f"{tcd}: even the least drawable resistor holds VB below {vb_min_v:g} V from "
                           f"{v_avail_v:.4f} V")
    return float(brentq(balance, vb_min_v, top, xtol=1e-6))


def size_branch(tcd: str, v_avail_v: float, vb_opt_v: float, current: Callable[[float], float],
                r_min: float, r_max: float, vb_range_v: tuple[float, float]) -> Sized:
    reach = reachable_vb(tcd, v_avail_v, r_min, current, *vb_range_v)
    capped = reach < vb_opt_v
    vb = reach if capped else vb_opt_v
    current_a = current(vb)
    r_ohm = r_min if capped else resistor_ohm(tcd, v_avail_v, vb, current_a)
    return Sized(tcd, v_avail_v, vb_opt_v, vb, capped, check_drawable(tcd, r_ohm, r_min, r_max), current_a,
                 current(vb_opt_v))


# Rounds

@dataclass(frozen=True)
class Solution:
    """One settled run: chain node means, VDD, PCE, and each bias transistor's body voltage over the last window."""
    nodes: dict[int, float]
    wells: dict[str, float]
    gates: dict[str, float]
    bodies: dict[str, np.ndarray] = field(default_factory=dict)
    biases: dict[str, float] = field(default_factory=dict)
    pce_pct: float = 0.0
    drift_pct: float = 0.0
    vdd_early_v: float = math.nan
    well_drift_v: dict[str, float] = field(default_factory=dict)

    @property
    def vdd_v(self) -> float:
        return self.nodes[max(self.nodes)]

    @property
    def settling(self) -> settle.Settling:
        return settle.Settling(self.drift_pct, DRIFT_LIMIT_PCT, self.well_drift_v)

    def state(self) -> chain.State:
        others = {f"{name}_v": volts for name, volts in {**self.wells, **self.gates}.items()}
        return chain.State(dict(self.nodes), others)


def movement_v(before: Solution, after: Solution) -> float:
    """Largest change of any chain node or well mean between two runs."""
    pairs = [(before.nodes[key], after.nodes[key]) for key in before.nodes]
    pairs += [(before.wells[key], after.wells[key]) for key in before.wells]
    return max(abs(a - b) for a, b in pairs)


@dataclass(frozen=True)
class Round:
    number: int
    vdd_v: float
    movement_v: float


def relaxed(used: dict[str, Sized], sized: dict[str, Sized]) -> dict[str, Sized]:
    """Each resistor halfway, on a log scale, from the one just run to the one sized from its result."""
    return {name: replace(branch, r_ohm=math.sqrt(used[name].r_ohm * branch.r_ohm)) if name in used else branch
            for name, branch in sized.items()}


# The secant step may move a resistor at most this factor beyond the two values it was drawn from.
TRUST_FACTOR = 4.0


def secant_ohm(r_a: float, v_a: float, r_b: float, branch: Sized, r_min: float, r_max: float) -> float:
    """The resistor at which the branch's own headroom and its drop meet, V_avail(R) = VB_opt + I_opt R.

    V_avail is taken as a line in log R through the last two runs (R_a, V_a) and (R_b, branch.v_avail_v).
    A branch whose headroom hardly depends on its own resistor gets the plain sizing back; a chain-end
    branch, whose headroom rises as its own gate drive strengthens, gets the crossing instead of swinging
    between capped and uncapped (seen on SG13G2 at 32/0.5 um under plain rounds: VDD took two values in turn,
    round after round, as MP_1 and MN_4 flipped)."""
    v_b = branch.v_avail_v
    if not all(math.isfinite(value) and value > 0 for value in (r_a, r_b, branch.current_opt_a)):
        raise OlarectError(f"{branch.tcd}: a resistor or bias current is not positive and finite")
    span = math.log(r_b / r_a)
    slope = (v_b - v_a) / span if abs(span) > 1e-9 else 0.0
    low = max(math.log(r_min), math.log(min(r_a, r_b) / TRUST_FACTOR))
    high = min(math.log(r_max), math.log(max(r_a, r_b) * TRUST_FACTOR))

    def gap(u: float) -> float:
        return v_b + slope * (u - math.log(r_b)) - branch.vb_opt_v - branch.current_opt_a * math.exp(u)

    if gap(low) <= 0:
        return math.exp(low)
    if gap(high) >= 0:
        return math.exp(high)
    return math.exp(brentq(gap, low, high, xtol=1e-9))


# A branch with less headroom than this above its optimum (or capped) is stepped by the secant; the rest
# take their plain sizing, since their headroom hangs on VDD and the chain, not on their own resistor.
SECANT_MARGIN_V = 0.1


def near_its_limit(branch: Sized) -> bool:
    return branch.capped or branch.v_avail_v - branch.vb_opt_v < SECANT_MARGIN_V


def next_resistors(tried: list[tuple[dict[str, Sized], dict[str, Sized]]], r_min: float,
                   r_max: float) -> dict[str, Sized]:
    """The next round's branches from the rounds so far, each a pair (branches run, branches sized from the
    run). A branch with headroom to spare takes its plain sizing. A branch near its limit goes halfway on a
    log scale after the first round and takes the secant step after that."""
    used, sized = tried[-1]
    out = {}
    for name, branch in sized.items():
        if not near_its_limit(branch) or name not in used:
            out[name] = branch
        elif len(tried) < 2 or name not in tried[-2][0]:
            out[name] = replace(branch, r_ohm=math.sqrt(used[name].r_ohm * branch.r_ohm))
        else:
            before_used, before_sized = tried[-2]
            out[name] = replace(branch, r_ohm=secant_ohm(before_used[name].r_ohm, before_sized[name].v_avail_v,
                                                         used[name].r_ohm, branch, r_min, r_max))
    return out


def converge(first: Solution, simulate: Callable[[int, dict[str, Sized], Solution], Solution],
             size_all: Callable[[Solution], dict[str, Sized]], rounds: int = ROUNDS,
             converged_v: float = CONVERGED_V,
             step: Callable[[list[tuple[dict[str, Sized], dict[str, Sized]]]], dict[str, Sized]] | None = None
             ) -> tuple[dict[str, Sized], Solution, list[Round]]:
    """Size from the ideal solution, then simulate the real branches and size again until the nodes hold still.

    Returns the branches sized from the last run, that run, and each round's VDD and node movement."""
    previous = first
    used = size_all(first)
    history = []
    tried = []
    for number in range(1, rounds + 1):
        now = simulate(number, used, previous)
        moved = movement_v(previous, now)
        history.append(Round(number, now.vdd_v, moved))
        sized = size_all(now)
        if moved < converged_v:
            return sized, now, history
        tried.append((used, sized))
        used = step(tried) if step else sized
        previous = now
    raise OlarectError(f"bias sizing did not converge in {rounds} rounds: the node voltages still moved "
                       f"{1e3 * history[-1].movement_v:.1f} mV in the last (limit {1e3 * converged_v:g} mV)")


def check_operating(solution: Solution, what: str) -> None:
    if solution.vdd_v < OPERATING_FLOOR_V:
        raise OlarectError(f"{what}: VDD settled at {solution.vdd_v:.3f} V, below {OPERATING_FLOOR_V:g} V, so the "
                           f"chain holds no operating state at these sizes; widen MN and MP in the design record")


# Simulation of one run

def body_samples(waves: dict[str, np.ndarray], tcd: chain.Tcd, stages: int, window: tuple[float, float]) -> np.ndarray:
    """Reverse body voltage of the TCD's bias transistor over the window, one sample per time step."""
    time = waves["time"]
    keep = (time >= window[0]) & (time <= window[1])

    def volts(name: str) -> np.ndarray:
        return np.zeros(int(keep.sum())) if name == "0" else waves[f"v({name})"][keep]

    if tcd.kind == "n":
        return volts(chain.node(tcd.anode, stages)) - volts(f"pw{tcd.name}")
    return volts(f"nw{tcd.name}") - volts(chain.node(tcd.cathode, stages))


def solution_from(result: spice.Result, stages: int, settle_cycles: int) -> Solution:
    figures = result.figures
    chain_tcds = chain.tcds(stages)
    nodes = {0: 0.0, 2 * stages: figures["vdd_v"]}
    nodes.update({index: figures[f"v{index}_v"] for index in range(1, 2 * stages)})
    wells = {well: figures[f"{well}_v"] for tcd in chain_tcds for well in chain.well_nodes(tcd)}
    gates = {tcd.gate: figures[f"{tcd.gate}_v"] for tcd in chain_tcds}
    names = ["time"] + [f"v({chain.node(index, stages)})" for index in range(1, 2 * stages + 1)]
    names += [f"v({well})" for well in wells]
    waves = spice.read_waves(result.raw, tuple(names))
    period = chain.period_s()
    window = ((settle_cycles + chain.WINDOW_CYCLES) * period, (settle_cycles + 2 * chain.WINDOW_CYCLES) * period)
    if waves["time"][-1] < window[1] * (1 - 1e-6):
        raise OlarectError(f"run {result.name}: waveforms end before the last window")
    bodies = {tcd.name: body_samples(waves, tcd, stages, window) for tcd in chain_tcds}
    return Solution(nodes, wells, gates, bodies, chain.biases_measured(figures, stages),
                    figures["pce_pct"], figures["drift_pct"], figures["vdd_early_v"],
                    settle.well_drifts(figures, tuple(wells), result.name))


def settled_run(kit: Kit, record: dict[str, Any], plan: chain.Plan, runs_dir: Path,
                must_settle: bool = True) -> Solution:
    """One run; if VDD or a well has not settled, once more four times longer from where it ended.

    A run that must settle and still drifts raises; otherwise its drift is returned for the caller to say."""
    solution = solution_from(spice.run_one(kit, chain.run(kit, record, plan), runs_dir), plan.stages,
                             plan.settle_cycles)
    if solution.settling.settled:
        return solution
    if solution.vdd_v < OPERATING_FLOOR_V and solution.vdd_early_v > solution.vdd_v:
        print(f"  {plan.name}: VDD fell to {solution.vdd_v:.3f} V and still falls: out of the operating state")
        return solution
    longer = replace(plan, name=f"{plan.name}_long", settle_cycles=LONG_SETTLE_FACTOR * plan.settle_cycles,
                     start=solution.state())
    print(f"  {plan.name}: not settled ({solution.settling.words()}), run again with {longer.settle_cycles} cycles")
    solution = solution_from(spice.run_one(kit, chain.run(kit, record, longer), runs_dir), plan.stages,
                             longer.settle_cycles)
    if not solution.settling.settled and must_settle:
        raise OlarectError(f"run {longer.name} did not settle over {chain.WINDOW_CYCLES}-cycle windows: "
                           f"{solution.settling.words()}")
    return solution


# The command

@dataclass(frozen=True)
class Network:
    """One bias network's sizing: its branches, the run they were last judged in, and how the rounds went.

    `held` is False when a round fell out of the operating state; own-stage compensation may, and is then
    recorded with the branches sized from the last run that held and the VDD it fell to."""
    name: str
    held: bool
    branches: dict[str, Sized]
    start: Solution
    solution: Solution
    rounds: list[Round]


@dataclass(frozen=True)
class Sizing:
    kit: str
    stages: int
    load_ohm: float
    vb_opt_v: dict[str, float]
    sweep_source: str
    drawable_ohm: tuple[float, float]
    devices: dict[str, float]
    ideal: Solution
    networks: dict[str, Network]


def read_sweep(path: Path, kit_name: str) -> tuple[dict[str, float], str]:
    """Optimum VBN and VBP from a sweep summary, and the line that names its run."""
    if not path.is_file():
        raise OlarectError(f"sweep summary {path} is missing: run `olarect sweep --kit {kit_name}` first")
    text = path.read_text(errors="replace")
    try:
        data = tomllib.loads(text)
        if data["kit"] != kit_name:
            raise OlarectError(f"sweep summary {path} is for kit {data['kit']}, not {kit_name}")
        optimum = {kind: float(data[kind]["vb_opt_v"]) for kind in ("n", "p")}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise OlarectError(f"sweep summary {path} is garbled: {error}") from None
    if not all(0 < value < IV_VB_STOP_V for value in optimum.values()):
        raise OlarectError(f"sweep summary {path}: optimum VB {optimum} lies outside 0 to {IV_VB_STOP_V} V")
    source = text.splitlines()[0].lstrip("# ").strip() if text.startswith("#") else str(path)
    return optimum, source


def check_sweep_sizes(path: Path, record: dict[str, Any]) -> None:
    """The sweep's optimum holds only for the devices it swept: the record's MN and MP."""
    data = tomllib.loads(path.read_text(errors="replace"))
    for kind, cell, prefix in (("n", "tcd_n", "mn"), ("p", "tcd_p", "mp")):
        swept = tuple(data[kind].get(key) for key in ("w_um", "l_um", "nf"))
        drawn = tuple(record[cell][f"{prefix}_{key}"] for key in ("w_um", "l_um", "nf"))
        if swept != drawn:
            raise OlarectError(f"sweep summary {path} swept the {kind}-TCD at W/L/nf {swept}, but the design "
                               f"record draws {drawn}: run `olarect sweep` again")


def drawable_range(kit: Kit) -> tuple[float, float]:
    data = kit.data.get("bias_resistor", {})
    try:
        r_min, r_max = float(data["min_ohm"]), float(data["max_ohm"])
    except (KeyError, TypeError, ValueError):
        raise OlarectError(f"kit {kit.name}: [bias_resistor] min_ohm and max_ohm are missing from "
                           f"olarect/kits/{kit.name}.toml") from None
    if not 0 < r_min < r_max:
        raise OlarectError(f"kit {kit.name}: drawable range {r_min:g} to {r_max:g} ohm is not a range")
    return r_min, r_max


def sizer(network: str, stages: int, vb_opt: dict[str, float], tables: dict[str, IvTable],
          r_min: float, r_max: float) -> Callable[[Solution], dict[str, Sized]]:
    def size_all(solution: Solution) -> dict[str, Sized]:
        sized = {}
        for tcd in chain.tcds(stages):
            table, body = tables[tcd.kind], solution.bodies[tcd.name]
            sized[tcd.name] = size_branch(
                tcd.name, chain.v_avail(network, tcd, stages, solution.nodes), vb_opt[tcd.kind],
                lambda vb, table=table, body=body: table.current(vb, body), r_min, r_max,
                (float(table.vb_v[0]), float(table.vb_v[-1])))
        return sized
    return size_all


# Sizes of the record that the sizing depends on, written with the result so that a stale one is refused.
DEVICE_KEYS = {
    "tcd_n": ("mn_w_um", "mn_l_um", "mn_nf", "mbn_w_um", "mbn_l_um", "mbn_nf", "swn_w_um", "swn_l_um",
              "cb_w_um", "cb_l_um"),
    "tcd_p": ("mp_w_um", "mp_l_um", "mp_nf", "mbp_w_um", "mbp_l_um", "mbp_nf", "swp_w_um", "swp_l_um",
              "cb_w_um", "cb_l_um"),
    "stage": ("cf_w_um", "cf_l_um", "cs_w_um", "cs_l_um"),
}


# The well tie, where the record draws one
TIE_KEYS = ("r_w_um", "segment_l_um", "segments")


def device_sizes(record: dict[str, Any]) -> dict[str, float]:
    try:
        sizes = {f"{cell}.{key}": record[cell][key] for cell, keys in DEVICE_KEYS.items() for key in keys}
        if "well_tie" in record:
            sizes.update({f"well_tie.{key}": record["well_tie"][key] for key in TIE_KEYS})
    except KeyError as error:
        raise OlarectError(f"design record: size {error} is missing") from None
    return sizes


def parse_vb_opt(text: str) -> dict[str, float]:
    """VBN_opt and VBP_opt as two volts, `0.648,0.821`."""
    try:
        vbn, vbp = (float(word) for word in text.split(","))
    except ValueError:
        raise OlarectError(f"--vb-opt '{text}' is not two voltages VBN,VBP (example: 0.648,0.821)") from None
    optimum = {"n": vbn, "p": vbp}
    if not all(IV_VB_FLOOR_V < value < IV_VB_STOP_V for value in optimum.values()):
        raise OlarectError(f"--vb-opt '{text}': each optimum must lie between {IV_VB_FLOOR_V:g} and {IV_VB_STOP_V:g} V")
    return optimum


def size(kit_name: str, stages: int, load_ohm: float, sweep_path: Path | None, out: Path, cores: int,
         record_file: Path | None = None, vb_opt_given: dict[str, float] | None = None) -> Sizing:
    """The sizing of one design record; the optimum comes from the sweep summary of the same devices, or, for
    a what-if variant whose sweep stopped, as given (the document says which)."""
    kit = load_kit(kit_name)
    record = load_record(record_file or record_path(kit_name), kit_name, cells=("tcd_n", "tcd_p"))
    devices = device_sizes(record)
    if vb_opt_given is not None:
        vb_opt = dict(vb_opt_given)
        source = f"given on the command line as --vb-opt {vb_opt['n']:g},{vb_opt['p']:g}, not from a sweep summary"
    elif sweep_path is None:
        raise OlarectError("no sweep summary and no --vb-opt: the sizing needs the optimum VB of each TCD type")
    else:
        vb_opt, source = read_sweep(sweep_path, kit_name)
        check_sweep_sizes(sweep_path, record)
    r_min, r_max = drawable_range(kit)
    runs_dir = out / "runs"
    tag = f"{stages}x{load_words(load_ohm)}"

    print(f"size {kit_name}: I-V of the bias transistors")
    iv = spice.run_all(kit, [iv_run(kit, record, kind) for kind in ("n", "p")], runs_dir, cores)
    tables = {kind: read_iv(result.raw, kind) for kind, result in zip(("n", "p"), iv)}

    print(f"size {kit_name}: {stages} stages into {load_words(load_ohm)}, ideal TCDs at VBN {vb_opt['n']:.3f} V "
          f"and VBP {vb_opt['p']:.3f} V")
    ideal_plan = chain.Plan(f"ideal_{tag}", stages, load_ohm, "isc",
                            {tcd.name: vb_opt[tcd.kind] for tcd in chain.tcds(stages)}, FIRST_SETTLE_CYCLES,
                            waveforms=True)
    ideal = settled_run(kit, record, ideal_plan, runs_dir)
    check_operating(ideal, "with ideal TCDs")
    print(f"size {kit_name}: ideal VDD {ideal.vdd_v:.3f} V, PCE {ideal.pce_pct:.1f} %")

    def rounds_of(network: str) -> Network:
        size_all = sizer(network, stages, vb_opt, tables, r_min, r_max)
        last = {"solution": ideal, "sized": size_all(ideal)}

        def simulate(number: int, sized: dict[str, Sized], previous: Solution) -> Solution:
            plan = chain.Plan(f"{network}_{tag}_round{number}", stages, load_ohm, network,
                              {name: chain.Branch(name, branch.r_ohm) for name, branch in sized.items()},
                              ROUND_SETTLE_CYCLES, previous.state(), waveforms=True)
            solution = settled_run(kit, record, plan, runs_dir, must_settle=network == "isc")
            print(f"size {kit_name}: {network} round {number}: VDD {solution.vdd_v:.3f} V, "
                  f"nodes moved {1e3 * movement_v(previous, solution):.1f} mV")
            if solution.vdd_v < OPERATING_FLOOR_V:
                raise FellOut(number, sized, previous, solution)
            last["solution"], last["sized"] = solution, sized
            return solution

        try:
            branches, solution, history = converge(ideal, simulate, size_all,
                                                   step=lambda tried: next_resistors(tried, r_min, r_max))
        except FellOut as fell:
            if network == "isc":
                raise dead_chain(kit, record, fell, tag, stages, load_ohm, runs_dir) from None
            print(f"size {kit_name}: {network} holds no operating state: VDD fell to {fell.solution.vdd_v:.3f} V "
                  f"in round {fell.number}")
            history = [Round(fell.number, fell.solution.vdd_v, movement_v(fell.previous, fell.solution))]
            return Network(network, False, fell.sized, fell.previous, fell.solution, history)
        return Network(network, True, branches, solution, solution, history)

    with ThreadPoolExecutor(max_workers=max(1, min(cores, len(chain.NETWORKS)))) as pool:
        futures = {network: pool.submit(rounds_of, network) for network in chain.NETWORKS}
    # Every network has ended here; a dead ISC chain still reports the networks that did end
    networks, errors = {}, {}
    for network, future in futures.items():
        if future.exception() is None:
            networks[network] = future.result()
        else:
            errors[network] = future.exception()
    for network, error in errors.items():
        if isinstance(error, DeadChain):
            error.sizing = Sizing(kit_name, stages, load_ohm, vb_opt, source, (r_min, r_max), devices, ideal,
                                  networks)
        raise error
    return Sizing(kit_name, stages, load_ohm, vb_opt, source, (r_min, r_max), devices, ideal, networks)


class DeadChain(OlarectError):
    """ISC fell out of its operating state: no resistors are sized for a dead chain (architecture section 3)."""

    def __init__(self, message: str, fell: "FellOut", at_targets: Solution) -> None:
        super().__init__(message)
        self.fell, self.at_targets = fell, at_targets
        self.sizing: Sizing | None = None


def dead_chain(kit: Kit, record: dict[str, Any], fell: "FellOut", tag: str, stages: int, load_ohm: float,
               runs_dir: Path) -> DeadChain:
    """The error for a fallen ISC round, with one more run that tells a dead target from a dead bias loop:
    ideal gate sources at the same per-branch targets, from the same start."""
    plan = chain.Plan(f"isc_{tag}_ideal_at_targets", stages, load_ohm, "isc",
                      {name: branch.vb_v for name, branch in fell.sized.items()}, ROUND_SETTLE_CYCLES,
                      fell.previous.state(), waveforms=True)
    at_targets = settled_run(kit, record, plan, runs_dir, must_settle=False)
    capped = ", ".join(f"{name} at {branch.vb_v:.3f} V" for name, branch in fell.sized.items() if branch.capped)
    mn, mp = record["tcd_n"], record["tcd_p"]
    sizes = (f"MN {mn['mn_w_um']:g}/{mn['mn_l_um']:g} um in {mn['mn_nf']} fingers, "
             f"MP {mp['mp_w_um']:g}/{mp['mp_l_um']:g} um in {mp['mp_nf']} fingers")
    if at_targets.vdd_v >= OPERATING_FLOOR_V:
        cause = (f"ideal gate sources at the same targets held {at_targets.vdd_v:.3f} V, so the real branches "
                 f"fall into the bias-collapse loop (capped: {capped or 'none'})")
    else:
        cause = f"ideal gate sources at the same targets fell too, to {at_targets.vdd_v:.3f} V (capped: {capped or 'none'})"
    return DeadChain(f"isc round {fell.number}: VDD fell to {fell.solution.vdd_v:.3f} V, below {OPERATING_FLOOR_V:g} V: "
                     f"the chain holds no operating state at the record's sizes ({sizes}); {cause}; widen MN and MP "
                     f"in the design record, or feed the capped branches from bias rails", fell, at_targets)


class FellOut(Exception):
    """A round of a network that may fall out of its operating state (own-stage) did so."""

    def __init__(self, number: int, sized: dict[str, Sized], previous: Solution, solution: Solution) -> None:
        super().__init__(f"round {number} fell to {solution.vdd_v:.3f} V")
        self.number, self.sized, self.previous, self.solution = number, sized, previous, solution


# The result file

GENERATED_MARK = "# ---- below: generated by olarect size"


def _value(value: Any) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else "nan"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise TypeError(f"no TOML form for {value!r}")


BARE_KEY = re.compile(r"^[A-Za-z0-9_-]+$")


def _table(name: str, values: dict[str, Any]) -> list[str]:
    """One TOML table; a key with a dot in it is quoted, so that it stays one key."""
    return [f"[{name}]"] + [f"{key if BARE_KEY.match(key) else _value(key)} = {_value(value)}"
                            for key, value in values.items()] + [""]


def _state(solution: Solution) -> dict[str, float]:
    values = {f"v{index}_v": volts for index, volts in sorted(solution.nodes.items()) if index > 0}
    values.update({f"{name}_v": volts for name, volts in {**solution.wells, **solution.gates}.items()})
    return values


def result_text(sizing: Sizing, kit: Kit, command: str, commit: str) -> str:
    """The [size] tree: inputs, the ideal solution, and per network its state and every branch."""
    lines = _table("size", {
        "command": command, "commit": commit, "kit": sizing.kit, "stages": sizing.stages, "load_ohm": sizing.load_ohm, "corner": chain.CORNER,
        "temp_c": chain.TEMP_C, "amplitude_v": chain.AMPLITUDE_V, "sweep": sizing.sweep_source,
        "vbn_opt_v": sizing.vb_opt_v["n"], "vbp_opt_v": sizing.vb_opt_v["p"],
        "r_min_ohm": sizing.drawable_ohm[0], "r_max_ohm": sizing.drawable_ohm[1]})
    lines += _table("size.devices", sizing.devices)
    ideal = sizing.ideal
    lines += _table("size.ideal", {"vdd_v": ideal.vdd_v, "pce_pct": ideal.pce_pct, "drift_pct": ideal.drift_pct})
    lines += _table("size.ideal.state", _state(ideal))
    for name, network in sizing.networks.items():
        solution = network.solution
        lines += _table(f"size.{name}", {
            "held": network.held, "rounds": len(network.rounds),
            "movement_mv": [round(1e3 * item.movement_v, 3) for item in network.rounds],
            "vdd_v": solution.vdd_v, "pce_pct": solution.pce_pct, "drift_pct": solution.drift_pct})
        lines += [f"# The state the branches were sized from; verify starts here."]
        lines += _table(f"size.{name}.start", _state(network.start))
        for tcd, branch in network.branches.items():
            lines += _table(f"size.{name}.branch.{tcd}", {
                "v_avail_v": branch.v_avail_v, "vb_opt_v": branch.vb_opt_v, "vb_v": branch.vb_v,
                "capped": branch.capped, "r_ohm": branch.r_ohm, "current_a": branch.current_a,
                "resistor_l_um": chain.resistor_length_um(kit, branch.r_ohm)})
    return "\n".join(lines)


def write_result(sizing: Sizing, kit: Kit, path: Path, command: str, commit: str) -> None:
    header = (f"# Generated by `{command}` (olarect/size.py) at commit {commit}.\n"
              f"# Bias branches of a {sizing.stages}-stage multiplier into {load_words(sizing.load_ohm)}, "
              f"{sizing.kit} {chain.CORNER} {chain.TEMP_C} C; rerun the command to renew it.\n")
    body = result_text(sizing, kit, command, commit)
    if path.is_file() and is_record(path):
        # Keep the record's own sections; replace what an earlier run generated below the mark
        kept = path.read_text().split(GENERATED_MARK)[0].rstrip("\n")
        text = f"{kept}\n\n{GENERATED_MARK} (`{command}`, commit {commit}).\n{header}\n{body}"
    else:
        text = f"{header}\n{body}"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def is_record(path: Path) -> bool:
    """A design record, whose own sections are kept when a result is written into it."""
    try:
        return "record" in tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError):
        return False


def read_result(path: Path, kit_name: str) -> dict[str, Any]:
    """The [size] tree of a result file, refused when missing, garbled or incomplete."""
    if not path.is_file():
        raise OlarectError(f"sizing result {path} is missing: run `olarect size` first")
    try:
        data = tomllib.loads(path.read_text())
        result = data["size"]
        if result["kit"] != kit_name:
            raise OlarectError(f"sizing result {path} is for kit {result['kit']}, not {kit_name}")
        stages = int(result["stages"])
        for network in chain.NETWORKS:
            branches = result[network]["branch"]
            for tcd in chain.tcds(stages):
                branch = branches[tcd.name]
                for key in ("v_avail_v", "vb_opt_v", "vb_v", "r_ohm"):
                    if not math.isfinite(float(branch[key])):
                        raise ValueError(f"{network} {tcd.name} {key} is not finite")
                if not isinstance(branch["capped"], bool):
                    raise ValueError(f"{network} {tcd.name} capped is not true or false")
            start = result[network]["start"]
            for key in [f"v{index}_v" for index in range(1, 2 * stages + 1)]:
                float(start[key])
            if not isinstance(result[network]["held"], bool):
                raise ValueError(f"{network} held is not true or false")
        for key in ("vbn_opt_v", "vbp_opt_v", "load_ohm"):
            float(result[key])
        for key in ("command", "commit", "sweep"):
            if not isinstance(result[key], str):
                raise ValueError(f"{key} is not text")
        if not isinstance(result["devices"], dict):
            raise ValueError("[size.devices] is not a table")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        raise OlarectError(f"sizing result {path} is garbled: {type(error).__name__} {error}") from None
    return result
