import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT

CELL_TABLE = ROOT / "cells.toml"
SUPPLIES = ("VDD", "VSS")
WIRED_NODE = "W"

# ngspice takes a node named gnd, in any case, as its ground node 0
GROUND_ALIASES = ("GND",)

FAMILIES = {
    "threshold": {
        "function": str, "inputs": list, "output": str, "n": int, "T": int, "weights": list,
        "fingers": int, "wn": float, "wp": float, "sense_wn": float, "sense_wp": float,
    },
    "tap": {"sites": int},
    "fill": {"sites": int},
}

# nets that the schematic writer and the layout generators use inside a cell of each family
INTERNAL_NETS = {"threshold": (WIRED_NODE,), "tap": (), "fill": ()}


class CellTableError(Exception):
    pass


def reserved_nets(family):
    return (*SUPPLIES, *GROUND_ALIASES, *INTERNAL_NETS[family])


@dataclass
class Cell:
    name: str
    family: str
    row: dict = field(repr=False)
    table: Path = field(default=None, repr=False)

    def __getattr__(self, key):
        row = self.__dict__.get("row", {})
        if key in row:
            return row[key]
        raise AttributeError(key)

    @property
    def where(self):
        return row_where(self.name, self.table)

    @property
    def ports(self):
        if self.family == "threshold":
            return [*self.inputs, self.output, *SUPPLIES]
        return list(SUPPLIES)

    def um_to_nm(self, key):
        return int(round(self.row[key] * 1000))


def row_where(name, table=None):
    return f"cell table {table} row [{name}]" if table else f"cell table row [{name}]"


def check_row(name, row, table=None):
    where = row_where(name, table)
    # drawn = false marks a row that is sized but not drawn yet; only the sizing study reads it
    if not isinstance(row.pop("drawn", True), bool):
        raise CellTableError(f"{where}: field drawn must be true or false")
    if "family" not in row:
        raise CellTableError(f"{where}: field family is missing")
    family = row["family"]
    if family not in FAMILIES:
        raise CellTableError(f"{where}: field family has the unknown value {family!r} (known: {', '.join(sorted(FAMILIES))})")
    for key, kind in FAMILIES[family].items():
        if key not in row:
            raise CellTableError(f"{where}: field {key} is missing")
        value = row[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
            row[key] = value
        if not isinstance(value, kind) or isinstance(value, bool):
            raise CellTableError(f"{where}: field {key} must be {kind.__name__}, not {value!r}")
        if kind in (int, float) and value <= 0:
            raise CellTableError(f"{where}: field {key} must be positive, not {value!r}")
    for key in row:
        if key != "family" and key not in FAMILIES[family]:
            raise CellTableError(f"{where}: field {key} is not a field of family {family}")
    if family == "threshold":
        inputs = row["inputs"]
        if len(inputs) != row["n"]:
            raise CellTableError(f"{where}: field inputs has {len(inputs)} pins but n = {row['n']}")
        if len(row["weights"]) != row["n"]:
            raise CellTableError(f"{where}: field weights has {len(row['weights'])} entries but n = {row['n']}")
        if any(not isinstance(w, int) or w < 1 for w in row["weights"]):
            raise CellTableError(f"{where}: field weights must hold positive integers")
        if not 1 <= row["T"] <= sum(row["weights"]):
            raise CellTableError(f"{where}: field T = {row['T']} is outside 1 to {sum(row['weights'])}")
        reserved = {net.upper(): net for net in reserved_nets(family)}
        for key, pins in (("inputs", inputs), ("output", [row["output"]])):
            for pin in pins:
                # CDL and SPICE merge names that differ only in case
                if isinstance(pin, str) and pin.upper() in reserved:
                    raise CellTableError(f"{where}: field {key} names the pin {pin}, which clashes with the {family} "
                                         f"family's own net {reserved[pin.upper()]} (reserved: {', '.join(reserved_nets(family))})")
        pins = [*inputs, row["output"]]
        if any(not isinstance(p, str) or not re.fullmatch(r"[A-Z][A-Z0-9_]*", p) for p in pins) or len(set(pins)) != len(pins):
            raise CellTableError(f"{where}: field inputs or output has a repeated or malformed pin name")
        used = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", row["function"]))
        if not used <= set(inputs):
            raise CellTableError(f"{where}: field function names {sorted(used - set(inputs))}, which are not inputs")
        if re.search(r"[^A-Z0-9_&|!() ]", row["function"]):
            raise CellTableError(f"{where}: field function holds a character other than pins, & | ! and parentheses")
    return Cell(name, family, row, table)


def read_cells(path=CELL_TABLE, drawn_only=True):
    """The rows of the cell table; the rows marked drawn = false only when drawn_only is false."""
    path = Path(path)
    if not path.is_file():
        raise CellTableError(f"cell table missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellTableError(f"cell table {path} cannot be read: {error}") from None
    cells = {}
    for name, row in data.items():
        if not isinstance(row, dict):
            raise CellTableError(f"cell table {path}: {name} is not a row")
        cell = check_row(name, dict(row), path)
        if drawn_only and row.get("drawn", True) is False:
            continue
        cells[name] = cell
    return cells


def evaluate(function, values):
    """The function column under one input assignment (a dict of pin to 0 or 1)."""
    expression = re.sub(r"[A-Z][A-Z0-9_]*", lambda m: str(int(values[m.group(0)])), function)
    expression = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expression, {"__builtins__": {}}, {})))
