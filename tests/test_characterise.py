import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import pytest

from oltap import ROOT, spice
from oltap.cells import evaluate, read_cells
from oltap.characterise import CharacteriseError, command, library, liberty, model, runs, setup, stimulus
from oltap.characterise.runs import Edge, Point, Result
from oltap.characterise.stimulus import Thresholds

CASES = Path(__file__).parent / "cases"
BUILD = ROOT / "build"
CELL = "olt_tg3of5_1"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
COMMITTED_LIBERTY = ROOT / "lib" / f"oltap_{TYPICAL}.lib"
COMMITTED_VERILOG = ROOT / "verilog" / f"{CELL}.v"
DC_LEVELS = ROOT / "doc" / "dc_levels.md"
PROBE_RUN = CASES / "characterise_probe_run.out"
LEAKAGE_RUN = CASES / "characterise_leakage_run.out"
WRONG_FUNCTION = CASES / "characterise_cells_wrong_function.toml"
PROBE_STATE = {"B": 0, "C": 0, "D": 1, "E": 1}
PROBE_POINT = Point(0.0186, 0.001)


@pytest.fixture(scope="module")
def cell():
    return read_cells()[CELL]


@pytest.fixture(scope="module")
def corners():
    return setup.read_corners()


@pytest.fixture(scope="module")
def thresholds():
    return Thresholds.from_kit(liberty.read_kit(library.kit_liberty(TYPICAL)))


@pytest.fixture(scope="module")
def waveform():
    return setup.read_waveform()


def state_of(name):
    return {pair.split("=")[0]: int(pair.split("=")[1]) for pair in name.split()}


# slowest state and worst tables

def result(state, point, rise, fall, transition=0.05, energy=0.001):
    return Result(state, point, Edge(rise, transition, energy, 0.002), Edge(fall, transition, energy, 0.002),
                  static_low=1e-4, static_high=2e-4)


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_state_unequal_both_orders(slow_first):
    states = ["B=1 C=1", "D=1 E=1"] if slow_first else ["D=1 E=1", "B=1 C=1"]
    slow = "B=1 C=1"
    points = [Point(0.05, 0.005), Point(0.5, 0.1)]
    results = [result(state, point, 0.12 if state == slow else 0.10, 0.13 if state == slow else 0.11)
               for state in states for point in points]
    assert library.slowest_states(results, states) == [slow]


@pytest.mark.parametrize("first", ["B=1 C=1", "D=1 E=1"])
def test_slowest_states_crossing_over_the_grid_both_chosen(first):
    states = [first, *({"B=1 C=1", "D=1 E=1"} - {first})]
    near, far = Point(0.05, 0.005), Point(0.5, 0.1)
    delays = {("B=1 C=1", near): 0.12, ("D=1 E=1", near): 0.10, ("B=1 C=1", far): 0.40, ("D=1 E=1", far): 0.45}
    results = [result(state, point, delays[(state, point)], 0.2) for state in states for point in (near, far)]
    chosen = library.slowest_states(results, states)
    assert sorted(chosen) == ["B=1 C=1", "D=1 E=1"]


def test_slowest_states_fall_alone_decides():
    states = ["B=1 C=1", "D=1 E=1"]
    point = Point(0.05, 0.005)
    results = [result("B=1 C=1", point, 0.12, 0.10), result("D=1 E=1", point, 0.10, 0.13)]
    assert library.slowest_states(results, states) == ["B=1 C=1", "D=1 E=1"]


def test_worst_tables_take_the_larger_entry_of_crossing_states():
    grid = library.Grid((0.05, 0.5), (0.005, 0.1))
    one, two = {}, {}
    for row, slew in enumerate(grid.slews):
        for column, load in enumerate(grid.loads):
            point = Point(slew, load)
            crossed = (row + column) % 2 == 0
            high, low = 1.0 + row + 10 * column, 0.5 + row + 10 * column
            one[point] = Result("B=1 C=1", point, Edge(high if crossed else low, 2 * high if crossed else 2 * low,
                                                       -high if crossed else -low, 0.002),
                                Edge(low if crossed else high, 3 * low if crossed else 3 * high,
                                     4 * low if crossed else 4 * high, 0.002), 1e-4, 2e-4)
            two[point] = Result("D=1 E=1", point, Edge(low if crossed else high, 2 * low if crossed else 2 * high,
                                                       -low if crossed else -high, 0.002),
                                Edge(high if crossed else low, 3 * high if crossed else 3 * low,
                                     4 * high if crossed else 4 * low, 0.002), 1e-4, 2e-4)
    tables = library.worst_tables({"B=1 C=1": one, "D=1 E=1": two}, grid)
    for row in range(2):
        for column in range(2):
            high = 1.0 + row + 10 * column
            low = 0.5 + row + 10 * column
            assert tables["cell_rise"][row][column] == high
            assert tables["cell_fall"][row][column] == high
            assert tables["rise_transition"][row][column] == 2 * high
            assert tables["fall_transition"][row][column] == 3 * high
            assert tables["rise_power"][row][column] == -low
            assert tables["fall_power"][row][column] == 4 * high


# the kit's Liberty through the characteriser

