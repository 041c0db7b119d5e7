"""Bias sizing: bounds, rounds, worst picks and refused inputs"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from olarect import multiplier as chain
from olarect import size as sizing
from olarect.cli import main
from olarect.errors import OlarectError
from olarect.verify import Row, misses, worst

from .conftest import one_line_error

R_MIN, R_MAX = 3.6e3, 40e6


def test_load_words_and_parse():
    assert sizing.parse_ohm("500k") == 500e3
    assert sizing.parse_ohm("1M") == sizing.parse_ohm("1meg") == 1e6
    assert sizing.load_words(500e3) == "500k" and sizing.load_words(2e6) == "2M"
    for text in ("", "k500", "500 kilo", "-5k", "0", "1m"):
        with pytest.raises(OlarectError):
            sizing.parse_ohm(text)


def test_resistor_zero_or_less_raises():
    assert sizing.resistor_ohm("n1", 1.0, 0.999, 1e-7) == pytest.approx(1e4)
    with pytest.raises(OlarectError, match="not positive"):
        sizing.resistor_ohm("n1", 1.0, 1.0, 1e-7)
    with pytest.raises(OlarectError, match="not positive"):
        sizing.resistor_ohm("n1", 1.0, 1.001, 1e-7)
    with pytest.raises(OlarectError, match="current"):
        sizing.resistor_ohm("n1", 1.0, 0.5, 0.0)


def test_resistor_just_past_each_drawable_bound_raises():
    assert sizing.check_drawable("n1", R_MIN, R_MIN, R_MAX) == R_MIN
    assert sizing.check_drawable("n1", R_MAX, R_MIN, R_MAX) == R_MAX
    with pytest.raises(OlarectError, match="below the least drawable"):
        sizing.check_drawable("n1", R_MIN * (1 - 1e-6), R_MIN, R_MAX)
    with pytest.raises(OlarectError, match="above the largest drawable"):
        sizing.check_drawable("n1", R_MAX * (1 + 1e-6), R_MIN, R_MAX)


def diode(vb: float) -> float:
    """A bias transistor in weak inversion: 100 nA at 0.7 V, a decade per 85 mV."""
    return 1e-7 * 10 ** ((vb - 0.7) / 0.085)


def test_branch_with_headroom_gets_its_optimum():
    branch = sizing.size_branch("n2", 1.7, 0.72, diode, R_MIN, R_MAX, (0.1, 1.5))
    assert not branch.capped and branch.vb_v == 0.72
    # Hand calculation: I = 1e-7 * 10^(0.02/0.085) = 1.7196e-7 A; R = 0.98 V / I = 5.699 MOhm
    assert branch.r_ohm == pytest.approx(0.98 / (1e-7 * 10 ** (0.02 / 0.085)), rel=1e-9)
    assert branch.r_ohm == pytest.approx(5.699e6, rel=1e-3)


def test_branch_without_headroom_is_capped_at_the_least_resistor():
    branch = sizing.size_branch("p1", 0.5, 0.895, diode, R_MIN, R_MAX, (0.1, 1.5))
    assert branch.capped and branch.r_ohm == R_MIN
    assert branch.vb_v < 0.5 and branch.vb_v == pytest.approx(0.5 - diode(branch.vb_v) * R_MIN, abs=1e-6)


def test_branch_with_no_voltage_raises():
    with pytest.raises(OlarectError, match="zero or negative"):
        sizing.size_branch("p1", -0.01, 0.895, diode, R_MIN, R_MAX, (0.1, 1.5))


def solution(offset_v: float, well_v: float = 0.0) -> sizing.Solution:
    return sizing.Solution({0: 0.0, 1: 0.5 + offset_v, 2: 1.0 + offset_v}, {"pwn1": well_v}, {})


def rounds_that_move(moves_mv: list[float]):
    """A simulation whose nodes move by the given amounts, round after round."""
    positions = np.cumsum([0.0] + [move / 1e3 for move in moves_mv])

    def simulate(number, sized, previous):
        return solution(positions[number])
    return simulate


def test_converges_in_the_round_that_moves_less_than_5_mv():
    _, last, history = sizing.converge(solution(0.0), rounds_that_move([40, 12, 4.9]), lambda s: {})
    assert [item.number for item in history] == [1, 2, 3]
    assert history[-1].movement_v == pytest.approx(0.0049)


def test_a_move_of_exactly_5_mv_is_not_converged():
    _, _, history = sizing.converge(solution(0.0), rounds_that_move([5.0, 4.0]), lambda s: {})
    assert len(history) == 2


def test_a_case_that_needs_6_rounds_fails_at_5():
    with pytest.raises(OlarectError, match="did not converge in 5 rounds"):
        sizing.converge(solution(0.0), rounds_that_move([40, 30, 20, 10, 6, 1]), lambda s: {})
    _, _, history = sizing.converge(solution(0.0), rounds_that_move([40, 30, 20, 10, 1]), lambda s: {})
    assert len(history) == 5


def test_movement_is_the_largest_of_nodes_and_wells_in_both_orders():
    before = solution(0.0, 0.0)
    assert sizing.movement_v(before, solution(0.003, 0.008)) == pytest.approx(0.008)
    assert sizing.movement_v(before, solution(0.008, 0.003)) == pytest.approx(0.008)
    assert sizing.movement_v(solution(0.008, 0.003), before) == pytest.approx(0.008)


def rows(*differences_mv: float) -> list[Row]:
    return [Row(f"n{index}", 0.72, 0.70, False, 0.70 + mv / 1e3) for index, mv in enumerate(differences_mv, 1)]


def test_worst_picks_the_largest_error_either_way_in_both_orders():
    assert worst(rows(31.0, -10.0)).tcd == "n1"
    assert worst(rows(-10.0, 31.0)).tcd == "n2"
    assert worst(rows(20.0, -31.0)).tcd == "n2"
    assert worst(rows(-31.0, 20.0)).tcd == "n1"


def test_30_mv_limit_and_just_past_it():
    assert misses(rows(29.9, -29.9)) == []
    assert [row.tcd for row in misses(rows(30.1, -10.0))] == ["n1"]
    assert [row.tcd for row in misses(rows(-10.0, -30.1))] == ["n2"]


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(OlarectError):
        worst([])
    with pytest.raises(OlarectError, match="not finite"):
        worst([Row("n1", 0.72, 0.70, False, math.nan)])


def test_iv_table_refuses_points_outside_and_a_falling_curve():
    vb = np.array([0.1, 0.2, 0.3])
    body = np.array([0.0, 0.5])
    current = np.array([[1e-9, 0.5e-9], [1e-8, 0.5e-8], [1e-7, 0.5e-7]])
    table = sizing.IvTable("n", vb, body, current)
    assert table.current(0.2, np.array([0.0])) == pytest.approx(1e-8)
    # Log interpolation: halfway in VB is the geometric mean
    assert table.current(0.25, np.array([0.0])) == pytest.approx(math.sqrt(1e-8 * 1e-7))
    # Time mean over the body samples
    assert table.current(0.2, np.array([0.0, 0.5])) == pytest.approx(0.75e-8)
    with pytest.raises(OlarectError, match="outside the I-V table"):
        table.current(0.31, np.array([0.0]))
    with pytest.raises(OlarectError, match="body voltage"):
        table.current(0.2, np.array([0.51]))
    with pytest.raises(OlarectError, match="does not rise"):
        sizing.IvTable("n", vb, body, current[::-1])


def test_output_path_macro_goes_to_the_record(tmp_path: Path):
    assert sizing.output_path("sky130", 5, 180e3, tmp_path) == tmp_path / "designs" / "sky130.toml"
    assert sizing.output_path("sky130", 4, 500e3, tmp_path) == \
        tmp_path / "build" / "olarect" / "sky130" / "size-4x500k.toml"


def fake_sizing(kit_name: str) -> sizing.Sizing:
    branch = sizing.Sized("n1", 1.0, 0.72, 0.70, False, 2e6, 1.5e-7)
    capped = sizing.Sized("p1", 0.4, 0.895, 0.39, True, R_MIN, 1e-11)
    state = sizing.Solution({0: 0.0, 1: 0.4, 2: 1.0}, {"pwn1": -0.1, "nwp1": 1.0},
                            {"gn1": 0.7, "gp1": 0.0}, pce_pct=30.0, drift_pct=0.01)
    network = sizing.Network("isc", True, {"n1": branch, "p1": capped}, state, state,
                             [sizing.Round(1, 1.0, 0.002)])
    devices = {f"{cell}.{key}": 1.0 for cell, keys in sizing.DEVICE_KEYS.items() for key in keys}
    return sizing.Sizing(kit_name, 1, 500e3, {"n": 0.72, "p": 0.895}, "a sweep", (R_MIN, R_MAX), devices, state,
                         {"isc": network, "own_stage": network})


def test_result_round_trip_and_macro_keeps_the_record(kit, workdir: Path):
    path = workdir / "build" / "size.toml"
    sizing.write_result(fake_sizing("sky130"), kit, path, "olarect size --kit sky130 --stages 1 --load 500k", "abc")
    result = sizing.read_result(path, "sky130")
    assert result["isc"]["branch"]["p1"]["capped"] is True
    assert result["isc"]["branch"]["n1"]["r_ohm"] == pytest.approx(2e6)
    assert path.read_text().startswith("# Generated by `olarect size --kit sky130")
    record = workdir / "designs" / "sky130.toml"
    before = record.read_text()
    for _ in range(2):
        sizing.write_result(fake_sizing("sky130"), kit, record, "olarect size --kit sky130 --stages 5 --load 180k",
                            "abc")
    text = record.read_text()
    assert text.startswith(before.rstrip("\n")) and text.count(sizing.GENERATED_MARK) == 1
    assert sizing.read_result(record, "sky130")["kit"] == "sky130"


def test_result_missing_garbled_or_incomplete_is_refused(kit, tmp_path: Path):
    with pytest.raises(OlarectError, match="missing"):
        sizing.read_result(tmp_path / "none.toml", "sky130")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[size\nkit = ")
    with pytest.raises(OlarectError, match="garbled"):
        sizing.read_result(garbled, "sky130")
    path = tmp_path / "size.toml"
    sizing.write_result(fake_sizing("sky130"), kit, path, "olarect size", "abc")
    text = path.read_text()
    path.write_text(text.replace("[size.own_stage.branch.p1]", "[size.own_stage.branch.x1]"))
    with pytest.raises(OlarectError, match="garbled"):
        sizing.read_result(path, "sky130")
    path.write_text(text.replace("r_ohm = 2e+06", 'r_ohm = "many"', 1))
    with pytest.raises(OlarectError, match="garbled"):
        sizing.read_result(path, "sky130")
    path.write_text(text)
    with pytest.raises(OlarectError, match="not sg13g2"):
        sizing.read_result(path, "sg13g2")


def test_sweep_summary_missing_garbled_or_for_other_devices(root: Path, record, tmp_path: Path):
    with pytest.raises(OlarectError, match="missing"):
        sizing.read_sweep(tmp_path / "none.toml", "sky130")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('kit = "sky130"\n[n]\nvb_opt_v = "high"\n')
    with pytest.raises(OlarectError, match="garbled"):
        sizing.read_sweep(garbled, "sky130")
    summary = root / "tests" / "cases" / "sweep_sky130.toml"
    optimum, source = sizing.read_sweep(summary, "sky130")
    assert source.startswith("Generated by `olarect sweep")
    sizing.check_sweep_sizes(summary, record)
    other = tmp_path / "other.toml"
    other.write_text(summary.read_text().replace("nf = 2", "nf = 4"))
    with pytest.raises(OlarectError, match="run `olarect sweep` again"):
        sizing.check_sweep_sizes(other, record)


@pytest.mark.parametrize("command", ["size", "verify"])
def test_unknown_kit_is_refused(command: str, capsys):
    assert main([command, "--kit", "nokit", "--stages", "4", "--load", "500k"]) == 2
    one_line_error(capsys, "nokit")


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_size_refuses_a_missing_or_garbled_record(workdir: Path, damage: str, capsys):
    record = workdir / "designs" / "sky130.toml"
    if damage == "missing":
        record.unlink()
    else:
        record.write_text(record.read_text().replace("mn_w_um = 8.0", "mn_w_um = = 8"))
    sweep = Path(__file__).parent / "cases" / "sweep_sky130.toml"
    assert main(["size", "--kit", "sky130", "--stages", "4", "--load", "500k", "--sweep", str(sweep)]) == 2
    one_line_error(capsys, "design record", damage)


def test_verify_refuses_a_missing_result(workdir: Path, capsys):
    assert main(["verify", "--kit", "sky130", "--stages", "4", "--load", "500k"]) == 2
    one_line_error(capsys, "missing", "olarect size")


def test_one_stage_chain_names():
    assert [tcd.name for tcd in chain.tcds(2)] == ["n1", "p1", "n2", "p2"]
    assert chain.node(0, 4) == "0" and chain.node(8, 4) == "vdd" and chain.node(3, 4) == "v3"
    n4 = chain.tcds(4)[6]
    volts = {index: 0.25 * index for index in range(9)}
    assert chain.v_avail("isc", n4, 4, volts) == pytest.approx(2.0 - 1.5)
    assert chain.v_avail("own_stage", n4, 4, volts) == pytest.approx(2.0 - 1.5)
    p1 = chain.tcds(4)[1]
    assert chain.v_avail("isc", p1, 4, volts) == pytest.approx(0.5)
    n2 = chain.tcds(4)[2]
    assert chain.v_avail("isc", n2, 4, volts) == pytest.approx(2.0 - 0.5)
    assert chain.v_avail("own_stage", n2, 4, volts) == pytest.approx(1.0 - 0.5)


def test_relaxed_resistor_is_the_log_midpoint_in_both_orders():
    low = sizing.Sized("p1", 0.55, 0.533, 0.533, False, 1e4, 1e-7)
    high = sizing.Sized("p1", 0.55, 0.533, 0.533, False, 1e6, 1e-7)
    assert sizing.relaxed({"p1": low}, {"p1": high})["p1"].r_ohm == pytest.approx(1e5)
    assert sizing.relaxed({"p1": high}, {"p1": low})["p1"].r_ohm == pytest.approx(1e5)
    # The flag and target are the new sizing's; a branch not run before takes its sized value
    capped = sizing.Sized("p1", 0.52, 0.533, 0.519, True, R_MIN, 1e-9)
    assert sizing.relaxed({"p1": high}, {"p1": capped})["p1"].capped
    assert sizing.relaxed({}, {"p1": high})["p1"].r_ohm == 1e6


def headroom(r_ohm: float) -> float:
    """A chain-end branch whose headroom falls 30 mV per decade of its own resistor, 0.535 V at 20 kOhm."""
    return 0.535 - 0.03 * math.log10(r_ohm / 2e4)


def sized_at(r_ohm: float, current_opt_a: float = 1e-7) -> sizing.Sized:
    return sizing.Sized("p1", headroom(r_ohm), 0.533, 0.533, False, 1.0, current_opt_a, current_opt_a)


def test_secant_step_finds_where_headroom_meets_the_drop_from_either_side():
    # Hand calculation: at 20 kOhm the headroom is 0.535 V = 0.533 V + 100 nA x 20 kOhm
    assert sizing.secant_ohm(1e4, headroom(1e4), 1e5, sized_at(1e5), R_MIN, R_MAX) == pytest.approx(2e4, rel=1e-6)
    assert sizing.secant_ohm(1e5, headroom(1e5), 1e4, sized_at(1e4), R_MIN, R_MAX) == pytest.approx(2e4, rel=1e-6)


def test_secant_step_without_slope_is_the_plain_sizing():
    branch = sizing.Sized("n2", 1.6, 0.72, 0.72, False, 1.0, 1e-7, 1e-7)
    assert sizing.secant_ohm(5e6, 1.6, 5e6, branch, R_MIN, R_MAX) == pytest.approx((1.6 - 0.72) / 1e-7)


def test_secant_step_stays_inside_its_trust_region_and_the_drawable_range():
    # No headroom at all: down to a quarter of the smaller value tried, never below the least resistor
    short = sizing.Sized("p1", 0.40, 0.533, 0.40, True, 1.0, 1e-9, 1e-7)
    assert sizing.secant_ohm(1e5, 0.40, 2e5, short, R_MIN, R_MAX) == pytest.approx(2.5e4)
    assert sizing.secant_ohm(1e4, 0.40, 2e4, short, R_MIN, R_MAX) == pytest.approx(R_MIN)
    assert sizing.secant_ohm(R_MIN, 0.40, R_MIN, short, R_MIN, R_MAX) == pytest.approx(R_MIN)
    # Headroom to spare: up to four times the larger value tried, never above the largest
    wide = sizing.Sized("n1", 2.0, 0.72, 0.72, False, 1.0, 1e-12, 1e-12)
    assert sizing.secant_ohm(1e6, 2.0, 2e6, wide, R_MIN, R_MAX) == pytest.approx(8e6)
    assert sizing.secant_ohm(20e6, 2.0, 30e6, wide, R_MIN, R_MAX) == pytest.approx(R_MAX)


def test_secant_step_refuses_a_current_of_zero():
    with pytest.raises(OlarectError, match="not positive"):
        sizing.secant_ohm(1e4, 0.54, 1e5, sized_at(1e5, 0.0), R_MIN, R_MAX)


def test_next_resistors_plain_for_a_branch_with_headroom_to_spare():
    roomy = sizing.Sized("n2", 1.6, 0.72, 0.72, False, 8.8e6, 1e-7, 1e-7)
    used = {"n2": replace_r(roomy, 2e6)}
    assert sizing.next_resistors([(used, {"n2": roomy})], R_MIN, R_MAX)["n2"].r_ohm == 8.8e6
    assert sizing.next_resistors([(used, {"n2": roomy})] * 2, R_MIN, R_MAX)["n2"].r_ohm == 8.8e6


def test_next_resistors_first_halfway_then_secant():
    first = ({"p1": replace_r(sized_at(1e4), 1e4)}, {"p1": replace_r(sized_at(1e4), 1e6)})
    assert sizing.next_resistors([first], R_MIN, R_MAX)["p1"].r_ohm == pytest.approx(1e5)
    second = ({"p1": replace_r(sized_at(1e5), 1e5)}, {"p1": sized_at(1e5)})
    assert sizing.next_resistors([first, second], R_MIN, R_MAX)["p1"].r_ohm == pytest.approx(2e4, rel=1e-6)


def replace_r(branch: sizing.Sized, r_ohm: float) -> sizing.Sized:
    from dataclasses import replace
    return replace(branch, r_ohm=r_ohm)


def test_result_holds_the_record_sizes_it_was_made_for(kit, record, tmp_path: Path):
    from olarect.verify import check_devices
    made = fake_sizing("sky130")
    made = sizing.Sizing(made.kit, made.stages, made.load_ohm, made.vb_opt_v, made.sweep_source, made.drawable_ohm,
                         sizing.device_sizes({**record, "stage": {"cf_w_um": 70.0, "cf_l_um": 70.0,
                                                                  "cs_w_um": 70.0, "cs_l_um": 70.0}}),
                         made.ideal, made.networks)
    path = tmp_path / "size.toml"
    sizing.write_result(made, kit, path, "olarect size", "abc")
    result = sizing.read_result(path, "sky130")
    assert result["devices"]["tcd_n.mn_w_um"] == record["tcd_n"]["mn_w_um"]
    with_stage = {**record, "stage": {"cf_w_um": 70.0, "cf_l_um": 70.0, "cs_w_um": 70.0, "cs_l_um": 70.0}}
    check_devices(result, with_stage, path)
    wider = {**with_stage, "tcd_n": {**record["tcd_n"], "mn_w_um": 16.0}}
    with pytest.raises(OlarectError, match="tcd_n.mn_w_um"):
        check_devices(result, wider, path)


def test_vb_opt_given_by_hand_is_checked():
    assert sizing.parse_vb_opt("0.648,0.821") == {"n": 0.648, "p": 0.821}
    for text in ("0.648", "0.6,0.7,0.8", "a,b", "0.05,0.8", "0.6,1.6"):
        with pytest.raises(OlarectError, match="--vb-opt"):
            sizing.parse_vb_opt(text)


def test_secant_only_for_a_branch_within_100_mv_of_its_optimum():
    assert sizing.near_its_limit(sizing.Sized("p1", 0.533 + 0.0999, 0.533, 0.533, False, 1e5, 1e-7, 1e-7))
    assert not sizing.near_its_limit(sizing.Sized("p1", 0.533 + 0.1001, 0.533, 0.533, False, 1e6, 1e-7, 1e-7))
    assert sizing.near_its_limit(sizing.Sized("p1", 2.0, 0.895, 0.5, True, R_MIN, 1e-9, 1e-7))


def test_verify_refuses_a_result_for_another_chain_before_any_run(kit, workdir: Path, capsys):
    path = workdir / "size-1x500k.toml"
    sizing.write_result(fake_sizing("sky130"), kit, path, "olarect size", "abc")
    assert main(["verify", "--kit", "sky130", "--stages", "4", "--load", "500k", "--result", str(path),
                 "--out", str(workdir / "build")]) == 2
    one_line_error(capsys, "is for 1 stages into 500k, not 4 into 500k")
    assert not (workdir / "build").exists()
