import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from ..spice import Corner
from . import CharacteriseError

LIMITS_FILE = ROOT / "signoff" / "oltap.limits.toml"
CONFIG_FILE = ROOT / "signoff" / "oltap.toml"

# the kit's MOS corner sections of cornerMOSlv.lib for signoff's process names
PROCESS_MODELS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


def read_file(path, what, loads=tomllib.loads, errors=(tomllib.TOMLDecodeError,)):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{what} missing: {path}")
    try:
        return loads(path.read_text())
    except errors as error:
        raise CharacteriseError(f"{what} {path} cannot be read: {error}") from None


def read_toml(path, what):
    return read_file(path, what)


def read_corners(path=LIMITS_FILE):
    """The corners of the specification, in its order."""
    data = read_toml(path, "limits file")
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise CharacteriseError(f"limits file {path}: no [[corner]] table")
    corners = {}
    for number, row in enumerate(rows, 1):
        where = f"limits file {path} [[corner]] {number}"
        for key, kind in (("name", str), ("process", str), ("vdd", (int, float)), ("temp", (int, float))):
            if not isinstance(row.get(key), kind) or isinstance(row.get(key), bool):
                raise CharacteriseError(f"{where}: field {key} is missing or not a {'string' if kind is str else 'number'}")
        if row["process"] not in PROCESS_MODELS:
            raise CharacteriseError(f"{where}: field process has the unknown value {row['process']!r} "
                                    f"(known: {', '.join(PROCESS_MODELS)})")
        if not math.isfinite(row["vdd"]) or row["vdd"] <= 0:
            raise CharacteriseError(f"{where}: field vdd = {row['vdd']} is not a positive number")
        if not math.isfinite(row["temp"]):
            raise CharacteriseError(f"{where}: field temp = {row['temp']} is not a number")
        corners[row["name"]] = Corner(row["name"], PROCESS_MODELS[row["process"]], float(row["vdd"]), float(row["temp"]))
    return corners


def pick_corners(corners, names, path=LIMITS_FILE):
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CharacteriseError(f"limits file {path} has no corner {', '.join(unknown)} (known: {', '.join(corners)})")
    return [corners[name] for name in names]


def typical(corners):
    """The one corner of the typical process, whose Liberty gives the Verilog delays and the ring load."""
    found = [corner for corner in corners if corner.models == PROCESS_MODELS["tt"]]
    if len(found) != 1:
        raise CharacteriseError(f"{len(found)} of the corners {', '.join(c.name for c in corners)} are of the "
                                f"typical process, where one must be")
    return found[0]


@dataclass(frozen=True)
class Waveform:
    """A normalised input edge: time against share of swing, both rising from 0 to 1."""
    times: tuple
    shares: tuple

    def time_at(self, share):
        for (t0, s0), (t1, s1) in zip(zip(self.times, self.shares), zip(self.times[1:], self.shares[1:])):
            if s0 <= share <= s1:
                return t0 + (t1 - t0) * (share - s0) / (s1 - s0)
        raise CharacteriseError(f"the waveform never reaches {share:g} of the swing")


def check_waveform(points, where):
    if not isinstance(points, list) or len(points) < 2:
        raise CharacteriseError(f"{where}: the waveform is not a list of at least two [time, share] points")
    times, shares = [], []
    for number, point in enumerate(points, 1):
        if (not isinstance(point, list) or len(point) != 2
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in point)):
            raise CharacteriseError(f"{where}: point {number} is not a pair of numbers")
        times.append(float(point[0]))
        shares.append(float(point[1]))
    if shares[0] != 0 or shares[-1] != 1:
        raise CharacteriseError(f"{where}: the waveform must start at share 0 and end at share 1")
    for number in range(1, len(points)):
        if times[number] <= times[number - 1]:
            raise CharacteriseError(f"{where}: point {number + 1} is not later than point {number}")
        if shares[number] <= shares[number - 1]:
            raise CharacteriseError(f"{where}: the waveform is not monotonic at point {number + 1}")
    return Waveform(tuple(times), tuple(shares))


def read_waveform(path=CONFIG_FILE):
    """The normalised input edge that signoff is given as [models] waveform; the one copy of it."""
    data = read_toml(path, "sign-off configuration")
    points = data.get("models", {}).get("waveform")
    if points is None:
        raise CharacteriseError(f"sign-off configuration {path}: no [models] waveform")
    return check_waveform(points, f"sign-off configuration {path} [models] waveform")


RAMP = Waveform((0.0, 1.0), (0.0, 1.0))
