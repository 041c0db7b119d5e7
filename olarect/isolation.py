"""Isolation and tap checks"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db

from .errors import OlarectError
from .kit import Kit


@dataclass(frozen=True)
class Finding:
    what: str
    x_um: float
    y_um: float
    passed: bool
    detail: str

    def line(self) -> str:
        verdict = "pass" if self.passed else "FAIL"
        return f"{verdict}  {self.what} at ({self.x_um:.3f}, {self.y_um:.3f}) um: {self.detail}"


class Flat:
    """One cell of a GDS file, flattened, read on the kit's layers."""

    def __init__(self, gds: Path, cell: str | None, kit: Kit) -> None:
        """cell None takes the file's one top cell."""
        self.kit = kit
        if not gds.is_file():
            raise OlarectError(f"layout {gds} is missing")
        if gds.stat().st_size == 0:
            raise OlarectError(f"layout {gds} is empty")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            first = str(error).strip().splitlines()[0] if str(error).strip() else "unreadable"
            raise OlarectError(f"layout {gds} cannot be read: {first}") from None
        if cell is None:
            tops = [top.name for top in self.layout.top_cells()]
            if len(tops) != 1:
                raise OlarectError(f"layout {gds} has {len(tops)} top cells ({', '.join(tops) or 'none'}): "
                                   f"name one with --cell")
            cell = tops[0]
        self.cell_name = cell
        self.cell = self.layout.cell(cell)
        if self.cell is None:
            raise OlarectError(f"layout {gds} has no cell '{cell}'")
        self.checks = kit.data.get("checks")
        if not isinstance(self.checks, dict):
            raise OlarectError(f"kit {kit.name}: olarect/kits/{kit.name}.toml has no [checks] section")

    def setting(self, key: str):
        try:
            return self.checks[key]
        except KeyError:
            raise OlarectError(f"kit {self.kit.name}: [checks] {key} is missing from olarect/kits/{self.kit.name}.toml") from None

    def layer_index(self, key: str) -> int:
        number, datatype = self.kit.layer(key)
        index = self.layout.find_layer(number, datatype)
        # An absent layer reads as empty: a cell may have no shape on it.
        return self.layout.layer(number, datatype) if index is None else index

    def region(self, key: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.layer_index(key))).merged()

    def um(self, dbu: float) -> float:
        return dbu * self.layout.dbu

    def dbu(self, um: float) -> int:
        return int(round(um / self.layout.dbu))

    def center(self, region: db.Region) -> tuple[float, float]:
        box = region.bbox()
        return self.um(box.center().x), self.um(box.center().y)

    def devices(self) -> dict[str, db.Region]:
        """Diffusion and taps split by type, with the kit's way of telling n from p."""
        gate = self.region(self.setting("gate"))
        diffusion = self.region(self.setting("diffusion"))
        if self.setting("tap") == self.setting("diffusion"):
            taps = diffusion.not_interacting(gate)
            diffusion = diffusion.interacting(gate)
        else:
            taps = self.region(self.setting("tap"))
        p_implant = self.region(self.setting("p_implant"))
        n_key = self.setting("n_implant")

        n_implant = self.region(n_key) if n_key else None

        def n_type(region: db.Region) -> db.Region:
            return region & n_implant if n_implant is not None else region - p_implant

        return {"gate": gate, "ndiff": n_type(diffusion), "pdiff": diffusion & p_implant,
                "ntap": n_type(taps), "ptap": taps & p_implant}


def _enclosure_um(flat: Flat, outer: db.Region, inner: db.Region) -> float:
    """Least distance from the inner shape's edges out to the outer shape's edges."""
    box = outer.bbox()
    reach = box.width() + box.height()
    pairs = outer.enclosing_check(inner, reach)
    if pairs.is_empty():
        raise OlarectError(f"cell {flat.cell_name}: no enclosure found for a gate inside the isolation layer")
    return min(flat.um(pair.distance()) for pair in pairs.each())


