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

BENCHES = ("load",)
LOAD_TEMPS_C = (-40, 27, 60)
LOAD_FIGURES = ("vout_w1", "vout_w2", "vout", "pce_pct", "drift_pct", "well_drift_mv")
# A chain whose fit heads below this is taken for the dead state rather than a slow settle.
DEAD_V = 0.2
PRINTED = re.compile(r"^(\w+) = (\S+)$")

HEADERS = {
    "load": (
        "* Drives RF with {vdd} V at 13.56 MHz from an ideal source into rect5 (instance xdut) and loads VDD with\n"
        "* 180 kOhm and nothing else. Runs -40, 27 and +60 C in turn, each from the design record's solved state\n"
        "* (.ic) for 600 RF cycles at 100 steps a cycle, with the wells' junctions on their hierarchical nets.\n"
        "* Prints per temperature: temp_c, vout (V, mean of cycles 500 to 600), pce_pct (mean of v(VDD)^2/R over\n"
        "* mean of v(RF) i(RF) in that window), drift_pct (vout against the window before), the two earlier window\n"
        "* means vout_w1 and vout_w2, and well_drift_mv (the largest move of a well's window mean); then\n"
        "* tempdev_pct once, the larger |vout(T) - vout(27 C)| / vout(27 C) over -40 and +60 C.\n"),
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


def deck(kit: Kit, bench: str, corner: Corner, root: Path) -> str:
    body = deck_body(root / "benches" / kit.name / f"{bench}.spice")
    netlist = root / "build" / kit.name / "sim" / "rect5.spice"
    if not netlist.is_file():
        raise OlarectError(f"simulation netlist {netlist} is missing: run `make` first")
    lines = [f"rect5 {bench} bench, {kit.name}, corner {corner.name}, on the schematic netlist",
             *spice.model_lines(kit, corner.process, corner.res, corner.cap),
             *wells.model_lines(kit, corner.process if corner.process in wells.section(kit).get("corners", []) else "tt"),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".include {netlist}", *body]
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
        return text + f": NOT SETTLED, {state} (the windows fit an exponential towards {limit:.3f} V)"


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
        name, text = match[1], match[2]
        try:
            value = float(text)
        except ValueError:
            raise OlarectError(f"run {run}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise OlarectError(f"run {run}: {name} = {text} is not finite")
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


def run(kit_name: str, bench: str, corner_name: str, out: Path, root: Path | None = None) -> LoadResult:
    root = root or Path.cwd()
    if bench not in BENCHES:
        raise OlarectError(f"unknown bench '{bench}': benches are {', '.join(BENCHES)}")
    kit = load_kit(kit_name)
    found = corners(kit_name, root)
    if corner_name not in found:
        raise OlarectError(f"no corner '{corner_name}' in the {kit_name} table: it has {', '.join(found)}")
    name = f"{bench}_{corner_name}"
    folder = out / "bench" / kit_name
    result = spice.run_one(kit, spice.Run(name, deck(kit, bench, found[corner_name], root), ()), folder)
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
