"""Generator of the implant-check test layouts (SKY130 res_xhigh_po)

Writes small GDS files into a folder (`python tests/cases/implant_cases.py FOLDER`); the tests call it into a
scratch folder, and no GDS is committed. Every enclosure that a case draws is named in its cell name, so a test
compares the check's figure with the drawn one. `survivor` rewrites a built rbias the way the random draw of
layout faults did: urpm's edge moved in by 0.13 um.
"""
from __future__ import annotations

import sys
from pathlib import Path

from olarect.kit import Kit, load_kit

from .layout_cases import Sketch, edge_moved_in, name_of

BODY_W_UM = 0.35
BODY_L_UM = 4.0
HEAD_UM = 1.0
# The enclosures that the rules ask: rpm.3 (urpm.3), rpm.4 and rpm.5
AT_LIMIT = {"urpm": 0.20, "psdm": 0.11, "npc": 0.095}


def resistor(sketch: Sketch, x: float, enclosures: dict[str, float]) -> None:
    """One res_xhigh_po body of BODY_W_UM x BODY_L_UM at (x, 0) under the poly-resistor marker, with poly heads
    beyond it, and each implant drawn round the body by its enclosure."""
    sketch.box("poly", x, -HEAD_UM, x + BODY_W_UM, BODY_L_UM + HEAD_UM)
    sketch.box("poly_res", x, 0.0, x + BODY_W_UM, BODY_L_UM)
    for layer, enclosure in enclosures.items():
        if enclosure is not None:
            sketch.box(layer, x - enclosure, -enclosure, x + BODY_W_UM + enclosure, BODY_L_UM + enclosure)


def limit_case(kit: Kit, layer: str, enclosure_um: float) -> Sketch:
    """One body, `layer` at the given enclosure and the other implants at their limits."""
    sketch = Sketch(kit, f"{layer}_{name_of(enclosure_um)}")
    resistor(sketch, 0.0, {**AT_LIMIT, layer: enclosure_um})
    return sketch


def pair_case(kit: Kit, first_um: float, second_um: float) -> Sketch:
    """Two bodies 5 um apart, the left one with urpm at first_um, the right one at second_um."""
    sketch = Sketch(kit, f"pair_{name_of(first_um)}_{name_of(second_um)}")
    resistor(sketch, 0.0, {**AT_LIMIT, "urpm": first_um})
    resistor(sketch, 5.0, {**AT_LIMIT, "urpm": second_um})
    return sketch


def without_urpm(kit: Kit) -> Sketch:
    sketch = Sketch(kit, "no_urpm")
    resistor(sketch, 0.0, {**AT_LIMIT, "urpm": None})
    return sketch


def without_bodies(kit: Kit) -> Sketch:
    """Metal alone: no poly, no marker, no implant."""
    sketch = Sketch(kit, "no_bodies")
    sketch.box("m1", 0.0, 0.0, 2.0, 2.0)
    return sketch


def empty(kit: Kit) -> Sketch:
    return Sketch(kit, "empty")


def all_cases(kit: Kit) -> list[Sketch]:
    cases = [limit_case(kit, layer, value) for layer, value in
             (("urpm", 0.19), ("urpm", 0.20), ("psdm", 0.10), ("psdm", 0.11), ("npc", 0.09), ("npc", 0.095))]
    cases += [pair_case(kit, 0.25, 0.22), pair_case(kit, 0.22, 0.25), pair_case(kit, 0.15, 0.18),
              pair_case(kit, 0.18, 0.15)]
    return cases + [without_urpm(kit), without_bodies(kit), empty(kit)]


def survivor(source: Path, cell: str, kit: Kit, folder: Path, cut_um: float = 0.13) -> Path:
    """The built cell with its urpm's left edge moved in by cut_um, written as CELL_urpm_in_0p130.gds."""
    return edge_moved_in(source, cell, kit, folder, "urpm", "left", cut_um)


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python -m tests.cases.implant_cases FOLDER", file=sys.stderr)
        return 2
    kit = load_kit("sky130", need_pdk=False)
    for sketch in all_cases(kit):
        print(sketch.write(Path(argv[0])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