def characterise(tmp_path, *arguments, build=None):
    build = build or tmp_path / "build"
    done = subprocess.run([sys.executable, "-m", "oltap", "characterise", *arguments, "--build", str(build)],
                          capture_output=True, text=True, timeout=120, cwd=tmp_path)
    return done, build


def assert_one_line_and_no_liberty(done, build, *named):
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    for text in named:
        assert text in lines[0]
    assert not list((build / "lib").glob("*.lib"))


def test_corner_without_kit_liberty_fails_naming_the_file(tmp_path):
    done, build = characterise(tmp_path, "--limits", str(CASES / "characterise_limits_nokit.toml"))
    assert_one_line_and_no_liberty(done, build, str(library.kit_liberty("nokit_1p20V_25C")), "missing")


def test_kit_without_delay_template_stops_naming_it(tmp_path, monkeypatch, cell, corners, waveform):
    case = CASES / "characterise_kit_no_delay_template.lib"
    read = liberty.read_kit
    monkeypatch.setattr(liberty, "read_kit", lambda path: read(case))
    with pytest.raises(CharacteriseError) as error:
        library.characterise_cell(cell, BUILD / "extracted" / f"{CELL}.spice", BUILD / "lef" / f"{CELL}.lef",
                                  [corners[TYPICAL]], waveform, tmp_path / "runs")
    assert "TIMING_DELAY_7x7ds1" in str(error.value) and str(case) in str(error.value)
    assert not (tmp_path / "runs").exists()


# garbled or truncated ngspice output

def probe_text(**changes):
    """The canned run with some printed values replaced, by field name; None drops the value."""
    lines = PROBE_RUN.read_text().splitlines()
    number = next(index for index, line in enumerate(lines) if line.startswith("P 1 "))
    values = lines[number].split()[2:]
    for key, value in changes.items():
        values[runs.FIELDS.index(key)] = value
    lines[number] = " ".join(["P", "1", *(value for value in values if value is not None)])
    return "\n".join(lines) + "\n"


def result_line(text):
    return next(line for line in text.splitlines() if line.startswith("P "))


def test_canned_run_reads():
    rows = runs.read_rows(probe_text(), "P", 1, len(runs.FIELDS), "case")
    assert rows[0][0] == 6.49807e-11 and rows[0][-1] == 0.000303688


@pytest.mark.parametrize("garble, message", [
    ("missing", "0 of 1 results printed"),
    ("second missing", "1 of 2 results printed"),
    ("short", "garbled result line"),
    ("empty value", "garbled result line"),
    ("word", "not a number"),
    ("nan", "not a number"),
    ("inf", "not a number"),
    ("out of order", "result 2 out of order"),
    ("repeated", "result 1 out of order"),
])
def test_read_rows_garbled(garble, message):
    text = probe_text()
    line = result_line(text)
    count = 1
    if garble == "missing":
        text = text.replace(line, "")
    elif garble == "second missing":
        count = 2
    elif garble == "short":
        text = text.replace(line, line.rsplit(" ", 1)[0])
    elif garble == "empty value":
        text = probe_text(q_in_rise=None)
    elif garble == "word":
        text = probe_text(i_high="abc")
    elif garble == "nan":
        text = probe_text(d_in_rise="nan")
    elif garble == "inf":
        text = probe_text(q_fall="-inf")
    elif garble == "out of order":
        text = text.replace(line, line.replace("P 1 ", "P 2 ") + "\n" + line)
        count = 2
    elif garble == "repeated":
        text = text.replace(line, line + "\n" + line)
        count = 2
    with pytest.raises(CharacteriseError, match=message) as error:
        runs.read_rows(text, "P", count, len(runs.FIELDS), "case deck")
    assert str(error.value).startswith("case deck: ")


def probe_results(text, cell, corners, waveform, thresholds):
    arc = runs.arcs(cell)[0]
    return runs.timing_results(text, cell, arc, [(PROBE_STATE, PROBE_POINT)], corners[TYPICAL], waveform,
                               thresholds, "case deck", "P")


def test_canned_run_gives_figures(cell, corners, waveform, thresholds):
    found, = probe_results(probe_text(), cell, corners, waveform, thresholds)
    assert found.state == "B=0 C=0 D=1 E=1" and found.point == PROBE_POINT
    assert found.rise.delay == pytest.approx(0.0649807, rel=1e-12)
    assert found.fall.delay == pytest.approx(0.068917, rel=1e-12)
    assert found.rise.capacitance == pytest.approx(2.06766e-15 / 1.2 * 1e12, rel=1e-12)
    assert found.static_low == pytest.approx(0.000220222) and found.static_high == pytest.approx(0.000237415)


@pytest.mark.parametrize("changes, message", [
    ({"y_high": "0.9"}, "output is at 0.9 V, not settled, after the rising input"),
    ({"y_after": "0.3"}, "output is at 0.3 V, not settled, after the falling input"),
    ({"i_high_early": "-0.000230"}, "supply current has not settled after the rising input"),
    ({"i_after_early": "-0.000210"}, "supply current has not settled after the falling input"),
    ({"q_in_rise": "2.06766E-15"}, "input source's charge has the wrong sign"),
    ({"q_in_fall": "-2.06826E-15"}, "input source's charge has the wrong sign"),
    ({"q_in_rise": "0", "q_in_fall": "0"}, "input source's charge"),
])
def test_timing_results_unsettled_or_wrong_sign(cell, corners, waveform, thresholds, changes, message):
    with pytest.raises(CharacteriseError, match=message) as error:
        probe_results(probe_text(**changes), cell, corners, waveform, thresholds)
    assert "state B=0 C=0 D=1 E=1, slew 0.0186 ns, load 0.001 pF" in str(error.value)


