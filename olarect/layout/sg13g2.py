"""SG13G2 layout primitives"""
from __future__ import annotations

import math

from ..errors import OlarectError
from .draw import Box, Drawing, Isolation, Mim, Mos, Resistor, Tap, contacts_in, snap_up

# Layers the cell assembly wires and labels on
METAL1 = "metal1"
METAL2 = "metal2"
METAL1_LABEL = "metal1_label"
METAL2_LABEL = "metal2_label"
WELL_LABEL = "activ_label"
P_IMPLANT = "psd"


def _metal1_half(d: Drawing) -> float:
    """Half width of a Metal1 strip that takes a Via1 with its side enclosure."""
    return snap_up(d.kit.rule("via1_w") / 2 + d.kit.rule("m1_over_via1"))


def _with_area(box: Box, area_um2: float, grow_left: bool = False) -> Box:
    """The box lengthened along its longer side (or to the left) until it holds the least area."""
    if box.w * box.h >= area_um2 - 1e-9:
        return box
    if grow_left:
        return Box(box.x2 - snap_up(area_um2 / box.h), box.y1, box.x2, box.y2)
    if box.h >= box.w:
        extra = snap_up((area_um2 / box.w - box.h) / 2)
        return box.grown(0.0, extra)
    extra = snap_up((area_um2 / box.h - box.w) / 2)
    return box.grown(extra, 0.0)


def contact_column(d: Drawing, x: float, y1: float, y2: float) -> Box:
    """Cont column on Activ from y1 to y2 centred at x with Metal1 over it; returns the Metal1 box."""
    k = d.kit
    cw, cs = k.rule("cont_w"), k.rule("cont_space")
    ys = contacts_in(y1, y2, cw, cs)
    for y in ys:
        d.rect("cont", Box(x - cw / 2, y, x + cw / 2, y + cw))
    half = _metal1_half(d)
    end = k.rule("m1_over_cont_end")
    metal = _with_area(Box(x - half, ys[0] - end, x + half, ys[-1] + cw + end), k.rule("m1_area"))
    return d.rect("metal1", metal)


def mos(d: Drawing, kind: str, w_um: float, l_um: float, nf: int, x0: float, y0: float) -> Mos:
    """A thick-oxide MOS (sg13_hv_nmos or sg13_hv_pmos) with nf vertical gates and Activ from (x0, y0).

    The gates are joined by a GatPoly bar above the Activ with one Cont on each gate and a Metal1 pad over
    all of them.
    """
    k = d.kit
    least_l, rule = k.rule_entry("hv_nmos_gate_l" if kind == "n" else "hv_pmos_gate_l")
    if l_um < least_l - 1e-9:
        raise OlarectError(f"gate length {l_um} um is below the thick-oxide least length ({rule} {least_l} um)")
    wf = round(w_um / nf, 6)
    cw = k.rule("cont_w")
    inset = k.rule("activ_over_cont")
    least_w = max(k.rule("activ_w"), cw + 2 * inset)
    if wf < least_w - 1e-9:
        raise OlarectError(f"finger width {wf} um is below the contacted Activ width {least_w:.2f} um")
    enc = k.rule("gatpoly_over_cont")
    if l_um < cw + 2 * enc - 1e-9:
        raise OlarectError(f"gate length {l_um} um leaves no room for a gate contact")

    # Size the source/drain strips 5 nm over Cnt.f on both sides of a Cont
    gap = snap_up(k.rule("cont_gate_space") + 0.005)
    strip = max(snap_up(2 * gap + cw), snap_up(k.rule("activ_past_gate")), snap_up(inset + cw + gap))
    width = (nf + 1) * strip + nf * l_um
    diff = d.rect("activ", Box(x0, y0, x0 + width, y0 + wf))

    # Contact every strip
    columns: list[Box] = []
    gates_x: list[float] = []
    for i in range(nf + 1):
        sx = x0 + i * (strip + l_um)
        columns.append(contact_column(d, sx + strip / 2, y0 + inset, y0 + wf - inset))
        if i < nf:
            gates_x.append(sx + strip)

    # Place the gate contacts above the Activ (Cnt.e) and their pad clear of the strip columns
    end = k.rule("m1_over_cont_end")
    top_m1 = max(column.y2 for column in columns)
    cont_y = snap_up(max(y0 + wf + k.rule("polycont_activ_space") + 0.005,
                         y0 + wf + k.rule("gatpoly_activ_space") + enc + 0.005,
                         top_m1 + k.rule("m1_space") + end))
    bar = d.rect("gatpoly", Box(gates_x[0], cont_y - enc, gates_x[-1] + l_um, cont_y + cw + enc))
    for gx in gates_x:
        d.rect("gatpoly", Box(gx, y0 - k.rule("gatpoly_endcap"), gx + l_um, bar.y2))
        cx = gx + l_um / 2
        d.rect("cont", Box(cx - cw / 2, cont_y, cx + cw / 2, cont_y + cw))
    first, last = gates_x[0] + l_um / 2, gates_x[-1] + l_um / 2
    pad = Box(first - cw / 2 - end, cont_y - end, last + cw / 2 + end, cont_y + cw + end)
    gate = d.rect("metal1", _with_area(pad, k.rule("m1_area"), grow_left=True))

    # Cover the device with its implant and the thick gate oxide
    if kind == "p":
        d.rect("psd", diff.grown(max(k.rule("psd_over_hv_pgate"), k.rule("psd_over_pactiv_in_nwell"))))
    d.rect("thickgateox", diff.grown(max(k.rule("tgo_over_activ"), k.rule("tgo_over_gate"))))
    outline = diff.union(bar).union(gate)
    return Mos(columns, gate, diff, outline)


