import re
import tomllib

import klayout.db as db
import pytest

from oltap import lef, schematic
from oltap.cells import CELL_TABLE, CellTableError, read_cells
from oltap.layout import Context, LayoutError, draw, write_gds
from oltap.layout.delay import estimated_width
from helpers import write_table
from test_flipflop import antenna, landing_tracks, pin_region

FIXED = "olt_dly2_1"
PROGRAMMABLE = "olt_pdly4_1"
LENGTH = 0.13


@pytest.fixture(scope="module")
def table():
    return tomllib.loads(CELL_TABLE.read_text())


@pytest.fixture(scope="module")
def ctx():
    return Context()


@pytest.fixture(scope="module")
def cells():
    return read_cells()


def changed(table, name, **changes):
    row = dict(table[name])
    for key, value in changes.items():
        if value is None:
            del row[key]
        else:
            row[key] = value
    return row


def read_with(tmp_path, table, name, **changes):
    rows = {name: changed(table, name, **changes)}
    return read_cells(write_table(tmp_path / "cells.toml", rows))[name]


# the cell table

def test_rows_read(cells):
    assert cells[FIXED].ports == ["A", "X", "VDD", "VSS"]
    assert cells[PROGRAMMABLE].ports == ["A", "S0", "S1", "X", "VDD", "VSS"]


@pytest.mark.parametrize("name, changes, message", [
    (FIXED, {"stack_n": 0}, r"field stack_n must be positive, not 0"),
    (FIXED, {"stack_p": -1}, r"field stack_p must be positive, not -1"),
    (FIXED, {"stack_n": 1.5}, r"field stack_n must be int, not 1.5"),
    (FIXED, {"stack_wn": None}, r"field stack_wn is missing"),
    (FIXED, {"output_wp": None}, r"field output_wp is missing"),
    (FIXED, {"mux_wn": 0.3}, r"field mux_wn belongs to a delay cell with select pins"),
    (PROGRAMMABLE, {"mux_wp": None}, r"field mux_wp is missing, which a delay cell with select pins needs"),
    (PROGRAMMABLE, {"units": 3}, r"field units = 3, where 2 select pins pick one of 4 units"),
    (PROGRAMMABLE, {"function": "A & S0"}, r"field function 'A & S0' must be the data pin A alone"),
    (PROGRAMMABLE, {"select_wn": 0}, r"field select_wn must be a positive float"),
    (FIXED, {"inputs": ["U1"], "function": "U1"}, r"field inputs names the pin U1, which clashes with the delay "
                                                   r"family's own net U1"),
    (FIXED, {"inputs": []}, r"field inputs is empty"),
])
def test_row_refused(tmp_path, table, name, changes, message):
    with pytest.raises(CellTableError, match=rf"row \[{name}\]: {message}"):
        read_with(tmp_path, table, name, **changes)


@pytest.mark.parametrize("odd", [FIXED, PROGRAMMABLE])
def test_one_unit_in_every_delay_row(tmp_path, table, odd):
    # the row read second is named, whichever of the two carries the other stack
    other = PROGRAMMABLE if odd == FIXED else FIXED
    rows = {other: dict(table[other]), odd: changed(table, odd, stack_n=table[odd]["stack_n"] + 1)}
    with pytest.raises(CellTableError, match=rf"row \[{odd}\]: field stack_n = {table[odd]['stack_n'] + 1} differs "
                                             rf"from {table[other]['stack_n']} in row \[{other}\]"):
        read_cells(write_table(tmp_path / "cells.toml", rows))


# the schematic

def device_lines(cell):
    return [line for line in schematic.netlist(cell).splitlines() if line.startswith("M")]


def test_schematic_devices(cells, table):
    row = table[FIXED]
    unit = row["stack_n"] + row["stack_p"] + 2
    assert len(device_lines(cells[FIXED])) == 2 * unit
    # four units, two select inverters of two devices each, six pass gates, the buffer and the output
    assert len(device_lines(cells[PROGRAMMABLE])) == 4 * unit + 2 * 4 + 6 * 2 + 2 * 2
    assert not any(" m=" in line for name in (FIXED, PROGRAMMABLE) for line in device_lines(cells[name]))


def test_schematic_stacks_in_series(cells, table):
    row = table[FIXED]
    lines = device_lines(cells[FIXED])
    nmos = [line.split() for line in lines if line.startswith("MNU1_")]
    assert len(nmos) == row["stack_n"]
    assert nmos[0][3] == "VSS" and nmos[-1][1] == "U1"
    assert all(later[3] == earlier[1] for earlier, later in zip(nmos, nmos[1:]))
    assert all(device[2] == "A" for device in nmos)


# the layout

@pytest.mark.parametrize("name", [FIXED, PROGRAMMABLE])
def test_whole_sites_and_bands(ctx, cells, name):
    shapes, width = draw(cells[name], ctx)
    t = ctx.template
    assert width % t.site == 0
    for x0, y0, x1, y1 in shapes.rects["Activ"]:
        assert 0 <= x0 and x1 <= width
        inside_n = t.nm("bands", "nmos_bottom") <= y0 and y1 <= t.nm("bands", "nmos_top")
        inside_p = t.nm("bands", "pmos_bottom") <= y0 and y1 <= t.nm("bands", "pmos_top")
        assert inside_n or inside_p, (x0, y0, x1, y1)


