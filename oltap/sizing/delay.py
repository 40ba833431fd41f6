import json
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import spice
from ..cells import Cell, CellTableError, read_cells, row_where
from ..characterise import liberty
from ..characterise.library import COMPARISON, kit_liberty
from ..characterise.setup import read_corners, read_waveform, typical
from ..characterise.stimulus import Thresholds, edge, source_pwl
from ..kit import Kit, KitError
from ..layout.common import Context
from ..layout.delay import estimated_width
from . import SizingError, opensta
from .ffdoc import ECHO
from .flipflop import contacted_width, subcircuit, write_file

CELL = "olt_dly2_1"
KIT_GATES = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")
KIT_BUFFER = "sg13g2_buf_1"
RECORD = Path("sizing") / "delay.json"
FOLDER = Path("sizing") / "delay"

STACK_HEIGHTS = tuple(range(1, 11))
STACK_WN = 0.30
STACK_WPS = (0.30, 0.45, 0.60)
OUTPUT_WNS = (0.30, 0.40, 0.50, 0.60, 0.74, 0.90)
OUTPUT_RATIO = 1.5
OUTPUT_GRID_UM = 0.005
RATIO_LIMIT = 1.20

# ngspice processes at once; other work shares the machine's cores
WORKERS = 4
LEAD_NS = 0.1
WINDOW_NS = 6.0
MAX_STEP_NS = 0.005
GUARD_NS = 0.02
SETTLED_SHARE = 0.05
CHAIN_NODES = ("T1", "T2", "T3")
CHAIN = len(CHAIN_NODES)
UNIT_FIELDS = ("stack_n", "stack_wn", "stack_p", "stack_wp")


# the cells of a run

def delay_row(table, name=CELL):
    try:
        cells = read_cells(table, drawn_only=False)
    except CellTableError as error:
        raise SizingError(str(error)) from None
    if name not in cells:
        raise SizingError(f"cell table {table} has no row [{name}]")
    cell = cells[name]
    if cell.family != "delay":
        raise SizingError(f"{row_where(name, table)}: field family is {cell.family!r}, not 'delay'")
    if len(cell.inputs) != 1:
        raise SizingError(f"{row_where(name, table)}: field inputs names {len(cell.inputs)} pins, where the cell "
                          "of the study has its data pin alone")
    return cell


@dataclass(frozen=True)
class Candidate:
    stack_n: int
    stack_p: int
    stack_wn: float
    stack_wp: float

    @property
    def name(self):
        return f"n{self.stack_n}p{self.stack_p}w{round(self.stack_wp * 100):03d}"

    @property
    def columns(self):
        return {"stack_n": self.stack_n, "stack_wn": self.stack_wn, "stack_p": self.stack_p, "stack_wp": self.stack_wp}


def candidates(heights=STACK_HEIGHTS, wn=STACK_WN, wps=STACK_WPS):
    return [Candidate(n, p, wn, wp) for n in heights for p in range(1, n + 1) for wp in wps]


def variant(cell, columns, output=None):
    """The cell with the candidate's stacks and, where given, other output widths (wn, wp)."""
    row = {**cell.row, **columns}
    if output:
        row["output_wn"], row["output_wp"] = output
    return Cell(cell.name, cell.family, row, cell.table)


def unit_cell(cell, columns):
    """One unit of the cell, its second inverter at the unit's widths, as a cell of its own."""
    row = {**cell.row, **columns, "units": 1, "output_wn": cell.row["unit_wn"], "output_wp": cell.row["unit_wp"]}
    return Cell(f"{cell.name}_unit", cell.family, row, cell.table)


def output_widths(wns=OUTPUT_WNS, ratio=OUTPUT_RATIO, grid=OUTPUT_GRID_UM):
    return [(wn, round(round(wn * ratio / grid) * grid, 3)) for wn in wns]


