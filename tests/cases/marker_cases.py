"""Generator of the 5 V marker check's test layouts (SKY130 hvi over diffusion and tap)

Draws small layouts that the tests write into a scratch folder; no GDS is committed. Every enclosure that a
case draws is named in its cell name, so a test compares the check's figure with the drawn one. `moved_in`
rewrites a built cell with the marker's bottom edge moved up, which leaves the substrate tap row under too
little of it.
"""
from __future__ import annotations

from pathlib import Path

from olarect.kit import Kit

from .layout_cases import Sketch, edge_moved_in, name_of

SHAPE_W_UM = 1.0
SHAPE_H_UM = 0.6


def marked(sketch: Sketch, layer: str, x: float, enclosure_um: float | None) -> None:
    """One SHAPE_W_UM x SHAPE_H_UM shape on `layer` at (x, 0), with hvi round it by enclosure_um (none if None)."""
    sketch.box(layer, x, 0.0, x + SHAPE_W_UM, SHAPE_H_UM)
    if enclosure_um is not None:
        e = enclosure_um
        sketch.box("hvi", x - e, -e, x + SHAPE_W_UM + e, SHAPE_H_UM + e)


def limit_case(kit: Kit, layer: str, enclosure_um: float) -> Sketch:
    sketch = Sketch(kit, f"{layer}_{name_of(enclosure_um)}")
    marked(sketch, layer, 0.0, enclosure_um)
    return sketch


def pair_case(kit: Kit, first_um: float, second_um: float) -> Sketch:
    """A diffusion on the left with hvi at first_um, a tap 5 um to its right with hvi at second_um."""
    sketch = Sketch(kit, f"pair_{name_of(first_um)}_{name_of(second_um)}")
    marked(sketch, "diff", 0.0, first_um)
    marked(sketch, "tap", 5.0, second_um)
    return sketch


def straddle(kit: Kit) -> Sketch:
    """A diffusion whose right half lies outside hvi, next to a tap enclosed by 0.5 um."""
    sketch = Sketch(kit, "straddle")
    sketch.box("diff", 0.0, 0.0, SHAPE_W_UM, SHAPE_H_UM)
    sketch.box("hvi", -0.5, -0.5, SHAPE_W_UM / 2, SHAPE_H_UM + 0.5)
    marked(sketch, "tap", 5.0, 0.5)
    return sketch


def without_marker(kit: Kit) -> Sketch:
    sketch = Sketch(kit, "no_hvi")
    marked(sketch, "tap", 0.0, None)
    return sketch


def without_shapes(kit: Kit) -> Sketch:
    """The marker and metal, with no diffusion or tap."""
    sketch = Sketch(kit, "no_shapes")
    sketch.box("hvi", 0.0, 0.0, 2.0, 2.0)
    sketch.box("m1", 0.5, 0.5, 1.5, 1.5)
    return sketch


def all_cases(kit: Kit) -> list[Sketch]:
    cases = [limit_case(kit, layer, value) for layer in ("diff", "tap") for value in (0.175, 0.18)]
    cases += [pair_case(kit, 0.20, 0.175), pair_case(kit, 0.175, 0.20), pair_case(kit, 0.19, 0.22),
              pair_case(kit, 0.22, 0.19)]
    return cases + [straddle(kit), without_marker(kit), without_shapes(kit)]


def moved_in(source: Path, cell: str, kit: Kit, folder: Path, cut_um: float) -> Path:
    """The built cell with its hvi's bottom edge moved up by cut_um, written as CELL_hvi_in_CUT.gds."""
    return edge_moved_in(source, cell, kit, folder, "hvi", "bottom", cut_um)
