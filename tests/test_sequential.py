import dataclasses
import math
import re
import shutil
import subprocess
import sys
from collections import Counter

import pytest

from oltap import ROOT, spice, verilog
from oltap.cells import read_cells
from oltap.characterise import CharacteriseError, command, liberty, model, runs, sequential, setup
from oltap.characterise.constraint import PUSH_OUT, ConstraintError, constraint_time
from oltap.characterise.library import COMPARISON, Grid, kit_liberty
from oltap.characterise.runs import Point
from oltap.characterise.stimulus import Thresholds, levels, placed, source_pwl, tail
from helpers import stepped_response

CELL = "olt_dff_1"
TYPICAL = "typ_1p20V_25C"
BUILD = ROOT / "build"
NETLIST = BUILD / "extracted" / f"{CELL}.spice"
COMMITTED_LIBERTY = ROOT / "lib" / f"oltap_{TYPICAL}.lib"
REFERENCE = 0.250


@pytest.fixture(scope="module")
def cell():
    return read_cells()[CELL]


@pytest.fixture(scope="module")
def pins(cell):
    return sequential.pins_of(cell)


@pytest.fixture(scope="module")
def corner():
    return setup.read_corners()[TYPICAL]


@pytest.fixture(scope="module")
def kit():
    return liberty.read_kit(kit_liberty(TYPICAL))


@pytest.fixture(scope="module")
def thresholds(kit):
    return Thresholds.from_kit(kit)


@pytest.fixture(scope="module")
def waveform():
    return setup.read_waveform()


# the bisection

def response(boundary, inside, capture=-1.0):
    return stepped_response(REFERENCE, boundary, inside, capture)


def test_hold_just_past_the_push_out_ends_at_the_boundary():
    found = constraint_time(response(-0.020, REFERENCE * (1 + PUSH_OUT) + 1e-6), 0.6, -0.6, 12, "D rise")
    assert -0.020 <= found.time <= -0.020 + 1.2 / 2 ** 12
    assert found.limit == pytest.approx(REFERENCE * (1 + PUSH_OUT))


def test_hold_just_inside_the_push_out_passes_down_to_the_capture():
    found = constraint_time(response(-0.020, REFERENCE * (1 + PUSH_OUT) - 1e-6, capture=-0.090), 0.6, -0.6, 12, "D rise")
    assert -0.090 <= found.time <= -0.090 + 1.2 / 2 ** 12


def test_a_pulse_width_counts_the_capture_alone():
    found = constraint_time(response(0.300, 50 * REFERENCE, capture=0.080), 1.1, 0.0, 12, "CLK high", push_out=None)
    assert 0.080 <= found.time <= 0.080 + 1.1 / 2 ** 12
    assert found.limit is None and found.delay == 50 * REFERENCE


def test_a_pulse_that_always_captures_is_never_disturbed():
    with pytest.raises(ConstraintError, match=r"CLK high, offset 0\.0000: the cell is never disturbed"):
        constraint_time(lambda offset: (True, 10.0), 1.1, 0.0, 12, "CLK high", push_out=None)


# each edge's own table

def record(kind, edge, data_slew, clock_slew, time, data=0, held=0):
    return {"kind": kind, "edge": edge, "data": data, "held": held, "data_slew": data_slew, "clock_slew": clock_slew,
            "time": time}


SLEWS = (0.0186, 0.51636)

# each table's time from the clock held low and held high: the larger is once the one, once the other
HELD_TIMES = {("setup", "rise"): (0.040, 0.041), ("setup", "fall"): (0.070, 0.069),
              ("hold", "rise"): (-0.020, -0.019), ("hold", "fall"): (0.006, 0.004)}


@pytest.mark.parametrize("order", [1, -1])
def test_each_data_edge_takes_its_own_constraints_in_either_order(order):
    records = [record(kind, edge, d, c, times[held], held=held) for (kind, edge), times in HELD_TIMES.items()
               for held in (0, 1) for d in SLEWS for c in SLEWS][::order]
    for (kind, edge), times in HELD_TIMES.items():
        assert sequential.constraint_rows(records, kind, edge, SLEWS, SLEWS) == [[max(times)] * 2] * 2


