from dataclasses import dataclass

from ..devices import Finger, MosRow
from .common import Drawing, LayoutError, check_widths, device_edges, frame, round_up, tracks

TRY_STEPS = 96


@dataclass(frozen=True)
class Gate:
    """One poly column: the stage whose widths it takes and the gate nets of its NMOS and PMOS halves."""
    stage: str
    n_gate: str
    p_gate: str


# every poly contact pad: its column, its level and where it sits in the room its neighbours leave
PADS = ((0, "b", "strap"), (0, "d", "strap"), (1, "pins", "right"), (2, "pins", "left"), (3, "b", "left"), (3, "c", "left"), (4, "b", "right"),
        (4, "c", "right"), (5, "a", "left"), (6, "d", "left"), (7, "b", "left"), (7, "c", "left"), (8, "b", "right"),
        (9, "d", "left"), (10, "b", "centre"), (11, "c", "left"))
GAP_STEPS = 24


def groups(cell):
    """Three diffusion strips: the clock inverters, the data path from D to SB, and the output inverter.

    The phase inverter comes first, so that CKP leaves on a strap at the cell's edge and CKN, between
    the clock inverters and the data path, needs no Metal2 to join its NMOS and PMOS drains.

    Each is (gates, NMOS diffusion nets, PMOS diffusion nets). The clock gates of each clocked inverter
    sit next to its output and its data gate at the rail."""
    data, clock = cell.inputs
    out = cell.output
    return [
        ([Gate("phase", "CKN", "CKN"), Gate("clock", clock, clock)],
         ["CKP", "VSS", "CKN"], ["CKP", "VDD", "CKN"]),
        ([Gate("input", data, data), Gate("master_pass", "CKN", "CKP"), Gate("master_feedback", "CKP", "CKN"),
          Gate("master_feedback", "MB", "MB"), Gate("master", "M", "M"), Gate("slave_pass", "CKP", "CKN"),
          Gate("slave_feedback", "CKN", "CKP"), Gate("slave_feedback", "SB", "SB"), Gate("slave", "S", "S")],
         ["VSS", "DN", "M", "MFN", "VSS", "MB", "S", "SFN", "VSS", "SB"],
         ["VDD", "DN", "M", "MFP", "VDD", "MB", "S", "SFP", "VDD", "SB"]),
        ([Gate("output", "SB", "SB")], ["VSS", out], ["VDD", out]),
    ]


