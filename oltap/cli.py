import argparse
import os
import shutil
import sys
import tempfile
import traceback
from pathlib import Path

from . import ROOT
from .files import NewFolders, build_folder_problem

# the Verilog models come from oltap characterise, with the delays of the typical Liberty
VIEWS = {"gds": ".gds", "cdl": ".cdl", "lef": ".lef"}


def project_errors():
    from .cells import CellTableError
    from .devices import DeviceError
    from .kit import KitError
    from .layout import LayoutError
    from .lef import LefError
    from .template import TemplateError
    from .characterise import CharacteriseError
    from .spice import SpiceError
    from .block import BlockError
    from .block.taps import TapError
    from .sizing import SizingError

    return (CellTableError, LayoutError, DeviceError, LefError, KitError, TemplateError, CharacteriseError, SpiceError,
            BlockError, TapError, SizingError)


def draw_views(cells, names, folder):
    """Every view of the named cells into folder, which is fresh; returns (name, width) per cell."""
    from . import lef, schematic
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
        drawn.append((name, width))
    check_pitch(cells, dict(drawn), ctx)
    return drawn, ctx.template.height


def check_pitch(cells, widths, ctx):
    """The template's bit pitch against the slices of the five-tap filter, drawing those not drawn in this run."""
    from .layout import LayoutError, draw

    widths = dict(widths)
    for part in ctx.template["slices"]["filter"]:
        for name in part:
            if name not in widths and name in cells:
                widths[name] = draw(cells[name], ctx)[1]
    problem = ctx.template.pitch_problem(widths)
    if problem:
        raise LayoutError(problem)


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
    with NewFolders(args.build) as build:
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


def characterise(args):
    from .characterise.command import main as run
    run(args)


def waveform(args):
    from .characterise.waveform import main as run
    run(args)


def chardoc(args):
    from .characterise.report import doc
    doc(args)


def ringstudy(args):
    from .characterise.ringstudy import main as run
    run(args)


def block(args):
    from .block.flow import main as run
    run(args)


def blockdoc(args):
    from .block.report import doc
    doc(args)


def taps(args):
    from .block.taps import main as run
    run(args)


def size(args):
    from .sizing.report import write
    from .sizing.study import study
    write(study(args), args)
    print(f"{args.out}: written")


def ffsize(args):
    from .sizing.ffdoc import after_sizing
    from .sizing.flipflop import study, table_lines
    record = study(args)
    after_sizing(record, args)
    print("\n".join(table_lines(record)))


def ffdoc(args):
    from .sizing.ffdoc import main as run
    run(args)


def add_paths(parser, config=True):
    parser.add_argument("--table", default=str(ROOT / "cells.toml"))
    parser.add_argument("--build", default=str(ROOT / "build"))
    if config:
        parser.add_argument("--config", default=str(ROOT / "signoff" / "oltap.toml"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "oltap.limits.toml"))