def _tap_implant(d: Drawing, kind: str, diff: Box) -> None:
    """pSD over a p-tap; an n-tap is N+ wherever pSD is absent."""
    if kind == "p":
        d.rect("psd", diff.grown(d.kit.rule("psd_over_pactiv")))


def tap(d: Drawing, kind: str, x0: float, y0: float, w_um: float, h_um: float) -> Tap:
    """A contacted tap strip (kind 'p' for a p-well or the substrate, 'n' for an n-well), one Cont column wide."""
    k = d.kit
    inset = k.rule("activ_over_cont")
    least = k.rule("cont_w") + 2 * inset
    if w_um < least - 1e-9:
        raise OlarectError(f"tap of {w_um} um is below the contacted Activ width {least:.2f} um")
    diff = d.rect("activ", Box(x0, y0, x0 + w_um, y0 + h_um))
    column = contact_column(d, diff.cx, y0 + inset, y0 + h_um - inset)
    _tap_implant(d, kind, diff)
    return Tap(column, diff, diff)


def tap_row(d: Drawing, kind: str, x0: float, y0: float, w_um: float, h_um: float) -> Tap:
    """A horizontal tap strip with a row of Cont along it and a Metal1 strip over them."""
    k = d.kit
    diff = d.rect("activ", Box(x0, y0, x0 + w_um, y0 + h_um))
    cw, cs = k.rule("cont_w"), k.rule("cont_space")
    inset = k.rule("activ_over_cont")
    if h_um < cw + 2 * inset - 1e-9:
        raise OlarectError(f"tap row of {h_um} um is below the contacted Activ width {cw + 2 * inset:.2f} um")
    yc = diff.cy
    xs = contacts_in(x0 + inset, x0 + w_um - inset, cw, cs)
    for x in xs:
        d.rect("cont", Box(x, yc - cw / 2, x + cw, yc + cw / 2))
    end = k.rule("m1_over_cont_end")
    half = _metal1_half(d)
    metal = d.rect("metal1", Box(xs[0] - end, yc - half, xs[-1] + cw + end, yc + half))
    _tap_implant(d, kind, diff)
    return Tap(metal, diff, diff)