def isolation(flat: Flat) -> list[Finding]:
    """Every NMOS gate inside the isolation layer with the kit's enclosure."""
    kit = flat.kit
    parts = flat.devices()
    layer = flat.setting("isolation")
    need_um, rule = kit.rule_entry("isolation_over_gate")
    isolation_region = flat.region(layer)
    gates = (parts["gate"] & parts["ndiff"]) - flat.region(flat.setting("nwell"))
    findings = []
    for polygon in gates.each():
        gate = db.Region(polygon)
        x, y = flat.center(gate)
        # Place the gate against the isolation layer, then measure its enclosure
        outside = gate - isolation_region
        if (gate & isolation_region).is_empty():
            findings.append(Finding("NMOS gate", x, y, False, f"outside {layer}"))
            continue
        if not outside.is_empty():
            findings.append(Finding("NMOS gate", x, y, False, f"crosses the {layer} edge"))
            continue
        found = _enclosure_um(flat, isolation_region, gate)
        short = not isolation_region.enclosing_check(gate, flat.dbu(need_um)).is_empty()
        findings.append(Finding("NMOS gate", x, y, not short,
                                f"inside {layer} by {found:.3f} um ({rule} needs {need_um:g} um)"))
    if not findings:
        raise OlarectError(f"cell {flat.cell_name} has no NMOS gate: the isolation check has nothing to hold")
    return findings


class Nets:
    """Connectivity from taps up through the kit's contact and metal stack, named by the port labels."""

    def __init__(self, flat: Flat) -> None:
        self.flat = flat
        iterator = db.RecursiveShapeIterator(flat.layout, flat.cell, [])
        self.l2n = db.LayoutToNetlist(iterator)
        # Join taps, cuts and metals in stack order
        stack = list(flat.setting("stack"))
        self.layers = {key: self.l2n.make_layer(flat.layer_index(key), key) for key in stack}
        tap_key = flat.setting("tap")
        tap = self.l2n.make_layer(flat.layer_index(tap_key), f"{tap_key}_drawn")

        # Cut the channels out where taps share their layer with the transistors (SG13G2 Activ), so that
        # source and drain stay apart
        gate = self.l2n.make_layer(flat.layer_index(flat.setting("gate")), "gate_for_nets")
        self.tap = tap - gate
        self.l2n.register(self.tap, f"{tap_key}_for_nets")
        self.l2n.connect(self.tap)
        self.l2n.connect(self.tap, self.layers[stack[0]])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(self.layers[lower])
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.connect(self.layers[stack[-1]])

        # Name nets by their port labels
        for conductor, label in flat.setting("labels").items():
            text = self.l2n.make_text_layer(flat.layer_index(label), f"{label}_text")
            self.l2n.connect(self.tap if conductor == tap_key else self.layers[conductor], text)
        self.l2n.extract_netlist()
        self.metal = self.layers[flat.setting("tie_metal")]

    def tie(self, contact: db.Region) -> tuple[bool, str]:
        """Whether the tap under a contact reaches the tie metal, and its net's label."""
        center = contact.bbox().center()
        point = db.DPoint(self.flat.um(center.x), self.flat.um(center.y))
        net = self.l2n.probe_net(self.tap, point)
        if net is None:
            return False, ""
        metal = self.l2n.shapes_of_net(net, self.metal, True)
        return not metal.is_empty(), net.name or ""


@dataclass
class Body:
    """A well or the substrate: the taps that can tie it and the diffusions that they must reach."""
    what: str
    region: db.Region
    taps: db.Region
    diffusions: db.Region
    tap_kind: str
    rule_key: str
    net: str = ""


def _reach_um(flat: Flat, centers: list[db.Point], body: db.Region, diffusions: db.Region) -> float:
    """Least square growth of the contact centres, kept inside the body, that covers every diffusion.

    The growth is square, as Magic grows a tap contact for LU.2 and LU.3. A bisection on the grid finds it.
    """
    step = max(1, flat.dbu(flat.kit.data["kit"]["grid_um"]))

    def covers(half: int) -> bool:
        reach = db.Region([db.Box(c.x - half, c.y - half, c.x + half, c.y + half) for c in centers]) & body
        return (diffusions - reach).is_empty()

    span = body.bbox() + diffusions.bbox()
    low, high = 0, (span.width() + span.height()) // step * step + step
    if not covers(high):
        raise OlarectError(f"cell {flat.cell_name}: a diffusion lies outside its own well")
    while high - low > step:
        middle = (low + high) // 2 // step * step
        middle = max(middle, low + step)
        if covers(middle):
            high = middle
        else:
            low = middle
    return flat.um(high)


