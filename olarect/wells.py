"""Well junctions"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from .errors import OlarectError
from .files import write_whole
from .kit import Kit

# Cells whose wells carry junctions
CELLS = ("tcd_n", "tcd_p")


@dataclass(frozen=True)
class Well:
    """One well's footprint: area and perimeter, and its bounding box for cards that take a box."""
    area_um2: float
    perimeter_um: float
    w_um: float
    l_um: float

    @classmethod
    def box(cls, w_um: float, l_um: float) -> "Well":
        return cls(w_um * l_um, 2 * (w_um + l_um), w_um, l_um)


@dataclass(frozen=True)
class Junction:
    """A junction instance of a cell: the kit's instance line, the cell nets on its fields, the well that sizes it."""
    junction: str
    nets: dict[str, str]
    well: Well
    well_name: str


def section(kit: Kit) -> dict[str, Any]:
    data = kit.data.get("wells")
    if not isinstance(data, dict) or not isinstance(data.get("instances"), dict) or not isinstance(data.get("cells"), dict):
        raise OlarectError(f"kit {kit.name}: the well junctions ([wells] with instances and cells) are missing "
                           f"from olarect/kits/{kit.name}.toml")
    return data


# The model file

def _read(kit: Kit, relative: str) -> str:
    path = kit.pdk_dir / relative
    if not path.is_file():
        raise OlarectError(f"kit {kit.name}: well junction file {path} does not exist")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise OlarectError(f"kit {kit.name}: well junction file {path} is not text") from None


