"""Kit-neutral drawing: rectangles in um on the kit's layers, snapped to the kit's grid."""
from __future__ import annotations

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

    def bbox(self) -> Box:
        total = db.Box()
        for region in self.regions.values():
            total += region.bbox()
        return Box(total.left / 1000, total.bottom / 1000, total.right / 1000, total.top / 1000)

    def write(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        for key, region in self.regions.items():
            cell.shapes(layout.layer(*self.kit.layer(key))).insert(region.merged())
        for key, text, x, y in self.labels:
            cell.shapes(layout.layer(*self.kit.layer(key))).insert(db.Text(text, self.nm(x), self.nm(y)))
        return cell
