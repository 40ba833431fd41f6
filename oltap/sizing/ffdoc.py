import itertools
import re
import shutil
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import ROOT, spice
from ..cells import FLIPFLOP_STAGES, FunctionError, function_pins, parse_function, value_of
from ..characterise import liberty
from ..characterise.library import COMPARISON, LIBRARY, kit_liberty
from ..characterise.model import unit
from ..characterise.setup import read_waveform, typical
from ..characterise.stimulus import Thresholds, edge
from ..kit import Kit, KitError
from ..files import read_json_record
from . import SizingError, opensta
from .flipflop import KINDS, KIT_CELL, pick_corners, write_file

RECORD = Path("sizing") / "flipflop.json"
FOLDER = Path("sizing") / "ffdoc"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SECTION = "Liberty figures and the kit comparison"

# the kit's reset is held inactive wherever its cell is timed, run or counted
HELD = {KIT_CELL: {"RESET_B": 1}}
POINT = opensta.Point(COMPARISON.slew, COMPARISON.slew, COMPARISON.load)
IDEAL = opensta.Point(0.0, COMPARISON.slew, COMPARISON.load)
VARIABLES = {"input_transition_time": "slew", "input_net_transition": "slew", "total_output_net_capacitance": "load"}

# at 108 fF, a load point of the kit's tables, Q rises about 15 % slower than it falls, so a swapped edge shows
CHECK_LOADS = (0.005, 0.108)
CHECK_TOLERANCE = 0.08
CLOCK_EDGES = ((0.5, True), (1.5, False), (2.5, True), (3.5, False), (4.5, True))
DATA_EDGES = ((1.8, True), (3.8, False))
# (Q edge, count of the rising clock edge, its start in ns, Q's level before it); the first edge loads D low
CAPTURES = (("rise", 2, 2.5, 0), ("fall", 3, 4.5, 1))
CHECK_END_NS = 5.5
CHECK_STEP_NS = 0.005
LEAD_NS = 0.1
SETTLED_SHARE = 0.1
# ngspice prints each measure under its own name, so the echoed copies carry a prefix
ECHO = "value_"


# the Liberty

def liberty_path(build, corner_name):
    return Path(build) / "lib" / f"{LIBRARY.format(corner=corner_name)}.lib"


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"Liberty missing: {path}")
    return liberty.parse(path.read_text(), path)


def cell_group(library, path, name):
    found = [group for group in library.children("cell") if group.args == [name]]
    if not found:
        raise SizingError(f"Liberty {path} has no cell {name}")
    if len(found) > 1:
        raise SizingError(f"Liberty {path} gives cell {name} {len(found)} times")
    return found[0]


def has_cell(path, name):
    path = Path(path)
    return path.is_file() and any(group.args == [name] for group in read_library(path).children("cell"))


def factors(library, path):
    """SI factors of the Liberty's capacitance, internal energy and leakage power units."""
    where = f"Liberty {path}"
    load = liberty.single(library, "capacitive_load_unit", where)
    if not isinstance(load, list) or len(load) != 2 or liberty.number(load[0], f"{where}: capacitive_load_unit") != 1:
        raise SizingError(f"{where}: capacitive_load_unit is not (1, UNIT): {load!r}")
    capacitance = unit(f"1{load[1]}", "f", f"{where}: capacitive_load_unit")
    voltage = unit(liberty.simple(library, "voltage_unit", where), "V", f"{where}: voltage_unit")
    leakage = unit(liberty.simple(library, "leakage_power_unit", where), "W", f"{where}: leakage_power_unit")
    return {"capacitance": capacitance, "energy": capacitance * voltage ** 2, "leakage": leakage}


def condition(text, pins, where):
    """The tree of a Liberty when, with * and + read as & and |."""
    if not isinstance(text, str):
        raise SizingError(f"{where}: when is not a simple attribute")
    try:
        return parse_function(text.replace("*", "&").replace("+", "|"), tuple(pins))
    except FunctionError as error:
        raise SizingError(f"{where}: when {text!r}, position {error.position}: {error.message}") from None


def lookup(group, templates, values, where):
    """A power table's value at the slew and load: a scalar, or a bilinear lookup in one or two variables."""
    where = f"{where} {group.kind}"
    if len(group.args) != 1:
        raise SizingError(f"{where}: needs exactly one template name")
    rows = group.get("values")
    if not isinstance(rows, list) or not rows:
        raise SizingError(f"{where}: no values")
    rows = [liberty.numbers([row], f"{where}: values row {number}") for number, row in enumerate(rows, 1)]
    name = group.args[0]
    if name == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise SizingError(f"{where}: a scalar table of {sum(len(row) for row in rows)} values")
        return rows[0][0]
    template = templates.get(name)
    if template is None:
        raise SizingError(f"{where}: no template {name}")
    if not 1 <= len(template.variables) <= 2 or any(v not in VARIABLES for v in template.variables):
        raise SizingError(f"{where}: template {name} has the variables {', '.join(template.variables)}, "
                          f"not one or two of {', '.join(VARIABLES)}")
    axes = []
    for number in range(1, len(template.variables) + 1):
        given = group.get(f"index_{number}")
        if given is not None:
            axes.append(liberty.numbers(given, f"{where}: index_{number}"))
        elif len(template.index) >= number:
            axes.append(template.index[number - 1])
        else:
            raise SizingError(f"{where}: no index_{number}")
    at = [values[VARIABLES[variable]] for variable in template.variables]
    if len(axes) == 1:
        if len(rows) != 1:
            raise SizingError(f"{where}: {len(rows)} rows in a table of one variable")
        axes, rows, at = [axes[0], (0.0,)], [[value] for value in rows[0]], [at[0], 0.0]
    try:
        table = liberty.Table(name, axes[0], axes[1], rows)
    except liberty.LibertyError as error:
        raise SizingError(f"{where}: {error}") from None
    return liberty.interpolate(table, *at)


