"""SG13G2 primitive rule checks"""
from __future__ import annotations

from pathlib import Path
from typing import Callable

import pytest

from olarect.cli import main
from olarect.errors import OlarectError
from olarect.kit import Kit, load_kit
from olarect.layout import sg13g2
from olarect.layout.draw import Box, Drawing

from .conftest import files_under, kit_without, one_line_error


@pytest.fixture(scope="module")
def sg13g2_kit() -> Kit:
    return load_kit("sg13g2")


def mim_with_leads(d: Drawing) -> None:
    cap = sg13g2.mim(d, 5.0, 5.0, 0.0, 0.0)
    sg13g2.mim_leads(d, cap, -3.0, -5.0)


# Primitive, its drawing at the origin, and one rule value it reads
CASES: list[tuple[str, Callable[[Drawing], object], str]] = [
    ("nmos", lambda d: sg13g2.mos(d, "n", 4.0, 0.5, 2, 0.0, 0.0), "hv_nmos_gate_l"),
    ("nmos", lambda d: sg13g2.mos(d, "n", 4.0, 0.5, 2, 0.0, 0.0), "cont_gate_space"),
    ("pmos", lambda d: sg13g2.mos(d, "p", 4.0, 0.5, 2, 0.0, 0.0), "hv_pmos_gate_l"),
    ("pmos", lambda d: sg13g2.mos(d, "p", 4.0, 0.5, 2, 0.0, 0.0), "psd_over_hv_pgate"),
    ("tap", lambda d: sg13g2.tap(d, "p", 0.0, 0.0, 0.6, 1.0), "psd_over_pactiv"),
    ("tap", lambda d: sg13g2.tap(d, "n", 0.0, 0.0, 0.6, 1.0), "activ_over_cont"),
    ("tap_row", lambda d: sg13g2.tap_row(d, "n", 0.0, 0.0, 5.0, 0.6), "m1_over_via1"),
    ("via1", lambda d: sg13g2.via1(d, 0.0, 0.0), "m1_over_via1_end"),
    ("via2", lambda d: sg13g2.via2(d, 0.0, 0.0), "m3_over_via2_end"),
    ("via3", lambda d: sg13g2.via3(d, 0.0, 0.0), "m4_over_via3_end"),
    ("via4", lambda d: sg13g2.via4(d, 0.0, 0.0), "m4_over_via4_end"),
    ("topvia1", lambda d: sg13g2.topvia1(d, 0.0, 0.0), "tm1_over_topvia1_end"),
    ("stack_m2_m5", lambda d: sg13g2.stack_m2_m5(d, 0.0, 0.0), "m4_area"),
    ("isolation", lambda d: sg13g2.isolation(d, Box(0.0, 0.0, 6.0, 6.0)), "nbulay_ring_w"),
    ("isolation", lambda d: sg13g2.isolation(d, Box(0.0, 0.0, 6.0, 6.0)), "nwell_over_hv_ntap"),
    ("mim", lambda d: sg13g2.mim(d, 5.0, 5.0, 0.0, 0.0), "mim_over_vmim"),
    ("mim_leads", mim_with_leads, "m5_wide_space"),
    ("nwell_over", lambda d: sg13g2.nwell_over(d, Box(0.0, 0.0, 2.0, 2.0)), "nwell_over_hv_pactiv"),
    ("poly_resistor", lambda d: sg13g2.poly_resistor(d, 0.5, 5.0, 2, 0.0, 0.0), "rhigh_salblock_cont"),
    ("poly_resistor", lambda d: sg13g2.poly_resistor(d, 0.5, 5.0, 2, 0.0, 0.0), "extblock_psd_space"),
]


@pytest.mark.parametrize("name, draw, rule", CASES, ids=[f"{c[0]}-{c[2]}" for c in CASES])
def test_missing_rule_stops_the_primitive(sg13g2_kit: Kit, name: str, draw: Callable[[Drawing], object],
                                          rule: str) -> None:
    print(f"{name} with the full kit, then without '{rule}'")
    draw(Drawing(sg13g2_kit, name))
    with pytest.raises(OlarectError, match=f"rule value '{rule}'"):
        draw(Drawing(kit_without(sg13g2_kit, rule), name))


