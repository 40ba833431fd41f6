from collections import defaultdict
from dataclasses import dataclass

import gdstk

from .kit import default_kit


class DeviceError(Exception):
    pass


class Rules:
    """Kit rule values in integer nanometres, with the pitches derived from them."""

    def __init__(self, kit=None):
        kit = kit or default_kit()
        self.kit = kit
        n = kit.nm
        self.grid = n("grid")
        self.gate_length = n("Gat.a")
        self.gate_space = n("Gat.b")
        self.gate_endcap = n("Gat.c")
        self.poly_to_active = n("Gat.d")
        self.active_width = n("Act.a")
        self.active_space = n("Act.b")
        self.active_area = round(kit.rule("Act.d") * 1e6)
        self.active_extension = n("Act.c")
        self.contact = n("Cnt.a")
        self.contact_space = n("Cnt.b")
        self.active_over_contact = n("Cnt.c")
        self.poly_over_contact = n("Cnt.d")
        self.poly_contact_to_active = n("Cnt.e")
        self.contact_to_gate = n("Cnt.f")
        self.m1_width = n("M1.a")
        self.m1_space = n("M1.b")
        self.m1_over_contact = n("M1.c")
        self.m1_endcap_contact = n("M1.c1")
        self.m1_area = round(kit.rule("M1.d") * 1e6)
        self.via1 = n("V1.a")
        self.via1_space = n("V1.b")
        self.m1_over_via1 = n("V1.c")
        self.m1_endcap_via1 = n("V1.c1")
        self.m2_width = n("Mn.a")
        self.m2_over_via1 = n("Mn.c")
        self.m2_endcap_via1 = round(kit.deck_rule("M2.c1") * 1000)
        self.gate_pitch = self.gate_length + 2 * self.contact_to_gate + self.contact
        self.contacted_width = self.contact + 2 * self.active_over_contact
        self.poly_pad = self.contact + 2 * self.poly_over_contact


def snap(value, grid=5):
    return int(round(value / grid)) * grid


class Shapes:
    """Rectangles by kit layer name, in integer nanometres, and text labels."""

    def __init__(self):
        self.rects = defaultdict(list)
        self.labels = []

    def add(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        if x1 <= x0 or y1 <= y0:
            raise DeviceError(f"empty {layer} rectangle ({x0}, {y0}, {x1}, {y1})")
        for value in (x0, y0, x1, y1):
            if value % 5:
                raise DeviceError(f"{layer} rectangle ({x0}, {y0}, {x1}, {y1}) is off the 5 nm grid")
        self.rects[layer].append((x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, int(x), int(y)))

    def extend(self, other):
        for layer, rects in other.rects.items():
            self.rects[layer].extend(rects)
        self.labels.extend(other.labels)
        return self

    def cell(self, name, kit=None):
        kit = kit or default_kit()
        cell = gdstk.Cell(name)
        for layer, rects in sorted(self.rects.items()):
            number, datatype = kit.layer(layer)
            polygons = [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)) for x0, y0, x1, y1 in rects]
            for polygon in gdstk.boolean(polygons, [], "or", precision=1e-4, layer=number, datatype=datatype):
                cell.add(polygon)
        for layer, text, x, y in self.labels:
            number, datatype = kit.layer(layer)
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
        return cell


def contact_count(rules, span):
    if span < rules.contact:
        return 0
    return (span + rules.contact_space) // (rules.contact + rules.contact_space)


def contact_column(rules, shapes, x, y0, y1, limit=None, endcap="y"):
    """Contacts centred on x inside the span y0..y1 (contact edges), packed from y0 upward.

    Returns the Metal1 cover (x0, y0, x1, y1), with the end cap enclosure on the ends of the
    column (endcap "y") or on its sides (endcap "x")."""
    count = contact_count(rules, y1 - y0)
    if limit:
        count = min(count, limit)
    if count < 1:
        raise DeviceError(f"no contact fits between y = {y0} and {y1} nm (Cnt.a {rules.contact} nm)")
    half = rules.contact // 2
    top = y0
    for i in range(count):
        bottom = y0 + i * (rules.contact + rules.contact_space)
        top = bottom + rules.contact
        shapes.add("Cont", x - half, bottom, x + half, top)
    if endcap == "x":
        cover = half + rules.m1_endcap_contact
        return (x - cover, y0 - rules.m1_over_contact, x + cover, top + rules.m1_over_contact)
    cover = half + rules.m1_over_contact
    return (x - cover, y0 - rules.m1_endcap_contact, x + cover, top + rules.m1_endcap_contact)


