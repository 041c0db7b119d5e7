"""Cell assembly over the primitive interface: tcd_n, tcd_p and rbias. Kit-neutral: every layer and rule comes
through the kit's primitive module (olarect/layout/K.py) and the kit file."""
from __future__ import annotations

from dataclasses import dataclass
from types import ModuleType
from typing import Any

from .draw import Box, Drawing

DEVICE_GAP_UM = 1.2     # between device diffusions: room for a gate riser on met1 and the implant spacings
TRACK_PITCH_UM = 0.7    # met2 channel tracks below the device row
RISER_OFFSET_UM = 0.6   # gate riser centre to the left of its device's diffusion


@dataclass
class Channel:
    """Horizontal met2 tracks, one per net, below a row of devices."""
    y: dict[str, float]
    x1: float
    x2: float


def _riser(d: Drawing, p: ModuleType, pad: Box, x: float, y_track: float) -> None:
    """Gate pad over to a met1 riser beside the device, down to the gate net's track."""
    w = p.snap_up(d.kit.rule("via1_w") / 2 + d.kit.rule("m1_over_via1"))
    d.rect("m1", Box(x - w, pad.y1, pad.x2, pad.y2))
    d.rect("m1", Box(x - w, y_track - w, x + w, pad.y2))
    p.via1(d, x, y_track)


def _drop(d: Drawing, p: ModuleType, column: Box, y_track: float) -> None:
    """Extend a met1 column down to its net's track and drop a via1 there."""
    d.rect("m1", Box(column.x1, y_track - column.w / 2, column.x2, column.y2))
    p.via1(d, column.cx, y_track)


def _connect(d: Drawing, p: ModuleType, dev: Any, nets: dict[str, str], ch: Channel) -> None:
    """nets: 'g' and the source/drain strips 's', 'd' alternate from the left: s d s d ..."""
    for i, column in enumerate(dev.sd):
        _drop(d, p, column, ch.y[nets["s" if i % 2 == 0 else "d"]])
    _riser(d, p, dev.gate, dev.diff.x1 - RISER_OFFSET_UM, ch.y[nets["g"]])


def _row(d: Drawing, p: ModuleType, kind: str, specs: list[tuple[str, float, float, int, dict[str, str]]],
         x0: float) -> tuple[dict[str, Any], float]:
    """Place devices left to right with diffusions starting at y = 0; returns them and the next free x."""
    placed: dict[str, Any] = {}
    x = x0
    for name, w_um, l_um, nf, _nets in specs:
        dev = p.mos(d, kind, w_um, l_um, nf, x + RISER_OFFSET_UM + 0.3, 0.0)
        placed[name] = dev
        x = dev.diff.x2 + DEVICE_GAP_UM - 0.3
    return placed, x


def _channel(nets: list[str], y_top: float, x1: float, x2: float) -> Channel:
    return Channel({net: y_top - (i + 0.5) * TRACK_PITCH_UM for i, net in enumerate(nets)}, x1, x2)


def _tracks(d: Drawing, p: ModuleType, ch: Channel, labels: dict[str, str]) -> None:
    half = p.snap_up(d.kit.rule("via1_w") / 2 + d.kit.rule("m2_over_via1_end"))
    for net, y in ch.y.items():
        d.rect("m2", Box(ch.x1, y - half, ch.x2, y + half))
        if net in labels:
            d.label("m2_label", labels[net], ch.x1 + 0.3, y)


