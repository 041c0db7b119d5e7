"""A PNG of a drawn cell, so a reader can look at a layout without opening a layout editor.

Run as `klayout -zz -r olarect/render.py -rd gds=CELL.gds -rd png=CELL.png`; inside KLayout the
module is pya and -rd gives the two paths as globals.
"""
from __future__ import annotations

import sys
from pathlib import Path

try:
    import pya as lay  # type: ignore[import-not-found]
except ImportError:
    import klayout.lay as lay


def render_png(gds: Path, png: Path, width_px: int = 1200, height_px: int = 1200) -> None:
    if not gds.is_file():
        raise FileNotFoundError(f"render: no layout to render: {gds} is missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width_px, height_px)


if "gds" in globals() and "png" in globals():
    render_png(Path(globals()["gds"]), Path(globals()["png"]))
elif __name__ == "__main__" and len(sys.argv) == 3:
    render_png(Path(sys.argv[1]), Path(sys.argv[2]))