class Plan:
    """The vertical plan: device edges, contact rows and the four wiring levels between the devices.

    A and D carry data nets near the NMOS and PMOS, B and C the clock phases. Between B and C a
    poly jog joins the halves of two split gates where the phases change sides."""

    def __init__(self, ctx):
        r, t = ctx.rules, ctx.t
        height = ctx.template.height
        rail_half = t("rails", "width") // 2
        self.rail_half = rail_half
        self.n_edge, self.p_edge = device_edges(ctx)
        self.n_contact = (self.n_edge + r.active_over_contact, self.n_edge + r.active_over_contact + r.contact)
        self.p_contact = (self.p_edge - r.active_over_contact - r.contact, self.p_edge - r.active_over_contact)
        line = r.m1_width
        self.a = self.n_contact[1] + r.m1_endcap_contact + r.m1_space + line // 2
        self.b = self.a + line + r.m1_space
        self.jog = (self.b + r.poly_pad // 2 + r.gate_space, self.b + r.poly_pad // 2 + r.gate_space + r.gate_length)
        self.c = self.jog[1] + r.gate_space + r.poly_pad // 2
        self.d = self.c + line + r.m1_space
        # CLK and D take their pins between B and C, where only the poly jogs run, on a line that holds
        # the Metal1 of the technology LEF's Via1_XX
        self.landing = r.via1 + 2 * r.m1_over_via1
        self.pins = round_up((self.b + self.c) // 2 - r.grid // 2, r.grid)
        if (self.pins - self.landing // 2) - (self.b + line // 2) < r.m1_space:
            raise LayoutError("the row template leaves no room for the pins between the clock levels")
        if self.d + line // 2 + r.m1_space > self.p_contact[0] - r.m1_endcap_contact:
            raise LayoutError("the row template leaves no room for four wiring levels between the devices")

        # a Via1 stacked on each end contact of an N-to-P jumper, its Metal1 pad grown toward the rail
        # to the least Metal1 area
        self.pad_width = r.via1 + 2 * 40
        pad_height = -(-r.m1_area // self.pad_width)
        pad_height = round_up(max(pad_height, r.via1 + r.m1_endcap_via1 * 2 + 40), r.grid)
        self.n_pad = (self.n_contact[1] + r.m1_endcap_contact - pad_height, self.n_contact[1] + r.m1_endcap_contact)
        self.p_pad = (self.p_contact[0] - r.m1_endcap_contact, self.p_contact[0] - r.m1_endcap_contact + pad_height)
        self.n_via = self.n_pad[1] - r.m1_endcap_via1 - r.via1 // 2
        self.p_via = self.p_pad[0] + r.m1_endcap_via1 + r.via1 // 2
        if self.n_pad[0] < rail_half + r.m1_space or self.p_pad[1] > height - rail_half - r.m1_space:
            raise LayoutError("the row template leaves no room for the jumpers' Via1 pads beside the rails")

    def widest(self, ctx, levels):
        """The widest NMOS and PMOS of a column whose poly carries contact pads at these levels, inside the
        template's device bands."""
        r, t = ctx.rules, ctx.t
        clear = max(r.poly_pad // 2 + r.poly_to_active, r.contact // 2 + r.poly_contact_to_active)
        low, high = min(levels), max(levels)
        return (min(low - clear, t("bands", "nmos_top")) - self.n_edge,
                self.p_edge - max(high + clear, t("bands", "pmos_bottom")))


class Layout(Drawing):
    """Shapes of one flip-flop, with the helpers its wiring uses."""

    def hline(self, x0, x1, y, pin=False):
        half = self.r.m1_width // 2
        self.metal(min(x0, x1), y - half, max(x0, x1), y + half, pin)

    def poly_pad(self, x, y):
        r = self.r
        half = r.contact // 2
        self.shapes.add("Cont", x - half, y - half, x + half, y + half)
        pad = r.poly_pad // 2
        self.shapes.add("GatPoly", x - pad, y - pad, x + pad, y + pad)


def draw_flipflop(ctx, cell):
    r = ctx.rules
    check_widths(ctx, cell)
    plan = Plan(ctx)
    half_cover = r.contact // 2 + r.m1_endcap_contact

    # the first swap needs room for CKP's step from C to B between the two columns' pads; both pads
    # sit left of their gates by the same amount, so the pads are as far apart as the gates
    contacted = r.gate_pitch
    tight = r.gate_length + r.gate_space
    first_swap = 2 * half_cover + 2 * r.m1_space + r.m1_width
    first_swap = round_up(max(first_swap, contacted), 2 * r.grid)
    gaps = [[contacted], [contacted, first_swap, tight, contacted, contacted, contacted, tight, contacted], []]

    check_bands(ctx, plan, cell)
    end = r.contact // 2 + r.active_over_contact
    edge = max(end + (r.active_space + 1) // 2, r.m1_width // 2 + (r.m1_space + 1) // 2)

    # a neighbour whose Activ steps out Act.c past its gate toward a pad moves away from it
    for _ in range(GAP_STEPS):
        rows = place_rows(ctx, plan, cell, gaps, round_up(edge, r.grid))
        found = clearance(ctx, plan, cell, rows)
        if found is None:
            break
        column, short = found
        group, at = locate(cell, column)
        gaps[group][at] += round_up(short, 2 * r.grid)
    else:
        raise LayoutError(f"{cell.where}: the pads and the devices still clash after {GAP_STEPS} widened gaps")

    for step in range(TRY_STEPS):
        rows = place_rows(ctx, plan, cell, gaps, round_up(edge, r.grid) + step * r.grid)
        width = round_up(rows[-1][0].x_diffusion[-1] + edge, ctx.template.site)
        pins = reach_pins(ctx, plan, rows)
        if pins:
            break
    else:
        raise LayoutError(f"{cell.where}: no placement in {TRY_STEPS} steps lets every pin reach a Metal2 track")

    layout = Layout(ctx)
    frame(ctx, layout.shapes, width)
    draw_devices(layout, plan, rows)
    wire(layout, plan, rows, cell, pins)
    return layout.shapes, width


def check_bands(ctx, plan, cell):
    widest_n, widest_p = plan.widest(ctx, [plan.pins])
    for key, value in cell.row.items():
        widest = widest_n if key.endswith("_wn") else widest_p if key.endswith("_wp") else None
        if widest is not None and value * 1000 > widest + 1e-6:
            raise LayoutError(f"{cell.where}: field {key} = {value:g} um is wider than the template's device band "
                              f"of {widest / 1000:g} um")


def place_rows(ctx, plan, cell, gaps, x_first):
    r = ctx.rules
    end = r.contact // 2 + r.active_over_contact
    rows = []
    x = x_first
    for (gates, n_nets, p_nets), gap in zip(groups(cell), gaps):
        n_fingers = [Finger(g.n_gate, round(cell.row[f"{g.stage}_wn"] * 1000)) for g in gates]
        p_fingers = [Finger(g.p_gate, round(cell.row[f"{g.stage}_wp"] * 1000)) for g in gates]
        n_row = MosRow(r, "nmos", x, plan.n_edge, n_fingers, n_nets, gap)
        p_row = MosRow(r, "pmos", x, plan.p_edge, p_fingers, p_nets, gap)
        rows.append((n_row, p_row))
        x = n_row.x_diffusion[-1] + 2 * end + r.active_space
    return rows


def locate(cell, column):
    """(strip, gap) of the gap between a column and the next, within its strip."""
    at = column
    for group, (gates, _, _) in enumerate(groups(cell)):
        if at < len(gates) - 1:
            return group, at
        at -= len(gates)
    raise LayoutError(f"{cell.where}: a pad and a device of two strips clash, which no gap in a strip can mend")


def pad_centres(ctx, plan, rows):
    """{(column, level): (x, y)} of every poly contact pad."""
    c, d = columns(rows)
    positions = pad_positions(ctx, c)
    centres = {}
    for column, level, prefer in PADS:
        centres[(column, level)] = (pad_x(positions, c, column, prefer, ctx, d[0][0]), getattr(plan, level))
    return centres


def clearance(ctx, plan, cell, rows):
    """None when every pad keeps Gat.b from every other gate and Gat.d from every Activ, else (column, nm) of
    the gap to widen and by how much.

    A pad over its own column's device is a width that the wiring leaves no room for, so it raises naming the field."""
    r = ctx.rules
    half = r.poly_pad // 2
    actives = []
    column = 0
    for (gates, _, _), (n_row, p_row) in zip(groups(cell), rows):
        for kind, row, name in (("wn", n_row, "NMOS"), ("wp", p_row, "PMOS")):
            for i, rect in enumerate(row.active_rects()):
                actives.append((column + i, f"{gates[i].stage}_{kind}", name, rect))
        column += len(gates)
    gates, _ = columns(rows)
    for (pad_column, level), (x, y) in pad_centres(ctx, plan, rows).items():
        pad = (x - half, y - half, x + half, y + half)
        if pad[0] >= gates[pad_column] or pad[2] <= gates[pad_column]:
            raise LayoutError(f"{cell.where}: the pad on level {level.upper()} of column {pad_column} no longer "
                              f"reaches its gate")
        for other, gate in enumerate(gates):
            apart = max(gate - r.gate_length // 2 - pad[2], pad[0] - gate - r.gate_length // 2)
            if other != pad_column and apart < r.gate_space:
                return min(pad_column, other), r.gate_space - apart
        for device_column, field, kind, (x0, y0, x1, y1) in actives:
            apart_x = max(x0 - pad[2], pad[0] - x1)
            apart_y = max(y0 - pad[3], pad[1] - y1)
            if max(apart_x, apart_y) >= r.poly_to_active:
                continue
            if device_column == pad_column:
                widest = (y - half - r.poly_to_active - plan.n_edge) if kind == "NMOS" else (plan.p_edge - (y + half + r.poly_to_active))
                raise LayoutError(f"{cell.where}: field {field} = {cell.row[field]:g} um is wider than the "
                                  f"{widest / 1000:g} um that the pad on level {level.upper()} over its {kind} leaves")
            return min(pad_column, device_column), r.poly_to_active - apart_x
    return None


def columns(rows):
    """x of every gate (c[0] to c[11]) and of every diffusion, strip by strip."""
    gates = [x for n_row, _ in rows for x in n_row.x_gate]
    diffusions = [n_row.x_diffusion for n_row, _ in rows]
    return gates, diffusions


def pad_positions(ctx, gates):
    """The range of each column's pad centre: the pad covers its gate and keeps Gat.b from the next ones."""
    r = ctx.rules
    pad_half = r.poly_pad // 2
    poly_half = r.gate_length // 2
    cover = pad_half - poly_half
    clear = poly_half + r.gate_space + pad_half
    found = {}
    for i, x in enumerate(gates):
        low, high = x - cover, x + cover
        if i > 0:
            low = max(low, gates[i - 1] + clear)
        if i + 1 < len(gates):
            high = min(high, gates[i + 1] - clear)
        found[i] = (low, high)
    return found


def pad_x(positions, gates, i, prefer, ctx=None, strap=None):
    """The pad's centre: at either end of its range, or central; "strap" moves it right of the strap
    at strap by Metal1 space and the contact's end cap, overlapping its gate only in part if it must."""
    low, high = positions[i]
    if prefer == "strap":
        r = ctx.rules
        clear = strap + r.m1_width // 2 + r.m1_space + r.contact // 2 + r.m1_endcap_contact
        return max(high, clear)
    return {"left": low, "right": high, "centre": min(max(gates[i], low), high)}[prefer]


def pin_spans(ctx, plan, rows):
    """Each signal pin's own Metal1 around its contact, and how far it may reach along its level:
    CLK and D between B and C, Q's flag on B. CLK ends at the CKN drains and D before the first swap."""
    r = ctx.rules
    c, d = columns(rows)
    positions = pad_positions(ctx, c)
    half_cover = r.contact // 2 + r.m1_endcap_contact
    line = r.m1_width // 2
    clock_pad = pad_x(positions, c, 1, "right")
    phase_pad = pad_x(positions, c, 0, "strap", ctx, d[0][0])
    data_pad = positions[2][0]
    first_jog = positions[3][0] + half_cover + r.m1_space + line
    q_strap = d[2][-1]
    # D's left end is set by where CLK lands, so this bound only keeps D off the clock strip's pads
    return {
        "CLK": ((clock_pad - half_cover, clock_pad + half_cover),
                (phase_pad + r.contact // 2 + r.m1_space, data_pad - half_cover - r.m1_space)),
        "D": ((data_pad - half_cover, data_pad + half_cover), (phase_pad + r.contact // 2 + r.m1_space,
                                                               first_jog - line - r.m1_space)),
        "Q": ((q_strap - line, q_strap + line),
              (pad_x(positions, c, 10, "centre") + half_cover + r.m1_space, q_strap + line)),
    }


def jumper_columns(rows):
    """x of the diffusions whose NMOS and PMOS the Metal2 jumpers join: DN, M, MB, S and SB."""
    _, d = columns(rows)
    return [d[1][1], d[1][2], d[1][5], d[1][6], d[1][9]]


def reach_track(ctx, plan, own, limits, jumpers=()):
    """The least extent along a pin's level that holds own and a Via1_XX on the Metal2 track nearest
    to it, inside limits, and that meets the least Metal1 area at the landing height; None if none fits.

    A track whose Metal2 wire would come within Mn.b of a jumper is no track for the pin."""
    r = ctx.rules
    half = r.via1 // 2 + r.m1_endcap_via1
    wire = max(r.m2_width // 2, r.via1 // 2 + r.m2_over_via1)
    clear = wire + ctx.rules.kit.nm("Mn.b") + wire
    least = round_up(-(-r.m1_area // plan.landing), r.grid)
    found = []
    for track in tracks(ctx, limits[0] + half, limits[1] - half):
        if any(abs(track - x) < clear for x in jumpers):
            continue
        x0, x1 = min(own[0], track - half), max(own[1], track + half)
        if x1 - x0 < least:
            grow = least - (x1 - x0)
            x0, x1 = (x0, x1 + grow) if x1 + grow <= limits[1] else (x0 - grow, x1)
            if x0 < limits[0]:
                continue
        found.append((x1 - x0, x0, x1, track))
    if not found:
        return None
    return min(found)[1:]


def reach_pins(ctx, plan, rows):
    """Each pin's extent and track; CLK first, so that D starts Metal1 space beyond it."""
    pins = {}
    for name, (own, limits) in pin_spans(ctx, plan, rows).items():
        if name == "D":
            limits = (max(limits[0], pins["CLK"][1] + ctx.rules.m1_space), limits[1])
        found = reach_track(ctx, plan, own, limits, jumper_columns(rows))
        if found is None:
            return None
        pins[name] = found
    return pins


def draw_devices(layout, plan, rows):
    for n_row, p_row in rows:
        n_row.draw_active(layout.shapes)
        p_row.draw_active(layout.shapes)


def wire(layout, plan, rows, cell, pins):
    r = layout.r
    ctx = layout.ctx
    s = layout.shapes
    height = ctx.template.height
    c, d = columns(rows)
    half_cover = r.contact // 2 + r.m1_endcap_contact
    line = r.m1_width // 2
    n_low, p_high = plan.n_edge - r.gate_endcap, plan.p_edge + r.gate_endcap

    # poly: whole columns, and the split columns of each swap joined by a jog from the left NMOS to the right PMOS
    for i in (0, 1, 2, 5, 6, 9, 10, 11):
        layout.poly_column(c[i], n_low, p_high)
    for left, right in ((3, 4), (7, 8)):
        layout.poly_column(c[left], n_low, plan.jog[1])
        layout.poly_column(c[right], plan.jog[0], p_high)
        s.add("GatPoly", c[left] - r.gate_length // 2, plan.jog[0], c[right] + r.gate_length // 2, plan.jog[1])
        layout.poly_column(c[left], plan.c, p_high)
        layout.poly_column(c[right], n_low, plan.b)

    pads = pad_centres(ctx, plan, rows)
    for x, y in pads.values():
        layout.poly_pad(x, y)

    def pad(column, level):
        return pads[(column, level)][0]

    # rails
    for n_row, p_row in rows:
        for i, net in enumerate(n_row.diffusions):
            if net == "VSS":
                x0, y0, x1, y1 = n_row.contacts(s, i, toward_edge=True, limit=1, endcap="x")
                layout.metal(x0, -plan.rail_half, x1, y1)
        for i, net in enumerate(p_row.diffusions):
            if net == "VDD":
                x0, y0, x1, y1 = p_row.contacts(s, i, toward_edge=True, limit=1, endcap="x")
                layout.metal(x0, y0, x1, height + plan.rail_half)

    # N-to-P jumpers on Metal2, each end a Via1 on a diffusion contact
    def jumper(row_index, i):
        n_row, p_row = rows[row_index]
        x = n_row.x_diffusion[i]
        n_row.contacts(s, i, toward_edge=True, limit=1, endcap="y")
        p_row.contacts(s, i, toward_edge=True, limit=1, endcap="y")
        half = plan.pad_width // 2
        layout.metal(x - half, plan.n_pad[0], x + half, plan.n_pad[1])
        layout.metal(x - half, plan.p_pad[0], x + half, plan.p_pad[1])
        half_via = r.via1 // 2
        for y in (plan.n_via, plan.p_via):
            s.add("Via1", x - half_via, y - half_via, x + half_via, y + half_via)
        m2 = max(r.via1 // 2 + r.m2_over_via1, r.m2_width // 2)
        s.add("Metal2", x - m2, plan.n_via - half_via - r.m2_endcap_via1, x + m2, plan.p_via + half_via + r.m2_endcap_via1)
        return x

    e0, e2 = d[0][0], d[0][2]
    f = d[1]
    g1 = d[2][1]

    # the clock inverters: CKP on a strap at the left edge; CKN's NMOS drain reaches B and its PMOS drain D,
    # and the phase inverter's gate, with a pad on each, joins the two
    n_row, p_row = rows[0]
    n_row.contacts(s, 0, toward_edge=True, limit=1, endcap="y")
    p_row.contacts(s, 0, toward_edge=True, limit=1, endcap="y")
    layout.vline(e0, plan.n_contact[0] - r.m1_endcap_contact, plan.p_contact[1] + r.m1_endcap_contact)
    n_row.contacts(s, 2, toward_edge=True, limit=1, endcap="y")
    p_row.contacts(s, 2, toward_edge=True, limit=1, endcap="y")
    layout.vline(e2, plan.n_contact[0] - r.m1_endcap_contact, plan.b + line)
    layout.vline(e2, plan.d - line, plan.p_contact[1] + r.m1_endcap_contact)

    layout.hline(pad(0, "d") - half_cover, e2 + line, plan.d)

    # CLK and D pins
    for name, pin in ((cell.inputs[1], "CLK"), (cell.inputs[0], "D")):
        x0, x1, track = pins[pin]
        layout.metal(x0, plan.pins - plan.landing // 2, x1, plan.pins + plan.landing // 2, pin=True)
        s.label("Metal1.text", name, track, plan.pins)

    # B-left carries CKN from the phase inverter's gate past the CKN drains to the master pass gate, and
    # C-left CKP from the strap
    p4 = pad(3, "b")
    layout.hline(pad(0, "b") - half_cover, p4 + half_cover, plan.b)

    # first swap: CKP comes down from C to B between the columns, CKN goes up through the poly jog
    p5 = pad(4, "b")
    x_jog = p4 + half_cover + r.m1_space + line
    layout.hline(e0, x_jog + line, plan.c)
    layout.vline(x_jog, plan.b - line, plan.c + line)
    p8 = pad(7, "b")
    layout.hline(x_jog - line, p8 + half_cover, plan.b)

    # second swap: CKN comes down from C to B, CKP goes up through the poly jog
    p9 = pad(8, "b")
    x_jog2 = p8 + half_cover + r.m1_space + line
    layout.hline(p5 - half_cover, x_jog2 + line, plan.c)
    layout.vline(x_jog2, plan.b - line, plan.c + line)
    layout.hline(x_jog2 - line, p9 + half_cover, plan.b)

    # DN, M, MB, S and SB join their NMOS and PMOS diffusions on Metal2
    jumper(1, 1)
    x_m = jumper(1, 2)
    x_mb = jumper(1, 5)
    x_s = jumper(1, 6)
    x_sb = jumper(1, 9)

    # M to the master inverter's gate on D
    p7 = pad(6, "d")
    layout.vline(x_m, plan.d - line, plan.p_pad[0])
    layout.hline(x_m - line, p7 + half_cover, plan.d)

    # MB to the master feedback's data gate on A
    p6 = pad(5, "a")
    layout.vline(x_mb, plan.n_pad[1], plan.a + line)
    layout.hline(p6 - half_cover, x_mb + line, plan.a)

    # S to the slave inverter's gate, along A and up to B past the slave feedback
    p11 = pad(10, "b")
    x_turn = f[8]
    layout.vline(x_s, plan.n_pad[1], plan.a + line)
    layout.hline(x_s - line, x_turn + line, plan.a)
    layout.vline(x_turn, plan.a - line, plan.b + line)
    layout.hline(x_turn - line, p11 + half_cover, plan.b)

    # SB to the slave feedback's data gate on D and down to the output inverter's gate on C
    p10 = pad(9, "d")
    p12 = pad(11, "c")
    layout.vline(x_sb, plan.d - line, plan.p_pad[0])
    layout.hline(p10 - half_cover, p12 + line, plan.d)
    layout.vline(p12, plan.c - half_cover, plan.d + line)

    # Q: a strap over both output diffusions and a flag on B toward a track
    n_row, p_row = rows[2]
    n_row.contacts(s, 1, toward_edge=True, endcap="y")
    p_row.contacts(s, 1, toward_edge=True, endcap="y")
    y0 = plan.n_contact[0] - r.m1_endcap_contact
    y1 = plan.p_contact[1] + r.m1_endcap_contact
    x0, x1, track = pins["Q"]
    layout.vline(g1, y0, y1, pin=True)
    layout.metal(x0, plan.b - plan.landing // 2, x1, plan.b + plan.landing // 2, pin=True)
    s.label("Metal1.text", cell.output, track, plan.b)
