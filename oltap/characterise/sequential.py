import itertools
import re
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import spice
from ..cells import INTERNAL_NETS, evaluate, function_pins, parse_function, row_where
from ..kit import Kit
from . import CharacteriseError, liberty, runs
from .constraint import PUSH_OUT, constraint_time
from .library import COMPARISON, Grid, check_kit, check_views, kit_liberty, with_points
from .runs import Point
from .stimulus import Thresholds, duration, head, levels, placed, source_pwl, tail

CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PULSE_TEMPLATE = "mpw_CONSTRAINT_4x4"
PASSIVE_TEMPLATE = "passive_POWER_7x1ds1"

# the slave node carries Q's level; with the clock high the master node carries its inverse
SLAVE_NODE = "S"
MASTER_NODE = "M"
INNER_NETS = ("DN", "CKN", "CKP", MASTER_NODE, "MB", SLAVE_NODE, "SB")

STEPS = 12
MARGIN_NS = 0.5
WINDOW_NS = 0.7
PULSE_NS = 1.0
BISECTION_STEP_NS = 0.01
OFFSET_AGREEMENT_NS = 1e-4
GRID_PARTS = 4
SESSION_TIMEOUT = 300
TAIL_SHARE = 0.01
LATE_SHARE = 0.25

KINDS = {"setup": "setup_rising", "hold": "hold_rising"}

# A run starts from the operating point of CLK held low or held high. Held low, a stack node of a clocked
# inverter with both devices off sits at its leakage level. Held high, the clocked inverter that is on pulls
# the node towards its output, where a long high phase of clocked use leaves it.
HELD = {0: "low", 1: "high"}

# the constraint's first index is the data pin's slew and its second the clock's; a pulse's is the clock's
AXES = {"constraint": ("constrained_pin_transition", "related_pin_transition"),
        "pulse": ("constrained_pin_transition",), "passive": ("input_transition_time",)}
LEVELS = ("high", "low")
EDGE_NAMES = ("rise", "fall")

GRID_FIELDS = ("tin", "tout", "ta", "tb", "drawn", "given", "late", "y", "y0")
PIN_FIELDS = ("tinr", "drawnr", "givenr", "later", "yr", "tinf", "drawnf", "givenf", "latef", "yf")


@dataclass(frozen=True)
class Pins:
    data: str
    clock: str
    output: str


def pins_of(cell):
    """The data, clock and output pins of a flip-flop row, from its clocked_on and next_state columns."""
    where = row_where(cell.name, cell.table)
    clock = cell.clocked_on
    if clock not in cell.inputs:
        raise CharacteriseError(f"{where}: field clocked_on {clock!r} is not one of the inputs")
    others = [pin for pin in cell.inputs if pin != clock]
    used = function_pins(parse_function(cell.next_state, cell.inputs))
    if len(others) != 1 or used != set(others):
        raise CharacteriseError(f"{where}: field next_state {cell.next_state!r} must depend on the one data pin "
                                f"besides the clock")
    return Pins(others[0], clock, cell.output)


def captured(cell, pins, data):
    """The level that Q takes at the clock's rising edge with the data pin at `data`."""
    return evaluate(cell.next_state, {pins.data: data})


def data_for(cell, pins, level):
    """The data level that makes Q take `level`."""
    found = [data for data in (0, 1) if captured(cell, pins, data) == level]
    if len(found) != 1:
        raise CharacteriseError(f"{row_where(cell.name, cell.table)}: field next_state {cell.next_state!r} does not "
                                f"give Q both levels from the data pin")
    return found[0]


def check_nets(cell, netlist):
    """The inner nets that the runs preset, in the extracted netlist's subcircuit."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell.name}\b.*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CharacteriseError(f"{netlist}: no subcircuit {cell.name}")
    nets = {word.lower() for line in match.group(1).splitlines() for word in line.split()[1:]}
    for net in INNER_NETS:
        if net not in INTERNAL_NETS["flipflop"] or net.lower() not in nets:
            raise CharacteriseError(f"{netlist}: subcircuit {cell.name} has no net {net}, which the runs preset")


def header(title, netlist, corner):
    return [f"* {title}", f".lib cornerMOSlv.lib {corner.models}", f".include {Path(netlist).resolve()}",
            f".temp {corner.temp:g}", "", "vvss VSS 0 0"]


def instance(cell, pins, tag):
    """The cell with its own supply and its pins on nets named after the copy."""
    nets = {pins.data: f"{pins.data}_{tag}", pins.clock: f"{pins.clock}_{tag}", pins.output: f"{pins.output}_{tag}",
            "VDD": f"VDD_{tag}", "VSS": "VSS"}
    return f"x{tag} {' '.join(nets[port] for port in cell.ports)} {cell.name}"


def preset(tag, corner, slave=None, master=None):
    """.ic of a copy's slave and master nodes, given as levels 0 or 1."""
    values = [(SLAVE_NODE, slave), (MASTER_NODE, master)]
    return " ".join(f"v(x{tag}.{node})={level * corner.vdd:g}" for node, level in values if level is not None)


def state_name(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items())


def when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


# leakage

def leakage_states(pins):
    """Every state of the clock, the data pin and Q, in the order of the kit's flip-flop."""
    return [dict(zip((pins.clock, pins.data, pins.output), values)) for values in itertools.product((0, 1), repeat=3)]


