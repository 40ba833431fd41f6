import re

from . import CharacteriseError, liberty
from .library import DELAY_TEMPLATE, LIBRARY, POWER_TEMPLATE
from .runs import input_states, select_pins, when
from .sequential import CONSTRAINT_TEMPLATE, PASSIVE_TEMPLATE, PULSE_TEMPLATE

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
ENERGY_CONVENTION = [
    "Energy convention: internal_power is the energy drawn from VDD over the edge's window, from the start",
    "of the input edge until the cell has settled, less the static current of the settled input states",
    "(that of the state before the edge up to the input's 50 % crossing, that of the state after it from",
    "then on), and less C*VDD^2 of the load where the output rises. The static current is in",
    "leakage_power, given for every input state, and cell_leakage_power is their mean over all input",
    "states taken as equally likely. A threshold gate draws a static current in every state between 0",
    "and all inputs high, so a table entry can be negative where the current during the edge falls below",
    "that step.",
]


def unit(text, base, where):
    match = re.fullmatch(r"\s*1\s*([fpnum]?)\s*" + base + r"\s*", str(text), re.IGNORECASE)
    if not match or match.group(1).lower() not in PREFIXES:
        raise CharacteriseError(f"{where}: unit {text!r} is not 1 with a prefix and {base}")
    return PREFIXES[match.group(1).lower()]


def units(kit):
    """SI factors of the kit's time, voltage, capacitance, leakage power and energy units."""
    where = f"{kit.path}"
    load = kit.units["capacitive_load_unit"]
    if load[0] != 1:
        raise CharacteriseError(f"{where}: capacitive_load_unit {load} is not 1 with a unit")
    factors = {
        "time": unit(kit.units["time_unit"], "s", f"{where}: time_unit"),
        "voltage": unit(kit.units["voltage_unit"], "V", f"{where}: voltage_unit"),
        "capacitance": unit(f"1{load[1]}", "f", f"{where}: capacitive_load_unit"),
        "leakage": unit(kit.units["leakage_power_unit"], "W", f"{where}: leakage_power_unit"),
    }
    factors["energy"] = factors["capacitance"] * factors["voltage"] ** 2
    return factors


def liberty_function(function):
    return re.sub(r"\s+", "", function).replace("&", "*").replace("|", "+")


def table(template, grid, rows, scale):
    return liberty.Table(template, grid["slews"], grid["loads"], [[value * scale for value in row] for row in rows])


def crossing(loads, values, limit):
    """The least load at which values, linear between the load points, reach limit; None if they never do."""
    if values[0] >= limit:
        return loads[0]
    for (load, value), (next_load, next_value) in zip(zip(loads, values), zip(loads[1:], values[1:])):
        if next_value >= limit:
            return load + (next_load - load) * (limit - value) / (next_value - value)
    return None


def max_capacitance(arcs, limit, where):
    """(load, reached): the load at which the larger output transition over the arcs, at the largest input
    slew of the index, reaches limit, or the largest load of the index, and whether the transition reached it.

    Each transition table's row at the largest slew is a line between its load points, so the larger
    transition reaches limit at the least load at which any one row does."""
    found = []
    for arc in arcs:
        for kind in ("rise_transition", "fall_transition"):
            row = getattr(arc, kind)
            loads, values = row.index_2, row.values[-1]
            if values[0] > limit:
                raise CharacteriseError(f"{where}: {kind} from {arc.related_pin} at slew {row.index_1[-1]:g} is "
                                        f"{values[0]:g} at the least load {loads[0]:g}, above the kit's max_transition {limit:g}")
            load = crossing(loads, values, limit)
            if load is not None:
                found.append(load)
    if not found:
        return max(arc.rise_transition.index_2[-1] for arc in arcs), False
    return min(found), True


