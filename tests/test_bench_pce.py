"""Load bench PCE against its waveforms"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from olarect import bench, spice
from olarect.kit import load_kit

from .conftest import ROOT

FREQUENCY_HZ = 13.56e6
LOAD_OHM = 180e3


def room_temperature_deck(kit_name: str) -> str:
    """The committed load deck at tt with only its 27 C block, which also writes its waveforms."""
    kit = load_kit(kit_name)
    text = bench.deck(kit, "load", bench.corners(kit_name, ROOT)["tt"], ROOT)
    head, control = text.split("\n.control\n")
    blocks = control.split("\n* ")
    room = next(block for block in blocks if block.startswith("27 C"))
    room = room.replace("meas tran vout_w1", "write waves.raw v(vdd) v(rf) i(vrf)\nmeas tran vout_w1", 1)
    return head + "\n.control\nset num_threads=1\n* " + room.split("\nset vout_room")[0] + "\n.endc\n.end\n"


def test_pce_equals_a_numpy_integration_of_the_same_run(tmp_path: Path) -> None:
    """Pin as the mean of v(RF) i(RF) and Pout as the mean of v(VDD)^2 / R over the last 100 cycles, by the
    trapezoid rule on the run's own time points: a swapped sign, a wrong window or a factor of 2 shows."""
    kit = load_kit("sg13g2")
    result = spice.run_one(kit, spice.Run("pce_second_opinion", room_temperature_deck("sg13g2"), ("pce_pct", "vout")),
                           tmp_path)
    waves = spice.read_waves(result.raw, ("time", "v(vdd)", "v(rf)", "i(vrf)"))
    cycle = 1 / FREQUENCY_HZ
    start, stop = 700 * cycle, 900 * cycle
    inside = (waves["time"] >= start * (1 - 1e-9)) & (waves["time"] <= stop * (1 + 1e-9))
    time = waves["time"][inside]
    p_in = np.trapezoid(-waves["v(rf)"][inside] * waves["i(vrf)"][inside], time) / (time[-1] - time[0])
    p_out = np.trapezoid(waves["v(vdd)"][inside] ** 2 / LOAD_OHM, time) / (time[-1] - time[0])
    vout = np.trapezoid(waves["v(vdd)"][inside], time) / (time[-1] - time[0])
    pce = 100 * p_out / p_in
    print(f"deck: pce {result.figures['pce_pct']:.3f} %, vout {result.figures['vout']:.4f} V; numpy: pce {pce:.3f} %, "
          f"vout {vout:.4f} V, Pin {p_in * 1e6:.3f} uW, Pout {p_out * 1e6:.3f} uW")
    assert p_in > 0 and p_out > 0
    assert pce == pytest.approx(result.figures["pce_pct"], rel=0.01)
    assert vout == pytest.approx(result.figures["vout"], rel=0.002)
