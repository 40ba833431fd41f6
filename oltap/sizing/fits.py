import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import schematic
from ..spice import SpiceError, map_runs, parse, run
from . import SizingError

LENGTH = 0.13
VDS = 0.05
GATE_STEP = 0.005
INPUT_STEP = 0.001
GRID = 0.005
CONSTANT_CURRENT = 100e-9
OVERDRIVE = 0.3
TABLE = "sweep.txt"


@dataclass(frozen=True)
class Fit:
    corner: str
    wn: float
    wp: float
    vtn: float
    vtp: float
    kn: float
    kp: float

    @property
    def mobility_ratio(self):
        return self.kn / self.kp


@dataclass(frozen=True)
class Sense:
    corner: str
    wn: float
    wp: float
    vil: float
    vih: float
    vtrip: float


def device(name, drain, gate, source, model, w):
    return "X" + schematic.device(name, drain, gate, source, source, model, w) + " m=1"


def preamble(title, corner):
    return [title, f".lib cornerMOSlv.lib {corner.models}", f".temp {corner.temp:g}", f"VDD VDD 0 {corner.vdd:g}"]


def write_table(vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {TABLE} {' '.join(vectors)}"]


def simulate(deck, folder):
    try:
        return run(deck, folder)
    except SpiceError as error:
        raise SizingError(f"run {folder}: {error}") from None


def swept(corner, title, body, source, step, columns, folder):
    """One DC sweep of source from 0 to VDD over the deck's body, and the table of its columns."""
    folder = Path(folder)
    lines = [*preamble(title, corner), *body, ".control", f"dc {source} 0 {corner.vdd:g} {step:g}",
             *write_table(columns), ".endc", ".end", ""]
    (folder / TABLE).unlink(missing_ok=True)
    simulate("\n".join(lines), folder)
    return read_table(folder / TABLE, columns, corner.vdd, step)


def read_table(path, columns, vdd, step):
    """The sweep columns of a wrdata table; a missing, garbled or short table raises naming the run."""
    path = Path(path)
    where = f"run {path.parent}"
    if not path.is_file():
        raise SizingError(f"{where}: ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines or [name.lower() for name in lines[0].split()] != ["v-sweep", *(c.lower() for c in columns)]:
        raise SizingError(f"{where}: {path.name} header {lines[0] if lines else ''!r} does not name "
                          f"v-sweep {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(columns) + 1 or not all(math.isfinite(v) for v in values):
            raise SizingError(f"{where}: {path.name} line {number} is garbled: {line.strip()!r}")
        rows.append(values)
    points = round(vdd / step) + 1
    if len(rows) != points:
        raise SizingError(f"{where}: {path.name} holds {len(rows)} sweep points where {points} were asked for")
    table = np.array(rows).T
    if abs(table[0][0]) > step / 10 or abs(table[0][-1] - vdd) > step / 10 or np.any(np.diff(table[0]) <= 0):
        raise SizingError(f"{where}: {path.name} does not sweep from 0 to {vdd:g} V")
    return table


def extrapolate(vgs, current, vds, name="sweep"):
    """VT and beta from the tangent at the point of maximum transconductance.

    The linear-region drain current is beta (VGS - VT - VDS/2) VDS, so the tangent meets zero current at
    VT + VDS/2 and VT = VGS_max - ID_max / gm_max - VDS/2, with beta = gm_max / VDS."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(vgs) < 3 or len(vgs) != len(current):
        raise SizingError(f"{name}: {len(vgs)} gate voltages and {len(current)} currents, too few to fit")
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    if gm[peak] <= 0:
        raise SizingError(f"{name}: the transconductance is nowhere positive")
    vt = vgs[peak] - current[peak] / gm[peak] - vds / 2
    return float(vt), float(gm[peak] / vds)


def fit_devices(corner, wn, wp, folder):
    """VTN, |VTP| and the transconductance factors per square of sg13_lv_nmos at wn and sg13_lv_pmos at wp
    (um, L = 0.13 um) at |VDS| = 50 mV, from one DC sweep of both gates from 0 to VDD."""
    folder = Path(folder)
    body = [
        "VG G 0 0",
        "EGP GP 0 VDD G 1",
        f"VDN DN 0 {VDS:g}",
        f"VDP DP 0 {corner.vdd - VDS:g}",
        device("MN", "DN", "G", "0", schematic.NMOS, wn),
        device("MP", "DP", "GP", "VDD", schematic.PMOS, wp),
    ]
    vgs, source_n, source_p = swept(corner, f"device fits at {corner.name}", body, "VG", GATE_STEP,
                                    ["i(VDN)", "i(VDP)"], folder)

    # the drain sources see the NMOS current flow out of their positive node and the PMOS current into it
    vtn, beta_n = extrapolate(vgs, -source_n, VDS, f"run {folder} NMOS")
    vtp, beta_p = extrapolate(vgs, source_p, VDS, f"run {folder} PMOS")
    return Fit(corner.name, wn, wp, vtn, vtp, beta_n * LENGTH / wn, beta_p * LENGTH / wp)


def zeros(x, y):
    """Where y changes sign between neighbouring points, by linear interpolation; a point at exactly zero
    counts with the positive side, so that it is found once."""
    places = []
    for index in np.nonzero((y[:-1] >= 0) != (y[1:] >= 0))[0]:
        left, right = y[index], y[index + 1]
        places.append(float(x[index] + (x[index + 1] - x[index]) * left / (left - right)))
    return places


def transfer_levels(vin, vout, name="transfer curve"):
    """VIL and VIH where the numerical slope crosses -1, and the trip point where Vout = Vin."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(vin) < 3 or len(vin) != len(vout) or np.any(np.diff(vin) <= 0):
        raise SizingError(f"{name}: {len(vin)} input and {len(vout)} output voltages are no rising sweep")
    slopes = zeros((vin[1:] + vin[:-1]) / 2, np.diff(vout) / np.diff(vin) + 1)
    if len(slopes) != 2:
        raise SizingError(f"{name}: the slope reaches -1 at {len(slopes)} points, where an inverter has two")
    trips = zeros(vin, vout - vin)
    if len(trips) != 1:
        raise SizingError(f"{name}: Vout = Vin at {len(trips)} points, where an inverter has one")
    return slopes[0], slopes[1], trips[0]


def sense_levels(corner, wn, wp, folder):
    """VIL, VIH and the trip point of the sense inverter (um) from its DC transfer curve in 1 mV steps."""
    body = [
        "VIN IN 0 0",
        device("MN", "OUT", "IN", "0", schematic.NMOS, wn),
        device("MP", "OUT", "IN", "VDD", schematic.PMOS, wp),
    ]
    vin, vout = swept(corner, f"sense inverter at {corner.name}", body, "VIN", INPUT_STEP, ["v(OUT)"], folder)
    return Sense(corner.name, wn, wp, *transfer_levels(vin, vout, f"run {folder}"))


def equal_drive(fit, wn):
    """The PMOS width (um) that matches an NMOS of wn, wp = wn un/up, on the 5 nm grid."""
    return round(round(wn * fit.mobility_ratio / GRID) * GRID, 3)


def at_corners(function, corners, folder, *args):
    """function(corner, *args, folder/CORNER) for every corner on one pool, by corner name."""
    corners = list(corners)
    results = map_runs(lambda corner: function(corner, *args, Path(folder) / corner.name), corners)
    return {corner.name: result for corner, result in zip(corners, results)}


# second methods

def constant_current_vt(corner, wn, wp, folder):
    """VTN and |VTP| as the gate voltage at which the drain current is 100 nA x W/L at |VDS| = 50 mV.

    Each device is swept on its own with its source at ground, the PMOS at negative gate and drain voltages.
    The extrapolated VT ignores the weak- and moderate-inversion current, which is already well above
    100 nA per square at the extrapolated VT, so the constant-current VT lies below it. The offset
    VT(extrapolated) - VT(constant current) is positive, and larger for the device with the larger factor
    per square, because 100 nA per square then lies deeper in weak inversion."""
    body = [
        "VG G 0 0",
        "EGP GP 0 0 G 1",
        f"VDN DN 0 {VDS:g}",
        f"VDP DP 0 {-VDS:g}",
        device("MN", "DN", "G", "0", schematic.NMOS, wn),
        device("MP", "DP", "GP", "0", schematic.PMOS, wp),
    ]
    vg, source_n, source_p = swept(corner, f"constant-current thresholds at {corner.name}", body, "VG", GATE_STEP,
                                   ["i(VDN)", "i(VDP)"], folder)

    found = []
    for name, current, w in (("NMOS", -source_n, wn), ("PMOS", source_p, wp)):
        target = CONSTANT_CURRENT * w / LENGTH
        above = np.nonzero(current >= target)[0]
        if not len(above) or above[0] == 0 or current[above[0] - 1] <= 0:
            raise SizingError(f"run {folder} {name}: the current does not rise through {target:.3g} A in the sweep")
        index = above[0]
        low, high = math.log(current[index - 1]), math.log(current[index])
        found.append(vg[index - 1] + (vg[index] - vg[index - 1]) * (math.log(target) - low) / (high - low))
    return tuple(found)


def overdrive_currents(corner, fit, folder, overdrive=OVERDRIVE):
    """The linear-region drain currents per square of both devices at the same overdrive above each one's
    fitted VT and |VDS| = 50 mV; their ratio is un/up, and each over (overdrive - VDS/2) VDS its factor."""
    folder = Path(folder)
    lines = preamble(f"currents at {overdrive:g} V overdrive at {corner.name}", corner)
    lines += [
        f"VGN GN 0 {fit.vtn + overdrive:.6f}",
        f"VGP GP 0 {-(fit.vtp + overdrive):.6f}",
        f"VDN DN 0 {VDS:g}",
        f"VDP DP 0 {-VDS:g}",
        device("MN", "DN", "GN", "0", schematic.NMOS, fit.wn),
        device("MP", "DP", "GP", "0", schematic.PMOS, fit.wp),
        ".control", "op",
        "echo current_n = $&i(VDN)",
        "echo current_p = $&i(VDP)",
        ".endc", ".end", "",
    ]
    text = simulate("\n".join(lines), folder)
    try:
        values = parse(text, ["current_n", "current_p"])
    except SpiceError as error:
        raise SizingError(f"run {folder}: {error}") from None
    return -values["current_n"] * LENGTH / fit.wn, values["current_p"] * LENGTH / fit.wp