def cell_model(cell, outcome, corner, kit):
    """One cell's Liberty group at one corner from the characteriser's outcome (ns, pF, pJ and W inside),
    its templates, and the outputs whose transition stays below the kit's max_transition over the table.

    A select code's arc and its internal power carry the code's when; each input's capacitance is the larger
    over its arcs, and that of an input without an arc is taken from the cell's pin runs."""
    if cell.family == "flipflop":
        return flipflop_model(cell, outcome, corner, kit)

    factor = units(kit)
    limit = kit.max_transition()
    entry = outcome["corners"][corner]
    grid = entry["grid"]
    size = f"{len(grid['slews'])}x{len(grid['loads'])}"
    delay_name, power_name = f"oltap_delay_{size}", f"oltap_power_{size}"
    time_scale = 1e-9 / factor["time"]
    energy_scale = 1e-12 / factor["energy"]
    load_scale = 1e-12 / factor["capacitance"]
    grid = {"slews": [s * time_scale for s in grid["slews"]], "loads": [c * load_scale for c in grid["loads"]]}

    arcs, power, capacitance = [], [], {}
    for name, figures in entry["arcs"].items():
        pin = figures.get("pin", name)
        rise, fall = figures["rise_capacitance"] * load_scale, figures["fall_capacitance"] * load_scale
        before = capacitance.get(pin, (rise, fall))
        capacitance[pin] = (max(before[0], rise), max(before[1], fall))
        tables = figures["tables"]
        condition = {"when": figures["when"], "sdf_cond": figures["sdf_cond"]} if "when" in figures else {}
        arcs.append(liberty.Arc(pin, "positive_unate" if figures["positive"] else "negative_unate",
                                *(table(delay_name, grid, tables[kind], time_scale)
                                  for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
                                **condition))
        power.append(liberty.Power(pin, table(power_name, grid, tables["rise_power"], energy_scale),
                                   table(power_name, grid, tables["fall_power"], energy_scale), when=condition.get("when")))
    for pin, figures in entry.get("pins", {}).items():
        capacitance[pin] = (figures["rise_capacitance"] * load_scale, figures["fall_capacitance"] * load_scale)
    check_codes(cell, entry, corner)
    inputs = []
    for pin in cell.inputs:
        if pin not in capacitance:
            raise CharacteriseError(f"{cell.name} at {corner}: no capacitance of input {pin} in the characterisation record")
        rise, fall = capacitance[pin]
        inputs.append(liberty.InputPin(pin, max(rise, fall), rise, fall, limit))
    states = input_states(cell)
    values = [item["power"] / factor["leakage"] for item in entry["leakage"]]
    if len(values) != len(states):
        raise CharacteriseError(f"{cell.name} at {corner}: {len(values)} leakage states for {len(states)} input states")
    leakage = [liberty.Leakage(when(state), value) for state, value in zip(states, values)]
    load, reached = max_capacitance(arcs, limit, f"{cell.name} pin {cell.output} at {corner}")
    output = liberty.OutputPin(cell.output, liberty_function(cell.function), load, min(grid["loads"]), arcs, power)
    cell_group = liberty.CellModel(cell.name, outcome["area"], sum(values) / len(values), leakage, inputs, [output])
    templates = [liberty.Template(delay_name, "lu_table_template", kit.template(DELAY_TEMPLATE).variables,
                                  (tuple(grid["slews"]), tuple(grid["loads"]))),
                 liberty.Template(power_name, "power_lut_template", kit.template(POWER_TEMPLATE).variables,
                                  (tuple(grid["slews"]), tuple(grid["loads"])))]
    return cell_group, templates, [] if reached else [f"{cell.name} pin {cell.output}"]


def check_codes(cell, entry, corner):
    """Every select code of a delay row has its arc in the record, in the order of the codes."""
    pins = select_pins(cell)
    if not pins:
        return
    codes = [figures.get("code") for figures in entry["arcs"].values()]
    wanted = list(range(2 ** len(pins)))
    if codes != wanted:
        missing = [code for code in wanted if code not in codes]
        shown = f"no arc for select code {missing[0]}" if missing else f"the select codes' arcs are in the order {codes}"
        raise CharacteriseError(f"{cell.name} at {corner}: {shown} in the characterisation record")


def scaled(values, scale):
    return [value * scale for value in values]


def flipflop_model(cell, outcome, corner, kit):
    """The flip-flop's Liberty group in the order of the kit's sg13g2_dfrbpq_1: leakage, Q with its
    clock-to-Q arc and energy, the clock with its pulse widths and energy, the data pin with its hold and
    setup, and the ff group."""
    factor = units(kit)
    limit = kit.max_transition()
    entry = outcome["corners"][corner]
    data, clock, output = (outcome["pins"][key] for key in ("data", "clock", "output"))
    time_scale = 1e-9 / factor["time"]
    energy_scale = 1e-12 / factor["energy"]
    load_scale = 1e-12 / factor["capacitance"]
    grid = {"slews": scaled(entry["grid"]["slews"], time_scale), "loads": scaled(entry["grid"]["loads"], load_scale)}
    size = f"{len(grid['slews'])}x{len(grid['loads'])}"
    data_slews, clock_slews = (scaled(entry["constraint_index"][key], time_scale) for key in ("data", "clock"))
    pulse_slews = scaled(entry["pulse_index"], time_scale)
    passive_slews = scaled(entry["passive_index"], time_scale)
    names = {"delay": f"oltap_delay_{size}", "power": f"oltap_power_{size}",
             "constraint": f"oltap_constraint_{len(data_slews)}x{len(clock_slews)}",
             "pulse": f"oltap_pulse_width_{len(pulse_slews)}", "passive": f"oltap_passive_power_{len(passive_slews)}"}

    tables = entry["clock_to_q"]
    arc = liberty.Arc(clock, "non_unate", *(table(names["delay"], grid, tables[kind], time_scale)
                                            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
                      timing_type="rising_edge", sdf_edges="start_edge")
    power = liberty.Power(clock, table(names["power"], grid, tables["rise_power"], energy_scale),
                          table(names["power"], grid, tables["fall_power"], energy_scale))
    load, reached = max_capacitance([arc], limit, f"{cell.name} pin {output} at {corner}")
    pin_q = liberty.OutputPin(output, "IQ", load, min(grid["loads"]), [arc], [power])

    def constraint(kind, edge):
        return liberty.Table(names["constraint"], data_slews, clock_slews,
                             [scaled(row, time_scale) for row in entry[kind][edge]])

    def pulse(level):
        return liberty.Table(names["pulse"], pulse_slews, (), [scaled(entry["pulse"][level], time_scale)])

    def passive(when, edge):
        return liberty.Table(names["passive"], passive_slews, (), [scaled(entry["clock_power"][when][edge], energy_scale)])

    capacitance = {pin: {edge: value * load_scale for edge, value in edges.items()} for pin, edges in entry["capacitance"].items()}
    pin_clock = liberty.InputPin(
        clock, max(capacitance[clock].values()), capacitance[clock]["rise"], capacitance[clock]["fall"], limit, clock=True,
        constraints=[liberty.Constraint(clock, "min_pulse_width", pulse("high"), pulse("low"))],
        power=[liberty.PinPower(when, passive(when, "rise"), passive(when, "fall")) for when in entry["clock_power"]])
    pin_data = liberty.InputPin(
        data, max(capacitance[data].values()), capacitance[data]["rise"], capacitance[data]["fall"], limit,
        nextstate_type="data",
        constraints=[liberty.Constraint(clock, kind, constraint(key, "rise"), constraint(key, "fall"), sdf_edges="both_edges")
                     for key, kind in (("hold", "hold_rising"), ("setup", "setup_rising"))])

    values = [item["power"] / factor["leakage"] for item in entry["leakage"]]
    leakage = [liberty.Leakage(item["when"], value) for item, value in zip(entry["leakage"], values)]
    storage = liberty.FlipFlop(("IQ", "IQN"), liberty_function(cell.clocked_on), liberty_function(cell.next_state))
    group = liberty.CellModel(cell.name, outcome["area"], sum(values) / len(values), leakage, [pin_clock, pin_data],
                              [pin_q], storage)
    index = (tuple(grid["slews"]), tuple(grid["loads"]))
    templates = [liberty.Template(names["delay"], "lu_table_template", kit.template(DELAY_TEMPLATE).variables, index),
                 liberty.Template(names["power"], "power_lut_template", kit.template(POWER_TEMPLATE).variables, index),
                 liberty.Template(names["constraint"], "lu_table_template", kit.template(CONSTRAINT_TEMPLATE).variables,
                                  (tuple(data_slews), tuple(clock_slews))),
                 liberty.Template(names["pulse"], "lu_table_template", kit.template(PULSE_TEMPLATE).variables,
                                  (tuple(pulse_slews),)),
                 liberty.Template(names["passive"], "power_lut_template", kit.template(PASSIVE_TEMPLATE).variables,
                                  (tuple(passive_slews),))]
    return group, templates, [] if reached else [f"{cell.name} pin {output}"]


def index_text(cells, outcomes, corner, kit):
    """The sentence that gives the tables' index as written, from each cell's grid."""
    kit_index = kit.template(DELAY_TEMPLATE).index
    sizes = {}
    for cell in cells:
        grid = outcomes[cell.name]["corners"][corner]["grid"]
        sizes.setdefault(f"{len(grid['slews'])} by {len(grid['loads'])}", []).append(cell.name)
    groups = [(size, " and ".join(names)) for size, names in sizes.items()]
    if len(groups) == 1:
        shown = f"The delay and power tables are {groups[0][0]}, the"
    else:
        shown = (f"The delay and power tables of {groups[0][1]} are {groups[0][0]}, "
                 + ", ".join(f"those of {names} {size}" for size, names in groups[1:]) + ", each the")
    return [f"{shown} {len(kit_index[0])} by {len(kit_index[1])} index of {DELAY_TEMPLATE} in {kit.path.name}",
            "with the kit comparison point (0.05 ns, 0.005 pF) and the load of one ring stage added."]


def flipflop_text(cell, outcome, kit):
    """The sentences that say how a flip-flop's tables were taken."""
    data, clock, output = (outcome["pins"][key] for key in ("data", "clock", "output"))
    return [
        f"In the clock-to-{output} tables of {cell.name}, {data} has been settled since the start of each run and the",
        f"slave is preset to the old level. index_1 is the slew of {clock}. The setup and hold tables take the",
        f"{CONSTRAINT_TEMPLATE} index of {kit.path.name} (the slew of {data}, then that of {clock}), and the",
        f"pulse widths take the {PULSE_TEMPLATE} index (the slew of {clock}). A setup or hold time is the offset",
        f"between the 50 % crossings of {data} and {clock} at which clock-to-{output} has grown by "
        f"{outcome['push_out'] * 100:g} % over its value",
        f"with {data} settled {outcome['margin_ns']:g} ns beyond both edges. It is found by {outcome['steps']} bisection "
        f"steps with {outcome['comparison']['load']:g} pF on {output},",
        "and the cell captures the right value at the offset given. A minimum pulse width is the shortest pulse",
        f"between the 50 % crossings of its two {clock} edges at which {output} still takes {data}, the larger over",
        f"the two levels of {data}. Each bisection runs from the operating point of {clock} held low and again from",
        f"that of {clock} held high, where its falling edge ends {outcome['margin_ns']:g} ns before the run's other "
        f"edges start and the master",
        f"holds the inverse of the old {output}. Each setup time, hold time and high pulse width is the larger of the",
        f"two, and a low pulse starts from {clock} held high alone. Held high, the stack nodes of the master's",
        "feedback clocked inverter stand where a long high phase of a running clock leaves them, not at their",
        "leakage levels. Edges that overlap add up and are held between the rails. The internal_power",
        f"of {clock} is given with {data} equal to {output}, where a clock edge leaves {output} as it is. The energy of a",
        f"{clock} edge that changes {output} is all in the internal_power of {output} related to {clock}. leakage_power is",
        f"given for each state of {clock}, {data} and {output}, with {output} held by the flip-flop itself, and the static",
        "current taken out of every energy is that of these settled states.",
    ]


def delay_text(cell):
    """The sentences that say how the arcs of a delay cell with select pins were taken."""
    pins = select_pins(cell)
    data, output = cell.inputs[0], cell.output
    code = " + ".join(pin if bit == 0 else f"{2 ** bit} {pin}" for bit, pin in enumerate(pins))
    held = " and ".join(pins)
    return [
        f"The {data} to {output} arcs of {cell.name} have one timing group for each select code ({code}), with",
        f"when and sdf_cond, and each table is run with {held} held at that code. Its internal_power is given",
        f"for each code with the same when. {held} have no arc, and their capacitance is taken with {data} steady,",
        f"the larger over the levels of the other inputs. A change of select while {data} moves is not characterised.",
    ]


def library_model(cells, outcomes, corner, kit, waveform_source):
    groups, templates, unreached = [], {}, []
    for cell in cells:
        group, own, below = cell_model(cell, outcomes[cell.name], corner, kit)
        groups.append(group)
        unreached += below
        for template in own:
            if templates.setdefault(template.name, template) != template:
                raise CharacteriseError(f"two cells give the template {template.name} different indices at {corner}")
    time_unit = re.sub(r"^\s*1\s*", "", kit.units["time_unit"])
    limits = [f"Every input's max_transition is the {kit.max_transition():g} {time_unit} that the input pins of {kit.path.name}",
              "give. Each output's max_capacitance is the load at which the larger of its rise_transition and",
              "fall_transition over its arcs, at the largest input slew of the index, reaches that max_transition,",
              "interpolated linearly between the table's loads."]
    if len(unreached) == 1:
        limits += [f"The transition of {unreached[0]} stays below it over the whole table, so its",
                   "max_capacitance is the largest load of the index."]
    elif unreached:
        limits += [f"The transitions of {', '.join(unreached)} stay below it over the whole table, so their",
                   "max_capacitance is the largest load of the index."]
    conditions = ["Combinational arcs have no when: each entry is the slowest sensitising side state at that point."]
    if any(select_pins(cell) for cell in cells):
        conditions = ["Combinational arcs other than the select codes' have no when: each entry is the slowest",
                      "sensitising side state at that point."]
    comments = [f"oltap library at {corner}, characterised with ngspice on the netlists that signoff extract writes.",
                f"Units and thresholds are read from {kit.path.name}.",
                *index_text(cells, outcomes, corner, kit),
                f"Inputs are driven by the normalised edge given as [models] waveform in {waveform_source}.",
                *conditions,
                *limits,
                *ENERGY_CONVENTION,
                *(line for cell in cells if select_pins(cell) for line in delay_text(cell)),
                *(line for cell in cells if cell.family == "flipflop" for line in flipflop_text(cell, outcomes[cell.name], kit))]
    return liberty.LibraryModel(LIBRARY.format(corner=corner), comments, kit, list(templates.values()), groups)
