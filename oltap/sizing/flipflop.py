import json
import os
import shutil
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import schematic, spice
from ..cells import FLIPFLOP_STAGES, Cell, read_cells, row_where
from ..characterise import liberty, runs
from ..characterise.constraint import PUSH_OUT, setup_time
from ..characterise.library import COMPARISON, kit_liberty
from ..characterise.setup import read_corners, read_waveform
from ..characterise.stimulus import Thresholds, crossing, edge, source_pwl
from ..kit import Kit, KitError
from . import SizingError

CELL = "olt_dff_1"
KIT_CELL = "sg13g2_dfrbpq_1"
KINDS = ("wn", "wp")

# the widest devices that the flip-flop's layout draws in one finger
WIDEST = {"wn": 0.50, "wp": 0.80}
GRID_UM = 0.05

STEPS = 10
SETTLED_NS = 0.4
LATE_NS = -0.1
LEAD_NS = 0.05
WINDOW_NS = 0.7
MAX_STEP_NS = 0.01
GUARD_NS = 0.01
OFFSET_AGREEMENT_NS = 1e-4
SLAVE_NODE = "S"


def widths_of(cell):
    return {f"{stage}_{kind}": cell.row[f"{stage}_{kind}"] for stage in FLIPFLOP_STAGES for kind in KINDS}


def variant(cell, widths):
    return Cell(cell.name, cell.family, {**cell.row, **widths}, cell.table)


def subcircuit(cell):
    """The schematic as a subcircuit that ngspice reads with the kit's models."""
    body = schematic.simulation_body(schematic.netlist(cell), cell.name, SizingError)
    return "\n".join([f".SUBCKT {cell.name} {' '.join(cell.ports)}", *body, ".ends", ""])


@dataclass(frozen=True)
class Stimulus:
    """The clock's rising edge with its threshold crossing at `clock` ns, and the data edges to place before it."""
    rise: tuple
    fall: tuple
    clock: float
    end: float
    thresholds: Thresholds

    @classmethod
    def build(cls, waveform, thresholds, slew=COMPARISON.slew):
        rise = tuple(edge(waveform, slew, thresholds, True))
        fall = tuple(edge(waveform, slew, thresholds, False))
        clock = LEAD_NS + SETTLED_NS + crossing(rise, thresholds.input_rise)
        return cls(rise, fall, clock, clock + WINDOW_NS, thresholds)

    def data_edge(self, rising, offset):
        """The data edge whose threshold crossing lies offset ns before the clock's."""
        points = self.rise if rising else self.fall
        share = self.thresholds.input_rise if rising else self.thresholds.input_fall
        start = self.clock - offset - crossing(points, share)
        if start <= 0:
            raise SizingError(f"the data edge {offset:g} ns before the clock would start before the run")
        return [(start + t, s) for t, s in points]


def deck(cell, netlist, corner, stimulus, rising, title):
    data, clock = cell.inputs
    vdd = corner.vdd
    old = 0.0 if rising else 1.0
    clock_edge = [(0.0, 0.0)] + [(stimulus.clock - crossing(stimulus.rise, stimulus.thresholds.input_rise) + t, s)
                                 for t, s in stimulus.rise]
    # the slave starts holding the old level, so no clock pulse is spent loading it
    return "\n".join([
        f"* {title}", f".lib cornerMOSlv.lib {corner.models}", f".include {Path(netlist).resolve()}",
        f".param vdd={vdd:g}", f".temp {corner.temp:g}", f".ic v(xdut.{SLAVE_NODE})={old * vdd:g}", "",
        "vvdd VDD 0 {vdd}", "vvss VSS 0 0", f"vclk {clock} 0 pwl({source_pwl(clock_edge, vdd)})",
        f"vdata {data} 0 pwl(0 {old * vdd:g} 1n {old * vdd:g})", f"xdut {' '.join(cell.ports)} {cell.name}",
        f"cload {cell.output} 0 {COMPARISON.load:g}p", ".end", ""])


@dataclass(frozen=True)
class Job:
    name: str
    corner: object
    rising: bool
    folder: Path

    @property
    def edge(self):
        return "rise" if self.rising else "fall"


