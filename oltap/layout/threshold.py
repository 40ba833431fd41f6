from ..cells import WIRED_NODE
from ..devices import Finger, MosRow, Shapes, poly_contact
from .common import LayoutError, device_edges, frame, round_up, tracks, via_window

TRY_STEPS = 96
WIDTH_FIELDS = ("wn", "wp", "sense_wn", "sense_wp")


def input_fingers(cell):
    """Gate order along the row: the sense gate on W first, then each input's unit inverters."""
    gates = []
    for pin, weight in zip(cell.inputs, cell.weights):
        gates += [pin] * (weight * cell.fingers)
    return gates


def finger_width(cell, key):
    """The drawn width of one finger of a width field, in nanometres, unrounded."""
    per_finger = cell.fingers if key in ("wn", "wp") else 1
    return cell.row[key] * 1000 / per_finger


def check_widths(ctx, cell):
    """Every width field against the kit's narrowest device, its narrowest contacted device and its grid."""
    r = ctx.rules
    for key in WIDTH_FIELDS:
        width = finger_width(cell, key)
        given = f"field {key} = {cell.row[key]:g} um"
        if key in ("wn", "wp") and cell.fingers > 1:
            given += f" over {cell.fingers} fingers gives {width / 1000:g} um a finger, which"
        if width < r.active_width:
            raise LayoutError(f"{cell.where}: {given} is under Act.a {r.active_width / 1000:g} um")
        if width < r.contacted_width:
            raise LayoutError(f"{cell.where}: {given} is under the contacted width Cnt.a + 2 Cnt.c "
                              f"{r.contacted_width / 1000:g} um")
        # 1e-6 nm absorbs the binary error of a decimal width in um
        steps = round(width / r.grid)
        if abs(width - steps * r.grid) > 1e-6:
            raise LayoutError(f"{cell.where}: {given} is off the {r.grid} nm grid")


def tallest(cell, keys):
    """The width field of the widest finger among keys, the first of them on a tie."""
    return max(keys, key=lambda key: finger_width(cell, key))


