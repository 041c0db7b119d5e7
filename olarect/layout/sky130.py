"""SKY130 primitives drawn with klayout.db: 5 V MOS, taps, the isolation wells, vias, MIM capacitor.

No kit PCell is used. Each dimension comes from a rule value in olarect/kits/sky130.toml (which names the
kit's rule); where a primitive adds margin beyond a rule, the comment says why.
"""
from __future__ import annotations

from ..errors import OlarectError
from .draw import Box, Drawing, Isolation, Mim, Mos, Resistor, Tap, contacts_in, snap_up

# Layers the cell assembly wires and labels on
METAL1 = "m1"
METAL2 = "m2"
METAL1_LABEL = "m1_label"
METAL2_LABEL = "m2_label"
WELL_LABEL = "li_label"
P_IMPLANT = "psdm"


def contact_column(d: Drawing, x: float, y1: float, y2: float) -> Box:
    """licon column on diff or tap from y1 to y2 centred at x, li over it, mcon over li, met1 over mcon;
    returns the met1 box."""
    k = d.kit
    lw, ls = k.rule("licon_w"), k.rule("licon_space")
    x1 = x - lw / 2
    for y in contacts_in(y1, y2, lw, ls):
        d.rect("licon", Box(x1, y, x1 + lw, y + lw))
    li_end = k.rule("li_over_licon_end")
    top_licon = contacts_in(y1, y2, lw, ls)[-1] + lw
    bottom_licon = contacts_in(y1, y2, lw, ls)[0]
    li = d.rect("li", Box(x1, bottom_licon - li_end, x1 + lw, top_licon + li_end))
    mw, ms = k.rule("mcon_w"), k.rule("mcon_space")
    mcons = contacts_in(li.y1, li.y2, mw, ms)
    for y in mcons:
        d.rect("mcon", Box(x - mw / 2, y, x + mw / 2, y + mw))
    # met1 0.29 um wide so that a via1 fits inside it with its enclosure on every side.
    half = snap_up(k.rule("via1_w") / 2 + k.rule("m1_over_via1"))
    end = k.rule("m1_over_mcon_end")
    return d.rect("m1", Box(x - half, mcons[0] - end, x + half, mcons[-1] + mw + end))