def test_timing_results_output_transition_undoes_the_slew_derate(cell, corners, waveform, thresholds):
    derated = dataclasses.replace(thresholds, derate=0.5)
    found, = probe_results(probe_text(), cell, corners, waveform, derated)
    assert found.rise.transition == pytest.approx(0.0360203 / 0.5, rel=1e-12)


RC_RUN = """* oltap test of a failed measure
vin a 0 pwl(0 0 2p 1)
r1 a b 1k
c1 b 0 1f
.control
{runs}
.endc
.end
"""
RC_MEASURE = """echo "TRUN {number}"
tran 0.1p 5p
meas tran tx when v(b)={level} rise=1
echo "T {number} $&tx"
"""


def rc_deck(levels):
    return RC_RUN.format(runs="".join(RC_MEASURE.format(number=number, level=level)
                                      for number, level in enumerate(levels, 1)))


def test_failed_measure_names_the_run(tmp_path):
    plan = ((PROBE_STATE, Point(0.05, 0.005)),)
    with pytest.raises(CharacteriseError) as error:
        runs.run_deck(rc_deck([5]), tmp_path, "T", plan, "case deck")
    assert str(error.value).startswith("case deck, state B=0 C=0 D=1 E=1, slew 0.05 ns, load 0.005 pF: run 1 of 1 failed")


def test_failed_measure_of_an_earlier_run_names_that_run(tmp_path):
    plan = ((PROBE_STATE, Point(0.05, 0.005)), ({"B": 1, "C": 1, "D": 0, "E": 0}, Point(0.5, 0.1)))
    with pytest.raises(CharacteriseError) as error:
        runs.run_deck(rc_deck([5, 0.5]), tmp_path, "T", plan, "case deck")
    assert str(error.value).startswith("case deck, state B=0 C=0 D=1 E=1, slew 0.05 ns, load 0.005 pF: run 1 of 2 failed")


# the output against the function column

def test_canned_operating_points_follow_the_function(cell, corners):
    powers = runs.leakage_results(LEAKAGE_RUN.read_text(), cell, runs.input_states(cell), corners[TYPICAL], "case deck")
    assert len(powers) == 32
    assert powers[0] == pytest.approx(1.05169e-10 * 1.2, rel=1e-12)
    assert powers[7] == pytest.approx(0.000225526 * 1.2, rel=1e-12)


def test_canned_operating_points_refuse_a_wrong_function(corners):
    cell = read_cells(WRONG_FUNCTION)[CELL]
    with pytest.raises(CharacteriseError) as error:
        runs.leakage_results(LEAKAGE_RUN.read_text(), cell, runs.input_states(cell), corners[TYPICAL], "case deck")
    message = str(error.value)
    assert message.startswith(f"cell table {WRONG_FUNCTION} row [{CELL}]: the output does not follow the function column")
    assert "with A=0 B=0 C=0 D=0 E=1 at typ_1p20V_25C, Y is at 7.517e-07 V where 'A | B | C | D | E' gives 1" in message
    assert "\n" not in message


@pytest.mark.parametrize("wanted", [0, 1])
@pytest.mark.parametrize("offset, fails", [(0.0999, False), (0.1001, True), (-0.1001, True)])
def test_output_level_inside_and_just_past_the_limit(cell, corners, wanted, offset, fails):
    corner = corners[SLOW]
    states = runs.input_states(cell)
    levels = [corner.vdd * evaluate(cell.function, state) for state in states]
    index = max(number for number, state in enumerate(states) if evaluate(cell.function, state) == wanted)
    # a positive offset moves the level towards the other rail, a negative one beyond its own
    levels[index] += (offset if wanted == 0 else -offset) * corner.vdd
    if not fails:
        runs.check_function(cell, states, levels, corner)
        return
    with pytest.raises(CharacteriseError, match="does not follow the function column") as error:
        runs.check_function(cell, states, levels, corner)
    assert f"with {runs.state_name(states[index])} at {SLOW}, Y is at {levels[index]:.4g} V" in str(error.value)


@pytest.mark.parametrize("garble, message", [
    ("level missing", "garbled result line"),
    ("level a word", "not a number"),
    ("last missing", "31 of 32 results printed"),
])
def test_operating_points_garbled(cell, corners, garble, message):
    text = LEAKAGE_RUN.read_text()
    if garble == "level missing":
        text = text.replace("L 8 0.000225526 1.19993", "L 8 0.000225526")
    elif garble == "level a word":
        text = text.replace("L 8 0.000225526 1.19993", "L 8 0.000225526 high")
    else:
        text = text.replace("L 32 1.48983E-10 1.2", "")
    with pytest.raises(CharacteriseError, match=message):
        runs.leakage_results(text, cell, runs.input_states(cell), corners[TYPICAL], "case deck")