def _model_card(text: str, model: str, path: str) -> str:
    """The `.model NAME d` line of one card with its continuation lines, comments dropped."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\s*\.model\s+{re.escape(model)}\s+d\b", line, re.I)), None)
    if start is None:
        raise OlarectError(f"well junction file {path} holds no diode card {model}")
    card = [lines[start].split(";")[0].rstrip()]
    for line in lines[start + 1:]:
        stripped = line.strip()
        if stripped.startswith("+"):
            card.append(line.split(";")[0].rstrip())
        elif stripped and not stripped.startswith("*"):
            break
    if len(card) < 2:
        raise OlarectError(f"well junction file {path}: card {model} has no parameters")
    return "\n".join(card)


def _multipliers(text: str, path: str) -> dict[str, float]:
    values = {}
    for name, value in re.findall(r"^\+?\s*(\S+__[ap]junction_mult)\s*=\s*(\S+)", text, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            raise OlarectError(f"corner file {path}: {name} = {value} is not a number") from None
    return values


def _card_with_corner(card: str, model: str, multipliers: dict[str, float], path: str) -> str:
    """The card with every corner multiplier it reads written in as a number."""
    def value(match: re.Match[str]) -> str:
        if match[0] not in multipliers:
            raise OlarectError(f"corner file {path} does not set {match[0]}, which card {model} reads")
        return f"{multipliers[match[0]]:.6g}"

    return re.sub(r"\b\w+__[ap]junction_mult\b", value, card)


# ngspice 45 integrates a diode's sidewall charge wrongly past fc x php in forward bias: the current rings
# between +-100 times its capacitive value from that point on, and a chain whose p-well passes 0.27 V
# forward of VDD stops with "timestep too small". The bottom-wall charge is sound, so each card is split
# into its bottom wall and its sidewall written as a bottom wall of its own, sized by the perimeter.
SIDEWALL = {"cj": "cjsw", "mj": "mjsw", "pb": "php", "cta": "ctp", "tpb": "tphp", "js": "jsw"}


def _parameters(card: str, model: str, path: str) -> list[tuple[str, str]]:
    found = re.findall(r"^\+\s*(\w+)\s*=\s*(.+?)\s*$", card, re.M)
    names = {name.lower() for name, _value in found}
    missing = sorted((set(SIDEWALL) | set(SIDEWALL.values())) - names)
    if missing:
        raise OlarectError(f"well junction file {path}: card {model} lacks {', '.join(missing)}")
    return [(name.lower(), value) for name, value in found]


def _split_card(card: str, model: str, name: str, path: str) -> str:
    """The card as two: NAME for the bottom wall alone, NAME_sw for the sidewall as a bottom wall."""
    parameters = _parameters(card, model, path)
    values = dict(parameters)
    zeroed = {"cjsw": "0", "jsw": "0"}
    bottom = [f".model {name} d"] + [f"+ {key} = {zeroed.get(key, value)}" for key, value in parameters]
    side = [f".model {name}_sw d"]
    for key, value in parameters:
        if key in SIDEWALL:
            value = values[SIDEWALL[key]]
        side.append(f"+ {key} = {zeroed.get(key, value)}")
    return "\n".join(bottom + side)


def _subckt(text: str, name: str, path: str) -> str:
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\b.*?^\s*\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise OlarectError(f"well junction file {path} holds no subcircuit {name}")
    return match[0].strip()


# A level-1 card's sidewall written as a bottom wall of its own, for the subcircuits' capacitance diodes
SUBCKT_SIDEWALL = {"cj": "cjsw", "mj": "mjsw", "vj": "php"}


def _split_device(subckt: str, device: str, name: str, path: str) -> str:
    """The subcircuit with one diode's sidewall taken out into a diode of its own, sized by the perimeter that
    the instance gave as pj; the same ngspice fault as the SKY130 cards' acts on it."""
    line = re.search(rf"^{re.escape(device)}\s+(\S+)\s+(\S+)\s+(\S+)\s+area=(\S+)\s+pj=(\S+)\s*$", subckt, re.M)
    if not line:
        raise OlarectError(f"well junction file {path}: subcircuit {name} has no diode {device} with area and pj")
    plus, minus, model, area, perimeter = line.groups()
    card = re.search(rf"^\.model\s+{re.escape(model)}\s+d\b[^\n]*(?:\n\+[^\n]*)*", subckt, re.M)
    if not card:
        raise OlarectError(f"well junction file {path}: subcircuit {name} has no card {model}")
    head = card[0].splitlines()[0]
    values = dict(re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", card[0], re.M))
    missing = sorted(set(SUBCKT_SIDEWALL.values()) - set(values))
    if missing:
        raise OlarectError(f"well junction file {path}: card {model} lacks {', '.join(missing)}")
    side = [head.replace(model, f"{model}_sw", 1), f"+is={values.get('is', '0')}"]
    side += [f"+{bottom}={values[wall]}" for bottom, wall in SUBCKT_SIDEWALL.items()]
    lines = (f"{device} {plus} {minus} {model} area={area} pj=0\n"
             f"{device}_sw {plus} {minus} {model}_sw area='{perimeter}' pj=0")
    subckt = subckt[:line.start()] + lines + subckt[line.end():]
    return subckt.replace(card[0], card[0] + "\n" + "\n".join(side), 1)


def model_text(kit: Kit, corner: str) -> str:
    """The junction models of one kit at one process corner, as one SPICE file."""
    data = section(kit)
    lines = [f"* Well junction models of {kit.name}, corner {corner}: generated by olarect/wells.py from the kit's files."]
    if "cards" in data:
        corners = data.get("corners", [])
        if corner not in corners:
            raise OlarectError(f"kit {kit.name}: the well junctions have no corner '{corner}' (they have "
                               f"{', '.join(corners)})")
        multiplier_file = data["multipliers"].format(corner=corner)
        multipliers = _multipliers(_read(kit, multiplier_file), multiplier_file)
        for card in data["cards"]:
            text = _read(kit, card["file"])
            lines.append(f"* {card['name']} and {card['name']}_sw: {card['model']} from {card['file']}, multipliers of "
                         f"{multiplier_file}, bottom wall and sidewall apart")
            whole = _card_with_corner(_model_card(text, card["model"], card["file"]), card["model"], multipliers,
                                      multiplier_file)
            lines.append(_split_card(whole, card["model"], card["name"], card["file"]))
    elif "subckts" in data:
        source = data["subckts"]
        text = _read(kit, source["file"])
        lines.append(f"* {', '.join(source['names'])} from {source['file']}, which has no corners for them, "
                     f"so every corner reads the same")
        splits = {entry["subckt"]: entry["device"] for entry in data.get("sidewalls", [])}
        for name in source["names"]:
            subckt = _subckt(text, name, source["file"])
            if name in splits:
                lines.append(f"* {name}: the sidewall of {splits[name]} is a diode of its own, as on SKY130")
                subckt = _split_device(subckt, splits[name], name, source["file"])
            lines.append(subckt)
    else:
        raise OlarectError(f"kit {kit.name}: [wells] names neither junction cards nor subcircuits")
    return "\n".join(lines) + "\n"


def model_lines(kit: Kit, corner: str) -> list[str]:
    """The junction models as lines of a deck of one corner."""
    return model_text(kit, corner).splitlines()


def write_models(kit: Kit, corner: str, out: Path, generator: str) -> Path:
    """The model file, written whole beside its target and renamed, so no reader sees half of one."""
    text = model_text(kit, corner)
    note = f"* Generated by `{generator}`; never edited, rerun the command to renew it.\n"
    if "multipliers" in section(kit):
        note += (f"* The junction multipliers are those of {corner} at every corner of a run that includes this file; "
                 "olarect's own runs write their own corner's.\n")
    write_whole(out, note + text)
    return out


def models_path(kit_name: str, root: Path | None = None) -> Path:
    return (root or Path.cwd()) / "build" / kit_name / "models" / "wells.spice"


# Geometry

def cell_wells(kit: Kit, record: dict[str, Any], cell: str) -> dict[str, Well]:
    """Each well of a cell as its layout draws it: p-well PW, isolation body DNW, n-well NW."""
    from .layout import draw_cell
    if cell not in CELLS:
        raise OlarectError(f"cell {cell} has no well junctions: cells with them are {', '.join(CELLS)}")
    try:
        isolation_layer = kit.data["checks"]["isolation"]
    except KeyError:
        raise OlarectError(f"kit {kit.name}: [checks] isolation is missing from olarect/kits/{kit.name}.toml") from None
    drawing = draw_cell(kit, cell, record)
    nwell = drawing.region("nwell")
    body = drawing.region(isolation_layer)

    # The isolation body is the buried layer and the ring's n-well over it; the p-well is what the ring holds
    if cell == "tcd_n":
        regions = {"PW": (body - nwell).merged(), "DNW": (body + nwell.interacting(body)).merged()}
    else:
        regions = {"NW": nwell}
    wells = {}
    for name, region in regions.items():
        if region.is_empty():
            raise OlarectError(f"{cell}: the layout draws no {name} well")
        box = region.bbox()
        wells[name] = Well(region.area() / 1e6, region.perimeter() / 1e3, box.width() / 1e3, box.height() / 1e3)
    return wells


def junctions(kit: Kit, record: dict[str, Any], cell: str) -> list[Junction]:
    data = section(kit)
    entries = data["cells"].get(cell)
    if not entries:
        raise OlarectError(f"kit {kit.name}: [wells.cells] gives no junctions for {cell}")
    wells = cell_wells(kit, record, cell)
    found = []
    for entry in entries:
        try:
            nets = dict(zip(entry["fields"], entry["nets"], strict=True))
            well = wells[entry["well"]]
            junction = str(entry["junction"])
        except (KeyError, TypeError, ValueError):
            raise OlarectError(f"kit {kit.name}: [wells.cells] {cell} entry {entry} is garbled") from None
        found.append(Junction(junction, nets, well, entry["well"]))
    return found


def instance_lines(kit: Kit, junction: str, name: str, fields: dict[str, str], well: Well) -> list[str]:
    """The kit's instance lines of one junction on the given nodes, sized by its well."""
    patterns = section(kit)["instances"].get(junction)
    if not patterns:
        raise OlarectError(f"kit {kit.name}: [wells.instances] has no line for {junction}")
    sizes = {"area_um2": well.area_um2, "perimeter_um": well.perimeter_um, "w_um": well.w_um, "l_um": well.l_um}
    if not all(math.isfinite(value) and value > 0 for value in sizes.values()):
        raise OlarectError(f"{name}: the well of junction {junction} has no positive size")
    try:
        return [pattern.format(name=name, **fields, **{key: f"{value:.6g}" for key, value in sizes.items()})
                for pattern in ([patterns] if isinstance(patterns, str) else patterns)]
    except (KeyError, IndexError) as error:
        raise OlarectError(f"kit {kit.name}: junction line {junction} names an unknown field {error}") from None


def junction_lines(kit: Kit, record: dict[str, Any], cell: str, instance: str, nodes: dict[str, str]) -> list[str]:
    """The junction instances of one placed cell, its nets mapped to the deck's nodes."""
    lines = []
    for junction in junctions(kit, record, cell):
        try:
            fields = {field: nodes[net] for field, net in junction.nets.items()}
        except KeyError as error:
            raise OlarectError(f"{instance}: net {error} of {cell}'s junctions is not connected") from None
        lines += instance_lines(kit, junction.junction, f"{junction.junction}_{instance}", fields, junction.well)
    return lines


def tie_ohm(kit: Kit, record: dict[str, Any]) -> float:
    """The well tie's resistance at tt, 27 C, from the kit resistor's model figures."""
    from .multiplier import resistor_value_ohm
    tie = record["well_tie"]
    return resistor_value_ohm(kit, tie["segment_l_um"] * tie["segments"])


def tie_lines(record: dict[str, Any], kit: Kit, instance: str, well: str, terminal: str) -> list[str]:
    """The well's DC tie to its storage terminal, where the design record draws one."""
    tie = record.get("well_tie")
    if tie is None:
        return []
    from .multiplier import passive
    return [passive(kit, "resistor", f"RT{instance}", {"p": well, "n": terminal, "b": "0"},
                    w_um=tie["r_w_um"], l_um=tie["segment_l_um"] * tie["segments"])]
