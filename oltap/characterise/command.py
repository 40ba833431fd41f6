import json
import os
import shutil
import tempfile
from pathlib import Path

from .. import ROOT, verilog
from ..cells import read_cells
from ..kit import Kit
from . import CharacteriseError, liberty, runs, sequential
from .library import (COMPARISON, LIBRARY, RING_CELL, characterise_cell, check_kit, check_views, kit_liberty, ring_load,
                      static_runs)
from .model import library_model, units
from .setup import pick_corners, read_corners, read_waveform
from .setup import typical as setup_typical

SPECIFY_NOTE = "each delay is the typical Liberty's cell_rise and cell_fall entry at 0.05 ns input slew and 0.005 pF load"
FLIPFLOP_NOTE = ("the typical Liberty's clock-to-Q entry at 0.05 ns clock slew and 0.005 pF load; setup, hold and "
                 "pulse widths interpolated at 0.05 ns on both pins")
VIEWS = (("lib", "*.lib"), ("verilog", "*.v"), ("characterise", "*.json"))
FAMILIES = ("threshold", "flipflop", "delay")


def shown(path):
    """A path as written into a view: relative to the project's root where it lies inside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT.resolve()))
    except ValueError:
        return str(path)


def logic_cells(cells, names, table):
    chosen = names or [name for name, cell in cells.items() if cell.family in FAMILIES]
    if not chosen:
        raise CharacteriseError(f"cell table {table} has no drawn row of the families {', '.join(FAMILIES)} to characterise")
    for name in chosen:
        if name not in cells:
            raise CharacteriseError(f"cell table {table} has no row for {name}")
        if cells[name].family not in FAMILIES:
            raise CharacteriseError(f"cell table {table} row [{name}] has no function to characterise")
    return [cells[name] for name in chosen]


def comparison_entry(table, where):
    """The table's entry at the kit comparison point, which must be a grid point."""
    try:
        return liberty.entry(table, COMPARISON.slew, COMPARISON.load, where)
    except liberty.LibertyError:
        raise CharacteriseError(f"{where}: the kit comparison point is not in the table's index") from None


def looked_up(tables, key, where):
    if key not in tables:
        raise CharacteriseError(f"{where}: no {' '.join(key[1:])} table")
    return tables[key]


def specify_timing(cell, parsed, where):
    """The specify figures of a cell from the typical Liberty: a gate's or a delay cell's path delays, or a
    flip-flop's clock-to-Q at the comparison point with its constraints at the comparison slew on both pins."""
    if cell.family in ("threshold", "delay"):
        return specify_delays(cell, parsed, where)
    pins = sequential.pins_of(cell)
    output = pins.output
    rise, fall = (comparison_entry(looked_up(parsed["tables"], (cell.name, output, pins.clock, kind), where), f"{where} {kind}")
                  for kind in ("cell_rise", "cell_fall"))
    constraints = parsed["constraints"]
    slew = COMPARISON.slew
    setup, hold = ({edge: liberty.interpolate(looked_up(constraints, (cell.name, pins.data, pins.clock, kind, f"{edge}_constraint"),
                                                        where), slew, slew) for edge in ("rise", "fall")}
                   for kind in ("setup_rising", "hold_rising"))
    high, low = (liberty.interpolate(looked_up(constraints, (cell.name, pins.clock, pins.clock, "min_pulse_width", kind), where), slew)
                 for kind in ("rise_constraint", "fall_constraint"))
    return FLIPFLOP_NOTE, verilog.Timing(rise, fall, setup, hold, high, low)


def specify_delays(cell, parsed, where):
    """One path for each arc; a select code's path holds under the sdf_cond of the code's timing group."""
    delays = []
    for arc in runs.arcs(cell):
        if arc.code is None:
            tables, key, condition = parsed["tables"], (cell.name, cell.output, arc.pin), None
            here = f"{where} {arc.pin}"
        else:
            key = (cell.name, cell.output, arc.pin, arc.when)
            if key not in parsed["conditions"]:
                raise CharacteriseError(f"{where}: no {arc.pin} to {cell.output} arc for select code {arc.code} "
                                        f"(when {arc.when})")
            tables, condition = parsed["when_tables"], parsed["conditions"][key]["sdf_cond"]
            here = f"{where} {arc.pin} when {arc.when}"
        rise, fall = (comparison_entry(looked_up(tables, (*key, kind), here), f"{here} {kind}")
                      for kind in ("cell_rise", "cell_fall"))
        delays.append(verilog.PathDelay(arc.pin, rise, fall, condition))
    return SPECIFY_NOTE, delays


def replace_views(build, staged):
    """Move the staged Liberty, Verilog and records into build in place of every earlier one.

    The earlier files go aside into the stage first and come back if a move fails, so the views are
    never a mixture of two runs."""
    aside = staged / "old"
    moved, placed = [], []
    for folder, _ in VIEWS:
        (aside / folder).mkdir(parents=True)
        (build / folder).mkdir(parents=True, exist_ok=True)
    try:
        for folder, pattern in VIEWS:
            for path in sorted((build / folder).glob(pattern)):
                os.replace(path, aside / folder / path.name)
                moved.append((folder, path))
        for folder, pattern in VIEWS:
            for path in sorted((staged / folder).glob(pattern)):
                os.replace(path, build / folder / path.name)
                placed.append(build / folder / path.name)
    except BaseException:
        for path in placed:
            path.unlink(missing_ok=True)
        for folder, path in moved:
            os.replace(aside / folder / path.name, path)
        raise


