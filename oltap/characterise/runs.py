import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..cells import delay_nets, evaluate, row_where
from . import CharacteriseError
from .stimulus import duration, edge

LEAD_NS = 0.05
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 80.0
# the settling time covers at least this many times the cell's longest delay at the comparison point,
# because a delay cell's later units and their stacks' inner nodes still draw current after the output moved
SETTLE_DELAYS = 3.0
STEPS_PER_EDGE = 20
CHECKED_STEPS_PER_EDGE = 10
OUTPUT_TRANSITION_NS = 0.03
OUTPUT_TRANSITION_NS_PER_PF = 6.0
SETTLED_SHARE = 0.01
STATIC_SHARE = 0.005
STATIC_FLOOR_A = 1e-9
TAIL_SHARE = 0.01
FUNCTION_SHARE = 0.10
RUN_TIMEOUT = 1800

# each timing run also prints, on a line of its own tag with this suffix, the supply's charge over the last
# quarter of the settling time after either edge
TAIL_TAG = "T"

# what each timing run prints, in order, after its run number
FIELDS = ("d_in_rise", "slew_in_rise", "t_in_rise", "q_rise", "q_in_rise", "i_before", "i_high", "i_high_early", "y_high",
          "d_in_fall", "slew_in_fall", "t_in_fall", "q_fall", "q_in_fall", "i_after", "i_after_early", "y_after")


@dataclass(frozen=True)
class Point:
    slew: float
    load: float


@dataclass(frozen=True)
class Arc:
    """One input's arcs to the output, with its sensitising side states (dicts of the other inputs). The arc
    of one select code has that code's state alone, and its when and sdf_cond."""
    pin: str
    output: str
    positive: bool
    states: tuple
    code: int = None
    when: str = None
    sdf_cond: str = None

    @property
    def name(self):
        return self.pin if self.code is None else f"{self.pin}_code{self.code}"


@dataclass(frozen=True)
class Pace:
    """What a timing deck takes from a cell's probe runs: its longest delay at the comparison point in ns,
    which the settling time covers, and (load pF, transition ns) of its fastest output edge at the least and
    the largest load, between which the time step stays a twentieth of the transition."""
    delay: float = 0.0
    fastest: tuple = ()


@dataclass(frozen=True)
class Edge:
    """One output edge's figures: ns, pJ and pF."""
    delay: float
    transition: float
    energy: float
    capacitance: float


@dataclass(frozen=True)
class Result:
    state: str
    point: Point
    rise: Edge
    fall: Edge
    static_low: float
    static_high: float


def whole_state(cell, state, pin, level):
    """A side state with pin at level, in the order of the cell's inputs."""
    given = {**state, pin: level}
    return {name: given[name] for name in cell.inputs}


def state_name(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items()) or "none"


def when(state):
    """A state as a Liberty condition, in the order of its pins."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def sdf_cond(state):
    """A state as an SDF condition, spelt as in the kit's Liberty."""
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in state.items())


def select_pins(cell):
    """The select pins of a delay row, bit 0 first; a row of another family has none."""
    if cell.family != "delay":
        return []
    return list(cell.inputs[1:1 + delay_nets(cell.row).bits])


def code_state(pins, code):
    return {pin: (code >> bit) & 1 for bit, pin in enumerate(pins)}


def select_arcs(cell):
    """The data pin's arc to the output at every select code, from code 0; a row without select pins has one
    arc without a condition."""
    data, pins = cell.inputs[0], select_pins(cell)
    found = []
    for code in range(2 ** len(pins)):
        state = code_state(pins, code)
        low = evaluate(cell.function, {**state, data: 0})
        high = evaluate(cell.function, {**state, data: 1})
        if low == high:
            raise CharacteriseError(f"{cell.name}: the output does not depend on input {data} at select code {code}")
        if not pins:
            return [Arc(data, cell.output, high > low, (state,))]
        found.append(Arc(data, cell.output, high > low, (state,), code, when(state), sdf_cond(state)))
    return found


