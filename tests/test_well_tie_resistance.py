"""Well tie resistance"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from olarect.errors import OlarectError
from olarect.spice import SimulationError

from .conftest import ROOT
from .test_rbias_resistance import dc_resistance_ohm, hand_resistance_ohm

NETLISTS = ROOT / "build" / "sky130" / "netlist"
TARGET_OHM = 10.0e6


def tie_line(netlist: Path) -> str:
    """The one tie resistor XRT of a built cell netlist."""
    if not netlist.is_file():
        raise OlarectError(f"{netlist} is missing: run `make netlists` first")
    lines = [line for line in netlist.read_text().splitlines() if line.startswith("XRT ")]
    if len(lines) != 1:
        raise OlarectError(f"{netlist} holds {len(lines)} tie resistors XRT, not one")
    return lines[0]


def length_um(line: str) -> float:
    found = re.search(r"\bL=(\S+)", line)
    if found is None:
        raise OlarectError(f"tie resistor without a length: {line}")
    return float(found.group(1))


def simulated_ohm(line: str, workdir: Path) -> float:
    """The tie alone, driven with 1.0 V on its first node against its second node and its body."""
    _name, _first, _second, _body, *rest = line.split()
    return dc_resistance_ohm("well tie", [f"XRT p 0 0 {' '.join(rest)}"], workdir)


def length_for_ohm(target_ohm: float) -> float:
    """The length at which the closed form gives the target, by bisection."""
    low, high = 1.0, 10_000.0
    for _step in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if hand_resistance_ohm(middle) < target_ohm else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("cell, nodes", [("tcd_n", ("A", "PW")), ("tcd_p", ("K", "NW"))])
def test_tie_matches_hand_calculation(tmp_path: Path, record: dict, cell: str, nodes: tuple[str, str]) -> None:
    sizes = record["well_tie"]
    total_l_um = sizes["segment_l_um"] * sizes["segments"]
    line = tie_line(NETLISTS / f"{cell}.spice")
    print(f"{cell}: {line}")
    assert line.split()[1:4] == [*nodes, "VSS"], line
    assert length_um(line) == pytest.approx(total_l_um, rel=1e-9)
    sim_ohm = simulated_ohm(line, tmp_path)
    hand_ohm = hand_resistance_ohm(total_l_um)
    print(f"{cell}: tie of {total_l_um:g} um, ngspice {sim_ohm / 1e6:.4f} MOhm, closed form {hand_ohm / 1e6:.4f} MOhm")
    assert abs(sim_ohm / hand_ohm - 1) < 0.01, (sim_ohm, hand_ohm)
    assert 9.5e6 < sim_ohm < 10.5e6, sim_ohm


def test_record_length_is_the_computed_one(record: dict) -> None:
    sizes = record["well_tie"]
    total_l_um = sizes["segment_l_um"] * sizes["segments"]
    computed_um = length_for_ohm(TARGET_OHM)
    print(f"record {sizes['segments']} x {sizes['segment_l_um']} um = {total_l_um:g} um, "
          f"computed {computed_um:.2f} um for {TARGET_OHM / 1e6:g} MOhm")
    assert abs(total_l_um / computed_um - 1) < 0.005


def test_missing_netlist_fails(tmp_path: Path) -> None:
    print("tie of a netlist that is not there")
    with pytest.raises(OlarectError, match="missing"):
        tie_line(tmp_path / "absent.spice")


def test_netlist_without_tie_fails(tmp_path: Path) -> None:
    print("tie of a netlist that holds none")
    bare = tmp_path / "tcd_n.spice"
    bare.write_text(".subckt tcd_n A K G DNW VSS\n.ends\n")
    with pytest.raises(OlarectError, match="0 tie resistors"):
        tie_line(bare)


def test_garbled_tie_fails(tmp_path: Path) -> None:
    print("tie with a model that the kit does not hold")
    with pytest.raises(SimulationError):
        simulated_ohm("XRT A PW VSS no_such_model L=1355.94 mult=1 m=1", tmp_path)
