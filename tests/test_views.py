import itertools
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from oltap import lef, schematic, verilog
from oltap.cells import CELL_TABLE, Cell, read_cells
from oltap.devices import Rules
from oltap.kit import KitError
from oltap.layout import Context, write_gds
from helpers import ShiftedKit

GATE = "olt_tg3of5_1"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
LENGTH = 0.13


@pytest.fixture(scope="module")
def cells():
    return read_cells()


@pytest.fixture(scope="module")
def row():
    return tomllib.loads(CELL_TABLE.read_text())[GATE]


@pytest.fixture(scope="module")
def ctx():
    return Context()


@pytest.fixture(scope="module")
def lefs(cells, ctx, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    out = {}
    for name, cell in cells.items():
        gds, shapes, width = write_gds(cell, build / "gds", ctx)
        out[name] = lef.write(cell, gds, build / "lef", ctx.kit, ctx.template).read_text()
    return out


def cdl_devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in ("M", "m")]


def test_cdl_of_threshold_gate(cells, row, tmp_path):
    text = schematic.write(cells[GATE], tmp_path).read_text()
    lines = text.splitlines()
    assert lines[0].startswith("*") and "oltap/schematic.py" in lines[0]
    (subckt,) = [line.split() for line in lines if line.upper().startswith(".SUBCKT")]
    assert subckt[1:] == [GATE, *row["inputs"], row["output"], "VDD", "VSS"]
    assert not any(re.search(r"(^|\s)m\s*=", line, re.IGNORECASE) for line in lines)

    devices = cdl_devices(text)
    assert len(devices) == 2 * sum(row["weights"]) * row["fingers"] + 2
    assert {d[5] for d in devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert all([p for p in d[6:] if p.startswith("l=")] == ["l=130.00n"] for d in devices)
    nodes = {node for d in devices for node in d[1:5]}
    assert "W" in nodes
    assert sorted(d[2] for d in devices if d[1] == "W") == sorted(row["inputs"] * 2)
    assert [d[2] for d in devices if d[1] == row["output"]] == ["W", "W"]


def test_verilog_header(cells, tmp_path):
    lines = verilog.write(cells[GATE], tmp_path).read_text().splitlines()
    assert lines[0].startswith("//") and "oltap/verilog.py" in lines[0]


def icarus_bench(cell):
    """A bench that applies every input vector in counting order, the first input as the top bit."""
    n = len(cell.inputs)
    ports = ", ".join(f".{pin}(v[{n - 1 - i}])" for i, pin in enumerate(cell.inputs))
    return "\n".join([
        "`timescale 1ns / 1ps", "",
        f"module {cell.name}_tb;",
        f"  reg [{n - 1}:0] v;",
        "  wire y;",
        "  integer i;", "",
        f"  {cell.name} dut ({ports}, .{cell.output}(y));", "",
        "  initial begin",
        f"    for (i = 0; i < {2 ** n}; i = i + 1) begin",
        "      v = i;",
        '      #1 $display("%b %b", v, y);',
        "    end",
        "    $finish;",
        "  end",
        "endmodule", ""])


def icarus_outputs(cell, folder):
    """The written Verilog model's output for every input vector, simulated in Icarus Verilog."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = Path(folder)
    model = verilog.write(cell, folder)
    bench = folder / f"{cell.name}_tb.v"
    bench.write_text(icarus_bench(cell))
    program = folder / f"{cell.name}_tb.vvp"
    subprocess.run(["iverilog", "-o", str(program), str(bench), str(model)], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    n = len(cell.inputs)
    seen = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"([01]{%d}) ([01xz])" % n, line.strip())
        if match:
            assert match.group(1) not in seen, f"vector {match.group(1)} printed twice"
            seen[match.group(1)] = match.group(2)
    assert len(seen) == 2 ** n, run.stdout
    return seen


def threshold_mismatches(cell, seen):
    """Vectors whose simulated output differs from the weighted sum of the high inputs against T."""
    wrong = []
    for bits in itertools.product("01", repeat=len(cell.inputs)):
        total = sum(weight for weight, bit in zip(cell.weights, bits) if bit == "1")
        expected = "1" if total >= cell.T else "0"
        vector = "".join(bits)
        if seen[vector] != expected:
            wrong.append((vector, seen[vector], expected))
    return wrong


THRESHOLD_ROWS = [name for name, row in tomllib.loads(CELL_TABLE.read_text()).items()
                  if row.get("family") == "threshold" and row.get("drawn", True)]


@pytest.mark.parametrize("name", THRESHOLD_ROWS)
def test_verilog_model_is_the_threshold_function(cells, name, tmp_path):
    cell = cells[name]
    assert threshold_mismatches(cell, icarus_outputs(cell, tmp_path)) == []


def test_verilog_term_dropped_is_caught(cells, tmp_path, monkeypatch):
    cell = cells[GATE]
    written = verilog.expression

    def one_term_short(function):
        terms = function.split("|")
        return written("|".join(terms[1:]))

    monkeypatch.setattr(verilog, "expression", one_term_short)
    wrong = threshold_mismatches(cell, icarus_outputs(cell, tmp_path))
    assert wrong == [("11100", "0", "1")]


def test_verilog_check_without_icarus_fails(cells, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    ended = None
    try:
        icarus_outputs(cells[GATE], tmp_path)
    except BaseException as error:
        ended = error
    assert isinstance(ended, AssertionError) and "iverilog is not on PATH" in str(ended), repr(ended)


def macro_of(text):
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.MULTILINE)
    site = re.search(r"^\s*SITE (\S+) ;", text, re.MULTILINE)
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1$", text, re.MULTILINE | re.DOTALL):
        layers = re.findall(r"^\s*LAYER (\S+) ;", body, re.MULTILINE)
        rects = [tuple(round(float(v) * 1000) for v in r) for r in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]
        pins[name] = (layers, rects)
    return float(size.group(1)), float(size.group(2)), site.group(1), pins


@pytest.mark.parametrize("name", ["olt_tg3of5_1", "olt_tap", "olt_fill"])
def test_lef_macro(lefs, cells, ctx, name):
    text = lefs[name]
    assert text.splitlines()[0].startswith("#") and "oltap/lef.py" in text.splitlines()[0]
    width, height, site, pins = macro_of(text)
    assert site == "CoreSite"
    assert round(width * 1000) % 480 == 0 and width > 0
    assert height == 3.78
    assert list(pins) == cells[name].ports
    for layers, rects in pins.values():
        assert layers == ["Metal1"] and rects


def via_window(kit):
    """Half the width and the height of the Metal1 that a Via1 needs, V1.c on its sides and V1.c1 on its ends."""
    via = kit.nm("V1.a")
    return via // 2 + kit.nm("V1.c"), via + 2 * kit.nm("V1.c1")


def reached_tracks(rects, kit, template, cell_width):
    """Metal2 track positions where a Via1 with its Metal1 enclosures lies wholly on the pin."""
    half, tall = via_window(kit)
    pitch = template.nm("tracks", "Metal2")
    offset = template.nm("pins", "track_offset")
    pin = db.Region()
    for rect in rects:
        pin.insert(db.Box(*rect))
    pin.merge()
    bottom, top = pin.bbox().bottom, pin.bbox().top
    found = []
    for x in range(offset, cell_width + 1, pitch):
        uncovered = (db.Region(db.Box(x - half, bottom, x + half, top)) - pin).merged()
        # a connected piece of the strip off the pin blocks every height that it spans
        blocked = sorted((piece.bbox().bottom, piece.bbox().top) for piece in uncovered.each())
        free_from = bottom
        for low, high in [*blocked, (top, top)]:
            if low - free_from >= tall:
                found.append(x)
                break
            free_from = max(free_from, high)
    return found


def pins_off_tracks(text, cell, kit, template):
    width, height, site, pins = macro_of(text)
    return [pin for pin in [*cell.inputs, cell.output]
            if not reached_tracks(pins[pin][1], kit, template, round(width * 1000))]


def test_signal_pins_reach_tracks(lefs, cells, ctx):
    assert via_window(ctx.kit) == (105, 290)
    assert pins_off_tracks(lefs[GATE], cells[GATE], ctx.kit, ctx.template) == []


def test_pins_one_step_short_of_v1c_miss_tracks(cells, tmp_path):
    ctx = Context()
    kit = ctx.kit
    ctx.rules = Rules(ShiftedKit(kit, {"V1.c": -ctx.rules.grid}))
    assert ctx.rules.m1_over_via1 == kit.nm("V1.c") - 5
    gds, shapes, width = write_gds(cells[GATE], tmp_path / "gds", ctx)
    text = "\n".join(lef.macro(cells[GATE], gds, kit, ctx.template))
    assert pins_off_tracks(text, cells[GATE], kit, ctx.template)


def fill_gds(path, kit, labels):
    """A one-site fill cell with its rails and the given Metal1 labels."""
    cell = gdstk.Cell("olt_fill")
    metal = kit.layer("Metal1")
    cell.add(gdstk.rectangle((0, 0), (0.48, 3.78), layer=kit.layer("prBoundary.boundary")[0],
                             datatype=kit.layer("prBoundary.boundary")[1]))
    cell.add(gdstk.rectangle((0, -0.22), (0.48, 0.22), layer=metal[0], datatype=metal[1]))
    cell.add(gdstk.rectangle((0, 3.56), (0.48, 4.0), layer=metal[0], datatype=metal[1]))
    text = kit.layer("Metal1.text")
    for name, x, y in labels:
        cell.add(gdstk.Label(name, (x, y), layer=text[0], texttype=text[1]))
    library = gdstk.Library("olt_fill", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


def test_lef_from_made_gds(cells, ctx, tmp_path):
    gds = fill_gds(tmp_path / "olt_fill.gds", ctx.kit, [("VDD", 0.24, 3.78), ("VSS", 0.24, 0)])
    text = "\n".join(lef.macro(cells["olt_fill"], gds, ctx.kit, ctx.template))
    assert "RECT 0 3.56 0.48 4 ;" in text and "RECT 0 -0.22 0.48 0.22 ;" in text


def test_lef_label_missing(cells, ctx, tmp_path):
    gds = fill_gds(tmp_path / "olt_fill.gds", ctx.kit, [("VSS", 0.24, 0)])
    with pytest.raises(lef.LefError, match="no Metal1 label for port VDD"):
        lef.macro(cells["olt_fill"], gds, ctx.kit, ctx.template)


def test_lef_label_off_metal(cells, ctx, tmp_path):
    gds = fill_gds(tmp_path / "olt_fill.gds", ctx.kit, [("VDD", 0.24, 2.0), ("VSS", 0.24, 0)])
    with pytest.raises(lef.LefError, match="VDD label of olt_fill lies on no Metal1"):
        lef.macro(cells["olt_fill"], gds, ctx.kit, ctx.template)


def test_lef_label_not_a_port(cells, ctx, tmp_path):
    gds = fill_gds(tmp_path / "olt_fill.gds", ctx.kit, [("VDD", 0.24, 3.78), ("VSS", 0.24, 0), ("A", 0.24, 0)])
    with pytest.raises(lef.LefError, match=r"labels \['A'\] that are not ports"):
        lef.macro(cells["olt_fill"], gds, ctx.kit, ctx.template)


def test_lef_ports_shorted(cells, ctx, tmp_path):
    gds = fill_gds(tmp_path / "olt_fill.gds", ctx.kit, [("VDD", 0.24, 3.78), ("VSS", 0.24, 3.7)])
    with pytest.raises(lef.LefError, match="VSS shorted"):
        lef.macro(cells["olt_fill"], gds, ctx.kit, ctx.template)


def pin_heads(text):
    """Each pin's statements before its PORT, as written."""
    heads = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.MULTILINE | re.DOTALL):
        heads[name] = body.split("    PORT\n")[0].splitlines()
    return heads