def where_of(cell, job):
    return f"{cell.name} variant {job.name} at {job.corner.name}, D {job.edge}"


def measure_edge(cell, netlist, job, stimulus, steps=STEPS):
    """The setup time of one data edge at one corner, with the clock-to-Q of the settled data as its reference."""
    where = where_of(cell, job)
    data, clock = cell.inputs
    vdd = job.corner.vdd
    t = stimulus.thresholds
    old, new = (0.0, 1.0) if job.rising else (1.0, 0.0)
    data_mid = (t.input_rise if job.rising else t.input_fall) * vdd
    out_mid = (t.output_rise if job.rising else t.output_fall) * vdd
    sense = "rise" if job.rising else "fall"
    text = deck(cell, netlist, job.corner, stimulus, job.rising, f"oltap ffsize {where}")

    try:
        with spice.Session(text, job.folder) as session:
            def measure(offset):
                pairs = [(0.0, old)] + stimulus.data_edge(job.rising, offset)
                printed = session.command(
                    "destroy all", f"alter @vdata[pwl] = [ {source_pwl(pairs, vdd)} ]",
                    f"tran {MAX_STEP_NS:g}n {stimulus.end:.6g}n 0 {MAX_STEP_NS:g}n",
                    f"meas tran tclock when v({clock})={t.input_rise * vdd:.6g} rise=1",
                    f"meas tran tdata when v({data})={data_mid:.6g} {sense}=1",
                    f"meas tran qstart find v({cell.output}) at={LEAD_NS:.6g}n",
                    f"meas tran qend find v({cell.output}) at={stimulus.end - GUARD_NS:.6g}n",
                    "echo \"V 1 $&tclock $&tdata $&qstart $&qend\"")
                here = f"{where}, offset {offset:.4f} ns"
                (tclock, tdata, qstart, qend), = runs.read_rows(printed, "V", 1, 4, here)
                if abs(qstart - old * vdd) > runs.SETTLED_SHARE * vdd:
                    raise SizingError(f"{here}: Q starts at {qstart:.4g} V, not at the old level {old * vdd:g} V")
                if abs((tclock - tdata) * 1e9 - offset) > OFFSET_AGREEMENT_NS:
                    raise SizingError(f"{here}: D crosses {(tclock - tdata) * 1e9:.5f} ns before the clock, "
                                      f"not {offset:.5f} ns")
                captured = abs(qend - new * vdd) <= runs.SETTLED_SHARE * vdd
                delay = None
                if captured:
                    printed = session.command(f"meas tran tq when v({cell.output})={out_mid:.6g} {sense}=last",
                                              "echo \"Q 1 $&tq\"")
                    (tq,), = runs.read_rows(printed, "Q", 1, 1, here)
                    delay = (tq - tclock) * 1e9
                return captured, delay

            return setup_time(measure, SETTLED_NS, LATE_NS, steps, where)
    except spice.SpiceError as error:
        raise SizingError(f"{where}: {error}") from None


# the kit's figures

def lookup_values(clock_slew, data_slew=COMPARISON.slew, load=COMPARISON.load):
    return {"input_net_transition": clock_slew, "related_pin_transition": clock_slew,
            "constrained_pin_transition": data_slew, "total_output_net_capacitance": load}


def kit_table(library, path, pin, timing_type, kind):
    cells = [group for group in library.children("cell") if group.args == [KIT_CELL]]
    if len(cells) != 1:
        raise SizingError(f"kit Liberty {path}: {len(cells)} cells {KIT_CELL}, not one")
    found = [table for pin_group in cells[0].children("pin") if pin_group.args == [pin]
             for timing in pin_group.children("timing")
             if timing.get("related_pin") == "CLK" and timing.get("timing_type") == timing_type
             for table in timing.children(kind)]
    if len(found) != 1:
        raise SizingError(f"kit Liberty {path}: cell {KIT_CELL} pin {pin} has {len(found)} {timing_type} "
                          f"{kind} tables related to CLK, not one")
    return found[0]


