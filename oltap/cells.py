import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT
from .files import read_toml_text
from .kit import default_kit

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

# the flip-flop's stages in the order of the data path, each with the NMOS and PMOS width of its devices
# (in a clocked inverter, each device of the stack)
FLIPFLOP_STAGES = ("input", "clock", "phase", "master_pass", "master", "master_feedback",
                   "slave_pass", "slave", "slave_feedback", "output")
FAMILIES["flipflop"] = {
    "inputs": list, "output": str, "clocked_on": str, "next_state": str,
    **{f"{stage}_{kind}": float for stage in FLIPFLOP_STAGES for kind in ("wn", "wp")},
}

# nets that the schematic writer and the layout generators use inside a cell of each family
INTERNAL_NETS = {
    "threshold": (WIRED_NODE,), "tap": (), "fill": (),
    "flipflop": ("CKN", "CKP", "DN", "M", "MB", "S", "SB", "MFN", "MFP", "SFN", "SFP"),
}


# a name that GDS, CDL, LEF, Liberty and Verilog all carry as it is
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class CellTableError(Exception):
    pass


class FunctionError(Exception):
    """A function expression that breaks the grammar; position counts characters from 1."""

    def __init__(self, message, position):
        super().__init__(message)
        self.message = message
        self.position = position


FUNCTION_TOKEN = re.compile(r"(?P<space>\s+)|(?P<pin>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!&|()])|(?P<bad>.)", re.S)


def function_tokens(text):
    """(kind, text, position) of each token, kind being "pin", the operator itself or "end"."""
    tokens = []
    for match in FUNCTION_TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "bad":
            raise FunctionError(f"the character {match.group()!r} is not a pin, !, &, | or a parenthesis",
                                match.start() + 1)
        tokens.append((kind if kind == "pin" else match.group(), match.group(), match.start() + 1))
    tokens.append(("end", "", len(text) + 1))
    return tokens


def parse_function(text, pins):
    """The tree of a function expression over the pins: ("pin", name), ("not", x), ("and", x, y), ("or", x, y).

    The grammar is expression = term {"|" term}, term = factor {"&" factor},
    factor = "!" factor | "(" expression ")" | pin."""
    if not isinstance(text, str) or not text.strip():
        raise FunctionError("the expression is empty", 1)
    tokens = function_tokens(text)
    at = 0

    def peek():
        return tokens[at]

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    def expected(what):
        kind, value, position = peek()
        seen = "the end" if kind == "end" else repr(value)
        return FunctionError(f"{what} expected, {seen} found", position)

    def expression():
        tree = term()
        while peek()[0] == "|":
            take()
            tree = ("or", tree, term())
        return tree

    def term():
        tree = factor()
        while peek()[0] == "&":
            take()
            tree = ("and", tree, factor())
        return tree

    def factor():
        kind, value, position = peek()
        if kind == "!":
            take()
            return ("not", factor())
        if kind == "(":
            take()
            tree = expression()
            if peek()[0] != ")":
                raise expected(f"')' to close the '(' at position {position}")
            take()
            return tree
        if kind == "pin":
            take()
            if value not in pins:
                raise FunctionError(f"{value} is not an input pin (inputs: {' '.join(pins)})", position)
            return ("pin", value)
        raise expected("a pin, '!' or '('")

    tree = expression()
    if peek()[0] != "end":
        raise expected("'&', '|' or the end")
    return tree


def function_pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(function_pins(branch) for branch in tree[1:]))


def value_of(tree, values):
    kind = tree[0]
    if kind == "pin":
        return int(values[tree[1]])
    if kind == "not":
        return 1 - value_of(tree[1], values)
    if kind == "and":
        return value_of(tree[1], values) & value_of(tree[2], values)
    return value_of(tree[1], values) | value_of(tree[2], values)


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
        if self.family in ("threshold", "flipflop"):
            return [*self.inputs, self.output, *SUPPLIES]
        return list(SUPPLIES)

    def um_to_nm(self, key):
        return int(round(self.row[key] * 1000))


def row_where(name, table=None):
    return f"cell table {table} row [{name}]" if table else f"cell table row [{name}]"


def check_name(name, table=None, kit=None):
    where = row_where(name, table)
    if not CELL_NAME.fullmatch(name):
        raise CellTableError(f"{where}: the row name must be a letter, then letters, digits and underscores, "
                             f"so that every view can carry it")
    kit = kit or default_kit()
    if name in kit.cell_names:
        raise CellTableError(f"{where}: the row name is a cell of the kit's library sg13g2_stdcell")


def check_function(row, where):
    try:
        tree = parse_function(row["function"], row["inputs"])
    except FunctionError as error:
        raise CellTableError(f"{where}: field function {row['function']!r} at position {error.position}: "
                             f"{error.message}") from None
    return tree


def check_pins(row, family, where):
    inputs = row["inputs"]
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


def check_flipflop(row, where):
    """The ff group of an edge-triggered cell: clocked_on is one input pin, next_state an expression of the other."""
    inputs = row["inputs"]
    trees = {}
    for key in ("clocked_on", "next_state"):
        try:
            trees[key] = parse_function(row[key], inputs)
        except FunctionError as error:
            raise CellTableError(f"{where}: field {key} {row[key]!r} at position {error.position}: {error.message}") from None
    clock = trees["clocked_on"]
    if clock[0] != "pin":
        raise CellTableError(f"{where}: field clocked_on {row['clocked_on']!r} must name one input pin, "
                             f"because the cell takes its data at the rising edge of that pin")
    data = function_pins(trees["next_state"])
    if clock[1] in data:
        raise CellTableError(f"{where}: field next_state {row['next_state']!r} names the clock pin {clock[1]} "
                             f"of field clocked_on")


def check_row(name, row, table=None):
    where = row_where(name, table)
    check_name(name, table)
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
        check_pins(row, family, where)
        check_function(row, where)
    if family == "flipflop":
        if len(row["inputs"]) != 2:
            raise CellTableError(f"{where}: field inputs has {len(row['inputs'])} pins, where a flip-flop has "
                                 f"its data pin and then its clock pin")
        check_pins(row, family, where)
        check_flipflop(row, where)
    return Cell(name, family, row, table)


def read_cells(path=CELL_TABLE, drawn_only=True):
    """The rows of the cell table; the rows marked drawn = false only when drawn_only is false."""
    path = Path(path)
    if not path.is_file():
        raise CellTableError(f"cell table missing: {path}")
    data = read_toml_text(path, "cell table", CellTableError)
    cells = {}
    for name, row in data.items():
        if not isinstance(row, dict):
            raise CellTableError(f"cell table {path}: {name} is not a row")
        cell = check_row(name, dict(row), path)
        if drawn_only and row.get("drawn", True) is False:
            continue
        cells[name] = cell
    return cells


@functools.lru_cache(maxsize=256)
def function_tree(function, pins):
    return parse_function(function, pins)


def evaluate(function, values):
    """The function column under one input assignment (a dict of pin to 0 or 1)."""
    return value_of(function_tree(function, tuple(sorted(values))), values)