def bodies(flat: Flat) -> list[Body]:
    parts = flat.devices()
    nwell = flat.region(flat.setting("nwell"))
    isolation_region = flat.region(flat.setting("isolation"))
    # Join each n-well with the isolation layer it contacts
    n_bodies = (nwell + isolation_region).merged()
    found: list[Body] = []
    for polygon in n_bodies.each():
        region = db.Region(polygon)
        found.append(Body("n-well", region, parts["ntap"] & region, parts["pdiff"] & region & nwell,
                          "n-tap", "latchup_ntap"))

    # Take the isolation layer outside the n-well as p-wells
    for polygon in (isolation_region - nwell).each():
        region = db.Region(polygon)
        found.append(Body("isolated p-well", region, parts["ptap"] & region, parts["ndiff"] & region,
                          "p-tap", "latchup_ptap"))

    # Take the rest of the bounding box as substrate
    everything = db.Region(flat.cell.bbox())
    substrate = everything - n_bodies
    if not substrate.is_empty():
        found.append(Body("substrate", substrate, parts["ptap"] & substrate, parts["ndiff"] & substrate,
                          "p-tap", "latchup_ptap", flat.setting("substrate_net")))
    return found


def taps(flat: Flat) -> list[Finding]:
    """Every well and the substrate tied by a contacted tap on its net, every diffusion within latch-up reach."""
    kit = flat.kit
    nets = Nets(flat)
    contacts = flat.region(flat.setting("stack")[0])
    metal = flat.setting("tie_metal")
    findings = []
    for body in bodies(flat):
        x, y = flat.center(body.region)
        limit_um, rule = kit.rule_entry(body.rule_key)

        # Keep the contacts whose tap reaches metal on the body's net
        tied: list[db.Point] = []
        wrong_nets: set[str] = set()
        for polygon in (contacts & body.taps).each():
            contact = db.Region(polygon)
            reaches, name = nets.tie(contact)
            if not reaches:
                continue
            if body.net and name != body.net:
                wrong_nets.add(name or "an unlabelled net")
                continue
            tied.append(contact.bbox().center())
        on = f" on {body.net}" if body.net else ""
        if not tied:
            detail = f"no contacted {body.tap_kind} tied to {metal}{on}"
            if wrong_nets:
                detail += f" (its taps are on {', '.join(sorted(wrong_nets))})"
            findings.append(Finding(body.what, x, y, False, detail))
            continue

        # Measure the farthest diffusion of the other type
        kind = "p-diffusion" if body.tap_kind == "n-tap" else "n-diffusion"
        if body.diffusions.is_empty():
            findings.append(Finding(body.what, x, y, True, f"{len(tied)} {body.tap_kind} contacts{on}, no {kind}"))
            continue
        reach = _reach_um(flat, tied, body.region, body.diffusions)
        findings.append(Finding(body.what, x, y, reach <= limit_um + 1e-9,
                                f"{len(tied)} {body.tap_kind} contacts{on}, farthest {kind} {reach:.3f} um "
                                f"from one ({rule} allows {limit_um:g} um)"))
    if not findings:
        raise OlarectError(f"cell {flat.cell_name} has neither a well nor substrate to check")
    return findings


CHECKS: dict[str, Callable[[Flat], list[Finding]]] = {"isolation": isolation, "taps": taps}


def run(check: str, gds: Path, cell: str, kit: Kit) -> int:
    print(f"{check}: {gds}, cell {cell}, kit {kit.name}")
    return report(check, CHECKS[check](Flat(gds, cell, kit)))


def report(check: str, findings: list[Finding]) -> int:
    """Print one line per finding and a count; 0 when every finding passes, 1 otherwise."""
    for finding in findings:
        print(finding.line())
    failed = sum(not finding.passed for finding in findings)
    print(f"{check}: {len(findings)} checked, {len(findings) - failed} pass, {failed} fail: "
          f"{'PASS' if failed == 0 else 'FAIL'}")
    return 0 if failed == 0 else 1