def area(ctx, cell):
    """um and um2 of the cell from the layout's pitches."""
    width = estimated_width(ctx, cell)
    return width / 1000, width * ctx.template.height / 1e6


# the transient runs

@dataclass(frozen=True)
class Stimulus:
    """A rising edge of A at LEAD_NS and a falling edge a window later, both of the normalised waveform."""
    rise: tuple
    fall: tuple
    thresholds: Thresholds

    @classmethod
    def build(cls, waveform, thresholds, slew=COMPARISON.slew):
        return cls(tuple(edge(waveform, slew, thresholds, True)), tuple(edge(waveform, slew, thresholds, False)),
                   thresholds)

    def pairs(self):
        return ([(0.0, 0.0)] + [(LEAD_NS + t, s) for t, s in self.rise]
                + [(LEAD_NS + WINDOW_NS + t, s) for t, s in self.fall])

    @property
    def end(self):
        return LEAD_NS + 2 * WINDOW_NS


# (name, trigger node, its threshold, target node, its threshold, edge); thresholds are keys of Thresholds
MEASURES = (
    ("unit_rise", "T1", "output_rise", "T2", "output_rise", "rise"),
    ("unit_fall", "T1", "output_fall", "T2", "output_fall", "fall"),
    ("cell_rise", "A", "input_rise", "X", "output_rise", "rise"),
    ("cell_fall", "A", "input_fall", "X", "output_fall", "fall"),
    ("cell_rise_transition", "X", "lower_rise", "X", "upper_rise", "rise"),
    ("cell_fall_transition", "X", "upper_fall", "X", "lower_fall", "fall"),
)
# (name, time in ns, level as a share of VDD) of every node of the chain and of X
LEVELS = (("start", LEAD_NS, 0), ("high", LEAD_NS + WINDOW_NS, 1), ("end", LEAD_NS + 2 * WINDOW_NS - GUARD_NS, 0))


def level_names():
    return [f"{node.lower()}_{name}" for name, _, _ in LEVELS for node in (*CHAIN_NODES, "X")]


def deck(unit, cell, netlist, corner, stimulus, title):
    vdd = corner.vdd
    t = stimulus.thresholds
    chain = ["A", *CHAIN_NODES]
    lines = [f"* {title}", f".lib cornerMOSlv.lib {corner.models}", f".include {Path(netlist).resolve()}",
             f".temp {corner.temp:g}", f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0",
             f"va A 0 pwl({source_pwl(stimulus.pairs(), vdd)})"]
    lines += [f"xunit{k} {chain[k - 1]} {chain[k]} VDD VSS {unit.name}" for k in range(1, CHAIN + 1)]
    lines += [f"xcell A X VDD VSS {cell.name}", f"cload X 0 {COMPARISON.load * 1000:g}f", ".control",
              f"tran {MAX_STEP_NS / 5:g}n {stimulus.end:g}n 0 {MAX_STEP_NS:g}n"]
    for name, trigger, first, target, second, sense in MEASURES:
        lines += [f"meas tran {name} trig v({trigger}) val={getattr(t, first) * vdd:.6g} {sense}=1 "
                  f"targ v({target}) val={getattr(t, second) * vdd:.6g} {sense}=1"]
    for name, at, _ in LEVELS:
        for node in (*CHAIN_NODES, "X"):
            lines += [f"meas tran {node.lower()}_{name} find v({node}) at={at:g}n"]
    names = [m[0] for m in MEASURES] + level_names()
    lines += [f'echo "{ECHO}{name} = $&{name}"' for name in names]
    return "\n".join(lines + [".endc", ".end", ""])