def ring_of(cells, outcomes, corners, waveform, build, kit, table):
    """The ring stage's load that the flip-flops' delay index carries: the ring gate's own, from this run
    where it is characterised and else from its ring pin alone."""
    if RING_CELL in outcomes:
        return outcomes[RING_CELL]["ring"]["load"]
    if RING_CELL not in cells:
        raise CharacteriseError(f"cell table {table} has no row for {RING_CELL}, whose ring stage's load the delay index carries")
    netlist, lef = build / "extracted" / f"{RING_CELL}.spice", build / "lef" / f"{RING_CELL}.lef"
    return ring_load(cells[RING_CELL], netlist, lef, corners, waveform, build / "characterise" / RING_CELL, kit)["load"]


def main(args):
    build = Path(args.build)

    # every input is checked before the first run, and the views are written into a stage that replaces
    # the earlier ones only when every cell and corner is done, so a failure leaves those as they were;
    # a cell named on the command line may be one whose layout is not drawn yet, given its netlist and LEF
    cells = read_cells(args.table, drawn_only=not args.cells)
    chosen = logic_cells(cells, list(dict.fromkeys(args.cells)), args.table)
    corners = read_corners(args.limits)
    corners = pick_corners(corners, args.corners or list(corners), args.limits)
    typical = setup_typical(corners).name
    waveform = read_waveform(args.config)
    kit = Kit()
    kits = {corner.name: liberty.read_kit(kit_liberty(corner.name, kit)) for corner in corners}
    for corner in corners:
        check_kit(kits[corner.name])
        if any(cell.family == "flipflop" for cell in chosen):
            sequential.check_kit_templates(kits[corner.name])
    if units(kits[typical])["time"] != 1e-9:
        raise CharacteriseError(f"{kits[typical].path}: the Verilog models take 1 ns as the Liberty's time unit")
    views = {cell.name: (build / "extracted" / f"{cell.name}.spice", build / "lef" / f"{cell.name}.lef") for cell in chosen}
    for cell in chosen:
        check_views(cell, *views[cell.name])
        if cell.family == "flipflop":
            sequential.pins_of(cell)
            sequential.check_nets(cell, views[cell.name][0])
    if any(cell.family in ("flipflop", "delay") for cell in chosen) and RING_CELL not in views and RING_CELL in cells:
        check_views(cells[RING_CELL], build / "extracted" / f"{RING_CELL}.spice", build / "lef" / f"{RING_CELL}.lef")

    # each netlist is copied once before the first run, because an extraction that rewrites it meanwhile
    # would otherwise give one cell tables from two netlists
    for cell in chosen:
        netlist, lef = views[cell.name]
        copy = build / "characterise" / cell.name / netlist.name
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(netlist, copy)
        views[cell.name] = (copy, lef)
    libraries = {corner.name: build / "lib" / f"{LIBRARY.format(corner=corner.name)}.lib" for corner in corners}

    # the output of every cell follows its function, or holds its state, at every corner before any edge is timed
    static = {}
    for cell in chosen:
        operating = sequential.static_runs if cell.family == "flipflop" else static_runs
        static[cell.name] = operating(cell, views[cell.name][0], corners, build / "characterise" / cell.name)

    outcomes = {}
    for cell in chosen:
        if cell.family == "threshold":
            outcomes[cell.name] = characterise_cell(cell, *views[cell.name], corners, waveform,
                                                    build / "characterise" / cell.name, kit, static=static[cell.name])
    # the delay cells and the flip-flops take the ring gate's stage load into their delay index
    later = [cell for cell in chosen if cell.family in ("delay", "flipflop")]
    ring = ring_of(cells, outcomes, corners, waveform, build, kit, args.table) if later else None
    for cell in later:
        if cell.family == "delay":
            outcomes[cell.name] = characterise_cell(cell, *views[cell.name], corners, waveform,
                                                    build / "characterise" / cell.name, kit, static=static[cell.name],
                                                    index_load=ring)
        else:
            outcomes[cell.name] = sequential.characterise_flipflop(cell, *views[cell.name], corners, waveform,
                                                                   build / "characterise" / cell.name, ring, kit,
                                                                   static=static[cell.name])

    build.mkdir(parents=True, exist_ok=True)
    staged = Path(tempfile.mkdtemp(prefix=".characterise-", dir=build))
    try:
        for folder, _ in VIEWS:
            (staged / folder).mkdir()
        texts = {}
        for corner in corners:
            text = liberty.write(library_model(chosen, outcomes, corner.name, kits[corner.name], shown(args.config)))
            texts[corner.name] = text
            (staged / "lib" / libraries[corner.name].name).write_text(text)
        parsed = liberty.read_model(texts[typical], libraries[typical])
        for cell in chosen:
            verilog.write(cell, staged / "verilog", specify_timing(cell, parsed, f"{libraries[typical]} {cell.name}"))
            (staged / "characterise" / f"{cell.name}.json").write_text(json.dumps(outcomes[cell.name], indent=1) + "\n")
        replace_views(build, staged)
    finally:
        shutil.rmtree(staged, ignore_errors=True)
    for cell in chosen:
        seconds = outcomes[cell.name]["seconds"]
        transients = f", {seconds['transients']} transient runs" if "transients" in seconds else ""
        print(f"{cell.name}: {seconds['processes']} ngspice runs{transients} in {seconds['total']} s on {seconds['cores']} cores")
    for path in libraries.values():
        print(path)
