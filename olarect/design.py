"""The design record designs/K.toml: the one source of every size."""
from __future__ import annotations

import tomllib
from pathlib import Path
from typing import Any

from .errors import OlarectError

# Every cell section and the sizes it must hold; a record missing one is refused before anything is drawn.
REQUIRED: dict[str, tuple[str, ...]] = {
    "tcd_n": ("mn_w_um", "mn_l_um", "mn_nf", "mbn_w_um", "mbn_l_um", "mbn_nf",
              "swn_w_um", "swn_l_um", "cb_w_um", "cb_l_um"),
    "tcd_p": ("mp_w_um", "mp_l_um", "mp_nf", "mbp_w_um", "mbp_l_um", "mbp_nf",
              "swp_w_um", "swp_l_um", "cb_w_um", "cb_l_um"),
    "rbias": ("r_w_um", "segment_l_um", "segments"),
}

# Sections that only some kits use, checked like the others wherever a record holds them.
OPTIONAL: dict[str, tuple[str, ...]] = {
    "well_tie": ("r_w_um", "segment_l_um", "segments"),
    "stage": ("cf_w_um", "cf_l_um", "cs_w_um", "cs_l_um"),
    "rect5": ("stages",),
    "rbank": ("r_w_um",) + tuple(f"rb{kind}{index}_l_um" for kind in "np" for index in range(1, 6)),
}

# The optional sections that a kit's drawn cells and schematics read.
KIT_SECTIONS: dict[str, tuple[str, ...]] = {
    "sky130": ("well_tie",),
}


def record_path(kit: str, root: Path | None = None) -> Path:
    return (root or Path.cwd()) / "designs" / f"{kit}.toml"


def _check_section(path: Path, record: dict[str, Any], name: str, keys: tuple[str, ...]) -> None:
    section = record.get(name)
    if not isinstance(section, dict):
        raise OlarectError(f"design record {path} has no [{name}] section")
    for key in keys:
        value = section.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise OlarectError(f"design record {path}: [{name}] {key} must be a positive number, got {value!r}")
    for key in keys:
        if key.endswith("nf") or key in ("segments", "stages"):
            if not isinstance(section[key], int):
                raise OlarectError(f"design record {path}: [{name}] {key} must be a whole number")


def load_record(path: Path, kit: str, cells: tuple[str, ...] = tuple(REQUIRED)) -> dict[str, Any]:
    """The record, refused unless it holds every size of the cells asked for."""
    if not path.is_file():
        raise OlarectError(f"design record {path} is missing")
    try:
        record = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise OlarectError(f"design record {path} is garbled: {error}") from None
    if record.get("record", {}).get("kit") != kit:
        raise OlarectError(f"design record {path} is not for kit {kit} ([record] kit = \"{kit}\" is missing)")
    for cell in cells:
        _check_section(path, record, cell, REQUIRED[cell])
    for name, keys in OPTIONAL.items():
        if name in record:
            _check_section(path, record, name, keys)
    return record


def kit_sections(record: dict[str, Any], kit: str, path: Path | None = None) -> None:
    """Refuse a record that lacks an optional section which the kit's cells read."""
    for name in KIT_SECTIONS.get(kit, ()):
        if name not in record:
            where = f"design record {path}" if path else f"the {kit} design record"
            raise OlarectError(f"{where} has no [{name}] section, which the {kit} cells and schematics read")
