import argparse
import os
import shutil
import sys
import tempfile
import traceback
from pathlib import Path

from . import ROOT

VIEWS = {"gds": ".gds", "cdl": ".cdl", "lef": ".lef", "verilog": ".v"}


def project_errors():
    from .cells import CellTableError
    from .devices import DeviceError
    from .kit import KitError
    from .layout import LayoutError
    from .lef import LefError
    from .template import TemplateError

    return (CellTableError, LayoutError, DeviceError, LefError, KitError, TemplateError)


def draw_views(cells, names, folder):
    """Every view of the named cells into folder, which is fresh; returns (name, width) per cell."""
    from . import lef, schematic, verilog
    from .layout import Context, write_gds

    for view in VIEWS:
        (folder / view).mkdir()
    ctx = Context()
    drawn = []
    for name in names:
        cell = cells[name]
        gds, shapes, width = write_gds(cell, folder / "gds", ctx)
        schematic.write(cell, folder / "cdl")
        lef.write(cell, gds, folder / "lef", ctx.kit, ctx.template)
        if cell.family == "threshold":
            verilog.write(cell, folder / "verilog")
        drawn.append((name, width))
    return drawn, ctx.template.height


def replace_views(build, staged, names, whole):
    """Move the staged views into build.

    A whole draw replaces each view folder, so files of rows no longer in the table go. A draw of
    some cells replaces only their files, and removes a view that the cell no longer has. Extracted
    netlists of the cells drawn are removed."""
    old = staged / "old"
    old.mkdir()

    # an extracted netlist of an earlier layout would otherwise stand beside the new GDS until the next extraction
    extracted = build / "extracted"
    if whole and extracted.exists():
        os.replace(extracted, old / "extracted")
    elif extracted.exists():
        for name in names:
            for path in extracted.glob(f"{name}.*"):
                path.unlink()

    for view, suffix in VIEWS.items():
        target = build / view
        if whole:
            if target.exists():
                os.replace(target, old / view)
            os.replace(staged / view, target)
            continue
        target.mkdir(exist_ok=True)
        for name in names:
            path = staged / view / f"{name}{suffix}"
            if path.exists():
                os.replace(path, target / path.name)
            elif (target / path.name).exists():
                (target / path.name).unlink()


def draw(args):
    from .cells import read_cells

    cells = read_cells(args.table)
    names = list(dict.fromkeys(args.cells)) or list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise SystemExit(f"oltap draw: no row for {', '.join(unknown)} in {args.table}")

    # every view is drawn into a fresh folder beside the views and moved in only when every cell drew,
    # so a failure leaves the previous views as they were
    build = Path(args.build)
    build.mkdir(parents=True, exist_ok=True)
    staged = Path(tempfile.mkdtemp(prefix=".draw-", dir=build))
    try:
        drawn, height = draw_views(cells, names, staged)
        replace_views(build, staged, names, whole=not args.cells)
    finally:
        shutil.rmtree(staged, ignore_errors=True)
    for name, width in drawn:
        print(f"{name}: {width / 1000:.2f} by {height / 1000:.2f} um, {build / 'gds' / (name + '.gds')}")


def dclevels(args):
    from .dclevels import main as run
    run(args)


def one_line(error):
    return " ".join(line.strip() for line in str(error).splitlines() if line.strip())


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--debug", action="store_true", help="print the traceback of an error")
    parser = argparse.ArgumentParser(prog="oltap")
    commands = parser.add_subparsers(dest="command", required=True)
    p = commands.add_parser("draw", parents=[common],
                            help="layout, schematic, LEF and Verilog of the cell table's cells")
    p.add_argument("cells", nargs="*")
    p.add_argument("--table", default=str(ROOT / "cells.toml"))
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(run=draw)
    p = commands.add_parser("dclevels", parents=[common],
                            help="levels of W, trip points, margins and mismatch from ngspice DC runs of the schematic")
    p.add_argument("--cell", default="olt_tg3of5_1")
    p.add_argument("--out", default=str(ROOT / "doc" / "dc_levels.md"))
    p.add_argument("--table", default=str(ROOT / "cells.toml"))
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(run=dclevels)
    args = parser.parse_args(argv)
    errors = project_errors()
    try:
        args.run(args)
    except errors as error:
        if args.debug:
            traceback.print_exc()
        print(f"oltap {args.command}: {one_line(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