def state_text(state):
    return " ".join(f"{pin}={level}" for pin, level in sorted(state.items()))


class CellReader:
    """One flip-flop of a Liberty file, read at the comparison's clock slew and load with some pins held."""

    def __init__(self, path, cell, held=None, point=POINT):
        self.path = Path(path)
        self.cell = cell
        library = read_library(self.path)
        self.group = cell_group(library, self.path, cell)
        self.where = f"Liberty {self.path}: cell {cell}"
        self.templates = {group.args[0]: liberty.read_template(group, self.path) for group in library.groups
                          if group.kind in liberty.TEMPLATE_KINDS and len(group.args) == 1}
        self.factors = factors(library, self.path)
        self.pins = {group.args[0]: group for group in self.group.children("pin") if len(group.args) == 1}
        self.held = dict(held or {})
        self.values = {"slew": point.clock_slew, "load": point.load}
        missing = [pin for pin in ("D", "CLK", "Q", *self.held) if pin not in self.pins]
        if missing:
            raise SizingError(f"{self.where} has no pin {missing[0]}")

    def capacitance(self, pin):
        """fF."""
        value = liberty.simple_number(self.pins[pin], "capacitance", f"{self.where} pin {pin}")
        return value * self.factors["capacitance"] / 1e-15

    def energy(self, pin, related, kind, state):
        """fJ of the pin's internal_power table of that kind, from the group whose when holds in the state
        before the edge, or else from the one group without a when, or none."""
        where = f"Liberty {self.path}"
        groups = [group for group in self.pins[pin].children("internal_power") if group.get("related_pin") in related]
        holding, plain = [], []
        for group in groups:
            text = group.get("when")
            if text is None:
                plain.append(group)
                continue
            here = f"{where}:{group.line}: cell {self.cell} pin {pin} internal_power"
            tree = condition(text, self.pins, here)
            unset = function_pins(tree) - set(state)
            if unset:
                raise SizingError(f"{here}: when {text!r} names {', '.join(sorted(unset))}, which the comparison "
                                  "does not set")
            if value_of(tree, state):
                holding.append(group)
        chosen = holding or plain
        # a state that no group covers draws no energy on this pin, as OpenSTA reads it; oltap's
        # flip-flop gives the whole energy of a clock edge that changes Q in Q's group
        if not chosen:
            return 0.0
        if len(chosen) != 1:
            raise SizingError(f"{self.where} pin {pin}: {len(holding)} internal_power groups hold at "
                              f"{state_text(state)} and {len(plain)} have no when, where one group must be found")
        group = chosen[0]
        here = f"{where}:{group.line}: cell {self.cell} pin {pin} internal_power"
        tables = group.children(kind)
        if len(tables) != 1:
            raise SizingError(f"{here}: {len(tables)} {kind} tables, not one")
        return lookup(tables[0], self.templates, self.values, here) * self.factors["energy"] / 1e-15

    def cycle(self, level, toggling):
        """fJ of a clock cycle with D at level: CLK's rising edge from Q at level or at its opposite, Q's arc
        from CLK where Q toggles, and CLK's falling edge with Q equal to D."""
        before = {**self.held, "CLK": 0, "D": level, "Q": 1 - level if toggling else level}
        after = {**self.held, "CLK": 1, "D": level, "Q": level}
        total = (self.energy("CLK", (None, "CLK"), "rise_power", before)
                 + self.energy("CLK", (None, "CLK"), "fall_power", after))
        if toggling:
            total += self.energy("Q", ("CLK",), "rise_power" if level else "fall_power", before)
        return total

    def possible(self, tree):
        free = sorted(function_pins(tree) - set(self.held))
        return any(value_of(tree, {**self.held, **dict(zip(free, levels))})
                   for levels in itertools.product((0, 1), repeat=len(free)))

    def leakage(self):
        """pW of the leakage_power states that the held pins allow: their mean, least and greatest."""
        groups = self.group.children("leakage_power")
        values = []
        for group in groups:
            here = f"Liberty {self.path}:{group.line}: cell {self.cell} leakage_power"
            value = liberty.simple_number(group, "value", here)
            if self.possible(condition(liberty.simple(group, "when", here), self.pins, here)):
                values.append(value * self.factors["leakage"] / 1e-12)
        if not values:
            held = f" with {state_text(self.held)}" if self.held else ""
            raise SizingError(f"{self.where} gives no leakage_power state{held}")
        return {"leakage_mean": sum(values) / len(values), "leakage_least": min(values),
                "leakage_greatest": max(values), "leakage_states": len(values), "leakage_groups": len(groups)}

    def figures(self):
        steady = {level: self.cycle(level, False) for level in (0, 1)}
        toggling = {level: self.cycle(level, True) for level in (0, 1)}
        return {"area": liberty.simple_number(self.group, "area", self.where),
                "clk_capacitance": self.capacitance("CLK"), "d_capacitance": self.capacitance("D"),
                "energy_steady": sum(steady.values()) / 2, "energy_toggling": sum(toggling.values()) / 2,
                "energy_steady_low": steady[0], "energy_steady_high": steady[1],
                "energy_q_fall": toggling[0], "energy_q_rise": toggling[1], **self.leakage()}


