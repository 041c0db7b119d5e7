"""Greinacher multiplier decks"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Any

from . import spice, wells
from .errors import OlarectError
from .kit import Kit

# Bench of the reference paper's Section III four-stage simulation
AMPLITUDE_V = 0.5
FREQUENCY_HZ = 13.56e6
TEMP_C = 27
CORNER = "tt"
STEPS_PER_CYCLE = 100
WINDOW_CYCLES = 100

# The parent's tie of every n-TCD's deep n-well
DEEP_NWELL_NODE = "vdd"

NETWORKS = ("isc", "own_stage")
NETWORK_WORDS = {
    "isc": "interstage compensation, RBN_i from VDD and RBP_i to VSS",
    "own_stage": "own-stage compensation, RBN_i from V(2i) and RBP_i to V(2i-2)",
}


def period_s() -> float:
    return 1.0 / FREQUENCY_HZ


def node(index: int, stages: int) -> str:
    """Chain node V(index): 0 is VSS, 2N is VDD, odd nodes are flying."""
    if index == 0:
        return "0"
    if index == 2 * stages:
        return "vdd"
    return f"v{index}"


@dataclass(frozen=True)
class Tcd:
    name: str
    kind: str
    stage: int
    anode: int
    cathode: int

    @property
    def gate(self) -> str:
        return f"g{self.name}"


def tcds(stages: int) -> list[Tcd]:
    if stages < 1:
        raise OlarectError(f"a multiplier needs at least one stage, got {stages}")
    chain = []
    for stage in range(1, stages + 1):
        chain.append(Tcd(f"n{stage}", "n", stage, 2 * stage - 2, 2 * stage - 1))
        chain.append(Tcd(f"p{stage}", "p", stage, 2 * stage - 1, 2 * stage))
    return chain


def supply_node(network: str, tcd: Tcd, stages: int) -> int:
    """The chain node that feeds the TCD's bias resistor."""
    if network not in NETWORKS:
        raise OlarectError(f"unknown bias network '{network}': known are {', '.join(NETWORKS)}")
    if tcd.kind == "n":
        return 2 * stages if network == "isc" else 2 * tcd.stage
    return 0 if network == "isc" else 2 * tcd.stage - 2


def v_avail(network: str, tcd: Tcd, stages: int, voltages: dict[int, float]) -> float:
    """Voltage across the bias branch: resistor plus bias transistor."""
    supply = voltages[supply_node(network, tcd, stages)]
    if tcd.kind == "n":
        return supply - voltages[tcd.anode]
    return voltages[tcd.cathode] - supply


@dataclass(frozen=True)
class Branch:
    """A real bias branch: the TCD's resistor value; the transistor and CB come from the record."""
    tcd: str
    r_ohm: float


@dataclass(frozen=True)
class State:
    """Settled mean voltages of one run, used as the next run's initial state."""
    nodes: dict[int, float]
    others: dict[str, float] = field(default_factory=dict)


def _resistor_model(kit: Kit) -> tuple[float, float, float, float]:
    data = kit.data.get("bias_resistor", {})
    try:
        return tuple(float(data[key]) for key in ("ohm_per_sq", "weff_um", "dl_um", "heads_ohm"))
    except (KeyError, TypeError, ValueError):
        raise OlarectError(f"kit {kit.name}: [bias_resistor] with ohm_per_sq, weff_um, dl_um and heads_ohm is "
                           f"missing from olarect/kits/{kit.name}.toml") from None


def resistor_length_um(kit: Kit, r_ohm: float) -> float:
    """Drawn body length of the kit's bias resistor for a value at tt, 27 C."""
    rsh, weff, dl, heads = _resistor_model(kit)
    if r_ohm <= heads:
        raise OlarectError(f"a {r_ohm:.4g} ohm resistor is below the kit resistor's heads ({heads:g} ohm)")
    return (r_ohm - heads) * weff / rsh + dl


def resistor_value_ohm(kit: Kit, l_um: float) -> float:
    """The kit's bias resistor of a drawn body length, at tt, 27 C."""
    rsh, weff, dl, heads = _resistor_model(kit)
    return rsh * (l_um - dl) / weff + heads


