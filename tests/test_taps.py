import argparse
import json
import math
import re
import tempfile
from pathlib import Path

import klayout.db as db
import numpy
import pytest

from oltap import ROOT
from oltap.block import taps
from oltap.kit import default_kit

CASES = ROOT / "tests" / "cases" / "taps"
NM = 0.002


def standin_gate(folder):
    """A tapless gate of fixed geometry named olt_tg3of5_1, so that the hand figures below do not follow the
    sizes of the drawn cell: one PMOS and one NMOS active box, a gate across both, and the template's NWell
    and pSD band. olt_tap and olt_fill are the drawn ones, whose geometry does not depend on any size."""
    import gdstk

    kit = default_kit()
    layer = {name: kit.layer(name) for name in ("Activ", "GatPoly", "pSD", "NWell")}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    gate = library.new_cell("olt_tg3of5_1")
    gate.add(gdstk.rectangle((0.235, 2.100), (3.595, 3.300), *layer["Activ"]))
    gate.add(gdstk.rectangle((0.235, 0.480), (3.595, 0.980), *layer["Activ"]))
    gate.add(gdstk.rectangle((1.0, 0.3), (1.13, 3.45), *layer["GatPoly"]))
    gate.add(gdstk.rectangle((-0.24, 1.75), (4.08, 4.17), *layer["NWell"]))
    gate.add(gdstk.rectangle((-0.07, 1.76), (3.91, 3.60), *layer["pSD"]))
    library.write_gds(folder / "olt_tg3of5_1.gds")
    (folder / "olt_tg3of5_1.lef").write_text(
        "MACRO olt_tg3of5_1\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN olt_tg3of5_1 0 0 ;\n  SIZE 3.84 BY 3.78 ;\n"
        "  SITE CoreSite ;\nEND olt_tg3of5_1\nEND LIBRARY\n")
    return folder / "olt_tg3of5_1.lef", folder / "olt_tg3of5_1.gds"


STANDIN = standin_gate(Path(tempfile.mkdtemp(prefix="taps_standin_")))
LEFS = sorted(p for p in (ROOT / "build" / "lef").glob("*.lef") if p.stem != "olt_tg3of5_1") + [STANDIN[0]]
GDS = sorted(p for p in (ROOT / "build" / "gds").glob("*.gds") if p.stem != "olt_tg3of5_1") + [STANDIN[1]]


@pytest.fixture(scope="module", autouse=True)
def drawn():
    names = {path.stem for path in LEFS} & {path.stem for path in GDS}
    if not {"olt_tap", "olt_tg3of5_1", "olt_fill"} <= names:
        pytest.fail("build/lef and build/gds lack olt_tap or olt_fill: run make draw")


def args(path, out=None, lefs=LEFS, gds=GDS):
    return argparse.Namespace(def_path=str(path), lef=[str(p) for p in lefs], gds=[str(p) for p in gds],
                              out=None if out is None else str(out))


def figures(path, lefs=LEFS, gds=GDS):
    _, found, _, _ = taps.measure(path, lefs, gds)
    return {rule: (round(figure, 4), instance.name) for rule, (figure, instance, _) in found.items()}


def reversed_components(path, folder):
    lines = path.read_text().splitlines()
    entries = [index for index, line in enumerate(lines) if line.lstrip().startswith("- ")]
    for index, line in zip(entries, reversed([lines[index] for index in entries])):
        lines[index] = line
    copy = folder / path.name
    copy.write_text("\n".join(lines) + "\n")
    return copy


# olt_tg3of5_1 at X: PMOS box 0.235..3.595 by 2.100..3.300 and NMOS box 0.235..3.595 by 0.480..0.980 um.
# olt_tap at 0: N tie 0..0.96 by 3.63..3.93 and P tie 0..0.96 by -0.15..0.15 um. The farthest corner of
# the PMOS box from the N tie is (X + 3.595, 2.100), so LU.a = hypot(X + 2.635, 1.530).
@pytest.mark.parametrize("name, expected", [("lua_past", math.hypot(17.311 + 2.635, 1.53)),
                                            ("lua_inside", math.hypot(17.301 + 2.635, 1.53))])
