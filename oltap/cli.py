import argparse
import sys
from pathlib import Path

from . import ROOT


def draw(args):
    from . import lef, schematic, verilog
    from .cells import read_cells
    from .layout import Context, write_gds

    cells = read_cells(args.table)
    names = args.cells or list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise SystemExit(f"oltap draw: no row for {', '.join(unknown)} in {args.table}")
    build = Path(args.build)
    ctx = Context()
    for name in names:
        cell = cells[name]
        gds, shapes, width = write_gds(cell, build / "gds", ctx)
        schematic.write(cell, build / "cdl")
        lef.write(cell, gds, build / "lef", ctx.kit, ctx.template)
        if cell.family == "threshold":
            verilog.write(cell, build / "verilog")
        print(f"{name}: {width / 1000:.2f} by {ctx.template.height / 1000:.2f} um, {gds}")


def dclevels(args):
    from .dclevels import main as run
    run(args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="oltap")
    commands = parser.add_subparsers(dest="command", required=True)
    p = commands.add_parser("draw", help="layout, schematic, LEF and Verilog of the cell table's cells")
    p.add_argument("cells", nargs="*")
    p.add_argument("--table", default=str(ROOT / "cells.toml"))
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(run=draw)
    p = commands.add_parser("dclevels", help="levels of W, trip points, margins and mismatch from ngspice DC runs of the schematic")
    p.add_argument("--cell", default="olt_tg3of5_1")
    p.add_argument("--out", default=str(ROOT / "doc" / "dc_levels.md"))
    p.add_argument("--table", default=str(ROOT / "cells.toml"))
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(run=dclevels)
    args = parser.parse_args(argv)
    args.run(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