def measure(unit, cell, netlist, corner, stimulus, folder, where):
    """The middle unit's delays and the cell's delays and output transitions in ns, from one ngspice run."""
    names = [m[0] for m in MEASURES] + level_names()
    try:
        text = spice.run(deck(unit, cell, netlist, corner, stimulus, f"oltap dlysize {where}"), folder)
        values = spice.parse(text, [ECHO + name for name in names])
    except spice.SpiceError as error:
        raise SizingError(f"{where}: {error}") from None
    values = {name: values[ECHO + name] for name in names}
    vdd = corner.vdd
    for name, at, level in LEVELS:
        for node in (*CHAIN_NODES, "X"):
            found = values[f"{node.lower()}_{name}"]
            if abs(found - level * vdd) > SETTLED_SHARE * vdd:
                raise SizingError(f"{where}: {node} is at {found:.3g} V at {at:g} ns, not settled at {level * vdd:g} V; "
                                  f"the window of {WINDOW_NS:g} ns is too short for this cell")
    figures = {name: values[name] * 1e9 for name, *_ in MEASURES}
    for key in ("cell_rise_transition", "cell_fall_transition"):
        figures[key] /= stimulus.thresholds.derate
    if min(figures.values()) <= 0:
        raise SizingError(f"{where}: a delay or transition is not positive: {figures}")
    figures["unit_ratio"] = ratio(figures["unit_rise"], figures["unit_fall"])
    return figures


@dataclass(frozen=True)
class Job:
    """One ngspice run: a candidate's unit and cell, with the cell's output widths, at one corner."""
    name: str
    candidate: Candidate
    output: tuple
    corner: object
    folder: Path


def run_jobs(base, jobs, stimuli, workers=WORKERS):
    """The figures of every job, the netlist of each distinct unit and cell written once beside its runs."""
    netlists = {}
    for job in jobs:
        path = job.folder.parent / "netlist.spice"
        if path not in netlists:
            unit = unit_cell(base, job.candidate.columns)
            cell = variant(base, job.candidate.columns, job.output)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(subcircuit(unit) + subcircuit(cell))
            netlists[path] = (unit, cell)

    def one(job):
        path = job.folder.parent / "netlist.spice"
        unit, cell = netlists[path]
        where = f"{base.name} {job.name} at {job.corner.name}"
        return measure(unit, cell, path, job.corner, stimuli[job.corner.name], job.folder, where)

    return pool_map(one, jobs, workers)


def pool_map(function, items, workers=WORKERS):
    """function over items on at most `workers` threads, results in order; the first error stops the rest."""
    items = list(items)
    if not items:
        return []
    pool = ThreadPoolExecutor(max_workers=max(1, min(workers, spice.cores(), len(items))))
    try:
        return list(pool.map(function, items))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# the rule and the choice

def ratio(rise, fall):
    """The larger of the two delays over the smaller."""
    if min(rise, fall) <= 0:
        raise SizingError(f"delays {rise:g} and {fall:g} ns: a delay is not positive")
    return max(rise, fall) / min(rise, fall)


def admitted(entry, limit=RATIO_LIMIT):
    """A candidate whose unit's rise and fall lie within the limit of each other at every corner."""
    return all(ratio(c["unit_rise"], c["unit_fall"]) <= limit for c in entry["corners"].values())


def per_area(entry, corner_name):
    """ps per um2: the larger of the cell's rise and fall at the corner over its area."""
    c = entry["corners"][corner_name]
    return max(c["cell_rise"], c["cell_fall"]) * 1000 / entry["area_um2"]


def stacks(entry):
    """The order of shorter stacks: the total height, then the NMOS height, then the PMOS width."""
    return (entry["stack_n"] + entry["stack_p"], entry["stack_n"], entry["stack_wp"])


def choose(entries, target, corner_name, limit=RATIO_LIMIT):
    """(chosen entry, whether it reaches the target): the admitted entry of least area that reaches the target
    in ps/um2, or else the admitted one of greatest ps/um2; ties go to the smaller area, then the shorter stacks."""
    fit = [entry for entry in entries if admitted(entry, limit)]
    if not fit:
        raise SizingError(f"no candidate has its unit's rise and fall within {limit:g} of each other at every corner")
    reaching = [entry for entry in fit if per_area(entry, corner_name) >= target]
    if reaching:
        return min(reaching, key=lambda e: (e["area_um2"], stacks(e))), True
    return min(fit, key=lambda e: (-per_area(e, corner_name), e["area_um2"], stacks(e))), False


