from dataclasses import dataclass
from pathlib import Path

from .cells import FunctionError, delay_nets, parse_function, read_cells, value_of
from .characterise import CharacteriseError
from .characterise import liberty
from .characterise.liberty import LibertyError, read_table, simple
from .characterise.library import LIBRARY
from .characterise.setup import read_corners

EDGES = ("cell_rise", "cell_fall")


class MonotonicError(CharacteriseError):
    pass


@dataclass(frozen=True)
class Step:
    """The rise of the delay from code - 1 to code at one grid point of one table, in ns."""
    size: float
    cell: str
    edge: str
    code: int
    point: tuple
    lower: float
    upper: float

    def at(self):
        return f"index_1 = {self.point[0]:g}, index_2 = {self.point[1]:g}"


def select_cells(table):
    """(every delay row with select pins, the names of those drawn) from the cell table."""
    every = read_cells(table, drawn_only=False)
    drawn = read_cells(table)
    cells = [cell for cell in every.values() if cell.family == "delay" and delay_nets(cell.row).bits]
    return cells, {cell.name for cell in cells if cell.name in drawn}


def code_name(cell, code):
    pins = cell.inputs[1:]
    return f"code {code} ({', '.join(f'{pin}={(code >> bit) & 1}' for bit, pin in enumerate(pins))})"


def code_of(when, cell, where):
    """The one select code at which a `when` condition over the select pins holds."""
    pins = cell.inputs[1:]
    try:
        tree = parse_function(when, pins)
    except FunctionError as error:
        raise MonotonicError(f"{where}: when {when!r} is not a condition of the select pins {' '.join(pins)} "
                             f"alone (at position {error.position}: {error.message})") from None
    codes = [code for code in range(2 ** len(pins))
             if value_of(tree, {pin: (code >> bit) & 1 for bit, pin in enumerate(pins)})]
    if len(codes) != 1:
        named = ", ".join(str(code) for code in codes) or "none"
        raise MonotonicError(f"{where}: when {when!r} holds at codes {named}, where an arc takes exactly one code")
    return codes[0]


def read_library(path):
    path = Path(path)
    library = liberty.read_library(path)
    unit = simple(library, "time_unit", str(path))
    if unit.replace(" ", "") != "1ns":
        raise MonotonicError(f"{path}: time_unit is {unit!r}, where the check reads delays in 1ns")
    return library


def arcs_of(group, cell, path, corner):
    """{code: {edge: Table}} of the data pin's arcs to the output, one arc for every select code."""
    data, output = cell.inputs[0], cell.output
    inside = f"{path}:{group.line}: corner {corner} cell {cell.name}"
    pins = [pin for pin in group.children("pin") if pin.args == [output]]
    if len(pins) != 1:
        raise MonotonicError(f"{inside}: {len(pins)} pin ({output}) groups, where one belongs")
    arcs = {}
    for timing in pins[0].children("timing"):
        where = f"{path}:{timing.line}: corner {corner} cell {cell.name} pin {output} timing"
        if simple(timing, "related_pin", where) != data:
            continue
        when = timing.get("when")
        if not isinstance(when, str):
            raise MonotonicError(f"{where}: an arc from {data} without a simple when, where each arc takes one select code")
        code = code_of(when, cell, where)
        if code in arcs:
            raise MonotonicError(f"{where}: a second arc from {data} at {code_name(cell, code)}")
        tables = {}
        for edge in EDGES:
            found = timing.children(edge)
            if len(found) != 1:
                raise MonotonicError(f"{where}: {len(found)} {edge} tables at {code_name(cell, code)}, where one belongs")
            tables[edge] = read_table(found[0], path)
        arcs[code] = tables
    for code in range(2 ** (len(cell.inputs) - 1)):
        if code not in arcs:
            raise MonotonicError(f"{inside}: no arc from {data} to {output} at {code_name(cell, code)}")
    return arcs


