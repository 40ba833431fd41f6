import re
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import spice
from ..kit import Kit
from ..template import read_lef_layer
from . import CharacteriseError, liberty, runs, setup
from .runs import Point
from .stimulus import Thresholds

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
COMPARISON = Point(0.05, 0.005)
WIRE_LAYER = "Metal2"
LIBRARY = "oltap_{corner}"

# the gate whose ring gives the [models] waveform; every cell's delay index carries its ring stage's load
RING_CELL = "olt_tg3of5_1"

# a guess of one delay unit's delay, above the 0.35 to 0.65 ns that stacks of 4 and 4 or of 8 and 5 take at
# the slow corner, which sets the probe runs' settling time before the cell's own delay is known
PROBE_NS_PER_UNIT = 1.0
# a delay cell's output stage is sized to match the kit's sg13g2_buf_1, whose falling transition grows by
# 3.0 ns/pF at typ, so its probe runs take the time step from half that slope at the largest load
PROBE_NS_PER_PF = 1.5


@dataclass
class Grid:
    slews: tuple
    loads: tuple

    @property
    def points(self):
        return [Point(s, c) for s in self.slews for c in self.loads]


def kit_liberty(corner_name, kit=None):
    kit = kit or Kit()
    return kit.root / KIT_LIBERTY.format(corner=corner_name)


def with_points(values, extra):
    merged = sorted({round(v, 9) for v in (*values, *extra)})
    return tuple(merged)


