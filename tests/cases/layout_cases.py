"""Generator of the isolation and tap test layouts

Writes small GDS files on a kit's layers into a folder (`python tests/cases/layout_cases.py KIT FOLDER`);
the tests call it into a scratch folder, and no GDS is committed. Every distance that a case sets is
named in its file name, so a test compares the check's figure with the drawn one.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from olarect.kit import Kit, load_kit

GATE_L_UM = 0.5
GATE_W_UM = 1.0
CONTACT_UM = 0.17


class Sketch:
    """One cell drawn straight onto the kit's layers, in um."""

    def __init__(self, kit: Kit, name: str) -> None:
        self.kit = kit
        self.checks = kit.data["checks"]
        self.layout = db.Layout()
        self.layout.dbu = kit.data["kit"]["dbu_um"]
        self.cell = self.layout.create_cell(name)

    def box(self, key: str, x1: float, y1: float, x2: float, y2: float) -> None:
        layer = self.layout.layer(*self.kit.layer(key))
        self.cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    def label(self, key: str, text: str, x: float, y: float) -> None:
        layer = self.layout.layer(*self.kit.layer(key))
        self.cell.shapes(layer).insert(db.DText(text, x, y))

    def implant(self, kind: str, x1: float, y1: float, x2: float, y2: float) -> None:
        key = self.checks["p_implant"] if kind == "p" else self.checks["n_implant"]
        # Kits without an n implant layer make every diffusion outside the p implant n-type.
        if key:
            self.box(key, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)

    def mos(self, kind: str, x: float, y: float) -> tuple[float, float, float, float]:
        """A transistor whose gate spans x .. x + GATE_L_UM and y .. y + GATE_W_UM; returns its diffusion."""
        diffusion = (x - 0.5, y, x + GATE_L_UM + 0.5, y + GATE_W_UM)
        self.box(self.checks["diffusion"], *diffusion)
        self.implant(kind, *diffusion)
        self.box(self.checks["gate"], x, y - 0.2, x + GATE_L_UM, y + GATE_W_UM + 0.2)
        return diffusion

    def tap(self, kind: str, x: float, y: float, net: str | None, metal: bool = True) -> None:
        """A tap centred on one contact at (x, y), its stack up to the tie metal (or the contact alone),
        and a label on the tie metal when net is given."""
        self.box(self.checks["tap"], x - 0.5, y - 0.3, x + 0.5, y + 0.3)
        self.implant(kind, x - 0.5, y - 0.3, x + 0.5, y + 0.3)
        stack = self.checks["stack"]
        top = stack.index(self.checks["tie_metal"]) if metal else 0
        for key in stack[:top + 1]:
            size = CONTACT_UM / 2 if key == stack[0] else 0.25
            self.box(key, x - size, y - size, x + size, y + size)
        if net is not None and metal:
            self.label(self.checks["labels"][stack[top]], net, x, y)

    def write(self, folder: Path) -> Path:
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def name_of(value_um: float) -> str:
    """A distance as a case's name holds it: 0.125 um is 0p125."""
    return f"{value_um:.3f}".replace(".", "p")


