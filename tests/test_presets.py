"""The well-preset comparison, on drawn figures (the simulated test is in tests/test_release1.py)"""
from __future__ import annotations

import pytest

from olarect import multiplier as chain
from olarect import presets
from olarect.errors import OlarectError

LIMIT = presets.AGREEMENT_PCT


def starts(low: float, high: float) -> dict[str, float]:
    return {presets.REFERENCE: 2.0, "p_low_n_high": low, "p_high_n_low": high}


def test_a_spread_just_under_the_limit_passes_and_just_past_fails() -> None:
    under = presets.compare(starts(2.0 * (1 - 0.99 * LIMIT / 100), 2.0))
    past = presets.compare(starts(2.0 * (1 - 1.01 * LIMIT / 100), 2.0))
    assert under[0] == past[0] == "p_low_n_high"
    assert presets.agrees(under[1]) and not presets.agrees(past[1])
    assert presets.agrees(LIMIT)


@pytest.mark.parametrize("low, high, worse", [(1.98, 2.004, "p_low_n_high"), (2.004, 1.98, "p_high_n_low")])
def test_the_worse_start_decides_in_either_order(low: float, high: float, worse: str) -> None:
    name, spread = presets.compare(starts(low, high))
    assert name == worse and spread == pytest.approx(1.0)
    assert not presets.agrees(spread)


def test_a_high_result_counts_as_much_as_a_low_one() -> None:
    assert presets.compare(starts(2.0, 2.02))[1] == pytest.approx(presets.compare(starts(1.98, 2.0))[1])


@pytest.mark.parametrize("vdd, words", [
    ({"p_low_n_high": 2.0, "p_high_n_low": 2.0}, "solved"),
    ({presets.REFERENCE: 2.0}, "no preset start"),
    (starts(float("nan"), 2.0), "not a positive"),
    (starts(2.0, 0.0), "not a positive"),
])
def test_missing_or_garbled_results_fail(vdd: dict[str, float], words: str) -> None:
    with pytest.raises(OlarectError, match=words):
        presets.compare(vdd)


def test_a_run_without_a_well_measure_fails() -> None:
    figures = {"vdd_v": 2.0, "pwn1_v": -0.1, "pwn1_early_v": -0.1}
    assert presets.vdd_of(figures, ["pwn1"], "run") == 2.0
    with pytest.raises(OlarectError, match="nwp1"):
        presets.vdd_of(figures, ["pwn1", "nwp1"], "run")
    with pytest.raises(OlarectError, match="VDD"):
        presets.vdd_of({"pwn1_v": -0.1, "pwn1_early_v": -0.1}, ["pwn1"], "run")


def test_the_shift_moves_p_wells_down_and_n_wells_up() -> None:
    start = chain.State({0: 0.0, 2: 1.0}, {"pwn1_v": -0.05, "nwp1_v": 1.02, "gn1_v": 0.6})
    moved = presets.shifted(start, -presets.SHIFT_V, presets.SHIFT_V)
    assert moved.others == pytest.approx({"pwn1_v": -0.30, "nwp1_v": 1.27, "gn1_v": 0.6})
    assert start.others["pwn1_v"] == -0.05 and moved.nodes == start.nodes
    with pytest.raises(OlarectError, match="no p-well or no n-well"):
        presets.shifted(chain.State({0: 0.0}, {"gn1_v": 0.6}), 0.25, -0.25)
