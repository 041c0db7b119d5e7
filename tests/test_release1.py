"""Release 1: the four-stage bias-tracking proof on both kits, with its second opinions"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from olarect import multiplier as chain
from olarect import presets
from olarect import size as sizing
from olarect import spice, wells
from olarect.design import load_record, record_path
from olarect.errors import OlarectError
from olarect.kit import load_kit
from olarect.sweep import default_cores
from olarect.verify import TRACKING_LIMIT_V, Outcome, misses, report, verify, worst

from .conftest import ROOT, listed_miss

STAGES = 4
LOAD_OHM = 500e3
# The second opinion of the bias: the same run at twice the time steps per cycle
FINE_STEPS_PER_CYCLE = 200
FINE_AGREEMENT_V = 0.005
# The hand calculation of R averages the current over ten equal shares of the body waveform
HAND_SHARES = 10
HAND_AGREEMENT = 0.05


@dataclass
class Proof:
    kit: str
    out: Path
    result_path: Path | None = None
    sized: sizing.Sizing | None = None
    result: dict | None = None
    outcomes: dict[str, Outcome] | None = None
    error: OlarectError | None = None


@pytest.fixture(scope="module", params=("sky130", "sg13g2"))
def proof(request: pytest.FixtureRequest, tmp_path_factory: pytest.TempPathFactory) -> Proof:
    """`olarect size` and `olarect verify` of one kit, four stages into 500 kOhm, as the Makefile runs them."""
    kit = request.param
    out = tmp_path_factory.mktemp(f"release1_{kit}")
    found = Proof(kit, out)
    try:
        found.sized = sizing.size(kit, STAGES, LOAD_OHM, ROOT / "tests" / "cases" / f"sweep_{kit}.toml", out,
                                   default_cores(), ROOT / "designs" / f"{kit}.toml")
        found.result_path = out / "size.toml"
        sizing.write_result(found.sized, load_kit(kit), found.result_path, "test_release1", "test")
        found.result, found.outcomes = verify(kit, found.result_path, out, default_cores(),
                                              record_file=ROOT / "designs" / f"{kit}.toml")
    except OlarectError as error:
        found.error = error
    return found


def held(proof: Proof) -> Proof:
    if proof.error is not None:
        pytest.fail(f"{proof.kit}: {proof.error}")
    return proof


def test_isc_sizing(proof: Proof, request: pytest.FixtureRequest):
    listed_miss(request, f"olarect:study:isc_sizing_{proof.kit}")
    result = held(proof).result
    assert result["isc"]["held"] and result["isc"]["rounds"] <= sizing.ROUNDS
    assert result["isc"]["movement_mv"][-1] < 1e3 * sizing.CONVERGED_V
    for tcd in chain.tcds(STAGES):
        branch = result["isc"]["branch"][tcd.name]
        assert branch["vb_v"] <= branch["vb_opt_v"] + 1e-9
        assert branch["capped"] == (branch["vb_v"] < branch["vb_opt_v"])


def test_bias_tracking(proof: Proof, request: pytest.FixtureRequest):
    """Every ISC TCD's measured bias within 30 mV of the tool's target at tt."""
    listed_miss(request, f"olarect:test:bias_tracking_{proof.kit}")
    isc = held(proof).outcomes["isc"]
    assert isc.held, f"{proof.kit}: ISC verify run did not hold: VDD {isc.vdd_v:.3f} V, drift {isc.drift_pct:.3f} %"
    far = worst(isc.rows)
    assert not misses(isc.rows), (f"{proof.kit}: worst {far.tcd} {1e3 * far.difference_v:+.1f} mV, "
                                  f"limit {1e3 * TRACKING_LIMIT_V:g} mV")


def test_isc_and_own_stage_printed(proof: Proof, request: pytest.FixtureRequest, capsys: pytest.CaptureFixture[str]):
    listed_miss(request, f"olarect:study:isc_vs_own_stage_{proof.kit}")
    proof = held(proof)
    lines, _ = report(proof.kit, proof.result, proof.outcomes)
    print("\n".join(lines))
    text = capsys.readouterr().out
    for network in chain.NETWORKS:
        assert f"{proof.kit} {network}:" in text
    for tcd in chain.tcds(STAGES):
        assert sum(line.startswith(f"  {tcd.name} ") for line in text.splitlines()) == len(chain.NETWORKS)
    assert "2.2 V, quoted for comparison only" in text and "1.63 V, quoted for comparison only" in text


# The second opinions are made once, on SG13G2, the kit whose ISC chain holds a state to measure.
@pytest.mark.parametrize("proof", ["sg13g2"], indirect=True)
def test_bias_again_at_a_finer_time_step(proof: Proof):
    """Second opinion: one TCD's bias from a run with twice the time steps agrees within 5 mV."""
    proof = held(proof)
    _, fine = verify(proof.kit, proof.result_path, proof.out / "fine", default_cores(), FINE_STEPS_PER_CYCLE,
                     networks=("isc",), record_file=ROOT / "designs" / f"{proof.kit}.toml")
    coarse_row = {row.tcd: row for row in proof.outcomes["isc"].rows}["n2"]
    fine_row = {row.tcd: row for row in fine["isc"].rows}["n2"]
    assert abs(fine_row.measured_v - coarse_row.measured_v) <= FINE_AGREEMENT_V, (coarse_row, fine_row)