def slowness(run, buffer, corner_name):
    """The larger of the two output transitions at the corner, each over the buffer's of the same edge."""
    c = run["corners"][corner_name]
    return max(c["cell_rise_transition"] / buffer["rise_transition"],
               c["cell_fall_transition"] / buffer["fall_transition"])


def choose_output(runs, buffer, corner_name, target):
    """(chosen run, whether it meets the buffer): the narrowest output inverter whose transitions at the corner
    are no slower than the buffer's in both edges. Where none is, the one of least slowness among those that
    keep the cell's delay per area at the target, or where none keeps it, of least slowness; ties go to the
    narrower."""
    if not runs:
        raise SizingError("the output inverter study has no runs")
    ordered = sorted(runs, key=lambda run: (run["output_wn"], run["output_wp"]))
    fast = [run for run in ordered if slowness(run, buffer, corner_name) <= 1]
    if fast:
        return fast[0], True
    keeping = [run for run in ordered if per_area(run, corner_name) >= target]
    return min(keeping or ordered, key=lambda run: slowness(run, buffer, corner_name)), False


# OpenSTA on combinational cells

STA_TOP = "oltap_delay"
STA_GENERATOR = "generated by oltap dlysize (oltap/sizing/delay.py); do not edit"
EDGES = (("rise", "^"), ("fall", "v"))
NUMBER = r"-?\d+\.\d+"
SLEW_LINE = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
START = re.compile(r"^\s*Startpoint:\s*(\S+)\s+\(input port\)\s*$")
END_POINT = re.compile(r"^\s*Endpoint:\s*(\S+)\s+\(output port\)\s*$")


@dataclass(frozen=True)
class Circuit:
    """Instances of library cells between input ports, the data port first, and one output port; each
    instance is (cell, name, ((pin, net), ...))."""
    inputs: tuple
    output: str
    instances: tuple

    @classmethod
    def single(cls, cell, inputs, output):
        pins = tuple((pin, pin) for pin in (*inputs, output))
        return cls(tuple(inputs), output, ((cell, "dut", pins),))

    def verilog(self):
        ports = (*self.inputs, self.output)
        nets = sorted({net for _, _, pins in self.instances for _, net in pins} - set(ports))
        lines = [f"// {STA_GENERATOR}", f"module {STA_TOP} ({', '.join(ports)});"]
        lines += [f"  input {pin};" for pin in self.inputs] + [f"  output {self.output};"]
        lines += [f"  wire {net};" for net in nets]
        for cell, name, pins in self.instances:
            lines += [f"  {cell} {name} ({', '.join(f'.{pin}({net})' for pin, net in pins)});"]
        return "\n".join(lines + ["endmodule", ""])


def sta_script(liberty_path, circuit, cases, slew=COMPARISON.slew, load=COMPARISON.load):
    data = circuit.inputs[0]
    lines = [f"# {STA_GENERATOR}", "set_cmd_units -time ns -capacitance pF",
             f"read_liberty {{{Path(liberty_path).resolve()}}}", f"read_verilog {opensta.NETLIST}",
             f"link_design {STA_TOP}", f"set_input_transition {slew:g} [get_ports {{{' '.join(circuit.inputs)}}}]",
             f"set_load {load:g} [get_ports {circuit.output}]"]
    lines += [f"set_case_analysis {level} [get_ports {pin}]" for pin, level in sorted(cases.items())]
    for name, _ in EDGES:
        lines += [f'puts "{opensta.MARK} {name}"',
                  f"report_checks -unconstrained -from [get_ports {data}] -{name}_to [get_ports {circuit.output}] "
                  "-format full -fields {slew} -digits 4"]
    return "\n".join(lines + [f'puts "{opensta.END}"', ""])