def kit_figures(corner_name, clock_slew=COMPARISON.slew, kit=None):
    """Clock-to-Q and setup of the kit's smallest flip-flop in ns: bilinear lookups of its Liberty at the
    data slew and load of the comparison point and the given clock slew."""
    path = kit_liberty(corner_name, kit)
    if not path.is_file():
        raise SizingError(f"kit Liberty missing: {path}")
    library = liberty.parse(path.read_text(), path)
    templates = {group.args[0]: liberty.read_template(group, path) for group in library.groups
                 if group.kind in liberty.TEMPLATE_KINDS and len(group.args) == 1}
    values = lookup_values(clock_slew)
    figures = {}
    for name, pin, timing_type, kind in (("clock_to_q_rise", "Q", "rising_edge", "cell_rise"),
                                         ("clock_to_q_fall", "Q", "rising_edge", "cell_fall"),
                                         ("setup_rise", "D", "setup_rising", "rise_constraint"),
                                         ("setup_fall", "D", "setup_rising", "fall_constraint")):
        group = kit_table(library, path, pin, timing_type, kind)
        table = liberty.read_table(group, path)
        template = templates.get(table.template)
        where = f"kit Liberty {path}: cell {KIT_CELL} pin {pin} {kind}"
        if template is None or len(template.variables) != 2 or any(v not in values for v in template.variables):
            raise SizingError(f"{where}: template {table.template} is not a table of two known variables")
        figures[name] = liberty.interpolate(table, *(values[v] for v in template.variables))
    return summary(figures)


def summary(figures):
    """The edges' figures with the larger of each pair and the figure of merit, their sum."""
    clock_to_q = max(figures["clock_to_q_rise"], figures["clock_to_q_fall"])
    setup = max(figures["setup_rise"], figures["setup_fall"])
    return {**figures, "clock_to_q": clock_to_q, "setup": setup, "sum": clock_to_q + setup}


# inputs

def flipflop_row(table, name):
    cells = read_cells(table, drawn_only=False)
    if name not in cells:
        raise SizingError(f"cell table {table} has no row [{name}]")
    cell = cells[name]
    if cell.family != "flipflop":
        raise SizingError(f"{row_where(name, table)}: field family is {cell.family!r}, not 'flipflop'")
    return cell


def pick_corners(path, names):
    corners = read_corners(path)
    unknown = [name for name in names or [] if name not in corners]
    if unknown:
        raise SizingError(f"limits file {path} [[corner]]: no row has field name = {unknown[0]!r} "
                          f"(known: {', '.join(corners)})")
    return [corners[name] for name in names] if names else list(corners.values())


