from dataclasses import dataclass

from ..cells import delay_nets
from ..devices import Finger, MosRow, Shapes, via1
from .common import Drawing, LayoutError, check_widths, device_edges, frame, round_up, tracks, via_window

TRY_STEPS = 96


def unit_pitch(rules, height):
    """The width of one delay unit's strip and the break after it: the stack output's contact, the stack at
    the uncontacted gate pitch, the shared rail contact, the second inverter's gate and its output contact."""
    end = rules.contact // 2 + rules.active_over_contact
    half = rules.gate_pitch // 2
    return 2 * end + rules.active_space + 4 * half + (height - 1) * (rules.gate_length + rules.gate_space)


def estimated_width(ctx, cell):
    """The width of a delay cell without select pins, in nm, from its units' pitch and the edges' half spaces."""
    r = ctx.rules
    height = max(cell.row["stack_n"], cell.row["stack_p"])
    inside = cell.row["units"] * unit_pitch(r, height) - r.active_space
    return round_up(inside + 2 * round_up(edge_space(ctx), r.grid), ctx.template.site)


def edge_space(ctx):
    """The least distance from an Activ to the cell's side: half Act.b toward a neighbour's, and pSD.c inside
    the pSD band, which ends its side overhang past the side where no neighbour continues it (at a row's end)."""
    r = ctx.rules
    return max(-(-r.active_space // 2), ctx.kit.nm("pSD.c") - ctx.t("psd", "side_overhang"))


def nm(cell, key):
    return round(cell.row[key] * 1000)


class Plan:
    """The vertical plan of a delay cell: device edges and the two wiring levels between the rows.

    The lower level carries each unit's input (a poly bar across its stack) and the pins, the upper one
    each stack output's line to its second inverter's gate."""

    def __init__(self, ctx, cell, fields):
        r, t = ctx.rules, ctx.t
        self.n_edge, self.p_edge = device_edges(ctx)
        n_fields = [key for key in fields if key.endswith("_wn")]
        p_fields = [key for key in fields if key.endswith("_wp")]
        n_widest = max(n_fields, key=lambda key: nm(cell, key))
        p_widest = max(p_fields, key=lambda key: nm(cell, key))
        for key, limit in ((n_widest, t("bands", "nmos_top") - self.n_edge),
                           (p_widest, self.p_edge - t("bands", "pmos_bottom"))):
            if nm(cell, key) > limit:
                raise LayoutError(f"{cell.where}: field {key} = {cell.row[key]:g} um is wider than the template's "
                                  f"device band of {limit / 1000:g} um")
        clear = max(r.poly_pad // 2 + r.poly_to_active, r.contact // 2 + r.poly_contact_to_active)
        # the lower level's pins and the upper level's pads also keep M1.b from the rail contacts' Metal1
        landing = r.via1 // 2 + r.m1_endcap_via1
        pad_cover = r.contact // 2 + r.m1_endcap_contact
        rail_n = self.n_edge + r.active_over_contact + r.contact
        rail_p = self.p_edge - r.active_over_contact - r.contact
        self.low = round_up(max(self.n_edge + nm(cell, n_widest) + clear, rail_n + r.m1_space + landing), r.grid)
        self.high = min(self.p_edge - nm(cell, p_widest) - clear, rail_p - r.m1_space - pad_cover) // r.grid * r.grid
        need = max(r.poly_pad + r.gate_space,
                   r.contact // 2 + r.m1_endcap_contact + r.m1_space + r.via1 // 2 + r.m1_endcap_via1)
        if self.high - self.low < need:
            raise LayoutError(f"{cell.where}: fields {n_widest} and {p_widest} leave {(self.high - self.low) / 1000:g} um "
                              f"between the rows' pads, under the {need / 1000:g} um of two wiring levels")


@dataclass(frozen=True)
class Shape:
    """The devices of a unit-like strip in nm: a stacked inverter and a plain one."""
    h_n: int
    h_p: int
    stack_wn: int
    stack_wp: int
    second_wn: int
    second_wp: int


def unit_shape(cell, second):
    """A delay unit of the cell table, its second inverter taking the width fields named by second."""
    row = cell.row
    return Shape(row["stack_n"], row["stack_p"], nm(cell, "stack_wn"), nm(cell, "stack_wp"),
                 nm(cell, f"{second}_wn"), nm(cell, f"{second}_wp"))


def inverter_pair_shape(cell, first, second):
    """Two plain inverters drawn as a unit of one-device stacks."""
    return Shape(1, 1, nm(cell, f"{first}_wn"), nm(cell, f"{first}_wp"), nm(cell, f"{second}_wn"),
                 nm(cell, f"{second}_wp"))


@dataclass
class Unit:
    """One placed unit-like strip: its rows, its plan and the x of its contact columns and gates."""
    shape: Shape
    plan: Plan
    n_row: MosRow
    p_row: MosRow
    stack: list
    x_out1: int
    x_rail: int
    x_gate2: int
    x_out2: int
    right: int


class Layout(Drawing):
    """Shapes of one delay cell, with the helpers its units and multiplexer use."""

    def hline(self, x0, x1, y):
        """A Metal1 line between two centres, its ends half a width past them."""
        half = self.r.m1_width // 2
        self.metal(min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)

    def poly(self, x0, y0, x1, y1):
        self.shapes.add("GatPoly", x0, y0, x1, y1)

    def poly_contact(self, x, y, pad_x):
        """A contact at (x, y) on a pad centred at (pad_x, y); returns the contact's Metal1 cover."""
        r = self.r
        half = r.contact // 2
        pad = r.poly_pad // 2
        self.shapes.add("Cont", x - half, y - half, x + half, y + half)
        self.poly(pad_x - pad, y - pad, pad_x + pad, y + pad)
        cover = (x - half - r.m1_over_contact, y - half - r.m1_endcap_contact,
                 x + half + r.m1_over_contact, y + half + r.m1_endcap_contact)
        self.metal(*cover)
        return cover

    def strap(self, n_row, p_row, i, j=None):
        """The full contact columns of NMOS diffusion i and PMOS diffusion j, joined by a Metal1 strap."""
        j = i if j is None else j
        n = n_row.contacts(self.shapes, i, toward_edge=True)
        p = p_row.contacts(self.shapes, j, toward_edge=True)
        self.metal(*n)
        self.metal(*p)
        half = self.r.m1_width // 2
        x = n_row.x_diffusion[i]
        if x != p_row.x_diffusion[j]:
            raise LayoutError("a strap joins contact columns at two x positions")
        self.metal(x - half, n[1], x + half, p[3])
        return x

    def rail_contacts(self, row, i, y_rail):
        x0, y0, x1, y1 = row.contacts(self.shapes, i, toward_edge=True, endcap="x")
        self.metal(x0, min(y0, y_rail), x1, max(y1, y_rail))


def place_unit(ctx, plan, shape, x_out1):
    """A unit-like strip whose stack output's contact column lies at x_out1."""
    r = ctx.rules
    height = max(shape.h_n, shape.h_p)
    tight = r.gate_length + r.gate_space
    half = r.gate_pitch // 2
    stack = [x_out1 + half + j * tight for j in range(height)]
    x_rail = stack[-1] + half
    x_gate2 = x_rail + half
    x_out2 = x_gate2 + half
    rows = []
    for kind, h, edge, width, second, rail in (("nmos", shape.h_n, plan.n_edge, shape.stack_wn, shape.second_wn, "VSS"),
                                                ("pmos", shape.h_p, plan.p_edge, shape.stack_wp, shape.second_wp, "VDD")):
        fingers = [Finger("stack", width)] * h + [Finger("second", second)]
        gaps = [tight] * (h - 1) + [x_gate2 - stack[h - 1]]
        nets = ["out1"] + ["inner"] * (h - 1) + [rail, "out2"]
        rows.append(MosRow(r, kind, x_out1, edge, fingers, nets, gaps))
    end = r.contact // 2 + r.active_over_contact
    return Unit(shape, plan, rows[0], rows[1], stack, x_out1, x_rail, x_gate2, x_out2, x_out2 + end)


def draw_unit(layout, cell, unit):
    """Devices, poly and Metal1 of a unit-like strip; the input's contact is left to the caller."""
    r = layout.r
    ctx = layout.ctx
    plan = unit.plan
    height = ctx.template.height
    h_n, h_p = unit.shape.h_n, unit.shape.h_p
    n_row, p_row = unit.n_row, unit.p_row
    n_row.draw_active(layout.shapes)
    p_row.draw_active(layout.shapes)
    bar = r.gate_length // 2

    # stack gates, each side's own columns crossing its row, all tied by the bar on the lower level
    n_top = plan.n_edge + unit.shape.stack_wn
    p_bottom = plan.p_edge - unit.shape.stack_wp
    for j, x in enumerate(unit.stack):
        bottom = plan.n_edge - r.gate_endcap if j < h_n else plan.low - bar
        top = plan.p_edge + r.gate_endcap if j < h_p else plan.low + bar
        if j >= h_n and bottom - n_top < r.poly_to_active:
            raise LayoutError(f"{cell.where}: the PMOS-only stack columns end too near the NMOS")
        if j >= h_p and p_bottom - top < r.poly_to_active:
            raise LayoutError(f"{cell.where}: the NMOS-only stack columns end too near the PMOS")
        layout.poly_column(x, bottom, top)
    layout.poly(unit.stack[0] - bar, plan.low - bar, unit.stack[-1] + bar, plan.low + bar)

    # second inverter's gate, its pad shifted toward the rail column so that its Metal1 keeps M1.b
    # from the output strap
    layout.poly_column(unit.x_gate2, plan.n_edge - r.gate_endcap, plan.p_edge + r.gate_endcap)
    pad_x = unit.x_gate2 + bar - r.poly_pad // 2
    contact_x = unit.x_out2 - r.m1_width // 2 - r.m1_space - r.contact // 2 - r.m1_over_contact
    contact_x = min(contact_x, pad_x + r.poly_pad // 2 - r.poly_over_contact - r.contact // 2)
    layout.poly_contact(contact_x, plan.high, pad_x)

    # stack output to the second gate
    x1 = layout.strap(n_row, p_row, 0)
    layout.hline(x1, contact_x, plan.high)

    # rails
    layout.rail_contacts(n_row, h_n, 0)
    layout.rail_contacts(p_row, h_p, height)

    # second inverter's output
    layout.strap(n_row, p_row, len(n_row.fingers), len(p_row.fingers))


def input_contact(layout, unit, previous):
    """The unit's input from the previous unit's output strap: a contact beside that strap, and the
    bar carried on poly under the stack output's strap."""
    r = layout.r
    plan = unit.plan
    bar = r.gate_length // 2
    x = previous.x_out2 + r.m1_width // 2 - r.contact // 2 + r.contact
    pad = r.poly_pad // 2
    left_gate = previous.x_gate2 + bar
    pad_x = max(x, left_gate + r.gate_space + pad)
    x = max(x, pad_x - pad + r.poly_over_contact + r.contact // 2)
    layout.poly_contact(x, plan.low, pad_x)
    layout.poly(pad_x, plan.low - bar, unit.stack[0], plan.low + bar)
    layout.metal(previous.x_out2 - r.m1_width // 2, plan.low - r.contact // 2 - r.m1_endcap_contact,
                 x + r.contact // 2, plan.low + r.contact // 2 + r.m1_endcap_contact)


def draw_units(layout, cell, units):
    """The chain of units, each taking its input from the one before, the first on the data pin."""
    for k, unit in enumerate(units):
        draw_unit(layout, cell, unit)
        if k:
            input_contact(layout, unit, units[k - 1])
    data_pin(layout, cell, units[0], cell.inputs[0])


def pin_on_track(ctx, x_min, x_max, prefer):
    """The x span of a pin's Metal1 over the track nearest prefer inside x_min..x_max, or None; the span
    holds a Via1 landing and the least Metal1 area at the landing's height."""
    r = ctx.rules
    window = via_window(ctx)
    landing = r.via1 + 2 * r.m1_endcap_via1
    least = round_up(-(-r.m1_area // landing), r.grid)
    options = []
    for track in tracks(ctx, x_min + window, x_max - window):
        x0, x1 = track - window, track + window
        grow = max(0, least - (x1 - x0))
        x0, x1 = (x0, x1 + grow) if x1 + grow <= x_max else (x0 - grow, x1)
        if x0 >= x_min and x1 <= x_max:
            options.append((abs(track - prefer), x0, x1))
    return min(options)[1:] if options else None


def draw_delay(ctx, cell):
    nets = delay_nets(cell.row)
    if nets.bits:
        return draw_programmable(ctx, cell, nets)
    r = ctx.rules
    check_widths(ctx, cell)
    fields = ("stack_wn", "stack_wp", "unit_wn", "unit_wp", "output_wn", "output_wp")
    plan = Plan(ctx, cell, fields)
    end = r.contact // 2 + r.active_over_contact
    edge = round_up(end + edge_space(ctx), r.grid)

    # the first unit is pushed right until both pins reach a track
    for step in range(TRY_STEPS):
        units = []
        x = edge + step * r.grid
        for k in range(1, nets.units + 1):
            unit = place_unit(ctx, plan, unit_shape(cell, "output" if k == nets.units else "unit"), x)
            units.append(unit)
            x = unit.right + r.active_space + end
        width = round_up(units[-1].right + edge_space(ctx), ctx.template.site)
        if data_pad(ctx, units[0]) and output_span(ctx, units[-1], width):
            break
    else:
        raise LayoutError(f"{cell.where}: no placement in {TRY_STEPS} steps lets both pins reach a Metal2 track")

    layout = Layout(ctx)
    frame(ctx, layout.shapes, width)
    draw_units(layout, cell, units)
    output_pin(layout, cell, units[-1], width)
    return layout.shapes, width


def data_pad(ctx, unit):
    """(pad x, Metal1 x0, x1) of the data pin on the first unit's bar, between its stack output strap and its
    second gate, or None.

    The pad sits midway between two stack columns, or beside a single one with its left edge on the
    column's, so that it leaves no notch in the poly."""
    r = ctx.rules
    half = r.m1_width // 2
    bar = r.gate_length // 2
    pad = r.poly_pad // 2
    x_min = unit.x_out1 + half + r.m1_space
    x_max = unit.x_out2 - half - r.m1_space
    pads = [(a + b) // 2 for a, b in zip(unit.stack, unit.stack[1:])] or [unit.stack[0] - bar + pad]
    best = None
    for pad_x in pads:
        if pad_x - r.contact // 2 < x_min:
            continue
        span = pin_on_track(ctx, x_min, x_max, pad_x)
        if span is None:
            continue
        x0, x1 = min(span[0], pad_x - r.contact // 2), max(span[1], pad_x + r.contact // 2)
        if best is None or x1 - x0 < best[2] - best[1]:
            best = (pad_x, x0, x1)
    return best


def data_pin(layout, cell, unit, pin):
    r = layout.r
    plan = unit.plan
    landing = r.via1 + 2 * r.m1_endcap_via1
    pad_x, x0, x1 = data_pad(layout.ctx, unit)
    layout.poly_contact(pad_x, plan.low, pad_x)
    y0, y1 = plan.low - landing // 2, plan.low + landing // 2
    layout.metal(x0, y0, x1, y1, pin=True)
    layout.shapes.label("Metal1.text", pin, (x0 + x1) // 2, plan.low)


def output_span(ctx, unit, width):
    """The output's flag on the lower level over the nearest track, from the second gate to the cell's edge."""
    r = ctx.rules
    half = r.m1_width // 2
    span = pin_on_track(ctx, unit.x_gate2 + r.gate_length // 2, width - r.m1_space // 2, unit.x_out2)
    if span is None:
        return None
    return min(span[0], unit.x_out2 - half), max(span[1], unit.x_out2 + half)


def output_pin(layout, cell, unit, width):
    r = layout.r
    plan = unit.plan
    half = r.m1_width // 2
    landing = r.via1 + 2 * r.m1_endcap_via1
    x0, x1 = output_span(layout.ctx, unit, width)
    y0, y1 = plan.low - landing // 2, plan.low + landing // 2
    layout.metal(x0, y0, x1, y1, pin=True)
    n = unit.n_row.contacts(Shapes(), len(unit.n_row.fingers), toward_edge=True)
    p = unit.p_row.contacts(Shapes(), len(unit.p_row.fingers), toward_edge=True)
    layout.shapes.add("Metal1.pin", unit.x_out2 - half, n[1], unit.x_out2 + half, p[3])
    layout.shapes.label("Metal1.text", cell.output, (x0 + x1) // 2, plan.low)


M2_PITCH_LEVELS = 7


@dataclass
class Pair:
    """Two pass gates of one multiplexer level sharing their output: diffusions left, middle and right,
    gate columns a (open while the bit is 0) and b."""
    bit: int
    n_row: MosRow
    p_row: MosRow
    x_left: int
    x_mid: int
    x_right: int
    x_a: int
    x_b: int
    right: int


@dataclass
class Piece:
    """A Metal1 piece in a widened break: contacts on phase lines and a Via1 to the phase's Metal2 line."""
    bit: int
    true: bool
    x: int
    levels: tuple


@dataclass
class Wire:
    """A Metal2 line at one level joining Via1 landings; allowed holds the levels it may take."""
    net: str
    xs: list
    allowed: list
    y: int = None


def mux_levels(ctx, cell):
    """The three phase lines on poly between the multiplexer's rows."""
    r, t = ctx.rules, ctx.t
    n_edge, p_edge = device_edges(ctx)
    clear = max(r.poly_pad // 2 + r.poly_to_active, r.contact // 2 + r.poly_contact_to_active)
    step = r.poly_pad // 2 + r.gate_space + r.gate_length // 2
    first = round_up(n_edge + nm(cell, "mux_wn") + clear, r.grid)
    levels = (first, first + step, first + 2 * step)
    if levels[-1] + clear > p_edge - nm(cell, "mux_wp"):
        raise LayoutError(f"{cell.where}: fields mux_wn and mux_wp leave no room for the three phase lines "
                          f"between the multiplexer's rows")
    return levels


def place_pair(ctx, plan, cell, bit, x_left):
    r = ctx.rules
    pitch = r.gate_pitch
    rows = [MosRow(r, kind, x_left, edge, [Finger("a", nm(cell, f"mux_{side}")), Finger("b", nm(cell, f"mux_{side}"))],
                   ["left", "mid", "right"], [pitch])
            for kind, edge, side in (("nmos", plan.n_edge, "wn"), ("pmos", plan.p_edge, "wp"))]
    n_row = rows[0]
    end = r.contact // 2 + r.active_over_contact
    return Pair(bit, n_row, rows[1], n_row.x_diffusion[0], n_row.x_diffusion[1], n_row.x_diffusion[2],
                n_row.x_gate[0], n_row.x_gate[1], n_row.x_diffusion[2] + end)


def draw_pair(layout, plan, pair, levels):
    """Split gates: column a takes the false phase on its NMOS and the true one on its PMOS, column b the
    reverse. The true phase's line runs through the pair at the middle level, touched by a's PMOS half and
    b's NMOS half; the false phase leaves on the lowest level to the left from a and on the highest to the
    right from b."""
    r = layout.r
    low, mid, high = levels
    bar = r.gate_length // 2
    pair.n_row.draw_active(layout.shapes)
    pair.p_row.draw_active(layout.shapes)
    n_end, p_end = plan.n_edge - r.gate_endcap, plan.p_edge + r.gate_endcap
    layout.poly_column(pair.x_a, n_end, low + bar)
    layout.poly_column(pair.x_a, p_end, mid - bar)
    layout.poly_column(pair.x_b, n_end, mid + bar)
    layout.poly_column(pair.x_b, p_end, high - bar)
    for i in range(3):
        layout.strap(pair.n_row, pair.p_row, i)


def draw_piece(layout, piece, levels, y):
    """The piece's contacts on its phase lines and its Via1 landing at y."""
    r = layout.r
    half = r.m1_width // 2
    for level in piece.levels:
        layout.poly_contact(piece.x, levels[level], piece.x)
    ys = [levels[level] for level in piece.levels] + [y]
    cover = r.contact // 2 + r.m1_endcap_contact
    y0, y1 = min(ys) - cover, max(ys) + cover
    grow = max(0, round_up(-(-r.m1_area // r.m1_width), 2 * r.grid) - (y1 - y0))
    layout.metal(piece.x - half, y0 - grow // 2, piece.x + half, y1 + grow // 2)


ASSIGN_STEPS = 100000


def assign_levels(ctx, cell, wires, levels):
    """A level for every Metal2 line, from its allowed ones, such that lines overlapping in x differ; a search
    that tries the most constrained lines first and stops after ASSIGN_STEPS trials."""
    r = ctx.rules
    reach = r.via1 // 2 + r.m2_endcap_via1
    space = round(ctx.kit.rule("Mn.b") * 1000)
    spans = {id(wire): (min(wire.xs) - reach, max(wire.xs) + reach) for wire in wires}

    def clash(a, b):
        a0, a1 = spans[id(a)]
        b0, b1 = spans[id(b)]
        return a0 < b1 + space and b0 < a1 + space

    order = sorted(wires, key=lambda wire: (len(wire.allowed), min(wire.xs)))
    chosen = {}
    steps = 0

    def search(i):
        nonlocal steps
        if i == len(order):
            return True
        wire = order[i]
        for y in sorted(wire.allowed):
            steps += 1
            if steps > ASSIGN_STEPS:
                raise LayoutError(f"{cell.where}: no Metal2 levels found for the multiplexer's lines in "
                                  f"{ASSIGN_STEPS} trials")
            if any(chosen[id(other)] == y and clash(wire, other) for other in order[:i]):
                continue
            chosen[id(wire)] = y
            if search(i + 1):
                return True
            del chosen[id(wire)]
        return False

    if not search(0):
        raise LayoutError(f"{cell.where}: the multiplexer's Metal2 lines need more levels than the cell holds")
    for wire in wires:
        wire.y = chosen[id(wire)]


def clear_of(level, y, reach):
    return abs(level - y) >= reach


def draw_programmable(ctx, cell, nets):
    r = ctx.rules
    check_widths(ctx, cell)
    unit_plan = Plan(ctx, cell, ("stack_wn", "stack_wp", "unit_wn", "unit_wp"))
    select_plan = Plan(ctx, cell, ("select_wn", "select_wp"))
    buffer_plan = Plan(ctx, cell, ("buffer_wn", "buffer_wp", "output_wn", "output_wp"))
    if nets.bits != 2:
        raise LayoutError(f"{cell.where}: field inputs names {nets.bits} select pins, and the multiplexer is drawn "
                          f"for two")
    Plan(ctx, cell, ("mux_wn", "mux_wp"))
    levels = mux_levels(ctx, cell)
    end = r.contact // 2 + r.active_over_contact
    edge = round_up(end + edge_space(ctx), r.grid)
    strip_break = 2 * end + r.active_space
    landing = r.via1 // 2 + r.m1_over_via1
    piece_gap = max(landing + r.m1_space + landing, r.via1 + r.via1_space)
    piece_pitch = r.poly_pad + r.gate_space

    # units, pushed right until the data pin reaches a track
    for step in range(TRY_STEPS):
        units = []
        x = edge + step * r.grid
        for k in range(1, nets.units + 1):
            units.append(place_unit(ctx, unit_plan, unit_shape(cell, "unit"), x))
            x = units[-1].x_out2 + strip_break
        if data_pad(ctx, units[0]):
            break
    else:
        raise LayoutError(f"{cell.where}: no placement in {TRY_STEPS} steps lets {cell.inputs[0]} reach a Metal2 track")

    # the multiplexer and its select strips, each break with pieces widened to hold them

    def pieces_after(x_strap, specs):
        placed = []
        x = x_strap + piece_gap
        for bit, true, piece_levels in specs:
            placed.append(Piece(bit, true, x, piece_levels))
            x += piece_pitch
        return placed, x - piece_pitch + piece_gap

    def select_strip(x_first, bit):
        for step in range(TRY_STEPS):
            unit = place_unit(ctx, select_plan, inverter_pair_shape(cell, "select", "select"), x_first + step * r.grid)
            if data_pad(ctx, unit):
                return unit
        raise LayoutError(f"{cell.where}: no placement in {TRY_STEPS} steps lets {cell.inputs[1 + bit]} reach a "
                          f"Metal2 track")

    pieces = []
    placed, x = pieces_after(units[-1].x_out2, [(0, False, (0,))])
    pieces += placed
    pair_a = place_pair(ctx, unit_plan, cell, 0, x)
    placed, x = pieces_after(pair_a.x_right, [(0, False, (2, 0)), (0, True, (1,))])
    pieces += placed
    pair_b = place_pair(ctx, unit_plan, cell, 0, x)
    placed, x = pieces_after(pair_b.x_right, [(0, False, (2,))])
    pieces += placed
    select0 = select_strip(x, 0)
    select1 = select_strip(select0.x_out2 + strip_break, 1)
    placed, x = pieces_after(select1.x_out2, [(1, False, (0,)), (1, True, (1,))])
    pieces += placed
    pair_c = place_pair(ctx, unit_plan, cell, 1, x)
    placed, x = pieces_after(pair_c.x_right, [(1, False, (2,))])
    pieces += placed

    # the buffer takes the multiplexer's output on a pad left of its first strap, carried on poly under it
    strap_clear = r.m1_width // 2 + r.m1_space + landing
    x = x - piece_gap + piece_pitch + strap_clear
    for step in range(TRY_STEPS):
        buffer = place_unit(ctx, buffer_plan, inverter_pair_shape(cell, "buffer", "output"), x + step * r.grid)
        width = round_up(buffer.right + edge_space(ctx), ctx.template.site)
        if output_span(ctx, buffer, width):
            break
    else:
        raise LayoutError(f"{cell.where}: no placement in {TRY_STEPS} steps lets {cell.output} reach a Metal2 track")
    buffer_in = buffer.x_out1 - strap_clear

    # Metal2 levels: a landing on a strip's strap keeps M1.b from that strip's pads and pins, and a line over
    # a pin keeps Mn.b from the pin's own landing
    pitch = r.m2_width + round(ctx.kit.rule("Mn.b") * 1000)
    rail_top = ctx.t("rails", "width") // 2
    bottom = rail_top + r.m1_space + r.via1 // 2 + r.m1_endcap_via1
    m2_levels = [bottom + k * pitch for k in range(M2_PITCH_LEVELS)]
    stub = r.via1 // 2 + r.m1_endcap_via1
    pad_cover = r.contact // 2 + r.m1_endcap_contact
    pin_half = (r.via1 + 2 * r.m1_endcap_via1) // 2
    pin_clear = pin_half + round(ctx.kit.rule("Mn.b") * 1000) + r.m2_width // 2

    def below_gate_pad(strip):
        return [y for y in m2_levels if y + stub + r.m1_space <= strip.plan.high - pad_cover]

    def clear_of_pin(strip, ys):
        return [y for y in ys if clear_of(y, strip.plan.low, stub + r.m1_space + pin_half)]

    def clear_of_both(strip):
        return [y for y in clear_of_pin(strip, m2_levels)
                if clear_of(y, strip.plan.high, stub + r.m1_space + pad_cover)]

    sel_ok = {0: set(clear_of_both(select0)), 1: set(clear_of_both(select1))}
    over_select = {0: set(y for y in m2_levels if clear_of(y, select0.plan.low, pin_clear)),
                   1: set(y for y in m2_levels if clear_of(y, select1.plan.low, pin_clear))}
    every = set(m2_levels)
    wires = []
    # a tap's landing sits right of its strap by the difference of their half widths, so that it keeps M1.b
    # from the second gate's pad, and clear of the next unit's input pad
    shift = landing - r.m1_width // 2
    for k, unit in enumerate(units, start=1):
        target = {1: (pair_a, "x_left"), 2: (pair_a, "x_right"), 3: (pair_b, "x_left"), 4: (pair_b, "x_right")}[k]
        allowed = [y for y in m2_levels if clear_of(y, unit.plan.low, stub + r.m1_space + pad_cover)]
        wires.append(Wire(nets.tap(k), [unit.x_out2 + shift, getattr(*target)], allowed))
    over_both = every & over_select[0] & over_select[1]
    wires.append(Wire(nets.node(1, 0), [pair_a.x_mid, pair_c.x_left], sorted(over_both)))
    wires.append(Wire(nets.node(1, 1), [pair_b.x_mid, pair_c.x_right], sorted(over_both)))
    pad_clear = max(r.poly_pad // 2 + r.poly_to_active, r.contact // 2 + r.poly_contact_to_active)
    inside = [y for y in m2_levels if buffer.plan.n_edge + buffer.shape.stack_wn + pad_clear <= y
              and y <= buffer.plan.p_edge - buffer.shape.stack_wp - pad_clear
              and buffer.plan.n_edge + buffer.shape.second_wn + pad_clear <= y
              and y <= buffer.plan.p_edge - buffer.shape.second_wp - pad_clear]
    wires.append(Wire(nets.mux_out, [pair_c.x_mid, buffer_in], inside))
    for bit, strip in ((0, select0), (1, select1)):
        for true in (False, True):
            xs = [piece.x for piece in pieces if piece.bit == bit and piece.true == true]
            xs.append(strip.x_out2 if true else strip.x_out1)
            allowed = sel_ok[bit]
            wires.append(Wire(nets.phase(bit, true), xs, sorted(allowed & over_both)))
    assign_levels(ctx, cell, wires, m2_levels)

    layout = Layout(ctx)
    frame(ctx, layout.shapes, width)

    draw_units(layout, cell, units)

    # multiplexer
    for pair in (pair_a, pair_b, pair_c):
        draw_pair(layout, unit_plan, pair, levels)
    by_wire = {wire.net: wire for wire in wires}
    for piece in pieces:
        draw_piece(layout, piece, levels, by_wire[nets.phase(piece.bit, piece.true)].y)
    bar = r.gate_length // 2

    def line(x0, x1, level):
        layout.poly(min(x0, x1) - bar, levels[level] - bar, max(x0, x1) + bar, levels[level] + bar)

    for bit, group in ((0, (pair_a, pair_b)), (1, (pair_c,))):
        mine = [piece for piece in pieces if piece.bit == bit]
        true_x = [piece.x for piece in mine if piece.true]
        line(min(group[0].x_a, *true_x), max(group[-1].x_b, *true_x), 1)
        for pair in group:
            left = max(piece.x for piece in mine if not piece.true and piece.x < pair.x_a)
            right = min(piece.x for piece in mine if not piece.true and piece.x > pair.x_b)
            line(left, pair.x_a, 0)
            line(pair.x_b, right, 2)

    # select strips and the buffer
    for bit, strip in ((0, select0), (1, select1)):
        draw_unit(layout, cell, strip)
        data_pin(layout, cell, strip, cell.inputs[1 + bit])
    draw_unit(layout, cell, buffer)
    mux_wire = by_wire[nets.mux_out]
    layout.poly_contact(buffer_in, mux_wire.y, buffer_in)
    tall = round_up(-(-r.m1_area // (2 * landing)), 2 * r.grid)
    layout.metal(buffer_in - landing, mux_wire.y - tall // 2, buffer_in + landing, mux_wire.y + tall // 2)
    layout.poly(buffer_in, mux_wire.y - bar, buffer.stack[0] + bar, mux_wire.y + bar)
    output_pin(layout, cell, buffer, width)

    # Metal2 lines
    reach = r.via1 // 2 + r.m2_endcap_via1
    for wire in wires:
        xs = list(wire.xs)
        for x in xs:
            via1(r, layout.shapes, x, wire.y, metal1_endcap="y", metal2_endcap="x")
        layout.shapes.add("Metal2", min(xs) - reach, wire.y - r.m2_width // 2, max(xs) + reach, wire.y + r.m2_width // 2)
    return layout.shapes, width