def sta_run(liberty_path, circuit, cases, folder, sta="sta", timeout=opensta.TIMEOUT, slew=COMPARISON.slew,
            load=COMPARISON.load):
    """Delay and output transition in ns of both output edges from the data port, by OpenSTA on the Liberty."""
    report = opensta.run_script(folder, circuit.verilog(), sta_script(liberty_path, circuit, cases, slew, load), sta,
                                timeout)
    return sta_parse(report.read_text(), report, circuit)


def sta_sections(text, path):
    found, current, ended = {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Error") or line.startswith("Warning: no paths"):
            raise SizingError(f"OpenSTA report {path}:{number}: {line.strip()}")
        if line.startswith(opensta.MARK + " "):
            current = line[len(opensta.MARK) + 1:].strip()
            if current in found:
                raise SizingError(f"OpenSTA report {path}:{number}: the section {current} comes twice")
            found[current] = []
        elif line.strip() == opensta.END:
            ended, current = True, None
        elif current is not None:
            found[current].append((number, line))
    names = [name for name, _ in EDGES]
    if list(found) != names:
        raise SizingError(f"OpenSTA report {path}: the sections are {', '.join(found) or 'none'}, not {', '.join(names)}")
    if not ended:
        raise SizingError(f"OpenSTA report {path}: the report stops before its end mark")
    return found


def sta_parse(text, path, circuit):
    """{rise, fall, rise_transition, fall_transition, rise_path, fall_path}: the arrival and slew at the output
    port and the instance pins passed; a missing, garbled or wrong-edged path raises."""
    data, output = circuit.inputs[0], circuit.output
    cells = {name: cell for cell, name, _ in circuit.instances}
    figures = {}
    for (name, sign), (_, lines) in zip(EDGES, sta_sections(text, path).items()):
        where = f"OpenSTA report {path}: section {name}"
        starts = [START.match(line) for _, line in lines if "Startpoint:" in line]
        ends = [END_POINT.match(line) for _, line in lines if "Endpoint:" in line]
        if len(starts) != 1 or not starts[0] or starts[0].group(1) != data:
            raise SizingError(f"{where} is not one path from the input port {data}")
        if len(ends) != 1 or not ends[0] or ends[0].group(1) != output:
            raise SizingError(f"{where} is not one path to the output port {output}")
        rows = []
        for number, line in lines:
            if re.search(r"\s[\^v]\s", line) and "external delay" not in line:
                match = SLEW_LINE.match(line)
                if not match:
                    raise SizingError(f"OpenSTA report {path}:{number}: section {name}: garbled line {line.strip()!r}")
                rows.append((number, match))
        if len(rows) < 3 or rows[0][1].group(5) != data or rows[0][1].group(6) != "in":
            raise SizingError(f"{where}: the path does not start at {data} (in)")
        number, last = rows[-1]
        if last.group(5) != output or last.group(6) != "out":
            raise SizingError(f"{where}: the path does not end at {output} (out)")
        if last.group(4) != sign:
            raise SizingError(f"OpenSTA report {path}:{number}: section {name} has {output} "
                              f"{'rising' if last.group(4) == '^' else 'falling'}, not {name}")
        passed = []
        for number, match in rows[1:-1]:
            instance, _, pin = match.group(5).rpartition("/")
            if cells.get(instance) != match.group(6):
                raise SizingError(f"OpenSTA report {path}:{number}: section {name}: {match.group(5)} is not a pin "
                                  f"of an instance of the netlist")
            passed.append(f"{match.group(5)} {match.group(4)}")
        figures[name] = float(last.group(3))
        figures[f"{name}_transition"] = float(last.group(1))
        figures[f"{name}_path"] = passed
    return figures


# the kit's figures

def kit_library(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"kit Liberty missing: {path}")
    return liberty.parse(path.read_text(), path)


def kit_cell(library, path, name):
    found = [group for group in library.children("cell") if group.args == [name]]
    if len(found) != 1:
        raise SizingError(f"kit Liberty {path}: {len(found)} cells {name}, not one")
    return found[0]


def kit_figures(corners, folder, kit=None, workers=WORKERS):
    """Area, and delay and transition of both edges at the comparison point, of the kit's delay gates and buffer
    at every corner, by OpenSTA on the kit's Liberty; the best gate is the one of most ps/um2 at typ."""
    names = (*KIT_GATES, KIT_BUFFER)
    paths = {corner.name: kit_liberty(corner.name, kit) for corner in corners}
    areas = {}
    for corner in corners:
        path = paths[corner.name]
        library = kit_library(path)
        for name in names:
            group = kit_cell(library, path, name)
            value = liberty.simple_number(group, "area", f"kit Liberty {path}: cell {name}")
            if areas.setdefault(name, value) != value:
                raise SizingError(f"kit Liberty {path}: cell {name} has the area {value:g}, not {areas[name]:g} "
                                  "as at another corner")
    jobs = [(name, corner.name) for name in names for corner in corners]

    def one(job):
        name, corner_name = job
        found = sta_run(paths[corner_name], Circuit.single(name, ("A",), "X"), {},
                        Path(folder) / f"sta_{name}_{corner_name}")
        return {key: value for key, value in found.items() if not key.endswith("_path")}

    timing = dict(zip(jobs, pool_map(one, jobs, workers)))
    cells = {name: {"area": areas[name], "corners": {c.name: timing[(name, c.name)] for c in corners}}
             for name in names}
    typ = typical(corners).name
    for name in KIT_GATES:
        figures = cells[name]["corners"][typ]
        cells[name]["ps_per_um2"] = max(figures["rise"], figures["fall"]) * 1000 / areas[name]
    best = max(KIT_GATES, key=lambda name: (cells[name]["ps_per_um2"], -KIT_GATES.index(name)))
    return {"gates": {name: cells[name] for name in KIT_GATES}, "buffer": cells[KIT_BUFFER], "buffer_cell": KIT_BUFFER,
            "best": best, "target": cells[best]["ps_per_um2"],
            "libraries": {name: str(path) for name, path in paths.items()}}


# the study

def pick_corners(path):
    corners = list(read_corners(path).values())
    typical(corners)
    return corners


def the_kit():
    try:
        return Kit()
    except KitError as error:
        raise SizingError(str(error)) from None


def entries_of(jobs, found, ctx, base):
    """One entry per candidate and output widths, with the figures of every corner."""
    entries = {}
    for job, figures in zip(jobs, found):
        key = (job.candidate, job.output)
        if key not in entries:
            width, cell_area = area(ctx, variant(base, job.candidate.columns, job.output))
            entries[key] = {"name": job.name, **job.candidate.columns, "output_wn": job.output[0],
                            "output_wp": job.output[1], "width_um": width, "area_um2": cell_area, "corners": {}}
        entries[key]["corners"][job.corner.name] = figures
    return list(entries.values())


def check_widths(narrowest, widths):
    small = [w for w in widths if w < narrowest - 1e-9]
    if small:
        raise SizingError(f"the study's width {small[0]:g} um is narrower than the contacted width {narrowest:g} um")


def study(args, log=print):
    began = time.monotonic()
    base = delay_row(args.table)
    corners = pick_corners(args.limits)
    typ = typical(corners).name
    kit = the_kit()
    try:
        narrowest = contacted_width(kit)
    except KitError as error:
        raise SizingError(str(error)) from None
    everyone = candidates()
    outputs = output_widths()
    check_widths(narrowest, [STACK_WN, *STACK_WPS, base.row["unit_wn"], base.row["unit_wp"],
                             *(w for pair in outputs for w in pair)])
    waveform = read_waveform(args.config)
    thresholds, stimuli = {}, {}
    for corner in corners:
        found = Thresholds.from_kit(liberty.read_kit(kit_liberty(corner.name, kit)))
        thresholds[corner.name] = asdict(found)
        stimuli[corner.name] = Stimulus.build(waveform, found)
    ctx = Context()

    folder = Path(args.build) / FOLDER
    out = Path(args.build) / RECORD
    out.unlink(missing_ok=True)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    kits = kit_figures(corners, folder / "kit", kit)
    log(f"kit: best delay gate {kits['best']}, {kits['target']:.1f} ps/um2 at {typ}")

    table_output = (base.row["output_wn"], base.row["output_wp"])
    jobs = [Job(c.name, c, table_output, corner, folder / c.name / corner.name) for c in everyone for corner in corners]
    entries = entries_of(jobs, run_jobs(base, jobs, stimuli), ctx, base)
    for entry in entries:
        entry["admitted"] = admitted(entry)
        entry["ps_per_um2"] = per_area(entry, typ)
    chosen, reached = choose(entries, kits["target"], typ)
    log(f"unit: {chosen['name']}, {chosen['ps_per_um2']:.1f} ps/um2 at {typ}")

    pick = next(c for c in everyone if c.name == chosen["name"])
    output_jobs = [Job(f"{pick.name}_o{round(wn * 100):03d}", pick, (wn, wp), corner,
                       folder / f"{pick.name}_o{round(wn * 100):03d}" / corner.name)
                   for wn, wp in outputs for corner in corners]
    runs = entries_of(output_jobs, run_jobs(base, output_jobs, stimuli), ctx, base)
    output, met = choose_output(runs, kits["buffer"]["corners"][typ], typ, kits["target"])
    for run in runs:
        run["ps_per_um2"] = per_area(run, typ)
    log(f"output: {output['output_wn']:.2f}/{output['output_wp']:.2f} um")

    record = {
        "cell": base.name, "corners": [c.name for c in corners], "typical": typ,
        "corner_conditions": {c.name: {"models": c.models, "vdd": c.vdd, "temp": c.temp} for c in corners},
        "thresholds": thresholds, "slew_ns": COMPARISON.slew, "load_pf": COMPARISON.load, "lead_ns": LEAD_NS,
        "window_ns": WINDOW_NS, "max_step_ns": MAX_STEP_NS, "settled_share": SETTLED_SHARE, "chain": CHAIN,
        "narrowest": narrowest, "stack_heights": list(STACK_HEIGHTS), "stack_wn": STACK_WN,
        "stack_wps": list(STACK_WPS), "unit_wn": base.row["unit_wn"], "unit_wp": base.row["unit_wp"],
        "table_output": list(table_output), "ratio_limit": RATIO_LIMIT, "row_height_um": ctx.template.height / 1000,
        "kit": kits, "candidates": entries, "chosen": chosen["name"], "target_met": reached,
        "outputs": runs, "output_chosen": output["name"], "output_met": met,
        "processes": len(jobs) + len(output_jobs), "workers": WORKERS, "cores": spice.cores(),
        "seconds": round(time.monotonic() - began, 1),
    }
    write_file(out, json.dumps(record, indent=1) + "\n")
    return record


def chosen_columns(record):
    chosen = next(entry for entry in record["candidates"] if entry["name"] == record["chosen"])
    output = next(run for run in record["outputs"] if run["name"] == record["output_chosen"])
    return {**{key: chosen[key] for key in UNIT_FIELDS}, "unit_wn": record["unit_wn"], "unit_wp": record["unit_wp"],
            "output_wn": output["output_wn"], "output_wp": output["output_wp"]}


def table_lines(record):
    lines = []
    for key, value in chosen_columns(record).items():
        if isinstance(value, int):
            lines.append(f"{key} = {value}")
        else:
            lines.append(f"{key} = {value:.2f}" if abs(round(value, 2) - value) < 1e-9 else f"{key} = {value:.3f}")
    return lines