def test_a_missing_or_doubled_bisection_fails():
    records = [record("setup", "rise", d, c, 0.04, held=held) for d in SLEWS for c in SLEWS for held in (0, 1)]
    with pytest.raises(CharacteriseError, match=r"0 setup bisections of the data fall at slews 0.0186 and 0.0186 ns "
                                                r"\(none\), where one is wanted for each of: clock held low, clock held high"):
        sequential.constraint_rows(records, "setup", "fall", SLEWS, SLEWS)
    with pytest.raises(CharacteriseError, match=r"1 setup bisections .* \(clock held low\), where one is wanted"):
        sequential.constraint_rows([item for item in records if not item["held"]], "setup", "rise", SLEWS, SLEWS)
    doubled = [dict(item, held=0) for item in records]
    with pytest.raises(CharacteriseError, match=r"2 setup bisections .* \(clock held low, clock held low\)"):
        sequential.constraint_rows(doubled, "setup", "rise", SLEWS, SLEWS)


@pytest.mark.parametrize("order", [1, -1])
def test_a_pulse_width_is_the_larger_over_both_data_levels_and_held_levels(order):
    widths = (("high", 0, 0, 0.090), ("high", 0, 1, 0.092), ("high", 1, 0, 0.096), ("high", 1, 1, 0.095),
              ("low", 0, 1, 0.120), ("low", 1, 1, 0.110))
    records = [record("pulse", level, 0.0, slew, width, data, held) for level, data, held, width in widths
               for slew in SLEWS][::order]
    assert sequential.larger_pulses(records, SLEWS, "high") == [0.096, 0.096]
    assert sequential.larger_pulses(records, SLEWS, "low") == [0.120, 0.120]
    with pytest.raises(CharacteriseError, match=r"3 pulse width bisections of high pulses at slew 0.0186 ns"):
        sequential.larger_pulses([item for item in records if item["time"] != 0.092], SLEWS, "high")
    with pytest.raises(CharacteriseError, match=r"where one is wanted for each of: data 0, clock held high, "
                                                r"data 1, clock held high"):
        sequential.larger_pulses(records + [record("pulse", "low", 0.0, 0.0186, 0.2, 0, 0)], SLEWS, "low")


@pytest.mark.parametrize("kind, edge", [("setup", "fall"), ("hold", "rise"), ("pulse", "high")])
def test_a_run_from_the_clock_held_high_starts_with_its_falling_edge(cell, pins, waveform, thresholds, kind, edge):
    """From the clock held high, the falling edge ends MARGIN_NS before the run's other edges start, the
    master is preset to the inverse of the old Q, and the timing after it is the held-low run's, shifted."""
    slew = 0.51636
    searches = [sequential.Search(kind, edge, 0.0 if kind == "pulse" else 0.0186, (slew,), held=held) for held in (0, 1)]
    low, high = (sequential.plan(cell, pins, search, slew, waveform, thresholds) for search in searches)
    assert (low.clock_start, low.fall, low.master) == (0, None, None)
    assert (high.clock_start, high.master, high.old) == (1, 1 - high.old, low.old)
    fall_end = high.fall + tail(waveform, slew, thresholds, False)
    shift = high.first - low.first
    assert shift == pytest.approx(fall_end + sequential.MARGIN_NS - runs.LEAD_NS)
    assert (high.safe, high.unsafe, high.end - shift) == (low.safe, low.unsafe, pytest.approx(low.end))
    # a pulse of no width at the unsafe end never leaves the low level
    for offset in (high.safe,) if kind == "pulse" else (high.safe, high.unsafe):
        clock, data = sequential.sources(searches[1], high, slew, offset, waveform, thresholds)
        assert clock[0][1] == 1 and [share for t, share in clock if t <= fall_end][-1] == 0
        # every later edge, of the clock or of D, leaves its level MARGIN_NS or more after the falling edge ends
        moved = [t for t, share in clock if t > fall_end and share > 0] + [t for t, share in data if share != data[0][1]]
        assert min(moved) > fall_end + sequential.MARGIN_NS