def one_line(error):
    return " ".join(line.strip() for line in str(error).splitlines() if line.strip())


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--debug", action="store_true", help="print the traceback of an error")
    parser = argparse.ArgumentParser(prog="oltap")
    commands = parser.add_subparsers(dest="command", required=True)
    p = commands.add_parser("draw", parents=[common],
                            help="layout, schematic and LEF of the cell table's cells")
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
    p = commands.add_parser("characterise", parents=[common],
                            help="Liberty and timed Verilog of the logic cells from ngspice runs of their extracted netlists")
    p.add_argument("cells", nargs="*")
    p.add_argument("--corners", nargs="*", help="corner names of the limits file (default: all)")
    add_paths(p)
    p.set_defaults(run=characterise)
    p = commands.add_parser("waveform", parents=[common],
                            help="the normalised input edge for [models] waveform, from a chain of the cell's extracted netlist")
    p.add_argument("--cell", default="olt_tg3of5_1")
    p.add_argument("--corner", default="typ_1p20V_25C")
    p.add_argument("--state", help="side state of the chain, as printed (default: the first sensitising one)")
    add_paths(p, config=False)
    p.set_defaults(run=waveform)
    p = commands.add_parser("ringstudy", parents=[common],
                            help="a ring of the cell against its Liberty, with the normalised waveform and with a ramp")
    add_paths(p)
    p.set_defaults(run=ringstudy)
    p = commands.add_parser("chardoc", parents=[common],
                            help="doc/characterisation.md from the characteriser's records, Liberty and ring study")
    p.add_argument("--cell", default="olt_tg3of5_1")
    p.add_argument("--out", default=str(ROOT / "doc" / "characterisation.md"))
    p.add_argument("--timing", action="append", help="a measured run as 'label;cores;seconds'")
    add_paths(p, config=False)
    p.set_defaults(run=chardoc)
    p = commands.add_parser("block", parents=[common],
                            help="olt_osf5 placed and routed by OpenROAD-flow-scripts, with its slack, counts and tap distances")
    p.add_argument("--cores", type=int, help="cores for the flow (default: those this process may use)")
    add_paths(p, config=False)
    p.set_defaults(run=block)
    p = commands.add_parser("blockdoc", parents=[common], help="doc/block.md from the record of `oltap block`")
    p.add_argument("--out", default=str(ROOT / "doc" / "block.md"))
    p.add_argument("--timing", action="append", help="a measured run as 'label;cores;seconds'")
    add_paths(p, config=False)
    p.set_defaults(run=blockdoc)
    p = commands.add_parser("taps", parents=[common],
                            help="largest distance from an active area to a well or substrate tie in a placed DEF")
    from .block.taps import add_arguments
    add_arguments(p)
    p.set_defaults(run=taps)
    p = commands.add_parser("size", parents=[common],
                            help="device fits, width-ratio bounds and the search for every threshold gate; doc/sizing.md")
    p.add_argument("cells", nargs="*", help="threshold gates of the cell table (default: all, drawn or not)")
    p.add_argument("--out", default=str(ROOT / "doc" / "sizing.md"))
    add_paths(p, config=False)
    p.set_defaults(run=size)
    p = commands.add_parser("ffsize", parents=[common],
                            help="first widths of the flip-flop from transient runs of its schematic; doc/flipflop.md")
    p.add_argument("cell", nargs="?", default="olt_dff_1", help="flip-flop row of the cell table")
    p.add_argument("--corners", nargs="*", help="corner names of the limits file (default: all)")
    p.add_argument("--out", default=str(ROOT / "doc" / "flipflop.md"))
    add_paths(p)
    p.set_defaults(run=ffsize)
    p = commands.add_parser("ffdoc", parents=[common],
                            help="doc/flipflop.md from the flip-flop's sizing record, with its Liberty figures by "
                                 "OpenSTA against the kit's flip-flop and an ngspice check of the kit's figures")
    p.add_argument("--out", default=str(ROOT / "doc" / "flipflop.md"))
    add_paths(p)
    p.set_defaults(run=ffdoc)
    p = commands.add_parser("monotonic", parents=[common],
                            help="delay of every delay cell with select pins rising with its select code in the Liberty")
    p.add_argument("libraries", nargs="*",
                   help="Liberty files (default: build/lib/oltap_CORNER.lib of every corner in the limits file)")
    add_paths(p, config=False)
    from .monotonic import main as monotonic
    p.set_defaults(run=monotonic)

    def dlysize(args):
        from .sizing.dlydoc import sizing_main
        sizing_main(args)

    def dlydoc(args):
        from .sizing.dlydoc import main as run
        run(args)

    p = commands.add_parser("dlysize", parents=[common],
                            help="stack heights and widths of the delay unit and olt_dly2_1's output inverter from "
                                 "transient runs of the schematic; doc/delay.md")
    p.add_argument("--out", default=str(ROOT / "doc" / "delay.md"))
    p.add_argument("--lef", default=str(ROOT / "lef"), help="folder of the delay cells' LEF views")
    add_paths(p)
    p.set_defaults(run=dlysize)
    p = commands.add_parser("dlydoc", parents=[common],
                            help="doc/delay.md from the delay sizing record, with the delay cells' Liberty figures by "
                                 "OpenSTA against the kit's delay gates and an ngspice check of a kit figure")
    p.add_argument("--out", default=str(ROOT / "doc" / "delay.md"))
    p.add_argument("--lef", default=str(ROOT / "lef"), help="folder of the delay cells' LEF views")
    add_paths(p)
    p.set_defaults(run=dlydoc)
    p = commands.add_parser("gapbench", parents=[common], help="the gap bench deck benches/gap_NAME.sp of threshold gates")
    from .sizing.gapbench import add_arguments as gap_arguments, main as gapbench
    gap_arguments(p)
    p.set_defaults(run=gapbench)
    args = parser.parse_args(argv)
    errors = project_errors()
    problem = build_folder_problem(args.build) if getattr(args, "build", None) else None
    if problem:
        print(f"oltap {args.command}: {problem}", file=sys.stderr)
        return 1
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
