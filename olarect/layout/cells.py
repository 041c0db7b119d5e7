"""Cell assembly over the kit primitives"""
from __future__ import annotations

from dataclasses import dataclass
from types import ModuleType
from typing import Any

from ..design import kit_sections
from ..errors import OlarectError
from .draw import Box, Drawing

DEVICE_GAP_UM = 1.2     # between device diffusions: room for a gate riser on met1 and the implant spacings
TRACK_PITCH_UM = 0.7    # met2 channel tracks below the device row
RISER_OFFSET_UM = 0.6   # gate riser centre to the left of its device's diffusion
SUBSTRATE_ROW_UM = 0.6  # height of the substrate p-tap row
TAP_W_UM = 0.6          # width of a well tap beside the device row


@dataclass
class Channel:
    """Horizontal met2 tracks, one per net, below a row of devices."""
    y: dict[str, float]
    x1: float
    x2: float


def _riser(d: Drawing, p: ModuleType, pad: Box, x: float, y_track: float) -> None:
    """Gate pad over to a first-metal riser beside the device, down to the gate net's track."""
    w = p.snap_up(d.kit.rule("via1_w") / 2 + d.kit.rule("m1_over_via1"))
    d.rect(p.METAL1, Box(x - w, pad.y1, pad.x2, pad.y2))
    d.rect(p.METAL1, Box(x - w, y_track - w, x + w, pad.y2))
    p.via1(d, x, y_track)


def _drop(d: Drawing, p: ModuleType, column: Box, y_track: float) -> None:
    """Extend a first-metal column down to its net's track and drop a via1 there."""
    d.rect(p.METAL1, Box(column.x1, y_track - column.w / 2, column.x2, column.y2))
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
        d.rect(p.METAL2, Box(ch.x1, y - half, ch.x2, y + half))
        if net in labels:
            d.label(p.METAL2_LABEL, labels[net], ch.x1 + 0.3, y)


def _capacitor(d: Drawing, p: ModuleType, w_um: float, l_um: float, x0: float, y0: float,
               ch: Channel, top_net: str, bottom_net: str) -> Box:
    """MIM above the row: bottom plate dropped to its track on the left, top plate on the right.
    The kit's primitive module draws the leads, because the plates lie on different metals in each kit."""
    cap = p.mim(d, w_um, l_um, x0, y0)
    return p.mim_leads(d, cap, ch.y[top_net], ch.y[bottom_net])