def passive(kit: Kit, role: str, name: str, nodes: dict[str, str], **sizes: float) -> str:
    pattern = kit.data.get("spice", {}).get(role)
    if not pattern:
        raise OlarectError(f"kit {kit.name}: instance line '{role}' is missing from [spice] in "
                           f"olarect/kits/{kit.name}.toml")
    return pattern.format(name=name, **nodes, **{key: f"{value:.6g}" for key, value in sizes.items()})


def _sizes(record: dict[str, Any], section: str, keys: tuple[str, ...]) -> dict[str, Any]:
    try:
        return {key: record[section][key] for key in keys}
    except KeyError as error:
        raise OlarectError(f"design record: [{section}] {error} is missing") from None


def tcd_lines(kit: Kit, record: dict[str, Any], tcd: Tcd, stages: int, bias: float | Branch,
              network: str) -> list[str]:
    """One TCD: main device, bulk switches, well tie and junctions, and either an ideal gate bias (a float) or
    its real branch. Every n-TCD's deep n-well sits on VDD, which no node of this chain exceeds."""
    a, k, g = node(tcd.anode, stages), node(tcd.cathode, stages), tcd.gate
    i = tcd.name
    if tcd.kind == "n":
        cell = _sizes(record, "tcd_n", ("mn_w_um", "mn_l_um", "mn_nf", "mbn_w_um", "mbn_l_um", "mbn_nf",
                                        "swn_w_um", "swn_l_um", "cb_w_um", "cb_l_um"))
        pw = f"pw{i}"
        swn = (cell["swn_w_um"], cell["swn_l_um"])
        lines = [
            spice.instance(kit, "nmos_iso", f"MN{i}", (a, g, k, pw), cell["mn_w_um"], cell["mn_l_um"], cell["mn_nf"]),
            spice.instance(kit, "nmos_iso", f"MSN{i}a", (a, k, pw, pw), *swn),
            spice.instance(kit, "nmos_iso", f"MSN{i}b", (k, a, pw, pw), *swn),
            *wells.tie_lines(record, kit, i, pw, a),
            *wells.junction_lines(kit, record, "tcd_n", i, {"PW": pw, "DNW": DEEP_NWELL_NODE, "VSS": "0"}),
        ]
        if isinstance(bias, Branch):
            supply = node(supply_node(network, tcd, stages), stages)
            return lines + bias_branch(kit, tcd, "nmos_iso", (cell["mbn_w_um"], cell["mbn_l_um"], cell["mbn_nf"]),
                                       a, pw, (supply, g), bias, cell)
        return lines + [f"VB{i} {g} {a} {bias:.4f}"]
    cell = _sizes(record, "tcd_p", ("mp_w_um", "mp_l_um", "mp_nf", "mbp_w_um", "mbp_l_um", "mbp_nf",
                                    "swp_w_um", "swp_l_um", "cb_w_um", "cb_l_um"))
    nw = f"nw{i}"
    swp = (cell["swp_w_um"], cell["swp_l_um"])
    lines = [
        spice.instance(kit, "pmos", f"MP{i}", (a, g, k, nw), cell["mp_w_um"], cell["mp_l_um"], cell["mp_nf"]),
        spice.instance(kit, "pmos", f"MSP{i}a", (nw, k, a, nw), *swp),
        spice.instance(kit, "pmos", f"MSP{i}b", (nw, a, k, nw), *swp),
        *wells.tie_lines(record, kit, i, nw, k),
        *wells.junction_lines(kit, record, "tcd_p", i, {"NW": nw, "VSS": "0"}),
    ]
    if isinstance(bias, Branch):
        sink = node(supply_node(network, tcd, stages), stages)
        return lines + bias_branch(kit, tcd, "pmos", (cell["mbp_w_um"], cell["mbp_l_um"], cell["mbp_nf"]), k, nw,
                                   (g, sink), bias, cell)
    return lines + [f"VB{i} {k} {g} {bias:.4f}"]


