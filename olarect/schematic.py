"""Sizes of the leaf schematics: the design record written out as Tcl globals that xschem reads.

The schematics under xschem/K/ hold no number; each size is an attribute such as
`W=tcleval($::tcd_n_mn_w_um)` that xschem substitutes while netlisting, from the file written here.
"""
from __future__ import annotations

import os
import re
import tempfile
from pathlib import Path
from typing import Any

from .design import REQUIRED, load_record, record_path
from .errors import OlarectError

CELLS: tuple[str, ...] = tuple(REQUIRED)
_NAME = re.compile(r"[a-z][a-z0-9_]*")


def _number(value: int | float) -> str:
    # Twelve significant digits drop float noise (0.1 * 3) without losing a drawn size.
    if isinstance(value, int):
        return str(value)
    return repr(float(f"{value:.12g}"))


def _derived(record: dict[str, Any]) -> dict[str, int | float]:
    rbias = record["rbias"]
    # The schematic holds the bias resistor as one device of the summed length of its segments.
    return {"rbias_l_um": rbias["segment_l_um"] * rbias["segments"]}


def sizes_tcl(record: dict[str, Any]) -> str:
    lines = ["# Generated from the design record by `olarect sizes`; do not edit, run `olarect sizes` again."]
    for cell in CELLS:
        for key, value in record[cell].items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                continue
            if not _NAME.fullmatch(key):
                raise OlarectError(f"design record: [{cell}] key {key!r} is not a plain lower-case name")
            lines.append(f"set ::{cell}_{key} {_number(value)}")
    lines.append("# Derived sizes.")
    lines += [f"set ::{name} {_number(value)}" for name, value in _derived(record).items()]
    return "\n".join(lines) + "\n"


def write_sizes_tcl(kit: str, record_path: Path, out: Path) -> None:
    text = sizes_tcl(load_record(record_path, kit))
    out.parent.mkdir(parents=True, exist_ok=True)
    # Written beside the target and renamed, so xschem never reads a half-written file.
    fd, tmp = tempfile.mkstemp(prefix=f".{out.name}.", dir=out.parent)
    try:
        with os.fdopen(fd, "w") as handle:
            handle.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, out)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def sizes_path(kit: str, root: Path | None = None) -> Path:
    return (root or Path.cwd()) / "build" / kit / "xschem" / "sizes.tcl"