def edge_moved_in(source: Path, cell: str, kit: Kit, folder: Path, layer: str, side: str, cut_um: float) -> Path:
    """The built cell, flattened, with the outline of `layer` cut back by cut_um on its left or bottom side,
    written as CELL_LAYER_in_CUT.gds (0.13 um of urpm in rbias: rbias_urpm_in_0p130.gds)."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    top.flatten(True)
    index = layout.layer(*kit.layer(layer))
    shapes = db.Region(top.shapes(index)).merged()
    box, cut = shapes.bbox(), int(round(cut_um / layout.dbu))
    strips = {"left": db.Box(box.left, box.bottom, box.left + cut, box.top),
              "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + cut)}
    top.shapes(index).clear()
    top.shapes(index).insert(shapes - db.Region(strips[side]))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}_{layer}_in_{name_of(cut_um)}.gds"
    layout.write(str(path))
    return path


def isolated_nmos(sketch: Sketch, x: float, enclosure_um: float) -> None:
    """An NMOS whose gate lies enclosure_um inside the isolation well on every side, in an n-well ring."""
    sketch.mos("n", x, 0.0)
    inner = (x - enclosure_um, -enclosure_um, x + GATE_L_UM + enclosure_um, GATE_W_UM + enclosure_um)
    sketch.box(sketch.checks["isolation"], *inner)
    # The ring covers the well's edge and leaves the gate in its hole.
    x1, y1, x2, y2 = inner
    nwell = sketch.checks["nwell"]
    ring = 1.0
    sketch.box(nwell, x1 - ring, y1 - ring, x2 + ring, y1 + 0.2)
    sketch.box(nwell, x1 - ring, y2 - 0.2, x2 + ring, y2 + ring)
    sketch.box(nwell, x1 - ring, y1 - ring, x1 + 0.2, y2 + ring)
    sketch.box(nwell, x2 - 0.2, y1 - ring, x2 + ring, y2 + ring)


def enclosure_case(kit: Kit, enclosure_um: float) -> Sketch:
    sketch = Sketch(kit, f"enclosure_{round(enclosure_um * 1000)}nm")
    isolated_nmos(sketch, 0.0, enclosure_um)
    return sketch


def pair_case(kit: Kit, bare_first: bool) -> Sketch:
    """One isolated and one bare NMOS; the bare one is drawn first (left) or second (right)."""
    sketch = Sketch(kit, "pair_bare_left" if bare_first else "pair_bare_right")
    enclosure = kit.rule("isolation_over_gate") + 1.0
    bare_x, isolated_x = (0.0, 20.0) if bare_first else (20.0, 0.0)
    sketch.mos("n", bare_x, 0.0)
    isolated_nmos(sketch, isolated_x, enclosure)
    return sketch


def mixed_case(kit: Kit, isolated: int, bare: int) -> Sketch:
    sketch = Sketch(kit, f"mixed_{isolated}_isolated_{bare}_bare")
    enclosure = kit.rule("isolation_over_gate") + 1.0
    for index in range(isolated):
        isolated_nmos(sketch, index * 20.0, enclosure)
    for index in range(bare):
        sketch.mos("n", index * 20.0, 30.0)
    return sketch


def substrate_reach_case(kit: Kit, distances_um: list[float], net: str = "VSS") -> Sketch:
    """A substrate p-tap contact at the origin and n-diffusions whose far edge lies at each distance (to the right)."""
    tag = "_".join(f"{round(d * 1000)}nm" for d in distances_um)
    sketch = Sketch(kit, f"substrate_reach_{tag}_{net.lower()}")
    sketch.tap("p", 0.0, 0.0, net)
    for index, distance in enumerate(distances_um):
        # Set the far edge (gate x + GATE_L_UM + 0.5) at the distance; stack further transistors upwards.
        sketch.mos("n", distance - 0.5 - GATE_L_UM, 2.0 * index - 0.5)
    return sketch


def nwell_reach_case(kit: Kit, distance_um: float) -> Sketch:
    """An n-well with an n-tap contact at the origin and a p-diffusion whose far edge lies at distance_um."""
    sketch = Sketch(kit, f"nwell_reach_{round(distance_um * 1000)}nm")
    sketch.tap("n", 0.0, 0.0, "NW")
    sketch.mos("p", distance_um - 0.5 - GATE_L_UM, -0.5)
    sketch.box(sketch.checks["nwell"], -2.0, -2.0, distance_um + 2.0, 2.0)
    # Tie the substrate outside the well, so only the well's figure is under test.
    sketch.tap("p", -4.0, 0.0, "VSS")
    return sketch


def untied_case(kit: Kit) -> Sketch:
    """A substrate p-tap with its contact but no metal above it."""
    sketch = Sketch(kit, "substrate_contact_only")
    sketch.tap("p", 0.0, 0.0, None, metal=False)
    return sketch


def without_substrate_tap(source: Path, cell: str, kit: Kit, folder: Path) -> Path:
    """A copy of a built cell with every tap shape outside the wells deleted."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    checks = kit.data["checks"]
    wells = db.Region()
    for key in (checks["nwell"], checks["isolation"]):
        index = layout.find_layer(*kit.layer(key))
        if index is not None:
            wells += db.Region(top.begin_shapes_rec(index))
    tap_index = layout.find_layer(*kit.layer(checks["tap"]))
    kept = db.Region(top.begin_shapes_rec(tap_index)).merged().interacting(wells.merged())
    top.flatten(True)
    top.shapes(tap_index).clear()
    top.shapes(tap_index).insert(kept)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}_without_substrate_tap.gds"
    layout.write(str(path))
    return path


def all_cases(kit: Kit) -> list[Sketch]:
    rule = kit.rule("isolation_over_gate")
    reach = kit.rule("latchup_ptap")
    step = kit.data["kit"]["grid_um"]
    return [
        enclosure_case(kit, rule), enclosure_case(kit, round(rule - step, 6)),
        pair_case(kit, True), pair_case(kit, False), mixed_case(kit, 3, 2),
        substrate_reach_case(kit, [reach]), substrate_reach_case(kit, [round(reach + step, 6)]),
        substrate_reach_case(kit, [5.0, 12.0]), substrate_reach_case(kit, [12.0, 5.0]),
        substrate_reach_case(kit, [5.0], net="GND"),
        nwell_reach_case(kit, kit.rule("latchup_ntap")), nwell_reach_case(kit, round(kit.rule("latchup_ntap") + step, 6)),
        untied_case(kit),
    ]


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: layout_cases.py KIT FOLDER", file=sys.stderr)
        return 2
    kit = load_kit(argv[0], need_pdk=False)
    for sketch in all_cases(kit):
        print(f"wrote {sketch.write(Path(argv[1]))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