@pytest.mark.parametrize("proof", ["sg13g2"], indirect=True)
def test_one_resistor_by_hand(proof: Proof):
    """Second opinion: n2's R = (V_avail - VB) / I_B, with I_B from ngspice operating points of the bias
    transistor at its target VB, averaged over ten equal shares of its body voltage in the last run, in
    place of the sizing's interpolated I-V table."""
    proof = held(proof)
    kit = load_kit(proof.kit)
    record = load_record(record_path(proof.kit, ROOT), proof.kit, cells=("tcd_n", "tcd_p"))
    branch = proof.result["isc"]["branch"]["n2"]
    body = np.sort(proof.sized.networks["isc"].solution.bodies["n2"])
    shares = [float(np.median(part)) for part in np.array_split(body, HAND_SHARES)]
    cell = record["tcd_n"]
    device = spice.instance(kit, "nmos_iso", "MB", ("dg", "dg", "0", "bb"), cell["mbn_w_um"], cell["mbn_l_um"],
                            cell["mbn_nf"])
    points = []
    for index, body_v in enumerate(shares):
        points += [f"alter vbb = {-body_v:.6f}", "op", f"let ib_{index}_a = abs(i(vg))", f"print ib_{index}_a"]
    deck = "\n".join([
        "Hand check of one bias resistor: MBN at its target VB over its body voltages",
        *spice.model_lines(kit, chain.CORNER), f".temp {chain.TEMP_C}",
        f"VG dg 0 {branch['vb_v']:.6f}", "VBB bb 0 0", device,
        ".control", "set num_threads=1", *points, ".endc", ".end", ""])
    names = tuple(f"ib_{index}_a" for index in range(HAND_SHARES))
    figures = spice.run_one(kit, spice.Run("hand_r_n2", deck, names), proof.out / "hand").figures
    current = float(np.mean([figures[name] for name in names]))
    r_hand = (branch["v_avail_v"] - branch["vb_v"]) / current
    print(f"n2: V_avail {branch['v_avail_v']:.4f} V, VB {branch['vb_v']:.4f} V, body {shares[0]:.3f} to "
          f"{shares[-1]:.3f} V, mean I {current:.4g} A: R recomputed {r_hand:.4g} ohm, sized {branch['r_ohm']:.4g} ohm")
    assert branch["r_ohm"] == pytest.approx(r_hand, rel=HAND_AGREEMENT)


# The well-preset test (architecture section 2, Wells)

def release1_plan(proof: Proof) -> tuple[chain.Plan, str]:
    """The release-1 multiplier from its solved state: ISC with its sized branches where the chain holds, else
    ideal gate sources at the ISC branch targets, which `olarect size` runs when the chain falls."""
    if proof.error is None:
        return presets.plan_of_sizing(proof.sized), "ISC with its sized bias branches"
    if isinstance(proof.error, sizing.DeadChain):
        return (presets.plan_of_dead_chain(proof.error, STAGES, LOAD_OHM),
                "ideal gate sources at the ISC branch targets, since the ISC chain holds no operating state")
    pytest.fail(f"{proof.kit}: no release-1 multiplier to preset: {proof.error}")


def preset_test(proof: Proof, record: dict, label: str) -> presets.Presets:
    plan, words = release1_plan(proof)
    found = presets.run(load_kit(proof.kit), record, plan, label, proof.out / label, default_cores())
    print(f"{proof.kit}, {words}")
    print(found.words())
    return found


def test_well_presets(proof: Proof):
    """At ss -40 C, wells started 0.25 V off their solved levels either way give the solved VDD within 0.5 %
    after the run's fixed cycle count."""
    record = load_record(record_path(proof.kit, ROOT), proof.kit, cells=("tcd_n", "tcd_p"))
    found = preset_test(proof, record, "presets")
    assert found.solved.settling.settled, f"the solve at ss -40 C did not settle: {found.words()}"
    assert found.passes, found.words()


@pytest.mark.parametrize("proof", ["sky130"], indirect=True)
def test_well_presets_without_the_ties(proof: Proof, monkeypatch: pytest.MonkeyPatch):
    """What SKY130's well ties buy: the same test with the tie resistors left out of the netlist (the wells keep
    the junctions of the drawn cells, ties included). It prints its figures for doc/wells.md and gates nothing
    beyond running."""
    record = load_record(record_path(proof.kit, ROOT), proof.kit, cells=("tcd_n", "tcd_p"))
    assert "well_tie" in record
    monkeypatch.setattr(wells, "tie_lines", lambda *args: [])
    plan, _ = release1_plan(proof)
    assert not any(line.startswith("RT") or line.startswith("XRT")
                   for line in chain.run(load_kit(proof.kit), record, plan).deck.splitlines())
    found = preset_test(proof, record, "presets_untied")
    print(f"without the ties the test {'passes' if found.passes else 'fails'}")
