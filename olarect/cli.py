"""The olarect command"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import OlarectError


def _layout(args: argparse.Namespace) -> None:
    from .layout import CELLS, draw_layouts, write_gds
    layouts = draw_layouts(args.kit, tuple(args.cell or CELLS))
    for cell, layout in layouts.items():
        print(f"wrote {write_gds(layout, Path(args.out) / args.kit / 'gds' / f'{cell}.gds')}")


def _sizes(args: argparse.Namespace) -> None:
    from .design import record_path
    from .kit import load_kit
    from .schematic import write_sizes_tcl
    load_kit(args.kit)
    out = Path(args.out) / args.kit / "xschem" / "sizes.tcl"
    write_sizes_tcl(args.kit, record_path(args.kit), out)
    print(f"wrote {out}")


def _check(args: argparse.Namespace) -> int:
    from .isolation import run
    from .kit import load_kit
    return run(args.command, Path(args.gds), args.cell, load_kit(args.kit, need_pdk=False))


def _sweep(args: argparse.Namespace) -> int:
    from .sweep import default_cores
    from .sweep_report import run
    if args.cores is None:
        args.cores = default_cores()
    command = f"olarect sweep --kit {args.kit} --cores {args.cores}" + (f" --doc {args.doc}" if args.doc else "")
    return run(args.kit, args.cores, Path(args.out), Path(args.doc) if args.doc else None, command)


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
    sweep = sub.add_parser("sweep", help="half-wave TCD sweep: VCE, PCE, VT and the optimum gate bias of each TCD type")
    sweep.add_argument("--kit", required=True)
    sweep.add_argument("--cores", type=int, help="ngspice runs side by side (default: every usable core)")
    sweep.add_argument("--out", default="build")
    sweep.add_argument("--doc", help="folder for sweep-K.md and its plot")
    sweep.set_defaults(run=_sweep)
    for name, words in (("isolation", "every NMOS gate inside the kit's isolation well with its enclosure"),
                        ("taps", "every well and the substrate tied to a contacted tap within latch-up reach")):
        check = sub.add_parser(name, help=words)
        check.add_argument("gds")
        check.add_argument("--kit", required=True)
        check.add_argument("--cell", required=True)
        check.set_defaults(run=_check)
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