def test_lua_limit(name, expected, capsys):
    assert round(expected, 4) == {"lua_past": 20.0046, "lua_inside": 19.9946}[name]
    figure, instance = figures(CASES / f"{name}.def")["LU.a"]
    assert instance == "gate" and figure == pytest.approx(expected, abs=NM)
    if expected > 20:
        message = r"LU\.a: active of gate \(olt_tg3of5_1 at 17\.311 0\.000 N\) is 20\.004"
        with pytest.raises(taps.TapError, match=message):
            taps.main(args(CASES / f"{name}.def"))
    else:
        taps.main(args(CASES / f"{name}.def"))
        assert "LU.a: largest 19.995 um at gate" in capsys.readouterr().out


# olt_tap flipped (FS) in the row above: its P tie is 7.41..7.71 um, so the NMOS corner (X + 3.595, 0.480)
# is hypot(X + 2.635, 6.930) from it, and the N tie under the shared VDD rail keeps LU.a below 19 um.
@pytest.mark.parametrize("name, expected", [("lub_past", math.hypot(16.131 + 2.635, 6.93)),
                                            ("lub_inside", math.hypot(16.121 + 2.635, 6.93))])
def test_lub_limit(name, expected):
    assert round(expected, 4) == {"lub_past": 20.0047, "lub_inside": 19.9953}[name]
    found = figures(CASES / f"{name}.def")
    assert found["LU.b"][0] == pytest.approx(expected, abs=NM)
    assert found["LU.a"][0] < 19
    if expected > 20:
        with pytest.raises(taps.TapError, match=r"LU\.b: active of gate .* is 20\.004"):
            taps.main(args(CASES / f"{name}.def"))
    else:
        taps.main(args(CASES / f"{name}.def"))


@pytest.mark.parametrize("line, shifted", [("ORIGIN 0 0 ;", "ORIGIN 0.48 0 ;"),
                                           ("FOREIGN olt_tap 0 0 ;", "FOREIGN olt_tap 0.48 0 ;")])
def test_lef_origin_and_foreign_shift_the_shapes(line, shifted, tmp_path):
    # either moves olt_tap's ties 0.48 um to the right within its box
    lef = tmp_path / "olt_tap.lef"
    lef.write_text((ROOT / "build" / "lef" / "olt_tap.lef").read_text().replace(line, shifted))
    lefs = [path for path in LEFS if path.stem != "olt_tap"] + [lef]
    assert figures(CASES / "lua_inside.def", lefs)["LU.a"][0] == pytest.approx(math.hypot(17.301 + 2.155, 1.53), abs=NM)


def test_nearer_tap_counts_in_either_order(tmp_path):
    # gate at 4.8 with taps at 0 and 11.04: the right one is nearer (6.005 um against 7.435 um in x)
    expected = {"LU.a": (round(math.hypot(6.005, 1.53), 4), "gate"),
                "LU.b": (round(math.hypot(6.005, 0.83), 4), "gate")}
    path = CASES / "two_taps.def"
    assert figures(path) == expected
    assert figures(reversed_components(path, tmp_path)) == expected


def test_farther_gate_is_reported_in_either_order(tmp_path):
    # gates at 2.4 and 8.64 with the tap at 0
    expected = {"LU.a": (round(math.hypot(11.275, 1.53), 4), "gate_far"),
                "LU.b": (round(math.hypot(11.275, 0.83), 4), "gate_far")}
    path = CASES / "two_gates.def"
    assert figures(path) == expected
    assert figures(reversed_components(path, tmp_path)) == expected


def test_flipped_row():
    # gate FS at (4.8, 3.78): PMOS 5.035..8.395 by 4.260..5.460 and NMOS by 6.580..7.080 um, the tap N at 0
    found = figures(CASES / "flipped.def")
    assert found["LU.a"][0] == pytest.approx(math.hypot(8.395 - 0.96, 5.46 - 3.93), abs=NM)
    assert found["LU.b"][0] == pytest.approx(math.hypot(8.395 - 0.96, 7.08 - 0.15), abs=NM)


@pytest.mark.parametrize("place, lua, lub", [("( 4800 3780 ) S", 7.445, 7.08 - 0.15),
                                             ("( 4800 0 ) FN", 7.445, 0.98 - 0.15)])
