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
from oltap.cells import CELL_TABLE, evaluate, read_cells
from oltap.kit import default_kit
from oltap.layout import Context, write_gds

CASES = Path(__file__).with_name("cases")
GATE = "olt_tg3of5_1"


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


def test_verilog_function_in_icarus(cells, row, tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    model = verilog.write(cells[GATE], tmp_path)
    program = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-o", str(program), str(CASES / f"{GATE}_tb.v"), str(model)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)

    seen = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"([01]{5}) ([01xz])", line.strip())
        if match:
            seen[match.group(1)] = match.group(2)
    assert len(seen) == 32, run.stdout
    for bits in itertools.product("01", repeat=5):
        values = {pin: int(bit) for pin, bit in zip(row["inputs"], bits)}
        assert seen["".join(bits)] == str(evaluate(row["function"], values)), bits


def macro_of(text):
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.MULTILINE)
    site = re.search(r"^\s*SITE (\S+) ;", text, re.MULTILINE)
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1$", text, re.MULTILINE | re.DOTALL):
        layers = re.findall(r"LAYER (\S+) ;", body)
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


def track_windows(rects, rules, pitch, cell_width):
    """Track positions where a Via1 with its Metal1 enclosures fits inside the pin's rectangles."""
    half = rules.via1 // 2 + rules.m1_over_via1
    tall = rules.via1 + 2 * rules.m1_endcap_via1
    pin = db.Region()
    for rect in rects:
        pin.insert(db.Box(*rect))
    pin.merge()
    found = []
    for x in range(0, cell_width + 1, pitch):
        for y in sorted({r[1] for r in rects}):
            if (db.Region(db.Box(x - half, y, x + half, y + tall)) - pin).is_empty():
                found.append((x, y))
                break
    return found


def test_signal_pins_reach_tracks(lefs, cells, ctx):
    width, height, site, pins = macro_of(lefs[GATE])
    rules = ctx.rules
    assert rules.via1 // 2 + rules.m1_over_via1 == 105 and rules.via1 + 2 * rules.m1_endcap_via1 == 290
    for pin in [*cells[GATE].inputs, cells[GATE].output]:
        layers, rects = pins[pin]
        assert track_windows(rects, rules, 480, round(width * 1000)), f"{pin} covers no Metal2 track"


def test_track_window_one_step_short(ctx):
    rules = ctx.rules
    assert track_windows([(375, 1000, 585, 1290)], rules, 480, 960) == [(480, 1000)]
    assert track_windows([(380, 1000, 585, 1290)], rules, 480, 960) == []
    assert track_windows([(375, 1000, 580, 1290)], rules, 480, 960) == []
    assert track_windows([(375, 1000, 585, 1285)], rules, 480, 960) == []
    assert track_windows([(375, 1000, 480, 1290), (480, 1000, 585, 1290)], rules, 480, 960) == [(480, 1000)]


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