def antenna(text, pin, kind):
    found = [float(v) for v in re.findall(rf"ANTENNA{kind}AREA (\S+) LAYER Metal1 ;", "\n".join(pin_heads(text)[pin]))]
    assert len(found) <= 1, found
    return found[0] if found else None


def numbers_masked(lines):
    return [re.sub(r"\d+(\.\d+)?", "N", line) for line in lines]


def test_antenna_lines_take_the_kit_form(lefs, ctx):
    kit_text = (ctx.kit.root / KIT_LEF).read_text()
    inverter = re.search(r"^MACRO sg13g2_inv_1\n.*?^END sg13g2_inv_1$", kit_text, re.MULTILINE | re.DOTALL).group(0)
    kit_heads = pin_heads(inverter)
    heads = pin_heads(lefs[GATE])
    assert numbers_masked(heads["A"]) == numbers_masked(kit_heads["A"])
    assert numbers_masked(heads["Y"]) == numbers_masked(kit_heads["Y"])
    assert all(re.fullmatch(r"\d+(\.\d{1,4})?", value) and not value.endswith("0")
               for value in re.findall(r"ANTENNA\w+AREA (\S+)", lefs[GATE]))


def test_input_gate_area_is_the_table_devices(lefs, row):
    for pin, weight in zip(row["inputs"], row["weights"]):
        devices = weight * row["fingers"]
        expected = devices * (row["wn"] / row["fingers"] + row["wp"] / row["fingers"]) * LENGTH
        printed = antenna(lefs[GATE], pin, "GATE")
        assert printed is not None, f"{pin} has no ANTENNAGATEAREA"
        assert abs(printed - expected) < 0.00005 + 1e-9, (pin, printed, expected)
        assert antenna(lefs[GATE], pin, "DIFF") is None, pin