def test_rotated_and_mirrored_in_x(place, lua, lub, tmp_path):
    # mirrored in x the gate's active reaches 8.405 um, 10 nm farther than in N or FS
    path = tmp_path / "turned.def"
    path.write_text((CASES / "flipped.def").read_text().replace("( 4800 3780 ) FS", place))
    found = figures(path)
    assert found["LU.a"][0] == pytest.approx(math.hypot(lua, 1.53), abs=NM)
    assert found["LU.b"][0] == pytest.approx(math.hypot(lua, lub), abs=NM)


def test_n_tie_of_another_well_does_not_count():
    # tap_2, two rows up, is nearer the gate than tap_0 but lies in another NWell
    found = figures(CASES / "other_well.def")
    assert found["LU.a"][0] == pytest.approx(math.hypot(13.195 - 0.96, 1.53), abs=NM)
    assert found["LU.b"][0] == pytest.approx(math.hypot(11.04 - 9.835, 7.41 - 0.48), abs=NM)
    with pytest.raises(taps.TapError, match=r"LU\.a: active of gate \(olt_tg3of5_1 at 9\.600 0\.000 N\) has no N tie"):
        taps.main(args(CASES / "other_well_only.def"))


def kit_views():
    cells = default_kit().root / "libs.ref/sg13g2_stdcell"
    return [cells / "lef/sg13g2_stdcell.lef"], [cells / "gds/sg13g2_stdcell.gds"]


def test_kit_inverter_carries_its_own_ties():
    _, found, _, count = taps.measure(CASES / "kit_inv.def", *kit_views())
    assert {rule: round(figure, 4) for rule, (figure, _, _) in found.items()} == {"LU.a": 1.555, "LU.b": 1.18}
    assert count == 1


def test_active_without_gate_is_not_judged():
    # sg13g2_fill_1 beside the inverter has an N+ finger out of pSD and no gate on it
    _, found, _, count = taps.measure(CASES / "kit_fill.def", *kit_views())
    assert (found["LU.a"][2], found["LU.b"][2], count) == (1, 1, 2)


def test_tie_is_measured_to_its_rectangles():
    # an L-shaped tie whose bounding box would cover the active
    tie = db.Region(db.Polygon([db.Point(x, y) for x, y in
                                ((0, 0), (10000, 0), (10000, 1000), (1000, 1000), (1000, 10000), (0, 10000))]))
    active = numpy.array([[9.0, 9.0, 9.5, 9.5]])
    assert taps.figures(active, taps.tie_boxes(tie))[0] == pytest.approx(8.5)


@pytest.mark.parametrize("name, message", [("no_tap", r"LU\.a: active of gate .* has no N tie in its NWell"),
                                           ("no_active", r"LU\.a: no MOS active to judge")])
def test_nothing_to_measure_fails(name, message):
    with pytest.raises(taps.TapError, match=message):
        taps.main(args(CASES / f"{name}.def"))


@pytest.mark.parametrize("name, line, field", [
    ("garbled", 8, "y of gate"),
    ("count_mismatch", 6, "COMPONENTS count"),
    ("unknown_master", 8, "master of gate"),
    ("unplaced", 8, "placement of gate"),
    ("rotated", 9, "orientation of gate"),
    ("no_components", 6, "COMPONENTS"),
    ("outside_die", 8, "location of gate")])
def test_bad_def_names_file_line_and_field(name, line, field):
    path = CASES / f"{name}.def"
    with pytest.raises(taps.TapError, match=re.escape(f"{path}:{line}: {field}:")):
        taps.main(args(path))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(taps.TapError, match="DEF file missing"):
        taps.main(args(tmp_path / "none.def"))
    with pytest.raises(taps.TapError, match="LEF file missing"):
        taps.main(args(CASES / "lua_inside.def", lefs=[tmp_path / "none.lef"]))
    with pytest.raises(taps.TapError, match="no cell olt_tap"):
        taps.main(args(CASES / "lua_inside.def", gds=[path for path in GDS if path.stem != "olt_tap"]))