def plan_pads(ctx, row, count, width_limit):
    """Metal1 pads of the inputs in two staggered rows, each widened to reach a pin track.

    Gate 0 is the sense gate, whose contact and column cross both rows; gates 1 to count are
    the inputs, odd ones in the lower row and even ones in the upper row.
    Returns {gate: (row, x0, x1)} or None when some pad cannot reach a track."""
    r = ctx.rules
    half_cover = r.contact // 2 + r.m1_over_contact
    window = via_window(ctx)
    min_width = -(-r.m1_area // ctx.pad_height)
    min_width = -(-min_width // r.grid) * r.grid
    plan = {}
    for level in (0, 1):
        members = [i for i in range(1, count + 1) if i % 2 == 1 - level]
        left = row.x_gate[0] + half_cover + r.m1_space
        for position, i in enumerate(members):
            x = row.x_gate[i]
            cover = (x - half_cover, x + half_cover)
            if position + 1 < len(members):
                right = row.x_gate[members[position + 1]] - half_cover - r.m1_space
            else:
                right = width_limit
            best = None
            for track in tracks(ctx, left + window, right - window):
                x0 = min(cover[0], track - window)
                x1 = max(cover[1], track + window)
                if x1 - x0 < min_width:
                    grow = min_width - (x1 - x0)
                    x0, x1 = (x0 - grow, x1) if track < x else (x0, x1 + grow)
                if x0 < left or x1 > right:
                    continue
                score = abs(track - x)
                if best is None or score < best[0]:
                    best = (score, x0, x1)
            if best is None:
                return None
            plan[i] = (level, best[1], best[2])
            left = best[2] + r.m1_space
    return plan


def draw_threshold(ctx, cell):
    r = ctx.rules
    t = ctx.t
    height = ctx.template.height
    rail_half = t("rails", "width") // 2
    ctx.pad_height = r.via1 + 2 * r.m1_endcap_via1

    gates = input_fingers(cell)
    if len(set(gates)) != len(gates):
        raise LayoutError(f"{cell.where}: field weights or fingers asks for weighted or multi-finger inputs, "
                          f"which are not drawn yet")
    check_widths(ctx, cell)
    sense = cell.output
    n_unit = [Finger(g, round(finger_width(cell, "wn"))) for g in gates]
    p_unit = [Finger(g, round(finger_width(cell, "wp"))) for g in gates]
    n_fingers = [Finger(WIRED_NODE, round(finger_width(cell, "sense_wn")))] + n_unit
    p_fingers = [Finger(WIRED_NODE, round(finger_width(cell, "sense_wp")))] + p_unit
    n_nets = [sense, "VSS"] + [WIRED_NODE if i % 2 == 0 else "VSS" for i in range(len(gates))]
    p_nets = [sense, "VDD"] + [WIRED_NODE if i % 2 == 0 else "VDD" for i in range(len(gates))]
    n_field = tallest(cell, ["sense_wn", "wn"])
    p_field = tallest(cell, ["sense_wp", "wp"])

    # vertical plan
    n_edge, p_edge = device_edges(ctx)
    n_tallest = max(f.width for f in n_fingers)
    p_tallest = max(f.width for f in p_fingers)
    if n_edge + n_tallest > t("bands", "nmos_top"):
        raise LayoutError(f"{cell.where}: field {n_field} = {cell.row[n_field]:g} um leaves the NMOS band, "
                          f"which holds {(t('bands', 'nmos_top') - n_edge) / 1000:g} um")
    if p_edge - p_tallest < t("bands", "pmos_bottom"):
        raise LayoutError(f"{cell.where}: field {p_field} = {cell.row[p_field]:g} um leaves the PMOS band, "
                          f"which holds {(p_edge - t('bands', 'pmos_bottom')) / 1000:g} um")

    source_top = n_edge + r.active_over_contact + r.contact + r.m1_over_contact
    n_strap = (source_top + r.m1_space, source_top + r.m1_space + r.m1_width)
    low = (n_strap[1] + r.m1_space, n_strap[1] + r.m1_space + ctx.pad_height)
    high = (low[1] + r.m1_space, low[1] + r.m1_space + ctx.pad_height)
    p_strap = (high[1] + r.m1_space, high[1] + r.m1_space + r.m1_width)
    source_bottom = p_edge - r.active_over_contact - r.contact - r.m1_over_contact
    if source_bottom < p_strap[1] + r.m1_space:
        raise LayoutError(f"{cell.where}: the row template leaves the PMOS sources no room to clear the {WIRED_NODE} strap")
    rows_y = [(low[0] + low[1]) // 2, (high[0] + high[1]) // 2]
    half_pad = r.poly_pad // 2
    if rows_y[0] - half_pad - (n_edge + n_tallest) < r.poly_to_active or \
            rows_y[0] - r.contact // 2 - (n_edge + n_tallest) < r.poly_contact_to_active:
        raise LayoutError(f"{cell.where}: field {n_field} = {cell.row[n_field]:g} um brings the NMOS too near "
                          f"the lower poly contacts")
    if (p_edge - p_tallest) - (rows_y[1] + half_pad) < r.poly_to_active or \
            (p_edge - p_tallest) - (rows_y[1] + r.contact // 2) < r.poly_contact_to_active:
        raise LayoutError(f"{cell.where}: field {p_field} = {cell.row[p_field]:g} um brings the PMOS too near "
                          f"the upper poly contacts")
    y_bar_piece = p_strap[1] + r.m1_space

    # horizontal plan: the first diffusion is pushed right until every pin reaches a track
    active_end = r.contact // 2 + r.active_over_contact
    half_cover = r.contact // 2 + r.m1_over_contact
    source_half = r.contact // 2 + r.m1_endcap_contact
    edge_space = max(r.active_space // 2, r.m1_space // 2)
    bar_width = r.m1_width
    piece_width = 290
    start = max(active_end + (r.active_space + 1) // 2,
                r.m1_space // 2 + bar_width - (r.gate_pitch // 2 - half_cover - r.m1_space))
    start = round_up(start, r.grid)
    for step in range(TRY_STEPS):
        x_first = start + step * r.grid
        n_row = MosRow(r, "nmos", x_first, n_edge, n_fingers, n_nets)
        p_row = MosRow(r, "pmos", x_first, p_edge, p_fingers, p_nets)
        x_sense = n_row.x_gate[0]
        bar_right = x_sense - half_cover - r.m1_space
        bar_left = bar_right - bar_width
        if bar_left < r.m1_space // 2:
            continue
        last = n_row.x_diffusion[-1]
        width = round_up(last + max(active_end + edge_space, half_cover + edge_space), ctx.template.site)
        piece_right = n_row.x_diffusion[1] - source_half - r.m1_space
        y_piece = (piece_right - piece_width, piece_right)
        if not any(y_piece[0] + via_window(ctx) <= tr <= y_piece[1] - via_window(ctx) for tr in tracks(ctx, 0, width)):
            continue
        plan = plan_pads(ctx, n_row, len(gates), width - r.m1_space // 2)
        if plan is not None:
            break
    else:
        raise LayoutError(f"{cell.where}: field inputs has {len(gates)} pins, and no placement in {TRY_STEPS} "
                          f"steps lets every pin reach a Metal2 track")

    shapes = Shapes()
    frame(ctx, shapes, width)

    # devices
    n_row.draw_active(shapes)
    p_row.draw_active(shapes)
    p_bottom = p_edge - p_tallest
    for x, nf, pf in zip(n_row.x_gate, n_fingers, p_fingers):
        shapes.add("GatPoly", x - r.gate_length // 2, n_edge - r.gate_endcap, x + r.gate_length // 2, p_edge + r.gate_endcap)

    # sources to the rails
    for i, net in enumerate(n_nets):
        if net == "VSS":
            x0, y0, x1, y1 = n_row.contacts(shapes, i, toward_edge=True, limit=1, endcap="x")
            shapes.add("Metal1", x0, -rail_half, x1, y1)
    for i, net in enumerate(p_nets):
        if net == "VDD":
            x0, y0, x1, y1 = p_row.contacts(shapes, i, toward_edge=True, limit=1, endcap="x")
            shapes.add("Metal1", x0, y0, x1, height + rail_half)

    # W: drains to the two straps, the straps joined through the sense gate's column
    w_columns = [i for i, net in enumerate(n_nets) if net == WIRED_NODE]
    x_sense = n_row.x_gate[0]
    for i in w_columns:
        x0, y0, x1, y1 = n_row.contacts(shapes, i, toward_edge=True)
        shapes.add("Metal1", x0, y0, x1, n_strap[1])
        x0, y0, x1, y1 = p_row.contacts(shapes, i, toward_edge=False)
        shapes.add("Metal1", x0, p_strap[0], x1, y1)
    x_last = n_row.x_diffusion[w_columns[-1]]
    shapes.add("Metal1", x_sense - half_cover, n_strap[0], x_last + half_cover, n_strap[1])
    shapes.add("Metal1", x_sense - half_cover, p_strap[0], x_last + half_cover, p_strap[1])
    shapes.add("Metal1", x_sense - half_cover, n_strap[0], x_sense + half_cover, p_strap[1])
    poly, cover = poly_contact(r, shapes, x_sense, rows_y[1])

    # the output: drain contacts joined by a bar left of the sense gate, widened over the PMOS to reach a track
    out = cell.output
    x0, ny0, x1, ny1 = n_row.contacts(shapes, 0, toward_edge=True, limit=1, endcap="x")
    shapes.add("Metal1", x0, ny0, x1, ny1)
    x0, py0, x1, py1 = p_row.contacts(shapes, 0, toward_edge=False,
                                      reach=p_strap[1] + r.m1_space + r.m1_endcap_contact)
    shapes.add("Metal1", x0, py0, x1, py1)
    pieces = [(bar_left, ny0, bar_right, py1), (x0, ny0, x1, ny1), (x0, py0, x1, py1),
              (y_piece[0], max(py0, y_bar_piece), y_piece[1], py1)]
    for piece in pieces:
        shapes.add("Metal1", *piece)
        shapes.add("Metal1.pin", *piece)
    shapes.label("Metal1.text", out, (y_piece[0] + y_piece[1]) // 2, (max(py0, y_bar_piece) + py1) // 2)

    # inputs
    labelled = set()
    for i, gate in enumerate(gates, start=1):
        level, x0, x1 = plan[i]
        y = rows_y[level]
        poly_contact(r, shapes, n_row.x_gate[i], y)
        y0, y1 = y - ctx.pad_height // 2, y + ctx.pad_height // 2
        shapes.add("Metal1", x0, y0, x1, y1)
        shapes.add("Metal1.pin", x0, y0, x1, y1)
        if gate not in labelled:
            shapes.label("Metal1.text", gate, (x0 + x1) // 2, y)
            labelled.add(gate)
    return shapes, width
