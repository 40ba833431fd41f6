import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from oltap.cells import CELL_TABLE, read_cells
from oltap.layout import Context, LayoutError, draw
from helpers import write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
GATE = "olt_tg3of5_1"
VIEWS = ["cdl", "gds", "lef"]


@pytest.fixture(scope="module")
def ctx():
    return Context()


@pytest.fixture(scope="module")
def table():
    return tomllib.loads(CELL_TABLE.read_text())


def gate_with(tmp_path, table, **changes):
    path = write_table(tmp_path / "cells.toml", {GATE: {**table[GATE], **changes}})
    return path, read_cells(path)[GATE]


def oltap(*args):
    return subprocess.run([sys.executable, "-m", "oltap", *args], cwd=ROOT, capture_output=True, text=True, timeout=300)


def snapshot(folder):
    """Every file under folder with its bytes and modification time."""
    return {str(path.relative_to(folder)): (path.read_bytes(), path.stat().st_mtime_ns)
            for path in sorted(Path(folder).rglob("*")) if path.is_file()}


def assert_one_line(run, *names):
    assert run.returncode != 0
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, run.stderr
    assert "Traceback" not in run.stderr
    for name in names:
        assert name in lines[0], (name, lines[0])
    return lines[0]


# widths against the kit's rules

def width_cases():
    cases = []
    for key in ("wn", "wp", "sense_wn", "sense_wp"):
        cases += [(key, "under_active", r"Act\.a"), (key, "under_contacted", r"Cnt\.a \+ 2 Cnt\.c"),
                  (key, "off_grid", "off the 5 nm grid")]
    return cases


@pytest.mark.parametrize("key, case, rule", width_cases())
def test_width_names_row_and_field(ctx, table, tmp_path, key, case, rule):
    r = ctx.rules
    value = {"under_active": r.active_width - r.grid, "under_contacted": r.contacted_width - r.grid,
             "off_grid": round(table[GATE][key] * 1000) + 2}[case] / 1000
    path, cell = gate_with(tmp_path, table, **{key: value})
    with pytest.raises(LayoutError, match=rf"\[{GATE}\]: field {key} = {value:g} um .*{rule}") as error:
        draw(cell, ctx)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("key", ["wn", "wp", "sense_wn", "sense_wp"])
def test_contacted_width_draws(ctx, table, tmp_path, key):
    path, cell = gate_with(tmp_path, table, **{key: ctx.rules.contacted_width / 1000})
    shapes, width = draw(cell, ctx)
    assert width > 0


@pytest.mark.parametrize("kind, narrow, wide", [("NMOS", "wn", "sense_wn"), ("PMOS", "wp", "sense_wp")])
def test_widest_device_draws(ctx, table, tmp_path, kind, narrow, wide):
    widest = {"NMOS": 0.675, "PMOS": 1.235}[kind]
    path, cell = gate_with(tmp_path, table, **{narrow: widest, wide: widest})
    draw(cell, ctx)
    past = round(widest + 0.005, 3)
    for key in (narrow, wide):
        path, cell = gate_with(tmp_path, table, **{key: past})
        with pytest.raises(LayoutError, match=rf"\[{GATE}\]: field {key} = {past:g} um brings the {kind}"):
            draw(cell, ctx)


@pytest.mark.parametrize("first, second", [("wn", "sense_wn"), ("sense_wn", "wn"), ("wp", "sense_wp"), ("sense_wp", "wp")])
def test_widest_field_named(ctx, table, tmp_path, first, second):
    too_wide = 0.685 if first.endswith("wn") else 1.245
    wider = round(too_wide + 0.005, 3)
    path, cell = gate_with(tmp_path, table, **{first: wider, second: too_wide})
    with pytest.raises(LayoutError, match=rf"field {first} = {wider:g} um"):
        draw(cell, ctx)


