"""The well-preset test: the release-1 multiplier at ss -40 C gives the same VDD from wells started off their levels

A switched well has no DC level of its own where its switches stay off; it then keeps whatever level it was
started at, and a run from a wrong well level can look settled (design review, fifth review, V2). The test
solves the multiplier at ss -40 C, then runs it from the solved state three times for a fixed count of
cycles: from the solved well levels, with every p-well 0.25 V lower and every n-well 0.25 V higher, and with
the opposite shift. The three VDDs must agree within 0.5 % (architecture section 2, Wells).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Any

from . import multiplier as chain
from . import settle, spice
from . import size as sizing
from .errors import OlarectError
from .kit import Kit

CORNER = "ss"
TEMP_C = -40
SHIFT_V = 0.25
AGREEMENT_PCT = 0.5
# The solve runs this many cycles before its two windows, and once more four times as long if it has not settled.
SOLVE_CYCLES = 600
# Each preset run is 300 cycles and then two 100-cycle windows, 500 RF cycles in all; VDD is the last window's mean.
PRESET_CYCLES = 300

# Each start: (shift of every p-well, shift of every n-well)
REFERENCE = "solved"
STARTS = {
    REFERENCE: (0.0, 0.0),
    "p_low_n_high": (-SHIFT_V, SHIFT_V),
    "p_high_n_low": (SHIFT_V, -SHIFT_V),
}


def shifted(start: chain.State, p_shift_v: float, n_shift_v: float) -> chain.State:
    """The same state with every p-well (pw...) and n-well (nw...) moved by its shift."""
    wells = [key for key in start.others if key.startswith(("pw", "nw")) and key.endswith("_v")]
    if not any(key.startswith("pw") for key in wells) or not any(key.startswith("nw") for key in wells):
        raise OlarectError("the start state holds no p-well or no n-well level, so no well can be preset")
    others = dict(start.others)
    for key in wells:
        others[key] += p_shift_v if key.startswith("pw") else n_shift_v
    return chain.State(dict(start.nodes), others)


def vdd_of(figures: dict[str, float], wells: list[str], run: str) -> float:
    """A preset run's VDD; the run must carry the window means of every well, or its start is unknown."""
    settle.well_drifts(figures, wells, run)
    vdd = figures.get("vdd_v")
    if vdd is None or not math.isfinite(vdd):
        raise OlarectError(f"run {run}: no finite VDD measure")
    return vdd


def compare(vdd_v: dict[str, float]) -> tuple[str, float]:
    """The start whose VDD lies farthest from the solved start's, and how far in percent of it."""
    if REFERENCE not in vdd_v:
        raise OlarectError(f"no VDD from the {REFERENCE} start to compare with")
    others = {name: value for name, value in vdd_v.items() if name != REFERENCE}
    if not others:
        raise OlarectError("no preset start to compare with the solved one")
    for name, value in vdd_v.items():
        if not math.isfinite(value) or value <= 0:
            raise OlarectError(f"VDD from the {name} start is {value} V: not a positive figure")
    reference = vdd_v[REFERENCE]
    spread = {name: 100.0 * abs(value - reference) / reference for name, value in others.items()}
    name = max(spread, key=lambda key: spread[key])
    return name, spread[name]


def agrees(spread_pct: float) -> bool:
    """A spread exactly at the limit meets it."""
    return spread_pct <= AGREEMENT_PCT


@dataclass(frozen=True)
class Presets:
    label: str
    solved: sizing.Solution
    vdd_v: dict[str, float]
    drift_pct: dict[str, float]

    @property
    def worst(self) -> tuple[str, float]:
        return compare(self.vdd_v)

    @property
    def passes(self) -> bool:
        return self.solved.settling.settled and agrees(self.worst[1])

    def words(self) -> str:
        name, spread = self.worst
        starts = ", ".join(f"{start} {self.vdd_v[start]:.4f} V (drift {self.drift_pct[start]:.3f} %)"
                           for start in STARTS)
        return (f"{self.label}: solved at {CORNER} {TEMP_C} C to VDD {self.solved.vdd_v:.4f} V "
                f"({self.solved.settling.words()}); after {PRESET_CYCLES + 2 * chain.WINDOW_CYCLES} cycles {starts}; "
                f"worst {name} {spread:.3f} %, limit {AGREEMENT_PCT} %")


def plan_of_sizing(sized: sizing.Sizing) -> chain.Plan:
    """The release-1 ISC multiplier with its sized bias branches, from its last solved state at tt."""
    network = sized.networks["isc"]
    return chain.Plan("presets", sized.stages, sized.load_ohm, "isc",
                      {name: chain.Branch(name, branch.r_ohm) for name, branch in network.branches.items()},
                      SOLVE_CYCLES, network.solution.state(), waveforms=True)


def plan_of_dead_chain(dead: sizing.DeadChain, stages: int, load_ohm: float) -> chain.Plan:
    """Where the ISC chain holds no operating state: the same multiplier with ideal gate sources at the branch
    targets of the round that fell, from the state that `olarect size` solved for them."""
    return chain.Plan("presets", stages, load_ohm, "isc",
                      {name: branch.vb_v for name, branch in dead.fell.sized.items()},
                      SOLVE_CYCLES, dead.at_targets.state(), waveforms=True)


def run(kit: Kit, record: dict[str, Any], plan: chain.Plan, label: str, runs_dir: Path, cores: int) -> Presets:
    """Solve at ss -40 C from the plan's start, then run the three starts side by side."""
    if plan.start is None:
        raise OlarectError(f"{label}: the preset test needs a solved start state")
    cold = replace(plan, name=f"{label}_solve", corner=CORNER, temp_c=TEMP_C, settle_cycles=SOLVE_CYCLES,
                   waveforms=True)
    solved = sizing.settled_run(kit, record, cold, runs_dir, must_settle=False)
    wells = [well for tcd in chain.tcds(plan.stages) for well in chain.well_nodes(tcd)]
    runs = [chain.run(kit, record, replace(cold, name=f"{label}_{name}", settle_cycles=PRESET_CYCLES,
                                           start=shifted(solved.state(), *shift), waveforms=False))
            for name, shift in STARTS.items()]
    results = spice.run_all(kit, runs, runs_dir, cores)
    vdd = {name: vdd_of(result.figures, wells, result.name) for name, result in zip(STARTS, results)}
    drift = {name: result.figures["drift_pct"] for name, result in zip(STARTS, results)}
    return Presets(label, solved, vdd, drift)