def test_every_constraint_search_runs_from_both_held_levels(tmp_path, corner):
    """Setup, hold and the high pulse run from the clock held low and held high, the low pulse from held
    high alone, each search once."""
    grids = {corner.name: Grid((0.0186, 0.05), (0.001, 0.005))}
    constraints = {corner.name: (SLEWS, SLEWS)}
    jobs = sequential.jobs_of([corner], grids, constraints, {corner.name: SLEWS}, {corner.name: (0.0186,)}, tmp_path)
    found = Counter((job.payload.kind, job.payload.edge, job.payload.data_slew, job.payload.data, job.payload.held)
                    for job in jobs if job.kind == "search")
    wanted = [(kind, edge, slew, 0, held) for kind in ("setup", "hold") for edge in ("rise", "fall") for slew in SLEWS
              for held in (0, 1)]
    wanted += [("pulse", "high", 0.0, data, held) for data in (0, 1) for held in (0, 1)]
    wanted += [("pulse", "low", 0.0, data, 1) for data in (0, 1)]
    assert found == Counter(wanted)
    assert len({job.folder for job in jobs}) == len(jobs)


def test_a_low_pulse_from_the_clock_held_low_is_refused(cell, pins, waveform, thresholds):
    with pytest.raises(CharacteriseError, match="a pulse search of low cannot start from CLK held low"):
        sequential.plan(cell, pins, sequential.Search("pulse", "low", 0.0, (0.0186,), held=0), 0.0186, waveform, thresholds)


def outcome():
    """A flip-flop's record at one corner with every table of its own value, the data edges apart."""
    slews, loads = [0.0186, 0.05], [0.001, 0.005]
    square = [[0.2, 0.3], [0.4, 0.5]]
    entry = {
        "grid": {"slews": slews, "loads": loads},
        "clock_to_q": {kind: [[value * scale for value in row] for row in square]
                       for kind, scale in (("cell_rise", 1), ("cell_fall", 1.1), ("rise_transition", 0.2),
                                           ("fall_transition", 0.15), ("rise_power", 0.05), ("fall_power", 0.06))},
        "constraint_index": {"data": [0.0186, 0.51636], "clock": [0.0186, 0.51636]},
        "setup": {"rise": [[0.01, 0.02], [0.03, 0.04]], "fall": [[0.06, 0.07], [0.08, 0.09]]},
        "hold": {"rise": [[-0.02, -0.01], [-0.03, -0.04]], "fall": [[0.005, 0.015], [0.025, 0.035]]},
        "pulse_index": [0.0186, 0.51636], "pulse": {"high": [0.09, 0.5], "low": [0.11, 0.49]},
        "passive_index": [0.0186, 0.0966], "clock_power": {"!D&!Q": {"rise": [0.0068, 0.0066], "fall": [0.0104, 0.0101]},
                                                           "D&Q": {"rise": [0.0067, 0.0064], "fall": [0.0106, 0.0103]}},
        "capacitance": {"CLK": {"rise": 0.00259, "fall": 0.00260}, "D": {"rise": 0.00236, "fall": 0.00237}},
        "leakage": [{"state": sequential.state_name(state), "when": sequential.when(state), "power": 2e-10 + 1e-12 * number}
                    for number, state in enumerate(sequential.leakage_states(sequential.Pins("D", "CLK", "Q")))],
    }
    return {"area": 29.0304, "pins": {"data": "D", "clock": "CLK", "output": "Q"}, "push_out": PUSH_OUT,
            "margin_ns": sequential.MARGIN_NS, "steps": sequential.STEPS, "comparison": dataclasses.asdict(COMPARISON),
            "corners": {TYPICAL: entry}}


def written(cell, kit, record):
    text = liberty.write(model.library_model([cell], {cell.name: record}, TYPICAL, kit, "signoff/oltap.toml"))
    return text, liberty.read_model(text, "case.lib")


