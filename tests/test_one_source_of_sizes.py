"""Every size comes from the design record: a changed record changes both the layout and the schematic
netlist, and nothing else has to be edited."""
from __future__ import annotations

import copy
import os
import subprocess
from pathlib import Path

import pytest

from olarect.layout import cells, sky130
from olarect.schematic import write_sizes_tcl

from .conftest import ROOT


def heights_um(drawing, layer: str) -> set[float]:
    return {round(p.bbox().height() / 1000, 3) for p in drawing.region(layer).each()}


def widths_um(drawing, layer: str) -> set[float]:
    return {round(p.bbox().width() / 1000, 3) for p in drawing.region(layer).each()}


def test_layout_follows_record(kit, record: dict) -> None:
    changed = copy.deepcopy(record)
    changed["tcd_n"]["mn_w_um"] = 10.0
    changed["tcd_n"]["mbn_w_um"] = 5.0
    changed["tcd_n"]["cb_w_um"] = 9.0
    before, after = cells.tcd_n(kit, sky130, record), cells.tcd_n(kit, sky130, changed)
    assert 4.0 in heights_um(before, "diff") and 5.0 not in heights_um(before, "diff")
    assert 5.0 in heights_um(after, "diff") and 4.0 not in heights_um(after, "diff")
    assert widths_um(before, "capm") == {12.0} and widths_um(after, "capm") == {9.0}


def test_schematic_follows_record(tmp_path: Path, record: dict) -> None:
    text = (ROOT / "designs" / "sky130.toml").read_text().replace("mp_w_um = 8.0", "mp_w_um = 10.0")
    (tmp_path / "sky130.toml").write_text(text)
    sizes = tmp_path / "sizes.tcl"
    write_sizes_tcl("sky130", tmp_path / "sky130.toml", sizes)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    env = os.environ | {"OLARECT_SIZES": str(sizes), "HOME": str(home)}
    subprocess.run(["xschem", "--rcfile", str(ROOT / "xschem" / "sky130" / "xschemrc"), "--tcl", "set undo_type memory",
                    "--tcl", "set lvs_netlist 1; set top_subckt 1", "-r", "-n", "-s", "-q", "-x", "-o", str(tmp_path),
                    str(ROOT / "xschem" / "sky130" / "tcd_p.sch")], env=env, check=True, capture_output=True)
    netlist = (tmp_path / "tcd_p.spice").read_text()
    line = next(line for line in netlist.splitlines() if line.startswith("XMP "))
    assert "W=10.0" in line and "L=0.5" in line and "nf=2" in line, line


def test_schematic_refuses_missing_sizes(tmp_path: Path) -> None:
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    env = os.environ | {"OLARECT_SIZES": str(tmp_path / "absent.tcl"), "HOME": str(home)}
    run = subprocess.run(["xschem", "--rcfile", str(ROOT / "xschem" / "sky130" / "xschemrc"), "--tcl", "set undo_type memory",
                          "-r", "-n", "-s", "-q", "-x", "-o", str(tmp_path), str(ROOT / "xschem" / "sky130" / "tcd_n.sch")],
                         env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "tcd_n.spice").exists()
    assert "sizes file" in run.stdout + run.stderr


@pytest.mark.parametrize("cell", ["tcd_n", "tcd_p", "rbias"])
def test_every_cell_has_a_schematic(cell: str) -> None:
    assert (ROOT / "xschem" / "sky130" / f"{cell}.sch").is_file()
    assert (ROOT / "xschem" / "sky130" / f"{cell}.sym").is_file()
