import json
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy

from ..kit import KitError, default_kit

LAYERS = ("Activ", "GatPoly", "NWell", "pSD")
RULES = {"LU.a": "N tie in its NWell", "LU.b": "P tie"}
DBU = 0.001


class TapError(Exception):
    pass


@dataclass
class Master:
    width: int
    height: int
    origin: tuple
    foreign: tuple
    path: Path

    def box(self):
        return db.Box(-self.origin[0], -self.origin[1], self.width - self.origin[0], self.height - self.origin[1])


@dataclass
class Instance:
    name: str
    master: str
    x: int
    y: int
    orient: str
    line: int

    def trans(self, master):
        width, height = master.width, master.height
        orient = {"N": db.Trans(), "S": db.Trans(db.Trans.R180, db.Vector(width, height)),
                  "FN": db.Trans(db.Trans.M90, db.Vector(width, 0)),
                  "FS": db.Trans(db.Trans.M0, db.Vector(0, height))}[self.orient]
        return db.Trans(db.Vector(self.x, self.y)) * orient * db.Trans(db.Vector(*master.origin))

    def gds_trans(self, master):
        return self.trans(master) * db.Trans(db.Vector(*master.foreign))

    def describe(self):
        return f"{self.name} ({self.master} at {self.x * DBU:.3f} {self.y * DBU:.3f} {self.orient})"


@dataclass
class Design:
    path: Path
    instances: list


def tokens_of(path):
    tokens = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        for word in line.split():
            if word.startswith("#"):
                break
            tokens.append((number, word))
    return tokens


def statement(tokens, at):
    """The words from at up to the next ';', and the index after it."""
    end = at
    while end < len(tokens) and tokens[end][1] != ";":
        end += 1
    if end == len(tokens):
        raise TapError(f"{tokens[at][0]}: {tokens[at][1]}: no closing ';'")
    return tokens[at:end], end + 1


def integer(token, field):
    line, word = token
    try:
        return int(word)
    except ValueError:
        raise TapError(f"{line}: {field}: {word!r} is not an integer") from None


def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise TapError(f"DEF file missing: {path}")
    try:
        return parse_def(path, tokens_of(path))
    except TapError as error:
        raise TapError(f"{path}:{error}") from None


def parse_def(path, tokens):
    units = die = instances = None
    at = 0
    while at < len(tokens):
        line, word = tokens[at]
        if word == "UNITS":
            words, at = statement(tokens, at)
            if [w for _, w in words[1:3]] != ["DISTANCE", "MICRONS"] or len(words) != 4:
                raise TapError(f"{line}: UNITS: expected UNITS DISTANCE MICRONS n ;")
            units = integer(words[3], "UNITS")
            if units <= 0:
                raise TapError(f"{line}: UNITS: {units} is not positive")
        elif word == "DIEAREA":
            words, at = statement(tokens, at)
            die = read_points(words[1:], units, "DIEAREA")
        elif word == "COMPONENTS":
            instances, at = read_components(tokens, at, units)
        elif word == "END":
            at += 2
        elif at + 2 < len(tokens) and tokens[at + 1][1].isdigit() and tokens[at + 2][1] == ";":
            at = skip_section(tokens, at)
        else:
            _, at = statement(tokens, at)
    for name, value in (("UNITS", units), ("DIEAREA", die), ("COMPONENTS", instances)):
        if value is None:
            raise TapError(f"{tokens[-1][0] if tokens else 0}: {name}: section missing")

    for instance in instances:
        if not die.contains(db.Point(instance.x, instance.y)):
            raise TapError(f"{instance.line}: location of {instance.name}: outside DIEAREA")
    return Design(path, instances)


def skip_section(tokens, at):
    name = tokens[at][1]
    for index in range(at + 3, len(tokens) - 1):
        if tokens[index][1] == "END" and tokens[index + 1][1] == name:
            return index + 2
    raise TapError(f"{tokens[at][0]}: {name}: no END {name}")