def arcs(cell):
    """Each input's arc, with every assignment of the other inputs under which the output follows it; a delay
    row's data pin has one arc for each select code instead."""
    if cell.family == "delay":
        return select_arcs(cell)
    found = []
    for pin in cell.inputs:
        others = [p for p in cell.inputs if p != pin]
        states, senses = [], set()
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            low = evaluate(cell.function, {**state, pin: 0})
            high = evaluate(cell.function, {**state, pin: 1})
            if low != high:
                states.append(state)
                senses.add(high > low)
        if not states:
            raise CharacteriseError(f"{cell.name}: the output never depends on input {pin}")
        if len(senses) != 1:
            raise CharacteriseError(f"{cell.name}: input {pin} is not unate, which the characteriser does not handle")
        found.append(Arc(pin, cell.output, senses.pop(), tuple(states)))
    return found


def settle_time(point, waveform, thresholds, pace=Pace()):
    """ns from the end of an input edge to the end of its window, which grows for a cell slower than SETTLE_NS."""
    return max(SETTLE_NS, SETTLE_DELAYS * pace.delay) + SETTLE_NS_PER_PF * point.load


def max_step(point, pace=Pace()):
    """The largest time step, from a lower bound of the output transition, or from the fastest output edge
    that the probe runs found where that is below it, taken linear in the load.

    The input edge needs no bound of its own: its corners are breakpoints of the PWL source, and
    the step control follows the internal node. Each run's output transition is checked against it."""
    bound = OUTPUT_TRANSITION_NS + OUTPUT_TRANSITION_NS_PER_PF * point.load
    if pace.fastest:
        (least, first), (largest, last) = pace.fastest
        bound = min(bound, first + (last - first) * (point.load - least) / (largest - least))
    return bound / STEPS_PER_EDGE


def preamble(title, cell, netlist, corner):
    return [f"* {title}", f".lib cornerMOSlv.lib {corner.models}", f".include {Path(netlist).resolve()}",
            f".param vdd={corner.vdd:g}", f".temp {corner.temp:g}", "", "vvdd VDD 0 {vdd}", "vvss VSS 0 0"]


def input_pwl(waveform, thresholds, point, vdd, t0, tf):
    """The input's rising edge at t0 and falling edge at tf, as PWL pairs in seconds and volts."""
    pairs = [(0.0, 0.0)]
    pairs += [(t0 + t, s) for t, s in edge(waveform, point.slew, thresholds, True)]
    pairs += [(tf + t, s) for t, s in edge(waveform, point.slew, thresholds, False)]
    return " ".join(f"{t * 1e-9:.9e} {share * vdd:.6g}" for t, share in pairs)


