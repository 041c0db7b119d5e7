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


def test_tie_layout_follows_record(kit, record: dict) -> None:
    changed = copy.deepcopy(record)
    changed["well_tie"]["segments"] = 40
    changed["well_tie"]["segment_l_um"] = 33.9
    for cell in ("tcd_n", "tcd_p"):
        before = getattr(cells, cell)(kit, sky130, record)
        after = getattr(cells, cell)(kit, sky130, changed)
        print(f"{cell}: tie bodies {before.region('poly_res').count()} of {heights_um(before, 'poly_res')} um, "
              f"then {after.region('poly_res').count()} of {heights_um(after, 'poly_res')} um")
        assert before.region("poly_res").count() == 62 and heights_um(before, "poly_res") == {21.87}
        assert after.region("poly_res").count() == 40 and heights_um(after, "poly_res") == {33.9}


def netlist_with(tmp_path: Path, old: str, new: str, cell: str) -> str:
    """The cell's schematic netlisted from a changed copy of the record."""
    text = (ROOT / "designs" / "sky130.toml").read_text()
    assert old in text
    (tmp_path / "sky130.toml").write_text(text.replace(old, new))
    sizes = tmp_path / "sizes.tcl"
    write_sizes_tcl("sky130", tmp_path / "sky130.toml", sizes)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = os.environ | {"OLARECT_SIZES": str(sizes), "HOME": str(home)}
    print(f"netlisting {cell} with {new!r}")
    subprocess.run(["xschem", "--rcfile", str(ROOT / "xschem" / "sky130" / "xschemrc"), "--tcl", "set undo_type memory",
                    "--tcl", "set lvs_netlist 1; set top_subckt 1", "-r", "-n", "-s", "-q", "-x", "-o", str(tmp_path),
                    str(ROOT / "xschem" / "sky130" / f"{cell}.sch")], env=env, check=True, capture_output=True)
    return (tmp_path / f"{cell}.spice").read_text()


def test_schematic_follows_record(tmp_path: Path, record: dict) -> None:
    netlist = netlist_with(tmp_path, "mp_w_um = 8.0", "mp_w_um = 10.0", "tcd_p")
    line = next(line for line in netlist.splitlines() if line.startswith("XMP "))
    assert "W=10.0" in line and "L=0.5" in line and "nf=2" in line, line


@pytest.mark.parametrize("cell", ["tcd_n", "tcd_p"])
def test_tie_schematic_follows_record(tmp_path: Path, cell: str) -> None:
    """The schematic holds the tie as one device of the summed length of the record's segments."""
    netlist = netlist_with(tmp_path, "segments = 62", "segments = 40", cell)
    line = next(line for line in netlist.splitlines() if line.startswith("XRT "))
    assert "L=874.8 " in line, line


def test_tcd_n_ports_and_devices() -> None:
    """tcd_n has its deep n-well on the port DNW and no PMOS."""
    netlist = (ROOT / "build" / "sky130" / "netlist" / "tcd_n.spice").read_text()
    print(netlist)
    assert ".subckt tcd_n A K G DNW VSS" in netlist
    assert "pfet" not in netlist and "XMSP" not in netlist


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
