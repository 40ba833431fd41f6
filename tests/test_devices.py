import math

import pytest

from oltap.cells import read_cells
from oltap.devices import DeviceError, Finger, MosRow, Rules, Shapes, poly_contact, tie
from oltap.layout import Context, draw
from helpers import ShiftedKit


@pytest.fixture(scope="module")
def rules():
    return Rules()


def drawn_row(rules, kind="nmos", widths=(400, 400, 400)):
    fingers = [Finger(f"G{i}", w) for i, w in enumerate(widths)]
    edge = 500 if kind == "nmos" else 3300
    row = MosRow(rules, kind, 1000, edge, fingers, ["S"] * (len(fingers) + 1))
    shapes = Shapes()
    row.draw_active(shapes)
    far = edge + 1500 if kind == "nmos" else edge - 1500
    row.draw_gates(shapes, far)
    for i in range(len(fingers) + 1):
        row.contacts(shapes, i, toward_edge=True)
    return row, shapes


def outline(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def gate_to_contact(shapes):
    """The least x distance between a gate and a contact beside it."""
    gaps = []
    for g in shapes.rects["GatPoly"]:
        for c in shapes.rects["Cont"]:
            if c[1] < g[3] and g[1] < c[3]:
                gaps.append(max(c[0] - g[2], g[0] - c[2]))
    return min(gaps)


def enclosure(outer, inner):
    return min(inner[0] - outer[0], inner[1] - outer[1], outer[2] - inner[2], outer[3] - inner[3])


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gate_to_contact_is_cnt_f(rules, kind):
    row, shapes = drawn_row(rules, kind)
    assert len(shapes.rects["Cont"]) >= 4
    assert gate_to_contact(shapes) == rules.kit.nm("Cnt.f")


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def contacts_to_gates(shapes):
    """The Euclidean space from every Cont on Activ to every GatPoly shape, as ((contact, poly), nm)."""
    on_active = [c for c in shapes.rects["Cont"] if any(overlaps(c, a) for a in shapes.rects["Activ"])]
    spaces = []
    for c in on_active:
        for g in shapes.rects["GatPoly"]:
            dx = max(0, c[0] - g[2], g[0] - c[2])
            dy = max(0, c[1] - g[3], g[1] - c[3])
            spaces.append(((c, g), math.hypot(dx, dy)))
    return on_active, spaces


@pytest.fixture(scope="module")
def gate_cell():
    return read_cells()["olt_tg3of5_1"]


def test_drawn_gate_keeps_cnt_f(gate_cell):
    ctx = Context()
    least = ctx.kit.nm("Cnt.f")
    shapes, width = draw(gate_cell, ctx)
    on_active, spaces = contacts_to_gates(shapes)
    assert len(on_active) >= 2 * (len(gate_cell.inputs) + 2)
    assert [pair for pair, space in spaces if space < least] == []
    assert min(space for pair, space in spaces) == least


def test_drawn_gate_one_step_near_breaks_cnt_f(gate_cell):
    ctx = Context()
    least = ctx.kit.nm("Cnt.f")
    ctx.rules = Rules(ShiftedKit(ctx.kit, {"Cnt.f": -ctx.rules.grid}))
    assert ctx.rules.contact_to_gate == least - 5
    shapes, width = draw(gate_cell, ctx)
    on_active, spaces = contacts_to_gates(shapes)
    near = [pair for pair, space in spaces if space < least]
    assert near
    assert min(space for pair, space in spaces) == least - 5


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gate_end_cap_is_gat_c(rules, kind):
    row, shapes = drawn_row(rules, kind)
    active = outline(shapes.rects["Activ"])
    caps = [active[1] - g[1] if kind == "nmos" else g[3] - active[3] for g in shapes.rects["GatPoly"]]
    assert caps == [rules.kit.nm("Gat.c")] * 3


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_active_encloses_contacts_by_cnt_c(rules, kind):
    row, shapes = drawn_row(rules, kind)
    assert len(shapes.rects["Activ"]) == 3
    active = outline(shapes.rects["Activ"])
    assert min(enclosure(active, c) for c in shapes.rects["Cont"]) == rules.kit.nm("Cnt.c")


def test_poly_pad_encloses_contact_by_cnt_d(rules):
    shapes = Shapes()
    pad, cover = poly_contact(rules, shapes, 1000, 1000)
    (contact,) = shapes.rects["Cont"]
    assert contact[2] - contact[0] == rules.kit.nm("Cnt.a")
    assert [contact[0] - pad[0], contact[1] - pad[1], pad[2] - contact[2], pad[3] - contact[3]] == [rules.kit.nm("Cnt.d")] * 4


def test_width_under_act_a_refused(rules):
    width = rules.kit.nm("Act.a") - 5
    with pytest.raises(DeviceError, match=r"Act\.a"):
        MosRow(rules, "nmos", 1000, 500, [Finger("A", width)], ["S", "D"])


def test_width_under_contact_refused(rules):
    least = rules.kit.nm("Cnt.a") + 2 * rules.kit.nm("Cnt.c")
    with pytest.raises(DeviceError, match=r"Cnt\.c"):
        MosRow(rules, "pmos", 1000, 3300, [Finger("A", least - 5)], ["S", "D"])
    row = MosRow(rules, "pmos", 1000, 3300, [Finger("A", least)], ["S", "D"])
    shapes = Shapes()
    row.draw_active(shapes)
    row.contacts(shapes, 0, toward_edge=True)
    assert outline(shapes.rects["Activ"])[1] == 3300 - least


def test_width_off_grid_refused(rules):
    with pytest.raises(DeviceError, match="off the grid"):
        MosRow(rules, "nmos", 1000, 500, [Finger("A", 402)], ["S", "D"])


def test_unknown_kind_refused(rules):
    with pytest.raises(DeviceError, match="unknown device kind"):
        MosRow(rules, "jfet", 1000, 500, [Finger("A", 400)], ["S", "D"])


def test_p_tie_psd_enclosure(rules):
    least = rules.kit.nm("pSD.c1")
    x0, y0, x1, y1 = 0, -150, 960, 150
    for side in range(4):
        implant = [x0 - least, y0 - least, x1 + least, y1 + least]
        implant[side] += 5 if side < 2 else -5
        with pytest.raises(DeviceError, match=r"pSD\.c1"):
            tie(rules, Shapes(), "p", x0, x1, y0, y1, 480, tuple(implant))
    shapes = Shapes()
    tie(rules, shapes, "p", x0, x1, y0, y1, 480, (x0 - least, y0 - least, x1 + least, y1 + least))
    assert shapes.rects["pSD"] == [(x0 - least, y0 - least, x1 + least, y1 + least)]
    assert len(shapes.rects["Cont"]) == 2


def test_p_tie_without_implant_refused(rules):
    with pytest.raises(DeviceError, match="pSD"):
        tie(rules, Shapes(), "p", 0, 960, -150, 150, 480)


def test_tie_under_act_d_refused(rules):
    tall = 300
    area = round(rules.kit.rule("Act.d") * 1e6)
    widest_under = (area - 1) // tall // 5 * 5
    with pytest.raises(DeviceError, match=r"Act\.d"):
        tie(rules, Shapes(), "n", 0, widest_under, 3630, 3630 + tall, 480)
    shapes = Shapes()
    tie(rules, shapes, "n", 0, widest_under + 5, 3630, 3630 + tall, 480)
    assert shapes.rects["Activ"] == [(0, 3630, widest_under + 5, 3630 + tall)]


def test_tie_under_contact_height_refused(rules):
    least = rules.kit.nm("Cnt.a") + 2 * rules.kit.nm("Cnt.c")
    with pytest.raises(DeviceError, match=r"Cnt\.c"):
        tie(rules, Shapes(), "n", 0, 960, 3630, 3630 + least - 5, 480)


def test_shapes_off_grid_refused():
    with pytest.raises(DeviceError, match="5 nm grid"):
        Shapes().add("Activ", 0, 0, 502, 300)


def test_via1_stubs_take_their_rules():
    from oltap.devices import via1
    rules = Rules()
    shapes = Shapes()
    m1, m2 = via1(rules, shapes, 480, 1000)
    via = shapes.rects["Via1"][0]
    assert via[2] - via[0] == rules.via1 == round(Rules().kit.rule("V1.a") * 1000)
    assert via[0] - m1[0] == rules.m1_over_via1 and via[1] - m1[1] == rules.m1_endcap_via1
    assert via[0] - m2[0] == rules.m2_over_via1 and via[1] - m2[1] == rules.m2_endcap_via1
    m1, m2 = via1(rules, Shapes(), 480, 1000, metal1_endcap="x")
    assert m1[2] - m1[0] == rules.via1 + 2 * rules.m1_endcap_via1