def _wire(d: Drawing, layer: str, points: list[tuple[float, float]], half: float) -> None:
    """A path of straight pieces, each drawn half a width past its ends so that the corners fill."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        d.rect(layer, Box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))


def _substrate_top(d: Drawing, p: ModuleType, above_y1: float) -> float:
    """Top edge of the substrate p-tap row under a shape whose bottom edge is above_y1."""
    return above_y1 - p.snap_up(d.kit.rule("mvnwell_ptap_space") + 0.4)


def _substrate(d: Drawing, p: ModuleType, above: Box) -> None:
    """A substrate p-tap row below everything, labelled VSS."""
    top = _substrate_top(d, p, above.y1)
    t = p.tap_row(d, "p", above.x1, top - SUBSTRATE_ROW_UM, above.w, SUBSTRATE_ROW_UM)
    d.rect(p.METAL1, t.column)
    d.label(p.METAL1_LABEL, "VSS", t.column.cx, t.column.cy)


def _well_tie(d: Drawing, p: ModuleType, record: dict[str, Any], ch: Channel, well: str, terminal: str,
              x0: float, row_top: float) -> Box:
    """The well's DC tie to its terminal: a poly resistor right of x0, standing on the substrate row whose
    top edge is row_top. Returns the resistor's outline.

    Both heads lie at the bottom. The well's track, below the terminal's, jogs down to the near head and
    the terminal's track runs on to the far head, so that the two never cross.
    """
    k = d.kit
    sizes = record["well_tie"]
    if sizes["segments"] % 2:
        raise OlarectError(f"design record: [well_tie] segments = {sizes['segments']} must be even, "
                           "so that both ends of the tie lie at its bottom")
    half = p.snap_up(k.rule("via1_w") / 2 + k.rule("m2_over_via1_end"))
    m1_half = p.snap_up(k.rule("via1_w") / 2 + k.rule("m1_over_via1"))

    # Keep three columns left of the resistor: the two jogs and the VSS riser (m1.2 to the first head)
    x_well = x0 + TRACK_PITCH_UM / 2
    x_terminal = x_well + TRACK_PITCH_UM
    x_vss = x_terminal + TRACK_PITCH_UM
    head_x = x_vss + m1_half + k.rule("m1_space") + half

    # Stand the segments poly.9 above the row's tap
    urpm = k.rule("urpm_over_res")
    y0 = row_top + k.rule("res_poly_space") - urpm
    res = p.poly_resistor(d, sizes["r_w_um"], sizes["segment_l_um"], sizes["segments"],
                          p.snap_up(head_x - urpm - sizes["r_w_um"] / 2), y0)

    # Fill the psdm between row and resistor: their own enclosures (rpm.4, nsd/psd.5a) leave a gap
    # narrower than the psdm spacing
    d.rect(p.P_IMPLANT, Box(res.outline.x1, row_top, res.outline.x2, y0 + urpm))

    # Run the two tracks down to the heads
    y_well = p.snap_up(res.p.cy - TRACK_PITCH_UM / 2)
    y_terminal = y_well + TRACK_PITCH_UM
    if ch.y[well] >= ch.y[terminal] or y_terminal > ch.y[terminal] + 1e-9:
        raise OlarectError(f"{d.name}: the {well} track must lie below the {terminal} track and above the tie's heads")
    _wire(d, p.METAL2, [(ch.x2, ch.y[well]), (x_well, ch.y[well]), (x_well, y_well), (res.p.cx, y_well)], half)
    _wire(d, p.METAL2, [(ch.x2, ch.y[terminal]), (x_terminal, ch.y[terminal]), (x_terminal, y_terminal),
                    (res.n.cx, y_terminal)], half)
    p.via1(d, res.p.cx, y_well)
    p.via1(d, res.n.cx, y_terminal)

    # Bring the resistor's own p-tap down to the substrate row's met1, drawn later along the row's centre line
    d.rect(p.METAL1, Box(x_vss - m1_half, res.sub.y1, res.sub.x1 + m1_half, res.sub.y2))
    d.rect(p.METAL1, Box(x_vss - m1_half, row_top - SUBSTRATE_ROW_UM / 2, x_vss + m1_half, res.sub.y2))
    return res.outline


def tcd_n(kit: Any, p: ModuleType, record: dict[str, Any]) -> Drawing:
    """n-TCD: MN and its matched bias device MBN, the p-well switches, CBN and, where the record has one,
    the p-well's tie to A.

    Every NMOS is isolated, and the deep n-well is the port DNW.
    """
    kit_sections(record, kit.name)
    r = record["tcd_n"]
    d = Drawing(kit, "tcd_n")
    nmos = [
        ("MSN1", r["swn_w_um"], r["swn_l_um"], 1, {"d": "A", "g": "K", "s": "PW"}),
        ("MSN2", r["swn_w_um"], r["swn_l_um"], 1, {"d": "K", "g": "A", "s": "PW"}),
        ("MN", r["mn_w_um"], r["mn_l_um"], r["mn_nf"], {"d": "A", "g": "G", "s": "K"}),
        ("MBN", r["mbn_w_um"], r["mbn_l_um"], r["mbn_nf"], {"d": "G", "g": "G", "s": "A"}),
    ]
    placed, x = _row(d, p, "n", nmos, 0.0)
    pw = p.tap(d, "p", x + 0.3, 0.0, TAP_W_UM, max(r["swn_w_um"], 1.0))
    row_top = max(dev.gate.y2 for dev in placed.values())
    # The tie's two nets on neighbouring tracks, the well below its terminal
    nets = ["K", "G", "A", "PW", "DNW"]
    ch = _channel(nets, -0.6, 0.0, 0.0)
    hole = Box(-0.6, min(ch.y.values()) - TRACK_PITCH_UM, pw.diff.x2 + 0.8, row_top + 0.8)
    iso = p.isolation(d, hole)
    ch = Channel(ch.y, hole.x1 - 0.2, hole.x2)
    for name, *_size, dnets in nmos:
        _connect(d, p, placed[name], dnets, ch)
    _drop(d, p, pw.column, ch.y["PW"])
    # Name the p-well on its tap, away from the metals that carry the ports
    d.label(p.WELL_LABEL, "PW", pw.column.cx, pw.column.cy)

    # Take the ring's n-tap up to the DNW track
    xn = hole.x1 + 0.3
    d.rect(p.METAL1, Box(xn - 0.145, iso.ntap.column.y1, xn + 0.145, ch.y["DNW"]))
    p.via1(d, xn, ch.y["DNW"])
    _tracks(d, p, ch, {"A": "A", "K": "K", "G": "G", "DNW": "DNW"})
    cap = _capacitor(d, p, r["cb_w_um"], r["cb_l_um"], hole.x1, iso.nwell_outer.y2 + 0.5, ch, "G", "A")

    # Tie the p-well to A beside the ring
    right = max(iso.nwell_outer.x2, cap.x2)
    if "well_tie" in record:
        tie = _well_tie(d, p, record, ch, "PW", "A", iso.nwell_outer.x2, _substrate_top(d, p, iso.nwell_outer.y1))
        right = tie.x2
    _substrate(d, p, Box(min(iso.nwell_outer.x1, cap.x1), iso.nwell_outer.y1, right, cap.y2))
    p.finish(d)
    return d


def tcd_p(kit: Any, p: ModuleType, record: dict[str, Any]) -> Drawing:
    """p-TCD: MP and its matched bias device MBP, the n-well switches, CBP and, where the record has one,
    the n-well's tie to K."""
    kit_sections(record, kit.name)
    r = record["tcd_p"]
    d = Drawing(kit, "tcd_p")
    pmos = [
        ("MSP1", r["swp_w_um"], r["swp_l_um"], 1, {"d": "A", "g": "K", "s": "NW"}),
        ("MSP2", r["swp_w_um"], r["swp_l_um"], 1, {"d": "K", "g": "A", "s": "NW"}),
        ("MP", r["mp_w_um"], r["mp_l_um"], r["mp_nf"], {"s": "A", "g": "G", "d": "K"}),
        ("MBP", r["mbp_w_um"], r["mbp_l_um"], r["mbp_nf"], {"s": "K", "g": "G", "d": "G"}),
    ]
    placed, x = _row(d, p, "p", pmos, 0.0)
    nt = p.tap(d, "n", x + 0.3, 0.0, TAP_W_UM, 1.0)
    row_top = max(dev.gate.y2 for dev in placed.values())
    # The tie's two nets on neighbouring tracks, the well below its terminal
    nets = ["A", "G", "K", "NW"]
    ch = _channel(nets, -0.6, -0.6, nt.diff.x2 + 0.5)
    body = Box(0.0, 0.0, nt.diff.x2, row_top)
    for dev in placed.values():
        body = body.union(dev.diff)
    well = p.nwell_over(d, Box(body.x1, 0.0, body.x2, body.y2))
    for name, *_size, dnets in pmos:
        _connect(d, p, placed[name], dnets, ch)
    _drop(d, p, nt.column, ch.y["NW"])
    # Name the n-well on its tap, away from the metals that carry the ports
    d.label(p.WELL_LABEL, "NW", nt.column.cx, nt.column.cy)
    _tracks(d, p, ch, {"A": "A", "K": "K", "G": "G"})
    cap = _capacitor(d, p, r["cb_w_um"], r["cb_l_um"], ch.x1, well.y2 + 0.8, ch, "G", "K")

    # Tie the n-well to K beside the well
    bottom = min(ch.y.values()) - 0.5
    right = max(ch.x2, well.x2, cap.x2)
    if "well_tie" in record:
        tie = _well_tie(d, p, record, ch, "NW", "K", max(ch.x2, well.x2), _substrate_top(d, p, bottom))
        right = tie.x2
    _substrate(d, p, Box(min(ch.x1, cap.x1), bottom, right, well.y2))
    p.finish(d)
    return d


def rbias(kit: Any, p: ModuleType, record: dict[str, Any]) -> Drawing:
    """One bias resistor of a bias branch: ports P and N at its two ends, VSS on its substrate tap."""
    sizes = record["rbias"]
    d = Drawing(kit, "rbias")
    res = p.poly_resistor(d, sizes["r_w_um"], sizes["segment_l_um"], sizes["segments"], 0.0, 0.0)
    for text, m1 in (("P", res.p), ("N", res.n), ("VSS", res.sub)):
        d.label(p.METAL1_LABEL, text, m1.cx, m1.cy)
    return d