def bias_branch(kit: Kit, tcd: Tcd, role: str, size: tuple[float, float, int], source: str, well: str,
                resistor: tuple[str, str], bias: Branch, cell: dict[str, Any]) -> list[str]:
    """The bias transistor diode-connected from the gate to its source terminal (the n-TCD's anode or the
    p-TCD's cathode), the bias resistor between the two nodes given, and CB across the bias transistor."""
    g = tcd.gate
    return [
        spice.instance(kit, role, f"MB{tcd.name}", (g, g, source, well), *size),
        passive(kit, "resistor", f"RB{tcd.name}", {"p": resistor[0], "n": resistor[1], "b": "0"},
                w_um=_resistor_width(kit), l_um=resistor_length_um(kit, bias.r_ohm)),
        passive(kit, "capacitor", f"CB{tcd.name}", {"p": g, "n": source}, w_um=cell["cb_w_um"], l_um=cell["cb_l_um"]),
    ]


def _resistor_width(kit: Kit) -> float:
    try:
        return float(kit.data["bias_resistor"]["w_um"])
    except (KeyError, TypeError, ValueError):
        raise OlarectError(f"kit {kit.name}: [bias_resistor] w_um is missing from olarect/kits/{kit.name}.toml") from None


def stage_capacitors(kit: Kit, record: dict[str, Any], stages: int) -> list[str]:
    cell = _sizes(record, "stage", ("cf_w_um", "cf_l_um", "cs_w_um", "cs_l_um"))
    lines = []
    for stage in range(1, stages + 1):
        lines.append(passive(kit, "capacitor", f"CF{stage}", {"p": "rf", "n": node(2 * stage - 1, stages)},
                             w_um=cell["cf_w_um"], l_um=cell["cf_l_um"]))
        lines.append(passive(kit, "capacitor", f"CS{stage}", {"p": node(2 * stage, stages), "n": "0"},
                             w_um=cell["cs_w_um"], l_um=cell["cs_l_um"]))
    return lines


def bias_expression(tcd: Tcd, stages: int) -> str:
    """Gate-anode for an n-TCD, cathode-gate for a p-TCD."""
    if tcd.kind == "n":
        anode = node(tcd.anode, stages)
        return f"v({tcd.gate})" if anode == "0" else f"v({tcd.gate})-v({anode})"
    return f"v({node(tcd.cathode, stages)})-v({tcd.gate})"


def well_nodes(tcd: Tcd) -> list[str]:
    """The TCD's switched well: the n-TCD's p-well or the p-TCD's n-well."""
    return [f"pw{tcd.name}"] if tcd.kind == "n" else [f"nw{tcd.name}"]


@dataclass(frozen=True)
class Plan:
    """What one multiplier run simulates."""
    name: str
    stages: int
    load_ohm: float
    network: str
    biases: dict[str, float | Branch]
    settle_cycles: int
    start: State | None = None
    steps_per_cycle: int = STEPS_PER_CYCLE
    corner: str = CORNER
    waveforms: bool = False
    temp_c: int = TEMP_C

    @property
    def real(self) -> bool:
        return any(isinstance(bias, Branch) for bias in self.biases.values())


def figure_names(stages: int) -> tuple[str, ...]:
    names = ["vdd_early_v", "vdd_v", "pin_w", "pout_w", "pce_pct", "drift_pct"]
    names += [f"v{index}_v" for index in range(1, 2 * stages)]
    for tcd in tcds(stages):
        names.append(f"vb_{tcd.name}_v")
        names += [f"{well}{window}_v" for well in well_nodes(tcd) for window in ("", "_early")]
    names += [f"{tcd.gate}_v" for tcd in tcds(stages)]
    return tuple(names)


