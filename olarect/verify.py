"""Bias tracking of the sized branches"""
from __future__ import annotations

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

from . import multiplier as chain
from . import size as sizing
from . import settle, spice
from .design import load_record, record_path
from .errors import OlarectError
from .kit import load_kit

# Every ISC TCD's measured bias must lie within this of the tool's target at tt (design review R2).
TRACKING_LIMIT_V = 0.030
# The verify runs start from the sizing's solved state and run this many cycles before their two windows.
SETTLE_CYCLES = 400
# The reference paper's four-stage outputs (Section III), quoted for comparison only, never as pass marks.
PAPER_VDD_V = {"isc": 2.2, "own_stage": 1.63}


@dataclass(frozen=True)
class Row:
    tcd: str
    vb_opt_v: float
    target_v: float
    capped: bool
    measured_v: float

    @property
    def difference_v(self) -> float:
        """Measured less target: negative when the bias falls short."""
        return self.measured_v - self.target_v


@dataclass(frozen=True)
class Outcome:
    network: str
    vdd_v: float
    pce_pct: float
    drift_pct: float
    rows: tuple[Row, ...]
    steps_per_cycle: int
    well_drift_v: dict[str, float] = field(default_factory=dict)

    @property
    def settling(self) -> settle.Settling:
        return settle.Settling(self.drift_pct, sizing.DRIFT_LIMIT_PCT, self.well_drift_v)

    @property
    def settled(self) -> bool:
        return self.settling.settled

    @property
    def held(self) -> bool:
        return self.settled and self.vdd_v >= sizing.OPERATING_FLOOR_V


def worst(rows: tuple[Row, ...] | list[Row]) -> Row:
    """The row farthest from its target, either way."""
    if not rows:
        raise OlarectError("no TCD bias was measured")
    for row in rows:
        if not all(math.isfinite(value) for value in (row.target_v, row.measured_v)):
            raise OlarectError(f"{row.tcd}: bias target {row.target_v} or measured {row.measured_v} is not finite")
    return max(rows, key=lambda row: abs(row.difference_v))


def misses(rows: tuple[Row, ...] | list[Row], limit_v: float = TRACKING_LIMIT_V) -> list[Row]:
    """Rows more than the limit from their target; a row exactly at the limit meets it."""
    worst(rows)
    return [row for row in rows if abs(row.difference_v) > limit_v]


def check_devices(result: dict[str, Any], record: dict[str, Any], path: Path) -> None:
    """The sizing holds only for the devices it sized; a record changed since is refused."""
    now = sizing.device_sizes(record)
    stale = [key for key, value in now.items() if result["devices"].get(key) != value]
    if stale:
        raise OlarectError(f"sizing result {path} was made for other device sizes ({', '.join(stale)} differ from "
                           f"the design record): run `olarect size` again")


def plan_of(result: dict[str, Any], network: str, steps_per_cycle: int, tag: str) -> chain.Plan:
    stages = int(result["stages"])
    part = result[network]
    branches = {tcd.name: chain.Branch(tcd.name, float(part["branch"][tcd.name]["r_ohm"])) for tcd in chain.tcds(stages)}
    start = part["start"]
    nodes = {0: 0.0}
    nodes.update({index: float(start[f"v{index}_v"]) for index in range(1, 2 * stages + 1)})
    others = {key: float(value) for key, value in start.items() if not key[1:-2].isdigit()}
    return chain.Plan(f"verify_{network}_{tag}_{steps_per_cycle}steps", stages, float(result["load_ohm"]), network,
                      branches, SETTLE_CYCLES, chain.State(nodes, others), steps_per_cycle)


def outcome_of(result: dict[str, Any], network: str, figures: dict[str, float], steps_per_cycle: int) -> Outcome:
    stages = int(result["stages"])
    measured = chain.biases_measured(figures, stages)
    rows = []
    for tcd in chain.tcds(stages):
        branch = result[network]["branch"][tcd.name]
        rows.append(Row(tcd.name, float(branch["vb_opt_v"]), float(branch["vb_v"]), bool(branch["capped"]),
                        measured[tcd.name]))
    wells = [well for tcd in chain.tcds(stages) for well in chain.well_nodes(tcd)]
    return Outcome(network, figures["vdd_v"], figures["pce_pct"], figures["drift_pct"], tuple(rows), steps_per_cycle,
                   settle.well_drifts(figures, wells, f"verify {network}"))


