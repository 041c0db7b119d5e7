"""ngspice runs"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import jinja2
import numpy as np
from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .errors import OlarectError
from .kit import Kit

TEMPLATES = Path(__file__).parent / "templates"

# A hung ngspice is stopped and raised as a failure. Sweeps are bounded by their count of runs.
HANG_S = 900

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", re.M)
# A measurement over a window past the run's end prints 0 with its window reversed, and no error.
MEASURE_WINDOW = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)", re.M)
# ngspice reports a measurement it could not make this way and goes on.
FAILED_MEASURE = re.compile(r"^.*(?:measure.*failed|failed.*measure|out of interval|no such vector|"
                            r"error).*$", re.M | re.I)

# The deck's own settings come from its .spiceinit, never from ngbehavior switches added by spicelib.
NGspiceSimulator.set_compatibility_mode(None)


class SimulationError(OlarectError):
    """An ngspice run that crashed, hung, failed a measurement or printed a non-finite figure."""


@dataclass(frozen=True)
class Run:
    name: str
    deck: str
    figures: tuple[str, ...]


@dataclass(frozen=True)
class Result:
    name: str
    folder: Path
    figures: dict[str, float]

    @property
    def raw(self) -> Path:
        """Waveforms that the deck wrote with `write waves.raw ...`; spicelib's own -r file holds only an OP."""
        path = self.folder / "waves.raw"
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"run {self.name} wrote no waveforms ({path})")
        return path