def link_views(build, folders=("extracted", "lef")):
    """The drawn cell's extracted netlist and LEF of the project's build, linked into another build."""
    for folder, suffix in (("extracted", ".spice"), ("lef", ".lef")):
        if folder in folders:
            (build / folder).mkdir(parents=True, exist_ok=True)
            (build / folder / f"{CELL}{suffix}").symlink_to(BUILD / folder / f"{CELL}{suffix}")


def test_operating_points_of_another_corner_refused(tmp_path, cell, corners, waveform):
    static = ({SLOW: [0.0] * 32}, 0.0)
    with pytest.raises(CharacteriseError, match=f"{CELL}: no operating points at {TYPICAL}"):
        library.characterise_cell(cell, BUILD / "extracted" / f"{CELL}.spice", BUILD / "lef" / f"{CELL}.lef",
                                  [corners[TYPICAL]], waveform, tmp_path / "runs", static=static)
    assert not (tmp_path / "runs").exists()


def test_wrong_function_stops_before_any_timing_run(tmp_path):
    build = tmp_path / "build"
    link_views(build)
    views = previous_views(build)
    done, _ = characterise(tmp_path, "--table", str(WRONG_FUNCTION), build=build)
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert f"cell table {WRONG_FUNCTION} row [{CELL}]: the output does not follow the function column" in lines[0]
    assert f"with A=0 B=0 C=0 D=0 E=1 at {TYPICAL}" in lines[0]
    folders = sorted(str(path.relative_to(build / "characterise" / CELL)) for path in (build / "characterise" / CELL).glob("*/*"))
    assert folders == [f"{SLOW}/leakage", f"{TYPICAL}/leakage"]
    assert_previous_views(build, views)


# specify delays and the comparison point

def test_specify_delays_are_the_typical_comparison_entries(cell):
    text = COMMITTED_VERILOG.read_text()
    parsed = liberty.read_model(COMMITTED_LIBERTY.read_text(), COMMITTED_LIBERTY)
    found = re.findall(r"^\s*\((\w+) => (\w+)\) = \(([^,()]+), ([^,()]+)\);\s*$", text, re.MULTILINE)
    assert [pin for pin, *_ in found] == cell.inputs
    for pin, output, rise, fall in found:
        assert output == cell.output
        for kind, written in (("cell_rise", rise), ("cell_fall", fall)):
            table = parsed["tables"][(CELL, output, pin, kind)]
            entry = table.values[table.index_1.index(0.05)][table.index_2.index(0.005)]
            assert float(written) == float(f"{entry:.6g}"), (pin, kind)
    note = re.search(r"^\s*specify\s*\n\s*//(.*)$", text, re.MULTILINE)
    assert note and re.search(r"\btypical Liberty\b", note.group(1))
    assert re.search(r"\b0\.05 ns input slew\b", note.group(1)) and re.search(r"\b0\.005 pF load\b", note.group(1))


def test_comparison_entry_at_the_point_and_off_the_index():
    table = liberty.Table("case", (0.0186, 0.05, 0.0966), (0.001, 0.005), ((1, 2), (3, 4), (5, 6)))
    assert command.comparison_entry(table, "case") == 4
    for index_1, index_2 in (((0.0186, 0.0966), (0.001, 0.005)), ((0.0186, 0.05), (0.001, 0.0234))):
        table = liberty.Table("case", index_1, index_2, ((1, 2), (3, 4)))
        with pytest.raises(CharacteriseError, match="comparison point is not in the table's index"):
            command.comparison_entry(table, "case table")


# output limits

LIMIT = 2.5
SLEWS = (0.02, 2.5)
LOADS = (0.001, 0.01, 0.1, 0.3)
BELOW = (0.5, 0.8, 1.2, 2.0)
EARLY = (1.0, 2.0, 3.0, 4.0)
LATE = (0.5, 1.0, 2.0, 3.0)


def transition_arc(pin, rise, fall):
    """An arc whose transitions at the largest slew are rise and fall over LOADS.

    The row of the smallest slew is far above the limit, so a reading of the wrong row shows."""
    def table(row):
        return liberty.Table("case", SLEWS, LOADS, ((10.0,) * len(LOADS), row))
    delay = table((0.1,) * len(LOADS))
    return liberty.Arc(pin, "positive_unate", delay, delay, table(rise), table(fall))


def larger_transition(arcs, load):
    return max(liberty.interpolate(getattr(arc, kind), SLEWS[-1], load)
               for arc in arcs for kind in ("rise_transition", "fall_transition"))


@pytest.mark.parametrize("row, expected", [
    ((2.4999, 3.0, 4.0, 5.0), 0.001 + 0.009 * 0.0001 / 0.5001),
    ((1.0, 1.5, 2.0, 2.5001), 0.1 + 0.2 * 0.5 / 0.5001),
    ((1.0, 1.5, 2.0, 2.5), 0.3),
    ((2.5, 3.0, 4.0, 5.0), 0.001),
])
@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_max_capacitance_where_the_transition_reaches_the_limit(row, expected, larger):
    arc = transition_arc("A", row, BELOW) if larger == "rise" else transition_arc("A", BELOW, row)
    load, reached = model.max_capacitance([arc], LIMIT, "case")
    assert reached and load == pytest.approx(expected, rel=1e-12)
    assert larger_transition([arc], load) == pytest.approx(LIMIT, rel=1e-12)


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_max_capacitance_takes_the_larger_transition(order):
    arc = transition_arc("A", EARLY, LATE) if order == "rise first" else transition_arc("A", LATE, EARLY)
    load, reached = model.max_capacitance([arc], LIMIT, "case")
    assert reached and load == pytest.approx(0.055, rel=1e-12)
    assert larger_transition([arc], load) == pytest.approx(LIMIT, rel=1e-12)