def test_the_liberty_reads_back_with_each_edge_in_its_own_table(cell, kit):
    record = outcome()
    text, read = written(cell, kit, record)
    entry = record["corners"][TYPICAL]
    for kind, timing in (("setup", "setup_rising"), ("hold", "hold_rising")):
        for edge in ("rise", "fall"):
            table = read["constraints"][(CELL, "D", "CLK", timing, f"{edge}_constraint")]
            assert [list(row) for row in table.values] == entry[kind][edge]
            assert table.index_1 == (0.0186, 0.51636)
    high = read["constraints"][(CELL, "CLK", "CLK", "min_pulse_width", "rise_constraint")]
    assert high.one_index and list(high.values[0]) == entry["pulse"]["high"]
    assert list(read["input_power"][(CELL, "CLK", "D&Q", "fall_power")].values[0]) == [0.0106, 0.0103]
    assert read["types"] == {(CELL, "Q", "CLK"): "rising_edge"} and read["senses"][(CELL, "Q", "CLK")] == "non_unate"
    assert read["cells"][CELL]["ff"] == {"names": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"}
    assert read["cells"][CELL]["inputs"]["CLK"]["clock"] and read["cells"][CELL]["inputs"]["D"]["nextstate_type"] == "data"
    assert read["cells"][CELL]["outputs"]["Q"]["function"] == "IQ"
    groups = [line.strip() for line in text.splitlines() if re.match(r"\s*(pin|ff|timing|internal_power) \(", line)]
    assert groups[:3] == ["pin (Q) {", "timing () {", "internal_power () {"]
    assert groups[3:] == ["pin (CLK) {", "timing () {", "internal_power () {", "internal_power () {", "pin (D) {",
                          "timing () {", "timing () {", "ff (IQ,IQN) {"]


def test_the_specify_block_takes_each_edge_from_its_own_table(cell, kit):
    _, read = written(cell, kit, outcome())
    note, timing = command.specify_timing(cell, read, "case")
    share = (COMPARISON.slew - 0.0186) / (0.51636 - 0.0186)
    assert timing.setup["rise"] == pytest.approx(0.01 + share * (0.02 - 0.01) + share * (0.03 - 0.01))
    assert timing.setup["fall"] == pytest.approx(0.06 + share * 0.01 + share * 0.02)
    assert timing.hold["rise"] < 0 < timing.hold["fall"]
    assert (timing.rise, timing.fall) == (0.5, pytest.approx(0.55))
    assert timing.high == pytest.approx(0.09 + share * 0.41) and timing.low == pytest.approx(0.11 + share * 0.38)


def test_a_model_without_a_table_stops_naming_it(cell, kit):
    _, read = written(cell, kit, outcome())
    del read["constraints"][(CELL, "D", "CLK", "hold_rising", "fall_constraint")]
    with pytest.raises(CharacteriseError, match="case: no D CLK hold_rising fall_constraint table"):
        command.specify_timing(cell, read, "case")


# the Verilog model

def test_verilog_model_takes_d_at_the_rising_edge_only(cell, tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    timing = verilog.Timing(0.24, 0.25, {"rise": 0.04, "fall": 0.03}, {"rise": -0.02, "fall": 0.006}, 0.11, 0.13)
    path = verilog.write(cell, tmp_path, ("case", timing))
    text = path.read_text()
    assert "(posedge CLK => (Q +: D)) = (0.24, 0.25);" in text
    assert "$setuphold(posedge CLK, negedge D, 0.03, 0.006);" in text and "$width(negedge CLK, 0.13);" in text
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "`timescale 1ns / 1ps", "module bench;", "  reg d, clk;", "  wire q;", f"  {CELL} dut (.D(d), .CLK(clk), .Q(q));",
        "  initial begin", "    d = 1; clk = 0;", "    #5 clk = 1; #5 $display(\"%b\", q);", "    d = 0; #5 $display(\"%b\", q);",
        "    clk = 0; #5 $display(\"%b\", q);", "    clk = 1; #5 $display(\"%b\", q);", "    $finish;", "  end", "endmodule", ""]))
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(program), str(bench), str(path)], check=True, capture_output=True, text=True)
    shown = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout.split()
    assert shown[:4] == ["1", "1", "1", "0"]