def least_step(arcs, cell, path, corner):
    """The least rise of the delay between neighbouring codes over both edges and every grid point."""
    least = None
    for edge in EDGES:
        first = arcs[0][edge]
        for code in range(1, len(arcs)):
            table = arcs[code][edge]
            for key in ("index_1", "index_2"):
                if getattr(table, key) != getattr(first, key):
                    shown = [", ".join(f"{x:g}" for x in getattr(found, key)) for found in (table, first)]
                    raise MonotonicError(f"{path}: corner {corner} cell {cell.name} {edge}: {key} ({shown[0]}) at "
                                         f"{code_name(cell, code)} differs from ({shown[1]}) at {code_name(cell, 0)}")
            below = arcs[code - 1][edge]
            for i, x1 in enumerate(table.index_1):
                for j, x2 in enumerate(table.index_2):
                    lower, upper = below.values[i][j], table.values[i][j]
                    step = Step(upper - lower, cell.name, edge, code, (x1, x2), lower, upper)
                    if least is None or step.size < least.size:
                        least = step
    return least


def check_library(path, cells, drawn, corner=None):
    """The least step of the file's delay cells with select pins; raises at a step that is not a rise.

    corner names the limits file's corner whose Liberty the file must be; without it, the library's own name
    stands for the corner. A drawn cell must be in the file; one not drawn yet is checked where present."""
    try:
        return judge(read_library(path), path, cells, drawn, corner)
    except LibertyError as error:
        raise MonotonicError(str(error)) from None


def judge(library, path, cells, drawn, corner):
    name = library.args[0]
    if corner is not None and name != LIBRARY.format(corner=corner):
        raise MonotonicError(f"{path}: library ({name}) is not the Liberty of corner {corner}, "
                             f"which is library ({LIBRARY.format(corner=corner)})")
    corner = corner or name
    groups = {}
    for group in library.children("cell"):
        if len(group.args) == 1:
            groups.setdefault(group.args[0], []).append(group)
    least, absent = None, []
    for cell in cells:
        found = groups.get(cell.name, [])
        if len(found) > 1:
            raise MonotonicError(f"{path}: corner {corner}: cell ({cell.name}) is given {len(found)} times")
        if not found:
            if cell.name in drawn:
                raise MonotonicError(f"{path}: corner {corner}: no cell ({cell.name}), a drawn delay cell with select pins")
            absent.append(cell.name)
            continue
        step = least_step(arcs_of(found[0], cell, path, corner), cell, path, corner)
        if step.size <= 0:
            raise MonotonicError(f"{path}: corner {corner} cell {cell.name} {step.edge}: the delay at "
                                 f"{code_name(cell, step.code)} is {step.upper:.6g} ns, not above the "
                                 f"{step.lower:.6g} ns at {code_name(cell, step.code - 1)}, at grid point {step.at()}")
        if least is None or step.size < least.size:
            least = step
    return corner, least, absent


def libraries(args):
    """(path, corner) of each Liberty to check: those named, or the build's of every corner in the limits file."""
    if args.libraries:
        return [(Path(path), None) for path in args.libraries]
    return [(Path(args.build) / "lib" / f"{LIBRARY.format(corner=name)}.lib", name) for name in read_corners(args.limits)]


def main(args):
    cells, drawn = select_cells(args.table)
    if not cells:
        raise MonotonicError(f"cell table {args.table}: no row of family delay with select pins")
    files = libraries(args)

    # every file is judged before the first line is printed, so a failure leaves no line that reads as a pass
    lines = []
    for path, corner in files:
        corner, least, absent = check_library(path, cells, drawn, corner)
        skipped = f"; {', '.join(absent)} not drawn and not in the file" if absent else ""
        if least is None:
            lines.append(f"{corner}: nothing checked in {path}{skipped}")
            continue
        lines.append(f"{corner}: least step {least.size:.4g} ns, {least.cell} {least.edge} from code "
                     f"{least.code - 1} to {least.code} at {least.at()} ({path}){skipped}")
    print("\n".join(lines))