def test_output_diffusion_area_by_hand(lefs, row, ctx):
    # The sense NMOS and PMOS drains run from the Activ edge past the contact to the gate,
    # Cnt.c + Cnt.a + Cnt.f = 0.34 um, across the devices' own widths.
    kit = ctx.kit
    length = (kit.nm("Cnt.c") + kit.nm("Cnt.a") + kit.nm("Cnt.f")) / 1000
    expected = (row["sense_wn"] + row["sense_wp"]) * length
    printed = antenna(lefs[GATE], row["output"], "DIFF")
    assert printed is not None, f"{row['output']} has no ANTENNADIFFAREA"
    assert abs(printed - expected) < 0.00005 + 1e-9, (printed, expected)
    assert antenna(lefs[GATE], row["output"], "GATE") is None


@pytest.mark.parametrize("name", ["olt_tap", "olt_fill"])
def test_supply_cells_have_no_antenna_lines(lefs, name):
    assert "ANTENNA" not in lefs[name]


PROBE = Cell("olt_probe", "threshold", {"inputs": ["A"], "output": "Y"})


def probe_gds(path, kit, gates=1, pad_contact=True, drain_contact=True, input_diffusion=False, output_gate=False,
              bridge=False, bridge_via=True):
    """A made-up four-site cell: A on the gates of one NMOS row, Y on the drain left of the first gate.

    Each gate is 0.13 um by 0.40 um (0.052 um2) and the drain 0.30 um by 0.40 um (0.12 um2)."""
    cell = gdstk.Cell(PROBE.name)

    def box(layer, x0, y0, x1, y1):
        number, datatype = kit.layer(layer)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(text, x, y):
        number, datatype = kit.layer("Metal1.text")
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))

    box("prBoundary.boundary", 0, 0, 1.92, 3.78)
    box("Metal1", 0, -0.22, 1.92, 0.22)
    box("Metal1", 0, 3.56, 1.92, 4.0)
    label("VSS", 0.96, 0)
    label("VDD", 0.96, 3.78)

    box("Activ", 0.3, 0.6, 1.6, 1.0)
    for x in [0.6, 1.0][:gates]:
        box("GatPoly", x, 0.42, x + 0.13, 1.9)
    box("GatPoly", 0.5, 1.9, 1.2, 2.2)
    if pad_contact:
        box("Cont", 0.55, 1.97, 0.71, 2.13)
    box("Metal1", 0.45, 1.9, 0.85, 2.25)
    if bridge:
        box("Metal1", 0.45, 1.2, 0.85, 1.5)
        box("Via1", 0.555, 1.26, 0.745, 1.45)
        box("Metal2", 0.5, 1.2, 0.8, 2.25)
        if bridge_via:
            box("Via1", 0.555, 1.98, 0.745, 2.17)
        label("A", 0.65, 1.35)
    else:
        label("A", 0.65, 2.05)

    if drain_contact:
        box("Cont", 0.36, 0.72, 0.52, 0.88)
    box("Metal1", 0.3, 0.65, 0.58, 1.05)
    label("Y", 0.44, 0.95)

    if input_diffusion:
        box("Cont", 1.36, 0.72, 1.52, 0.88)
        box("Metal1", 0.85, 1.9, 1.58, 2.25)
        box("Metal1", 1.3, 0.65, 1.58, 2.25)
    if output_gate:
        box("Activ", 0.3, 2.6, 1.6, 3.0)
        box("GatPoly", 1.4, 2.45, 1.53, 3.15)
        box("GatPoly", 1.35, 3.15, 1.65, 3.4)
        box("Cont", 1.42, 3.2, 1.58, 3.36)
        box("Metal1", 0.1, 0.65, 0.58, 1.05)
        box("Metal1", 0.1, 0.65, 0.28, 3.42)
        box("Metal1", 0.1, 3.14, 1.65, 3.42)

    library = gdstk.Library(PROBE.name, unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


def probe_lef(tmp_path, ctx, kit=None, **options):
    gds = probe_gds(tmp_path / "olt_probe.gds", ctx.kit, **options)
    return "\n".join(lef.macro(PROBE, gds, kit or ctx.kit, ctx.template))


def test_probe_one_gate(ctx, tmp_path):
    text = probe_lef(tmp_path, ctx)
    assert antenna(text, "A", "GATE") == 0.052 and antenna(text, "A", "DIFF") is None
    assert antenna(text, "Y", "DIFF") == 0.12 and antenna(text, "Y", "GATE") is None


def test_probe_second_gate_doubles_the_area(ctx, tmp_path):
    assert antenna(probe_lef(tmp_path, ctx, gates=2), "A", "GATE") == 0.104


def test_probe_pad_without_contact_is_floating(ctx, tmp_path):
    with pytest.raises(lef.LefError, match=r"olt_probe\.gds: olt_probe pin A is floating"):
        probe_lef(tmp_path, ctx, pad_contact=False)


def test_probe_input_on_poly_without_gate_is_floating(ctx, tmp_path):
    with pytest.raises(lef.LefError, match=r"olt_probe\.gds: olt_probe pin A is floating"):
        probe_lef(tmp_path, ctx, gates=0)


def test_probe_input_on_a_diffusion_alone_refused(ctx, tmp_path):
    with pytest.raises(lef.LefError, match=r"olt_probe\.gds: olt_probe pin A is an input whose net reaches no gate"):
        probe_lef(tmp_path, ctx, gates=0, input_diffusion=True)


def test_probe_output_without_contact_is_floating(ctx, tmp_path):
    with pytest.raises(lef.LefError, match=r"olt_probe\.gds: olt_probe pin Y is floating"):
        probe_lef(tmp_path, ctx, drain_contact=False)


def test_probe_output_on_a_gate_alone_refused(ctx, tmp_path):
    with pytest.raises(lef.LefError, match=r"olt_probe pin Y is an output whose net reaches no diffusion"):
        probe_lef(tmp_path, ctx, drain_contact=False, output_gate=True)


def test_probe_input_on_a_diffusion_gets_both_areas(ctx, tmp_path):
    text = probe_lef(tmp_path, ctx, input_diffusion=True)
    assert pin_heads(text)["A"][2:] == ["    ANTENNADIFFAREA 0.348 LAYER Metal1 ;", "    ANTENNAMODEL OXIDE1 ;",
                                        "      ANTENNAGATEAREA 0.052 LAYER Metal1 ;"]


def test_probe_output_on_a_gate_gets_both_areas(ctx, tmp_path):
    text = probe_lef(tmp_path, ctx, output_gate=True)
    assert pin_heads(text)["Y"][2:] == ["    ANTENNADIFFAREA 0.12 LAYER Metal1 ;", "    ANTENNAMODEL OXIDE1 ;",
                                        "      ANTENNAGATEAREA 0.052 LAYER Metal1 ;"]


def test_probe_net_followed_through_metal2(ctx, tmp_path):
    assert antenna(probe_lef(tmp_path, ctx, bridge=True), "A", "GATE") == 0.052
    with pytest.raises(lef.LefError, match="olt_probe pin A is floating"):
        probe_lef(tmp_path, ctx, bridge=True, bridge_via=False)


class KitWithoutLayer:
    def __init__(self, kit, missing):
        self.kit = kit
        self.missing = missing

    def layer(self, name):
        if name.split(".")[0] == self.missing:
            raise KitError(f"layer file {self.kit.layer_file} has no layer {name}")
        return self.kit.layer(name)

    def __getattr__(self, name):
        return getattr(self.kit, name)


def test_probe_area_without_a_kit_layer_refused(ctx, tmp_path):
    with pytest.raises(lef.LefError, match=r"olt_probe\.gds: olt_probe pin A: antenna areas cannot be computed: .*no layer Cont"):
        probe_lef(tmp_path, ctx, kit=KitWithoutLayer(ctx.kit, "Cont"))


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_mux2_1", "sg13g2_dfrbp_1",
                                  "sg13g2_sighold", "sg13g2_antennanp"])
def test_areas_of_kit_cells_equal_the_kit_lef(ctx, name):
    gds = ctx.kit.root / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    text = (ctx.kit.root / KIT_LEF).read_text()
    macro = re.search(rf"^MACRO {name}\n.*?^END {name}$", text, re.MULTILINE | re.DOTALL).group(0)
    region, texts = lef.read_cell(gds, name, ctx.kit)
    layers = lef.net_layers(region)
    labels = {label: (x, y) for label, x, y in texts("Metal1.text")}
    compared = 0
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", macro, re.MULTILINE | re.DOTALL):
        if "USE SIGNAL" not in body:
            continue
        x, y = labels[pin]
        pieces = db.Region([polygon for polygon in layers["Metal1"].each() if polygon.inside(db.Point(x, y))])
        gate, diffusion = lef.antenna_areas(layers, pieces)
        ours = (lef.area(gate) if gate else None, lef.area(diffusion) if diffusion else None)
        kits = tuple((re.findall(rf"ANTENNA{kind}AREA (\S+) LAYER Metal1 ;", body) or [None])[0] for kind in ("GATE", "DIFF"))
        assert ours == kits, (pin, ours, kits)
        compared += 1
    assert compared >= 1