# measurement pieces

def test_overlapping_clock_edges_make_a_clipped_pulse(waveform, thresholds):
    rise = placed(waveform, 0.05, thresholds, True, 1.0)
    fall = placed(waveform, 0.05, thresholds, False, 1.0)
    assert max(share for _, share in levels(0, [rise, fall])) < 1e-9
    wide = levels(0, [rise, placed(waveform, 0.05, thresholds, False, 2.0)])
    assert max(share for _, share in wide) == 1.0 and wide[-1][1] == 0.0
    assert levels(1, [placed(waveform, 0.05, thresholds, False, 1.0)])[-1][1] == 0.0


@pytest.mark.parametrize("extra, fails", [(0.0099, False), (0.0101, True)])
def test_the_charge_still_flowing_just_inside_and_past_its_share(extra, fails):
    drawn = -10e-15
    static = 2e-10
    settle = 1e-9
    late = -(static * settle * sequential.LATE_SHARE + extra * abs(drawn))
    if fails:
        with pytest.raises(CharacteriseError, match="still gives"):
            sequential.tail_charge(late, static, settle, drawn, "case")
    else:
        sequential.tail_charge(late, static, settle, drawn, "case")


@pytest.mark.parametrize("order", [1, -1])
def test_a_pin_capacitance_is_the_larger_over_its_copies(cell, pins, order):
    copies = sequential.pin_copies(cell, pins)[::order]
    figures = {tag: {COMPARISON.slew: {"rise": (0.0, 0.0020 + 0.0001 * number), "fall": (0.0, 0.0030 - 0.0001 * number)}}
               for number, (tag, *_) in enumerate(sequential.pin_copies(cell, pins))}
    assert sequential.pin_capacitance(figures, copies, "CLK") == {"rise": pytest.approx(0.0021), "fall": pytest.approx(0.0030)}
    assert sequential.pin_capacitance(figures, copies, "D") == {"rise": pytest.approx(0.0023), "fall": pytest.approx(0.0028)}


def grid_text(rise_end):
    """A clock-to-Q run at one point, the rising copy's Q ending at rise_end V."""
    rise = [0.10e-9, 0.34e-9, 0.31e-9, 0.38e-9, -1.7e-14, -3.1e-15, -1e-19, rise_end, 0.0]
    fall = [0.10e-9, 0.35e-9, 0.33e-9, 0.37e-9, -1.2e-14, -3.1e-15, -1e-19, 0.0, 1.2]
    return "G 1 " + " ".join(f"{value:g}" for value in rise + fall)


@pytest.mark.parametrize("end, fails", [(1.2 - 0.0119, False), (1.2 - 0.0121, True)])
def test_q_settled_just_inside_and_just_past_the_limit(corner, waveform, thresholds, end, fails):
    static = {"rise": (2e-10, 2e-10), "fall": (2e-10, 2e-10)}
    points = [COMPARISON]
    if fails:
        with pytest.raises(CharacteriseError, match="Q rise, slew 0.05 ns, load 0.005 pF: Q is at 1.188 V, not settled"):
            sequential.grid_results(grid_text(end), points, corner, waveform, thresholds, static, "case")
    else:
        found = sequential.grid_results(grid_text(end), points, corner, waveform, thresholds, static, "case")
        assert found["rise"][COMPARISON][0] == pytest.approx(0.24) and found["fall"][COMPARISON][0] == pytest.approx(0.25)


def test_a_garbled_clock_to_q_run_fails(corner, waveform, thresholds):
    static = {"rise": (2e-10, 2e-10), "fall": (2e-10, 2e-10)}
    with pytest.raises(CharacteriseError, match="1 of 2 results printed"):
        sequential.grid_results(grid_text(1.2), [COMPARISON, Point(0.0186, 0.001)], corner, waveform, thresholds, static, "case")
    with pytest.raises(CharacteriseError, match="garbled result line"):
        sequential.grid_results(grid_text(1.2).rsplit(" ", 1)[0], [COMPARISON], corner, waveform, thresholds, static, "case")