# the ngspice check of the kit's figures

def kit_subcircuit(kit):
    """The ports and text of the kit's own netlist of its flip-flop."""
    path = kit.root / KIT_SPICE
    if not path.is_file():
        raise SizingError(f"kit netlist missing: {path}")
    found = re.findall(rf"^\.subckt\s+{KIT_CELL}\s.*?^\.ends\b[^\n]*", path.read_text(errors="replace"),
                       re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(found) != 1:
        raise SizingError(f"kit netlist {path}: {len(found)} subcircuits {KIT_CELL}, not one")
    ports = found[0].splitlines()[0].split()[2:]
    if sorted(ports) != sorted(["CLK", "D", "Q", "RESET_B", "VDD", "VSS"]):
        raise SizingError(f"kit netlist {path}: {KIT_CELL} has the ports {' '.join(ports)}")
    return ports, found[0]


def check_deck(ports, subcircuit, corner, waveform, thresholds, loads=CHECK_LOADS):
    vdd = corner.vdd
    rise = edge(waveform, COMPARISON.slew, thresholds, True)
    fall = edge(waveform, COMPARISON.slew, thresholds, False)

    def source(edges):
        pairs = [(0.0, 0.0)] + [(start + t, s) for start, rising in edges for t, s in (rise if rising else fall)]
        return " ".join(f"{t:.6f}n {s * vdd:.6g}" for t, s in pairs)

    nets = {"D": "D", "CLK": "CLK", "RESET_B": "VDD", "VDD": "VDD", "VSS": "VSS"}
    lines = [f"* oltap ffdoc: {KIT_CELL} of the kit's netlist at {corner.name}", f".lib cornerMOSlv.lib {corner.models}",
             subcircuit, f".temp {corner.temp:g}", f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0",
             f"vclk CLK 0 pwl({source(CLOCK_EDGES)})", f"vd D 0 pwl({source(DATA_EDGES)})"]
    for number, load in enumerate(loads, 1):
        pins = " ".join(f"Q{number}" if port == "Q" else nets[port] for port in ports)
        lines += [f"xdut{number} {pins} {KIT_CELL}", f"cload{number} Q{number} 0 {load * 1000:g}f"]
    lines += [".control", f"tran {CHECK_STEP_NS:g}n {CHECK_END_NS:g}n 0 {CHECK_STEP_NS:g}n"]
    clock = thresholds.input_rise * vdd
    for number in range(1, len(loads) + 1):
        for name, count, start, _ in CAPTURES:
            middle = (thresholds.output_rise if name == "rise" else thresholds.output_fall) * vdd
            lines += [f"meas tran {name}{number} trig v(CLK) val={clock:.6g} rise={count} "
                      f"targ v(Q{number}) val={middle:.6g} td={start - LEAD_NS:g}n {name}=1",
                      f"meas tran before_{name}{number} find v(Q{number}) at={start - LEAD_NS:g}n",
                      f'echo "{ECHO}{name}{number} = $&{name}{number}"',
                      f'echo "{ECHO}before_{name}{number} = $&before_{name}{number}"']
        lines += [f"meas tran end{number} find v(Q{number}) at={CHECK_END_NS - LEAD_NS:g}n",
                  f'echo "{ECHO}end{number} = $&end{number}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def spice_clock_to_q(kit, corner, waveform, thresholds, folder, loads=CHECK_LOADS):
    """{(load, edge): ns} of the kit's netlist in one ngspice run, once Q holds each level before the
    clock edge that changes it and ends low."""
    ports, subcircuit = kit_subcircuit(kit)
    text = spice.run(check_deck(ports, subcircuit, corner, waveform, thresholds, loads), folder)
    names = [f"{kind}{name}{number}" for number in range(1, len(loads) + 1)
             for name, *_ in CAPTURES for kind in ("", "before_")]
    names += [f"end{number}" for number in range(1, len(loads) + 1)]
    try:
        printed = spice.parse(text, [ECHO + name for name in names])
    except spice.SpiceError as error:
        raise SizingError(f"ngspice in {folder}: {error}") from None
    values = {name: printed[ECHO + name] for name in names}
    vdd = corner.vdd
    found = {}
    for number, load in enumerate(loads, 1):
        levels = [(f"before_{name}{number}", level) for name, _, _, level in CAPTURES] + [(f"end{number}", 0)]
        for key, level in levels:
            if abs(values[key] - level * vdd) > SETTLED_SHARE * vdd:
                raise SizingError(f"ngspice in {folder}: Q of the {load * 1000:g} fF instance is at {values[key]:.3g} V "
                                  f"where {key} wants {level * vdd:g} V")
        for name, *_ in CAPTURES:
            found[(load, name)] = values[f"{name}{number}"] * 1e9
    return found


def agreement(sta, ngspice, tolerance=CHECK_TOLERANCE):
    """Rows of the two clock-to-Q figures at each load and edge; a ratio farther from 1 than tolerance raises."""
    return opensta.agreement(sta, ngspice, tolerance, lambda edge: f"clock-to-Q, Q {edge},")

def kit_timing(corner_name, point, folder, kit=None):
    """The kit's flip-flop by OpenSTA on the kit's Liberty of the corner."""
    path = kit_liberty(corner_name, kit)
    if not path.is_file():
        raise SizingError(f"kit Liberty missing: {path}")
    return opensta.run(path, KIT_CELL, HELD[KIT_CELL], point, folder)


def kit_check(kit, corner, waveform, folder, loads=CHECK_LOADS, tolerance=CHECK_TOLERANCE):
    """Clock-to-Q of the kit's flip-flop by OpenSTA on its Liberty and by ngspice on its netlist."""
    folder = Path(folder)
    path = kit_liberty(corner.name, kit)
    thresholds = Thresholds.from_kit(liberty.read_kit(path))
    points = [opensta.Point(COMPARISON.slew, COMPARISON.slew, load) for load in loads]
    runs = spice.map_runs(lambda point: kit_timing(corner.name, point, folder / f"sta_{point.load * 1000:g}fF", kit),
                          points)
    sta = {(load, name): figures[f"clock_to_q_{name}"] for load, figures in zip(loads, runs) for name, *_ in CAPTURES}
    ngspice = spice_clock_to_q(kit, corner, waveform, thresholds, folder / "ngspice", loads)
    return {"corner": corner.name, "liberty": str(path), "netlist": str(kit.root / KIT_SPICE),
            "lead_ns": CLOCK_EDGES[2][0] - DATA_EDGES[0][0], "clock_share": thresholds.input_rise,
            "q_share": thresholds.output_rise, "tolerance": tolerance,
            "rows": agreement(sta, ngspice, tolerance), "folder": str(folder)}


# the comparison

@dataclass(frozen=True)
class Column:
    cell: str
    libraries: dict
    held: dict


def columns(cell, corner_names, build, kit):
    return [Column(cell, {name: liberty_path(build, name) for name in corner_names}, {}),
            Column(KIT_CELL, {name: kit_liberty(name, kit) for name in corner_names}, HELD[KIT_CELL])]


def compare(table_columns, corners, folder, kit, waveform):
    """Every figure of the columns at the comparison point, the kit's timing at an ideal clock edge, and the
    ngspice check, with each Liberty read before the first run."""
    folder = Path(folder)
    read = {(index, corner.name): CellReader(column.libraries[corner.name], column.cell, column.held).figures()
            for index, column in enumerate(table_columns) for corner in corners}
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    jobs = [(index, corner.name, POINT) for index in range(len(table_columns)) for corner in corners]
    jobs += [(len(table_columns) - 1, corner.name, IDEAL) for corner in corners]

    def one(job):
        index, corner_name, point = job
        column = table_columns[index]
        tag = "ideal" if point == IDEAL else "50ps"
        return opensta.run(column.libraries[corner_name], column.cell, column.held, point,
                           folder / f"sta_{index + 1}_{column.cell}_{corner_name}_{tag}")

    timing = dict(zip(jobs, spice.map_runs(one, jobs)))
    check = kit_check(kit, typical(corners), waveform, folder / "check")
    found = []
    for index, column in enumerate(table_columns):
        figures = {corner.name: {**timing[(index, corner.name, POINT)], **read[(index, corner.name)]}
                   for corner in corners}
        found.append({"cell": column.cell, "held": column.held, "figures": figures,
                      "libraries": {name: str(path) for name, path in column.libraries.items()}})
    kit_index = len(table_columns) - 1
    return {"columns": found, "corners": [corner.name for corner in corners], "point": asdict(POINT),
            "ideal": {corner.name: timing[(kit_index, corner.name, IDEAL)] for corner in corners},
            "check": check, "folder": str(folder), "sta": opensta.version(), "ngspice": spice.version().split()[0]}


# inputs

def read_record(path):
    record = read_json_record(path, "flip-flop sizing record", "oltap ffsize", SizingError)
    if not isinstance(record, dict) or not isinstance(record.get("cell"), str):
        raise SizingError(f"flip-flop sizing record {path}: field cell is missing or not a string")
    names = record.get("corners")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise SizingError(f"flip-flop sizing record {path}: field corners is not a list of corner names")
    return record


def kit():
    try:
        return Kit()
    except KitError as error:
        raise SizingError(str(error)) from None


def run_comparison(record, args, folder=None):
    corners = pick_corners(args.limits, record["corners"])
    names = [corner.name for corner in corners]
    the_kit = kit()
    table_columns = columns(record["cell"], names, args.build, the_kit)
    folder = folder or Path(args.build) / FOLDER
    comparison = compare(table_columns, corners, folder, the_kit, read_waveform(args.config))
    comparison["drawn"] = drawn_widths(args.table, record["cell"])
    return comparison


def drawn_widths(table, name):
    """The widths of the cell table's row, which the layout, the extraction and the Liberty are made from."""
    from ..cells import CellTableError, read_cells
    try:
        cell = read_cells(table).get(name)
    except CellTableError as error:
        raise SizingError(str(error)) from None
    if cell is None:
        raise SizingError(f"cell table {table} has no drawn row {name}")
    return {f"{stage}_{kind}": cell.row[f"{stage}_{kind}"] for stage in FLIPFLOP_STAGES for kind in KINDS}


def main(args, log=print):
    """oltap ffdoc: the page from the sizing record, with the comparison, which needs the cell's Liberty."""
    path = Path(args.build) / RECORD
    record = read_record(path)

    # the sizing sections are laid out once before any run, so a record that lacks a field fails first
    page(record, None, "ffdoc", path)
    comparison = run_comparison(record, args)
    write(record, comparison, args.out, "ffdoc", path)
    log(f"{args.out}: written")
    for line in summary_lines(comparison):
        log(line)
    return comparison


def after_sizing(record, args, log=print):
    """The page that oltap ffsize writes: with the comparison where the cell's Liberty exists at every corner
    of the record, and without it, saying so, where it exists at none."""
    paths = [liberty_path(args.build, name) for name in record["corners"]]
    present = [path for path in paths if has_cell(path, record["cell"])]
    if present and len(present) < len(paths):
        missing = next(path for path in paths if path not in present)
        raise SizingError(f"Liberty {missing} has no cell {record['cell']}, where {present[0]} has one")
    comparison = run_comparison(record, args) if present else None
    write(record, comparison, args.out, "ffsize")
    log(f"{args.out}: written" + ("" if comparison else f" without the comparison, since no Liberty holds {record['cell']}"))
    return comparison


def summary_lines(comparison):
    out = []
    for column in comparison["columns"]:
        for corner, f in column["figures"].items():
            out.append(f"{corner} {column['cell']}: clock-to-Q {ps(f['clock_to_q_rise'])}/{ps(f['clock_to_q_fall'])} ps, "
                       f"setup {ps(f['setup_rise'])}/{ps(f['setup_fall'])} ps, hold {ps(f['hold_rise'])}/"
                       f"{ps(f['hold_fall'])} ps (D rising/falling), area {f['area']:.2f} um2, CLK "
                       f"{f['clk_capacitance']:.2f} fF, D {f['d_capacitance']:.2f} fF, clock energy "
                       f"{f['energy_steady']:.1f}/{f['energy_toggling']:.1f} fJ (steady/toggling), leakage "
                       f"{f['leakage_mean']:.1f} pW")
    check = comparison["check"]
    out += [f"ngspice check of {KIT_CELL} at {check['corner']}: " + ", ".join(
        f"{row['load'] * 1000:g} fF Q {row['edge']} {ps(row['ngspice'])} against {ps(row['sta'])} ps "
        f"({row['ratio']:.3f})" for row in check["rows"])]
    return out


# the page

STAGE_TEXT = {
    "input": "input inverter (D to DN)", "clock": "clock inverter (CLK to CKN)", "phase": "phase inverter (CKN to CKP)",
    "master_pass": "master transmission gate (DN to M)", "master": "master forward inverter (M to MB)",
    "master_feedback": "master clocked inverter (MB to M), each device of the stacks",
    "slave_pass": "slave transmission gate (MB to S)", "slave": "slave forward inverter (S to SB)",
    "slave_feedback": "slave clocked inverter (SB to S), each device of the stacks", "output": "output inverter (SB to Q)",
}
HEADERS = {
    "ffsize": "<!-- generated by oltap ffsize (oltap/sizing/flipflop.py, oltap/sizing/ffdoc.py) from "
              "build/sizing/flipflop.json{sources}; do not edit -->",
    "ffdoc": "<!-- generated by oltap ffdoc (oltap/sizing/ffdoc.py) from build/sizing/flipflop.json{sources}; "
             "do not edit -->",
}
SOURCES = ", the Liberty of both cells and runs of OpenSTA and ngspice"


def width_text(value):
    return "/".join(f"{v:.2f}" for v in value) if isinstance(value, (list, tuple)) else f"{value:.2f}"


def ps(ns):
    return f"{ns * 1000:.1f}"


def write(record, comparison, out, generator, source=None):
    write_file(Path(out), "\n".join(page(record, comparison, generator, source)) + "\n")


def page(record, comparison=None, generator="ffsize", source=None):
    try:
        header = HEADERS[generator].format(sources=SOURCES if comparison else "")
        return ([header, ""] + sizing_lines(record, comparison)
                + (drawn_lines(record, comparison) + comparison_lines(record, comparison) if comparison else []))
    except (KeyError, TypeError, IndexError, StopIteration) as error:
        record_text = f"the flip-flop sizing record {source}" if source else "the flip-flop sizing record"
        raise SizingError(f"{record_text} or comparison lacks a field: {error!r}") from None


def sizing_lines(record, comparison):
    corners = record["corners"]
    chosen = next(v for v in record["variants"] if v["name"] == record["chosen"])
    first = record["thresholds"][corners[0]]
    later = (f"The section {SECTION} is written by `oltap ffdoc` from the Liberty of {record['cell']} and of the kit's "
             "flip-flop, with runs of OpenSTA and ngspice." if comparison else
             f"`oltap ffdoc` adds the section {SECTION} once the characteriser has written {record['cell']} into the "
             "Liberty.")
    out = ["# First sizes of olt_dff_1", ""]
    out += [
        f"{record['cell']} is a static master-slave flip-flop that takes D at the rising edge of CLK. D enters through "
        "an inverter, CLK drives the clock inverter (CKN) and the phase inverter makes CKP from CKN. The master's "
        "transmission gate is open while CLK is low and its clocked inverter holds M while CLK is high. The slave "
        "does the opposite, and the output inverter drives Q from the slave's forward inverter. The widths on this "
        f"page are chosen from transient runs of the schematic netlist at {' and '.join(corners)}, for the least "
        "sum of clock-to-Q and setup time. Every device is sg13_lv_nmos or sg13_lv_pmos at L = 0.13 um, with the "
        "models of the kit.", "",
        f"The figures of the sections Measurement to Figures against the kit come from the run of `oltap ffsize` that "
        f"wrote build/sizing/flipflop.json ({record['seconds']:.0f} s on {record['cores']} cores, "
        f"{record['processes']} ngspice processes and {record['transients']} transient runs). They are figures of the "
        f"schematic, not of an extracted layout. {later}", "",
    ]

    out += ["## Measurement", "",
            f"CLK and D are driven by the normalised input edge of the sign-off configuration, stretched to a Liberty "
            f"slew of {record['slew_ns'] * 1000:g} ps ({first['lower_rise'] * 100:g} to {first['upper_rise'] * 100:g} % "
            f"of the swing), and Q carries {record['load_pf'] * 1000:g} fF. Delays and offsets are taken at the "
            f"{first['input_rise'] * 100:g} % crossings of the inputs and the {first['output_rise'] * 100:g} % crossing "
            "of Q, which are the thresholds of the kit's Liberty. Each run starts with the slave holding the old level, D at that level and "
            "CLK low, and ends "
            f"{record['window_ns']:g} ns after the clock edge, with a largest time step of {record['max_step_ns'] * 1000:g} ps.", "",
            f"Clock-to-Q is measured with D's edge {record['settled_ns']:g} ns before the clock edge, once for Q "
            "rising (D rising) and once for Q falling. The setup time of each D edge is the least offset of D before "
            f"CLK at which Q still ends at D's new level with a clock-to-Q no more than {record['push_out'] * 100:g} % "
            "over that settled value. It is found by bisection between offsets of "
            f"{record['settled_ns']:g} ns, which must capture within the push-out, and {record['late_ns']:g} ns "
            f"(D after the clock edge), which must not. The bisection takes {record['steps']} steps, which narrow the "
            "bracket to "
            f"{(record['settled_ns'] - record['late_ns']) / 2 ** record['steps'] * 1000:.2f} ps, and the offset given "
            "is the end of the last bracket at which the cell captured. A run that never captures or is never "
            "disturbed inside the bracket stops the study with an error.", "",
            "The figure of merit of a variant at a corner is the larger clock-to-Q of the two Q edges plus the larger "
            "setup time of the two D edges. Its ratio to the same sum of sg13g2_dfrbpq_1 is taken at each corner, and "
            "the objective is the larger of the two ratios.", ""]

    pairs = ", ".join(f"{n:.2f}/{p:.2f}" for n, p in record["pairs"])
    sums = [record["kit"][c]["comparison"]["sum"] * record["tie"] for c in corners]
    tie_ps = f"{ps(min(sums))} to {ps(max(sums))} ps of the sum"
    order = ", ".join(c["name"] for c in record["coordinates"]["pairs"])
    out += ["## Search", "",
            f"Every width lies on a {record['grid']:g} um grid between the contacted width, "
            f"{record['narrowest']:.2f} um (Cnt.a + 2 Cnt.c of the kit's rules), and the widest device of one finger, "
            f"{record['widest']['wn']:.2f} um for NMOS and {record['widest']['wp']:.2f} um for PMOS. The search starts "
            "with every device at the contacted width and is a coordinate descent over the stages from Q back to D "
            f"({order}). The two clocked inverters are tied, so the master's and the slave's devices are "
            "alike.", "",
            f"The first two passes move the NMOS and PMOS width of a stage together, trying the pairs {pairs} um "
            "(NMOS/PMOS). The third pass moves each stage's NMOS and PMOS width alone by one grid step either way. "
            "Every variant is run at both corners and for both D edges. A coordinate takes the value of least "
            f"objective, and among values within {record['tie']:g} of it ({tie_ps}, one to two times the bisection's resolution) "
            "the one of "
            "least total width. The chosen sizes are the variant of least objective among all runs, by the same rule. "
            f"The search ran {len(record['variants'])} variants.", "",
            "| Pass | Coordinate | Values tried (um) | Objectives | Taken (um) |", "|---|---|---|---|---|"]
    for step in record["descent"]:
        out += [f"| {step['pass']} | {step['coordinate']} | {', '.join(width_text(v) for v in step['values'])} | "
                f"{', '.join(f'{v:.3f}' for v in step['objectives'])} | {width_text(step['taken'])} |"]
    out += [""]

    out += ["## Chosen sizes", "", f"The chosen variant is {chosen['name']}.", "",
            "| Stage | NMOS (um) | PMOS (um) |", "|---|---|---|"]
    for stage in FLIPFLOP_STAGES:
        out += [f"| {STAGE_TEXT[stage]} | {chosen['widths'][f'{stage}_wn']:.2f} | {chosen['widths'][f'{stage}_wp']:.2f} |"]
    out += [""]
    widest = [stage for stage in FLIPFLOP_STAGES
              if any(chosen["widths"][f"{stage}_{kind}"] >= record["widest"][kind] - 1e-9 for kind in KINDS)]
    if widest:
        out += [f"The {' and '.join(widest)} {'stage holds a device' if len(widest) == 1 else 'stages hold devices'} "
                "at the widest width of one finger. The figure of merit does not count the load that D and CLK "
                "present, which grows with the input and clock stages.", ""]

    out += ["## Figures against the kit", "",
            "The kit's figures are bilinear lookups of the Liberty tables of sg13g2_dfrbpq_1 at a slew of 50 ps on "
            "both CLK and D and a load of 5 fF: CLK to Q cell_rise and cell_fall, and D's setup_rising rise_constraint "
            "and fall_constraint. The kit's cell also has an asynchronous reset, and olt_dff_1 has none.", ""]
    header = "| Figure (ps) |" + "".join(f" {c} schematic | {c} sg13g2_dfrbpq_1 |" for c in corners)
    out += [header, "|---|" + "---|---|" * len(corners)]
    for key, label in (("clock_to_q_rise", "clock-to-Q, Q rising"), ("clock_to_q_fall", "clock-to-Q, Q falling"),
                       ("setup_rise", "setup, D rising"), ("setup_fall", "setup, D falling"),
                       ("clock_to_q", "clock-to-Q, larger"), ("setup", "setup, larger"), ("sum", "sum")):
        out += [f"| {label} |" + "".join(f" {ps(chosen['corners'][c][key])} | {ps(record['kit'][c]['comparison'][key])} |"
                                         for c in corners)]
    out += ["| ratio of the sums |" + "".join(f" {chosen['corners'][c]['ratio']:.3f} | 1 |" for c in corners), ""]
    ideal = " and ".join(f"{ps(record['kit'][c]['ideal_clock']['clock_to_q'])} + {ps(record['kit'][c]['ideal_clock']['setup'])} ps "
                      f"at {c}" for c in corners)
    out += [f"With a clock edge of 0 ps (an ideal clock) and D still at 50 ps, the same tables give {ideal} (clock-to-Q "
            "plus setup). Those are not the comparison, because the clock edge of the schematic runs is 50 ps.", ""]
    missed = [c for c in corners if chosen["corners"][c]["sum"] > record["kit"][c]["comparison"]["sum"]]
    if missed:
        out += ["The target, a sum at most that of sg13g2_dfrbpq_1 at both corners, is not met. " + " ".join(
            f"At {c} the sum is {ps(chosen['corners'][c]['sum'])} ps against "
            f"{ps(record['kit'][c]['comparison']['sum'])} ps." for c in missed), ""]
    else:
        out += ["The target, a sum at most that of sg13g2_dfrbpq_1 at both corners, is met.", ""]
    return out


# (label, source, text of the figures)
ROWS = (
    ("area (um2)", "Liberty area", lambda f: f"{f['area']:.2f}"),
    ("clock-to-Q, Q rising (ps)", "OpenSTA", lambda f: ps(f["clock_to_q_rise"])),
    ("clock-to-Q, Q falling (ps)", "OpenSTA", lambda f: ps(f["clock_to_q_fall"])),
    ("setup, D rising (ps)", "OpenSTA", lambda f: ps(f["setup_rise"])),
    ("setup, D falling (ps)", "OpenSTA", lambda f: ps(f["setup_fall"])),
    ("hold, D rising (ps)", "OpenSTA", lambda f: ps(f["hold_rise"])),
    ("hold, D falling (ps)", "OpenSTA", lambda f: ps(f["hold_fall"])),
    ("CLK capacitance (fF)", "Liberty capacitance", lambda f: f"{f['clk_capacitance']:.2f}"),
    ("D capacitance (fF)", "Liberty capacitance", lambda f: f"{f['d_capacitance']:.2f}"),
    ("clock energy per cycle, D steady (fJ)", "Liberty internal_power", lambda f: f"{f['energy_steady']:.1f}"),
    ("clock energy per cycle, Q toggling (fJ)", "Liberty internal_power", lambda f: f"{f['energy_toggling']:.1f}"),
    ("leakage, mean of the states (pW)", "Liberty leakage_power", lambda f: f"{f['leakage_mean']:.1f}"),
    ("leakage, least to greatest (pW)", "Liberty leakage_power",
     lambda f: f"{f['leakage_least']:.1f} to {f['leakage_greatest']:.1f}"),
)


def shown(path):
    """A path inside the project relative to it, and one inside the kit relative to the kit's root."""
    path = Path(path).resolve()
    for base, prefix in ((ROOT.resolve(), ""), (spice.kit_root().resolve(), "the kit's ")):
        if path.is_relative_to(base):
            return f"{prefix}{path.relative_to(base)}"
    return str(path)


def drawn_lines(record, comparison):
    """The cell table's widths where they differ from the study's choice."""
    chosen = next(v for v in record["variants"] if v["name"] == record["chosen"])["widths"]
    drawn = comparison["drawn"]
    changed = [stage for stage in FLIPFLOP_STAGES
               if any(abs(drawn[f"{stage}_{kind}"] - chosen[f"{stage}_{kind}"]) > 1e-9 for kind in KINDS)]
    out = ["## Widths of the drawn cell", ""]
    if not changed:
        return out + [f"The cell table holds the study's choice, {record['chosen']}, and the layout, its extraction "
                      "and the Liberty below are made from it.", ""]
    out += [f"The cell table departs from the study's choice, {record['chosen']}, in the stages below, and the "
            "layout, its extraction and the Liberty below are made from the table. These stages were widened after "
            "the extracted layout of the study's widths gave a clock-to-Q slower than the schematic's, because the "
            "wiring of the clock phases CKN and CKP and of the slave's output SB, which the schematic runs do not "
            "see, loads the clock, phase, slave and output inverters.", "",
            "| Stage | Study NMOS (um) | Study PMOS (um) | Drawn NMOS (um) | Drawn PMOS (um) |", "|---|---|---|---|---|"]
    for stage in changed:
        out += [f"| {STAGE_TEXT[stage]} | {chosen[f'{stage}_wn']:.2f} | {chosen[f'{stage}_wp']:.2f} | "
                f"{drawn[f'{stage}_wn']:.2f} | {drawn[f'{stage}_wp']:.2f} |"]
    return out + [""]


def comparison_lines(record, comparison):
    table_columns = comparison["columns"]
    corners = comparison["corners"]
    ours, kit_column = table_columns[0], table_columns[-1]
    point = comparison["point"]
    held = " and ".join(f"{pin} {'high' if level else 'low'}" for pin, level in kit_column["held"].items()) or "no pin held"
    counted = kit_column["figures"][corners[0]]
    out = [f"## {SECTION}", "",
           f"The table compares {ours['cell']} with the kit's smallest flip-flop, {kit_column['cell']}, at "
           f"{point['data_slew'] * 1000:g} ps input slew on D, a clock edge of {point['clock_slew'] * 1000:g} ps on CLK "
           f"and {point['load'] * 1000:g} fF on Q, at {' and '.join(corners)}. The kit's cell also has an asynchronous "
           f"reset, RESET_B, which {ours['cell']} lacks. That reset is held inactive ({held}) in every figure of the "
           "table.", ""]
    out += [f"The timing rows come from OpenSTA {comparison['sta']}, which runs one generated script on each cell's "
            "Liberty. The script reads a netlist of one instance between the ports D, CLK and Q (RESET_B tied to logic "
            f"one), makes CLK an ideal clock whose edge has set_clock_transition {point['clock_slew']:g} ns, sets "
            f"set_input_transition {point['data_slew']:g} ns on D and set_load {point['load']:g} pF on Q, and reports "
            "each figure with report_checks. The clock edge of 50 ps is the edge that the schematic runs of the sizing "
            "sections and the characteriser drive CLK with. Clock-to-Q is the delay of the CLK to Q arc at the rising "
            "edge of CLK. Setup and hold are the library setup and hold times of the checks at that edge, for D rising "
            f"and D falling. The run folders are under {shown(comparison['folder'])}.", ""]
    out += ["The other rows are read from the Liberty files with the Liberty reader of oltap, whose lookup is "
            "bilinear, as in OpenSTA. The area is the cell's area, and the capacitances are the capacitance of the CLK and D pins. "
            "The clock energy is the internal energy of one clock cycle, a rising and a falling edge of CLK, from the "
            f"internal_power tables at {point['clock_slew'] * 1000:g} ps and {point['load'] * 1000:g} fF. It leaves out "
            "the charge of the load on Q. Each table comes from the internal_power group whose when condition holds "
            "before the edge, or from the group without a condition where none holds. With D steady, Q equals D at "
            "both edges, and the figure is the mean of D low and D high. With Q toggling, Q differs from D before the "
            "rising edge, that edge adds the energy of Q's arc from CLK, and Q equals D at the falling edge. That "
            "figure is the mean of Q rising and Q falling. Leakage is the mean, least and greatest of the "
            f"leakage_power states, which for {kit_column['cell']} are the {counted['leakage_states']} of its "
            f"{counted['leakage_groups']} states with {held}.", ""]
    out += ["| Figure | Source |" + "".join(f" {column['cell']}, {c} |" for c in corners for column in table_columns),
            "|---|---|" + "---|" * (len(corners) * len(table_columns))]
    for label, source, text in ROWS:
        out += [f"| {label} | {source} |" + "".join(f" {text(column['figures'][c])} |"
                                                   for c in corners for column in table_columns)]
    out += [""]
    out += [" ".join(f"The Liberty of {column['cell']} is "
                     f"{' and '.join(shown(column['libraries'][c]) for c in corners)}." for column in table_columns), ""]
    ideal = " and ".join(
        f"{ps(max(f['clock_to_q_rise'], f['clock_to_q_fall']))}, {ps(max(f['setup_rise'], f['setup_fall']))} and "
        f"{ps(max(f['hold_rise'], f['hold_fall']))} ps at {c}" for c, f in comparison["ideal"].items())
    out += [f"With an ideal clock edge (set_clock_transition 0) the same script gives {kit_column['cell']} a "
            f"clock-to-Q, setup time and hold time of {ideal}, the larger of the two edges each. Those are not "
            "the comparison, because both cells are compared with the 50 ps clock edge.", ""]

    check = comparison["check"]
    rows = check["rows"]
    ratios = [row["ratio"] for row in rows]
    heavy = max(row["load"] for row in rows)
    rise, fall = (next(row["sta"] for row in rows if row["load"] == heavy and row["edge"] == name)
                  for name in ("rise", "fall"))
    loads = " and ".join(f"{load * 1000:g} fF" for load in sorted({row["load"] for row in rows}))
    out += ["### The ngspice check of the kit's figures", "",
            f"The netlist of {kit_column['cell']} that the kit ships in its SPICE library of the standard cells runs in "
            f"{comparison['ngspice']} at {check['corner']}, with the models as the .spiceinit of the kit sets them up. "
            "RESET_B is tied to VDD. CLK and D are driven by the normalised input edge at 50 ps, D changes "
            f"{check['lead_ns']:g} ns before each rising edge of CLK that takes it, and two instances carry {loads} on "
            f"Q. Clock-to-Q is taken from the {check['clock_share'] * 100:g} % crossing of CLK to the "
            f"{check['q_share'] * 100:g} % crossing of Q. Each figure must lie within "
            f"{check['tolerance'] * 100:g} % of the OpenSTA figure from the kit Liberty, with the script above at that "
            f"load. At {heavy * 1000:g} fF, Q rises {(rise / fall - 1) * 100:.0f} % slower than it falls in the Liberty, so a "
            "swapped edge fails the check, and a factor of 2 fails it at every point. The netlist is the cell's "
            f"schematic, without the wiring of its layout. The run folder is {shown(check['folder'])}.", "",
            "| Load (fF) | Q edge | OpenSTA on the Liberty (ps) | ngspice on the netlist (ps) | ngspice / OpenSTA |",
            "|---|---|---|---|---|"]
    for row in rows:
        out += [f"| {row['load'] * 1000:g} | {row['edge']} | {ps(row['sta'])} | {ps(row['ngspice'])} | "
                f"{row['ratio']:.3f} |"]
    out += ["", f"The ratios lie between {min(ratios):.3f} and {max(ratios):.3f}, inside the check's "
            f"{check['tolerance'] * 100:g} %.", ""]
    return out
