from dataclasses import dataclass
from pathlib import Path

from .. import dclevels, schematic, spice
from ..cells import Cell
from . import SizingError, fits

R_POINTS = 16
S_POINTS = 48
NEAR_BEST = 0.10
GRID_UM = 0.005
SWEEP_STEPS = 1000
# the trip point of the sense inverter alone and inside the gate must agree to this
TRIP_AGREEMENT = 0.002


@dataclass(frozen=True)
class Sizes:
    wn: float
    wp: float
    sense_wn: float
    sense_wp: float

    @property
    def r(self):
        return self.wp / self.wn

    @property
    def s(self):
        return self.sense_wp / self.sense_wn


@dataclass(frozen=True)
class Candidate:
    """One width ratio with its best sense inverter: the worst-corner margin and the static current."""
    sizes: Sizes
    margin: float
    current: float
    by_corner: dict


def snap(um):
    return round(um / GRID_UM) * GRID_UM


def geometric(low, high, count):
    if not 0 < low <= high:
        raise SizingError(f"the range {low:g} to {high:g} is empty")
    if count < 2 or low == high:
        return [low]
    return [low * (high / low) ** (i / (count - 1)) for i in range(count)]


def pair_for(ratio, base, limits):
    """NMOS and PMOS widths of ratio PMOS/NMOS: the NMOS at base where both are then drawable, else the
    nearest drawable pair; None when no pair is."""
    wn = base
    if ratio * wn > limits.widest_p:
        wn = limits.widest_p / ratio
    if ratio * wn < limits.narrowest:
        wn = limits.narrowest / ratio
    wn, wp = snap(wn), snap(ratio * wn)
    if not (limits.narrowest - 1e-9 <= wn <= limits.widest_n + 1e-9 and limits.narrowest - 1e-9 <= wp <= limits.widest_p + 1e-9):
        return None
    return wn, wp


def variant(cell, sizes):
    row = {**cell.row, "wn": sizes.wn, "wp": sizes.wp, "sense_wn": sizes.sense_wn, "sense_wp": sizes.sense_wp}
    return Cell(cell.name, cell.family, row, cell.table)


# ngspice runs

def levels_job(cell, sizes, corner, folder):
    """The gate's W for every input pattern, its static currents and its own trip point at one corner."""
    sized = variant(cell, sizes)
    body = dclevels.devices(schematic.netlist(sized), cell.name)
    deck = dclevels.gate_deck(sized, body, corner)
    return dclevels.Job("levels", (sizes, corner.name), deck, Path(folder), dclevels.gate_names(cell))


def run_levels(job):
    try:
        values = spice.parse(spice.run(job.deck, job.folder), job.names)
    except spice.SpiceError as error:
        raise SizingError(f"levels run {job.folder}: {error}") from None
    return dclevels.GateRun(w={k[2:]: v for k, v in values.items() if k.startswith("w_")},
                            current={k[2:]: -v for k, v in values.items() if k.startswith("i_")},
                            vtrip=values["vtrip"])


def trip_deck(corner, pairs):
    """Each sense inverter of pairs (NMOS, PMOS widths) with its input on one swept source."""
    lines = dclevels.preamble(f"sense inverter trip points at {corner.name}", corner, corner.models)
    lines += ["VIN IN 0 0"]
    for number, (wn, wp) in enumerate(pairs):
        lines += [fits.device(f"MN{number}", f"Y{number}", "IN", "VSS", schematic.NMOS, wn),
                  fits.device(f"MP{number}", f"Y{number}", "IN", "VDD", schematic.PMOS, wp)]
    lines += [".control", f"dc VIN 0 {corner.vdd:g} {corner.vdd / SWEEP_STEPS:g}"]
    lines += [f"meas dc trip{number} find v(IN) when v(Y{number})=v(IN)" for number in range(len(pairs))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_trips(corner, pairs, folder):
    names = [f"trip{number}" for number in range(len(pairs))]
    try:
        values = spice.parse(spice.run(trip_deck(corner, pairs), folder), names)
    except spice.SpiceError as error:
        raise SizingError(f"trip point run {folder}: {error}") from None
    return {pair: values[name] for pair, name in zip(pairs, names)}


# choice

def gap(run, cell):
    try:
        return dclevels.gap_levels(run.w, cell.weights, cell.T)
    except dclevels.DcLevelsError as error:
        raise SizingError(f"{cell.name}: {error}") from None


def worst_margin(levels_by_corner, trips_by_corner, sense):
    """The least margin over the corners, with the margins of each corner."""
    by_corner = {}
    for corner, (below, at) in levels_by_corner.items():
        vtrip = trips_by_corner[corner][sense]
        by_corner[corner] = dclevels.margins(below, at, vtrip).least
    return min(by_corner.values()), by_corner


def best_sense(levels_by_corner, trips_by_corner, senses):
    """The sense inverter of the largest worst-corner margin; the first of equals."""
    best = None
    for sense in senses:
        margin, by_corner = worst_margin(levels_by_corner, trips_by_corner, sense)
        if best is None or margin > best[1]:
            best = (sense, margin, by_corner)
    if best is None:
        raise SizingError("no sense inverter to choose from")
    return best


def choose(candidates, near=NEAR_BEST):
    """Among the candidates within near of the best worst-corner margin, the least static current.
    None when no candidate has a positive margin."""
    if not candidates:
        raise SizingError("no width ratio to choose from")
    best = max(c.margin for c in candidates)
    if not best > 0:
        return None
    close = [c for c in candidates if c.margin >= (1 - near) * best]
    return min(close, key=lambda c: (c.current, -c.margin))


def static_current(run):
    """The highest static current over every input pattern."""
    return max(run.current.values())
