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

# a delay cell: units of two inverters in series, the first with an NMOS stack of stack_n devices and a PMOS
# stack of stack_p devices; the unit's columns are one set for every delay row. A row with select pins adds
# a transmission-gate multiplexer on the unit boundaries, its select inverters and a buffer.
DELAY_UNIT_FIELDS = ("stack_n", "stack_wn", "stack_p", "stack_wp", "unit_wn", "unit_wp")
DELAY_SELECT_FIELDS = ("mux_wn", "mux_wp", "select_wn", "select_wp", "buffer_wn", "buffer_wp")
FAMILIES["delay"] = {
    "function": str, "inputs": list, "output": str, "units": int,
    "stack_n": int, "stack_wn": float, "stack_p": int, "stack_wp": float,
    "unit_wn": float, "unit_wp": float, "output_wn": float, "output_wp": float,
}
OPTIONAL = {"delay": {key: float for key in DELAY_SELECT_FIELDS}}

# nets that the schematic writer and the layout generators use inside a cell of each family
INTERNAL_NETS = {
    "threshold": (WIRED_NODE,), "tap": (), "fill": (),
    "flipflop": ("CKN", "CKP", "DN", "M", "MB", "S", "SB", "MFN", "MFP", "SFN", "SFP"),
}


@dataclass(frozen=True)
class DelayNets:
    """Net names inside a delay cell. Unit k (from 1) takes its input on unit_input(k), its stack drives
    stack_out(k) through the inner nodes of each side, and its second inverter drives tap(k); in a cell
    without select pins the last unit drives the output pin. Level l (from 1) of the multiplexer is switched
    by select bit l - 1 through its phases, and its node j takes the taps or nodes 2j and 2j + 1 of the
    level below (bit 0 picks the even one)."""
    data: str
    output: str
    units: int
    bits: int
    stack_n: int
    stack_p: int

    def unit_input(self, k):
        return self.data if k == 1 else self.tap(k - 1)

    def stack_out(self, k):
        return f"U{k}"

    def inner(self, k, side, j):
        return f"U{k}{side}{j}"

    def tap(self, k):
        return self.output if k == self.units and self.bits == 0 else f"T{k}"

    def node(self, level, j):
        return self.tap(j + 1) if level == 0 else f"M{level}_{j}"

    def phase(self, bit, true):
        return f"S{bit}{'P' if true else 'N'}"

    @property
    def mux_out(self):
        return self.node(self.bits, 0)

    @property
    def buffer_out(self):
        return "XB"

    def all(self):
        nets = []
        for k in range(1, self.units + 1):
            nets.append(self.stack_out(k))
            nets += [self.inner(k, "N", j) for j in range(1, self.stack_n)]
            nets += [self.inner(k, "P", j) for j in range(1, self.stack_p)]
            if not (k == self.units and self.bits == 0):
                nets.append(self.tap(k))
        if self.bits:
            nets += [self.node(level, j) for level in range(1, self.bits + 1) for j in range(2 ** (self.bits - level))]
            nets += [self.phase(bit, true) for bit in range(self.bits) for true in (False, True)]
            nets.append(self.buffer_out)
        return tuple(nets)


def delay_nets(row):
    inputs = row["inputs"]
    return DelayNets(inputs[0], row["output"], row["units"], len(inputs) - 1, row["stack_n"], row["stack_p"])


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


def reserved_nets(family, row=None):
    if family == "delay":
        return (*SUPPLIES, *GROUND_ALIASES, *delay_nets(row).all())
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
        if self.family in ("threshold", "flipflop", "delay"):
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
    reserved = {net.upper(): net for net in reserved_nets(family, row)}
    for key, pins in (("inputs", inputs), ("output", [row["output"]])):
        for pin in pins:
            # CDL and SPICE merge names that differ only in case
            if isinstance(pin, str) and pin.upper() in reserved:
                raise CellTableError(f"{where}: field {key} names the pin {pin}, which clashes with the {family} "
                                     f"family's own net {reserved[pin.upper()]} (reserved: {', '.join(reserved_nets(family, row))})")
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


def check_delay(row, where):
    """The data pin first, then the select pins from the least significant bit; X follows the data pin."""
    inputs = row["inputs"]
    if not inputs:
        raise CellTableError(f"{where}: field inputs is empty, where a delay cell has its data pin first")
    bits = len(inputs) - 1
    if bits:
        if row["units"] != 2 ** bits:
            raise CellTableError(f"{where}: field units = {row['units']}, where {bits} select pins pick one of "
                                 f"{2 ** bits} units")
        for key in DELAY_SELECT_FIELDS:
            if key not in row:
                raise CellTableError(f"{where}: field {key} is missing, which a delay cell with select pins needs")
    else:
        extra = [key for key in DELAY_SELECT_FIELDS if key in row]
        if extra:
            raise CellTableError(f"{where}: field {extra[0]} belongs to a delay cell with select pins, and field "
                                 f"inputs names none")
    check_pins(row, "delay", where)
    tree = check_function(row, where)
    if tree != ("pin", inputs[0]):
        raise CellTableError(f"{where}: field function {row['function']!r} must be the data pin {inputs[0]} alone, "
                             f"because every unit and every select code passes the data pin through")


def check_delay_units(cells):
    """Every delay row carries the same unit, so that one unit means one delay in every cell."""
    rows = [cell for cell in cells if cell.family == "delay"]
    for cell in rows[1:]:
        for key in DELAY_UNIT_FIELDS:
            if cell.row[key] != rows[0].row[key]:
                raise CellTableError(f"{cell.where}: field {key} = {cell.row[key]!r} differs from "
                                     f"{rows[0].row[key]!r} in row [{rows[0].name}], and the delay unit is one "
                                     f"for every delay cell")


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
    optional = OPTIONAL.get(family, {})
    for key, kind in optional.items():
        if key in row:
            value = row[key]
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = row[key] = float(value)
            if not isinstance(value, kind) or isinstance(value, bool) or value <= 0:
                raise CellTableError(f"{where}: field {key} must be a positive {kind.__name__}, not {value!r}")
    for key in row:
        if key != "family" and key not in FAMILIES[family] and key not in optional:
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
    if family == "delay":
        check_delay(row, where)
    return Cell(name, family, row, table)


def read_cells(path=CELL_TABLE, drawn_only=True):
    """The rows of the cell table; the rows marked drawn = false only when drawn_only is false."""
    path = Path(path)
    if not path.is_file():
        raise CellTableError(f"cell table missing: {path}")
    data = read_toml_text(path, "cell table", CellTableError)
    cells = {}
    every = []
    for name, row in data.items():
        if not isinstance(row, dict):
            raise CellTableError(f"cell table {path}: {name} is not a row")
        cell = check_row(name, dict(row), path)
        every.append(cell)
        if drawn_only and row.get("drawn", True) is False:
            continue
        cells[name] = cell
    check_delay_units(every)
    return cells


@functools.lru_cache(maxsize=256)
def function_tree(function, pins):
    return parse_function(function, pins)


def evaluate(function, values):
    """The function column under one input assignment (a dict of pin to 0 or 1)."""
    return value_of(function_tree(function, tuple(sorted(values))), values)