def contact_column_down(rules, shapes, x, y0, y1, limit=None, endcap="y"):
    """As contact_column, packed from y1 downward."""
    count = contact_count(rules, y1 - y0)
    if limit:
        count = min(count, limit)
    if count < 1:
        raise DeviceError(f"no contact fits between y = {y0} and {y1} nm (Cnt.a {rules.contact} nm)")
    start = y1 - count * rules.contact - (count - 1) * rules.contact_space
    return contact_column(rules, shapes, x, start, y1, limit=count, endcap=endcap)


def poly_contact(rules, shapes, x, y):
    """A contact on a square GatPoly pad centred on (x, y); returns the pad and the Metal1 cover."""
    half = rules.contact // 2
    shapes.add("Cont", x - half, y - half, x + half, y + half)
    pad = rules.poly_pad // 2
    poly = shapes.add("GatPoly", x - pad, y - pad, x + pad, y + pad)
    cover = (x - half - rules.m1_over_contact, y - half - rules.m1_endcap_contact,
             x + half + rules.m1_over_contact, y + half + rules.m1_endcap_contact)
    return poly, cover


def via1(rules, shapes, x, y, metal1_endcap="y", metal2_endcap="y"):
    """A Via1 with its Metal1 and Metal2 stubs, each taking its end caps on the named axis."""
    half = rules.via1 // 2

    def stub(over, endcap, axis):
        wide = half + endcap
        narrow = half + over
        if axis == "y":
            return (x - narrow, y - wide, x + narrow, y + wide)
        return (x - wide, y - narrow, x + wide, y + narrow)

    shapes.add("Via1", x - half, y - half, x + half, y + half)
    m1 = shapes.add("Metal1", *stub(rules.m1_over_via1, rules.m1_endcap_via1, metal1_endcap))
    m2 = shapes.add("Metal2", *stub(rules.m2_over_via1, rules.m2_endcap_via1, metal2_endcap))
    return m1, m2


@dataclass
class Finger:
    """One gate of a transistor row: its input net, width, and the nets on its left and right."""
    gate: str
    width: int