def verify(kit_name: str, result_path: Path, out: Path, cores: int, steps_per_cycle: int = chain.STEPS_PER_CYCLE,
           networks: tuple[str, ...] = chain.NETWORKS, record_file: Path | None = None
           ) -> tuple[dict[str, Any], dict[str, Outcome]]:
    """Both networks at transistor level with the sized branches, from the sizing's solved state."""
    kit = load_kit(kit_name)
    record = load_record(record_file or record_path(kit_name), kit_name, cells=("tcd_n", "tcd_p"))
    result = sizing.read_result(result_path, kit_name)
    check_devices(result, record, result_path)
    tag = f"{result['stages']}x{sizing.load_words(float(result['load_ohm']))}"
    runs_dir = out / "runs"
    plans = [plan_of(result, network, steps_per_cycle, tag) for network in networks]
    with ThreadPoolExecutor(max_workers=max(1, min(cores, len(plans)))) as pool:
        results = list(pool.map(lambda plan: spice.run_one(kit, chain.run(kit, record, plan), runs_dir), plans))
    return result, {network: outcome_of(result, network, run.figures, steps_per_cycle)
                    for network, run in zip(networks, results)}


def table_lines(outcome: Outcome) -> list[str]:
    lines = [f"{'TCD':<4} {'VB_opt':>8} {'target':>8} {'capped':>6} {'measured':>9} {'difference':>11}"]
    for row in outcome.rows:
        lines.append(f"{row.tcd:<4} {row.vb_opt_v:8.3f} {row.target_v:8.3f} {'yes' if row.capped else 'no':>6} "
                     f"{row.measured_v:9.3f} {1e3 * row.difference_v:+8.1f} mV")
    return lines


def report(kit_name: str, result: dict[str, Any], outcomes: dict[str, Outcome]) -> tuple[list[str], bool]:
    """The printed tables and whether every ISC TCD met the 30 mV limit."""
    lines = []
    for network, outcome in outcomes.items():
        state = "settled" if outcome.settled else f"did not settle ({outcome.settling.words()} per window)"
        if outcome.vdd_v < sizing.OPERATING_FLOOR_V:
            state += f"; below {sizing.OPERATING_FLOOR_V:g} V, so out of its operating state"
        lines += [f"{kit_name} {network}: {chain.NETWORK_WORDS[network]}",
                  f"  VDD {outcome.vdd_v:.3f} V, PCE {outcome.pce_pct:.1f} %, {state} "
                  f"(the paper's {PAPER_VDD_V[network]:g} V, quoted for comparison only)"]
        lines += ["  " + line for line in table_lines(outcome)]
    isc = outcomes.get("isc")
    if isc is None:
        return lines, False
    over = misses(isc.rows)
    far = worst(isc.rows)
    if not isc.held:
        lines.append(f"FAIL {kit_name}: ISC did not hold its operating state, so its biases are not judged")
        return lines, False
    if over:
        lines.append(f"FAIL {kit_name}: {len(over)} ISC TCD(s) more than {1e3 * TRACKING_LIMIT_V:g} mV from target: "
                     + ", ".join(f"{row.tcd} {1e3 * row.difference_v:+.1f} mV" for row in over))
        return lines, False
    lines.append(f"PASS {kit_name}: every ISC TCD within {1e3 * TRACKING_LIMIT_V:g} mV of its target "
                 f"(worst {far.tcd} {1e3 * far.difference_v:+.1f} mV)")
    return lines, True


def write_outcomes(outcomes: dict[str, Outcome], path: Path, command: str, commit: str) -> None:
    lines = [f"# Generated by `{command}` (olarect/verify.py) at commit {commit}.",
             "# Measured TCD biases of the sized branches; rerun the command to renew it.",
             f'command = "{command}"', f'commit = "{commit}"', ""]
    for network, outcome in outcomes.items():
        lines += [f"[{network}]", f"vdd_v = {outcome.vdd_v:.6g}", f"pce_pct = {outcome.pce_pct:.6g}",
                  f"drift_pct = {outcome.drift_pct:.6g}", f"steps_per_cycle = {outcome.steps_per_cycle}", ""]
        lines += [f"[{network}.well_drift_v]"] + [f"{well} = {drift:.6g}" for well, drift in outcome.well_drift_v.items()]
        lines += [""]
        for row in outcome.rows:
            lines += [f"[{network}.tcd.{row.tcd}]", f"vb_opt_v = {row.vb_opt_v:.6g}", f"target_v = {row.target_v:.6g}",
                      f"capped = {'true' if row.capped else 'false'}", f"measured_v = {row.measured_v:.6g}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def read_outcomes(path: Path) -> tuple[dict[str, Outcome], str, str]:
    if not path.is_file():
        raise OlarectError(f"verify result {path} is missing: run `olarect verify` first")
    try:
        data = tomllib.loads(path.read_text())
        outcomes = {}
        for network in chain.NETWORKS:
            part = data[network]
            rows = tuple(Row(name, float(row["vb_opt_v"]), float(row["target_v"]), bool(row["capped"]),
                             float(row["measured_v"])) for name, row in part["tcd"].items())
            outcomes[network] = Outcome(network, float(part["vdd_v"]), float(part["pce_pct"]),
                                        float(part["drift_pct"]), rows, int(part["steps_per_cycle"]),
                                        {well: float(drift) for well, drift in part["well_drift_v"].items()})
        return outcomes, str(data["command"]), str(data["commit"])
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        raise OlarectError(f"verify result {path} is garbled: {type(error).__name__} {error}") from None
