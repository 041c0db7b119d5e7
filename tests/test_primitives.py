"""Each SKY130 primitive refuses to draw when a rule value it relies on is missing from the kit file."""
from __future__ import annotations

from typing import Callable

import pytest

from olarect.errors import OlarectError
from olarect.layout import sky130
from olarect.layout.draw import Box, Drawing

from .conftest import kit_without

# (primitive, a rule value it reads); each call draws one small instance at the origin.
CASES: list[tuple[str, Callable[[Drawing], object], str]] = [
    ("nmos", lambda d: sky130.mos(d, "n", 4.0, 0.5, 2, 0.0, 0.0), "mv_gate_l"),
    ("nmos", lambda d: sky130.mos(d, "n", 4.0, 0.5, 2, 0.0, 0.0), "hvntm_over_ndiff"),
    ("pmos", lambda d: sky130.mos(d, "p", 0.42, 0.5, 1, 0.0, 0.0), "polylicon_pdiff_space"),
    ("tap", lambda d: sky130.tap(d, "p", 0.0, 0.0, 0.6, 1.0), "diff_over_licon"),
    ("tap_row", lambda d: sky130.tap_row(d, "n", 0.0, 0.0, 5.0, 0.6), "li_over_licon_end"),
    ("via1", lambda d: sky130.via1(d, 0.0, 0.0), "m1_over_via1_end"),
    ("via2", lambda d: sky130.via2(d, 0.0, 0.0), "m3_over_via2"),
    ("via3", lambda d: sky130.via3(d, 0.0, 0.0), "m4_over_via3"),
    ("isolation", lambda d: sky130.isolation(d, Box(0.0, 0.0, 6.0, 6.0)), "nwell_over_dnwell_in"),
    ("mim", lambda d: sky130.mim(d, 5.0, 5.0, 0.0, 0.0), "capm_over_via3"),
    ("nwell_over", lambda d: sky130.nwell_over(d, Box(0.0, 0.0, 2.0, 2.0)), "nwell_over_mvpdiff"),
    ("poly_resistor", lambda d: sky130.poly_resistor(d, 0.35, 5.0, 2, 0.0, 0.0), "res_poly_space"),
    ("poly_resistor", lambda d: sky130.poly_resistor(d, 0.35, 5.0, 2, 0.0, 0.0), "urpm_over_res"),
]


@pytest.mark.parametrize("name, draw, rule", CASES, ids=[f"{c[0]}-{c[2]}" for c in CASES])
def test_missing_rule_stops_the_primitive(kit, name: str, draw: Callable[[Drawing], object], rule: str) -> None:
    draw(Drawing(kit, name))
    with pytest.raises(OlarectError, match=f"rule value '{rule}'"):
        draw(Drawing(kit_without(kit, rule), name))


def test_rule_without_kit_rule_name(kit) -> None:
    from olarect.kit import Kit
    data = dict(kit.data)
    data["rules"] = dict(kit.data["rules"]) | {"mv_gate_l": {"um": 0.5, "rule": ""}}
    with pytest.raises(OlarectError, match="names no kit rule"):
        sky130.mos(Drawing(Kit(kit.name, data), "nmos"), "n", 4.0, 0.5, 2, 0.0, 0.0)


@pytest.mark.parametrize("w_um, l_um, nf, words", [(4.0, 0.495, 1, "least length"), (0.57, 0.5, 2, "diffusion width")])
def test_device_below_least_size(kit, w_um: float, l_um: float, nf: int, words: str) -> None:
    """Just past each least size (0.5 um gate, 0.29 um finger) the primitive refuses."""
    with pytest.raises(OlarectError, match=words):
        sky130.mos(Drawing(kit, "m"), "n", w_um, l_um, nf, 0.0, 0.0)
    sky130.mos(Drawing(kit, "m"), "n", 0.58, 0.5, 2, 0.0, 0.0)
