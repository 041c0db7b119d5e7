"""ngspice runner"""
from __future__ import annotations

from pathlib import Path

import pytest

from olarect import spice
from olarect.errors import OlarectError
from olarect.kit import load_kit
from olarect.spice import Run, SimulationError

DIVIDER = """Resistor divider, {title}
* Drives 1.0 V into 3 kOhm over 1 kOhm; prints vmid_v.
V1 top 0 1.0
R1 top mid 3k
R2 mid 0 1k
.control
set num_threads=1
op
{measure}
.endc
.end
"""


def divider(title: str = "plain", measure: str = "let vmid_v = v(mid)\nprint vmid_v") -> str:
    return DIVIDER.format(title=title, measure=measure)


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130")


def test_divider_matches_hand_calculation(tmp_path: Path, sky130) -> None:
    print("running a resistor divider")
    result = spice.run_one(sky130, Run("divider", divider(), ("vmid_v",)), tmp_path)
    assert result.figures["vmid_v"] == pytest.approx(0.25, rel=1e-9)
    assert (tmp_path / "divider" / ".spiceinit").read_text().startswith("set ngbehavior=hsa")


def test_runs_side_by_side_keep_their_order(tmp_path: Path, sky130) -> None:
    runs = [Run(f"divider_{index}", divider(measure=f"let vmid_v = {index} * v(mid)\nprint vmid_v"), ("vmid_v",))
            for index in (3, 1, 2)]
    results = spice.run_all(sky130, runs, tmp_path, cores=2)
    assert [result.figures["vmid_v"] for result in results] == pytest.approx([0.75, 0.25, 0.5])


@pytest.mark.parametrize("measure, words", [
    ("let other = v(mid)\nprint other", "printed no figure vmid_v"),
    ("let vmid_v = v(mid)/0\nprint vmid_v", "divide"),
    ("meas dc vmid_v find v(nonode) at=0", "limited to tran"),
    ("tran 1n 10n\nmeas tran vmid_v avg v(mid) from=20n to=30n", "empty window"),
])
def test_missing_or_failed_figure_raises(tmp_path: Path, sky130, measure: str, words: str) -> None:
    with pytest.raises(SimulationError, match=words):
        spice.run_one(sky130, Run("bad", divider(measure=measure), ("vmid_v",)), tmp_path)


def test_garbled_deck_raises(tmp_path: Path, sky130) -> None:
    deck = divider().replace("R2 mid 0 1k", "X2 mid 0 no_such_device")
    with pytest.raises(SimulationError):
        spice.run_one(sky130, Run("garbled", deck, ("vmid_v",)), tmp_path)


