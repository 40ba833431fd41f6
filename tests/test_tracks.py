import re
import types

import pytest

from oltap import ROOT
from oltap.block import BlockError
from oltap.block.tracks import LAYERS, check_tracks, lef_tracks, read_lef_words
from oltap.kit import Kit, KitError

CASES = ROOT / "tests" / "cases" / "tracks"
GOOD = (CASES / "good.tcl").read_text()


@pytest.fixture(scope="module")
def kit():
    return Kit()


def test_lef_directions(kit):
    assert [lef_tracks(kit, layer)[0] for layer in LAYERS] == ["HORIZONTAL", "VERTICAL"] * 3 + ["HORIZONTAL"]
    assert lef_tracks(kit, "Metal2") == ("VERTICAL", 0.48, 0.0)
    assert lef_tracks(kit, "Metal3") == ("HORIZONTAL", 0.42, 0.0)
    with pytest.raises(KitError, match="has no LAYER Metal9"):
        read_lef_words(kit, "Metal9", ["DIRECTION"])
    with pytest.raises(KitError, match="layer Via1 is of TYPE CUT, not ROUTING"):
        lef_tracks(kit, "Via1")


def test_lef_missing(tmp_path):
    with pytest.raises(KitError, match="technology LEF missing"):
        check_tracks(CASES / "good.tcl", types.SimpleNamespace(root=tmp_path))


def test_block_script(kit):
    assert check_tracks(ROOT / "block" / "olt_osf5" / "make_tracks.tcl", kit) == []


def test_good(kit):
    assert check_tracks(CASES / "good.tcl", kit) == []


def test_swapped(kit):
    problems = check_tracks(CASES / "swapped.tcl", kit)
    assert len(problems) == 2
    assert re.search(r"line 4: Metal2 is VERTICAL, and its -x_pitch 0\.42 is not the technology LEF's PITCH 0\.48$",
                     problems[0])
    assert re.search(r"line 5: Metal3 is HORIZONTAL, and its -y_pitch 0\.48 is not the technology LEF's PITCH 0\.42$",
                     problems[1])


@pytest.mark.parametrize("name, expected", [
    ("offset_x", r"line 4: Metal2 is VERTICAL, and its -x_offset 0\.01 is not the technology LEF's OFFSET 0$"),
    ("offset_y", r"line 11: TopMetal2 is HORIZONTAL, and its -y_offset 2\.01 is not the technology LEF's OFFSET 2$"),
])
def test_offset(kit, name, expected):
    problems = check_tracks(CASES / f"{name}.tcl", kit)
    assert len(problems) == 1 and re.search(expected, problems[0])


def test_missing_layer(kit):
    problems = check_tracks(CASES / "missing_layer.tcl", kit)
    assert problems == [f"{CASES / 'missing_layer.tcl'}: no make_tracks for Metal4"]


def test_twice(kit):
    problems = check_tracks(CASES / "twice.tcl", kit)
    assert problems == [f"{CASES / 'twice.tcl'} line 10: Metal5 has tracks already from line 9"]


def test_other_layer(kit, tmp_path):
    script = tmp_path / "other.tcl"
    script.write_text(GOOD + "make_tracks GatPoly -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n")
    problems = check_tracks(script, kit)
    assert len(problems) == 1 and "line 12: GatPoly is not one of the routing layers" in problems[0]


def test_garbled(kit):
    path = CASES / "garbled.tcl"
    with pytest.raises(BlockError, match=re.escape(f"{path} line 5: field 10 -y_pitch '0.42um' is not a positive number")):
        check_tracks(path, kit)


@pytest.mark.parametrize("line, expected", [
    ("make_track Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42", "field 1 'make_track' is not make_tracks"),
    ("make_tracks", "field 2 is not a layer name"),
    ("make_tracks -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42", "field 2 is not a layer name"),
    ("make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0", "no -y_pitch"),
    ("make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch", "field 9 -y_pitch has no value"),
    ("make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42",
     "field 7 -x_pitch is given twice"),
    ("make_tracks Metal3 -x_offset 0.0 -x_step 0.48 -y_offset 0.0 -y_pitch 0.42", "field 5 '-x_step' is not one of"),
    ("make_tracks Metal3 -x_offset nan -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42", "field 4 -x_offset 'nan' is not a number"),
    ("make_tracks Metal3 -x_offset 0.0 -x_pitch 0 -y_offset 0.0 -y_pitch 0.42", "field 6 -x_pitch '0' is not a positive number"),
    ("make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42 ;# pitches", "field 11 ';#' is not one of"),
])
def test_garbled_forms(kit, tmp_path, line, expected):
    script = tmp_path / "garbled.tcl"
    script.write_text(GOOD.replace("make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42", line))
    with pytest.raises(BlockError, match=re.escape(f"{script} line 5: {expected}")):
        check_tracks(script, kit)


def test_missing_script(kit, tmp_path):
    with pytest.raises(BlockError, match=re.escape(f"missing track script {tmp_path / 'none.tcl'}")):
        check_tracks(tmp_path / "none.tcl", kit)
