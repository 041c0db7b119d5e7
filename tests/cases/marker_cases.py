"""Generator of the 5 V marker check's test layouts (SKY130 hvi over diffusion and tap)

Writes small GDS files into a folder (`python -m tests.cases.marker_cases FOLDER`); the tests call it into a
scratch folder, and no GDS is committed. Every enclosure that a case draws is named in its cell name, so a test
compares the check's figure with the drawn one. `moved_in` rewrites a built cell with the marker's bottom edge
moved up, which leaves a substrate tap of that row under too little of it.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from olarect.kit import Kit, load_kit

from .layout_cases import Sketch

SHAPE_W_UM = 1.0
SHAPE_H_UM = 0.6


def name_of(value_um: float) -> str:
    return f"{value_um:.3f}".replace(".", "p")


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
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    top.flatten(True)
    layer = layout.layer(*kit.layer("hvi"))
    hvi = db.Region(top.shapes(layer)).merged()
    box = hvi.bbox()
    cut = db.Box(box.left, box.bottom, box.right, box.bottom + int(round(cut_um / layout.dbu)))
    top.shapes(layer).clear()
    top.shapes(layer).insert(hvi - db.Region(cut))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}_hvi_in_{name_of(cut_um)}.gds"
    layout.write(str(path))
    return path


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python -m tests.cases.marker_cases FOLDER", file=sys.stderr)
        return 2
    kit = load_kit("sky130", need_pdk=False)
    for sketch in all_cases(kit):
        print(sketch.write(Path(argv[0])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
