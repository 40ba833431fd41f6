import re

from . import CharacteriseError, liberty
from .library import DELAY_TEMPLATE, LIBRARY, POWER_TEMPLATE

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


def when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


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
    its templates, and the outputs whose transition stays below the kit's max_transition over the table."""
    from .runs import input_states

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

    inputs, arcs, power = [], [], []
    for pin in cell.inputs:
        figures = entry["arcs"][pin]
        rise, fall = figures["rise_capacitance"] * load_scale, figures["fall_capacitance"] * load_scale
        inputs.append(liberty.InputPin(pin, max(rise, fall), rise, fall, limit))
        tables = figures["tables"]
        arcs.append(liberty.Arc(pin, "positive_unate" if figures["positive"] else "negative_unate",
                                *(table(delay_name, grid, tables[kind], time_scale)
                                  for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))))
        power.append(liberty.Power(pin, table(power_name, grid, tables["rise_power"], energy_scale),
                                   table(power_name, grid, tables["fall_power"], energy_scale)))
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


def index_text(cells, outcomes, corner, kit):
    """The sentence that gives the tables' index as written, from each cell's grid."""
    kit_index = kit.template(DELAY_TEMPLATE).index
    sizes = {}
    for cell in cells:
        grid = outcomes[cell.name]["corners"][corner]["grid"]
        sizes.setdefault(f"{len(grid['slews'])} by {len(grid['loads'])}", []).append(cell.name)
    groups = [(size, " and ".join(names)) for size, names in sizes.items()]
    if len(groups) == 1:
        shown = f"The tables are {groups[0][0]}, the"
    else:
        shown = (f"The tables of {groups[0][1]} are {groups[0][0]}, "
                 + ", ".join(f"those of {names} {size}" for size, names in groups[1:]) + ", each the")
    return [f"{shown} {len(kit_index[0])} by {len(kit_index[1])} index of {DELAY_TEMPLATE} in {kit.path.name}",
            "with the kit comparison point (0.05 ns, 0.005 pF) and the load of one ring stage added."]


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
    comments = [f"oltap library at {corner}, characterised with ngspice on the netlists that signoff extract writes.",
                f"Units and thresholds are read from {kit.path.name}.",
                *index_text(cells, outcomes, corner, kit),
                f"Inputs are driven by the normalised edge given as [models] waveform in {waveform_source}.",
                "Combinational arcs have no when: each entry is the slowest sensitising side state at that point.",
                *limits,
                *ENERGY_CONVENTION]
    return liberty.LibraryModel(LIBRARY.format(corner=corner), comments, kit, list(templates.values()), groups)