@pytest.mark.parametrize("first", [True, False])
def test_max_capacitance_over_related_pins(first):
    arcs = [transition_arc("A", LATE, BELOW), transition_arc("B", BELOW, EARLY)]
    load, reached = model.max_capacitance(arcs if first else arcs[::-1], LIMIT, "case")
    assert reached and load == pytest.approx(0.055, rel=1e-12)


def test_max_capacitance_never_reached_takes_the_largest_load():
    load, reached = model.max_capacitance([transition_arc("A", (1.0, 1.5, 2.0, 2.4999), BELOW)], LIMIT, "case")
    assert (load, reached) == (0.3, False)


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_max_capacitance_above_the_limit_at_the_least_load_fails(larger):
    row = (2.5001, 3.0, 4.0, 5.0)
    arc = transition_arc("A", row, BELOW) if larger == "rise" else transition_arc("A", BELOW, row)
    with pytest.raises(CharacteriseError) as error:
        model.max_capacitance([arc], LIMIT, "case pin Y")
    assert str(error.value).startswith(f"case pin Y: {larger}_transition from A at slew 2.5 is 2.5001 at the least load "
                                       f"0.001, above the kit's max_transition 2.5")


def scaled_outcome(kinds, scale, corner):
    """The project's characterisation record with the named tables of every arc at one corner scaled."""
    outcome = json.loads((BUILD / "characterise" / f"{CELL}.json").read_text())
    for arc in outcome["corners"][corner]["arcs"].values():
        for kind in kinds:
            arc["tables"][kind] = [[value * scale for value in row] for row in arc["tables"][kind]]
    return outcome


def test_cell_model_above_the_limit_names_the_cell_pin_and_corner(cell):
    kit = liberty.read_kit(library.kit_liberty(SLOW))
    outcome = scaled_outcome(["fall_transition"], 1000.0, SLOW)
    with pytest.raises(CharacteriseError) as error:
        model.cell_model(cell, outcome, SLOW, kit)
    assert str(error.value).startswith(f"{CELL} pin Y at {SLOW}: fall_transition from A at slew 2.5074 is ")


def test_library_model_says_where_the_limit_is_never_reached(cell):
    kit = liberty.read_kit(library.kit_liberty(TYPICAL))
    outcome = scaled_outcome(["rise_transition", "fall_transition"], 0.1, TYPICAL)
    built = model.library_model([cell], {CELL: outcome}, TYPICAL, kit, "case")
    text = " ".join(built.comments)
    assert f"The transition of {CELL} pin Y stays below it over the whole table" in text
    loads = outcome["corners"][TYPICAL]["grid"]["loads"]
    assert built.cells[0].outputs[0].max_capacitance == max(loads)


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_max_capacitance_against_a_second_reading(cell, corner):
    path = ROOT / "lib" / f"oltap_{corner}.lib"
    parsed = liberty.read_model(path.read_text(), path)
    limit = liberty.read_kit(library.kit_liberty(corner)).max_transition()
    entry = parsed["cells"][CELL]
    assert [pin["max_transition"] for pin in entry["inputs"].values()] == [limit] * len(cell.inputs)
    load = entry["outputs"]["Y"]["max_capacitance"]
    tables = [parsed["tables"][(CELL, "Y", pin, kind)] for pin in cell.inputs
              for kind in ("rise_transition", "fall_transition")]
    largest = tables[0].index_1[-1]
    assert largest == limit
    # the cell's rising output is slower than the limit at the largest load, so the crossing lies inside the index
    assert tables[0].index_2[0] < load < tables[0].index_2[-1]
    assert max(liberty.interpolate(table, largest, load) for table in tables) == pytest.approx(limit, rel=0.02)


def header_comment(text):
    return " ".join(line.strip() for line in text.split("*/", 2)[1].split("/*", 1)[1].splitlines())


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_liberty_header_gives_the_index_as_written(corner):
    path = ROOT / "lib" / f"oltap_{corner}.lib"
    text = path.read_text()
    templates = [template for template in liberty.parse(text, path).children("lu_table_template")
                 if template.get("variable_1") == "input_net_transition"]
    sizes = {tuple(len(liberty.numbers(template.get(key), key)) for key in ("index_1", "index_2")) for template in templates}
    assert len(sizes) == 1
    rows, columns = sizes.pop()
    assert (f"The delay and power tables are {rows} by {columns}, the 7 by 7 index of {library.DELAY_TEMPLATE} in "
            f"sg13g2_stdcell_{corner}.lib") in header_comment(text)