def nanometres(token, units, field):
    value = integer(token, field)
    if units is None:
        raise TapError(f"{token[0]}: {field}: read before UNITS")
    if value * 1000 % units:
        raise TapError(f"{token[0]}: {field}: {value} is off the 1 nm grid at {units} units a micron")
    return value * 1000 // units


def read_points(words, units, field):
    points = []
    at = 0
    while at < len(words):
        group = words[at:at + 4]
        if len(group) < 4 or group[0][1] != "(" or group[3][1] != ")":
            raise TapError(f"{words[at][0]}: {field}: expected ( x y )")
        points.append(db.Point(nanometres(group[1], units, field), nanometres(group[2], units, field)))
        at += 4
    if len(points) < 2:
        raise TapError(f"{words[0][0] if words else '?'}: {field}: fewer than two points")
    return db.Polygon(points).bbox() if len(points) > 2 else db.Box(points[0], points[1])


def read_components(tokens, at, units):
    header, at = statement(tokens, at)
    line = header[0][0]
    if len(header) != 2:
        raise TapError(f"{line}: COMPONENTS count: expected COMPONENTS n ;")
    count = integer(header[1], "COMPONENTS count")

    instances = []
    while at < len(tokens) and tokens[at][1] != "END":
        if tokens[at][1] != "-":
            raise TapError(f"{tokens[at][0]}: component: expected '-', found {tokens[at][1]!r}")
        words, at = statement(tokens, at)
        instances.append(read_component(words, units))
    if at + 1 >= len(tokens) or tokens[at + 1][1] != "COMPONENTS":
        raise TapError(f"{line}: COMPONENTS: no END COMPONENTS")
    if len(instances) != count:
        raise TapError(f"{line}: COMPONENTS count: {count} declared, {len(instances)} read")
    return instances, at + 2


def read_component(words, units):
    line = words[0][0]
    if len(words) < 3:
        raise TapError(f"{line}: component: expected - name master")
    name, master = words[1][1], words[2][1]
    for index, (_, word) in enumerate(words[:-1]):
        if word != "+" or words[index + 1][1] not in ("PLACED", "FIXED"):
            continue
        place = words[index + 2:index + 7]
        if len(place) < 5 or place[0][1] != "(" or place[3][1] != ")":
            raise TapError(f"{words[index + 1][0]}: location of {name}: expected ( x y ) orientation")
        orient = place[4][1]
        if orient not in ("N", "S", "FN", "FS"):
            raise TapError(f"{place[4][0]}: orientation of {name}: {orient} is not one of N, S, FN, FS")
        x = nanometres(place[1], units, f"x of {name}")
        y = nanometres(place[2], units, f"y of {name}")
        return Instance(name, master, x, y, orient, line)
    raise TapError(f"{line}: placement of {name}: not PLACED or FIXED")


def micrometres(text, path, line, field):
    try:
        value = float(text) * 1000
    except ValueError:
        raise TapError(f"{path}:{line}: {field}: {text!r} is not a number") from None
    if abs(value - round(value)) > 1e-6:
        raise TapError(f"{path}:{line}: {field}: {text} is off the 1 nm grid")
    return round(value)