# Layer, least width and least area of each metal named in the rule keys (TopMetal1 has no least area)
METALS = {
    "m1": ("metal1", "m1_w", "m1_area"),
    "m2": ("metal2", "m2_w", "m2_area"),
    "m3": ("metal3", "m3_w", "m3_area"),
    "m4": ("metal4", "m4_w", "m4_area"),
    "m5": ("metal5", "m5_w", "m5_area"),
    "tm1": ("topmetal1", "tm1_w", None),
}


def _pad(d: Drawing, metal: str, x: float, y: float, half_cut: float, enclosure: float) -> Box:
    """A square pad round a cut that meets the enclosure, the metal's least width and its least area."""
    k = d.kit
    layer, width, area = METALS[metal]
    side = max(2 * (half_cut + enclosure), k.rule(width), math.sqrt(k.rule(area)) if area else 0.0)
    half = snap_up(side / 2)
    return d.rect(layer, Box(x - half, y - half, x + half, y + half))


def _via(d: Drawing, x: float, y: float, cut: str, lower: str, upper: str) -> Box:
    """A square cut centred at (x, y) with endcap enclosure on every side of both pads; returns the upper pad."""
    k = d.kit
    v = k.rule(f"{cut}_w") / 2
    d.rect(cut, Box(x - v, y - v, x + v, y + v))
    _pad(d, lower, x, y, v, k.rule(f"{lower}_over_{cut}_end"))
    return _pad(d, upper, x, y, v, k.rule(f"{upper}_over_{cut}_end"))


def via1(d: Drawing, x: float, y: float) -> Box:
    return _via(d, x, y, "via1", "m1", "m2")


def via2(d: Drawing, x: float, y: float) -> Box:
    return _via(d, x, y, "via2", "m2", "m3")


def via3(d: Drawing, x: float, y: float) -> Box:
    return _via(d, x, y, "via3", "m3", "m4")


def via4(d: Drawing, x: float, y: float) -> Box:
    return _via(d, x, y, "via4", "m4", "m5")


def topvia1(d: Drawing, x: float, y: float) -> Box:
    return _via(d, x, y, "topvia1", "m5", "tm1")


def stack_m2_m5(d: Drawing, x: float, y: float) -> Box:
    """Via2, Via3 and Via4 stacked at one point, from Metal2 up to Metal5; returns the Metal5 pad."""
    via2(d, x, y)
    via3(d, x, y)
    return via4(d, x, y)


def isolation(d: Drawing, hole: Box) -> Isolation:
    """nBuLay under a p-well hole, the NWell ring over its edge and an n-tap along the ring's bottom side."""
    k = d.kit
    # The ring lies over the nBuLay by more than nmosi.d, and is wide enough for a thick-oxide n-tap
    # with NW.e1 on both sides.
    inside = snap_up(k.rule("nbulay_ring_w") + 0.1)
    enc = k.rule("nwell_over_hv_ntap")
    tap_h = snap_up(k.rule("cont_w") + 2 * k.rule("activ_over_cont"))
    ring = max(snap_up(2 * enc + tap_h + 0.1), inside)
    nbulay = d.rect("nbulay", hole.grown(inside))
    outer = hole.grown(ring)
    d.rect("nwell", Box(outer.x1, outer.y1, outer.x2, hole.y1))
    d.rect("nwell", Box(outer.x1, hole.y2, outer.x2, outer.y2))
    d.rect("nwell", Box(outer.x1, hole.y1, hole.x1, hole.y2))
    d.rect("nwell", Box(hole.x2, hole.y1, outer.x2, hole.y2))
    row_h = snap_up((hole.y1 - outer.y1) - 2 * enc - 0.1)
    ntap = tap_row(d, "n", outer.x1 + enc + 0.05, outer.y1 + enc + 0.05, outer.w - 2 * enc - 0.1, row_h)
    return Isolation(hole, nbulay, outer, ntap)