def test_index_text_from_the_grids():
    kit = liberty.read_kit(library.kit_liberty(TYPICAL))
    cells = [Namespace(name=name) for name in ("olt_case_a", "olt_case_b", "olt_case_c")]

    def grid(slews, loads):
        return {"corners": {TYPICAL: {"grid": {"slews": [0.1] * slews, "loads": [0.1] * loads}}}}
    one = " ".join(model.index_text(cells[:1], {"olt_case_a": grid(8, 9)}, TYPICAL, kit))
    assert one == (f"The delay and power tables are 8 by 9, the 7 by 7 index of TIMING_DELAY_7x7ds1 in sg13g2_stdcell_{TYPICAL}.lib "
                   "with the kit comparison point (0.05 ns, 0.005 pF) and the load of one ring stage added.")
    grids = {"olt_case_a": grid(8, 9), "olt_case_b": grid(7, 8), "olt_case_c": grid(8, 9)}
    several = " ".join(model.index_text(cells, grids, TYPICAL, kit))
    assert several.startswith("The delay and power tables of olt_case_a and olt_case_c are 8 by 9, those of olt_case_b 7 by 8, "
                              "each the 7 by 7 index of TIMING_DELAY_7x7ds1")


# leakage against the DC levels report

def static_currents(text, corner):
    """{k: A} of the levels table of one corner in the DC levels report."""
    section = re.search(rf"^### {corner}\s*$(.*?)(?=^#)", text, re.MULTILINE | re.DOTALL)
    assert section, f"no section {corner}"
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in section.group(1).splitlines() if line.startswith("|")]
    header = rows[0]
    column = next(number for number, name in enumerate(header) if name.startswith("Static current"))
    scale = {"pA": 1e-12, "nA": 1e-9, "uA": 1e-6, "mA": 1e-3, "A": 1.0}
    found = {}
    for row in rows[2:]:
        value, unit = row[column].split()
        found[int(row[0])] = float(value) * scale[unit]
    return found


@pytest.mark.parametrize("k, when", [(3, "A&B&C&!D&!E"), (2, "A&B&!C&!D&!E")])
def test_leakage_against_dc_levels(k, when, corners):
    kit = liberty.read_kit(COMMITTED_LIBERTY)
    parsed = liberty.read_model(COMMITTED_LIBERTY.read_text(), COMMITTED_LIBERTY)
    power = parsed["cells"][CELL]["leakage"][when] * command.units(kit)["leakage"]
    current = power / corners[TYPICAL].vdd
    expected = static_currents(DC_LEVELS.read_text(), TYPICAL)[k]
    assert current == pytest.approx(expected, rel=0.02)


# side-state spread against a second simulation