def probe_points(slews, loads):
    """The four corners and the centre of the kit's grid, and the kit comparison point."""
    centre = Point(slews[len(slews) // 2], loads[len(loads) // 2])
    corners = [Point(s, c) for s in (slews[0], slews[-1]) for c in (loads[0], loads[-1])]
    return [*corners, centre, COMPARISON]


def wire_capacitance(kit, length_um):
    """pF of a minimum-width wire on WIRE_LAYER, from the technology LEF's area and edge capacitance."""
    values = read_lef_layer(kit, WIRE_LAYER, ("WIDTH", "CAPACITANCE CPERSQDIST", "EDGECAPACITANCE"))
    return length_um * (values["WIDTH"] * values["CAPACITANCE CPERSQDIST"] + 2 * values["EDGECAPACITANCE"])


def cell_size(lef_path):
    path = Path(lef_path)
    if not path.is_file():
        raise CharacteriseError(f"LEF of the drawn cell missing: {path}")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CharacteriseError(f"LEF {path} has no SIZE")
    return float(match.group(1)), float(match.group(2))


def slowest_states(results, arc_states):
    """States that are slowest of all at some probe point for either output edge, in the order first found.

    Ties keep the earlier state, so the pick does not depend on the order in which runs finished."""
    chosen = []
    points = list(dict.fromkeys(result.point for result in results))
    for edge in ("rise", "fall"):
        for point in points:
            here = [result for result in results if result.point == point]
            worst = max(here, key=lambda result: (getattr(result, edge).delay, -arc_states.index(result.state)))
            if worst.state not in chosen:
                chosen.append(worst.state)
    return chosen


def worst_tables(results_by_state, grid):
    """Each entry of the six tables as the largest over the states run on the full grid."""
    tables = {}
    for kind, edge, figure in (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
                               ("rise_transition", "rise", "transition"), ("fall_transition", "fall", "transition"),
                               ("rise_power", "rise", "energy"), ("fall_power", "fall", "energy")):
        rows = []
        for slew in grid.slews:
            row = []
            for load in grid.loads:
                values = [getattr(getattr(by_point[Point(slew, load)], edge), figure)
                          for by_point in results_by_state.values()]
                row.append(max(values))
            rows.append(row)
        tables[kind] = rows
    return tables


def spread(results, point, edge):
    """(least, greatest, slowest state) of the delays of one edge over the states at one point."""
    here = [result for result in results if result.point == point]
    delays = [getattr(result, edge).delay for result in here]
    worst = max(here, key=lambda result: getattr(result, edge).delay)
    return min(delays), max(delays), worst.state


@dataclass(frozen=True)
class Job:
    kind: str
    corner: object
    arc: object
    runs: tuple
    folder: Path
    tag: str
    pace: runs.Pace = runs.Pace()
    settled: dict = None


def result_dict(result):
    return {"state": result.state, "slew": result.point.slew, "load": result.point.load,
            "rise": asdict(result.rise), "fall": asdict(result.fall),
            "static_low": result.static_low, "static_high": result.static_high}


def check_kit(kit_library):
    """The kit's delay template, of two indices, once its power template and its max_transition are found."""
    delay = kit_library.template(DELAY_TEMPLATE)
    kit_library.template(POWER_TEMPLATE)
    if len(delay.index) != 2:
        raise CharacteriseError(f"{kit_library.path}: {DELAY_TEMPLATE} is not a table of two indices")
    kit_library.max_transition()
    return delay


def check_views(cell, netlist, lef_path):
    """The cell's width and height and its combinational arcs, once its extracted netlist and LEF are found."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{cell.name}: extracted netlist missing: {netlist} (run signoff extract first)")
    width, height = cell_size(lef_path)
    return width, height, runs.arcs(cell) if cell.family in ("threshold", "delay") else ()


def static_runs(cell, netlist, corners, folder):
    """({corner: [W]}, seconds): the static power of every input state at every corner, once each state's
    output follows the function column."""
    began = time.monotonic()
    folder = Path(folder)
    states = tuple(runs.input_states(cell))
    jobs = [Job("leakage", corner, None, states, folder / corner.name / "leakage", "L") for corner in corners]
    done = spice.map_runs(lambda job: run_job(cell, netlist, job, None, None), jobs)
    return {job.corner.name: powers for job, powers in zip(jobs, done)}, time.monotonic() - began


def probe_pace(cell, loads):
    """The pace of the probe runs: that of a gate for a gate, and for a delay cell each unit's guess of its
    delay, with one more for its multiplexer and output stages, and the guess of its output transition."""
    if cell.family != "delay":
        return runs.Pace()
    least = runs.OUTPUT_TRANSITION_NS + runs.OUTPUT_TRANSITION_NS_PER_PF * loads[0]
    return runs.Pace(PROBE_NS_PER_UNIT * (cell.row["units"] + 1), ((loads[0], least), (loads[-1], PROBE_NS_PER_PF * loads[-1])))


def single_probes(slews, loads):
    """The probe points of an arc with one state alone: the least slew at the least and the largest load,
    which bound its output transition, and the kit comparison point."""
    return [Point(slews[0], loads[0]), Point(slews[0], loads[-1]), COMPARISON]


def pace_of(results, slews, loads, derate):
    """The grid's pace from the probe results of every arc at one corner."""
    delay = max(max(result.rise.delay, result.fall.delay) for result in results if result.point == COMPARISON)
    fastest = []
    for load in (loads[0], loads[-1]):
        here = [result for result in results if result.point == Point(slews[0], load)]
        fastest.append((load, min(min(result.rise.transition, result.fall.transition) for result in here) * derate))
    return runs.Pace(delay, tuple(fastest))


def pin_capacitance(found):
    """(rise pF, fall pF) of one pin as the larger over its runs."""
    return max(rise for rise, _ in found), max(fall for _, fall in found)


def characterise_cell(cell, netlist, lef_path, corners, waveform, folder, kit=None, ring_pin=None, static=None,
                      index_load=None):
    """Every figure of one cell at every corner; returns a dict that the Liberty writer and the report read.

    static is what static_runs gave for these corners; without it the cell's operating points run here first.
    index_load is the ring stage's load that the delay index carries; without it, the cell's own.

    An arc with one state alone (a select code's) is probed at the least slew with the least and the largest
    load and at the comparison point, and arcs of one pin share a probe run. An input without an arc has its
    capacitance taken with every state of the others."""
    kit = kit or Kit()
    folder = Path(folder)
    netlist = Path(netlist)
    width, height, arcs = check_views(cell, netlist, lef_path)
    ring_pin = ring_pin or arcs[0].pin

    kits, thresholds, grids, probes = {}, {}, {}, {}
    for corner in corners:
        kits[corner.name] = liberty.read_kit(kit_liberty(corner.name, kit))
        thresholds[corner.name] = Thresholds.from_kit(kits[corner.name])
        delay = check_kit(kits[corner.name])
        probes[corner.name] = probe_points(*delay.index)
        grids[corner.name] = delay

    # every output level is checked against the function before any edge is timed
    static, static_seconds = static or static_runs(cell, netlist, corners, folder)
    missing = [corner.name for corner in corners if corner.name not in static]
    if missing:
        raise CharacteriseError(f"{cell.name}: no operating points at {', '.join(missing)}")
    began = time.monotonic()

    # a delay cell's leakage lies far below the noise of a reading of the supply current, so its energies
    # take the static currents of its operating points, as the flip-flop's do
    settled = {}
    if cell.family == "delay":
        settled = {corner.name: {runs.state_name(state): power / corner.vdd
                                 for state, power in zip(runs.input_states(cell), static[corner.name], strict=True)}
                   for corner in corners}

    # side states at the probe points, and the capacitance of inputs without an arc, for every corner at once
    by_pin = {}
    for arc in arcs:
        by_pin.setdefault(arc.pin, []).append(arc)
    quiet = [pin for pin in cell.inputs if pin not in by_pin]
    jobs = []
    for corner in corners:
        for pin, group in by_pin.items():
            plan = tuple((state, point) for arc in group for state in arc.states
                         for point in (probes[corner.name] if len(arc.states) > 1 else single_probes(*grids[corner.name].index)))
            jobs.append(Job("probe", corner, group[0], plan, folder / corner.name / f"probe_{pin}", "P",
                            probe_pace(cell, grids[corner.name].index[1]), settled.get(corner.name)))
        if quiet:
            plan = tuple((pin, state, COMPARISON) for pin in quiet for state in runs.other_states(cell, pin))
            jobs.append(Job("pins", corner, None, plan, folder / corner.name / "pins", "C"))
    done = spice.map_runs(lambda job: run_job(cell, netlist, job, waveform, thresholds), jobs)
    probe_seconds = time.monotonic() - began + static_seconds
    found = {(job.corner.name, job.kind, job.arc.pin if job.arc else None): result for job, result in zip(jobs, done)}
    plans = {(job.corner.name, job.kind): job.runs for job in jobs}

    paces = {corner.name: pace_of([result for pin in by_pin for result in found[(corner.name, "probe", pin)]],
                                  *grids[corner.name].index, thresholds[corner.name].derate)
             for corner in corners}

    # the ring's load: the next stage's input and its wire, from the typical corner
    typical = setup.typical(corners)
    ring = ring_figures(by_pin[ring_pin][0], found[(typical.name, "probe", ring_pin)], width, height, kit)
    ring_load = ring["load"] if index_load is None else index_load

    outcome = {"cell": cell.name, "area": round(width * height, 6), "width": width, "height": height,
               "netlist": str(netlist), "waveform": [list(p) for p in zip(waveform.times, waveform.shares)],
               "ring": ring, "comparison": asdict(COMPARISON), "corners": {}}
    if index_load is not None:
        outcome["index_load"] = index_load
    grid_jobs = []
    for corner in corners:
        delay = grids[corner.name]
        grid = Grid(with_points(delay.index[0], [COMPARISON.slew]),
                    with_points(delay.index[1], [COMPARISON.load, ring_load]))
        entry = {"vdd": corner.vdd, "temp": corner.temp, "models": corner.models, "kit_liberty": str(kits[corner.name].path),
                 "grid": {"slews": list(grid.slews), "loads": list(grid.loads)},
                 "probes": [asdict(p) for p in probes[corner.name]], "pace": asdict(paces[corner.name]), "arcs": {}}
        for arc in arcs:
            states = [runs.state_name(state) for state in arc.states]
            results = [r for r in found[(corner.name, "probe", arc.pin)] if r.state in states]
            chosen = slowest_states(results, states)
            at_comparison = [r for r in results if r.point == COMPARISON]
            condition = {} if arc.code is None else {"pin": arc.pin, "code": arc.code, "when": arc.when, "sdf_cond": arc.sdf_cond}
            entry["arcs"][arc.name] = {
                **condition, "positive": arc.positive, "states": states, "slowest": chosen,
                "probe_results": [result_dict(r) for r in results],
                "rise_capacitance": max(input_capacitance(r, arc, True) for r in at_comparison),
                "fall_capacitance": max(input_capacitance(r, arc, False) for r in at_comparison),
                "spread": {edge: dict(zip(("fastest", "slowest", "state"), spread(results, COMPARISON, edge)))
                           for edge in ("rise", "fall")},
            }
            for name in chosen:
                state = arc.states[states.index(name)]
                plan = tuple((state, point) for point in grid.points)
                grid_jobs.append(Job("grid", corner, arc, plan,
                                     folder / corner.name / f"grid_{arc.name}_{states.index(name) + 1}", "G",
                                     paces[corner.name], settled.get(corner.name)))
        if quiet:
            plan = plans[(corner.name, "pins")]
            measured = found[(corner.name, "pins", None)]
            entry["pins"] = {pin: dict(zip(("rise_capacitance", "fall_capacitance"),
                                           pin_capacitance([m for (moving, *_), m in zip(plan, measured) if moving == pin])))
                             for pin in quiet}
        entry["leakage"] = [{"state": runs.state_name(state), "power": power}
                            for state, power in zip(runs.input_states(cell), static[corner.name], strict=True)]
        outcome["corners"][corner.name] = entry
        entry["_grid"] = grid

    began_grid = time.monotonic()
    done = spice.map_runs(lambda job: run_job(cell, netlist, job, waveform, thresholds), grid_jobs)
    grid_seconds = time.monotonic() - began_grid
    by_arc = {}
    for job, results in zip(grid_jobs, done):
        key = (job.corner.name, job.arc.name)
        by_arc.setdefault(key, {})[results[0].state] = {r.point: r for r in results}
    for corner in corners:
        entry = outcome["corners"][corner.name]
        grid = entry.pop("_grid")
        for arc in arcs:
            entry["arcs"][arc.name]["tables"] = worst_tables(by_arc[(corner.name, arc.name)], grid)
    outcome["seconds"] = {"probe_and_leakage": round(probe_seconds, 1), "grid": round(grid_seconds, 1),
                          "total": round(time.monotonic() - began + static_seconds, 1), "cores": spice.cores(),
                          "processes": len(corners) + len(jobs) + len(grid_jobs)}
    return outcome


def ring_figures(arc, results, width, height, kit):
    """The load of one ring stage in pF: the next stage's input on the ring pin, the mean of its rise and
    fall capacitance in the slowest of the states (or select codes) at the comparison point, and a wire of
    the cell's width and height."""
    here = [result for result in results if result.point == COMPARISON]
    input_rise = max(input_capacitance(result, arc, True) for result in here)
    input_fall = max(input_capacitance(result, arc, False) for result in here)
    wire_um = width + height
    wire = wire_capacitance(kit, wire_um)
    return {"pin": arc.pin, "input_rise": input_rise, "input_fall": input_fall, "wire_um": wire_um,
            "wire_layer": WIRE_LAYER, "wire": wire, "load": round((input_rise + input_fall) / 2 + wire, 6)}


def ring_load(cell, netlist, lef_path, corners, waveform, folder, kit=None):
    """The ring stage's load of a threshold gate, from its ring pin at the comparison point alone, for a
    run in which the gate itself is not characterised."""
    kit = kit or Kit()
    width, height, arcs = check_views(cell, netlist, lef_path)
    typical = setup.typical(corners)
    thresholds = Thresholds.from_kit(liberty.read_kit(kit_liberty(typical.name, kit)))
    arc = arcs[0]
    job = Job("ring", typical, arc, tuple((state, COMPARISON) for state in arc.states), Path(folder) / typical.name / "ring", "P")
    results = run_job(cell, netlist, job, waveform, {typical.name: thresholds})
    return ring_figures(arc, results, width, height, kit)


def input_capacitance(result, arc, rising):
    """pF of the input's own edge: the output edge that it causes carries it."""
    output_rises = rising if arc.positive else not rising
    return (result.rise if output_rises else result.fall).capacitance


def run_job(cell, netlist, job, waveform, thresholds):
    where = f"{cell.name} at {job.corner.name}"
    if job.kind == "leakage":
        where += ", leakage"
        deck = runs.leakage_deck(cell, netlist, job.corner, job.runs)
        text = runs.run_deck(deck, job.folder, job.tag, job.runs, where)
        return runs.leakage_results(text, cell, job.runs, job.corner, where)
    limits = thresholds[job.corner.name]
    if job.kind == "pins":
        where += ", pin capacitance"
        deck = runs.pin_deck(cell, netlist, job.corner, job.runs, waveform, limits, tag=job.tag)
        text = runs.run_deck(deck, job.folder, job.tag, job.runs, where)
        return runs.pin_results(text, cell, job.runs, job.corner, where, job.tag)
    where += f", arc {job.arc.pin} to {job.arc.output}"
    where += f" ({job.kind})" if job.arc.code is None or job.kind == "probe" else f" at select code {job.arc.code} ({job.kind})"
    deck = runs.timing_deck(cell, netlist, job.corner, job.arc, job.runs, waveform, limits, tag=job.tag, pace=job.pace)
    text = runs.run_deck(deck, job.folder, job.tag, job.runs, where)
    return runs.timing_results(text, cell, job.arc, job.runs, job.corner, waveform, limits, where, job.tag, pace=job.pace,
                               settled=job.settled)