def mos(d: Drawing, kind: str, w_um: float, l_um: float, nf: int, x0: float, y0: float) -> Mos:
    """A 5 V MOS with nf vertical gates, diffusion from (x0, y0); gates joined by a poly bar above the diffusion."""
    k = d.kit
    if l_um < k.rule("mv_gate_l"):
        raise OlarectError(f"gate length {l_um} um is below the 5 V least length")
    wf = round(w_um / nf, 6)
    if wf < k.rule("mvdiff_w"):
        raise OlarectError(f"finger width {wf} um is below the 5 V diffusion width")
    lw = k.rule("licon_w")
    # Strip between gates: licon plus its gate spacing on both sides (0.06 um, above licon.11's 0.055 um).
    gap = snap_up(k.rule("licon_gate_space") + 0.005)
    strip = snap_up(2 * gap + lw)
    strip = max(strip, snap_up(k.rule("diff_past_gate")))
    width = (nf + 1) * strip + nf * l_um
    diff = d.rect("diff", Box(x0, y0, x0 + width, y0 + wf))
    inset = k.rule("diff_over_licon")
    columns: list[Box] = []
    gates_x: list[float] = []
    for i in range(nf + 1):
        sx = x0 + i * (strip + l_um)
        columns.append(contact_column(d, sx + strip / 2, y0 + inset, y0 + wf - inset))
        if i < nf:
            gates_x.append(sx + strip)
    enc = k.rule("poly_over_licon")
    # The gate licon clears the diffusion (licon.14, and licon.9 + psdm.5a for p-type) and its met1 pad
    # clears the source/drain met1 columns below it.
    clear = max(k.rule("polylicon_diff_space"), k.rule("polylicon_pdiff_space"))
    top_m1 = max(column.y2 for column in columns)
    licon_y = snap_up(max(y0 + wf + clear, top_m1 + k.rule("m1_space") + k.rule("m1_over_mcon_end")))
    bar = Box(gates_x[0], licon_y - enc, gates_x[-1] + l_um, licon_y + lw + enc)
    for gx in gates_x:
        d.rect("poly", Box(gx, y0 - k.rule("poly_endcap"), gx + l_um, bar.y2))
        cx = gx + l_um / 2
        d.rect("licon", Box(cx - lw / 2, licon_y, cx + lw / 2, licon_y + lw))
    d.rect("poly", bar)
    first, last = gates_x[0] + l_um / 2, gates_x[-1] + l_um / 2
    npc = k.rule("npc_over_licon")
    d.rect("npc", Box(first - lw / 2 - npc, licon_y - npc, last + lw / 2 + npc, licon_y + lw + npc))
    li_end = k.rule("li_over_licon_end")
    d.rect("li", Box(first - lw / 2 - li_end, licon_y, last + lw / 2 + li_end, licon_y + lw))
    mw = k.rule("mcon_w")
    # The met1 gate pad sits over a gate, between two source/drain columns.
    cx = gates_x[(nf - 1) // 2] + l_um / 2
    my = licon_y
    d.rect("mcon", Box(cx - mw / 2, my, cx + mw / 2, my + mw))
    end = k.rule("m1_over_mcon_end")
    gate = d.rect("m1", Box(cx - mw / 2 - end, my - end, cx + mw / 2 + end, my + mw + end))
    implant = k.rule("sdm_over_diff")
    d.rect("nsdm" if kind == "n" else "psdm", diff.grown(implant))
    if kind == "n":
        d.rect("hvntm", diff.grown(k.rule("hvntm_over_ndiff")))
    outline = diff.union(bar).union(gate)
    return Mos(columns, gate, diff, outline)


def tap(d: Drawing, kind: str, x0: float, y0: float, w_um: float, h_um: float) -> Tap:
    """A contacted tap strip (kind 'p' for the p-well or substrate, 'n' for an n-well), one contact column wide."""
    k = d.kit
    diff = d.rect("tap", Box(x0, y0, x0 + w_um, y0 + h_um))
    inset = k.rule("diff_over_licon")
    column = contact_column(d, diff.cx, y0 + inset, y0 + h_um - inset)
    d.rect("psdm" if kind == "p" else "nsdm", diff.grown(k.rule("sdm_over_diff")))
    return Tap(column, diff, diff)


def tap_row(d: Drawing, kind: str, x0: float, y0: float, w_um: float, h_um: float) -> Tap:
    """A horizontal tap strip with a row of contacts along it and a met1 strip over them."""
    k = d.kit
    diff = d.rect("tap", Box(x0, y0, x0 + w_um, y0 + h_um))
    lw, ls = k.rule("licon_w"), k.rule("licon_space")
    yc = diff.cy
    inset = k.rule("diff_over_licon")
    xs = contacts_in(x0 + inset, x0 + w_um - inset, lw, ls)
    for x in xs:
        d.rect("licon", Box(x, yc - lw / 2, x + lw, yc + lw / 2))
    li_end = k.rule("li_over_licon_end")
    li = d.rect("li", Box(xs[0] - li_end, yc - lw / 2, xs[-1] + lw + li_end, yc + lw / 2))
    mw, ms = k.rule("mcon_w"), k.rule("mcon_space")
    mx = contacts_in(li.x1, li.x2, mw, ms)
    for x in mx:
        d.rect("mcon", Box(x, yc - mw / 2, x + mw, yc + mw / 2))
    end = k.rule("m1_over_mcon_end")
    half = snap_up(k.rule("via1_w") / 2 + k.rule("m1_over_via1"))
    m1 = d.rect("m1", Box(mx[0] - end, yc - half, mx[-1] + mw + end, yc + half))
    d.rect("psdm" if kind == "p" else "nsdm", diff.grown(k.rule("sdm_over_diff")))
    return Tap(m1, diff, diff)


def _via(d: Drawing, x: float, y: float, cut: str, lower: str, upper: str,
         lower_enc: float, upper_enc: float, upper_w: float) -> Box:
    """A square cut centred at (x, y) with square pads below and above; the upper pad is at least its
    metal's least width. Returns the upper pad."""
    v = d.kit.rule(f"{cut}_w") / 2
    d.rect(cut, Box(x - v, y - v, x + v, y + v))
    d.rect(lower, Box(x - v - lower_enc, y - v - lower_enc, x + v + lower_enc, y + v + lower_enc))
    e = snap_up(max(upper_enc, (upper_w - 2 * v) / 2))
    return d.rect(upper, Box(x - v - e, y - v - e, x + v + e, y + v + e))


def via1(d: Drawing, x: float, y: float) -> Box:
    """via1 with met1 and met2 pads that meet the two-adjacent-edge enclosure on every side."""
    k = d.kit
    return _via(d, x, y, "via1", "m1", "m2", k.rule("m1_over_via1_end"), k.rule("m2_over_via1_end"), k.rule("m2_w"))


def via2(d: Drawing, x: float, y: float) -> Box:
    k = d.kit
    return _via(d, x, y, "via2", "m2", "m3", k.rule("m2_over_via2_end"), k.rule("m3_over_via2"), k.rule("m3_w"))


def via3(d: Drawing, x: float, y: float) -> Box:
    k = d.kit
    return _via(d, x, y, "via3", "m3", "m4", k.rule("m3_over_via3_end"), k.rule("m4_over_via3"), k.rule("m4_w"))


def isolation(d: Drawing, hole: Box) -> Isolation:
    """Deep n-well under a p-well hole, the n-well ring over its edge and an n-tap along the ring's bottom side."""
    k = d.kit
    # The ring overlaps the deep n-well by more than nwell.6 inside and nwell.5a outside, with room for its tap.
    inside = snap_up(k.rule("nwell_over_dnwell_in") + 0.07)
    outside = snap_up(k.rule("nwell_over_dnwell_out") + 0.6)
    dnw = d.rect("dnwell", hole.grown(inside))
    outer = dnw.grown(outside)
    d.rect("nwell", Box(outer.x1, outer.y1, outer.x2, hole.y1))
    d.rect("nwell", Box(outer.x1, hole.y2, outer.x2, outer.y2))
    d.rect("nwell", Box(outer.x1, hole.y1, hole.x1, hole.y2))
    d.rect("nwell", Box(hole.x2, hole.y1, outer.x2, hole.y2))
    enc = k.rule("nwell_over_mvntap")
    tap_h = snap_up((hole.y1 - outer.y1) - 2 * enc - 0.1)
    ntap = tap_row(d, "n", outer.x1 + enc + 0.05, outer.y1 + enc + 0.05, outer.w - 2 * enc - 0.1, tap_h)
    return Isolation(hole, dnw, outer, ntap)


def mim(d: Drawing, w_um: float, l_um: float, x0: float, y0: float) -> Mim:
    """cap_mim_m3_1: capm plate w x l at (x0, y0); met3 bottom plate around it; met4 over it with via3 onto capm."""
    k = d.kit
    capm = d.rect("capm", Box(x0, y0, x0 + w_um, y0 + l_um))
    bottom = d.rect("m3", capm.grown(k.rule("m3_over_capm")))
    e = k.rule("capm_over_via3")
    vw, vs = k.rule("via3_w"), k.rule("via3_space")
    for x in contacts_in(capm.x1 + e, capm.x2 - e, vw, vs):
        for y in contacts_in(capm.y1 + e, capm.y2 - e, vw, vs):
            d.rect("via3", Box(x, y, x + vw, y + vw))
    top = d.rect("m4", capm.grown(-snap_up(e - k.rule("m4_over_via3") + 0.005)))
    return Mim(top, bottom, capm)


def mim_leads(d: Drawing, cap: Mim, y_top_track: float, y_bottom_track: float) -> Box:
    """Bottom plate dropped to its met2 track on the left, top plate out to the right and down to its own.
    Returns the outline of the plates and leads."""
    k = d.kit
    m3w = snap_up(max(k.rule("m3_w"), k.rule("via2_w") + 2 * k.rule("m3_over_via2")))
    # Bottom plate: a met3 strip from the plate's lower left corner down to its track.
    xb = cap.bottom.x1 + m3w / 2
    d.rect("m3", Box(cap.bottom.x1, y_bottom_track, cap.bottom.x1 + m3w, cap.bottom.y1 + m3w))
    via2(d, xb, y_bottom_track)
    # Top plate: met4 out to the right, via3 onto a met3 strip kept clear of the bottom plate (capm.2b_a).
    clear = k.rule("botplate_m3_space") + 0.05
    xt = cap.bottom.x2 + clear + m3w / 2
    d.rect("m4", Box(cap.top.x2 - 0.5, cap.top.cy - 0.25, xt + 0.25, cap.top.cy + 0.25))
    via3(d, xt, cap.top.cy)
    d.rect("m3", Box(xt - m3w / 2, y_top_track, xt + m3w / 2, cap.top.cy + m3w / 2))
    via2(d, xt, y_top_track)
    return cap.bottom.union(Box(xt - m3w / 2, cap.bottom.y1, xt + m3w / 2, cap.bottom.y2))


def nwell_over(d: Drawing, devices: Box) -> Box:
    """The n-well over p-type devices and n-taps, with the 5 V enclosure."""
    return d.rect("nwell", devices.grown(snap_up(d.kit.rule("nwell_over_mvpdiff") + 0.02)))


def finish(d: Drawing) -> None:
    """Cell-wide layers: the 5 V marker over everything drawn and diff/tap.22 past every diffusion and tap,
    implants and tip implant closed over small gaps."""
    k = d.kit
    # An implant reaches only 0.125 um past a tap at the cell's edge, so the drawn outline alone is too near.
    d.rect("hvi", d.bbox().union(d.bbox("diff", "tap").grown(k.rule("hvi_over_diff"))))
    d.close_gaps("hvntm", k.rule("hvntm_space"))
    d.close_gaps("nwell", k.rule("nwell_mv_space"))


def _resistor_head(d: Drawing, x: float, w_um: float, bar_y1: float) -> tuple[Box, Box]:
    """Licon bar from bar_y1 on the segment at x, li over the whole head, mcon column and met1 on it.

    Returns the li and the met1 boxes.
    """
    bw, bl = d.kit.rule("res_licon_w"), d.kit.rule("res_licon_l")
    cx = x + w_um / 2
    bar = d.rect("licon", Box(cx - bw / 2, bar_y1, cx + bw / 2, bar_y1 + bl))
    # li covers the whole poly head, 0.35 um wide and li.5 past the bar on both ends, as the kit's own device does.
    li_end = d.kit.rule("li_over_licon_end")
    li = d.rect("li", Box(x, bar.y1 - li_end, x + w_um, bar.y2 + li_end))
    mw, ms = d.kit.rule("mcon_w"), d.kit.rule("mcon_space")
    ys = contacts_in(bar.y1, bar.y2, mw, ms)
    for y in ys:
        d.rect("mcon", Box(cx - mw / 2, y, cx + mw / 2, y + mw))
    # met1 as wide as a via1 with its enclosure needs, so the ports take a via1 anywhere along the head.
    half = snap_up(d.kit.rule("via1_w") / 2 + d.kit.rule("m1_over_via1"))
    end = d.kit.rule("m1_over_mcon_end")
    m1 = d.rect("m1", Box(cx - half, ys[0] - end, cx + half, ys[-1] + mw + end))
    return li, m1


def poly_resistor(d: Drawing, w_um: float, segment_l_um: float, segments: int, x0: float, y0: float) -> Resistor:
    """Resistor of `segments` equal segments of body length segment_l_um; (x0, y0) is its outline's lower left.

    P is the bottom head of the leftmost segment, N the free head of the rightmost one.
    """
    k = d.kit
    if abs(w_um - k.rule("res_xhigh_w")) > 1e-6:
        raise OlarectError(f"xhigh_po width {w_um} um: the bias resistor is the {k.rule('res_xhigh_w')} um device")
    enc = k.rule("poly_over_licon")
    # Magic takes the body licon.8a shorter at each end and checks that length against the 0.35 um width.
    if segments < 1 or segment_l_um < w_um + 2 * enc - 1e-9:
        raise OlarectError(f"bias resistor of {segments} segments of {segment_l_um} um: "
                         f"needs at least one segment of at least {w_um + 2 * enc:.2f} um")
    head = enc + k.rule("res_licon_l")
    pitch = snap_up(w_um + k.rule("res_poly_space"))
    seg_h = snap_up(segment_l_um + 2 * head)
    array_w = segments * w_um + (segments - 1) * (pitch - w_um)
    urpm_over = k.rule("urpm_over_res")
    # urpm.1a: a narrow array widens its urpm to the least width, centred on the segments.
    urpm_x = max(urpm_over, snap_up((k.rule("urpm_w") - array_w) / 2))
    px, py = x0 + urpm_x, y0 + urpm_over

    tops: list[tuple[Box, Box]] = []
    bottoms: list[tuple[Box, Box]] = []
    for i in range(segments):
        x = px + i * pitch
        poly = d.rect("poly", Box(x, py, x + w_um, py + seg_h))
        body = d.rect("poly_res", Box(x, poly.y1 + head, x + w_um, poly.y2 - head))
        bottoms.append(_resistor_head(d, x, w_um, body.y1 - k.rule("res_licon_l")))
        tops.append(_resistor_head(d, x, w_um, body.y2))
    # Series links: segment i to i+1 at the top for even i, at the bottom for odd i.
    for i in range(segments - 1):
        heads = tops if i % 2 == 0 else bottoms
        (li_a, m1_a), (li_b, m1_b) = heads[i], heads[i + 1]
        d.rect("li", li_a.union(li_b))
        d.rect("m1", m1_a.union(m1_b))
    p_m1 = bottoms[0][1]
    n_m1 = (bottoms if segments % 2 == 0 else tops)[-1][1]

    array = Box(px, py, px + array_w, py + seg_h)
    urpm = d.rect("urpm", Box(x0, y0, array.x2 + urpm_x, array.y2 + urpm_over))
    d.rect("npc", array.grown(k.rule("npc_over_res")))

    # Substrate p-tap above the segments at the poly.9 spacing to diffusion, the whole array wide.
    # licon.7 enclosure above and below the contact row, so the row may end anywhere along the strip;
    # over one segment the strip fills the urpm width less its psdm, so its met1 still meets m1.6.
    tap_h = snap_up(k.rule("licon_w") + 2 * k.rule("tap_over_licon_iso"))
    tap_w = max(array_w, k.rule("urpm_w") - 2 * k.rule("sdm_over_diff"))
    tap_x = snap_up(array.cx - tap_w / 2)
    tap = tap_row(d, "p", tap_x, array.y2 + k.rule("res_poly_space"), tap_w, tap_h)
    # One psdm over resistor and tap: their own enclosures (rpm.4, nsd/psd.5a) would leave a gap narrower
    # than the psdm spacing.
    psdm = array.grown(k.rule("psdm_over_res")).union(tap.diff.grown(k.rule("sdm_over_diff")))
    d.rect("psdm", psdm)
    outline = urpm.union(psdm)
    return Resistor(p_m1, n_m1, tap.column, outline, segments * segment_l_um)