def timing_deck(cell, netlist, corner, arc, runs, waveform, thresholds, tag="R", pace=Pace()):
    """One deck that runs every (state, point) of `runs` in turn: the input rises, settles, falls and settles.

    The kit's models are read once, and each run alters the sources and the load in place, because a
    reset after alterparam reads them again and takes about a second. Each run's vectors are destroyed
    once its figures are printed, because the runs of a slow cell would otherwise hold a gigabyte."""
    vdd = corner.vdd
    pin, out = arc.pin, arc.output
    others = [p for p in cell.inputs if p != pin]
    lines = preamble(f"oltap characterise {cell.name} {pin} at {corner.name}", cell, netlist, corner)
    lines += [f"vin {pin} 0 pwl(0 0 1n 0)"]
    lines += [f"v{p.lower()} {p} 0 dc 0" for p in others]
    lines += [f"xdut {' '.join(cell.ports)} {cell.name}", f"cload {out} 0 1f", "", ".control"]

    out_rise = "rise" if arc.positive else "fall"
    out_fall = "fall" if arc.positive else "rise"
    in_mid_rise, in_mid_fall = thresholds.input_rise * vdd, thresholds.input_fall * vdd
    out_mid = {"rise": thresholds.output_rise * vdd, "fall": thresholds.output_fall * vdd}
    slew_points = {"rise": (thresholds.lower_rise * vdd, thresholds.upper_rise * vdd),
                   "fall": (thresholds.upper_fall * vdd, thresholds.lower_fall * vdd)}
    for number, (state, point) in enumerate(runs, 1):
        settle = settle_time(point, waveform, thresholds, pace)
        length = duration(waveform, point.slew, thresholds)
        t0 = LEAD_NS
        tf = t0 + length + settle
        end = tf + length + settle
        step = max_step(point, pace)
        # the settled values are read two steps before the next edge starts, because a reading at its
        # very start interpolates into the step that already holds the edge
        guard = 2 * step
        lines += [f"echo \"{tag}RUN {number}\"", f"alter @vin[pwl] = [ {input_pwl(waveform, thresholds, point, vdd, t0, tf)} ]",
                  f"alter @cload[capacitance] = {point.load:.6g}p"]
        lines += [f"alter v{p.lower()} dc = {vdd * state[p]:g}" for p in others]
        lines += [f"tran {step:.4g}n {end + LEAD_NS:.6g}n 0 {step:.4g}n"]
        for label, begin, stop, in_edge, in_mid, out_edge in (
                ("r", t0, tf, "rise", in_mid_rise, out_rise), ("f", tf, end, "fall", in_mid_fall, out_fall)):
            first, second = slew_points[out_edge]
            lines += [
                f"meas tran tin{label} when v({pin})={in_mid:.6g} {in_edge}=1",
                f"meas tran tout{label} when v({out})={out_mid[out_edge]:.6g} {out_edge}=1",
                f"meas tran ta{label} when v({out})={first:.6g} {out_edge}=1",
                f"meas tran tb{label} when v({out})={second:.6g} {out_edge}=1",
                f"meas tran q{label} integ i(vvdd) from={begin:.6g}n to={stop:.6g}n",
                f"meas tran qin{label} integ i(vin) from={begin:.6g}n to={stop:.6g}n",
                f"meas tran k{label} find i(vvdd) at={stop - guard:.6g}n",
                f"meas tran j{label} find i(vvdd) at={stop - settle / 4:.6g}n",
                f"meas tran l{label} integ i(vvdd) from={stop - settle / 4:.6g}n to={stop:.6g}n",
                f"meas tran y{label} find v({out}) at={stop - guard:.6g}n",
                f"let d{label} = tout{label} - tin{label}",
                f"let s{label} = tb{label} - ta{label}",
                f"let c{label} = tin{label} - {begin:.6g}e-9",
            ]
        lines += [f"meas tran i0 find i(vvdd) at={t0:.6g}n",
                  f"echo \"{tag} {number} $&dr $&sr $&cr $&qr $&qinr $&i0 $&kr $&jr $&yr "
                  f"$&df $&sf $&cf $&qf $&qinf $&kf $&jf $&yf\"",
                  f"echo \"{tag}{TAIL_TAG} {number} $&lr $&lf\"", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_rows(text, tag, count, width, where):
    """The `tag number v1 v2 ...` lines, each once and in order; anything short or garbled raises."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 2 or not fields[1].isdigit():
            raise CharacteriseError(f"{where}: garbled result line {line.strip()!r}")
        if int(fields[1]) != len(rows) + 1:
            raise CharacteriseError(f"{where}: result {fields[1]} out of order")
        if not all(re.fullmatch(NUMBER, value) for value in fields[2:]):
            raise CharacteriseError(f"{where}: result line {fields[1]} holds a value that is not a number: {line.strip()!r}")
        rows.append([float(value) for value in fields[2:]])
    if len(rows) != count:
        raise CharacteriseError(f"{where}: {len(rows)} of {count} results printed")
    return rows


def tail_rows(text, tag, count, where):
    """The rows of the tail lines of a timing deck, or None where the output holds none at all."""
    if not any(line.split()[:1] == [tag + TAIL_TAG] for line in text.splitlines()):
        return None
    return read_rows(text, tag + TAIL_TAG, count, 2, where)


def failed_run(text, tag):
    """The first run that printed no whole result line, or else the last that started.

    ngspice goes on after a failed measure and prints its error lines at the end, so the last run
    that started is not always the one that failed."""
    started = [int(n) for n in re.findall(rf"^{tag}RUN (\d+)$", text, re.MULTILINE)]
    whole = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0] == tag and fields[1].isdigit() and all(re.fullmatch(NUMBER, f) for f in fields[2:]):
            whole.add(int(fields[1]))
    for number in started:
        if number not in whole:
            return number
    return started[-1] if started else 1


def edge_figures(values, prefix, vdd, load, charges_load, begin, stop, static_before, static_after):
    """Delay, transition, energy and input capacitance of one input edge from the printed values."""
    delay, transition, crossing, charge, input_charge = (values[f"{k}_{prefix}"] for k in ("d_in", "slew_in", "t_in", "q", "q_in"))
    drawn = -charge
    static = static_before * crossing + static_after * (stop - begin - crossing)
    energy = vdd * (drawn - static) - (load * vdd * vdd if charges_load else 0.0)
    capacitance = abs(input_charge) / vdd
    return delay, transition, energy, capacitance, input_charge


def own_charge(values, prefix, window, static_before, static_after):
    """C that the supply gives over one edge's window beyond the static currents of the states before and after."""
    crossing = values[f"t_in_{prefix}"]
    return -values[f"q_{prefix}"] - (static_before * crossing + static_after * (window - crossing))


def timing_results(text, cell, arc, runs, corner, waveform, thresholds, where, tag="R", pace=Pace(), settled=None):
    """Results of a timing deck's runs; a run that is unsettled, negative or of the wrong sign raises.

    settled gives the static current in A of each input state (by state_name) from the operating points;
    without it the static currents are those that the run reads at the end of each window."""
    rows = read_rows(text, tag, len(runs), len(FIELDS), where)
    tails = tail_rows(text, tag, len(runs), where)
    vdd = corner.vdd
    results = []
    for number, ((state, point), row) in enumerate(zip(runs, rows)):
        here = f"{where}, state {state_name(state)}, slew {point.slew:g} ns, load {point.load:g} pF"
        values = dict(zip(FIELDS, row))
        settle = settle_time(point, waveform, thresholds, pace)
        length = duration(waveform, point.slew, thresholds)
        window = (length + settle) * 1e-9
        before, high, after = (-values[k] for k in ("i_before", "i_high", "i_after"))
        if settled is not None:
            before = after = settled[state_name(whole_state(cell, state, arc.pin, 0))]
            high = settled[state_name(whole_state(cell, state, arc.pin, 1))]
        # a delay cell, whose static current is near the integrator's noise and whose stacks' inner nodes leak
        # back over tens of nanoseconds after they were pushed past a rail, also settles where the supply's
        # charge over the last quarter of the settling time is a small share of the edge's own; the other
        # families keep the current test alone
        edges = (("rising input", "i_high", "rise", before, high), ("falling input", "i_after", "fall", high, after))
        for column, (label, reading, prefix, start, finish) in enumerate(edges):
            late, early = values[reading], values[f"{reading}_early"]
            if abs(late - early) <= STATIC_SHARE * abs(late) + STATIC_FLOOR_A:
                continue
            own = own_charge(values, prefix, window, start, finish)
            if cell.family != "delay" or tails is None or abs(tails[number][column]) > TAIL_SHARE * max(own, 0.0):
                raise CharacteriseError(f"{here}: the supply current has not settled after the {label}")
        high_level = vdd if arc.positive else 0.0
        low_level = vdd - high_level
        for label, level, wanted in (("rising input", values["y_high"], high_level), ("falling input", values["y_after"], low_level)):
            if abs(level - wanted) > SETTLED_SHARE * vdd:
                raise CharacteriseError(f"{here}: the output is at {level:.4g} V, not settled, after the {label}")
        rise_in = edge_figures(values, "rise", vdd, point.load * 1e-12, arc.positive, 0, window, before, high)
        fall_in = edge_figures(values, "fall", vdd, point.load * 1e-12, not arc.positive, 0, window, high, after)
        for label, figures in (("rising input", rise_in), ("falling input", fall_in)):
            delay, transition = figures[0], figures[1]
            if transition <= 0:
                raise CharacteriseError(f"{here}: the output transition after the {label} is not positive")
            if max_step(point, pace) * 1e-9 > transition / CHECKED_STEPS_PER_EDGE:
                raise CharacteriseError(f"{here}: the output transition after the {label} is {transition * 1e12:.3g} ps, "
                                        f"shorter than {CHECKED_STEPS_PER_EDGE} time steps of {max_step(point, pace) * 1e3:.3g} ps")
        if rise_in[4] >= 0 or fall_in[4] <= 0:
            raise CharacteriseError(f"{here}: the input source's charge has the wrong sign or is zero")
        by_output = {}
        for figures, output_rises in ((rise_in, arc.positive), (fall_in, not arc.positive)):
            delay, transition, energy, capacitance, _ = figures
            by_output["rise" if output_rises else "fall"] = Edge(delay * 1e9, transition * 1e9 / thresholds.derate,
                                                                 energy * 1e12, capacitance * 1e12)
        results.append(Result(state_name(state), point, by_output["rise"], by_output["fall"],
                              static_low=min(before, high), static_high=max(before, high)))
    return results


PIN_FIELDS = ("q_in_rise", "y_rise", "q_in_fall", "y_fall")


def other_states(cell, pin):
    """Every state of the inputs other than pin."""
    others = [p for p in cell.inputs if p != pin]
    return [dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))]