def test_tap_sites(ctx, tmp_path):
    least = ctx.template["tap"]["min_sites"]
    path = write_table(tmp_path / "cells.toml", {"olt_tap": {"family": "tap", "sites": least},
                                                 "olt_tap_short": {"family": "tap", "sites": least - 1}})
    cells = read_cells(path)
    shapes, width = draw(cells["olt_tap"], ctx)
    assert width == least * ctx.template.site
    with pytest.raises(LayoutError, match=rf"{path} row \[olt_tap_short\]: field sites = {least - 1} is under"):
        draw(cells["olt_tap_short"], ctx)


# the draw command

@pytest.mark.parametrize("case, row, field", [
    ("cells_second_row_narrow.toml", "olt_tg3of5_2", "field wn"),
    ("cells_output_vdd.toml", GATE, "field output"),
    ("cells_input_w.toml", GATE, "field inputs"),
])
def test_bad_table_draws_nothing(tmp_path, case, row, field):
    build = tmp_path / "build"
    run = oltap("draw", "--table", str(CASES / case), "--build", str(build))
    assert_one_line(run, str(CASES / case), f"row [{row}]", field)
    assert snapshot(build) == {}


def test_failed_draw_keeps_previous_views(tmp_path):
    build = tmp_path / "build"
    assert oltap("draw", "--build", str(build)).returncode == 0
    before = snapshot(build)
    assert {name.split("/")[0] for name in before} == set(VIEWS)
    assert "gds/olt_tg3of5_1.gds" in before and "lef/olt_fill.lef" in before

    run = oltap("draw", "--table", str(CASES / "cells_second_row_narrow.toml"), "--build", str(build))
    assert_one_line(run, "cells_second_row_narrow.toml", "row [olt_tg3of5_2]", "field wn", "Act.a")
    assert snapshot(build) == before
    assert sorted(path.name for path in build.iterdir()) == VIEWS


def test_debug_keeps_traceback(tmp_path):
    run = oltap("draw", "--debug", "--table", str(CASES / "cells_second_row_narrow.toml"), "--build", str(tmp_path))
    assert run.returncode != 0
    assert "Traceback" in run.stderr
    assert "row [olt_tg3of5_2]: field wn" in run.stderr.strip().splitlines()[-1]


def test_draw_of_some_cells(tmp_path):
    build = tmp_path / "build"
    assert oltap("draw", "--build", str(build)).returncode == 0
    drawn = snapshot(build)
    for path in build.rglob("*.*"):
        path.write_text("before")
    (build / "gds" / "olt_gone.gds").write_text("before")

    assert oltap("draw", "olt_tap", "--build", str(build)).returncode == 0
    after = snapshot(build)
    for name, (content, _) in after.items():
        expected = drawn[name][0] if name.split("/")[1].startswith("olt_tap.") else b"before"
        assert content == expected, name
    assert set(after) == set(drawn) | {"gds/olt_gone.gds"}

    assert oltap("draw", "--build", str(build)).returncode == 0
    assert {name: content for name, (content, _) in snapshot(build).items()} == \
        {name: content for name, (content, _) in drawn.items()}
    assert sorted(path.name for path in build.iterdir()) == VIEWS


def test_draw_of_unknown_cell(tmp_path):
    run = oltap("draw", "olt_nothing", "--build", str(tmp_path))
    assert_one_line(run, "olt_nothing")
    assert snapshot(tmp_path) == {}


def test_dclevels_bad_table(tmp_path):
    out = tmp_path / "dc_levels.md"
    case = CASES / "cells_output_vdd.toml"
    run = oltap("dclevels", "--table", str(case), "--build", str(tmp_path / "build"), "--out", str(out))
    assert_one_line(run, str(case), f"row [{GATE}]", "field output")
    assert not out.exists()