def test_side_state_spread_against_a_second_simulation(tmp_path, cell, corners, waveform, thresholds):
    outcome = json.loads((BUILD / "characterise" / f"{CELL}.json").read_text())
    comparison = Point(**outcome["comparison"])
    assert comparison == Point(0.05, 0.005)
    entry = outcome["corners"][TYPICAL]["arcs"]["A"]
    results = [Result(item["state"], Point(item["slew"], item["load"]), Edge(**item["rise"]), Edge(**item["fall"]),
                      item["static_low"], item["static_high"])
               for item in entry["probe_results"]]
    least, greatest, slowest = library.spread(results, comparison, "rise")
    fastest = min((r for r in results if r.point == comparison), key=lambda r: r.rise.delay).state
    assert len([r for r in results if r.point == comparison]) == 6

    corner = corners[TYPICAL]
    vdd = corner.vdd
    start = 0.1
    edge = stimulus.edge(waveform, comparison.slew, thresholds, True)
    source = " ".join(["0 0", *(f"{start + t:.6f}n {share * vdd:.6g}" for t, share in edge)])
    lines = [f"* oltap test: side states of {CELL} A at {TYPICAL}", f".lib cornerMOSlv.lib {corner.models}",
             f".include {BUILD / 'extracted' / f'{CELL}.spice'}", f".temp {corner.temp:g}",
             f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", f"vin A 0 pwl({source})"]
    for label, name in (("fast", fastest), ("slow", slowest)):
        state = state_of(name)
        lines += [f"v{label}{pin.lower()} {label}_{pin} 0 dc {vdd * value:g}" for pin, value in state.items()]
        ports = ["A", *(f"{label}_{pin}" for pin in cell.inputs[1:]), f"{label}_Y", "VDD", "VSS"]
        lines += [f"x{label} {' '.join(ports)} {CELL}", f"c{label} {label}_Y 0 5f"]
    lines += [".control", "tran 0.5p 0.6n 0 0.5p",
              f"meas tran tin when v(A)={thresholds.input_rise * vdd:g} rise=1",
              f"meas tran tfast when v(fast_Y)={thresholds.output_rise * vdd:g} rise=1",
              f"meas tran tslow when v(slow_Y)={thresholds.output_rise * vdd:g} rise=1",
              ".endc", ".end", ""]
    values = spice.parse(spice.run("\n".join(lines), tmp_path), ["tin", "tfast", "tslow"])
    fast = (values["tfast"] - values["tin"]) * 1e9
    slow = (values["tslow"] - values["tin"]) * 1e9
    assert fast == pytest.approx(least, rel=0.01)
    assert slow == pytest.approx(greatest, rel=0.01)
    assert abs((slow - fast) - (greatest - least)) < 0.001


# bad input of the command

@pytest.mark.parametrize("case", ["missing netlist", "no function", "unknown corner", "waveform not monotonic"])
def test_command_bad_input(tmp_path, case):
    arguments, named = [], []
    if case == "missing netlist":
        named = [str(tmp_path / "build" / "extracted" / f"{CELL}.spice"), "missing"]
    elif case == "no function":
        arguments, named = ["olt_tap"], ["[olt_tap]", "no function"]
    elif case == "unknown corner":
        arguments, named = ["--corners", "nokit_corner"], ["nokit_corner"]
    else:
        config = CASES / "characterise_config_not_monotonic.toml"
        arguments, named = ["--config", str(config)], [str(config), "[models] waveform", "not monotonic at point 4"]
    done, build = characterise(tmp_path, *arguments)
    assert_one_line_and_no_liberty(done, build, *named)


@pytest.mark.parametrize("points, message", [
    ([[0, 0.1], [1, 1]], "start at share 0"),
    ([[0, 0], [1, 0.9]], "end at share 1"),
    ([[0, 0], [0, 0.5], [1, 1]], "point 2 is not later than point 1"),
    ([[0, 0], [1, 0.5], [0.5, 0.7], [2, 1]], "point 3 is not later than point 2"),
    ([[0, 0], ["0.5", 0.5], [1, 1]], "point 2 is not a pair of numbers"),
    ([[0, 0], [0.5], [1, 1]], "point 2 is not a pair of numbers"),
    ([[0, 0], [True, 0.5], [1, 1]], "point 2 is not a pair of numbers"),
    ([[0, 0], [math.nan, 0.5], [1, 1]], "point 2"),
    ([[0, 0], [0.5, math.nan], [1, 1]], "point 2"),
])
def test_check_waveform_refuses(points, message):
    with pytest.raises(CharacteriseError, match=re.escape(message)) as error:
        setup.check_waveform(points, "case [models] waveform")
    assert str(error.value).startswith("case [models] waveform: ")


def test_check_waveform_takes_a_good_edge():
    found = setup.check_waveform([[0, 0], [0.5, 0.2], [1.5, 0.8], [2, 1]], "case")
    assert found.times == (0.0, 0.5, 1.5, 2.0) and found.time_at(0.5) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("characterise_limits_unknown_process.toml", "[[corner]] 1: field process has the unknown value 'nokit'"),
    ("characterise_limits_no_vdd.toml", "[[corner]] 2: field vdd is missing"),
    ("characterise_limits_vdd_nan.toml", "[[corner]] 1: field vdd"),
])
def test_read_corners_refuses(case, message):
    with pytest.raises(CharacteriseError, match=re.escape(message)) as error:
        setup.read_corners(CASES / case)
    assert str(CASES / case) in str(error.value)


# a failed run leaves the previous views

PREVIOUS = (f"lib/oltap_{TYPICAL}.lib", f"lib/oltap_{SLOW}.lib", f"verilog/{CELL}.v", "verilog/olt_case_old_1.v",
            f"characterise/{CELL}.json", "characterise/ring_study.json")


def previous_views(build):
    """Views of an earlier run, each with its own text."""
    views = {}
    for name in PREVIOUS:
        path = build / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(f"{name} of an earlier run\n".encode())
        views[path] = path.read_bytes()
    return views


def view_files(build):
    return sorted(path for folder, pattern in command.VIEWS for path in (build / folder).glob(pattern))


def assert_previous_views(build, views):
    assert {path: path.read_bytes() for path in views} == views
    assert view_files(build) == sorted(views)
    assert not list(build.glob(".characterise-*"))


@pytest.mark.parametrize("case", ["unknown corner", "no function", "missing netlist", "missing LEF"])
def test_bad_input_leaves_the_previous_views(tmp_path, case):
    build = tmp_path / "build"
    views = previous_views(build)
    if case == "unknown corner":
        arguments, named = ["--corners", "typ"], [f"limits file {setup.LIMITS_FILE} has no corner typ"]
    elif case == "no function":
        arguments, named = ["olt_tap"], [f"cell table {ROOT / 'cells.toml'} row [olt_tap]", "no function"]
    elif case == "missing netlist":
        arguments, named = [], [f"extracted netlist missing: {build / 'extracted' / f'{CELL}.spice'}"]
    else:
        link_views(build, ["extracted"])
        arguments, named = [], [f"LEF of the drawn cell missing: {build / 'lef' / f'{CELL}.lef'}"]
    done, _ = characterise(tmp_path, *arguments, build=build)
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    for text in named:
        assert text in lines[0]
    assert_previous_views(build, views)


def canned_run(tmp_path, monkeypatch, corners=(TYPICAL, SLOW)):
    """command.main on the project's characterisation record in place of the runs, into a build of its own."""
    outcome = json.loads((BUILD / "characterise" / f"{CELL}.json").read_text())
    monkeypatch.setattr(command, "static_runs", lambda cell, netlist, chosen, folder: ({c.name: [] for c in chosen}, 0.0))
    monkeypatch.setattr(command, "characterise_cell", lambda cell, *rest, **options: outcome)
    build = tmp_path / "build"
    link_views(build)
    arguments = Namespace(build=str(build), cells=[CELL], table=str(ROOT / "cells.toml"), corners=list(corners),
                          config=str(ROOT / "signoff" / "oltap.toml"), limits=str(setup.LIMITS_FILE))
    return build, lambda: command.main(arguments)