def _capacitor(d: Drawing, p: ModuleType, w_um: float, l_um: float, x0: float, y0: float,
               ch: Channel, top_net: str, bottom_net: str) -> Box:
    """MIM above the row: bottom plate dropped to its track on the left, top plate on the right."""
    cap = p.mim(d, w_um, l_um, x0, y0)
    k = d.kit
    m3w = p.snap_up(max(k.rule("m3_w"), k.rule("via2_w") + 2 * k.rule("m3_over_via2")))
    # Bottom plate: a met3 strip from the plate's lower left corner down to its track.
    xb = cap.bottom.x1 + m3w / 2
    d.rect("m3", Box(cap.bottom.x1, ch.y[bottom_net], cap.bottom.x1 + m3w, cap.bottom.y1 + m3w))
    p.via2(d, xb, ch.y[bottom_net])
    # Top plate: met4 out to the right, via3 onto a met3 strip kept clear of the bottom plate (capm.2b_a).
    clear = k.rule("botplate_m3_space") + 0.05
    xt = cap.bottom.x2 + clear + m3w / 2
    d.rect("m4", Box(cap.top.x2 - 0.5, cap.top.cy - 0.25, xt + 0.25, cap.top.cy + 0.25))
    p.via3(d, xt, cap.top.cy)
    d.rect("m3", Box(xt - m3w / 2, ch.y[top_net], xt + m3w / 2, cap.top.cy + m3w / 2))
    p.via2(d, xt, ch.y[top_net])
    return cap.bottom.union(Box(xt - m3w / 2, cap.bottom.y1, xt + m3w / 2, cap.bottom.y2))


def tcd_n(kit: Any, p: ModuleType, record: dict[str, Any]) -> Drawing:
    """n-TCD: MN and its matched bias device MBN, the p-well and deep n-well bulk switches, CBN; all NMOS isolated."""
    r = record["tcd_n"]
    d = Drawing(kit, "tcd_n")
    nmos = [
        ("MSN1", r["swn_w_um"], r["swn_l_um"], 1, {"d": "A", "g": "K", "s": "PW"}),
        ("MSN2", r["swn_w_um"], r["swn_l_um"], 1, {"d": "K", "g": "A", "s": "PW"}),
        ("MN", r["mn_w_um"], r["mn_l_um"], r["mn_nf"], {"d": "A", "g": "G", "s": "K"}),
        ("MBN", r["mbn_w_um"], r["mbn_l_um"], r["mbn_nf"], {"d": "G", "g": "G", "s": "A"}),
    ]
    placed, x = _row(d, p, "n", nmos, 0.0)
    wtap = 0.6
    pw = p.tap(d, "p", x + 0.3, 0.0, wtap, max(r["swn_w_um"], 1.0))
    row_top = max(dev.gate.y2 for dev in placed.values())
    nets = ["A", "K", "G", "PW", "NW"]
    ch = _channel(nets, -0.6, 0.0, 0.0)
    hole = Box(-0.6, min(ch.y.values()) - TRACK_PITCH_UM, pw.diff.x2 + 0.8, row_top + 0.8)
    iso = p.isolation(d, hole)
    # PMOS bulk switches beside the ring, in the ring's n-well: their body is the deep n-well.
    pmos = [
        ("MSP1", r["swp_w_um"], r["swp_l_um"], 1, {"d": "A", "g": "K", "s": "NW"}),
        ("MSP2", r["swp_w_um"], r["swp_l_um"], 1, {"d": "K", "g": "A", "s": "NW"}),
    ]
    pplaced, px = _row(d, p, "p", pmos, iso.nwell_outer.x2 + 0.2)
    pbox = pplaced["MSP1"].outline.union(pplaced["MSP2"].outline)
    well = p.nwell_over(d, Box(pbox.x1 - 0.8, pbox.y1, pbox.x2, pbox.y2))
    d.rect("nwell", Box(iso.nwell_outer.x2 - 0.5, well.y1, well.x1 + 0.5, well.y2))
    ch = Channel(ch.y, hole.x1 - 0.2, well.x2)
    for name, *_size, dnets in nmos:
        _connect(d, p, placed[name], dnets, ch)
    for name, *_size, dnets in pmos:
        _connect(d, p, pplaced[name], dnets, ch)
    _drop(d, p, pw.column, ch.y["PW"])
    # The ring's n-tap up to the NW track.
    xn = hole.x1 + 0.3
    d.rect("m1", Box(xn - 0.145, iso.ntap.column.y1, xn + 0.145, ch.y["NW"]))
    p.via1(d, xn, ch.y["NW"])
    _tracks(d, p, ch, {"A": "A", "K": "K", "G": "G"})
    cap = _capacitor(d, p, r["cb_w_um"], r["cb_l_um"], hole.x1, iso.nwell_outer.y2 + 0.5, ch, "G", "A")
    _substrate(d, p, Box(min(iso.nwell_outer.x1, cap.x1), iso.nwell_outer.y1, max(well.x2, cap.x2), iso.nwell_outer.y2))
    p.finish(d)
    return d