def read_lefs(paths):
    masters = {}
    pattern = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.MULTILINE | re.DOTALL)
    for path in map(Path, paths):
        if not path.is_file():
            raise TapError(f"LEF file missing: {path}")
        text = path.read_text(errors="replace")
        for match in pattern.finditer(text):
            name, body = match.groups()
            line = text.count("\n", 0, match.start()) + 1
            if name in masters:
                raise TapError(f"{path}:{line}: MACRO {name}: also defined in {masters[name].path}")
            size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.MULTILINE)
            if not size:
                raise TapError(f"{path}:{line}: SIZE of {name}: missing")
            origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", body, re.MULTILINE)
            origin = origin.groups() if origin else ("0", "0")
            foreign = re.search(r"^\s*FOREIGN\s+\S+\s*([^;]*);", body, re.MULTILINE)
            foreign = foreign.group(1).split() if foreign else []
            if len(foreign) not in (0, 2) and foreign[2:] != ["N"]:
                raise TapError(f"{path}:{line}: FOREIGN of {name}: {' '.join(foreign)} is not a point "
                               f"with orientation N")
            foreign = foreign[:2] or ["0", "0"]
            masters[name] = Master(*(micrometres(value, path, line, f"SIZE of {name}") for value in size.groups()),
                                   tuple(micrometres(value, path, line, f"ORIGIN of {name}") for value in origin),
                                   tuple(micrometres(value, path, line, f"FOREIGN of {name}") for value in foreign),
                                   path)
    return masters


def read_shapes(paths, names, kit):
    numbers = {layer: kit.layer(layer) for layer in LAYERS}
    shapes = {}
    found_in = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise TapError(f"GDS file missing: {path}")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise TapError(f"GDS file {path} cannot be read: {error}") from None
        scale = db.ICplxTrans(layout.dbu / DBU)
        for name in names:
            cell = layout.cell(name)
            if cell is None:
                continue
            if name in shapes:
                raise TapError(f"GDS cell {name} is in both {found_in[name]} and {path}")
            shapes[name] = {}
            for layer, number in numbers.items():
                index = layout.find_layer(*number)
                region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
                shapes[name][layer] = region.transformed(scale)
            found_in[name] = path
    missing = sorted(set(names) - set(shapes))
    if missing:
        raise TapError(f"no cell {', '.join(missing)} in the GDS files given")
    return shapes


def classify(shapes):
    """MOS active and ties, as the kit's latch-up rules define them."""
    activ, gate, nwell, psd = (shapes[layer] for layer in LAYERS)
    inside, outside = activ & nwell, activ - nwell
    classes = {"LU.a": inside & psd, "n_tie": inside - psd, "LU.b": outside - psd, "p_tie": outside & psd}

    # an active polygon that a gate crosses is a source or drain, and one with no gate is a tie
    mos = {rule: classes[rule].merged().overlapping(gate) for rule in RULES}
    ties = {"LU.a": classes["n_tie"].merged().not_overlapping(gate),
            "LU.b": classes["p_tie"].merged().not_overlapping(gate)}
    return mos, ties


def boxes(region):
    return numpy.array([[box.left, box.bottom, box.right, box.top] for box in
                        (polygon.bbox() for polygon in region.each())], dtype=float).reshape(-1, 4) * DBU


def tie_boxes(region):
    found = []
    for polygon in region.decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise TapError(f"tie at {polygon.bbox()} nm is not a rectangle; the check measures only to rectangles")
        found.append(polygon.bbox())
    return numpy.array([[box.left, box.bottom, box.right, box.top] for box in found],
                       dtype=float).reshape(-1, 4) * DBU


def figures(actives, ties):
    """For each active box, the least over the tie boxes of the farthest corner's distance."""
    result = numpy.full(len(actives), numpy.inf)
    if not len(ties):
        return result

    # the farthest corner has the larger of the two sides' x distances and the larger of their y distances
    for start in range(0, len(actives), 512):
        chunk = actives[start:start + 512, None, :]
        dx = numpy.maximum(numpy.maximum(ties[:, 0] - chunk[..., 0], chunk[..., 2] - ties[:, 2]), 0)
        dy = numpy.maximum(numpy.maximum(ties[:, 1] - chunk[..., 1], chunk[..., 3] - ties[:, 3]), 0)
        result[start:start + 512] = numpy.hypot(dx, dy).min(axis=1)
    return result


def owner(design, masters, box):
    centre = db.Point(round((box[0] + box[2]) / 2 / DBU), round((box[1] + box[3]) / 2 / DBU))
    for instance in design.instances:
        master = masters[instance.master]
        if (instance.trans(master) * master.box()).contains(centre):
            return instance
    raise TapError(f"{design.path}: active at {box[0]:.3f} {box[1]:.3f} um lies in no component's box")