class MosRow:
    """A row of fingers with shared diffusion, as one Activ polygon.

    Diffusion i lies between finger i-1 and finger i, so a row of m fingers has m+1 diffusions.
    Every finger is aligned to the row's edge (the bottom for NMOS, the top for PMOS)."""

    def __init__(self, rules, kind, x_first, edge, fingers, diffusions, gaps=None):
        if kind not in ("nmos", "pmos"):
            raise DeviceError(f"unknown device kind {kind}")
        if len(diffusions) != len(fingers) + 1:
            raise DeviceError("a row of m fingers needs m + 1 diffusion nets")
        for finger in fingers:
            if finger.width < rules.active_width:
                raise DeviceError(f"{kind} finger with gate net {finger.gate} is {finger.width / 1000} um wide, "
                                  f"under Act.a {rules.active_width / 1000} um")
            if finger.width < rules.contacted_width:
                raise DeviceError(f"{kind} finger with gate net {finger.gate} is {finger.width / 1000} um wide, "
                                  f"under a contact with Cnt.c ({rules.contacted_width / 1000} um)")
            if finger.width % rules.grid:
                raise DeviceError(f"{kind} finger with gate net {finger.gate} is {finger.width} nm wide, "
                                  f"off the grid of {rules.grid} nm")
        self.rules = rules
        self.kind = kind
        self.fingers = fingers
        self.diffusions = diffusions
        self.edge = edge
        self.sign = 1 if kind == "nmos" else -1
        # gaps[i] is the distance from gate i to gate i + 1: the contacted pitch by default, and down to
        # a gate and a poly space where the diffusion between them carries no contact
        gaps = list(gaps) if gaps is not None else [rules.gate_pitch] * (len(fingers) - 1)
        if len(gaps) != len(fingers) - 1:
            raise DeviceError("a row of m fingers needs m - 1 gaps")
        for gap in gaps:
            if gap < rules.gate_length + rules.gate_space or gap % (2 * rules.grid):
                raise DeviceError(f"a gap of {gap} nm between gates is under Gat.a + Gat.b or off the grid")
        half = rules.gate_pitch // 2
        self.x_gate = [x_first + half]
        for gap in gaps:
            self.x_gate.append(self.x_gate[-1] + gap)
        self.x_diffusion = [x_first] + [(a + b) // 2 for a, b in zip(self.x_gate, self.x_gate[1:])] + [self.x_gate[-1] + half]
        self.gaps = gaps

    def span(self, width):
        return (self.edge, self.edge + width) if self.sign > 0 else (self.edge - width, self.edge)

    def diffusion_width(self, i):
        sides = [self.fingers[j].width for j in (i - 1, i) if 0 <= j < len(self.fingers)]
        return min(sides)

    def diffusion_span(self, i):
        return self.span(self.diffusion_width(i))

    def active_rects(self):
        """One rectangle per finger; where a finger is wider than its neighbour, its rectangle runs
        Act.c past its gate, so the step in the Activ edge lies in the narrower finger's diffusion."""
        r = self.rules
        end = r.contact // 2 + r.active_over_contact
        reach = r.gate_length // 2 + r.active_extension
        last = len(self.fingers) - 1
        rects = []
        for i, finger in enumerate(self.fingers):
            x0 = self.x_diffusion[i] - end if i == 0 else self.x_diffusion[i]
            x1 = self.x_diffusion[i + 1] + end if i == last else self.x_diffusion[i + 1]
            if i > 0 and self.fingers[i - 1].width < finger.width:
                x0 = min(x0, self.x_gate[i] - reach)
            if i < last and self.fingers[i + 1].width < finger.width:
                x1 = max(x1, self.x_gate[i] + reach)
            y0, y1 = self.span(finger.width)
            rects.append((x0, y0, x1, y1))
        if end + r.gate_pitch // 2 - r.gate_length // 2 < r.active_extension:
            raise DeviceError(f"the row's end diffusion is shorter than Act.c {r.active_extension} nm")
        return rects

    def draw_active(self, shapes):
        for rect in self.active_rects():
            shapes.add("Activ", *rect)

    def bounds(self):
        end = self.rules.contact // 2 + self.rules.active_over_contact
        return self.x_diffusion[0] - end, self.x_diffusion[-1] + end

    def draw_gates(self, shapes, far):
        """Gates run from the endcap at the row's edge across the active to y = far."""
        r = self.rules
        for x, finger in zip(self.x_gate, self.fingers):
            y0, y1 = self.span(finger.width)
            near = y0 - r.gate_endcap if self.sign > 0 else y1 + r.gate_endcap
            shapes.add("GatPoly", x - r.gate_length // 2, min(near, far), x + r.gate_length // 2, max(near, far))

    def contacts(self, shapes, i, toward_edge, limit=None, reach=None, endcap="y"):
        """Contacts in diffusion i, packed toward the row's edge or away from it; returns the Metal1 cover."""
        r = self.rules
        y0, y1 = self.diffusion_span(i)
        y0 += r.active_over_contact
        y1 -= r.active_over_contact
        if reach is not None:
            y0, y1 = (y0, min(y1, reach)) if self.sign > 0 else (max(y0, reach), y1)
        pack_up = (toward_edge and self.sign < 0) or (not toward_edge and self.sign > 0)
        if pack_up:
            return contact_column_down(r, shapes, self.x_diffusion[i], y0, y1, limit, endcap)
        return contact_column(r, shapes, self.x_diffusion[i], y0, y1, limit, endcap)


def tie(rules, shapes, kind, x0, x1, y0, y1, pitch, implant=None):
    """A substrate (kind "p", with its pSD box) or well (kind "n") tie from x0 to x1, with contacts on the pitch."""
    if kind not in ("n", "p"):
        raise DeviceError(f"unknown tie kind {kind}")
    if kind == "p":
        if implant is None:
            raise DeviceError("a P+ tie needs its pSD box")
        ix0, iy0, ix1, iy1 = implant
        enclosure = min(x0 - ix0, y0 - iy0, ix1 - x1, iy1 - y1)
        psd_enclosure = round(rules.kit.rule("pSD.c1") * 1000)
        if enclosure < psd_enclosure:
            raise DeviceError(f"pSD encloses the P+ tie by {enclosure} nm, under pSD.c1 {psd_enclosure} nm")
    if y1 - y0 < rules.contacted_width:
        raise DeviceError(f"tie {y1 - y0} nm tall is under a contact with Cnt.c ({rules.contacted_width} nm)")
    if (x1 - x0) * (y1 - y0) < rules.active_area:
        raise DeviceError(f"tie area {(x1 - x0) * (y1 - y0) / 1e6} um2 is under Act.d {rules.active_area / 1e6} um2")
    shapes.add("Activ", x0, y0, x1, y1)
    if kind == "p":
        shapes.add("pSD", *implant)
    half = rules.contact // 2
    yc = (y0 + y1) // 2
    x = x0 + pitch // 2
    while x + half + rules.active_over_contact <= x1:
        shapes.add("Cont", x - half, yc - half, x + half, yc + half)
        x += pitch
