import math
from pathlib import Path

from ..kit import KitError, default_kit
from ..template import TECH_LEF, read_lef_layer
from . import BlockError

LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
OPTIONS = ("-x_offset", "-x_pitch", "-y_offset", "-y_pitch")
PREFERRED = {"VERTICAL": "x", "HORIZONTAL": "y"}

TOLERANCE = 1e-6


def read_lef_words(kit, layer, keys):
    return read_lef_layer(kit, layer, keys, words=True)


def lef_tracks(kit, layer):
    """The preferred axis, pitch and offset of a routing layer of the technology LEF."""
    kind = read_lef_words(kit, layer, ["TYPE"])["TYPE"]
    if kind != "ROUTING":
        raise KitError(f"technology LEF {kit.root / TECH_LEF}: layer {layer} is of TYPE {kind}, not ROUTING")
    direction = read_lef_words(kit, layer, ["DIRECTION"])["DIRECTION"]
    if direction not in PREFERRED:
        raise KitError(f"technology LEF {kit.root / TECH_LEF}: layer {layer} has DIRECTION {direction}, "
                       f"not HORIZONTAL or VERTICAL")
    numbers = read_lef_layer(kit, layer, ["PITCH", "OFFSET"])
    return direction, numbers["PITCH"], numbers["OFFSET"]


def parse_line(words, where):
    if words[0] != "make_tracks":
        raise BlockError(f"{where}: field 1 {words[0]!r} is not make_tracks")
    if len(words) < 2 or words[1].startswith("-"):
        raise BlockError(f"{where}: field 2 is not a layer name")
    values = {}
    for field in range(3, len(words) + 1, 2):
        option = words[field - 1]
        if option not in OPTIONS:
            raise BlockError(f"{where}: field {field} {option!r} is not one of {', '.join(OPTIONS)}")
        if option in values:
            raise BlockError(f"{where}: field {field} {option} is given twice")
        if field == len(words):
            raise BlockError(f"{where}: field {field} {option} has no value")
        text = words[field]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or (option.endswith("pitch") and value <= 0):
            kind = "a positive number" if option.endswith("pitch") else "a number"
            raise BlockError(f"{where}: field {field + 1} {option} {text!r} is not {kind}")
        values[option] = value
    missing = [option for option in OPTIONS if option not in values]
    if missing:
        raise BlockError(f"{where}: no {', '.join(missing)}")
    return words[1], values


def read_script(script):
    """Every make_tracks line of a track script as (line number, layer, options)."""
    path = Path(script)
    if not path.is_file():
        raise BlockError(f"missing track script {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BlockError(f"track script {path} cannot be read: {error}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        layer, values = parse_line(words, f"{path} line {number}")
        lines.append((number, layer, values))
    return lines


def check_tracks(script, kit=None):
    """Problems of a make_tracks script against the technology LEF's routing layers; empty when it agrees."""
    kit = kit or default_kit()
    problems = []
    seen = {}
    for number, layer, values in read_script(script):
        where = f"{script} line {number}"
        if layer not in LAYERS:
            problems.append(f"{where}: {layer} is not one of the routing layers {', '.join(LAYERS)}")
            continue
        if layer in seen:
            problems.append(f"{where}: {layer} has tracks already from line {seen[layer]}")
            continue
        seen[layer] = number

        direction, pitch, offset = lef_tracks(kit, layer)
        axis = PREFERRED[direction]
        for what, lef_value in (("pitch", pitch), ("offset", offset)):
            value = values[f"-{axis}_{what}"]
            if abs(value - lef_value) > TOLERANCE:
                problems.append(f"{where}: {layer} is {direction}, and its -{axis}_{what} {value:g} is not the "
                                f"technology LEF's {what.upper()} {lef_value:g}")

    for layer in LAYERS:
        if layer not in seen:
            problems.append(f"{script}: no make_tracks for {layer}")
    return problems