def measure(def_path, lef_paths, gds_paths, kit=None):
    """The design, each rule's (largest figure in um, its instance, active polygons judged), the limits
    and the count of instances with ties."""
    try:
        kit = kit or default_kit()
        limits = {rule: kit.rule(rule) for rule in RULES}
        design = read_def(def_path)
        masters = read_lefs(lef_paths)
        for instance in design.instances:
            if instance.master not in masters:
                raise TapError(f"{design.path}:{instance.line}: master of {instance.name}: "
                               f"{instance.master} is in none of the LEF files given")
        shapes = read_shapes(gds_paths, sorted({i.master for i in design.instances}), kit)
    except KitError as error:
        raise TapError(str(error)) from None

    # block shapes
    block = {layer: db.Region() for layer in LAYERS}
    for instance in design.instances:
        trans = instance.gds_trans(masters[instance.master])
        for layer in LAYERS:
            block[layer].insert(shapes[instance.master][layer].transformed(trans))
    mos, ties = classify(block)

    # LU.a counts only the N ties of the same well, LU.b every P tie
    wells = [db.Region(polygon) for polygon in block["NWell"].merged().each()]
    found = {}
    for rule in RULES:
        if rule == "LU.a":
            groups = [(mos[rule].interacting(well), ties[rule].interacting(well)) for well in wells]
        else:
            groups = [(mos[rule], ties[rule])]
        if not groups:
            raise TapError(f"{design.path}: {rule}: no MOS active to judge (no NWell)")
        actives = numpy.concatenate([boxes(active) for active, _ in groups])
        values = numpy.concatenate([figures(boxes(active), tie_boxes(tie)) for active, tie in groups])
        if not len(values):
            raise TapError(f"{design.path}: {rule}: no MOS active to judge")
        worst = int(numpy.argmax(values))
        instance = owner(design, masters, actives[worst])
        if numpy.isinf(values[worst]):
            raise TapError(f"{design.path}: {rule}: active of {instance.describe()} has no {RULES[rule]}")
        found[rule] = (float(values[worst]), instance, len(values))

    with_ties = {name for name in shapes if any(not tie.is_empty() for tie in classify(shapes[name])[1].values())}
    taps = sum(1 for instance in design.instances if instance.master in with_ties)
    return design, found, limits, taps


def add_arguments(parser):
    parser.add_argument("def_path", metavar="DEF", help="the routed block's DEF")
    parser.add_argument("--lef", nargs="+", action="extend", required=True, help="LEF files of every master")
    parser.add_argument("--gds", nargs="+", action="extend", required=True, help="GDS files of every master")
    parser.add_argument("--out", help="JSON report, written only when the check passes")


def main(args):
    out = Path(args.out) if args.out else None
    if out and out.exists():
        out.unlink()

    design, found, limits, taps = measure(args.def_path, args.lef, args.gds)
    for rule, (figure, instance, judged) in found.items():
        print(f"{rule}: largest {figure:.3f} um at {instance.describe()}, limit {limits[rule]:.3f} um, "
              f"{judged} active polygons judged")
    for rule, (figure, instance, _) in found.items():
        if figure > limits[rule]:
            raise TapError(f"{design.path}: {rule}: active of {instance.describe()} is {figure:.4f} um "
                           f"from its nearest {RULES[rule]}, over the limit {limits[rule]:.3f} um")

    report = {"def": str(design.path), "instances": len(design.instances), "taps": taps,
              "rules": {rule: {"limit_um": limits[rule], "largest_um": round(figure, 4), "instance": instance.name,
                               "master": instance.master, "judged": judged}
                        for rule, (figure, instance, judged) in found.items()}}
    if out:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(report, indent=2) + "\n")
    return report