def run(kit: Kit, record: dict[str, Any], plan: Plan) -> spice.Run:
    chain = tcds(plan.stages)
    missing = [tcd.name for tcd in chain if tcd.name not in plan.biases]
    if missing:
        raise OlarectError(f"run {plan.name}: no bias given for {', '.join(missing)}")
    if plan.settle_cycles < 1 or plan.steps_per_cycle < 1:
        raise OlarectError(f"run {plan.name}: settle cycles and steps per cycle must be positive")
    devices = stage_capacitors(kit, record, plan.stages)
    for tcd in chain:
        devices += tcd_lines(kit, record, tcd, plan.stages, plan.biases[tcd.name], plan.network)

    means = [(f"v{index}_v", f"v({node(index, plan.stages)})") for index in range(1, 2 * plan.stages)]
    for tcd in chain:
        means.append((f"vb_{tcd.name}_v", bias_expression(tcd, plan.stages)))
        means += [(f"{well}_v", f"v({well})") for well in well_nodes(tcd)]
        means.append((f"{tcd.gate}_v", f"v({tcd.gate})"))
    early_means = [(f"{well}_early_v", f"v({well})") for tcd in chain for well in well_nodes(tcd)]
    saves = " ".join(["v(rf)", "i(vrf)", "v(vdd)"] + [f"v({node(index, plan.stages)})" for index in range(1, 2 * plan.stages)]
                     + [f"v({tcd.gate})" for tcd in chain] + [f"v({well})" for tcd in chain for well in well_nodes(tcd)])

    period = period_s()
    step = period / plan.steps_per_cycle
    settle = plan.settle_cycles
    if plan.real:
        bias_words = f"real bias branches, {NETWORK_WORDS[plan.network]}"
    else:
        bias_words = "ideal gate bias sources, VBN from anode to gate and VBP from gate to cathode"
    deck = spice.render(
        "multiplier.spice.j2", title=f"{plan.stages}-stage TCD multiplier, {bias_words.split(',')[0]}, "
                                     f"{kit.name} {plan.corner} {plan.temp_c} C",
        stages=plan.stages, bias_words=bias_words, bias_names=", ".join(f"vb_{tcd.name}_v" for tcd in chain),
        start_words="the given node voltages" if plan.start else "zero state",
        models=spice.model_lines(kit, plan.corner) + wells.model_lines(kit, plan.corner), temp_c=plan.temp_c,
        amplitude_v=AMPLITUDE_V,
        frequency_hz=f"{FREQUENCY_HZ:.6g}", load_ohm=f"{plan.load_ohm:.6g}", devices=devices,
        ic=initial_conditions(plan, chain), saves=saves, settle_cycles=settle, window_cycles=WINDOW_CYCLES,
        step_s=f"{step:.6e}", early_s=f"{settle * period:.9e}", window_s=f"{(settle + WINDOW_CYCLES) * period:.9e}",
        stop_s=f"{(settle + 2 * WINDOW_CYCLES) * period:.9e}", means=means, early_means=early_means,
        waveforms=plan.waveforms)
    return spice.Run(plan.name, deck, figure_names(plan.stages))


def initial_conditions(plan: Plan, chain: list[Tcd]) -> str:
    """Chain nodes at their given means; real gates at the anode plus the bias the last run measured."""
    if plan.start is None:
        return ""
    values = {node(index, plan.stages): volts for index, volts in plan.start.nodes.items() if index > 0}
    if plan.real:
        for tcd in chain:
            key = f"{tcd.gate}_v"
            if key in plan.start.others:
                values[tcd.gate] = plan.start.others[key]
    for tcd in chain:
        for well in well_nodes(tcd):
            if f"{well}_v" in plan.start.others:
                values[well] = plan.start.others[f"{well}_v"]
    return " ".join(f"v({name})={volts:.4f}" for name, volts in values.items())


def state(figures: dict[str, float], stages: int) -> State:
    nodes = {0: 0.0, 2 * stages: figures["vdd_v"]}
    nodes.update({index: figures[f"v{index}_v"] for index in range(1, 2 * stages)})
    others = {key: value for key, value in figures.items()
              if key.startswith(("g", "pw", "nw")) and not key.endswith("_early_v")}
    return State(nodes, others)


def biases_measured(figures: dict[str, float], stages: int) -> dict[str, float]:
    return {tcd.name: figures[f"vb_{tcd.name}_v"] for tcd in tcds(stages)}
