"""Settle rule: VDD and every well between the last two windows"""
from __future__ import annotations

import pytest

from olarect import settle, spice
from olarect import size as sizing
from olarect import verify
from olarect.errors import OlarectError
from olarect.kit import load_kit
from olarect.spice import SimulationError

LIMIT_V = settle.WELL_DRIFT_LIMIT_V


def figures(drift_pct: float = 0.01, **wells: tuple[float, float]) -> dict[str, float]:
    """A run's figures: VDD drift and each well's (early, late) window means."""
    values = {"drift_pct": drift_pct}
    for well, (early, late) in wells.items():
        values[f"{well}_early_v"], values[f"{well}_v"] = early, late
    return values


def test_well_drift_just_under_the_limit_passes_and_just_past_fails():
    under = settle.judge(figures(pwn1=(-0.2, -0.2 + 0.99 * LIMIT_V)), ["pwn1"], "under")
    past = settle.judge(figures(pwn1=(-0.2, -0.2 - 1.01 * LIMIT_V)), ["pwn1"], "past")
    print(f"under: {under.words()}; past: {past.words()}")
    assert under.settled and not past.settled


def test_vdd_drift_just_under_the_rule_passes_and_at_it_fails():
    wells = {"nwp1": (0.5, 0.5)}
    assert settle.judge(figures(0.499, **wells), ["nwp1"], "under").settled
    assert not settle.judge(figures(0.5, **wells), ["nwp1"], "at").settled


@pytest.mark.parametrize("first, second", [((0.0, 0.0005), (1.0, 1.003)), ((1.0, 1.003), (0.0, 0.0005))])
def test_the_worst_of_two_wells_decides_in_either_order(first, second):
    run = settle.judge(figures(pwn1=first, nwp1=second), ["pwn1", "nwp1"], "two wells")
    name, drift = run.worst_well
    print(f"worst well {name}, {1e3 * drift:.2f} mV")
    assert drift == pytest.approx(0.003) and not run.settled
    assert name == ("nwp1" if second[1] - second[0] > first[1] - first[0] else "pwn1")


def test_a_falling_well_counts_as_much_as_a_rising_one():
    rising = settle.judge(figures(pwn1=(0.1, 0.1025)), ["pwn1"], "rising")
    falling = settle.judge(figures(pwn1=(0.1, 0.0975)), ["pwn1"], "falling")
    assert rising.worst_well[1] == pytest.approx(falling.worst_well[1]) and not falling.settled


def test_a_missing_well_measure_fails_never_a_zero():
    with pytest.raises(OlarectError, match="pwn1"):
        settle.judge({"drift_pct": 0.01, "pwn1_v": 0.1}, ["pwn1"], "missing")
    with pytest.raises(OlarectError, match="drift_pct"):
        settle.judge({"pwn1_v": 0.1, "pwn1_early_v": 0.1}, ["pwn1"], "no drift")


def test_a_non_finite_figure_fails():
    with pytest.raises(OlarectError, match="not finite"):
        settle.judge(figures(pwn1=(0.1, float("nan"))), ["pwn1"], "nan")
    with pytest.raises(OlarectError, match="not a drift"):
        settle.judge(figures(float("inf"), pwn1=(0.1, 0.1)), ["pwn1"], "inf")


def test_a_caller_may_tighten_the_vdd_limit_but_never_loosen_it():
    settled = figures(0.2, pwn1=(0.0, 0.0))
    assert settle.judge(settled, ["pwn1"], "rule").settled
    assert not settle.judge(settled, ["pwn1"], "tight", vdd_limit_pct=0.1).settled
    with pytest.raises(OlarectError, match="outside the rule"):
        settle.judge(settled, ["pwn1"], "loose", vdd_limit_pct=0.6)


def test_the_sizing_and_verify_hold_their_runs_to_the_well_rule():
    """A run whose VDD moved 0.05 % but whose worst well moved 2.1 mV is not settled, in both readers."""
    drifts = {"pwn1": 0.0001, "nwp1": 1.05 * LIMIT_V}
    solution = sizing.Solution({0: 0.0, 2: 1.5}, {}, {}, drift_pct=0.05, well_drift_v=drifts)
    outcome = verify.Outcome("isc", 1.5, 30.0, 0.05, (), 100, drifts)
    print(f"sizing: {solution.settling.words()}")
    assert not solution.settling.settled and not outcome.settled and not outcome.held
    calm = {"pwn1": 0.0001, "nwp1": 0.95 * LIMIT_V}
    assert sizing.Solution({0: 0.0, 2: 1.5}, {}, {}, drift_pct=0.05, well_drift_v=calm).settling.settled
    assert verify.Outcome("isc", 1.5, 30.0, 0.05, (), 100, calm).held


def test_a_garbled_well_figure_fails():
    log = "vdd_v = 1.5\ndrift_pct = 0.01\npwn1_early_v = 0.1\npwn1_v = 0.1x\n"
    with pytest.raises(SimulationError, match="not a number"):
        spice.parse_figures(log, ("vdd_v", "drift_pct", "pwn1_early_v", "pwn1_v"), "garbled")
    with pytest.raises(SimulationError, match="no figure pwn1_early_v"):
        spice.parse_figures("pwn1_v = 0.1\n", ("pwn1_early_v", "pwn1_v"), "half")


def test_a_crashed_run_fails(tmp_path):
    kit = load_kit("sky130")
    deck = ("Crashing deck\n* Loads nothing that exists and prints nothing.\nX1 a 0 no_such_subcircuit\n"
            ".control\nset num_threads=1\ntran 1n 10n\nmeas tran pw_v avg v(a) from=0 to=10n\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        spice.run_one(kit, spice.Run("crash", deck, ("pw_v", "pw_early_v")), tmp_path)
