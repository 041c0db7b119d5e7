"""Layout: every cell drawn from the design record with the kit's own primitive module."""
from __future__ import annotations

import importlib
from pathlib import Path
from types import ModuleType

import klayout.db as db

from ..design import load_record, record_path
from ..errors import OlarectError
from ..kit import Kit, load_kit

CELLS = ("tcd_n", "tcd_p", "rbias")


def primitives(kit_name: str) -> ModuleType:
    return importlib.import_module(f"olarect.layout.{kit_name}")


def draw_cell(kit: Kit, cell: str, record: dict):
    from . import cells
    if cell not in CELLS:
        raise OlarectError(f"unknown cell '{cell}': cells are {', '.join(CELLS)}")
    return getattr(cells, cell)(kit, primitives(kit.name), record)


def draw_layouts(kit_name: str, cells: tuple[str, ...], root: Path | None = None) -> dict[str, db.Layout]:
    """Draw every asked cell before anything is written, so a cell that cannot be drawn leaves no file."""
    kit = load_kit(kit_name)
    record = load_record(record_path(kit_name, root), kit_name)
    layouts: dict[str, db.Layout] = {}
    for cell in cells:
        layout = db.Layout()
        layout.dbu = kit.data["kit"]["dbu_um"]
        draw_cell(kit, cell, record).write(layout)
        layouts[cell] = layout
    return layouts


def write_gds(layout: db.Layout, out: Path) -> Path:
    """Written beside the target and renamed, so no reader sees a half-written GDS."""
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".part.gds")
    layout.write(str(partial))
    partial.replace(out)
    return out