def read_waves(raw: Path, names: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Vectors of an ngspice raw file by name; `time` is the transient axis."""
    from spicelib import RawRead
    try:
        data = RawRead(str(raw), traces_to_read=list(names), dialect="ngspice", verbose=False)
        return {name: np.abs(np.asarray(data.get_axis(), dtype=float)) if name == "time"
                else np.asarray(data.get_trace(name).get_wave(), dtype=float) for name in names}
    except Exception as error:
        raise SimulationError(f"waveforms {raw} could not be read: {error}") from None


def _models(kit: Kit) -> dict[str, Any]:
    models = kit.data.get("models")
    if not isinstance(models, dict) or not models.get("libraries") or not models.get("corners"):
        raise OlarectError(f"kit {kit.name}: [models] with corners and libraries is missing "
                           f"from olarect/kits/{kit.name}.toml")
    return models


def model_lines(kit: Kit, corner: str, res: str = "typ", cap: str = "typ") -> list[str]:
    """The lines that load the kit's models at one process corner and one passive corner."""
    models = _models(kit)
    if corner not in models["corners"]:
        raise OlarectError(f"kit {kit.name} has no corner '{corner}': it has {', '.join(models['corners'])}")
    passives = models.get("passives", {})
    for part, value in (("res", res), ("cap", cap)):
        if value not in passives.get("corners", ["typ"]):
            raise OlarectError(f"kit {kit.name} has no {part} corner '{value}': it has "
                               f"{', '.join(passives.get('corners', ['typ']))}")
    lines = []
    for library in models["libraries"]:
        path = kit.pdk_dir / library["file"]
        if not path.is_file():
            raise OlarectError(f"kit {kit.name}: model library {path} does not exist")
        section = library["section"].format(corner=corner, res=res, cap=cap)
        if (res, cap) != ("typ", "typ") and passives.get("swaps"):
            lines += _expanded(path, section, {old: new.format(res=res, cap=cap)
                                               for old, new in passives["swaps"].items()})
        else:
            lines.append(f".lib {path} {section}")
    return lines


def _expanded(path: Path, section: str, swaps: dict[str, str]) -> list[str]:
    """A library section written out, its includes made whole, with each passive parameter file swapped.

    The kit pairs its passive corners only with typical transistors, so the other pairs are built here."""
    match = re.search(rf"^\.lib {re.escape(section)}[ \t]*$(.*?)^\.endl", path.read_text(errors="replace"), re.S | re.M)
    if not match:
        raise OlarectError(f"model library {path} has no section {section}")
    lines, swapped = [], set()
    for line in match[1].splitlines():
        words = line.split()
        if not words or not line.startswith("."):
            continue
        if words[0].lower() == ".include":
            target = words[1].strip("\"'")
            for old, new in swaps.items():
                if old in target:
                    target = target.replace(old, new)
                    swapped.add(old)
            lines.append(f".include {path.parent / target}")
        elif words[0].lower() == ".lib":
            lines.append(f".lib {path.parent / words[1].strip(chr(34) + chr(39))} {words[2]}")
        else:
            lines.append(line)
    if swapped != set(swaps):
        raise OlarectError(f"model library {path}, section {section}: no include of {', '.join(sorted(set(swaps) - swapped))}")
    return lines


def init_lines(kit: Kit) -> list[str]:
    """The run folder's .spiceinit: the kit's settings and its compiled compact models."""
    models = _models(kit)
    lines = [str(line) for line in models.get("init", [])]
    for osdi in models.get("osdi", []):
        path = kit.pdk_dir / osdi
        if not path.is_file():
            raise OlarectError(f"kit {kit.name}: compiled model {path} does not exist")
        lines.append(f"osdi '{path}'")
    return lines


def junction_geometry(w_um: float, nf: int, ext_um: float) -> dict[str, float]:
    """Drain and source areas and perimeters of a finger row with shared inner diffusions."""
    finger_um = w_um / nf
    drains = (nf + 1) // 2
    sources = (nf + 2) // 2
    return {"ad": drains * finger_um * ext_um, "as": sources * finger_um * ext_um,
            "pd": 2 * drains * (finger_um + ext_um), "ps": 2 * sources * (finger_um + ext_um)}


def instance(kit: Kit, role: str, name: str, nodes: tuple[str, str, str, str],
             w_um: float, l_um: float, nf: int = 1) -> str:
    """One transistor line from the kit's instance pattern, nodes in the order d g s b."""
    spice = kit.data.get("spice", {})
    pattern = spice.get(role)
    if not pattern:
        raise OlarectError(f"kit {kit.name}: instance line '{role}' is missing from [spice] in "
                           f"olarect/kits/{kit.name}.toml")
    if w_um <= 0 or l_um <= 0 or nf < 1:
        raise OlarectError(f"{name}: W {w_um} um, L {l_um} um and nf {nf} must be positive")
    fields: dict[str, Any] = {"name": name, "w_um": f"{w_um:g}", "l_um": f"{l_um:g}", "nf": nf}
    fields.update(zip(("d", "g", "s", "b"), nodes))
    if "junction_ext_um" in spice:
        geometry = junction_geometry(w_um, nf, float(spice["junction_ext_um"]))
        fields.update({key: f"{value:.6g}" for key, value in geometry.items()})
    try:
        return pattern.format(**fields)
    except (KeyError, IndexError) as error:
        raise OlarectError(f"kit {kit.name}: instance line '{role}' names an unknown field {error}") from None


def render(template: str, **values: Any) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    try:
        return environment.get_template(template).render(**values)
    except jinja2.TemplateError as error:
        raise OlarectError(f"template {template}: {error}") from None


def figure_value(name: str, text: str, run: str) -> float:
    """One printed figure as a number; a garbled or non-finite one raises."""
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"run {run}: figure {name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"run {run}: figure {name} = {text} is not finite")
    return value


def parse_figures(log: str, names: tuple[str, ...], run: str) -> dict[str, float]:
    """Each named figure exactly once as `name = number`, finite; anything else raises."""
    stopped = re.search(r"^.*Timestep too small.*$", log, re.M)
    if stopped:
        raise SimulationError(f"run {run}: {stopped[0].strip()}")
    failed = FAILED_MEASURE.search(log)
    if failed:
        raise SimulationError(f"run {run}: {failed[0].strip()}")
    for match in MEASURE_WINDOW.finditer(log):
        try:
            start, stop = float(match[2]), float(match[3])
        except ValueError:
            raise SimulationError(f"run {run}: the window of {match[1]} is garbled: {match[0].strip()}") from None
        if stop <= start:
            raise SimulationError(f"run {run}: {match[1]} was measured over an empty window, from {match[2]} to {match[3]} s")
    printed: dict[str, list[str]] = {}
    for match in FIGURE_LINE.finditer(log):
        printed.setdefault(match[1].lower(), []).append(match[2])
    figures = {}
    for name in names:
        values = printed.get(name.lower())
        if not values:
            raise SimulationError(f"run {run} printed no figure {name}")
        if len(set(values)) > 1:
            raise SimulationError(f"run {run} printed {name} more than once: {', '.join(values)}")
        figures[name] = figure_value(name, values[0], run)
    return figures


def run_one(kit: Kit, run: Run, root: Path) -> Result:
    """One ngspice batch run in its own folder, single-threaded."""
    if "set num_threads=1" not in run.deck:
        raise OlarectError(f"run {run.name}: the deck must set num_threads=1")
    folder = root / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "deck.spice"
    deck.write_text(run.deck)
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in init_lines(kit)))

    # Run in the folder so that ngspice reads this .spiceinit and never one in HOME.
    try:
        status = NGspiceSimulator.run(deck.resolve(), timeout=HANG_S, cwd=folder, exe_log=True)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"run {run.name} did not end within {HANG_S} s") from None
    except (OSError, SpiceSimulatorError) as error:
        raise SimulationError(f"run {run.name}: ngspice could not be started: {error}") from None
    log_path = folder / "deck.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if status != 0:
        console = folder / "deck.exe.log"
        tail = (log + (console.read_text(errors="replace") if console.is_file() else ""))[-600:]
        raise SimulationError(f"run {run.name}: ngspice exit status {status}: {' | '.join(tail.splitlines()[-6:])}")
    if not log:
        raise SimulationError(f"run {run.name}: ngspice wrote no log")
    return Result(run.name, folder, parse_figures(log, run.figures, run.name))


def run_all(kit: Kit, runs: list[Run], root: Path, cores: int) -> list[Result]:
    """Runs side by side on at most `cores` workers; results in the order given."""
    if cores < 1:
        raise OlarectError(f"cores must be at least 1, got {cores}")
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise OlarectError("two runs share a run folder name")
    if not runs:
        return []
    with ThreadPoolExecutor(max_workers=min(cores, len(runs))) as pool:
        return list(pool.map(lambda run: run_one(kit, run, root), runs))