def test_finished_run_replaces_every_previous_view(tmp_path, monkeypatch):
    build, run = canned_run(tmp_path, monkeypatch)
    views = previous_views(build)
    run()
    written = [build / "lib" / f"oltap_{TYPICAL}.lib", build / "lib" / f"oltap_{SLOW}.lib",
               build / "verilog" / f"{CELL}.v", build / "characterise" / f"{CELL}.json"]
    assert view_files(build) == sorted(written)
    assert all(path.read_bytes() != views[path] for path in written)
    assert not list(build.glob(".characterise-*"))


def test_failure_while_writing_leaves_the_previous_views(tmp_path, monkeypatch):
    build, run = canned_run(tmp_path, monkeypatch)
    views = previous_views(build)

    def refuse(*rest):
        raise CharacteriseError("case: the Verilog model cannot be written")
    monkeypatch.setattr(command.verilog, "write", refuse)
    with pytest.raises(CharacteriseError, match="case: the Verilog model"):
        run()
    assert_previous_views(build, views)


def test_failure_while_replacing_puts_the_previous_views_back(tmp_path, monkeypatch):
    build, run = canned_run(tmp_path, monkeypatch)
    views = previous_views(build)
    replace = os.replace

    # the Liberty files are already in place when the Verilog model's move fails
    def failing(source, target):
        if Path(target).parent == build / "verilog" and ".characterise-" in str(source) and "old" not in Path(source).parts:
            raise OSError("case: no room")
        replace(source, target)
    monkeypatch.setattr(os, "replace", failing)
    with pytest.raises(OSError, match="no room"):
        run()
    assert_previous_views(build, views)


def test_verilog_takes_the_typical_corner_whatever_the_order(tmp_path, monkeypatch):
    build, run = canned_run(tmp_path, monkeypatch, corners=(SLOW, TYPICAL))
    run()
    path = build / "lib" / f"oltap_{TYPICAL}.lib"
    parsed = liberty.read_model(path.read_text(), path)
    text = (build / "verilog" / f"{CELL}.v").read_text()
    found = re.findall(r"\((\w+) => Y\) = \(([^,()]+), ([^,()]+)\);", text)
    assert [pin for pin, *_ in found] == ["A", "B", "C", "D", "E"]
    for pin, rise, fall in found:
        table = parsed["tables"][(CELL, "Y", pin, "cell_rise")]
        assert float(rise) == float(f"{command.comparison_entry(table, pin):.6g}"), pin


# the input edge

def crossing(points, share):
    """Time at which a monotonic edge of (time, share) points passes share."""
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if min(s0, s1) <= share <= max(s0, s1) and s0 != s1:
            return t0 + (t1 - t0) * (share - s0) / (s1 - s0)
    raise AssertionError(f"the edge never passes {share}")


@pytest.mark.parametrize("shape", ["ramp", "models waveform"])
def test_edge_slew_between_the_kit_thresholds(shape, thresholds, waveform):
    shape = setup.RAMP if shape == "ramp" else waveform
    rising = stimulus.edge(shape, 0.1, thresholds, True)
    falling = stimulus.edge(shape, 0.1, thresholds, False)
    assert crossing(rising, thresholds.upper_rise) - crossing(rising, thresholds.lower_rise) == pytest.approx(0.1, rel=1e-12)
    assert crossing(falling, thresholds.lower_fall) - crossing(falling, thresholds.upper_fall) == pytest.approx(0.1, rel=1e-12)
    assert rising[0] == (0.0, 0.0) and rising[-1][1] == 1.0
    assert [t for t, _ in falling] == pytest.approx([t for t, _ in rising], rel=1e-12)
    assert [share for _, share in falling] == [1 - share for _, share in rising]


def test_edge_slew_derate(thresholds):
    derated = dataclasses.replace(thresholds, derate=0.5)
    rising = stimulus.edge(setup.RAMP, 0.1, derated, True)
    assert crossing(rising, 0.8) - crossing(rising, 0.2) == pytest.approx(0.1 * 0.5, rel=1e-12)


# arcs

def test_arcs_of_the_three_of_five_gate(cell):
    found = runs.arcs(cell)
    assert [arc.pin for arc in found] == cell.inputs
    for arc in found:
        assert arc.output == "Y" and arc.positive
        assert len(arc.states) == 6 and len({runs.state_name(state) for state in arc.states}) == 6
        for state in arc.states:
            assert sorted(state) == sorted(set(cell.inputs) - {arc.pin}) and sum(state.values()) == 2


@pytest.mark.parametrize("name, message", [
    ("olt_case_unused_input", "never depends on input C"),
    ("olt_case_not_unate", "input A is not unate"),
])
def test_arcs_refuse(name, message):
    cells = read_cells(CASES / "characterise_cells_not_unate.toml")
    with pytest.raises(CharacteriseError, match=message) as error:
        runs.arcs(cells[name])
    assert name in str(error.value)