def test_report_written_only_on_pass(tmp_path):
    out = tmp_path / "taps.json"
    taps.main(args(CASES / "lua_inside.def", out))
    report = json.loads(out.read_text())
    assert report["instances"] == 36 and report["taps"] == 1
    assert report["rules"]["LU.a"] == {"limit_um": 20.0, "largest_um": 19.9946, "instance": "gate",
                                       "master": "olt_tg3of5_1", "judged": 1}

    with pytest.raises(taps.TapError):
        taps.main(args(CASES / "lua_past.def", out))
    assert not out.exists()


def test_arguments():
    parser = argparse.ArgumentParser()
    taps.add_arguments(parser)
    parsed = parser.parse_args(["block.def", "--lef", "a.lef", "b.lef", "--gds", "a.gds", "--lef", "c.lef"])
    assert (parsed.def_path, parsed.lef, parsed.gds, parsed.out) == ("block.def", ["a.lef", "b.lef", "c.lef"],
                                                                      ["a.gds"], None)


def long_active_case(folder):
    """A 30 um NMOS active whose near end is 14.5 um and far end 44.5 um from the only substrate tie.

    The kit deck's LU.b flags an N+ active only when no part of it lies within 20 um of a tie, so it
    passes this layout; the rule asks for any portion of the active, which the check judges."""
    import gdstk

    kit = default_kit()
    layer = {name: kit.layer(name) for name in ("Activ", "GatPoly", "pSD", "NWell")}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    mos = library.new_cell("long_nmos")
    mos.add(gdstk.rectangle((0, 0.5), (30, 1.0), *layer["Activ"]))
    mos.add(gdstk.rectangle((1, 0.3), (1.13, 1.2), *layer["GatPoly"]))
    # a PMOS with its own N tie at the left end, so that LU.a has something to judge
    mos.add(gdstk.rectangle((0, 2.0), (2, 3.9), *layer["NWell"]))
    mos.add(gdstk.rectangle((0.2, 2.3), (1.2, 2.8), *layer["Activ"]))
    mos.add(gdstk.rectangle((0.6, 2.1), (0.73, 3.0), *layer["GatPoly"]))
    mos.add(gdstk.rectangle((0, 2.2), (1.4, 2.9), *layer["pSD"]))
    mos.add(gdstk.rectangle((0.2, 3.5), (1.2, 3.8), *layer["Activ"]))
    tie = library.new_cell("ptie")
    tie.add(gdstk.rectangle((0, -0.15), (0.96, 0.15), *layer["Activ"]))
    tie.add(gdstk.rectangle((-0.1, -0.3), (1.06, 0.3), *layer["pSD"]))
    library.write_gds(folder / "long.gds")
    (folder / "long.lef").write_text("".join(
        f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN {name} 0 0 ;\n  SIZE {width} BY 3.78 ;\n"
        f"  SITE CoreSite ;\nEND {name}\n" for name, width in (("long_nmos", 30.24), ("ptie", 0.96))) + "END LIBRARY\n")
    (folder / "long.def").write_text(
        "VERSION 5.8 ;\nDESIGN long ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 48000 3780 ) ;\n"
        "COMPONENTS 2 ;\n    - tie ptie + PLACED ( 0 0 ) N ;\n    - mos long_nmos + PLACED ( 15480 0 ) N ;\n"
        "END COMPONENTS\nEND DESIGN\n")
    return folder / "long.def", [folder / "long.lef"], [folder / "long.gds"]


def test_long_active_judged_at_its_far_end(tmp_path):
    path, lefs, gds = long_active_case(tmp_path)
    _, found, _, _ = taps.measure(path, lefs, gds)
    figure, instance, _ = found["LU.b"]
    # far corner (45.48, 1.0) to the tie box's corner (0.96, 0.15)
    assert instance.name == "mos" and figure == pytest.approx(math.hypot(45.48 - 0.96, 1.0 - 0.15), abs=NM)
    with pytest.raises(taps.TapError, match=r"LU\.b: active of mos"):
        taps.main(args(path, lefs=lefs, gds=gds))


def test_block_without_nwell_fails(tmp_path):
    path, lefs, gds = long_active_case(tmp_path)
    import gdstk

    library = gdstk.read_gds(gds[0])
    layer = default_kit().layer("NWell")
    for cell in library.cells:
        cell.filter([layer])
    library.write_gds(gds[0])
    with pytest.raises(taps.TapError, match=r"LU\.a: no MOS active to judge"):
        taps.measure(path, lefs, gds)
