import re
import tomllib

import klayout.db as db
import pytest

from oltap import lef, schematic
from oltap.cells import CELL_TABLE, FLIPFLOP_STAGES, CellTableError, read_cells
from oltap.cli import check_pitch
from oltap.devices import Rules
from oltap.layout import Context, LayoutError, draw, write_gds
from oltap.layout.common import tracks
from helpers import ShiftedKit, write_table

FLOP = "olt_dff_1"
LENGTH = 0.13


@pytest.fixture(scope="module")
def table():
    return tomllib.loads(CELL_TABLE.read_text())


@pytest.fixture(scope="module")
def ctx():
    return Context()


@pytest.fixture(scope="module")
def flop():
    return read_cells()[FLOP]


def read_with(tmp_path, table, **changes):
    row = dict(table[FLOP])
    for key, value in changes.items():
        if value is None:
            del row[key]
        else:
            row[key] = value
    return read_cells(write_table(tmp_path / "cells.toml", {FLOP: row}))[FLOP]


# the sequential row

def test_row_reads(flop):
    assert flop.family == "flipflop"
    assert flop.ports == ["D", "CLK", "Q", "VDD", "VSS"]


@pytest.mark.parametrize("key", ["clocked_on", "next_state", "inputs", "output", "master_feedback_wp"])
def test_field_missing(tmp_path, table, key):
    with pytest.raises(CellTableError, match=rf"row \[{FLOP}\]: field {key} is missing"):
        read_with(tmp_path, table, **{key: None})


@pytest.mark.parametrize("changes, message", [
    ({"next_state": "E"}, r"field next_state 'E' at position 1: E is not an input pin"),
    ({"clocked_on": "CK"}, r"field clocked_on 'CK' at position 1: CK is not an input pin"),
    ({"next_state": "CLK"}, r"field next_state 'CLK' names the clock pin CLK of field clocked_on"),
    ({"next_state": "D & CLK"}, r"field next_state 'D & CLK' names the clock pin CLK"),
    ({"clocked_on": "D", "next_state": "D"}, r"field next_state 'D' names the clock pin D"),
    ({"clocked_on": "!CLK"}, r"field clocked_on '!CLK' must name one input pin"),
    ({"clocked_on": "CLK & D"}, r"field clocked_on 'CLK & D' must name one input pin"),
    ({"inputs": ["D", "CLK", "E"]}, r"field inputs has 3 pins, where a flip-flop has its data pin and then its clock pin"),
    ({"output": "M"}, r"field output names the pin M, which clashes with the flipflop family's own net M"),
    ({"inputs": ["D", "ckn"]}, r"field inputs names the pin ckn, which clashes .* own net CKN"),
    ({"next_state": "D &"}, r"field next_state 'D &' at position 4: a pin, '!' or '\(' expected, the end found"),
])
def test_row_refused(tmp_path, table, changes, message):
    with pytest.raises(CellTableError, match=rf"row \[{FLOP}\]: {message}"):
        read_with(tmp_path, table, **changes)


def test_next_state_may_invert(tmp_path, table):
    assert read_with(tmp_path, table, next_state="!D").next_state == "!D"


# the schematic

def test_schematic_devices(flop, table):
    text = schematic.netlist(flop)
    devices = [line.split() for line in text.splitlines() if line[:1] in ("M", "m")]
    assert len(devices) == 24
    assert not re.search(r"(^|\s)m\s*=", text, re.IGNORECASE | re.MULTILINE)
    assert "*.PININFO D:I CLK:I Q:O VDD:B VSS:B" in text
    widths = {round(float(device[6][2:-1]) / 1000, 3) for device in devices}
    assert widths <= {table[FLOP][f"{stage}_{kind}"] for stage in FLIPFLOP_STAGES for kind in ("wn", "wp")}


def test_schematic_takes_each_stage_width(flop, tmp_path, table):
    wide = read_with(tmp_path, table, slave_wp=0.615)
    devices = {line.split()[0]: line for line in schematic.netlist(wide).splitlines() if line[:1] == "M"}
    assert "w=615.00n" in devices["MPS"]
    assert all("w=615.00n" not in line for name, line in devices.items() if name != "MPS")