def mim(d: Drawing, w_um: float, l_um: float, x0: float, y0: float) -> Mim:
    """cap_cmim: MIM plate w x l at (x0, y0), Metal5 bottom plate round it, Vmim array and TopMetal1 over it."""
    k = d.kit
    least = k.rule("mim_w")
    if min(w_um, l_um) < least - 1e-9:
        raise OlarectError(f"MIM of {w_um} x {l_um} um is below the least MIM width {least} um")
    plate = d.rect("mim", Box(x0, y0, x0 + w_um, y0 + l_um))
    bottom = d.rect("metal5", plate.grown(k.rule("m5_over_mim")))
    e = k.rule("mim_over_vmim")
    vw, vs = k.rule("vmim_w"), k.rule("vmim_space")
    for x in contacts_in(plate.x1 + e, plate.x2 - e, vw, vs):
        for y in contacts_in(plate.y1 + e, plate.y2 - e, vw, vs):
            d.rect("vmim", Box(x, y, x + vw, y + vw))
    # Cover the Vmim array with TopMetal1 inside the plate
    top = d.rect("topmetal1", plate.grown(-snap_up(e / 2)))
    return Mim(top, bottom, plate)


def mim_leads(d: Drawing, cap: Mim, y_top_track: float, y_bottom_track: float) -> Box:
    """Bottom plate down to its Metal2 track at the plate's left edge, the top plate out to the right and down
    to its own track. Returns the outline of the plates and leads."""
    k = d.kit
    strip = snap_up(max(k.rule("m5_w"), k.rule("via4_w") + 2 * k.rule("m5_over_via4_end"),
                        math.sqrt(k.rule("m5_area"))))

    # Drop the bottom plate on Metal5 from inside the plate's lower left corner
    xb = cap.capm.x1 + strip / 2
    d.rect("metal5", Box(cap.capm.x1, y_bottom_track - strip / 2, cap.capm.x1 + strip, cap.bottom.y1 + strip))
    stack_m2_m5(d, xb, y_bottom_track)

    # Lead the top plate out on TopMetal1, down through TopVia1 onto a Metal5 strip clear of the bottom plate
    landing = k.rule("topvia1_w") / 2 + k.rule("m5_over_topvia1_end")
    xt = snap_up(cap.bottom.x2 + k.rule("m5_wide_space") + 0.05 + max(landing, strip / 2))
    lead_half = snap_up(max(k.rule("tm1_w"), k.rule("topvia1_w") + 2 * k.rule("tm1_over_topvia1_end")) / 2)
    cy = snap_up(cap.top.cy)
    lead = d.rect("topmetal1", Box(cap.top.x2 - 2 * lead_half, cy - lead_half, xt + lead_half, cy + lead_half))
    topvia1(d, xt, cy)
    d.rect("metal5", Box(xt - strip / 2, y_top_track - strip / 2, xt + strip / 2, cy))
    stack_m2_m5(d, xt, y_top_track)
    return cap.bottom.union(lead).union(Box(xt - strip / 2, cap.bottom.y1, xt + strip / 2, cap.bottom.y2))


def nwell_over(d: Drawing, devices: Box) -> Box:
    """The NWell over thick-oxide p-type devices and n-taps."""
    k = d.kit
    return d.rect("nwell", devices.grown(snap_up(max(k.rule("nwell_over_hv_pactiv"), k.rule("nwell_over_hv_ntap")))))


def finish(d: Drawing) -> None:
    """Cell-wide layers: the thick gate oxide over everything drawn, NWell and pSD closed over small gaps."""
    k = d.kit
    d.rect("thickgateox", d.bbox().grown(max(k.rule("tgo_over_activ"), k.rule("tgo_over_gate"))))
    d.close_gaps("nwell", k.rule("nwell_space"))
    d.close_gaps("psd", k.rule("psd_space"))