def pin_deck(cell, netlist, corner, runs, waveform, thresholds, tag="C"):
    """One deck that runs every (pin, state, point) of `runs` in turn: the pin rises, settles, falls and
    settles while the other inputs are held at the state, for an input that moves no output."""
    vdd = corner.vdd
    lines = preamble(f"oltap characterise {cell.name} pins at {corner.name}", cell, netlist, corner)
    lines += [f"v{p.lower()} {p} 0 pwl(0 0 1n 0)" for p in cell.inputs]
    lines += [f"xdut {' '.join(cell.ports)} {cell.name}", f"cload {cell.output} 0 1f", "", ".control"]
    for number, (pin, state, point) in enumerate(runs, 1):
        settle = settle_time(point, waveform, thresholds)
        length = duration(waveform, point.slew, thresholds)
        t0 = LEAD_NS
        tf = t0 + length + settle
        end = tf + length + settle
        step = max_step(point)
        guard = 2 * step
        lines += [f"echo \"{tag}RUN {number}\"",
                  f"alter @v{pin.lower()}[pwl] = [ {input_pwl(waveform, thresholds, point, vdd, t0, tf)} ]",
                  f"alter @cload[capacitance] = {point.load:.6g}p"]
        lines += [f"alter @v{p.lower()}[pwl] = [ 0 {vdd * level:g} 1e-09 {vdd * level:g} ]" for p, level in state.items()]
        lines += [f"tran {step:.4g}n {end + LEAD_NS:.6g}n 0 {step:.4g}n"]
        for label, begin, stop in (("r", t0, tf), ("f", tf, end)):
            lines += [f"meas tran qin{label} integ i(v{pin.lower()}) from={begin:.6g}n to={stop:.6g}n",
                      f"meas tran y{label} find v({cell.output}) at={stop - guard:.6g}n"]
        lines += [f"echo \"{tag} {number} $&qinr $&yr $&qinf $&yf\"", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pin_results(text, cell, runs, corner, where, tag="C"):
    """[(rise pF, fall pF)] of each run's moving pin, charge over swing, once the output stays where the
    function puts it."""
    rows = read_rows(text, tag, len(runs), len(PIN_FIELDS), where)
    vdd = corner.vdd
    found = []
    for (pin, state, point), row in zip(runs, rows):
        here = f"{where}, {describe((pin, state, point))}"
        values = dict(zip(PIN_FIELDS, row))
        for label, level, key in (("rising", 1, "y_rise"), ("falling", 0, "y_fall")):
            wanted = vdd * evaluate(cell.function, {**state, pin: level})
            if abs(values[key] - wanted) > SETTLED_SHARE * vdd:
                raise CharacteriseError(f"{here}: {cell.output} is at {values[key]:.4g} V, not at {wanted:g} V, after "
                                        f"the {label} edge")
        if values["q_in_rise"] >= 0 or values["q_in_fall"] <= 0:
            raise CharacteriseError(f"{here}: the input source's charge has the wrong sign or is zero")
        found.append((abs(values["q_in_rise"]) / vdd * 1e12, abs(values["q_in_fall"]) / vdd * 1e12))
    return found


def describe(item):
    if isinstance(item, Point):
        return f"slew {item.slew:g} ns, load {item.load:g} pF"
    if isinstance(item, float):
        return f"slew {item:g} ns"
    if isinstance(item, tuple) and len(item) == 3:
        pin, state, point = item
        return f"{pin} moving, state {state_name(state)}, slew {point.slew:g} ns"
    if isinstance(item, tuple):
        state, point = item
        return f"state {state_name(state)}, slew {point.slew:g} ns, load {point.load:g} pF"
    return f"state {state_name(item)}"


def run_deck(deck, folder, tag, plan, where, timeout=RUN_TIMEOUT):
    """ngspice on the deck; a failure names the run (state and point) that was going."""
    try:
        return spice.run(deck, folder, timeout=timeout)
    except spice.SpiceError as error:
        path = Path(folder) / spice.OUTPUT
        text = path.read_text() if path.exists() else ""
        number = failed_run(text, tag)
        item = f", {describe(plan[number - 1])}" if 0 < number <= len(plan) else ""
        raise CharacteriseError(f"{where}{item}: run {number} of {len(plan)} failed: {error}") from None


def leakage_deck(cell, netlist, corner, states):
    """The operating point of every input state, printing the supply current and the output's voltage."""
    lines = preamble(f"oltap characterise {cell.name} leakage at {corner.name}", cell, netlist, corner)
    lines += [f"v{p.lower()} {p} 0 dc 0" for p in cell.inputs]
    lines += [f"xdut {' '.join(cell.ports)} {cell.name}", "", ".control"]
    for number, state in enumerate(states, 1):
        lines += [f"echo \"LRUN {number}\""]
        lines += [f"alter v{p.lower()} dc = {corner.vdd * state[p]:g}" for p in cell.inputs]
        lines += ["op", "let leak = -i(vvdd)", f"let level = v({cell.output})", f"echo \"L {number} $&leak $&level\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def input_states(cell):
    return [dict(zip(cell.inputs, values)) for values in itertools.product((0, 1), repeat=len(cell.inputs))]


def check_function(cell, states, levels, corner):
    """Each state's output voltage against the function column, within FUNCTION_SHARE of VDD of its rail.

    The function and the netlist are written apart, so a row whose function disagrees with its
    structure is caught here, before the timing runs measure edges that never come."""
    for state, level in zip(states, levels, strict=True):
        wanted = evaluate(cell.function, state)
        rail = corner.vdd * wanted
        if abs(level - rail) > FUNCTION_SHARE * corner.vdd:
            raise CharacteriseError(
                f"{row_where(cell.name, cell.table)}: the output does not follow the function column: with "
                f"{state_name(state)} at {corner.name}, {cell.output} is at {level:.4g} V where {cell.function!r} "
                f"gives {wanted}, more than {FUNCTION_SHARE * 100:g} % of VDD from {rail:g} V")


def leakage_results(text, cell, states, corner, where):
    """Static power in W of every input state, once every state's output follows the function column."""
    rows = read_rows(text, "L", len(states), 2, where)
    check_function(cell, states, [level for _, level in rows], corner)
    powers = []
    for state, (current, _) in zip(states, rows):
        if current < 0:
            raise CharacteriseError(f"{where}, state {state_name(state)}: the supply delivers {current:g} A, less than zero")
        powers.append(current * corner.vdd)
    return powers