def _substrate(d: Drawing, p: ModuleType, above: Box) -> None:
    """A substrate p-tap row below everything, labelled VSS."""
    k = d.kit
    gap = p.snap_up(k.rule("mvnwell_ptap_space") + 0.4)
    t = p.tap_row(d, "p", above.x1, above.y1 - gap - 0.6, above.w, 0.6)
    d.rect("m1", t.column)
    d.label("m1_label", "VSS", t.column.cx, t.column.cy)


def tcd_p(kit: Any, p: ModuleType, record: dict[str, Any]) -> Drawing:
    """p-TCD: MP and its matched bias device MBP, the n-well bulk switches, CBP; one n-well, the body net NW."""
    r = record["tcd_p"]
    d = Drawing(kit, "tcd_p")
    pmos = [
        ("MSP1", r["swp_w_um"], r["swp_l_um"], 1, {"d": "A", "g": "K", "s": "NW"}),
        ("MSP2", r["swp_w_um"], r["swp_l_um"], 1, {"d": "K", "g": "A", "s": "NW"}),
        ("MP", r["mp_w_um"], r["mp_l_um"], r["mp_nf"], {"s": "A", "g": "G", "d": "K"}),
        ("MBP", r["mbp_w_um"], r["mbp_l_um"], r["mbp_nf"], {"s": "K", "g": "G", "d": "G"}),
    ]
    placed, x = _row(d, p, "p", pmos, 0.0)
    nt = p.tap(d, "n", x + 0.3, 0.0, 0.6, 1.0)
    row_top = max(dev.gate.y2 for dev in placed.values())
    nets = ["A", "K", "G", "NW"]
    ch = _channel(nets, -0.6, -0.6, nt.diff.x2 + 0.5)
    body = Box(0.0, 0.0, nt.diff.x2, row_top)
    for dev in placed.values():
        body = body.union(dev.diff)
    well = p.nwell_over(d, Box(body.x1, 0.0, body.x2, body.y2))
    for name, *_size, dnets in pmos:
        _connect(d, p, placed[name], dnets, ch)
    _drop(d, p, nt.column, ch.y["NW"])
    _tracks(d, p, ch, {"A": "A", "K": "K", "G": "G"})
    cap = _capacitor(d, p, r["cb_w_um"], r["cb_l_um"], ch.x1, well.y2 + 0.8, ch, "G", "K")
    _substrate(d, p, Box(min(ch.x1, cap.x1), min(ch.y.values()) - 0.5, max(ch.x2, cap.x2), well.y2))
    p.finish(d)
    return d


def rbias(kit: Any, p: ModuleType, record: dict[str, Any]) -> Drawing:
    """One bias resistor of a bias branch: ports P and N at its two ends, VSS on its substrate tap."""
    sizes = record["rbias"]
    d = Drawing(kit, "rbias")
    res = p.poly_resistor(d, sizes["r_w_um"], sizes["segment_l_um"], sizes["segments"], 0.0, 0.0)
    for text, m1 in (("P", res.p), ("N", res.n), ("VSS", res.sub)):
        d.label("m1_label", text, m1.cx, m1.cy)
    return d
