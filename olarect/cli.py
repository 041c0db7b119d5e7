"""The olarect command"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path
from typing import Any

from .errors import OlarectError


def _layout(args: argparse.Namespace) -> None:
    from .layout import CELLS, draw_layouts, write_gds
    layouts = draw_layouts(args.kit, tuple(args.cell or CELLS))
    for cell, layout in layouts.items():
        print(f"wrote {write_gds(layout, Path(args.out) / args.kit / 'gds' / f'{cell}.gds')}")


def _schematic(args: argparse.Namespace) -> None:
    from .macro import write
    for path in write(args.kit, Path(args.out) if args.out else None):
        print(f"wrote {path}")


def _bench(args: argparse.Namespace) -> int:
    from . import bench
    bench.known(args.bench)
    if args.bench == "vmin":
        found = bench.run_vmin(args.kit, args.corner, Path(args.out))
        for result in found:
            print(f"vmin {args.kit} {args.corner} {result.words()}")
        return 0 if all(result.vin_mv is not None for result in found) else 1
    result = bench.run(args.kit, args.bench, args.corner, Path(args.out))
    bench.print_load(args.kit, args.corner, result)
    return 0 if result.settled else 1


def _state(args: argparse.Namespace) -> None:
    from .bench import SOLVE_CYCLES, solve
    from .size import parse_ohm
    from .sweep import run_commit
    load_ohm = parse_ohm(args.load)
    state, settling = solve(args.kit, load_ohm, Path(args.out))
    print(f"# From `olarect state --kit {args.kit} --load {args.load}` at commit {run_commit(Path.cwd())}: 0.5 V, tt 27 C, "
          f"{SOLVE_CYCLES} cycles from [state], {settling.words()}.")
    print(f"[state_{args.load}]")
    for key, value in state.items():
        print(f"{key} = {value:.4f}")


def _deck(args: argparse.Namespace) -> None:
    from .bench import finished_deck
    text = finished_deck(args.kit, args.bench, Path(args.netlist))
    from .files import write_whole
    print(f"wrote {write_whole(Path(args.out), text)}")


def _sizes(args: argparse.Namespace) -> None:
    from .design import record_path
    from .kit import load_kit
    from .schematic import write_sizes_tcl
    load_kit(args.kit)
    out = Path(args.out) / args.kit / "xschem" / "sizes.tcl"
    write_sizes_tcl(args.kit, record_path(args.kit), out)
    print(f"wrote {out}")


def _wells(args: argparse.Namespace) -> None:
    from .kit import load_kit
    from .wells import write_models
    kit = load_kit(args.kit)
    out = Path(args.out) / args.kit / "models" / "wells.spice"
    command = f"olarect wells --kit {args.kit}" + _options(args, ("corner", "out"))
    print(f"wrote {write_models(kit, args.corner, out, command)}")


def _check(args: argparse.Namespace) -> int:
    from .isolation import run
    from .kit import load_kit
    return run(args.command, Path(args.gds), args.cell, load_kit(args.kit, need_pdk=False))


def _implants(args: argparse.Namespace) -> int:
    from .implants import run
    from .kit import load_kit
    return run(Path(args.gds), args.cell, load_kit(args.kit, need_pdk=False))


def _marker(args: argparse.Namespace) -> int:
    from .kit import load_kit
    from .marker import run
    return run(Path(args.gds), args.cell, load_kit(args.kit, need_pdk=False))


def _sweep(args: argparse.Namespace) -> int:
    from .sweep import default_cores
    from .sweep_report import run
    if args.cores is None:
        args.cores = default_cores()
    command = f"olarect sweep --kit {args.kit} --cores {args.cores}" + _options(args, ("record", "out", "doc"))
    return run(args.kit, args.cores, Path(args.out), Path(args.doc) if args.doc else None, command,
               Path(args.record) if args.record else None)


DEFAULTS = {"out": "build", "steps_per_cycle": 100, "corner": "tt"}


def _options(args: argparse.Namespace, names: tuple[str, ...]) -> str:
    """The options given away from their defaults, as the command line that names a run."""
    words = ""
    for name in names:
        value = getattr(args, name)
        if value is not None and value != DEFAULTS.get(name):
            words += f" --{name.replace('_', '-')} {value}"
    return words


def _size(args: argparse.Namespace) -> int:
    from .kit import load_kit
    from .release1 import write_dead_chain
    from .size import DeadChain, output_path, parse_ohm, parse_vb_opt, size, write_result
    from .sweep import default_cores, run_commit
    load_ohm = parse_ohm(args.load)
    cores = args.cores or default_cores()
    kit = load_kit(args.kit)
    root = Path.cwd()
    if args.sweep and args.vb_opt:
        raise OlarectError("give --sweep or --vb-opt, not both")
    vb_opt = parse_vb_opt(args.vb_opt) if args.vb_opt else None
    sweep = None if vb_opt else Path(args.sweep) if args.sweep else Path(args.out) / "olarect" / args.kit / "summary.toml"
    command = (f"olarect size --kit {args.kit} --stages {args.stages} --load {args.load}"
               + _options(args, ("record", "sweep", "vb_opt", "out")))
    record_file = Path(args.record) if args.record else None
    commit = run_commit(root)
    try:
        result = size(args.kit, args.stages, load_ohm, sweep, Path(args.out) / "olarect" / args.kit, cores, record_file,
                      vb_opt)
    except DeadChain as dead:
        if args.doc and dead.sizing is not None:
            print(f"wrote {write_dead_chain(Path(args.doc), args.kit, dead, command, commit, kit)}")
        raise
    path = output_path(args.kit, args.stages, load_ohm, root, Path(args.out), record_file)
    write_result(result, kit, path, command, commit)
    print(f"wrote {path}")
    return 0


def _verify(args: argparse.Namespace) -> int:
    from .release1 import write_proof
    from .size import load_words, output_path, parse_ohm, read_result
    from .sweep import default_cores, run_commit
    from .verify import report, verify, write_outcomes
    load_ohm = parse_ohm(args.load)
    root = Path.cwd()
    record_file = Path(args.record) if args.record else None
    result_path = (Path(args.result) if args.result else
                   output_path(args.kit, args.stages, load_ohm, root, Path(args.out), record_file))
    command = (f"olarect verify --kit {args.kit} --stages {args.stages} --load {args.load}"
               + _options(args, ("record", "result", "steps_per_cycle", "out")))
    out = Path(args.out) / "olarect" / args.kit
    # Refuse a result for another chain before any run
    sized = read_result(result_path, args.kit)
    if int(sized["stages"]) != args.stages or abs(float(sized["load_ohm"]) - load_ohm) > 1e-6 * load_ohm:
        raise OlarectError(f"sizing result {result_path} is for {sized['stages']} stages into "
                           f"{load_words(float(sized['load_ohm']))}, not {args.stages} into {args.load}")
    result, outcomes = verify(args.kit, result_path, out, args.cores or default_cores(), args.steps_per_cycle,
                              record_file=record_file)
    lines, passed = report(args.kit, result, outcomes)
    print("\n".join(lines))
    commit = run_commit(root)
    path = out / f"verify-{args.stages}x{load_words(load_ohm)}-{args.steps_per_cycle}steps.toml"
    write_outcomes(outcomes, path, command, commit)
    print(f"wrote {path}")
    if args.doc:
        print(f"wrote {write_proof(Path(args.doc), args.kit, result, outcomes, command, commit)}")
    return 0 if passed else 1


def _chain_command(sub: Any, name: str, words: str, doc_words: str, record_words: str) -> argparse.ArgumentParser:
    """The options that `olarect size` and `olarect verify` share."""
    command = sub.add_parser(name, help=words)
    command.add_argument("--kit", required=True)
    command.add_argument("--stages", type=int, required=True)
    command.add_argument("--load", required=True, help="load resistance, such as 500k")
    command.add_argument("--cores", type=int, help="ngspice runs side by side (default: every usable core)")
    command.add_argument("--out", default="build")
    command.add_argument("--doc", help=doc_words)
    command.add_argument("--record", help=record_words)
    return command


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="olarect", description="Sizing and layout of TCD/ISC CMOS rectifiers.")
    sub = top.add_subparsers(dest="command", required=True)
    layout = sub.add_parser("layout", help="draw cells from the design record into build/K/gds/")
    layout.add_argument("--kit", required=True)
    layout.add_argument("--cell", action="append", help="one cell (repeatable); default: every cell")
    layout.add_argument("--out", default="build")
    layout.set_defaults(run=_layout)
    sizes = sub.add_parser("sizes", help="write build/K/xschem/sizes.tcl, the sizes the schematics read")
    sizes.add_argument("--kit", required=True)
    sizes.add_argument("--out", default="build")
    sizes.set_defaults(run=_sizes)
    schematic = sub.add_parser("schematic", help="write the stage and rect5 schematics and symbols into xschem/K/")
    schematic.add_argument("--kit", required=True)
    schematic.add_argument("--out", help="folder for the files (default: xschem/KIT); it must hold the leaf symbols")
    schematic.set_defaults(run=_schematic)
    bench = sub.add_parser("bench", help="run a testbench deck on the rect5 schematic at one locked corner")
    bench.add_argument("bench", help="load or vmin")
    bench.add_argument("--kit", required=True)
    bench.add_argument("--corner", required=True, help="a corner of the kit's specification table, such as tt")
    bench.add_argument("--out", default="build")
    bench.set_defaults(run=_bench)
    state = sub.add_parser("state", help="settle the record's rect5 into another load and print the state as TOML")
    state.add_argument("--kit", required=True)
    state.add_argument("--load", required=True, help="load resistance, such as 500k")
    state.add_argument("--out", default="build")
    state.set_defaults(run=_state)
    deck = sub.add_parser("deck", help="write xschem's testbench netlist as a plain deck under benches/K/")
    deck.add_argument("--kit", required=True)
    deck.add_argument("--bench", required=True)
    deck.add_argument("--netlist", required=True)
    deck.add_argument("--out", required=True)
    deck.set_defaults(run=_deck)
    wells = sub.add_parser("wells", help="write build/K/models/wells.spice, the junction models of the wells")
    wells.add_argument("--kit", required=True)
    wells.add_argument("--corner", default="tt", help="process corner of the junction multipliers (default tt)")
    wells.add_argument("--out", default="build")
    wells.set_defaults(run=_wells)
    sweep = sub.add_parser("sweep", help="half-wave TCD sweep: VCE, PCE, VT and the optimum gate bias of each TCD type")
    sweep.add_argument("--kit", required=True)
    sweep.add_argument("--cores", type=int, help="ngspice runs side by side (default: every usable core)")
    sweep.add_argument("--out", default="build")
    sweep.add_argument("--doc", help="folder for sweep-K.md and its plot")
    sweep.add_argument("--record", help="design record to sweep (default: designs/KIT.toml)")
    sweep.set_defaults(run=_sweep)
    size = _chain_command(sub, "size", "bias resistors of an N-stage multiplier from its solved node voltages",
                          "folder for release1-K.md when the sizing raises for a dead chain",
                          "design record to size (default: designs/KIT.toml)")
    size.add_argument("--sweep", help="sweep summary with the optimum VB (default: OUT/olarect/KIT/summary.toml)")
    size.add_argument("--vb-opt", help="VBN_opt,VBP_opt in volts instead of a sweep summary, for a what-if variant")
    size.set_defaults(run=_size)
    check = _chain_command(sub, "verify", "measure every TCD's bias with the sized branches, ISC and own-stage",
                           "folder for release1-K.md", "design record that was sized (default: designs/KIT.toml)")
    check.add_argument("--result", help="sizing result (default: where `olarect size` wrote it)")
    check.add_argument("--steps-per-cycle", type=int, default=100, help="time steps per RF cycle (default 100)")
    check.set_defaults(run=_verify)
    for name, words in (("isolation", "every NMOS gate inside the kit's isolation well with its enclosure"),
                        ("taps", "every well and the substrate tied to a contacted tap within latch-up reach")):
        check = sub.add_parser(name, help=words)
        check.add_argument("gds")
        check.add_argument("--kit", required=True)
        check.add_argument("--cell", required=True)
        check.set_defaults(run=_check)
    check = sub.add_parser("implants", help="the urpm, psdm and npc enclosure of every SKY130 res_xhigh_po body")
    check.add_argument("gds")
    check.add_argument("--kit", required=True)
    check.add_argument("--cell", help="cell to check (default: the file's one top cell)")
    check.set_defaults(run=_implants)
    check = sub.add_parser("marker", help="every diffusion and tap of a SKY130 5 V cell inside hvi by diff/tap.22")
    check.add_argument("gds")
    check.add_argument("--kit", required=True)
    check.add_argument("--cell", help="cell to check (default: the file's one top cell)")
    check.set_defaults(run=_marker)
    return top


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        status = args.run(args)
    except OlarectError as error:
        print(f"olarect: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
