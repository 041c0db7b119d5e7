"""The implant enclosures of the SKY130 bias resistor's body

The kit's KLayout deck applies rpm.3, rpm.4 and rpm.5 (the poly resistor enclosed by rpm 0.20 um, psdm
0.11 um and npc 0.095 um) to rpm (86/20) only; for urpm (79/20), which marks res_xhigh_po, it holds width and
spacing alone (urpm.1a, urpm.2). The kit documentation's list of error messages names the same 0.20 um
enclosure for urpm as urpm.3. This check holds every res_xhigh_po body to the three enclosures and repeats
no rule that signoff's decks apply. SG13G2's rhigh needs no such check: signoff's deck holds Rhi.c, Rhi.d and
Rhi.e (design review V5).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .errors import OlarectError
from .isolation import Finding, Flat, report
from .kit import Kit


@dataclass(frozen=True)
class Enclosure:
    """The least enclosure of the bodies by one implant layer, where it is least, and the rule's value."""
    layer: str
    rule: str
    need_um: float
    least_um: float | None
    x_um: float
    y_um: float
    bodies: int
    outside_um2: float = 0.0

    @property
    def passed(self) -> bool:
        return self.least_um is not None and self.least_um >= self.need_um - 1e-9

    def finding(self) -> Finding:
        what = f"{self.layer} over {self.bodies} res_xhigh_po bod{'y' if self.bodies == 1 else 'ies'}"
        if self.least_um is None:
            detail = (f"a body is not inside {self.layer}: {self.outside_um2:.4f} um2 of it lies outside "
                      f"({self.rule}: at least {self.need_um:g} um of enclosure)")
        else:
            detail = f"least enclosure {self.least_um:.3f} um ({self.rule}: at least {self.need_um:g} um)"
        return Finding(what, self.x_um, self.y_um, self.passed, detail)


def _section(kit: Kit) -> dict:
    section = kit.data.get("implants")
    if not isinstance(section, dict):
        raise OlarectError(f"kit {kit.name}: the implant check is built for SKY130's res_xhigh_po only; "
                           f"olarect/kits/{kit.name}.toml has no [implants] section (SG13G2's rhigh enclosures are "
                           f"signoff's Rhi.c, Rhi.d and Rhi.e)")
    return section


def bodies(flat: Flat) -> db.Region:
    """Every res_xhigh_po body as the kit's layers define it: poly under the poly-resistor marker, outside
    rpm (which would make it a res_high_po, whose enclosures the kit's deck holds)."""
    section = _section(flat.kit)
    found = flat.region(section["body"]) & flat.region(section["marker"])
    for key in section.get("not", []):
        found -= flat.region(key)
    return found.merged()


def least_enclosure(flat: Flat, implant: db.Region, body: db.Region) -> tuple[float, db.Point] | None:
    """Least distance from the body's edges out to the implant's edges, and where; None if it sticks out.
    The 5 V marker check measures each diffusion and tap with it too."""
    if not (body - implant).is_empty():
        return None
    box = implant.bbox()
    pairs = implant.enclosing_check(body, box.width() + box.height())
    if pairs.is_empty():
        raise OlarectError(f"cell {flat.cell_name}: no enclosure found for a body inside its implant")
    pair = min(pairs.each(), key=lambda one: one.distance())
    return flat.um(pair.distance()), pair.bbox().center()


def enclosures(flat: Flat) -> list[Enclosure]:
    """For each implant of the kit's list, the least enclosure over every body of the cell."""
    section = _section(flat.kit)
    found = bodies(flat)
    count = found.count()
    if count == 0:
        raise OlarectError(f"cell {flat.cell_name} has no res_xhigh_po body ({section['body']} under "
                           f"{section['marker']}): the implant check has nothing to hold")
    results = []
    for layer, rule_key in section["enclosures"]:
        need_um, rule = flat.kit.rule_entry(rule_key)
        implant = flat.region(layer)
        worst: Enclosure | None = None
        for polygon in found.each():
            body = db.Region(polygon)
            measured = least_enclosure(flat, implant, body)
            if measured is None:
                outside = body - implant
                x, y = flat.center(outside)
                here = Enclosure(layer, rule, need_um, None, x, y, count, flat.um(flat.um(outside.area())))
            else:
                least, point = measured
                here = Enclosure(layer, rule, need_um, least, flat.um(point.x), flat.um(point.y), count)
            if worst is None or _worse(here, worst):
                worst = here
        results.append(worst)
    return results


def _worse(one: Enclosure, other: Enclosure) -> bool:
    """A body outside its implant is worse than any enclosure; else the smaller enclosure is worse."""
    if one.least_um is None or other.least_um is None:
        return one.least_um is None and (other.least_um is not None or one.outside_um2 > other.outside_um2)
    return one.least_um < other.least_um


def run(gds: Path, cell: str | None, kit: Kit) -> int:
    """One line per implant with its least enclosure and where, then a count; 0 when all pass, else 1."""
    _section(kit)
    flat = Flat(gds, cell, kit)
    print(f"implants: {gds}, cell {flat.cell_name}, kit {kit.name}")
    return report("implants", [enclosure.finding() for enclosure in enclosures(flat)])
