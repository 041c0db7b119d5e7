"""Testbench runs on the rect5 schematic"""
from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import settle, spice, wells
from .errors import OlarectError
from .kit import Kit, load_kit

BENCHES = ("load", "vmin")
VMIN_TEMPS_C = (-40, 27, 60)
VMIN_FIRST_MV = 400.0
VMIN_TRIALS = 4
REACHED_V = 1.0
LOAD_TEMPS_C = (-40, 27, 60)
LOAD_FIGURES = ("vout_w1", "vout_w2", "vout", "pce_pct", "drift_pct", "well_drift_mv")
WINDOW_CYCLES = 200
# A chain whose fit heads below this is taken for the dead state rather than a slow settle.
DEAD_V = 0.2
PRINTED = re.compile(r"^(\w+) = (\S+)$")

HEADERS = {
    "load": (
        "* Drives RF with {vdd} V at 13.56 MHz from an ideal source into rect5 (instance xdut) and loads VDD with\n"
        "* 180 kOhm and nothing else. Runs -40, 27 and +60 C in turn, each from the design record's solved state\n"
        "* (.ic) for 900 RF cycles at 100 steps a cycle, with the wells' junctions on their hierarchical nets.\n"
        "* Each window is 200 cycles, longer than the slowest settling time constant measured so far (175 cycles,\n"
        "* SG13G2 at tt and -40 C).\n"
        "* Prints per temperature: temp_c, vout (V, mean of cycles 700 to 900), pce_pct (mean of v(VDD)^2/R over\n"
        "* mean of v(RF) i(RF) in that window), drift_pct (vout against the window before), the two earlier window\n"
        "* means vout_w1 and vout_w2, and well_drift_mv (the largest move of a well's window mean); then\n"
        "* tempdev_pct once, the larger |vout(T) - vout(27 C)| / vout(27 C) over -40 and +60 C.\n"),
    "vmin": (
        "* Loads VDD of rect5 (instance xdut) with 500 kOhm. Each of four trials starts from the design record's\n"
        "* state settled at 0.5 V into 500 kOhm (.ic) and runs at the trial's amplitude, 13.56 MHz, for 900 RF\n"
        "* cycles and then two windows of 200, at 100 steps a cycle. A trial reaches 1.0 V only when the mean of\n"
        "* its last window does and moved 0.5 % or less against the window before; any other trial counts as\n"
        "* collapsed. The first trial is 400 mV, and each next one bisects the bracket of the last trial that\n"
        "* reached 1.0 V (500 mV at first) and the last that did not (200 mV at first), so no amplitude is\n"
        "* interpolated. The 900 cycles hold the step response measured at tt, 27 C, from 500 to 425 mV.\n"
        "* Prints per trial: trial_mv, trial_vout, trial_drift_pct; then vin_mv, the least trial amplitude that\n"
        "* reached 1.0 V, with that trial's own drift_pct, or no vin_mv.\n"),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float


def corners(kit_name: str, root: Path) -> dict[str, Corner]:
    """The locked corners of the kit's specification table, by name."""
    path = root / "signoff" / f"rect5_{kit_name}.limits.toml"
    if not path.is_file():
        raise OlarectError(f"specification table {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
        found = {entry["name"]: Corner(entry["name"], entry["process"], entry.get("res", "typ"), entry.get("cap", "typ"),
                                       float(entry["vdd"]), float(entry["temp"])) for entry in table["corner"]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise OlarectError(f"specification table {path}: its corners cannot be read ({error})") from None
    if not found:
        raise OlarectError(f"specification table {path} holds no corner")
    return found


def deck_body(path: Path) -> list[str]:
    """The committed deck without its title line, which the run replaces with its own."""
    if not path.is_file():
        raise OlarectError(f"bench deck {path} is missing: run `make` first")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or ".control" not in lines:
        raise OlarectError(f"bench deck {path} has no control block")
    return lines[1:]


def deck(kit: Kit, bench: str, corner: Corner, root: Path, temp_c: float | None = None) -> str:
    body = deck_body(root / "benches" / kit.name / f"{bench}.spice")
    netlist = root / "build" / kit.name / "sim" / "rect5.spice"
    if not netlist.is_file():
        raise OlarectError(f"simulation netlist {netlist} is missing: run `make` first")
    lines = [f"rect5 {bench} bench, {kit.name}, corner {corner.name}, on the schematic netlist",
             *spice.model_lines(kit, corner.process, corner.res, corner.cap),
             *wells.model_lines(kit, corner.process if corner.process in wells.section(kit).get("corners", []) else "tt"),
             f".temp {corner.temp if temp_c is None else temp_c:g}", f".param vdd={corner.vdd:g}",
             f".include {netlist}", *body]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Window:
    """One temperature of the load bench."""
    temp_c: float
    figures: dict[str, float]

    @property
    def settling(self) -> settle.Settling:
        return settle.Settling(self.figures["drift_pct"], settle.VDD_DRIFT_LIMIT_PCT,
                               {"worst": self.figures["well_drift_mv"] / 1e3})

    def fit_v(self) -> float | None:
        """Where three equal windows head, fitted as one exponential; None where they do not decay."""
        first, second, third = (self.figures[name] for name in ("vout_w1", "vout_w2", "vout"))
        return exponential_limit(first, second, third)

    def words(self) -> str:
        figures = self.figures
        text = (f"{self.temp_c:g} C: vout {figures['vout']:.4f} V, PCE {figures['pce_pct']:.2f} %, drift "
                f"{figures['drift_pct']:.3f} %, wells {figures['well_drift_mv']:.2f} mV")
        if self.settling.settled:
            return text + ": settled"
        limit = self.fit_v()
        if limit is None:
            return text + ": NOT SETTLED, and its windows do not decay towards a level"
        state = "heading for the dead state" if limit < DEAD_V else "settling slowly"
        tau = time_constant_cycles(*(self.figures[name] for name in ("vout_w1", "vout_w2", "vout")))
        decay = "" if tau is None else f" with a time constant of {tau:.0f} cycles"
        return text + f": NOT SETTLED, {state} (the windows fit an exponential towards {limit:.3f} V{decay})"


def time_constant_cycles(first: float, second: float, third: float, window_cycles: int = WINDOW_CYCLES) -> float | None:
    """The time constant of three equal windows fitted as one exponential, in RF cycles; None where they do not
    decay."""
    if second == first or third == second:
        return None
    ratio = (third - second) / (second - first)
    if not 0 < ratio < 1:
        return None
    return -window_cycles / math.log(ratio)


def exponential_limit(first: float, second: float, third: float) -> float | None:
    steps = (second - first, third - second)
    if steps[0] == 0 or steps[1] == 0:
        return third if steps[1] == 0 else None
    ratio = steps[1] / steps[0]
    if not 0 < ratio < 1:
        return None
    return third + steps[1] * ratio / (1 - ratio)


@dataclass(frozen=True)
class LoadResult:
    windows: tuple[Window, ...]
    tempdev_pct: float

    @property
    def settled(self) -> bool:
        return all(window.settling.settled for window in self.windows)


def read_load(log: str, run: str) -> LoadResult:
    """The printed figures of one load run, grouped by temperature; a missing or garbled one raises."""
    windows: list[Window] = []
    current: dict[str, float] | None = None
    temp = None
    tempdev = None
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name = match[1]
        value = spice.figure_value(name, match[2], run)
        if name == "temp_c":
            if current is not None:
                windows.append(_window(temp, current, run))
            temp, current = value, {}
        elif name == "tempdev_pct":
            tempdev = value
        elif current is not None and name in LOAD_FIGURES:
            current[name] = value
    if current is not None:
        windows.append(_window(temp, current, run))
    temps = tuple(window.temp_c for window in windows)
    if temps != LOAD_TEMPS_C:
        raise OlarectError(f"run {run}: printed the temperatures {temps}, expected {LOAD_TEMPS_C}")
    if tempdev is None:
        raise OlarectError(f"run {run}: no tempdev_pct")
    return LoadResult(tuple(windows), tempdev)


def _window(temp: float | None, figures: dict[str, float], run: str) -> Window:
    missing = [name for name in LOAD_FIGURES if name not in figures]
    if missing:
        raise OlarectError(f"run {run}: the {temp:g} C block printed no {', '.join(missing)}")
    return Window(float(temp), dict(figures))


@dataclass(frozen=True)
class Trial:
    mv: float
    vout_v: float
    drift_pct: float

    @property
    def reached(self) -> bool:
        return self.vout_v >= REACHED_V and self.drift_pct <= settle.VDD_DRIFT_LIMIT_PCT


@dataclass(frozen=True)
class VminResult:
    temp_c: float
    trials: tuple[Trial, ...]
    vin_mv: float | None
    drift_pct: float | None

    def words(self) -> str:
        trials = "; ".join(f"{trial.mv:g} mV: {trial.vout_v:.3f} V, drift {trial.drift_pct:.3f} %"
                           + ("" if trial.reached else " (collapsed or not settled)") for trial in self.trials)
        found = (f"vin_mv {self.vin_mv:g} (drift {self.drift_pct:.3f} %)" if self.vin_mv is not None
                 else "no trial reached 1.0 V")
        return f"{self.temp_c:g} C: {found}; trials {trials}"


def read_vmin(log: str, run: str, temp_c: float) -> VminResult:
    """The trials and the figure of one vmin run, checked against the search rule apart from the deck."""
    printed: list[tuple[str, float]] = []
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match and match[1] in ("trial_mv", "trial_vout", "trial_drift_pct", "vin_mv", "drift_pct"):
            printed.append((match[1], spice.figure_value(match[1], match[2], run)))
    names = [name for name, _ in printed]
    trial_names = ["trial_mv", "trial_vout", "trial_drift_pct"]
    size = len(trial_names)
    count = names.count("trial_mv")
    if not 1 <= count <= VMIN_TRIALS or names[:size * count] != trial_names * count:
        raise OlarectError(f"run {run}: the trials were not printed whole ({len(names)} figures)")
    values = [value for _, value in printed]
    trials = tuple(Trial(*values[size * index:size * (index + 1)]) for index in range(count))
    rest = printed[size * count:]
    if trials[0].mv != VMIN_FIRST_MV:
        raise OlarectError(f"run {run}: the first trial was {trials[0].mv:g} mV, not {VMIN_FIRST_MV:g} mV")
    reached = [trial for trial in trials if trial.reached]
    if not rest:
        if reached:
            raise OlarectError(f"run {run}: trial {reached[0].mv:g} mV reached 1.0 V, but no vin_mv was printed")
        return VminResult(temp_c, trials, None, None)
    if [name for name, _ in rest] != ["vin_mv", "drift_pct"]:
        raise OlarectError(f"run {run}: expected vin_mv and drift_pct after the trials, got {[name for name, _ in rest]}")
    vin_mv, drift = rest[0][1], rest[1][1]
    least = min(reached, key=lambda trial: trial.mv) if reached else None
    if least is None or least.mv != vin_mv or abs(least.drift_pct - drift) > 1e-6 * max(1.0, drift):
        raise OlarectError(f"run {run}: vin_mv {vin_mv:g} with drift {drift:g} % is not the least trial that reached "
                           f"1.0 V and settled")
    return VminResult(temp_c, trials, vin_mv, drift)


def run_vmin(kit_name: str, corner_name: str, out: Path, root: Path | None = None) -> list[VminResult]:
    root = root or Path.cwd()
    kit = load_kit(kit_name)
    corner = _corner(kit_name, corner_name, root)
    folder = out / "bench" / kit_name
    runs = [spice.Run(f"vmin_{corner_name}_{temp:+d}C", deck(kit, "vmin", corner, root, temp), ())
            for temp in VMIN_TEMPS_C]
    results = spice.run_all(kit, runs, folder, len(runs))
    return [read_vmin((result.folder / "deck.log").read_text(errors="replace"), result.name, temp)
            for result, temp in zip(results, VMIN_TEMPS_C, strict=True)]


def known(bench: str) -> None:
    if bench not in BENCHES:
        raise OlarectError(f"unknown bench '{bench}': benches are {', '.join(BENCHES)}")


def _corner(kit_name: str, corner_name: str, root: Path) -> Corner:
    found = corners(kit_name, root)
    if corner_name not in found:
        raise OlarectError(f"no corner '{corner_name}' in the {kit_name} table: it has {', '.join(found)}")
    return found[corner_name]


def run(kit_name: str, bench: str, corner_name: str, out: Path, root: Path | None = None) -> LoadResult:
    root = root or Path.cwd()
    known(bench)
    if bench != "load":
        raise OlarectError(f"bench '{bench}' is not a load run")
    kit = load_kit(kit_name)
    corner = _corner(kit_name, corner_name, root)
    name = f"{bench}_{corner_name}"
    folder = out / "bench" / kit_name
    result = spice.run_one(kit, spice.Run(name, deck(kit, bench, corner, root), ()), folder)
    log = (result.folder / "deck.log").read_text(errors="replace")
    return read_load(log, name)


def finished_deck(kit_name: str, bench: str, netlist: Path) -> str:
    """xschem's netlist of the testbench as a plain deck: title line, header, body without xschem's wrapper."""
    if bench not in HEADERS:
        raise OlarectError(f"unknown bench '{bench}': benches are {', '.join(HEADERS)}")
    if not netlist.is_file():
        raise OlarectError(f"testbench netlist {netlist} is missing")
    body = [line for line in netlist.read_text().splitlines()
            if not line.startswith(("** sch_path:", "**.subckt", "**.ends"))]
    if ".control" not in body or not any(line.startswith("xdut ") for line in body):
        raise OlarectError(f"testbench netlist {netlist} holds no rect5 instance or no control block")
    return (f"rect5 {bench} bench, {kit_name}\n"
            f"* Generated by `make` from xschem/tb/tb_{bench}.sch with the {kit_name} design record's solved state;\n"
            f"* run make again rather than editing.\n" + HEADERS[bench] + "\n".join(body).strip("\n") + "\n")


def print_load(kit_name: str, corner: str, result: LoadResult) -> None:
    for window in result.windows:
        print(f"load {kit_name} {corner} {window.words()}")
    print(f"load {kit_name} {corner}: tempdev_pct {result.tempdev_pct:.2f} %"
          + ("" if result.settled else " (from runs that did not all settle)"))


# Solved states

SOLVE_CYCLES = 1500


def solve_deck(kit: Kit, record: dict, load_ohm: float, root: Path, cycles: int = SOLVE_CYCLES) -> str:
    from .macro import ic_line, junction_lines, state_nodes
    netlist = root / "build" / kit.name / "sim" / "rect5.spice"
    if not netlist.is_file():
        raise OlarectError(f"simulation netlist {netlist} is missing: run `make` first")
    cycle = 1 / 13.56e6
    late, early = (cycles - WINDOW_CYCLES) * cycle, (cycles - 2 * WINDOW_CYCLES) * cycle
    stop, step = cycles * cycle, cycle / 100
    lines = [f"rect5 solved state into {load_ohm:g} Ohm, {kit.name}, tt 27 C",
             "* Drives RF with 0.5 V at 13.56 MHz into rect5 loaded with the given resistor, from the record's [state],",
             f"* for {cycles} RF cycles; prints every state node's mean over the last {WINDOW_CYCLES} cycles and the "
             f"{WINDOW_CYCLES} before.",
             *spice.model_lines(kit, "tt"), *wells.model_lines(kit, "tt"), ".temp 27", f".include {netlist}",
             "xdut rf vdd 0 rect5", "VRF rf 0 sin(0 0.5 13.56meg)", f"RL vdd 0 {load_ohm:g}",
             *junction_lines(kit, record), ic_line(record, "state"), ".control", "set num_threads=1",
             f"tran {step:.7g} {stop:.7g} 0 {step:.7g}"]
    for key, net in state_nodes(int(record["rect5"]["stages"])).items():
        lines += [f"meas tran {key} avg v({net}) from={late:.7g} to={stop:.7g}",
                  f"meas tran early_{key} avg v({net}) from={early:.7g} to={late:.7g}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def solve(kit_name: str, load_ohm: float, out: Path, root: Path | None = None) -> tuple[dict[str, float], settle.Settling]:
    """The record's rect5 settled into another load at tt 27 C; raises when it did not settle."""
    from .design import load_record, record_path
    from .macro import rect5_network, state_nodes
    root = root or Path.cwd()
    kit = load_kit(kit_name)
    record = load_record(record_path(kit_name, root), kit_name)
    rect5_network(record)
    keys = tuple(state_nodes(int(record["rect5"]["stages"])))
    name = f"solve_{load_ohm:g}"
    result = spice.run_one(kit, spice.Run(name, solve_deck(kit, record, load_ohm, root), keys + tuple(f"early_{key}" for key in keys)),
                           out / "bench" / kit_name)
    figures = result.figures
    vdd_drift = 100 * abs(figures["vdd_v"] - figures["early_vdd_v"]) / abs(figures["vdd_v"])
    wells_moved = {key: abs(figures[key] - figures[f"early_{key}"]) for key in keys if key.startswith(("pwn", "nwp"))}
    settling = settle.Settling(vdd_drift, 0.1, wells_moved)
    if not settling.settled:
        raise OlarectError(f"run {name} did not settle in {SOLVE_CYCLES} cycles: {settling.words()}")
    return {key: figures[key] for key in keys}, settling
