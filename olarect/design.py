"""The design record designs/K.toml: the one source of every size."""
from __future__ import annotations

import tomllib
from pathlib import Path
from typing import Any

from .errors import OlarectError

# Every cell section and the sizes it must hold; a record missing one is refused before anything is drawn.
REQUIRED: dict[str, tuple[str, ...]] = {
    "tcd_n": ("mn_w_um", "mn_l_um", "mn_nf", "mbn_w_um", "mbn_l_um", "mbn_nf",
              "swn_w_um", "swn_l_um", "swp_w_um", "swp_l_um", "cb_w_um", "cb_l_um"),
    "tcd_p": ("mp_w_um", "mp_l_um", "mp_nf", "mbp_w_um", "mbp_l_um", "mbp_nf",
              "swp_w_um", "swp_l_um", "cb_w_um", "cb_l_um"),
    "rbias": ("r_w_um", "segment_l_um", "segments"),
}


def record_path(kit: str, root: Path | None = None) -> Path:
    return (root or Path.cwd()) / "designs" / f"{kit}.toml"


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
        keys = REQUIRED[cell]
        section = record.get(cell)
        if not isinstance(section, dict):
            raise OlarectError(f"design record {path} has no [{cell}] section")
        for key in keys:
            value = section.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise OlarectError(f"design record {path}: [{cell}] {key} must be a positive number, got {value!r}")
        for key in keys:
            if key.endswith("nf") or key == "segments":
                if not isinstance(section[key], int):
                    raise OlarectError(f"design record {path}: [{cell}] {key} must be a whole number")
    return record
