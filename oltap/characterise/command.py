import json
import os
import shutil
import tempfile
from pathlib import Path

from .. import ROOT, verilog
from ..cells import read_cells
from ..kit import Kit
from . import CharacteriseError, liberty
from .library import COMPARISON, LIBRARY, characterise_cell, kit_liberty
from .model import library_model, units
from .setup import pick_corners, read_corners, read_waveform
from .setup import typical as setup_typical

SPECIFY_NOTE = "each delay is the typical Liberty's cell_rise and cell_fall entry at 0.05 ns input slew and 0.005 pF load"


def shown(path):
    """A path as written into a view: relative to the project's root where it lies inside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT.resolve()))
    except ValueError:
        return str(path)


def logic_cells(cells, names, table):
    chosen = names or [name for name, cell in cells.items() if cell.family == "threshold"]
    for name in chosen:
        if name not in cells:
            raise CharacteriseError(f"cell table {table} has no row for {name}")
        if cells[name].family != "threshold":
            raise CharacteriseError(f"cell table {table} row [{name}] has no function to characterise")
    return [cells[name] for name in chosen]


def comparison_entry(table, where):
    """The table's entry at the kit comparison point, which must be a grid point."""
    try:
        return liberty.entry(table, COMPARISON.slew, COMPARISON.load, where)
    except liberty.LibertyError:
        raise CharacteriseError(f"{where}: the kit comparison point is not in the table's index") from None


def specify_delays(cell, parsed, where):
    delays = []
    for pin in cell.inputs:
        rise = comparison_entry(parsed["tables"][(cell.name, cell.output, pin, "cell_rise")], f"{where} {pin} cell_rise")
        fall = comparison_entry(parsed["tables"][(cell.name, cell.output, pin, "cell_fall")], f"{where} {pin} cell_fall")
        delays.append((pin, rise, fall))
    return SPECIFY_NOTE, delays


def main(args):
    build = Path(args.build)

    # views of an earlier run go first, so that a run that fails, on any input, leaves none that a later step takes as good
    for pattern in ("lib/*.lib", "verilog/*.v", "characterise/*.json"):
        for path in build.glob(pattern):
            path.unlink()

    cells = read_cells(args.table)
    chosen = logic_cells(cells, list(dict.fromkeys(args.cells)), args.table)
    corners = read_corners(args.limits)
    corners = pick_corners(corners, args.corners or list(corners), args.limits)
    typical = setup_typical(corners).name
    waveform = read_waveform(args.config)
    kit = Kit()
    kits = {corner.name: liberty.read_kit(kit_liberty(corner.name, kit)) for corner in corners}
    if units(kits[typical])["time"] != 1e-9:
        raise CharacteriseError(f"{kits[typical].path}: the Verilog models take 1 ns as the Liberty's time unit")
    libraries = {corner.name: build / "lib" / f"{LIBRARY.format(corner=corner.name)}.lib" for corner in corners}

    outcomes = {}
    for cell in chosen:
        outcomes[cell.name] = characterise_cell(
            cell, build / "extracted" / f"{cell.name}.spice", build / "lef" / f"{cell.name}.lef", corners, waveform,
            build / "characterise" / cell.name, kit)

    build.mkdir(parents=True, exist_ok=True)
    staged = Path(tempfile.mkdtemp(prefix=".characterise-", dir=build))
    try:
        texts = {}
        for corner in corners:
            text = liberty.write(library_model(chosen, outcomes, corner.name, kits[corner.name], shown(args.config)))
            texts[corner.name] = text
            (staged / libraries[corner.name].name).write_text(text)
        parsed = liberty.read_model(texts[typical], libraries[typical])
        for cell in chosen:
            verilog.write(cell, staged, specify_delays(cell, parsed, f"{libraries[typical]} {cell.name}"))
            (staged / f"{cell.name}.json").write_text(json.dumps(outcomes[cell.name], indent=1) + "\n")
        for folder in ("lib", "verilog", "characterise"):
            (build / folder).mkdir(parents=True, exist_ok=True)
        for cell in chosen:
            os.replace(staged / f"{cell.name}.json", build / "characterise" / f"{cell.name}.json")
            os.replace(staged / f"{cell.name}.v", build / "verilog" / f"{cell.name}.v")
        for corner in corners:
            os.replace(staged / libraries[corner.name].name, libraries[corner.name])
    finally:
        shutil.rmtree(staged, ignore_errors=True)
    for cell in chosen:
        seconds = outcomes[cell.name]["seconds"]
        print(f"{cell.name}: {seconds['processes']} ngspice runs in {seconds['total']} s on {seconds['cores']} cores")
    for path in libraries.values():
        print(path)