def contacted_width(kit):
    return round(kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c"), 3)


def grid_values(low, high):
    count = round((high - low) / GRID_UM)
    return tuple(round(low + GRID_UM * i, 3) for i in range(count + 1))


@dataclass(frozen=True)
class Coordinate:
    """Widths that move together: the NMOS, the PMOS or both of some stages."""
    name: str
    stages: tuple
    kinds: tuple

    @property
    def fields(self):
        return tuple(f"{stage}_{kind}" for stage in self.stages for kind in self.kinds)

    def value(self, widths):
        found = tuple(widths[f"{self.stages[0]}_{kind}"] for kind in self.kinds)
        return found if len(found) > 1 else found[0]

    def moved(self, widths, value):
        values = value if len(self.kinds) > 1 else (value,)
        return {**widths, **{f"{stage}_{kind}": v for stage in self.stages for kind, v in zip(self.kinds, values)}}


# both clocked inverters are one coordinate, so the master's and the slave's feedback stay alike
TIED = {"feedback": ("master_feedback", "slave_feedback")}


def groups():
    """The stages from Q back to D, each clocked inverter in the place of the later one."""
    found = []
    for stage in reversed(FLIPFLOP_STAGES):
        name = next((tie for tie, stages in TIED.items() if stage in stages), stage)
        if name not in [g[0] for g in found]:
            found.append((name, TIED.get(name, (stage,))))
    return found


# (NMOS, PMOS) of a stage in the pair passes
PAIRS = ((0.30, 0.30), (0.30, 0.45), (0.40, 0.40), (0.40, 0.60), (0.50, 0.80))
PASSES = ("pairs", "pairs", "steps")
TIE = 0.002


def coordinates(pass_name):
    if pass_name == "pairs":
        return [Coordinate(name, stages, KINDS) for name, stages in groups()]
    return [Coordinate(f"{name}_{kind}", stages, (kind,)) for name, stages in groups() for kind in KINDS]


def candidates(coordinate, current, narrowest, pass_name):
    """The values a coordinate tries in a pass, the current one first."""
    now = coordinate.value(current)
    if pass_name == "pairs":
        found = [pair for pair in PAIRS if min(pair) >= narrowest - 1e-9]
    else:
        kind = coordinate.kinds[0]
        found = [round(now + step, 3) for step in (-GRID_UM, GRID_UM)
                 if narrowest - 1e-9 <= now + step <= WIDEST[kind] + 1e-9]
    return [now, *(value for value in found if value != now)]


def choose(records, tie=TIE):
    """The least objective; records within tie of it go to the least total width, then to the earlier."""
    least = min(record["objective"] for record in records)
    near = [record for record in records if record["objective"] <= least + tie]
    return min(near, key=lambda record: (round(sum(record["widths"].values()), 3), records.index(record)))


class Search:
    """Every variant run, keyed by its widths, so that no variant runs twice."""

    def __init__(self, cell, corners, stimuli, kit_sums, folder, steps=STEPS):
        self.cell, self.corners, self.stimuli, self.kit_sums = cell, corners, stimuli, kit_sums
        self.folder = Path(folder)
        self.steps = steps
        self.records = {}
        self.processes = 0

    def key(self, widths):
        return tuple(round(widths[k], 3) for k in sorted(widths))

    def run(self, variants, tag):
        """The records of the variants, running those not run before, every corner and edge on one pool."""
        fresh = []
        for widths in variants:
            if self.key(widths) not in self.records and all(self.key(widths) != self.key(w) for w in fresh):
                fresh.append(widths)
        jobs, netlists = [], {}
        for widths in fresh:
            name = f"v{len(self.records) + len(netlists):03d}"
            sized = variant(self.cell, widths)
            path = self.folder / name / "netlist.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(subcircuit(sized))
            netlists[name] = (widths, path)
            jobs += [Job(name, corner, rising, self.folder / name / corner.name / ("rise" if rising else "fall"))
                     for corner in self.corners for rising in (True, False)]

        def one(job):
            return measure_edge(self.cell, netlists[job.name][1], job, self.stimuli[job.corner.name], self.steps)

        found = spice.map_runs(one, jobs)
        self.processes += len(jobs)
        for name, (widths, _) in netlists.items():
            corners = {}
            for job, setup in zip(jobs, found):
                if job.name != name:
                    continue
                entry = corners.setdefault(job.corner.name, {"bisections": {}})
                entry[f"clock_to_q_{job.edge}"] = setup.reference
                entry[f"setup_{job.edge}"] = setup.time
                entry["bisections"][job.edge] = {"delay_at_setup": setup.delay, "limit": setup.limit,
                                                 "steps": setup.steps, "trace": [list(run) for run in setup.trace]}
            for corner_name, entry in corners.items():
                entry.update(summary(entry))
                entry["ratio"] = entry["sum"] / self.kit_sums[corner_name]
            objective = max(entry["ratio"] for entry in corners.values())
            self.records[self.key(widths)] = {"name": name, "tag": tag, "widths": dict(widths), "corners": corners,
                                              "objective": objective}
        return [self.records[self.key(widths)] for widths in variants]


def descend(search, start, narrowest, log=print):
    """Coordinate descent, one sweep over the coordinates for each entry of PASSES; returns the steps taken."""
    current = dict(start)
    search.run([current], "start")
    steps = []
    for number, pass_name in enumerate(PASSES, 1):
        for coordinate in coordinates(pass_name):
            values = candidates(coordinate, current, narrowest, pass_name)
            records = search.run([coordinate.moved(current, value) for value in values], f"{pass_name} {coordinate.name}")
            best = choose(records)
            current = dict(best["widths"])
            taken = coordinate.value(current)
            steps.append({"pass": number, "kind": pass_name, "coordinate": coordinate.name,
                          "fields": list(coordinate.fields), "values": values,
                          "variants": [record["name"] for record in records],
                          "objectives": [record["objective"] for record in records], "taken": taken})
            log(f"pass {number} {coordinate.name}: {taken}, objective {best['objective']:.4f}")
    return steps


def check_limits(narrowest):
    on_grid = abs(narrowest / GRID_UM - round(narrowest / GRID_UM)) < 1e-6
    if not on_grid or any(narrowest > widest for widest in WIDEST.values()):
        raise SizingError(f"the contacted width {narrowest:g} um is off the {GRID_UM:g} um grid of the study or wider "
                          f"than a device of one finger")


def transients(record):
    return sum(len(bisection["trace"]) for entry in record["corners"].values() for bisection in entry["bisections"].values())


def study(args, log=print):
    began = time.monotonic()
    cell = flipflop_row(args.table, args.cell)
    corners = pick_corners(args.limits, args.corners)
    try:
        kit = Kit()
        narrowest = contacted_width(kit)
    except KitError as error:
        raise SizingError(str(error)) from None
    check_limits(narrowest)
    waveform = read_waveform(args.config)
    stimuli, kits, thresholds = {}, {}, {}
    for corner in corners:
        found = Thresholds.from_kit(liberty.read_kit(kit_liberty(corner.name, kit)))
        thresholds[corner.name] = asdict(found)
        stimuli[corner.name] = Stimulus.build(waveform, found)
        kits[corner.name] = {"comparison": kit_figures(corner.name, kit=kit),
                             "ideal_clock": kit_figures(corner.name, clock_slew=0.0, kit=kit)}

    folder = Path(args.build) / "sizing" / "flipflop"
    out = folder.parent / "flipflop.json"
    out.unlink(missing_ok=True)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    search = Search(cell, corners, stimuli, {name: k["comparison"]["sum"] for name, k in kits.items()}, folder)
    start = {key: narrowest for key in widths_of(cell)}
    steps = descend(search, start, narrowest, log)
    variants = list(search.records.values())
    chosen = choose(variants)

    record = {
        "cell": cell.name, "kit_cell": KIT_CELL, "corners": [corner.name for corner in corners],
        "corner_conditions": {c.name: {"models": c.models, "vdd": c.vdd, "temp": c.temp} for c in corners},
        "thresholds": thresholds, "slew_ns": COMPARISON.slew, "load_pf": COMPARISON.load,
        "push_out": PUSH_OUT, "steps": STEPS, "settled_ns": SETTLED_NS, "late_ns": LATE_NS, "window_ns": WINDOW_NS,
        "max_step_ns": MAX_STEP_NS, "narrowest": narrowest, "widest": WIDEST, "grid": GRID_UM,
        "coordinates": {kind: [{"name": c.name, "fields": list(c.fields)} for c in coordinates(kind)] for kind in set(PASSES)},
        "pairs": [list(pair) for pair in PAIRS], "passes": list(PASSES), "tie": TIE, "kit": kits,
        "descent": steps, "chosen": chosen["name"], "variants": variants,
        "processes": search.processes, "transients": sum(transients(v) for v in variants),
        "cores": spice.cores(), "seconds": round(time.monotonic() - began, 1),
    }
    write_file(out, json.dumps(record, indent=1) + "\n")
    return record


def write_file(path, text):
    """The file whole or not at all, so a failed run leaves no half-written record."""
    path = Path(path)
    staged = path.with_name(f".{path.name}.new")
    staged.write_text(text)
    os.replace(staged, path)


def table_lines(record):
    chosen = next(v for v in record["variants"] if v["name"] == record["chosen"])
    return [f"{stage}_{kind} = {chosen['widths'][f'{stage}_{kind}']:.2f}" for stage in FLIPFLOP_STAGES for kind in KINDS]