def leakage_text(rows):
    return "\n".join(f"L {number} " + " ".join(f"{value:g}" for value in row) for number, row in enumerate(rows, 1))


@pytest.mark.parametrize("offset, fails", [(0.09, False), (0.11, True)])
def test_a_state_held_just_inside_and_just_past_the_limit(pins, cell, corner, offset, fails):
    states = sequential.leakage_states(pins)
    rows = []
    for state in states:
        levels_ = sequential.held_levels(pins, state)
        rows.append([2e-10, state["Q"] * corner.vdd, levels_["S"] * corner.vdd, levels_["M"] * corner.vdd])
    rows[5][1] += -offset * corner.vdd if states[5]["Q"] else offset * corner.vdd
    if fails:
        with pytest.raises(CharacteriseError, match=r"state CLK=1 D=0 Q=1: Q is at .* so the flip-flop does not hold"):
            sequential.leakage_results(leakage_text(rows), cell, pins, states, corner, "case")
    else:
        assert sequential.leakage_results(leakage_text(rows), cell, pins, states, corner, "case") == [pytest.approx(2.4e-10)] * 8


def test_a_garbled_leakage_run_fails(pins, cell, corner):
    states = sequential.leakage_states(pins)
    rows = [[2e-10, 0.0, 0.0, 1.2] for _ in states]
    with pytest.raises(CharacteriseError, match="7 of 8 results printed"):
        sequential.leakage_results(leakage_text(rows[:7]), cell, pins, states, corner, "case")
    with pytest.raises(CharacteriseError, match="garbled result line"):
        sequential.leakage_results(leakage_text(rows).replace("L 3 2e-10 0 0", "L 3 2e-10 0"), cell, pins, states, corner, "case")


# a search that cannot end

@pytest.mark.parametrize("kind, edge, answer, message", [
    ("setup", "rise", (False, None), "the cell never captures"),
    ("hold", "fall", (True, 0.25), "the cell is never disturbed"),
    ("pulse", "high", (True, 0.25), "the cell is never disturbed"),
])
def test_a_search_that_cannot_end_stops_naming_the_arc_and_point(monkeypatch, tmp_path, cell, pins, corner, waveform,
                                                                 thresholds, kind, edge, answer, message):
    monkeypatch.setattr(sequential, "measure_run", lambda *rest: answer)
    search = sequential.Search(kind, edge, 0.0186 if kind != "pulse" else 0.0, (0.51636, 1.263))
    with pytest.raises(CharacteriseError) as error:
        sequential.run_search(cell, pins, NETLIST, corner, search, waveform, thresholds, tmp_path / "run")
    text = str(error.value)
    point = ("min_pulse_width CLK high, D=0, CLK slew 0.51636 ns, CLK held low before" if kind == "pulse" else
             f"{sequential.KINDS[kind]} D {edge}, D slew 0.0186 ns, CLK slew 0.51636 ns, CLK held low before")
    assert text.startswith(f"{CELL} at {TYPICAL}, {point}, offset ") and message in text