def test_draw_removes_extracted_netlists_of_the_cells_drawn(tmp_path):
    build = tmp_path / "build"
    extracted = build / "extracted"
    extracted.mkdir(parents=True)
    for name in ("olt_tap", "olt_fill", "olt_tg3of5_1"):
        (extracted / f"{name}.spice").write_text("earlier layout")

    assert oltap("draw", "olt_tap", "--build", str(build)).returncode == 0
    assert sorted(path.name for path in extracted.iterdir()) == ["olt_fill.spice", "olt_tg3of5_1.spice"]

    assert oltap("draw", "--build", str(build)).returncode == 0
    assert not extracted.exists()


def test_failed_draw_keeps_extracted_netlists(tmp_path):
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / "olt_tg3of5_1.spice").write_text("earlier layout")
    run = oltap("draw", "--table", str(CASES / "cells_second_row_narrow.toml"), "--build", str(tmp_path / "build"))
    assert run.returncode != 0
    assert (extracted / "olt_tg3of5_1.spice").read_text() == "earlier layout"


# bad rows and paths leave the previous views and no new folder

@pytest.mark.parametrize("case, row, field", [
    ("cells_name_space.toml", "olt tg3of5_1", "the row name must be a letter"),
    ("cells_name_slash.toml", "olt/tg3of5_1", "the row name must be a letter"),
    ("cells_name_kit.toml", "sg13g2_fill_1", "the row name is a cell of the kit's library"),
    ("cells_function_double_operator.toml", GATE, "field function 'A & & B' at position 5"),
    ("cells_function_unbalanced.toml", GATE, "field function '(A&B&C) | (C&D&E' at position 17"),
    ("cells_function_empty.toml", GATE, "field function '' at position 1: the expression is empty"),
])
def test_bad_row_keeps_previous_views(tmp_path, case, row, field):
    build = tmp_path / "build"
    assert oltap("draw", "--build", str(build)).returncode == 0
    before = snapshot(build)
    run = oltap("draw", "--table", str(CASES / case), "--build", str(build))
    assert_one_line(run, str(CASES / case), f"row [{row}]", field)
    assert snapshot(build) == before


def test_failed_draw_into_a_new_folder_leaves_no_folder(tmp_path):
    build = tmp_path / "new" / "build"
    run = oltap("draw", "--table", str(CASES / "cells_second_row_narrow.toml"), "--build", str(build))
    assert_one_line(run, "row [olt_tg3of5_2]", "field wn")
    assert list(tmp_path.iterdir()) == []


def test_failed_draw_into_an_old_folder_keeps_it(tmp_path):
    build = tmp_path / "build"
    (build / "empty").mkdir(parents=True)
    run = oltap("draw", "--table", str(CASES / "cells_second_row_narrow.toml"), "--build", str(build))
    assert run.returncode != 0
    assert sorted(path.name for path in build.iterdir()) == ["empty"]


@pytest.mark.parametrize("command", [["draw"], ["characterise"], ["dclevels"], ["block"], ["size", "olt_tg3of5_1"]])
@pytest.mark.parametrize("below", ["", "sub"])
def test_build_naming_a_file(tmp_path, command, below):
    path = tmp_path / "build"
    path.write_text("a file")
    build = path / below if below else path
    run = oltap(*command, "--build", str(build))
    line = assert_one_line(run, f"--build {build}", f"{path} is a file, not a folder")
    assert line.startswith(f"oltap {command[0]}: ")
    assert path.read_text() == "a file"


def test_failed_dclevels_leaves_no_empty_folder(tmp_path):
    # a kit whose ngspice set-up is missing: every other part of it is the real kit's
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    real = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    (kit / "libs.tech").mkdir(parents=True)
    (kit / "libs.ref").symlink_to(real / "libs.ref")
    (kit / "libs.tech" / "klayout").symlink_to(real / "libs.tech" / "klayout")
    build = tmp_path / "build"
    out = tmp_path / "dc_levels.md"
    run = subprocess.run([sys.executable, "-m", "oltap", "dclevels", "--build", str(build), "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=300,
                         env={**os.environ, "PDK_ROOT": str(tmp_path / "pdk")})
    assert_one_line(run, ".spiceinit")
    assert not build.exists()
    assert not out.exists()