def test_rule_without_kit_rule_name(sg13g2_kit: Kit) -> None:
    print("nmos with an empty kit rule name on hv_nmos_gate_l")
    data = dict(sg13g2_kit.data)
    data["rules"] = dict(sg13g2_kit.data["rules"]) | {"hv_nmos_gate_l": {"um": 0.45, "rule": ""}}
    with pytest.raises(OlarectError, match="names no kit rule"):
        sg13g2.mos(Drawing(Kit(sg13g2_kit.name, data), "nmos"), "n", 4.0, 0.5, 2, 0.0, 0.0)


# Least sizes from olarect/kits/sg13g2.toml. A contacted finger, tap or tap row takes Cnt.a plus Cnt.c on
# both sides (0.16 + 2 x 0.07 um), which is wider than Act.a.
LEAST = [
    pytest.param(lambda d, v: sg13g2.mos(d, "n", 4.0, v, 2, 0.0, 0.0), 0.45, "least length", id="nmos-gate-Gat.a3"),
    pytest.param(lambda d, v: sg13g2.mos(d, "p", 4.0, v, 2, 0.0, 0.0), 0.40, "least length", id="pmos-gate-Gat.a4"),
    pytest.param(lambda d, v: sg13g2.mos(d, "n", 2 * v, 0.45, 2, 0.0, 0.0), 0.30, "finger width", id="nmos-finger"),
    pytest.param(lambda d, v: sg13g2.mos(d, "p", v, 0.40, 1, 0.0, 0.0), 0.30, "finger width", id="pmos-finger"),
    pytest.param(lambda d, v: sg13g2.tap_row(d, "p", 0.0, 0.0, 5.0, v), 0.30, "contacted Activ width",
                 id="tap_row-height"),
    pytest.param(lambda d, v: sg13g2.tap(d, "p", 0.0, 0.0, v, 1.0), 0.30, "contacted Activ width",
                 id="tap-width"),
    pytest.param(lambda d, v: sg13g2.poly_resistor(d, v, 5.0, 2, 0.0, 0.0), 0.50, "least width",
                 id="rhigh-width-Rhi.a"),
    pytest.param(lambda d, v: sg13g2.poly_resistor(d, 0.5, v, 2, 0.0, 0.0), 0.50, "at least one segment",
                 id="rhigh-segment-Rhi.f"),
    pytest.param(lambda d, v: sg13g2.mim(d, v, 5.0, 0.0, 0.0), 1.14, "least MIM width", id="mim-width-MIM.a"),
]

GRID_UM = 0.005


@pytest.mark.parametrize("draw, least, words", LEAST)
def test_least_size(sg13g2_kit: Kit, request: pytest.FixtureRequest, draw: Callable[[Drawing, float], object],
                    least: float, words: str) -> None:
    name = request.node.callspec.id
    below = round(least - GRID_UM, 3)
    print(f"{name}: {below} um refused, {least} um drawn")
    with pytest.raises(OlarectError, match=words):
        draw(Drawing(sg13g2_kit, name), below)
    draw(Drawing(sg13g2_kit, name), least)


@pytest.mark.parametrize("old, new, words", [
    ("mn_l_um = 0.5", "mn_l_um = 0.4", ("least length", "Gat.a3")),
    ("mp_l_um = 0.5", "mp_l_um = 0.395", ("least length", "Gat.a4")),
    ("r_w_um = 0.5", "r_w_um = 0.495", ("least width", "Rhi.a")),
])
def test_layout_below_kit_least(workdir: Path, capsys: pytest.CaptureFixture[str], old: str, new: str,
                                words: tuple[str, ...]) -> None:
    path = workdir / "designs" / "sg13g2.toml"
    print(f"olarect layout --kit sg13g2 with {new!r}")

    # Lower one size in the record copy
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))

    # Expect one line and no GDS, not even a partial one
    assert main(["layout", "--kit", "sg13g2"]) == 2
    one_line_error(capsys, *words)
    assert files_under(workdir) == []
