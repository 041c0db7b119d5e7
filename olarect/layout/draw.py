"""Kit-neutral drawing: rectangles in um on the kit's layers, snapped to the kit's grid."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from ..errors import OlarectError
from ..kit import Kit


@dataclass(frozen=True)
class Box:
    """A rectangle in um."""
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def cx(self) -> float:
        return (self.x1 + self.x2) / 2

    @property
    def cy(self) -> float:
        return (self.y1 + self.y2) / 2

    @property
    def w(self) -> float:
        return self.x2 - self.x1

    @property
    def h(self) -> float:
        return self.y2 - self.y1

    def grown(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))


@dataclass
class Drawing:
    """One cell being drawn. Shapes of a layer are kept as a region and merged when written."""
    kit: Kit
    name: str
    regions: dict[str, db.Region] = field(default_factory=dict)
    labels: list[tuple[str, str, float, float]] = field(default_factory=list)

    def nm(self, um: float) -> int:
        grid_nm = round(self.kit.data["kit"]["grid_um"] * 1000)
        return int(round(um * 1000 / grid_nm)) * grid_nm

    def rect(self, layer: str, box: Box) -> Box:
        if box.x2 <= box.x1 or box.y2 <= box.y1:
            raise OlarectError(f"{self.name}: empty {layer} rectangle {box}")
        self.kit.layer(layer)
        self.regions.setdefault(layer, db.Region()).insert(
            db.Box(self.nm(box.x1), self.nm(box.y1), self.nm(box.x2), self.nm(box.y2)))
        return box

    def label(self, layer: str, text: str, x: float, y: float) -> None:
        self.kit.layer(layer)
        self.labels.append((layer, text, x, y))

    def region(self, layer: str) -> db.Region:
        return self.regions.get(layer, db.Region()).merged()

    def close_gaps(self, layer: str, space_um: float) -> None:
        """Fill gaps narrower than a spacing rule between shapes of one marker or implant layer."""
        if layer in self.regions:
            half = self.nm(space_um / 2) + 5
            self.regions[layer] = self.regions[layer].merged().sized(half).sized(-half)

    def bbox(self, *layers: str) -> Box:
        """The outline of the named layers' shapes, or of every shape drawn when none is named."""
        total = db.Box()
        for key, region in self.regions.items():
            if not layers or key in layers:
                total += region.bbox()
        if total.empty():
            raise OlarectError(f"{self.name}: nothing drawn on {', '.join(layers) or 'any layer'}")
        return Box(total.left / 1000, total.bottom / 1000, total.right / 1000, total.top / 1000)

    def write(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        for key, region in self.regions.items():
            cell.shapes(layout.layer(*self.kit.layer(key))).insert(region.merged())
        for key, text, x, y in self.labels:
            cell.shapes(layout.layer(*self.kit.layer(key))).insert(db.Text(text, self.nm(x), self.nm(y)))
        return cell


# Shared by the primitive modules

GRID_UM = 0.005


def snap_up(value_um: float) -> float:
    return math.ceil(round(value_um / GRID_UM, 6)) * GRID_UM


def contacts_in(span_lo: float, span_hi: float, size: float, space: float) -> list[float]:
    """Lower edges of as many cuts as fit in a span, centred in it."""
    count = max(1, int((span_hi - span_lo + space) // (size + space)))
    used = count * size + (count - 1) * space
    if used > span_hi - span_lo + 1e-9:
        raise OlarectError(f"no room for a {size} um cut in {span_hi - span_lo:.3f} um")
    start = snap_up(span_lo + (span_hi - span_lo - used) / 2)
    return [start + i * (size + space) for i in range(count)]


@dataclass
class Mos:
    """A drawn transistor: Metal1 columns on each source/drain strip (left to right) and the Metal1 gate pad."""
    sd: list[Box]
    gate: Box
    diff: Box
    outline: Box


@dataclass
class Tap:
    column: Box
    diff: Box
    outline: Box


@dataclass
class Isolation:
    """The isolation layer under an n-well ring: the p-well hole inside, the ring's n-tap Metal1 strip."""
    hole: Box
    dnwell: Box
    nwell_outer: Box
    ntap: Tap


@dataclass
class Mim:
    top: Box      # top plate lead metal
    bottom: Box   # bottom plate metal
    capm: Box     # the MIM plate


@dataclass
class Resistor:
    """A drawn bias resistor: Metal1 of the two free heads, the p-tap Metal1 (substrate) and the outline."""
    p: Box
    n: Box
    sub: Box
    outline: Box
    body_l_um: float
