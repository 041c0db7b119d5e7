"""Sizes of the leaf schematics: the design record written out as Tcl globals that xschem reads.

The schematics under xschem/K/ hold no number; each size is an attribute such as
`W=tcleval($::tcd_n_mn_w_um)` that xschem substitutes while netlisting, from the file written here.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Any

from .design import OPTIONAL, REQUIRED, kit_sections, load_record, record_path
from .errors import OlarectError
from .files import write_whole

CELLS: tuple[str, ...] = tuple(REQUIRED)
_NAME = re.compile(r"[a-z][a-z0-9_]*")


def _number(value: int | float) -> str:
    # Twelve significant digits drop float noise (0.1 * 3) without losing a drawn size.
    if isinstance(value, int):
        return str(value)
    return repr(float(f"{value:.12g}"))


def _derived(record: dict[str, Any]) -> dict[str, int | float]:
    # The schematics hold each folded resistor as one device of the summed length of its segments.
    derived = {}
    for section in ("rbias", "well_tie"):
        if section in record:
            sizes = record[section]
            derived[f"{section}_l_um"] = sizes["segment_l_um"] * sizes["segments"]
    return derived


def sizes_tcl(record: dict[str, Any]) -> str:
    lines = ["# Generated from the design record by `olarect sizes`; do not edit, run `olarect sizes` again."]
    for section in CELLS + tuple(name for name in OPTIONAL if name in record):
        for key, value in record[section].items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                continue
            if not _NAME.fullmatch(key):
                raise OlarectError(f"design record: [{section}] key {key!r} is not a plain lower-case name")
            lines.append(f"set ::{section}_{key} {_number(value)}")
    lines.append("# Derived sizes.")
    lines += [f"set ::{name} {_number(value)}" for name, value in _derived(record).items()]
    return "\n".join(lines) + "\n"


def write_sizes_tcl(kit: str, record_path: Path, out: Path) -> None:
    record = load_record(record_path, kit)
    kit_sections(record, kit, record_path)
    text = sizes_tcl(record)
    if "rect5" in record:
        from .kit import load_kit
        from .macro import bench_lines
        text += "# The benches' start: junctions on the well nets and the solved state.\n"
        text += "".join(f"set ::{name} {{{value}}}\n" for name, value in bench_lines(load_kit(kit), record).items())
    write_whole(out, text)


def sizes_path(kit: str, root: Path | None = None) -> Path:
    return (root or Path.cwd()) / "build" / kit / "xschem" / "sizes.tcl"