def test_hang_raises(tmp_path: Path, sky130, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(spice, "HANG_S", 0.001)
    with pytest.raises(SimulationError, match="did not end"):
        spice.run_one(sky130, Run("slow", divider(), ("vmid_v",)), tmp_path)


def test_missing_ngspice_raises(tmp_path: Path, sky130, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(spice.NGspiceSimulator, "spice_exe", [str(tmp_path / "no_ngspice")])
    with pytest.raises(SimulationError, match="could not be started"):
        spice.run_one(sky130, Run("absent", divider(), ("vmid_v",)), tmp_path)


def test_deck_without_one_thread_is_refused(tmp_path: Path, sky130) -> None:
    with pytest.raises(OlarectError, match="num_threads=1"):
        spice.run_one(sky130, Run("threads", divider().replace("set num_threads=1\n", ""), ("vmid_v",)), tmp_path)


def test_bad_run_lists_are_refused(tmp_path: Path, sky130) -> None:
    run = Run("same", divider(), ("vmid_v",))
    with pytest.raises(OlarectError, match="share a run folder"):
        spice.run_all(sky130, [run, run], tmp_path, cores=2)
    with pytest.raises(OlarectError, match="at least 1"):
        spice.run_all(sky130, [run], tmp_path, cores=0)


@pytest.mark.parametrize("log, words", [
    ("vout_v = 1.0\n", "printed no figure pce_pct"),
    ("vout_v = 1.0\npce_pct = nan\n", "not finite"),
    ("vout_v = 1.0\npce_pct = -inf\n", "not finite"),
    ("vout_v = 1.0\npce_pct = lots\n", "not a number"),
    ("vout_v = 1.0\npce_pct = 2.0\npce_pct = 3.0\n", "more than once"),
    ("vout_v = 1.0\npce_pct = 2.0\nError: measure  pin_w  (AVG) : out of interval\n", "out of interval"),
    ("vout_v = 0.000000e+00 from=  2.0e-08 to=  1.0e-08\npce_pct = 2.0\n", "empty window"),
])
def test_garbled_log_raises(log: str, words: str) -> None:
    with pytest.raises(SimulationError, match=words):
        spice.parse_figures(log, ("vout_v", "pce_pct"), "case")


def test_log_figures_are_read() -> None:
    log = "vout_v              =  2.157150e-01 from=  2.9e-05 to=  4.4e-05\npce_pct = 3.926107e+01\n"
    assert spice.parse_figures(log, ("vout_v", "pce_pct"), "case") == {"vout_v": 0.215715, "pce_pct": 39.26107}


def test_junction_geometry_of_two_fingers(sky130) -> None:
    """W 8 um in two fingers: one shared drain, two outer sources, 0.29 um beside each gate."""
    line = spice.instance(sky130, "nmos_iso", "MN", ("a", "g", "k", "pw"), 8.0, 0.5, 2)
    assert "W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16" in line
    assert line.startswith("XMN a g k pw sky130_fd_pr__nfet_g5v0d10v5")


def test_sg13g2_instance_leaves_geometry_to_the_kit() -> None:
    line = spice.instance(load_kit("sg13g2"), "pmos", "MP", ("a", "g", "k", "nw"), 8.0, 0.5, 2)
    assert line == "XMP a g k nw sg13_hv_pmos w=8u l=0.5u ng=2 m=1"


def test_bad_instance_requests_fail(sky130) -> None:
    with pytest.raises(OlarectError, match="instance line 'resistor'"):
        spice.instance(sky130, "resistor", "R1", ("a", "b", "c", "d"), 1.0, 1.0)
    with pytest.raises(OlarectError, match="must be positive"):
        spice.instance(sky130, "pmos", "MP", ("a", "g", "k", "nw"), 0.0, 0.5)


def test_unknown_corner_is_refused(sky130) -> None:
    assert spice.model_lines(sky130, "ss")[0].endswith("sky130.lib.spice ss")
    with pytest.raises(OlarectError, match="no corner 'tt_hot'"):
        spice.model_lines(sky130, "tt_hot")


def test_sg13g2_models_and_compact_models() -> None:
    kit = load_kit("sg13g2")
    assert spice.model_lines(kit, "ff")[0].endswith("cornerMOShv.lib mos_ff")
    assert any(line.endswith("psp103.osdi'") for line in spice.init_lines(kit))


def test_unknown_kit_is_refused() -> None:
    with pytest.raises(OlarectError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_garbled_waveforms_fail(tmp_path: Path) -> None:
    raw = tmp_path / "waves.raw"
    raw.write_bytes(b"Title: not a raw file\n\x00\x01")
    with pytest.raises(SimulationError, match="could not be read"):
        spice.read_waves(raw, ("time", "v(out)"))
    with pytest.raises(SimulationError, match="could not be read"):
        spice.read_waves(tmp_path / "absent.raw", ("time",))


def test_a_stopped_transient_is_named_before_the_errors_it_causes() -> None:
    log = ('doAnalyses: TRAN:  Timestep too small; time = 3.9284e-06, timestep = 9.21829e-22: trouble with node "gp1"\n'
           "tran simulation(s) aborted\nError: argument out of range for divide\nvdd_v = 0.000000e+00\n")
    with pytest.raises(spice.SimulationError, match='Timestep too small.*trouble with node "gp1"'):
        spice.parse_figures(log, ("vdd_v",), "case")


@pytest.mark.parametrize("res, swapped", [("low", "res_low__cap_low"), ("high", "res_high__cap_high")])
def test_sky130_passive_corners_swap_the_parameter_files(sky130, res: str, swapped: str) -> None:
    """The slow transistors with both passive extremes: the section written out with the res and cap files
    of that extreme, and none of the typical ones left."""
    lines = spice.model_lines(sky130, "ss", res, res)
    print("\n".join(line for line in lines if "res" in line or "cap" in line or "fet_ss" in line))
    text = "\n".join(lines)
    assert f"parameters_res_{res}.spice" in text and f"parameters_cap_{res}.spice" in text
    assert f"rescap/{swapped}.spice" in text and "parameters_fet_ss.spice" in text
    assert "_nom" not in text and "res_typical" not in text
    assert all(not line.startswith(".include continuous") for line in lines), "every include must be whole"


def test_sg13g2_passive_corners_pick_their_sections() -> None:
    kit = load_kit("sg13g2")
    lines = spice.model_lines(kit, "ss", "wcs", "bcs")
    assert lines[1].endswith("cornerRES.lib res_wcs") and lines[2].endswith("cornerCAP.lib cap_bcs")


@pytest.mark.parametrize("kit_name, res, cap", [("sky130", "wcs", "wcs"), ("sg13g2", "low", "low"), ("sg13g2", "typ", "xx")])
def test_a_passive_corner_of_another_kit_is_refused(kit_name: str, res: str, cap: str) -> None:
    with pytest.raises(OlarectError, match="has no (res|cap) corner"):
        spice.model_lines(load_kit(kit_name), "tt", res, cap)


def test_a_section_without_the_file_to_swap_fails(sky130, tmp_path) -> None:
    library = tmp_path / "lib.spice"
    library.write_text(".lib ss\n.include continuous/parameters_fet_ss.spice\n.endl ss\n")
    with pytest.raises(OlarectError, match="no include of parameters_res_nom"):
        spice._expanded(library, "ss", {"parameters_res_nom": "parameters_res_low"})
    with pytest.raises(OlarectError, match="has no section tt"):
        spice._expanded(library, "tt", {})