def _resistor_head(d: Drawing, x: float, w_um: float, cont_y1: float) -> Box:
    """One Cont on the head of the segment at x from cont_y1, Metal1 across the head; returns the Metal1."""
    k = d.kit
    cw = k.rule("cont_w")
    cx = x + w_um / 2
    d.rect("cont", Box(cx - cw / 2, cont_y1, cx + cw / 2, cont_y1 + cw))
    end = k.rule("m1_over_cont_end")
    return d.rect("metal1", _with_area(Box(x, cont_y1 - end, x + w_um, cont_y1 + cw + end), k.rule("m1_area")))


def poly_resistor(d: Drawing, w_um: float, segment_l_um: float, segments: int, x0: float, y0: float) -> Resistor:
    """rhigh of `segments` equal segments of body length segment_l_um, joined in series by Metal1; (x0, y0) is
    the lower left of its implants.

    P is the bottom head of the leftmost segment, N the free head of the rightmost one.
    """
    k = d.kit
    least_w, rule_w = k.rule_entry("rhigh_w")
    if w_um < least_w - 1e-9:
        raise OlarectError(f"rhigh width {w_um} um is below the least width ({rule_w} {least_w} um)")
    least_l, rule_l = k.rule_entry("rhigh_l")
    if segments < 1 or segment_l_um < least_l - 1e-9:
        raise OlarectError(f"bias resistor of {segments} segments of {segment_l_um} um: "
                           f"needs at least one segment of at least {least_l} um ({rule_l})")
    cw = k.rule("cont_w")
    to_block = k.rule("rhigh_salblock_cont")
    head = snap_up(to_block + cw + k.rule("gatpoly_over_cont"))
    pitch = snap_up(w_um + max(k.rule("gatpoly_space"), k.rule("m1_space")))
    array_w = segments * w_um + (segments - 1) * (pitch - w_um)
    implant = max(k.rule("rhigh_implant_over_poly"), k.rule("extblock_over_poly"))
    px, py = x0 + implant, y0 + implant
    body_y1 = py + head
    body_y2 = body_y1 + segment_l_um

    # Draw each segment: PolyRes body between two GatPoly heads
    tops: list[Box] = []
    bottoms: list[Box] = []
    for i in range(segments):
        x = px + i * pitch
        d.rect("gatpoly", Box(x, py, x + w_um, body_y1))
        d.rect("polyres", Box(x, body_y1, x + w_um, body_y2))
        d.rect("gatpoly", Box(x, body_y2, x + w_um, body_y2 + head))
        bottoms.append(_resistor_head(d, x, w_um, body_y1 - to_block - cw))
        tops.append(_resistor_head(d, x, w_um, body_y2 + to_block))

    # Join segment i to i+1 at the top for even i, at the bottom for odd i
    for i in range(segments - 1):
        heads = tops if i % 2 == 0 else bottoms
        d.rect("metal1", heads[i].union(heads[i + 1]))
    p_m1 = bottoms[0]
    n_m1 = (bottoms if segments % 2 == 0 else tops)[-1]

    # Block salicide over the bodies, Rhi.d from every head contact
    array = Box(px, py, px + array_w, body_y2 + head)
    salblock = k.rule("salblock_over_poly")
    d.rect("salblock", Box(array.x1 - salblock, body_y1, array.x2 + salblock, body_y2))

    # Draw pSD, nSD and EXTBlock as one identical shape. Rhi.b wants pSD and nSD alike, and Magic takes
    # poly for an rhigh only under all three (its own GDS output drops EXTBlock and nSD).
    implants = array.grown(implant)
    for layer in ("psd", "nsd", "extblock"):
        d.rect(layer, implants)

    # Place the substrate p-tap above the array with its pSD EXT.c clear of the EXTBlock
    tap_h = snap_up(cw + 2 * k.rule("activ_over_cont"))
    gap = snap_up(k.rule("extblock_psd_space") + k.rule("psd_over_pactiv") + 0.01)
    tap = tap_row(d, "p", array.x1, implants.y2 + gap, array_w, tap_h)
    outline = implants.union(tap.diff.grown(k.rule("psd_over_pactiv")))
    return Resistor(p_m1, n_m1, tap.column, outline, segments * segment_l_um)