def held_levels(pins, state):
    """The level of each inner net of the schematic's flip-flop in a settled state of the clock, the data
    pin and Q: with the clock low the master follows the data pin, with it high it holds Q's inverse."""
    clock, data, output = state[pins.clock], state[pins.data], state[pins.output]
    master = 1 - output if clock else 1 - data
    return dict(zip(INNER_NETS, (1 - data, 1 - clock, clock, master, 1 - master, output, 1 - output)))


def leakage_deck(cell, pins, netlist, corner, states):
    """One operating point of a copy of the cell in each state, every inner net but the stacks' middles
    given its level by .nodeset, so that Newton's first guess is the state itself."""
    lines = header(f"oltap characterise {cell.name} leakage at {corner.name}", netlist, corner)
    for number, state in enumerate(states, 1):
        tag = f"l{number}"
        guesses = " ".join(f"v(x{tag}.{net})={level * corner.vdd:g}" for net, level in held_levels(pins, state).items())
        lines += [f"vvdd_{tag} VDD_{tag} 0 {corner.vdd:g}", f"v{pins.clock.lower()}_{tag} {pins.clock}_{tag} 0 {corner.vdd * state[pins.clock]:g}",
                  f"v{pins.data.lower()}_{tag} {pins.data}_{tag} 0 {corner.vdd * state[pins.data]:g}", instance(cell, pins, tag),
                  f".nodeset {guesses} v({pins.output}_{tag})={state[pins.output] * corner.vdd:g}"]
    lines += ["", ".control", "op"]
    for number in range(1, len(states) + 1):
        tag = f"l{number}"
        lines += [f"let leak{number} = -i(vvdd_{tag})", f"let q{number} = v({pins.output}_{tag})",
                  f"let s{number} = v(x{tag}.{SLAVE_NODE})", f"let m{number} = v(x{tag}.{MASTER_NODE})",
                  f"echo \"L {number} $&leak{number} $&q{number} $&s{number} $&m{number}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_results(text, cell, pins, states, corner, where):
    """Static power in W of each state, once Q, the slave and the master hold the state's levels."""
    rows = runs.read_rows(text, "L", len(states), 4, where)
    powers = []
    for state, (current, output, slave, master) in zip(states, rows):
        here = f"{where}, state {state_name(state)}"
        master_level = held_levels(pins, state)[MASTER_NODE]
        for name, volts, level in ((pins.output, output, state[pins.output]), (SLAVE_NODE, slave, state[pins.output]),
                                   (MASTER_NODE, master, master_level)):
            if abs(volts - level * corner.vdd) > runs.FUNCTION_SHARE * corner.vdd:
                raise CharacteriseError(f"{here}: {name} is at {volts:.4g} V, not at {level * corner.vdd:g} V, so the "
                                        f"flip-flop does not hold the state")
        if current < 0:
            raise CharacteriseError(f"{here}: the supply delivers {current:g} A, less than zero")
        powers.append(current * corner.vdd)
    return powers


# clock-to-Q on the delay grid

def grid_deck(cell, pins, netlist, corner, points, waveform, thresholds):
    """Q rising in one copy and falling in another at each point, the data pin long settled and the slave
    preset to the old level. The clock rises once, and each copy's supply, clock source and load are its own."""
    vdd = corner.vdd
    lines = header(f"oltap characterise {cell.name} clock to {pins.output} at {corner.name}", netlist, corner)
    copies = {edge: (data_for(cell, pins, level), 1 - level) for edge, level in (("rise", 1), ("fall", 0))}
    lines += [f".ic {' '.join(preset(edge, corner, old) for edge, (_, old) in copies.items())}"]
    for edge, (data, _) in copies.items():
        lines += [f"vvdd_{edge} VDD_{edge} 0 {vdd:g}", f"vclk_{edge} {pins.clock}_{edge} 0 pwl(0 0 1n 0)",
                  f"vdata_{edge} {pins.data}_{edge} 0 {vdd * data:g}", instance(cell, pins, edge),
                  f"cload_{edge} {pins.output}_{edge} 0 1f"]
    lines += ["", ".control"]
    clock_mid = thresholds.input_rise * vdd
    out_mid = {"rise": thresholds.output_rise * vdd, "fall": thresholds.output_fall * vdd}
    slew_points = {"rise": (thresholds.lower_rise * vdd, thresholds.upper_rise * vdd),
                   "fall": (thresholds.upper_fall * vdd, thresholds.lower_fall * vdd)}
    for number, point in enumerate(points, 1):
        settle = runs.settle_time(point, waveform, thresholds)
        length = duration(waveform, point.slew, thresholds)
        t0 = runs.LEAD_NS
        end = t0 + length + settle
        step = runs.max_step(point)
        guard = 2 * step
        clock = source_pwl(levels(0, [placed(waveform, point.slew, thresholds, True, t0 + head(waveform, point.slew, thresholds, True))]), vdd)
        lines += [f"echo \"GRUN {number}\""]
        for edge in copies:
            lines += [f"alter @vclk_{edge}[pwl] = [ {clock} ]", f"alter @cload_{edge}[capacitance] = {point.load:.6g}p"]
        lines += [f"tran {step:.4g}n {end + runs.LEAD_NS:.6g}n 0 {step:.4g}n"]
        printed = []
        for edge in copies:
            out = f"{pins.output}_{edge}"
            first, second = slew_points[edge]
            lines += [
                f"meas tran tin_{edge} when v({pins.clock}_{edge})={clock_mid:.6g} rise=1",
                f"meas tran tout_{edge} when v({out})={out_mid[edge]:.6g} {edge}=1",
                f"meas tran ta_{edge} when v({out})={first:.6g} {edge}=1",
                f"meas tran tb_{edge} when v({out})={second:.6g} {edge}=1",
                f"meas tran drawn_{edge} integ i(vvdd_{edge}) from={t0:.6g}n to={end:.6g}n",
                f"meas tran given_{edge} integ i(vclk_{edge}) from={t0:.6g}n to={end:.6g}n",
                f"meas tran late_{edge} integ i(vvdd_{edge}) from={end - settle * LATE_SHARE:.6g}n to={end:.6g}n",
                f"meas tran y_{edge} find v({out}) at={end - guard:.6g}n",
                f"meas tran y0_{edge} find v({out}) at={t0:.6g}n",
            ]
            printed += [f"$&{field}_{edge}" for field in GRID_FIELDS]
        lines += [f"echo \"G {number} {' '.join(printed)}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tail_charge(late, static, settle, drawn, where):
    """The charge drawn over the last LATE_SHARE of the settling time, beyond the settled state's current,
    must be a small share of the edge's own.

    The middle nodes of the clocked inverters' stacks float after an edge, pushed past the rails by the
    gates beside them, and leak back over tens of nanoseconds. The current they draw is too small to
    matter, and at the flip-flop's picoampere static currents an instantaneous reading is mostly the
    integrator's noise, so the test is made on charge."""
    extra = -late - static * settle * LATE_SHARE
    if abs(extra) > TAIL_SHARE * abs(drawn):
        raise CharacteriseError(f"{where}: the supply still gives {extra * 1e15:.3g} fC in the last "
                                f"{LATE_SHARE * 100:g} % of the settling time, against {abs(drawn) * 1e15:.3g} fC "
                                f"over the edge")


def grid_results(text, points, corner, waveform, thresholds, static, where):
    """{edge: {point: (delay, transition, energy, clock capacitance)}} in ns, pJ and pF.

    static gives the settled states' supply currents in A: {edge: (before the clock edge, after it)}."""
    rows = runs.read_rows(text, "G", len(points), 2 * len(GRID_FIELDS), where)
    vdd = corner.vdd
    found = {"rise": {}, "fall": {}}
    for point, row in zip(points, rows):
        settle = runs.settle_time(point, waveform, thresholds) * 1e-9
        window = duration(waveform, point.slew, thresholds) * 1e-9 + settle
        for number, edge in enumerate(("rise", "fall")):
            values = dict(zip(GRID_FIELDS, row[number * len(GRID_FIELDS):(number + 1) * len(GRID_FIELDS)]))
            here = f"{where}, Q {edge}, slew {point.slew:g} ns, load {point.load:g} pF"
            old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            before, after = static[edge]
            if abs(values["y0"] - old) > runs.SETTLED_SHARE * vdd:
                raise CharacteriseError(f"{here}: Q starts at {values['y0']:.4g} V, not at the preset {old:g} V")
            if abs(values["y"] - new) > runs.SETTLED_SHARE * vdd:
                raise CharacteriseError(f"{here}: Q is at {values['y']:.4g} V, not settled at {new:g} V, after the clock edge")
            tail_charge(values["late"], after, settle, values["drawn"], here)
            delay, transition = values["tout"] - values["tin"], values["tb"] - values["ta"]
            if transition <= 0:
                raise CharacteriseError(f"{here}: the output transition is not positive")
            if runs.max_step(point) * 1e-9 > transition / runs.CHECKED_STEPS_PER_EDGE:
                raise CharacteriseError(f"{here}: the output transition is {transition * 1e12:.3g} ps, shorter than "
                                        f"{runs.CHECKED_STEPS_PER_EDGE} time steps of {runs.max_step(point) * 1e3:.3g} ps")
            if values["given"] >= 0:
                raise CharacteriseError(f"{here}: the clock source's charge has the wrong sign or is zero")
            crossing = values["tin"] - runs.LEAD_NS * 1e-9
            energy = vdd * (-values["drawn"] - before * crossing - after * (window - crossing))
            energy -= point.load * 1e-12 * vdd * vdd if edge == "rise" else 0.0
            found[edge][point] = (delay * 1e9, transition * 1e9 / thresholds.derate, energy * 1e12,
                                  abs(values["given"]) / vdd * 1e12)
    return found


# clock energy and pin capacitance

def pin_copies(cell, pins):
    """(tag, pin that moves, level of the other pin, Q's level, the master's preset): the clock moving with
    the data pin equal to Q at either level, and the data pin moving with the clock low and high."""
    copies = []
    for level in (0, 1):
        copies.append((f"c{level}", pins.clock, data_for(cell, pins, level), level, None))
    for clock in (0, 1):
        copies.append((f"d{clock}", pins.data, clock, 0, 1 if clock else None))
    return copies


def pin_step(slew):
    """The largest time step of a run in which Q stands still: the moving input's own edge bounds it."""
    return min(BISECTION_STEP_NS, slew / runs.STEPS_PER_EDGE)


def pin_deck(cell, pins, netlist, corner, slews, waveform, thresholds):
    """Each copy's moving pin rises, settles, falls and settles at every slew, with Q steady."""
    vdd = corner.vdd
    load = COMPARISON.load
    copies = pin_copies(cell, pins)
    lines = header(f"oltap characterise {cell.name} pins at {corner.name}", netlist, corner)
    lines += [f".ic {' '.join(preset(tag, corner, q, master) for tag, _, _, q, master in copies)}"]
    for tag, moving, other, _, _ in copies:
        still = pins.data if moving == pins.clock else pins.clock
        lines += [f"vvdd_{tag} VDD_{tag} 0 {vdd:g}", f"vmove_{tag} {moving}_{tag} 0 pwl(0 0 1n 0)",
                  f"vstill_{tag} {still}_{tag} 0 {vdd * other:g}", instance(cell, pins, tag),
                  f"cload_{tag} {pins.output}_{tag} 0 {load:g}p"]
    lines += ["", ".control"]
    settle = runs.settle_time(Point(0, load), waveform, thresholds)
    for number, slew in enumerate(slews, 1):
        length = duration(waveform, slew, thresholds)
        t0 = runs.LEAD_NS
        tf = t0 + length + settle
        end = tf + length + settle
        step = pin_step(slew)
        guard = 2 * step
        moving = source_pwl(levels(0, [placed(waveform, slew, thresholds, True, t0 + head(waveform, slew, thresholds, True)),
                                       placed(waveform, slew, thresholds, False, tf + head(waveform, slew, thresholds, False))]), vdd)
        lines += [f"echo \"PRUN {number}\""]
        lines += [f"alter @vmove_{tag}[pwl] = [ {moving} ]" for tag, *_ in copies]
        lines += [f"tran {step:.4g}n {end + runs.LEAD_NS:.6g}n 0 {step:.4g}n"]
        printed = []
        for tag, moving_pin, *_ in copies:
            out = f"{pins.output}_{tag}"
            for label, begin, stop, sense, mid in (("r", t0, tf, "rise", thresholds.input_rise), ("f", tf, end, "fall", thresholds.input_fall)):
                lines += [f"meas tran tin{label}_{tag} when v({moving_pin}_{tag})={mid * vdd:.6g} {sense}=1",
                          f"meas tran drawn{label}_{tag} integ i(vvdd_{tag}) from={begin:.6g}n to={stop:.6g}n",
                          f"meas tran given{label}_{tag} integ i(vmove_{tag}) from={begin:.6g}n to={stop:.6g}n",
                          f"meas tran late{label}_{tag} integ i(vvdd_{tag}) from={stop - settle * LATE_SHARE:.6g}n to={stop:.6g}n",
                          f"meas tran y{label}_{tag} find v({out}) at={stop - guard:.6g}n"]
            printed += [f"$&{field}_{tag}" for field in PIN_FIELDS]
        lines += [f"echo \"P {number} {' '.join(printed)}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pin_results(text, cell, pins, corner, slews, waveform, thresholds, static, where):
    """{tag: {slew: {"rise": (energy pJ, capacitance pF), "fall": ...}}} with Q steady throughout.

    static gives each copy's settled supply currents in A: {tag: (before the rising edge, between the edges)}."""
    copies = pin_copies(cell, pins)
    rows = runs.read_rows(text, "P", len(slews), len(copies) * len(PIN_FIELDS), where)
    vdd = corner.vdd
    settle = runs.settle_time(Point(0, COMPARISON.load), waveform, thresholds) * 1e-9
    found = {tag: {} for tag, *_ in copies}
    for slew, row in zip(slews, rows):
        window = duration(waveform, slew, thresholds) * 1e-9 + settle
        for number, (tag, moving, other, q, _) in enumerate(copies):
            values = dict(zip(PIN_FIELDS, row[number * len(PIN_FIELDS):(number + 1) * len(PIN_FIELDS)]))
            still = pins.data if moving == pins.clock else pins.clock
            here = f"{where}, {moving} moving with {still}={other} and {pins.output}={q}, slew {slew:g} ns"
            low, high = static[tag]
            for label, after in (("r", high), ("f", low)):
                if abs(values[f"y{label}"] - q * vdd) > runs.SETTLED_SHARE * vdd:
                    raise CharacteriseError(f"{here}: Q is at {values[f'y{label}']:.4g} V, not steady at {q * vdd:g} V")
                tail_charge(values[f"late{label}"], after, settle, values[f"drawn{label}"], here)
            if values["givenr"] >= 0 or values["givenf"] <= 0:
                raise CharacteriseError(f"{here}: the {moving} source's charge has the wrong sign or is zero")
            figures = {}
            for label, edge, begin, start, finish in (("r", "rise", 0.0, low, high), ("f", "fall", window, high, low)):
                crossing = values[f"tin{label}"] - runs.LEAD_NS * 1e-9 - begin
                static_charge = start * crossing + finish * (window - crossing)
                figures[edge] = (vdd * (-values[f"drawn{label}"] - static_charge) * 1e12,
                                 abs(values[f"given{label}"]) / vdd * 1e12)
            found[tag][slew] = figures
    return found


# setup, hold and pulse width

@dataclass(frozen=True)
class Search:
    """One table's bisections: setup or hold of one data edge at one data slew over the clock slews, or a
    pulse of one level with the data pin at one level over the clock slews, each from the clock held at
    `held` before the run."""
    kind: str
    edge: str
    data_slew: float
    clock_slews: tuple
    data: int = 0
    held: int = 0


def held_levels_of(kind, edge):
    """The levels the clock is held at before a search's runs: both, but for a low pulse, which starts high."""
    return (1,) if (kind, edge) == ("pulse", "low") else tuple(HELD)


def search_where(cell, pins, corner, search, clock_slew):
    held = f", {pins.clock} held {HELD[search.held]} before"
    if search.kind == "pulse":
        return (f"{cell.name} at {corner.name}, min_pulse_width {pins.clock} {search.edge}, {pins.data}={search.data}, "
                f"{pins.clock} slew {clock_slew:g} ns{held}")
    return (f"{cell.name} at {corner.name}, {KINDS[search.kind]} {pins.data} {search.edge}, {pins.data} slew "
            f"{search.data_slew:g} ns, {pins.clock} slew {clock_slew:g} ns{held}")


@dataclass(frozen=True)
class Plan:
    """The levels and edge timing of one bisection: offsets are ns between the two events' crossings.
    fall is the crossing of the clock's falling edge that ends its held high level, or None."""
    data_before: int
    clock_start: int
    old: int
    new: int
    master: int
    safe: float
    unsafe: float
    first: float
    end: float
    fall: float = None


def plan(cell, pins, search, clock_slew, waveform, thresholds):
    """Where the events of one bisection lie and which levels they move between.

    The bracket keeps both edges apart at each end: at the safe end one edge has ended MARGIN_NS before
    the other starts in the order that works, at the unsafe end in the order that fails. From the clock
    held high, the run starts with the clock's falling edge, which ends MARGIN_NS before the other
    events start. The flip-flop holds the old level throughout, its master holding the inverse."""
    t = thresholds
    if search.held not in held_levels_of(search.kind, search.edge):
        raise CharacteriseError(f"a {search.kind} search of {search.edge} cannot start from {pins.clock} held "
                                f"{HELD.get(search.held, search.held)}")
    fall, start = None, runs.LEAD_NS
    # a low pulse's own first edge is the one that ends the held high level
    if search.held and (search.kind, search.edge) != ("pulse", "low"):
        fall = runs.LEAD_NS + head(waveform, clock_slew, t, False)
        start = fall + tail(waveform, clock_slew, t, False) + MARGIN_NS
    if search.kind == "pulse":
        high = search.edge == "high"
        first = tail(waveform, clock_slew, t, high)
        second = head(waveform, clock_slew, t, not high)
        new = captured(cell, pins, search.data)
        at = start + head(waveform, clock_slew, t, high)
        safe = PULSE_NS + first + second
        return Plan(search.data, search.held, 1 - new, new, new if search.held else None, safe, 0.0,
                    at, at + safe + tail(waveform, clock_slew, t, not high) + WINDOW_NS, fall)
    rising = search.edge == "rise"
    data_head, data_tail = head(waveform, search.data_slew, t, rising), tail(waveform, search.data_slew, t, rising)
    clock_head, clock_tail = head(waveform, clock_slew, t, True), tail(waveform, clock_slew, t, True)
    before = 0 if rising else 1
    kept = 1 - before if search.kind == "setup" else before
    new = captured(cell, pins, kept)
    if search.kind == "setup":
        safe, unsafe = data_tail + clock_head + MARGIN_NS, -(data_head + clock_tail + MARGIN_NS)
    else:
        safe, unsafe = clock_tail + data_head + MARGIN_NS, -(data_tail + clock_head + MARGIN_NS)
    clock = start + data_head + data_tail + clock_head + MARGIN_NS
    end = clock + clock_tail + data_head + data_tail + MARGIN_NS + WINDOW_NS
    return Plan(before, search.held, 1 - new, new, new if search.held else None, safe, unsafe, clock, end, fall)


def search_deck(cell, pins, netlist, corner, search, first_plan, title):
    vdd = corner.vdd
    lines = header(title, netlist, corner)
    lines += [f".ic {preset('dut', corner, first_plan.old, first_plan.master)}"]
    clock_level = first_plan.clock_start * vdd
    data_level = first_plan.data_before * vdd
    lines += [f"vvdd_dut VDD_dut 0 {vdd:g}", f"vclk {pins.clock}_dut 0 pwl(0 {clock_level:g} 1n {clock_level:g})",
              f"vdata {pins.data}_dut 0 pwl(0 {data_level:g} 1n {data_level:g})", instance(cell, pins, "dut"),
              f"cload {pins.output}_dut 0 {COMPARISON.load:g}p", ".end", ""]
    return "\n".join(lines)


def sources(search, at, clock_slew, offset, waveform, thresholds):
    """(clock, data) as (time, share) pairs for one run of a bisection."""
    held = [] if at.fall is None else [placed(waveform, clock_slew, thresholds, False, at.fall)]
    if search.kind == "pulse":
        high = search.edge == "high"
        edges = [placed(waveform, clock_slew, thresholds, high, at.first),
                 placed(waveform, clock_slew, thresholds, not high, at.first + offset)]
        return levels(at.clock_start, held + edges), levels(at.data_before, [])
    rising = search.edge == "rise"
    moved = at.first - offset if search.kind == "setup" else at.first + offset
    clock = levels(at.clock_start, held + [placed(waveform, clock_slew, thresholds, True, at.first)])
    data = levels(at.data_before, [placed(waveform, search.data_slew, thresholds, rising, moved)])
    return clock, data


def measure_run(session, cell, pins, corner, search, at, clock_slew, offset, waveform, thresholds, where):
    """(captured, clock-to-Q ns) of one run; Q must start at the old level and the edges lie where meant."""
    vdd = corner.vdd
    t = thresholds
    clock, data = sources(search, at, clock_slew, offset, waveform, thresholds)
    out = f"{pins.output}_dut"
    sense = "rise" if at.new else "fall"
    out_mid = (t.output_rise if at.new else t.output_fall) * vdd
    here = f"{where}, offset {offset:.4f} ns"
    commands = ["destroy all", f"alter @vclk[pwl] = [ {source_pwl(clock, vdd)} ]",
                f"alter @vdata[pwl] = [ {source_pwl(data, vdd)} ]",
                f"tran {BISECTION_STEP_NS:g}n {at.end:.6g}n 0 {BISECTION_STEP_NS:g}n",
                f"meas tran qstart find v({out}) at={runs.LEAD_NS:.6g}n",
                f"meas tran qend find v({out}) at={at.end - 2 * BISECTION_STEP_NS:.6g}n"]
    fields = ["qstart", "qend"]
    if search.kind != "pulse":
        data_sense = "rise" if search.edge == "rise" else "fall"
        commands += [f"meas tran tclock when v({pins.clock}_dut)={t.input_rise * vdd:.6g} rise=1",
                     f"meas tran tdata when v({pins.data}_dut)={(t.input_rise if search.edge == 'rise' else t.input_fall) * vdd:.6g} "
                     f"{data_sense}=1",
                     # differences are taken inside ngspice, since echo keeps six digits, 0.1 ps of a time past 10 ns
                     "let skew = tclock - tdata"]
        fields += ["skew"]
    printed = session.command(*commands, f"echo \"V 1 {' '.join(f'$&{name}' for name in fields)}\"")
    values = dict(zip(fields, runs.read_rows(printed, "V", 1, len(fields), here)[0]))
    if abs(values["qstart"] - at.old * vdd) > runs.SETTLED_SHARE * vdd:
        raise CharacteriseError(f"{here}: Q starts at {values['qstart']:.4g} V, not at the preset {at.old * vdd:g} V")
    if search.kind != "pulse":
        found = (-values["skew"] if search.kind == "hold" else values["skew"]) * 1e9
        if abs(found - offset) > OFFSET_AGREEMENT_NS:
            raise CharacteriseError(f"{here}: the edges cross {found:.5f} ns apart, not {offset:.5f} ns")
    if abs(values["qend"] - at.new * vdd) > runs.SETTLED_SHARE * vdd:
        return False, None

    # the clock's last rising crossing is the edge that passed the value on to Q
    printed = session.command(f"meas tran tclock when v({pins.clock}_dut)={t.input_rise * vdd:.6g} rise=last",
                              f"meas tran tq when v({out})={out_mid:.6g} {sense}=last", "let delay = tq - tclock",
                              "echo \"Q 1 $&delay\"")
    (delay,), = runs.read_rows(printed, "Q", 1, 1, here)
    return True, delay * 1e9


def run_search(cell, pins, netlist, corner, search, waveform, thresholds, folder, steps=STEPS):
    """The bisections of one search in one ngspice process; returns a record of each."""
    plans = [plan(cell, pins, search, slew, waveform, thresholds) for slew in search.clock_slews]
    where = search_where(cell, pins, corner, search, search.clock_slews[0])
    found = []
    try:
        with spice.Session(search_deck(cell, pins, netlist, corner, search, plans[0], f"oltap characterise {where}"),
                           folder, timeout=SESSION_TIMEOUT) as session:
            for slew, at in zip(search.clock_slews, plans):
                here = search_where(cell, pins, corner, search, slew)

                def measure(offset, slew=slew, at=at, here=here):
                    return measure_run(session, cell, pins, corner, search, at, slew, offset, waveform, thresholds, here)

                result = constraint_time(measure, at.safe, at.unsafe, steps, here,
                                         push_out=None if search.kind == "pulse" else PUSH_OUT)
                found.append({"kind": search.kind, "edge": search.edge, "data": search.data, "held": search.held,
                              "data_slew": search.data_slew, "clock_slew": slew, **asdict(result),
                              "trace": [list(item) for item in result.trace]})
    except spice.SpiceError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    return found


# the whole cell

@dataclass(frozen=True)
class Job:
    kind: str
    corner: object
    folder: Path
    payload: object
    cost: float


def check_kit_templates(kit_library):
    """The delay, constraint, pulse width and passive power templates that the flip-flop's tables take."""
    delay = check_kit(kit_library)
    constraint = kit_library.template(CONSTRAINT_TEMPLATE, "lu_table_template")
    pulse = kit_library.template(PULSE_TEMPLATE, "lu_table_template")
    passive = kit_library.template(PASSIVE_TEMPLATE, "power_lut_template")
    for name, template, wanted in ((CONSTRAINT_TEMPLATE, constraint, AXES["constraint"]),
                                   (PULSE_TEMPLATE, pulse, AXES["pulse"]), (PASSIVE_TEMPLATE, passive, AXES["passive"])):
        if template.variables != wanted or len(template.index) != len(wanted):
            raise CharacteriseError(f"{kit_library.path}: {name} has the variables {', '.join(template.variables)} and "
                                    f"{len(template.index)} indices, where the tables are written as {', '.join(wanted)}")
    return delay, constraint, pulse, passive


def static_runs(cell, netlist, corners, folder):
    """({corner: [W]}, seconds): the static power of each state of the clock, data and Q at every corner,
    once the flip-flop holds each."""
    began = time.monotonic()
    pins = pins_of(cell)
    check_nets(cell, netlist)
    states = leakage_states(pins)

    def one(corner):
        where = f"{cell.name} at {corner.name}, leakage"
        deck = leakage_deck(cell, pins, netlist, corner, states)
        text = runs.run_deck(deck, Path(folder) / corner.name / "leakage", "L", states, where)
        return leakage_results(text, cell, pins, states, corner, where)

    done = spice.map_runs(one, corners)
    return {corner.name: powers for corner, powers in zip(corners, done)}, time.monotonic() - began


def settled_current(pins, powers, corner, clock, data, output):
    """The supply current in A of one settled state, from its operating point."""
    state = {pins.clock: clock, pins.data: data, pins.output: output}
    return powers[leakage_states(pins).index(state)] / corner.vdd


def run_job(cell, pins, netlist, job, waveform, thresholds, leakage):
    limits = thresholds[job.corner.name]
    powers = leakage[job.corner.name]
    if job.kind == "grid":
        where = f"{cell.name} at {job.corner.name}, clock to {pins.output}"
        static = {}
        for edge, level in (("rise", 1), ("fall", 0)):
            data = data_for(cell, pins, level)
            static[edge] = (settled_current(pins, powers, job.corner, 0, data, 1 - level),
                            settled_current(pins, powers, job.corner, 1, data, level))
        deck = grid_deck(cell, pins, netlist, job.corner, job.payload, waveform, limits)
        text = runs.run_deck(deck, job.folder, "G", job.payload, where)
        return grid_results(text, job.payload, job.corner, waveform, limits, static, where)
    if job.kind == "pins":
        where = f"{cell.name} at {job.corner.name}, pins"
        static = {}
        for tag, moving, other, q, _ in pin_copies(cell, pins):
            if moving == pins.clock:
                static[tag] = tuple(settled_current(pins, powers, job.corner, level, other, q) for level in (0, 1))
            else:
                static[tag] = tuple(settled_current(pins, powers, job.corner, other, level, q) for level in (0, 1))
        deck = pin_deck(cell, pins, netlist, job.corner, job.payload, waveform, limits)
        text = runs.run_deck(deck, job.folder, "P", job.payload, where)
        return pin_results(text, cell, pins, job.corner, job.payload, waveform, limits, static, where)
    return run_search(cell, pins, netlist, job.corner, job.payload, waveform, limits, job.folder)


def parts(items, count):
    size = -(-len(items) // count)
    return [tuple(items[i:i + size]) for i in range(0, len(items), size)]


def jobs_of(corners, grids, constraints, pulses, passives, folder):
    """Every run of the cell, the longest first, so that the pool ends together."""
    jobs = []
    for corner in corners:
        base = Path(folder) / corner.name
        grid = grids[corner.name]
        slews = parts(list(grid.slews), GRID_PARTS)
        for number, part in enumerate(slews, 1):
            points = tuple(Point(slew, load) for slew in part for load in grid.loads)
            jobs.append(Job("grid", corner, base / f"grid_{number}", points, sum(p.slew + 0.05 for p in points)))
        pin_slews = with_points(passives[corner.name], [COMPARISON.slew])
        jobs.append(Job("pins", corner, base / "pins", pin_slews, sum(pin_slews)))
        data_slews, clock_slews = constraints[corner.name]
        for kind, edge, data_slew, held in itertools.product(KINDS, EDGE_NAMES, data_slews, HELD):
            search = Search(kind, edge, data_slew, tuple(clock_slews), held=held)
            cost = (STEPS + 2) * sum(2 * data_slew + (1 + held) * slew + 0.3 for slew in clock_slews)
            name = f"{kind}_{edge}_{data_slews.index(data_slew) + 1}_{HELD[held]}"
            jobs.append(Job("search", corner, base / name, search, cost))
        for level, data in itertools.product(LEVELS, (0, 1)):
            for held in held_levels_of("pulse", level):
                search = Search("pulse", level, 0.0, tuple(pulses[corner.name]), data, held)
                cost = (STEPS + 2) * sum((1 + held) * slew + 0.3 for slew in pulses[corner.name])
                jobs.append(Job("search", corner, base / f"pulse_{level}_{data}_{HELD[held]}", search, cost))
    return sorted(jobs, key=lambda job: -job.cost)


def worst(found, wanted, what):
    """The largest time of the bisections found, [(label, time)], which must hold one for each label wanted."""
    labels = [label for label, _ in found]
    if sorted(labels) != sorted(wanted):
        raise CharacteriseError(f"{len(found)} {what} ({', '.join(labels) or 'none'}), where one is wanted for each "
                                f"of: {', '.join(wanted)}")
    return max(time for _, time in found)


def held_label(held):
    return f"clock held {HELD[held]}"


def larger_pulses(records, slews, level):
    """Each pulse width as the larger over the two data levels, since the clock must pass either, and over
    the levels the clock is held at before."""
    wanted = [f"data {data}, {held_label(held)}" for data in (0, 1) for held in held_levels_of("pulse", level)]
    values = []
    for slew in slews:
        found = [(f"data {record['data']}, {held_label(record['held'])}", record["time"]) for record in records
                 if record["kind"] == "pulse" and record["edge"] == level and record["clock_slew"] == slew]
        values.append(worst(found, wanted, f"pulse width bisections of {level} pulses at slew {slew:g} ns"))
    return values


def constraint_rows(records, kind, edge, data_slews, clock_slews):
    """Each setup or hold time as the larger over the levels the clock is held at before."""
    rows = []
    for data_slew in data_slews:
        row = []
        for clock_slew in clock_slews:
            found = [(held_label(record["held"]), record["time"]) for record in records
                     if (record["kind"], record["edge"], record["data_slew"], record["clock_slew"])
                     == (kind, edge, data_slew, clock_slew)]
            row.append(worst(found, [held_label(held) for held in held_levels_of(kind, edge)],
                             f"{kind} bisections of the data {edge} at slews {data_slew:g} and {clock_slew:g} ns"))
        rows.append(row)
    return rows


def pin_capacitance(figures, copies, pin):
    """{edge: pF} of a pin at the comparison slew, the larger over the copies in which it moves."""
    return {edge: max(figures[tag][COMPARISON.slew][edge][1] for tag, moving, *_ in copies if moving == pin)
            for edge in EDGE_NAMES}


def clock_tables(by_edge, grid):
    tables = {}
    for kind, edge, figure in (("cell_rise", "rise", 0), ("cell_fall", "fall", 0), ("rise_transition", "rise", 1),
                               ("fall_transition", "fall", 1), ("rise_power", "rise", 2), ("fall_power", "fall", 2)):
        tables[kind] = [[by_edge[edge][Point(slew, load)][figure] for load in grid.loads] for slew in grid.slews]
    return tables


def characterise_flipflop(cell, netlist, lef_path, corners, waveform, folder, ring_load, kit=None, static=None):
    """Every figure of a flip-flop at every corner; returns a dict that the Liberty writer reads.

    ring_load is the load of one ring stage that the delay index carries beside the kit's loads."""
    kit = kit or Kit()
    folder = Path(folder)
    netlist = Path(netlist)
    pins = pins_of(cell)
    width, height, _ = check_views(cell, netlist, lef_path)
    check_nets(cell, netlist)

    kits, thresholds, grids, constraints, pulses, passives = {}, {}, {}, {}, {}, {}
    for corner in corners:
        kits[corner.name] = liberty.read_kit(kit_liberty(corner.name, kit))
        thresholds[corner.name] = Thresholds.from_kit(kits[corner.name])
        delay, constraint, pulse, passive = check_kit_templates(kits[corner.name])
        grids[corner.name] = Grid(with_points(delay.index[0], [COMPARISON.slew]),
                                  with_points(delay.index[1], [COMPARISON.load, ring_load]))
        constraints[corner.name] = constraint.index
        pulses[corner.name] = pulse.index[0]
        passives[corner.name] = passive.index[0]

    static, static_seconds = static or static_runs(cell, netlist, corners, folder)
    missing = [corner.name for corner in corners if corner.name not in static]
    if missing:
        raise CharacteriseError(f"{cell.name}: no operating points at {', '.join(missing)}")

    began = time.monotonic()
    jobs = jobs_of(corners, grids, constraints, pulses, passives, folder)
    done = spice.map_runs(lambda job: run_job(cell, pins, netlist, job, waveform, thresholds, static), jobs)
    seconds = time.monotonic() - began

    outcome = {"cell": cell.name, "family": cell.family, "area": round(width * height, 6), "width": width,
               "height": height, "netlist": str(netlist), "waveform": [list(p) for p in zip(waveform.times, waveform.shares)],
               "pins": asdict(pins), "ring_load": ring_load, "comparison": asdict(COMPARISON),
               "push_out": PUSH_OUT, "steps": STEPS, "margin_ns": MARGIN_NS, "window_ns": WINDOW_NS,
               "pulse_ns": PULSE_NS, "corners": {}}
    transients = 0
    for corner in corners:
        grid = grids[corner.name]
        mine = [(job, result) for job, result in zip(jobs, done) if job.corner == corner]
        by_edge = {"rise": {}, "fall": {}}
        for job, result in mine:
            if job.kind == "grid":
                for edge in by_edge:
                    by_edge[edge].update(result[edge])
                transients += len(job.payload)
        pin_figures = next(result for job, result in mine if job.kind == "pins")
        pin_slews = next(job.payload for job, _ in mine if job.kind == "pins")
        transients += len(pin_slews)
        records = [record for job, result in mine if job.kind == "search" for record in result]
        transients += sum(len(record["trace"]) for record in records)
        data_slews, clock_slews = constraints[corner.name]

        tags = {tag: (moving, other, q) for tag, moving, other, q, _ in pin_copies(cell, pins)}
        clock_power = {}
        for tag, (moving, other, q) in tags.items():
            if moving == pins.clock:
                name = when({pins.data: other, pins.output: q})
                clock_power[name] = {edge: [pin_figures[tag][slew][edge][0] for slew in passives[corner.name]]
                                     for edge in EDGE_NAMES}
        capacitance = {pin: pin_capacitance(pin_figures, pin_copies(cell, pins), pin) for pin in (pins.clock, pins.data)}
        states = leakage_states(pins)
        outcome["corners"][corner.name] = {
            "vdd": corner.vdd, "temp": corner.temp, "models": corner.models, "kit_liberty": str(kits[corner.name].path),
            "grid": {"slews": list(grid.slews), "loads": list(grid.loads)},
            "clock_to_q": clock_tables(by_edge, grid),
            "constraint_index": {"data": list(data_slews), "clock": list(clock_slews)},
            "setup": {edge: constraint_rows(records, "setup", edge, data_slews, clock_slews) for edge in EDGE_NAMES},
            "hold": {edge: constraint_rows(records, "hold", edge, data_slews, clock_slews) for edge in EDGE_NAMES},
            "pulse_index": list(pulses[corner.name]),
            "pulse": {level: larger_pulses(records, pulses[corner.name], level) for level in LEVELS},
            "passive_index": list(passives[corner.name]),
            "clock_power": clock_power,
            "capacitance": capacitance,
            "leakage": [{"state": state_name(state), "when": when(state), "power": power}
                        for state, power in zip(states, static[corner.name], strict=True)],
            "bisections": records,
        }
    outcome["seconds"] = {"leakage": round(static_seconds, 1), "runs": round(seconds, 1),
                          "total": round(seconds + static_seconds, 1), "cores": spice.cores(),
                          "processes": len(corners) + len(jobs), "transients": transients}
    return outcome