# the layout

def pin_region(shapes, name):
    """The merged Metal1.pin shapes that hold the pin's label."""
    region = db.Region()
    for rect in shapes.rects["Metal1.pin"]:
        region.insert(db.Box(*rect))
    region.merge()
    (x, y), = [(x, y) for layer, text, x, y in shapes.labels if text == name]
    return db.Region([polygon for polygon in region.each() if polygon.inside(db.Point(x, y))])


def metal2_clear(shapes, x, kit):
    """Whether a Metal2 wire on the track at x, as wide as a Via1's Metal2, keeps Mn.b from the cell's Metal2."""
    wire = max(kit.nm("Mn.a") // 2, kit.nm("V1.a") // 2 + kit.nm("Mn.c"))
    return all(x + wire + kit.nm("Mn.b") <= x0 or x1 + kit.nm("Mn.b") <= x - wire
               for x0, y0, x1, y1 in shapes.rects["Metal2"])


def landing_tracks(region, ctx, width, kit=None):
    """Metal2 tracks where the Metal1 of the technology LEF's Via1_XX or Via1_YX lies wholly on the pin; the pin
    shrunk by 1 nm less than the Metal1 keeps a sliver where the Metal1 just fits."""
    kit = kit or ctx.kit
    via, side, end = kit.nm("V1.a"), kit.nm("V1.c"), kit.nm("V1.c1")
    found = []
    for x in tracks(ctx, 0, width):
        for half_x, half_y in ((via // 2 + end, via // 2 + side), (via // 2 + side, via // 2 + end)):
            inner = region.sized(1 - half_x, 1 - half_y, 2)
            if not (inner & db.Region(db.Box(x, -10000, x + 1, 10000))).is_empty():
                found.append(x)
                break
    return found


@pytest.mark.parametrize("pin", ["D", "CLK", "Q"])
def test_pins_reach_tracks(ctx, flop, pin):
    shapes, width = draw(flop, ctx)
    assert [x for x in landing_tracks(pin_region(shapes, pin), ctx, width) if metal2_clear(shapes, x, ctx.kit)], pin


def test_metal2_clearance_by_hand(ctx):
    # a 200 nm wire and a 200 nm jumper 410 nm apart centre to centre leave exactly Mn.b, 210 nm
    from oltap.devices import Shapes
    shapes = Shapes()
    shapes.add("Metal2", 900, 0, 1100, 3000)
    assert metal2_clear(shapes, 1410, ctx.kit) and metal2_clear(shapes, 590, ctx.kit)
    assert not metal2_clear(shapes, 1405, ctx.kit) and not metal2_clear(shapes, 595, ctx.kit)


@pytest.mark.parametrize("rule, missed", [("V1.c", ["D", "CLK", "Q"]), ("V1.c1", ["D", "CLK"])])
def test_pins_one_step_short_miss_tracks(flop, rule, missed):
    # Q's flag is longer than its Via1 for the least Metal1 area, so one step less of V1.c1 leaves it a track
    shifted = Context()
    kit = shifted.kit
    shifted.rules = Rules(ShiftedKit(kit, {rule: -shifted.rules.grid}))
    shapes, width = draw(flop, shifted)
    assert [pin for pin in ("D", "CLK", "Q") if not landing_tracks(pin_region(shapes, pin), shifted, width, kit)] == missed


def column_limits(ctx):
    from oltap.layout.flipflop import Plan
    plan = Plan(ctx)
    return {"a": plan.widest(ctx, [plan.a]), "d": plan.widest(ctx, [plan.d]), "bc": plan.widest(ctx, [plan.b, plan.c]),
            "pins": plan.widest(ctx, [plan.pins])}


@pytest.mark.parametrize("key, level", [("master_feedback_wn", "a"), ("master_wp", "d"), ("slave_feedback_wp", "d"),
                                        ("output_wp", "bc"), ("slave_pass_wn", "bc"), ("clock_wn", "pins"),
                                        ("input_wp", "pins")])
def test_width_at_the_column_limit_draws_and_one_step_past_is_refused(ctx, tmp_path, table, key, level):
    limits = column_limits(ctx)[level]
    widest = limits[0] if key.endswith("_wn") else limits[1]
    assert draw(read_with(tmp_path, table, **{key: widest / 1000}), ctx)
    past = read_with(tmp_path, table, **{key: (widest + ctx.rules.grid) / 1000})
    with pytest.raises(LayoutError, match=rf"row \[{FLOP}\]: field {key} = {(widest + 5) / 1000:g} um is wider"):
        draw(past, ctx)


def test_column_limits_by_hand(ctx):
    # a pad on A leaves the NMOS under it from the band's foot to 70 nm (Gat.d) under the 300 nm pad;
    # under the pins, between the clock levels, the template's bands bound the devices
    limits = column_limits(ctx)
    assert limits["a"][0] == 1020 - 150 - 70 - 480
    assert limits["d"][1] == 3300 - (2490 + 150 + 70)
    assert limits["bc"] == (1360 - 220 - 480, 3300 - 2150 - 220)
    assert limits["pins"] == (1440 - 480, 3300 - 2060)


def test_width_under_the_contacted_width_refused(ctx, tmp_path, table):
    with pytest.raises(LayoutError, match=r"field input_wp = 0.25 um is under the contacted width"):
        draw(read_with(tmp_path, table, input_wp=0.25), ctx)


def test_active_inside_bands_and_whole_sites(ctx, flop):
    shapes, width = draw(flop, ctx)
    t = ctx.template
    assert width % t.site == 0
    for x0, y0, x1, y1 in shapes.rects["Activ"]:
        assert 0 <= x0 and x1 <= width
        inside_n = t.nm("bands", "nmos_bottom") <= y0 and y1 <= t.nm("bands", "nmos_top")
        inside_p = t.nm("bands", "pmos_bottom") <= y0 and y1 <= t.nm("bands", "pmos_top")
        assert inside_n or inside_p, (x0, y0, x1, y1)


def test_area_target(ctx, flop):
    # 0.8 of the kit's sg13g2_dfrbpq_1 (48.99 um2) is 39.2 um2, 21 sites
    shapes, width = draw(flop, ctx)
    assert width * ctx.template.height / 1e6 <= 0.8 * 48.99


# the abstract

def pin_head(text, pin):
    body = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", text, re.MULTILINE | re.DOTALL).group(1)
    return body.split("    PORT\n")[0]


def antenna(text, pin, kind):
    found = re.findall(rf"ANTENNA{kind}AREA (\S+) LAYER Metal1 ;", pin_head(text, pin))
    return float(found[0]) if found else None


@pytest.fixture(scope="module")
def flop_lef(flop, ctx, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    gds = write_gds(flop, build / "gds", ctx)[0]
    return lef.write(flop, gds, build / "lef", ctx.kit, ctx.template).read_text()


@pytest.mark.parametrize("pin, stage", [("D", "input"), ("CLK", "clock")])
def test_input_gate_area_by_hand(flop_lef, table, pin, stage):
    row = table[FLOP]
    expected = (row[f"{stage}_wn"] + row[f"{stage}_wp"]) * LENGTH
    assert antenna(flop_lef, pin, "GATE") == pytest.approx(expected, abs=0.00005)
    assert antenna(flop_lef, pin, "DIFF") is None


def test_output_diffusion_area_by_hand(flop_lef, table, ctx):
    # each output drain runs from the gate past its contact to the Activ edge, Cnt.f + Cnt.a + Cnt.c
    kit = ctx.kit
    length = (kit.nm("Cnt.c") + kit.nm("Cnt.a") + kit.nm("Cnt.f")) / 1000
    row = table[FLOP]
    assert antenna(flop_lef, "Q", "DIFF") == pytest.approx((row["output_wn"] + row["output_wp"]) * length, abs=0.00005)
    assert antenna(flop_lef, "Q", "GATE") is None


def test_lef_obstructions_hold_the_jumpers(flop_lef):
    obstruction = flop_lef.split("  OBS\n")[1]
    assert "LAYER Metal2 ;" in obstruction and "LAYER Via1 ;" in obstruction


# the bit pitch

def test_bit_pitch_is_the_drawn_slice(ctx):
    cells = read_cells()
    widths = {name: draw(cells[name], ctx)[1] for name in ("olt_dff_1", "olt_tap", "olt_tg3of5_1")}
    pitch = ctx.template["slices"]["bit_pitch"]
    assert (widths["olt_dff_1"] + widths["olt_tap"]) // ctx.template.site == pitch
    assert ctx.template.pitch_problem(widths) is None
    check_pitch(cells, {}, ctx)


@pytest.mark.parametrize("sites", [-1, 1])
def test_bit_pitch_a_site_off(ctx, sites):
    widths = {"olt_dff_1": 16 * 480, "olt_tap": 2 * 480, "olt_tg3of5_1": 8 * 480}
    template = ctx.template.replaced("slices", "bit_pitch", 18 + sites)
    assert template.pitch_problem(widths) == (
        f"template file {template.path}: [slices] bit_pitch = {18 + sites} sites, but the widest slice of the "
        f"five-tap filter (olt_dff_1 + olt_tap) is 18 sites")


def test_bit_pitch_follows_the_wider_slice_in_both_orders(ctx):
    template = ctx.template.replaced("slices", "bit_pitch", 18)
    gate_wider = {"olt_dff_1": 10 * 480, "olt_tap": 2 * 480, "olt_tg3of5_1": 16 * 480}
    assert template.pitch_problem(gate_wider) is None
    flop_wider = {"olt_dff_1": 16 * 480 + 5, "olt_tap": 2 * 480, "olt_tg3of5_1": 8 * 480}
    assert "(olt_dff_1 + olt_tap) is 19 sites" in template.pitch_problem(flop_wider)


def test_bit_pitch_cell_missing(ctx):
    problem = ctx.template.pitch_problem({"olt_tap": 960, "olt_tg3of5_1": 3840})
    assert "[slices] filter names olt_dff_1, which is not a drawn row of the cell table" in problem


def test_draw_refuses_a_wrong_pitch(ctx, monkeypatch):
    cells = read_cells()
    monkeypatch.setattr(ctx, "template", ctx.template.replaced("slices", "bit_pitch", 17))
    with pytest.raises(LayoutError, match=r"\[slices\] bit_pitch = 17 sites"):
        check_pitch(cells, {}, ctx)


def gate_columns(shapes, ctx):
    """x of every gate, read where the poly crosses the NMOS band's foot."""
    y = ctx.template.nm("bands", "nmos_bottom") + 10
    return sorted((x0 + x1) // 2 for x0, y0, x1, y1 in shapes.rects["GatPoly"] if y0 < y < y1 and x1 - x0 == 130)


@pytest.mark.parametrize("wide, apart", [(0.30, 510), (0.32, 510), (0.40, 610), (0.50, 610)])
def test_wider_neighbour_moves_off_the_pad(ctx, tmp_path, table, wide, apart):
    # the master inverter's NMOS, wider than the feedback's, runs from the middle of their shared diffusion
    # or Act.c past its gate, whichever lies further out, under the feedback's pad on A (85 nm right of
    # that gate, 150 nm wide each way); the gates move apart until that Activ keeps Gat.d from the pad:
    # 85 + 150 + 70 from the feedback's gate to the diffusion's middle, so 610 nm between the gates
    cell = read_with(tmp_path, table, master_feedback_wn=0.30, master_wn=wide)
    shapes, width = draw(cell, ctx)
    gates = gate_columns(shapes, ctx)
    assert len(gates) == 12
    assert gates[6] - gates[5] == apart
