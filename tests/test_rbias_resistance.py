"""The rbias cell's resistance: ngspice on the built schematic netlist against a hand calculation from the
kit model's equations. SKY130 (sky130_fd_pr__res_xhigh_po, tt): 2000 ohm/sq, leff = l - 0.0592 um,
weff = w - 0.056 um less the 0.0672 x (0.69 - w) current-crowding term, 188.2 / (weff' + 1.41) ohm per head.
SG13G2 (rhigh, typical): 1360 ohm/sq, weff = w - 0.04 um in the subcircuit and again by the r3_cmc card's
xw, 80 ohm um / w per contact. Tight enough to catch a wrong segment count, a factor of 2 or a wrong width."""
from __future__ import annotations

from pathlib import Path

import pytest

from olarect import spice
from olarect.errors import OlarectError
from olarect.kit import load_kit
from olarect.spice import SimulationError

from .conftest import ROOT

NETLIST = ROOT / "build" / "sky130" / "netlist" / "rbias.spice"
SG13G2_NETLIST = ROOT / "build" / "sg13g2" / "netlist" / "rbias.spice"


def hand_resistance_ohm(l_um: float, w_um: float = 0.35, rsh_ohm: float = 2000.0) -> float:
    weff_um = w_um - 0.056 - 0.0672 * max(0.69 - w_um, 0.0)
    head_ohm = 188.2 / (weff_um + 1.41)
    return rsh_ohm * (l_um - 0.0592) / weff_um + 2 * head_ohm


def sg13g2_hand_resistance_ohm(l_um: float, w_um: float = 0.5) -> float:
    return 1360.0 * l_um / (w_um - 0.08) + 2 * 80.0 / w_um


def dc_resistance_ohm(name: str, lines: list[str], workdir: Path, kit_name: str = "sky130") -> float:
    """A resistor between nodes p and 0, its body at 0, driven with 1.0 V at tt, 27 C."""
    kit = load_kit(kit_name)
    deck = "\n".join([f"{name} DC resistance at 1.0 V, tt, 27 C",
                      "* Drives node p with 1.0 V against the other end and the body at ground; prints r_ohm.",
                      *spice.model_lines(kit, "tt"), *lines, "V1 p 0 1.0", ".control", "set num_threads=1", "op",
                      "let r_ohm = -1.0/i(V1)", "print r_ohm", ".endc", ".end", ""])
    return spice.run_one(kit, spice.Run(f"{name.replace(' ', '_')}_dc", deck, ("r_ohm",)), workdir).figures["r_ohm"]


def simulated_resistance_ohm(netlist: Path, workdir: Path, kit_name: str = "sky130") -> float:
    if not netlist.is_file():
        raise OlarectError(f"{netlist} is missing: run `make netlists` first")
    return dc_resistance_ohm("rbias", [f".include {netlist}", "X1 p 0 0 rbias"], workdir, kit_name)


def test_rbias_matches_hand_calculation(tmp_path: Path, record: dict) -> None:
    sizes = record["rbias"]
    total_l_um = sizes["segment_l_um"] * sizes["segments"]
    sim_ohm = simulated_resistance_ohm(NETLIST, tmp_path)
    hand_ohm = hand_resistance_ohm(total_l_um)
    assert abs(sim_ohm / hand_ohm - 1) < 0.01, (sim_ohm, hand_ohm)
    # The design record's target: about 10 MOhm.
    assert 9.5e6 < sim_ohm < 10.5e6, sim_ohm


def test_hand_calculation_catches_half_length() -> None:
    assert hand_resistance_ohm(678.0) < 0.51 * hand_resistance_ohm(1356.0)


def test_missing_netlist_fails(tmp_path: Path) -> None:
    with pytest.raises(OlarectError, match="missing"):
        simulated_resistance_ohm(tmp_path / "absent.spice", tmp_path)


def test_garbled_netlist_fails(tmp_path: Path) -> None:
    bad = tmp_path / "rbias.spice"
    bad.write_text(".subckt rbias P N VSS\nXR N P VSS no_such_model L=1\n.ends\n")
    with pytest.raises(SimulationError):
        simulated_resistance_ohm(bad, tmp_path)


def test_sg13g2_rbias_matches_hand_calculation(tmp_path: Path) -> None:
    from olarect.design import load_record
    from olarect.multiplier import resistor_value_ohm
    sizes = load_record(ROOT / "designs" / "sg13g2.toml", "sg13g2")["rbias"]
    total_l_um = sizes["segment_l_um"] * sizes["segments"]
    sim_ohm = simulated_resistance_ohm(SG13G2_NETLIST, tmp_path, "sg13g2")
    hand_ohm = sg13g2_hand_resistance_ohm(total_l_um, sizes["r_w_um"])
    print(f"SG13G2 rbias, {total_l_um:g} um: ngspice {sim_ohm / 1e6:.4f} MOhm, closed form {hand_ohm / 1e6:.4f} MOhm")
    assert abs(sim_ohm / hand_ohm - 1) < 0.01, (sim_ohm, hand_ohm)
    assert 9.5e6 < sim_ohm < 10.5e6, sim_ohm
    # The kit data that sizes every bias resistor gives the same value
    assert resistor_value_ohm(load_kit("sg13g2"), total_l_um) == pytest.approx(hand_ohm, rel=1e-6)
    # One contact's worth of width off (0.46 um effective) would be 9 % low: the check tells them apart
    assert 1360.0 * total_l_um / 0.46 < 0.93 * hand_ohm