def test_a_missing_netlist_stops_with_one_line_and_leaves_the_previous_views(tmp_path):
    build = tmp_path / "build"
    previous = {}
    for name in (f"lib/oltap_{TYPICAL}.lib", f"verilog/{CELL}.v", f"characterise/{CELL}.json"):
        path = build / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"{name} of an earlier run\n")
        previous[path] = path.read_text()
    (build / "lef").mkdir()
    (build / "lef" / f"{CELL}.lef").symlink_to(BUILD / "lef" / f"{CELL}.lef")
    done = subprocess.run([sys.executable, "-m", "oltap", "characterise", CELL, "--build", str(build)],
                          capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and f"extracted netlist missing: {build / 'extracted' / f'{CELL}.spice'}" in lines[0]
    assert {path: path.read_text() for path in previous} == previous
    assert not list(build.glob(".characterise-*"))


# second simulations

def scan_deck(cell, corner, waveform, thresholds, rising, slew, offsets, high_ns, step):
    """D rising or falling at each offset before a capturing clock edge, one run each, both pins at one slew.

    With high_ns None the run starts from the operating point with CLK low and the slave preset to the old
    level, and the clock rises at 3 ns. Otherwise CLK rises at 0.3 ns to store the old level, stays high for
    high_ns, and is low for 0.75 ns before the capturing edge."""
    vdd = corner.vdd
    old = 0 if rising else 1
    if high_ns is None:
        clock, edges, preset = 3.0, [], f".ic v(xdut.s)={old * vdd:g}"
    else:
        clock, edges, preset = 0.3 + high_ns + 0.75, [(True, 0.3), (False, 0.3 + high_ns)], "*"
    clock_pwl = levels(0, [placed(waveform, slew, thresholds, up, at) for up, at in edges]
                       + [placed(waveform, slew, thresholds, True, clock)])
    sense = "rise" if rising else "fall"
    lines = [f"* setup scan of {cell.name}", f".lib cornerMOSlv.lib {corner.models}", f".include {NETLIST}",
             f".temp {corner.temp:g}", preset, f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0",
             f"vclk CLK 0 pwl({source_pwl(clock_pwl, vdd)})", f"vd D 0 pwl(0 {old * vdd:g} 1n {old * vdd:g})",
             f"xdut D CLK Q VDD VSS {cell.name}", f"cload Q 0 {COMPARISON.load:g}p", ".control"]
    settled = f"qe > {0.99 * vdd:g}" if rising else f"qe < {0.01 * vdd:g}"
    for number, offset in enumerate(offsets):
        data = levels(old, [placed(waveform, slew, thresholds, rising, clock - offset)])
        lines += [f"alter @vd[pwl] = [ {source_pwl(data, vdd)} ]", f"tran {step}p {clock + 1.5:g}n 0 {step}p",
                  f"meas tran tc when v(CLK)={vdd / 2:g} rise=last", f"meas tran qe find v(Q) at={clock + 1.45:g}n",
                  f"if {settled}", f"meas tran tq when v(Q)={vdd / 2:g} {sense}=last", "else", "let tq = 0", "end",
                  "let cq = tq - tc", f"echo \"S {number} $&cq $&qe\""]
    return "\n".join([*lines, ".endc", ".end", ""])


def scan_setup(tmp_path, cell, corner, waveform, thresholds, rising, slew, offsets, high_ns, step):
    """The offset read off a scan, from D long settled towards the clock, at the first step past the
    push-out, interpolated between the two steps."""
    text = spice.run(scan_deck(cell, corner, waveform, thresholds, rising, slew, offsets, high_ns, step), tmp_path,
                     timeout=600)
    rows = [[float(value) for value in line.split()[2:]] for line in text.splitlines() if line.startswith("S ")]
    assert len(rows) == len(offsets)
    captured = [qe > 0.99 * corner.vdd if rising else qe < 0.01 * corner.vdd for _, qe in rows]
    delays = [cq * 1e9 if done else math.inf for (cq, _), done in zip(rows, captured)]
    limit = delays[0] * (1 + PUSH_OUT)
    scan = list(zip(offsets[1:], delays[1:]))
    for (passing, slow), (failing, fast) in zip(scan, scan[1:]):
        if slow <= limit < fast:
            return passing if math.isinf(fast) else passing + (failing - passing) * (limit - slow) / (fast - slow)
    raise AssertionError(f"the scan never passes the push-out: {delays}")


def setup_tables(slew):
    parsed = liberty.read_model(COMMITTED_LIBERTY.read_text(), COMMITTED_LIBERTY)
    return {edge: liberty.interpolate(parsed["constraints"][(CELL, "D", "CLK", "setup_rising", f"{edge}_constraint")],
                                      slew, slew) for edge in ("rise", "fall")}


SCAN_SLEW = 0.0186


def test_setup_of_d_falling_after_a_long_high_phase_against_a_scan_of_the_offset(tmp_path, cell, corner, waveform,
                                                                                 thresholds):
    """After 20 ns of CLK high, the history that leaves the master's feedback stack node lowest, a scan of D
    falling against the Liberty. At 18.6 ps on both pins the two data edges' setup times lie about 7 ps
    apart, so the scan tells a swapped edge as well as a factor of 2."""
    tables = setup_tables(SCAN_SLEW)
    offsets = [0.5] + [round(0.070 - 0.001 * step, 3) for step in range(31)]
    found = scan_setup(tmp_path, cell, corner, waveform, thresholds, False, SCAN_SLEW, offsets, 20.0, 5)
    assert abs(found - tables["fall"]) < 0.002, (found, tables)
    assert abs(found - tables["rise"]) > 0.004, (found, tables)


def test_setup_of_d_rising_from_the_clock_held_low_against_a_scan_of_the_offset(tmp_path, cell, corner, waveform,
                                                                               thresholds):
    """From the operating point with CLK low and the slave preset, a scan of D rising against the Liberty,
    at the same point."""
    tables = setup_tables(SCAN_SLEW)
    offsets = [2.0] + [round(0.070 - 0.001 * step, 3) for step in range(41)]
    found = scan_setup(tmp_path, cell, corner, waveform, thresholds, True, SCAN_SLEW, offsets, None, 2)
    assert abs(found - tables["rise"]) < 0.002, (found, tables)
    assert abs(found - tables["fall"]) > 0.004, (found, tables)


def node_capacitances(cell, corner, folder):
    """CKN's and CKP's capacitance in F with the clock low and high, D and Q low, by an AC current into each."""
    vdd = corner.vdd
    lines = [f"* clock nets of {cell.name}", f".lib cornerMOSlv.lib {corner.models}", f".include {NETLIST}",
             f".temp {corner.temp:g}", f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", "vclk CLK 0 dc 0", "vd D 0 dc 0",
             f"xdut D CLK Q VDD VSS {cell.name}", f".nodeset v(xdut.s)=0 v(xdut.sb)={vdd:g}",
             "in 0 xdut.ckn dc 0 ac 0", "ip 0 xdut.ckp dc 0 ac 0", ".control"]
    for level in (0, 1):
        lines += [f"alter vclk dc = {level * vdd:g}", "op"]
        for net, source, other in (("ckn", "in", "ip"), ("ckp", "ip", "in")):
            lines += [f"alter {source} ac = 1", f"alter {other} ac = 0", "ac lin 1 1e8 1e8",
                      f"let c{net}{level} = imag(1/v(xdut.{net}))/(2*pi*1e8)", f"print c{net}{level}"]
    lines += [".endc", ".end", ""]
    names = [f"c{net}{level}" for net in ("ckn", "ckp") for level in (0, 1)]
    return spice.parse(spice.run("\n".join(lines), folder), names)


def test_clock_energy_against_the_switched_capacitances(tmp_path, cell, corner):
    """A rising clock charges CKP from VDD and a falling one CKN, so each edge's energy is at least that
    net's C*VDD^2. The clock inverters' short-circuit current and the stacks' middle nodes come on top,
    by 10 to 25 % at this point."""
    found = node_capacitances(cell, corner, tmp_path)
    hand = {"rise": (found["cckp0"] + found["cckp1"]) / 2 * corner.vdd ** 2,
            "fall": (found["cckn0"] + found["cckn1"]) / 2 * corner.vdd ** 2}
    parsed = liberty.read_model(COMMITTED_LIBERTY.read_text(), COMMITTED_LIBERTY)
    for when in ("D&Q", "!D&!Q"):
        for edge in ("rise", "fall"):
            table = parsed["input_power"][(CELL, "CLK", when, f"{edge}_power")].values[0][0] * 1e-12
            assert 0.7 < hand[edge] / table < 1.05, (when, edge, hand, table)
    assert abs(hand["rise"] - hand["fall"]) > 0.2 * hand["fall"]
