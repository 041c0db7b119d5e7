"""The 5 V marker over every diffusion and tap of a SKY130 5 V cell

The kit's periphery rules ask that no diffusion or tap straddle hvi (diff/tap.21) and that hvi enclose each
one under it by 0.18 um (diff/tap.22). sky130A_mr.drc, the kit deck that signoff runs, has no rule on either, and
signoff's Magic rules passed a cell whose hvi reached 0.125 um past a tap. This check holds every diffusion and
tap of a cell whose devices are all 5 V to both rules. SG13G2's thick-oxide marker is not held here.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .errors import OlarectError
from .implants import least_enclosure
from .isolation import Finding, Flat
from .kit import Kit


@dataclass(frozen=True)
class Marked:
    """One diffusion or tap: its enclosure by the marker (None when part of it lies outside) and where."""
    layer: str
    need_um: float
    rule: str
    least_um: float | None
    x_um: float
    y_um: float
    outside_um2: float = 0.0

    @property
    def passed(self) -> bool:
        return self.least_um is not None and self.least_um >= self.need_um - 1e-9

    def finding(self, marker: str) -> Finding:
        if self.least_um is None:
            detail = (f"not inside {marker}: {self.outside_um2:.4f} um2 of it lies outside "
                      f"({self.rule}: at least {self.need_um:g} um of enclosure)")
        else:
            detail = f"inside {marker} by {self.least_um:.3f} um ({self.rule}: at least {self.need_um:g} um)"
        return Finding(self.layer, self.x_um, self.y_um, self.passed, detail)


def _section(kit: Kit) -> dict:
    section = kit.data.get("marker")
    if not isinstance(section, dict):
        raise OlarectError(f"kit {kit.name}: the 5 V marker check is built for SKY130's hvi only; "
                           f"olarect/kits/{kit.name}.toml has no [marker] section")
    return section


def marked(flat: Flat) -> list[Marked]:
    """Every diffusion and tap of the cell with its enclosure by the marker, in the order the layout holds them."""
    section = _section(flat.kit)
    marker = flat.region(section["layer"])
    need_um, rule = flat.kit.rule_entry(section["enclosure"])
    found = []
    for layer in section["covers"]:
        for polygon in flat.region(layer).each():
            shape = db.Region(polygon)
            measured = least_enclosure(flat, marker, shape)
            if measured is None:
                outside = shape - marker
                x, y = flat.center(outside)
                found.append(Marked(layer, need_um, rule, None, x, y, flat.um(flat.um(outside.area()))))
            else:
                least, point = measured
                found.append(Marked(layer, need_um, rule, least, flat.um(point.x), flat.um(point.y)))
    if not found:
        raise OlarectError(f"cell {flat.cell_name} has no {' or '.join(section['covers'])}: "
                           f"the 5 V marker check has nothing to hold")
    return found


def worst(found: list[Marked]) -> Marked:
    """A shape outside the marker is worse than any enclosure, the larger part outside the worse; else the
    smaller enclosure is worse."""
    return min(found, key=lambda one: (0, -one.outside_um2) if one.least_um is None else (1, one.least_um))


def run(gds: Path, cell: str | None, kit: Kit) -> int:
    """One line per diffusion or tap, the worst of them, then a count; 0 when all pass, else 1."""
    section = _section(kit)
    flat = Flat(gds, cell, kit)
    print(f"marker: {gds}, cell {flat.cell_name}, kit {kit.name}")
    found = marked(flat)
    for one in found:
        print(one.finding(section["layer"]).line())
    print(f"worst: {worst(found).finding(section['layer']).line()}")
    failed = sum(not one.passed for one in found)
    print(f"marker: {len(found)} checked, {len(found) - failed} pass, {failed} fail: {'PASS' if failed == 0 else 'FAIL'}")
    return 0 if failed == 0 else 1