def landing_clear(shapes, x, y, ctx):
    """Whether the Metal2 of a Via1 on the track at x and the pin's height y keeps Mn.b from the cell's Metal2."""
    r = ctx.rules
    half_x = r.via1 // 2 + r.m2_over_via1
    half_y = r.via1 // 2 + r.m2_endcap_via1
    space = ctx.kit.nm("Mn.b")
    return all(x + half_x + space <= x0 or x1 + space <= x - half_x or y + half_y + space <= y0 or y1 + space <= y - half_y
               for x0, y0, x1, y1 in shapes.rects["Metal2"])


@pytest.mark.parametrize("name, pins", [(FIXED, ["A", "X"]), (PROGRAMMABLE, ["A", "S0", "S1", "X"])])
def test_pins_reach_tracks(ctx, cells, name, pins):
    shapes, width = draw(cells[name], ctx)
    for pin in pins:
        region = pin_region(shapes, pin)
        (y,) = {y for layer, text, x, y in shapes.labels if text == pin}
        assert [x for x in landing_tracks(region, ctx, width) if landing_clear(shapes, x, y, ctx)], pin


def test_landing_clearance_by_hand(ctx):
    # a Via1's Metal2 (200 by 290 nm) and a 200 nm line 410 nm away centre to centre: 455 - 145 leaves 210 nm
    from oltap.devices import Shapes
    shapes = Shapes()
    shapes.add("Metal2", 0, 1900, 5000, 2100)
    assert landing_clear(shapes, 1000, 1545, ctx) and not landing_clear(shapes, 1000, 1550, ctx)


def test_fixed_cell_width_is_the_studys_estimate(ctx, cells):
    assert draw(cells[FIXED], ctx)[1] == estimated_width(ctx, cells[FIXED])


@pytest.mark.parametrize("name, key", [(FIXED, "stack_wn"), (FIXED, "output_wp"), (PROGRAMMABLE, "mux_wn")])
def test_width_past_the_band_refused(ctx, tmp_path, table, name, key):
    with pytest.raises(LayoutError, match=rf"row \[{name}\]: field {key} = 1.3 um"):
        draw(read_with(tmp_path, table, name, **{key: 1.3}), ctx)


def test_width_under_the_contacted_width_refused(ctx, tmp_path, table):
    with pytest.raises(LayoutError, match=r"field stack_wp = 0.25 um is under the contacted width"):
        draw(read_with(tmp_path, table, FIXED, stack_wp=0.25), ctx)


def test_one_select_pin_refused_by_the_layout(ctx, tmp_path, table):
    cell = read_with(tmp_path, table, PROGRAMMABLE, inputs=["A", "S0"], units=2)
    with pytest.raises(LayoutError, match=rf"row \[{PROGRAMMABLE}\]: field inputs names 1 select pins, and the "
                                          rf"multiplexer is drawn for two"):
        draw(cell, ctx)


@pytest.mark.parametrize("changes", [{"stack_n": 1, "stack_p": 1}, {"stack_n": 3, "stack_p": 5, "stack_wn": 0.45},
                                     {"stack_n": 6, "stack_p": 2, "unit_wp": 0.8}])
def test_other_stacks_draw(ctx, tmp_path, table, changes):
    for name in (FIXED, PROGRAMMABLE):
        assert draw(read_with(tmp_path, table, name, **changes), ctx)[1] > 0


# the abstract

@pytest.fixture(scope="module")
def abstracts(cells, ctx, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    texts = {}
    for name in (FIXED, PROGRAMMABLE):
        gds = write_gds(cells[name], build / "gds", ctx)[0]
        texts[name] = lef.write(cells[name], gds, build / "lef", ctx.kit, ctx.template).read_text()
    return texts


@pytest.mark.parametrize("name", [FIXED, PROGRAMMABLE])
def test_data_gate_area_by_hand(abstracts, table, name):
    row = table[name]
    expected = (row["stack_n"] * row["stack_wn"] + row["stack_p"] * row["stack_wp"]) * LENGTH
    assert antenna(abstracts[name], "A", "GATE") == pytest.approx(expected, abs=0.00005)


@pytest.mark.parametrize("pin", ["S0", "S1"])
def test_select_gate_area_by_hand(abstracts, table, pin):
    row = table[PROGRAMMABLE]
    assert antenna(abstracts[PROGRAMMABLE], pin, "GATE") == pytest.approx((row["select_wn"] + row["select_wp"]) * LENGTH,
                                                                          abs=0.00005)


@pytest.mark.parametrize("name", [FIXED, PROGRAMMABLE])
def test_output_diffusion_area_by_hand(abstracts, table, ctx, name):
    kit = ctx.kit
    length = (kit.nm("Cnt.c") + kit.nm("Cnt.a") + kit.nm("Cnt.f")) / 1000
    row = table[name]
    assert antenna(abstracts[name], "X", "DIFF") == pytest.approx((row["output_wn"] + row["output_wp"]) * length,
                                                                  abs=0.00005)


def test_programmable_obstructions_hold_its_metal2(abstracts):
    obstruction = abstracts[PROGRAMMABLE].split("  OBS\n")[1]
    assert "LAYER Metal2 ;" in obstruction and "LAYER Via1 ;" in obstruction
    assert re.search(r"^  PIN S1$", abstracts[PROGRAMMABLE], re.MULTILINE)
