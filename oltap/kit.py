import json
import re
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
DECK_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


class KitError(Exception):
    pass


def kit_root(name=KIT_NAME, environ=None):
    environ = os.environ if environ is None else environ
    base = environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the kit " + name)
    root = Path(base) / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found: {root} is not a folder (PDK_ROOT={base})")
    return root


def read_layers(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"layer file missing: {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise KitError(f"layer file {path} cannot be read: {error}") from None
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        number = source.split("@")[0].strip()
        try:
            layer, datatype = (int(part) for part in number.split("/"))
        except ValueError:
            raise KitError(f"layer file {path}: layer {name} has a garbled source {source!r}") from None
        layers[name.strip()] = (layer, datatype)
    if not layers:
        raise KitError(f"layer file {path} names no layers")
    return layers


def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"rule file missing: {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"rule file {path} cannot be read: {error}") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise KitError(f"rule file {path} has no drc_rules table")
    return rules


class Kit:
    def __init__(self, name=KIT_NAME, environ=None):
        self.name = name
        self.root = kit_root(name, environ)
        self.layer_file = self.root / LAYER_FILE
        self.rule_file = self.root / RULE_FILE
        self.layers = read_layers(self.layer_file)
        self.rules = read_rules(self.rule_file)
        self.grid = self.rule("grid")

    def layer(self, name):
        if "." not in name:
            name += ".drawing"
        if name not in self.layers:
            raise KitError(f"layer file {self.layer_file} has no layer {name}")
        return self.layers[name]

    def rule(self, name):
        key = name.replace(".", "_")
        if key not in self.rules:
            raise KitError(f"rule file {self.rule_file} has no rule {name} (key {key})")
        value = self.rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"rule file {self.rule_file}: rule {name} is not a number: {value!r}")
        return float(value)

    def deck_rule(self, name):
        """A rule that the rule file lacks, read from the value the full DRC deck prints for it."""
        deck = self.root / DECK_FILE
        if not deck.is_file():
            raise KitError(f"DRC deck missing: {deck}")
        pattern = re.compile(r'output\("' + re.escape(name) + r'",\s*"[^"]*=\s*([0-9.]+)\s*"\)')
        found = pattern.findall(deck.read_text(errors="replace"))
        if len(found) != 1:
            raise KitError(f"DRC deck {deck} gives {'no' if not found else 'more than one'} value for rule {name}")
        return float(found[0])

    def nm(self, name):
        """A rule value in integer nanometres, which must lie on the kit's grid."""
        value = round(self.rule(name) * 1000)
        grid = round(self.grid * 1000)
        if value % grid:
            raise KitError(f"rule file {self.rule_file}: rule {name} = {self.rule(name)} is off the {self.grid} um grid")
        return value

    @property
    def cell_names(self):
        """Every cell of the kit's standard-cell library, by its MACRO lines."""
        if getattr(self, "_cell_names", None) is None:
            lef = self.root / CELL_LEF
            if not lef.is_file():
                raise KitError(f"cell LEF missing: {lef}")
            names = frozenset(re.findall(r"^MACRO\s+(\S+)\s*$", lef.read_text(errors="replace"), re.MULTILINE))
            if not names:
                raise KitError(f"cell LEF {lef} defines no MACRO")
            self._cell_names = names
        return self._cell_names

    @property
    def models(self):
        return self.root / "libs.tech/ngspice/models"

    @property
    def spiceinit(self):
        return self.root / "libs.tech/ngspice/.spiceinit"


_default = None


def default_kit():
    global _default
    if _default is None:
        _default = Kit()
    return _default
