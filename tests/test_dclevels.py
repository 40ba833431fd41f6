import threading
from pathlib import Path
from types import SimpleNamespace

import pytest

from oltap import cli, dclevels, schematic, spice
from oltap.cells import check_row, read_cells
from oltap.dclevels import DcLevelsError, Job
from oltap.spice import CORNERS, SpiceError

CASES = Path(__file__).with_name("cases")
WEIGHTS = [1, 1, 1, 1, 1]
NOMINAL = {0: 1.20, 1: 1.10, 2: 0.80, 3: 0.50, 4: 0.10, 5: 0.0}
UNIT_TOLERANCE = 0.001
HOLD = 0.2


def levels(changes=None):
    values = {p: NOMINAL[dclevels.weight(p, WEIGHTS)] for p in dclevels.all_patterns(5)}
    values.update(changes or {})
    return values


def patterns_of(k):
    return [p for p in dclevels.all_patterns(5) if dclevels.weight(p, WEIGHTS) == k]


@pytest.fixture(scope="module")
def cell():
    return read_cells()["olt_tg3of5_1"]


# margin arithmetic

def test_margin_inside_gap_is_positive():
    m = dclevels.margins(0.80, 0.50, 0.62)
    assert m.low == pytest.approx(0.18)
    assert m.high == pytest.approx(0.12)
    assert m.least == pytest.approx(0.12)


def test_trip_point_below_gap_gives_negative_margin():
    m = dclevels.margins(0.80, 0.50, 0.45)
    assert m.high == pytest.approx(-0.050)
    assert m.least == pytest.approx(-0.050)


def test_trip_point_above_gap_gives_negative_margin():
    m = dclevels.margins(0.80, 0.50, 0.81)
    assert m.low == pytest.approx(-0.010)
    assert m.least == pytest.approx(-0.010)


def test_trip_point_just_inside_each_end():
    assert dclevels.margins(0.80, 0.50, 0.79).least == pytest.approx(0.010)
    assert dclevels.margins(0.80, 0.50, 0.51).least == pytest.approx(0.010)


@pytest.mark.parametrize("index", [0, -1])
def test_gap_takes_lowest_level_below_threshold(index):
    low = patterns_of(2)[index]
    upper, lower = dclevels.gap_levels(levels({low: 0.70}), WEIGHTS, 3)
    assert upper == 0.70
    assert lower == 0.50


@pytest.mark.parametrize("index", [0, -1])
def test_gap_takes_highest_level_at_threshold(index):
    high = patterns_of(3)[index]
    upper, lower = dclevels.gap_levels(levels({high: 0.60}), WEIGHTS, 3)
    assert upper == 0.80
    assert lower == 0.60


def test_gap_with_a_pattern_missing_fails():
    values = levels()
    del values[patterns_of(2)[3]]
    with pytest.raises(DcLevelsError):
        dclevels.gap_levels(values, WEIGHTS, 3)


def test_gap_with_an_unknown_pattern_fails():
    with pytest.raises(DcLevelsError):
        dclevels.gap_levels(levels({"111111": 0.3}), WEIGHTS, 3)


def test_pattern_pairs():
    assert dclevels.pair_patterns(WEIGHTS, 3) == ("11000", "11100")
    assert dclevels.pair_patterns(WEIGHTS, 1) == ("00000", "10000")
    assert dclevels.pair_patterns([2, 1, 1, 1], 3) == ("1000", "1100")
    with pytest.raises(DcLevelsError):
        dclevels.pair_patterns([2, 1, 1, 1], 2)


def test_pair_margin_sees_only_its_pair():
    values = levels({"00011": 0.60, "11000": 0.75})
    assert dclevels.pair_margin(values, 0.62, WEIGHTS, 3) == pytest.approx(0.12)
    assert dclevels.all_pattern_margin(values, 0.62, WEIGHTS, 3) == pytest.approx(-0.02)


# mismatch summary

def test_summary_picks_least_and_largest_in_both_orders():
    first = [(1, 0.20, 0.15), (2, 0.25, 0.25)]
    for samples in (first, first[::-1]):
        summary = dclevels.summarise(samples)
        assert summary.least_pair == (0.20, 1)
        assert summary.least_all == (0.15, 1)
        assert summary.smaller == 1
        assert summary.largest_difference == (pytest.approx(0.05), 1)
    second = [(1, 0.30, 0.29), (2, 0.25, 0.10)]
    for samples in (second, second[::-1]):
        summary = dclevels.summarise(samples)
        assert summary.least_pair == (0.25, 2)
        assert summary.least_all == (0.10, 2)
        assert summary.smaller == 2
        assert summary.largest_difference == (pytest.approx(0.15), 2)


def test_summary_of_nothing_fails():
    with pytest.raises(DcLevelsError):
        dclevels.summarise([])


def test_summary_with_all_pattern_margin_above_pair_fails():
    with pytest.raises(DcLevelsError):
        dclevels.summarise([(1, 0.20, 0.21)])


def test_summary_with_a_repeated_seed_fails():
    with pytest.raises(DcLevelsError):
        dclevels.summarise([(1, 0.20, 0.15), (1, 0.25, 0.20)])


def test_no_spread_means_mismatch_is_off():
    flat = dclevels.GateRun(levels(), {}, 0.6)
    with pytest.raises(DcLevelsError):
        dclevels.check_spread([flat, flat], WEIGHTS, 3)
    spread = dclevels.GateRun(levels({patterns_of(2)[4]: 0.79}), {}, 0.6)
    dclevels.check_spread([flat, spread], WEIGHTS, 3)


def test_spread_over_patterns_and_samples():
    low = patterns_of(3)[0]
    runs = [dclevels.GateRun(levels({low: 0.30}), {}, 0.6), dclevels.GateRun(levels({low: 0.70}), {}, 0.6)]
    mean, deviation = dclevels.spread(runs, WEIGHTS, 3)
    assert mean == pytest.approx(0.50)
    assert deviation == pytest.approx(0.0649, abs=1e-4)
    assert dclevels.spread(runs, WEIGHTS, 2) == (pytest.approx(0.80), 0.0)


def test_spread_of_a_single_level_fails():
    with pytest.raises(DcLevelsError):
        dclevels.spread([dclevels.GateRun(levels(), {}, 0.6)], WEIGHTS, 0)


# the open ends, T = 1 and T = 5

def gate_at(cell, threshold):
    return check_row(f"olt_tg{threshold}of5_1", dict(cell.row, family=cell.family, T=threshold))


def flat_runs(count):
    return [dclevels.GateRun(levels(), {}, 0.6) for _ in range(count)]


@pytest.mark.parametrize("threshold", [1, 3, 5])
def test_no_spread_at_either_side_means_mismatch_is_off(threshold):
    with pytest.raises(DcLevelsError, match="no spread"):
        dclevels.check_spread(flat_runs(3), WEIGHTS, threshold)


@pytest.mark.parametrize("threshold, k", [(1, 1), (3, 2), (3, 3), (5, 4)])
@pytest.mark.parametrize("place", [0, -1])
def test_least_spread_on_a_side_of_many_patterns_passes(threshold, k, place):
    runs = flat_runs(2)
    runs.insert(place % 3, dclevels.GateRun(levels({patterns_of(k)[2]: NOMINAL[k] + 1e-6}), {}, 0.6))
    dclevels.check_spread(runs, WEIGHTS, threshold)


@pytest.mark.parametrize("threshold, single", [(1, 0), (5, 5)])
def test_a_single_pattern_moving_between_samples_is_no_spread(threshold, single):
    pattern = patterns_of(single)[0]
    runs = [dclevels.GateRun(levels({pattern: NOMINAL[single] + shift}), {}, 0.6) for shift in (0.0, 0.01)]
    with pytest.raises(DcLevelsError, match="no spread"):
        dclevels.check_spread(runs, WEIGHTS, threshold)


def test_spread_is_taken_between_inputs_of_the_same_weights():
    weights = [2, 1, 1, 1]
    values = {p: 1.2 - 0.3 * dclevels.weight(p, weights) for p in dclevels.all_patterns(4)}

    # the weight-2 input is one inverter of twice the width, so it sits apart from two unit inputs without mismatch
    values["1000"] -= 0.015
    with pytest.raises(DcLevelsError, match="no spread"):
        dclevels.check_spread([dclevels.GateRun(values, {}, 0.6)], weights, 3)
    values["0011"] -= 0.001
    dclevels.check_spread([dclevels.GateRun(values, {}, 0.6)], weights, 3)


def test_spread_check_without_two_alike_patterns_fails():
    with pytest.raises(DcLevelsError, match="cannot be checked"):
        dclevels.check_spread([dclevels.GateRun({"0": 1.2, "1": 0.0}, {}, 0.6)], [1], 1)


def test_spread_check_of_no_runs_or_a_missing_pattern_fails():
    with pytest.raises(DcLevelsError):
        dclevels.check_spread([], WEIGHTS, 1)
    values = levels({patterns_of(1)[0]: 1.0})
    del values[patterns_of(1)[3]]
    with pytest.raises(DcLevelsError, match="missing"):
        dclevels.check_spread([dclevels.GateRun(values, {}, 0.6)], WEIGHTS, 1)


@pytest.mark.parametrize("threshold, counts, held", [(1, [1], 1), (2, [1, 2], 1), (3, [2, 3], 2), (5, [4], 4)])
def test_merged_and_held_counts(cell, threshold, counts, held):
    gate = gate_at(cell, threshold)
    assert dclevels.merged_counts(gate) == counts
    assert dclevels.held_count(gate) == held
    assert dclevels.merged_names(gate)[:-1] == tuple(f"{kind}_{k}" for k in counts
                                                     for kind in ("merged", "units", "imerged", "iunits"))


def test_a_gate_with_no_count_to_merge_fails(cell):
    row = dict(cell.row, family=cell.family, function="A", inputs=["A"], n=1, weights=[1], T=1)
    gate = check_row("olt_tg1of1", row)
    with pytest.raises(DcLevelsError, match="merge"):
        dclevels.merged_counts(gate)
    with pytest.raises(DcLevelsError, match="merge"):
        dclevels.held_count(gate)


def test_pattern_pair_at_the_top_end():
    assert dclevels.pair_patterns(WEIGHTS, 5) == ("11110", "11111")


@pytest.mark.parametrize("index", [0, -1])
def test_gap_at_t1_takes_the_highest_level_of_one_input_high(index):
    assert dclevels.gap_levels(levels({patterns_of(1)[index]: 1.15}), WEIGHTS, 1) == (1.20, 1.15)


@pytest.mark.parametrize("index", [0, -1])
def test_gap_at_t5_takes_the_lowest_level_of_four_inputs_high(index):
    assert dclevels.gap_levels(levels({patterns_of(4)[index]: 0.05}), WEIGHTS, 5) == (0.05, 0.0)


def test_spread_of_a_single_pattern_is_taken_over_samples():
    runs = [dclevels.GateRun(levels({"00000": 1.19}), {}, 0.6), dclevels.GateRun(levels(), {}, 0.6)]
    mean, deviation = dclevels.spread(runs, WEIGHTS, 0)
    assert mean == pytest.approx(1.195)
    assert deviation == pytest.approx(0.00707, abs=1e-5)


def test_best_ratio_in_both_orders():
    for worse in ({1.6: -0.2, 2.0: 0.1, 2.8: 0.05}, {1.6: 0.3, 2.0: 0.1, 2.8: -0.1}):
        best = max(worse, key=worse.get)
        assert dclevels.best_ratio(worse) == (best, worse[best])
        assert dclevels.best_ratio(dict(reversed(worse.items()))) == (best, worse[best])
    with pytest.raises(DcLevelsError):
        dclevels.best_ratio({})


def sweep_with(trips):
    currents = {p: 1e-6 for p in levels()}
    return {(ratio, name): dclevels.GateRun(levels(), currents, trips.get(ratio, 0.79))
            for ratio in dclevels.RATIOS for name in CORNERS}


def test_cell_ratio_best_of_the_sweep(cell):
    text = "\n".join(dclevels.ratio_section(dclevels.ratio_variant(cell, 2.0), sweep_with({2.0: 0.65})))
    assert "The cell table's ratio, 2, from the sizing study" in text and "is also the best of this sweep" in text
    assert "end of the swept range" not in text
    assert "No ratio" not in text


@pytest.mark.parametrize("end", [min(dclevels.RATIOS), max(dclevels.RATIOS)])
def test_best_ratio_at_an_end_of_the_sweep_is_said(cell, end):
    text = "\n".join(dclevels.ratio_section(cell, sweep_with({end: 0.65})))
    assert f"the largest worse margin of this sweep is at r = {end:g}." in text
    assert f"The largest worse margin (+150.0 mV) is at r = {end:g}, the end of the swept range" in text
    assert "is also the best of this sweep" not in text


def test_sweep_without_a_positive_margin_is_said(cell):
    text = "\n".join(dclevels.ratio_section(cell, sweep_with({r: 0.80 for r in dclevels.RATIOS})))
    assert "No ratio of the sweep gives a positive margin at both corners." in text
    text = "\n".join(dclevels.ratio_section(cell, sweep_with({**{r: 0.80 for r in dclevels.RATIOS}, 2.0: 0.7999})))
    assert "No ratio" not in text
    assert "+0.1 |" in text


def made_up_results(gate, merged_change=0.0):
    currents = {p: 1e-6 for p in levels()}
    k = gate.T - 1 if gate.T > 1 else gate.T
    trip = (NOMINAL[gate.T - 1] + NOMINAL[gate.T]) / 2
    corners = {name: dclevels.GateRun(levels(), currents, trip) for name in CORNERS}
    samples = {seed: dclevels.GateRun(levels({patterns_of(k)[seed]: NOMINAL[k] - 0.01}), currents, trip)
               for seed in (1, 2)}
    merged = {"vtrip_alone": trip}
    for count in dclevels.merged_counts(gate):
        merged.update({f"merged_{count}": NOMINAL[count] * (1 + merged_change), f"units_{count}": NOMINAL[count],
                       f"imerged_{count}": -1e-6, f"iunits_{count}": -1e-6})
    return {"corner": corners, "merged": merged, "mismatch": samples, "sweep": sweep_with({})}


@pytest.mark.parametrize("threshold", [1, 5])
def test_report_at_an_open_end_names_its_single_pattern(cell, threshold):
    gate = gate_at(cell, threshold)
    text = dclevels.report(gate, made_up_results(gate))
    assert "over its 1 patterns" not in text and "over all 1 patterns" not in text
    assert f"The level at k = {threshold - 1} is " in text and "W of its one pattern" in text
    assert "levels at k =" not in text
    if threshold == 1:
        assert "W with no input high against W with A high" in text
        assert "W(0) is the level of its one pattern and W(1) is the highest level over its patterns." in text
        assert "The level at k = 0 is not, because no NMOS is on there" in text
        assert "| typ_1p20V_25C | 1.2000 | 1.1000 | 1.1500 | +50.0 | +50.0 | +50.0 |" in text
    else:
        assert "W with A, B, C, D high against W with A, B, C, D, E high" in text
        assert "W(4) is the lowest level over its patterns and W(5) is the level of its one pattern." in text
        assert "The level at k = 5 is not, because no PMOS is on there" in text
        assert "| typ_1p20V_25C | 0.1000 | 0.0000 | 0.0500 | +50.0 | +50.0 | +50.0 |" in text
    assert "One side of the gap has a single pattern" in text


@pytest.mark.parametrize("threshold", [1, 3, 5])
@pytest.mark.parametrize("change, said", [(0.049, False), (-0.049, False), (0.051, True), (-0.051, True)])
def test_report_says_when_the_held_count_is_outside_tolerance(cell, threshold, change, said):
    gate = gate_at(cell, threshold)
    text = dclevels.report(gate, made_up_results(gate, change))
    held = dclevels.held_count(gate)
    sentence = f"At k = {held} the merged level differs by 5.1 %, which is outside the 5 % held there"
    assert (sentence in text) == said


# agreement of the second simulation

def test_factor_of_two_is_caught():
    assert not dclevels.agrees(0.90, 0.45)
    assert not dclevels.agrees(0.45, 0.90)


def test_agreement_just_past_tolerance():
    assert dclevels.agrees(0.90, 0.90 * 1.049)
    assert dclevels.agrees(0.90, 0.90 * 0.951)
    assert not dclevels.agrees(0.90, 0.90 * 1.051)
    assert not dclevels.agrees(0.90, 0.90 * 0.949)


def test_agreement_against_zero_fails():
    with pytest.raises(DcLevelsError):
        dclevels.relative_difference(0.0, 0.1)


def test_missing_corner_fails(cell):
    with pytest.raises(DcLevelsError):
        dclevels.check_corners({"typ_1p20V_25C": None}, list(CORNERS))
    run = dclevels.GateRun(levels(), {p: 1e-6 for p in levels()}, 0.65)
    with pytest.raises(DcLevelsError):
        dclevels.report(cell, {"corner": {"typ_1p20V_25C": run}, "merged": {}, "mismatch": {}})


def test_report_names_its_generator_first(cell):
    currents = {p: 1e-6 for p in levels()}
    corners = {name: dclevels.GateRun(levels(), currents, 0.62) for name in CORNERS}
    samples = {seed: dclevels.GateRun(levels({patterns_of(2)[seed]: 0.78}), currents, 0.63) for seed in (1, 2)}
    merged = {"merged_2": 0.79, "units_2": 0.80, "merged_3": 0.45, "units_3": 0.50, "imerged_2": -1.1e-6,
              "iunits_2": -1e-6, "imerged_3": -1.1e-6, "iunits_3": -1e-6, "vtrip_alone": 0.62}
    sweep = {(ratio, name): dclevels.GateRun(levels(), currents, 0.62) for ratio in dclevels.RATIOS for name in CORNERS}
    text = dclevels.report(cell, {"corner": corners, "merged": merged, "mismatch": samples, "sweep": sweep})
    assert text.splitlines()[0] == "<!-- generated by oltap dclevels; do not edit -->"
    for heading in ("## Levels of W", "## Trip points and margins", "## Merged devices", "## Mismatch", "## Width ratio sweep"):
        assert heading in text
    assert "| typ_1p20V_25C | 0.8000 | 0.5000 | 0.6200 | +180.0 | +120.0 | +120.0 |" in text


# output parsing

def test_parse_reads_named_values():
    text = "Circuit: x\nw_11000 = 0.901138\nvtrip               =  6.304623e-01\ni_0 = -7.563E-11\n"
    assert spice.parse(text, ["w_11000", "vtrip", "i_0"]) == {"w_11000": 0.901138, "vtrip": 0.6304623, "i_0": -7.563e-11}


def test_parse_without_the_value_fails():
    with pytest.raises(SpiceError):
        spice.parse("w_11000 = 0.9\n meas dc vtrip find v(w) when v(y)=v(w) failed!\n", ["w_11000", "vtrip"])


@pytest.mark.parametrize("raw", ["$&v(w)", "nan", "inf", "0.9V", ""])
def test_parse_of_a_garbled_value_fails(raw):
    with pytest.raises(SpiceError):
        spice.parse(f"vtrip = {raw}\n", ["vtrip"])


def test_parse_of_a_repeated_value_fails():
    with pytest.raises(SpiceError):
        spice.parse("vtrip = 0.6\nvtrip = 0.6\n", ["vtrip"])


def test_empty_output_fails():
    with pytest.raises(SpiceError):
        spice.parse("", ["vtrip"])


# the runner

def test_run_copies_the_kit_set_up_with_one_thread(tmp_path):
    text = spice.run("title\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho v = $&v(a)\n.endc\n.end\n", tmp_path / "one")
    assert spice.parse(text, ["v"]) == {"v": 1.0}
    copied = (tmp_path / "one" / ".spiceinit").read_text()
    assert copied.startswith(spice.spiceinit().read_text())
    assert copied.rstrip().endswith("set num_threads=1")


def test_ngspice_exiting_non_zero_fails(tmp_path):
    deck = "bad deck\n.lib cornerMOSlv.lib mos_tt\nMN1 W A 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1\n.end\n"
    with pytest.raises(SpiceError, match="exited"):
        spice.run(deck, tmp_path / "bad")


def test_ngspice_error_with_exit_zero_fails(tmp_path):
    deck = "\n".join(["failed measurement", "V1 A 0 0", "R1 A 0 1k", ".control", "dc V1 0 1 0.1",
                      "meas dc x find v(a) when v(a)=2", "echo x = $&x", ".endc", ".end", ""])
    with pytest.raises(SpiceError, match="reported"):
        spice.run(deck, tmp_path / "meas")


def test_ngspice_time_out_fails(tmp_path):
    slow = tmp_path / "slow_ngspice"
    slow.write_text("#!/bin/sh\nexec sleep 5\n")
    slow.chmod(0o755)
    with pytest.raises(SpiceError, match="did not finish"):
        spice.run("title\n.end\n", tmp_path / "slow", timeout=0.5, ngspice=str(slow))


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run("title\n.end\n", tmp_path / "none", ngspice=str(tmp_path / "no_such_ngspice"))


def test_unknown_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError):
        spice.run("title\n.end\n", tmp_path / "nokit_run")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError):
        spice.run("title\n.end\n", tmp_path / "nokit_run")


def test_failed_run_fails_the_command(tmp_path):
    job = Job("corner", "typ_1p20V_25C", "bad deck\nX1 a b nomodel\n.end\n", tmp_path / "job", ("vtrip",))
    with pytest.raises(DcLevelsError):
        dclevels.simulate(job)


# decks

def test_devices_are_subcircuit_calls_with_numeric_widths(cell):
    body = dclevels.devices(schematic.netlist(cell), cell.name)
    assert len(body) == 12
    assert all(line.startswith("XM") for line in body)
    deck = dclevels.gate_deck(cell, body, CORNERS["typ_1p20V_25C"])
    assert "{" not in deck
    assert f"w={cell.wn * 1000:.2f}n" in deck and f"w={cell.wp * 1000:.2f}n" in deck
    assert deck.count("\nop\n") == 32


def test_netlist_without_the_cell_fails(cell):
    with pytest.raises(DcLevelsError):
        dclevels.devices(schematic.netlist(cell), "nocell")


def test_netlist_without_node_w_fails(cell):
    netlist = schematic.netlist(cell).replace(" W ", " X ")
    with pytest.raises(DcLevelsError):
        dclevels.devices(netlist, cell.name)


def test_netlist_with_an_unexpected_line_fails(cell):
    netlist = schematic.netlist(cell).replace(".ENDS", "R1 W VSS 1k\n.ENDS")
    with pytest.raises(DcLevelsError):
        dclevels.devices(netlist, cell.name)


# second simulation

def typical_run(cell, folder):
    body = dclevels.devices(schematic.netlist(cell), cell.name)
    job = Job("corner", "typ", dclevels.gate_deck(cell, body, CORNERS["typ_1p20V_25C"]), folder / "gate",
              dclevels.gate_names(cell))
    return dclevels.gate_run(dclevels.simulate(job), cell)


def typical_level(cell, folder):
    run = typical_run(cell, folder)
    return dclevels.gap_levels(run.w, cell.weights, cell.T)


def merged_levels(cell, folder):
    job = Job("merged", "typ", dclevels.merged_deck(cell, CORNERS["typ_1p20V_25C"]), folder / "merged",
              dclevels.merged_names(cell))
    return dclevels.simulate(job)


def test_merged_devices_hold_the_level_within_tolerance(cell, tmp_path):
    upper, lower = typical_level(cell, tmp_path)
    merged = merged_levels(cell, tmp_path)
    assert dclevels.agrees(upper, merged["merged_2"])
    assert dclevels.agrees(upper, merged["units_2"], UNIT_TOLERANCE)
    assert dclevels.agrees(lower, merged["units_3"], UNIT_TOLERANCE)


def test_merged_devices_of_twice_the_width_are_caught(cell, tmp_path):
    upper, _ = typical_level(cell, tmp_path)
    row = dict(cell.row, family=cell.family, wn=2 * cell.wn)
    wide = check_row(cell.name, row)
    merged = merged_levels(wide, tmp_path)
    assert not dclevels.agrees(upper, merged["merged_2"])
    assert not dclevels.agrees(upper, merged["units_2"])


# mismatch

def test_mismatch_is_repeatable_and_differs_between_seeds(cell, tmp_path):
    body = dclevels.devices(schematic.netlist(cell), cell.name)
    typical = CORNERS["typ_1p20V_25C"]

    def sample(seed, folder):
        deck = dclevels.gate_deck(cell, body, typical, dclevels.MISMATCH_MODELS, seed)
        job = Job("mismatch", seed, deck, tmp_path / folder, dclevels.gate_names(cell))
        return dclevels.gate_run(dclevels.simulate(job), cell)

    first, again, other = sample(1, "a"), sample(1, "b"), sample(2, "c")
    assert first.w == again.w and first.vtrip == again.vtrip
    assert first.w != other.w
    dclevels.check_spread([first], cell.weights, cell.T)


def test_pool_runs_no_more_calls_than_cores_and_keeps_the_order(monkeypatch):
    monkeypatch.setattr(spice, "cores", lambda: 2)
    items = list(range(7))
    state = {"in_flight": 0, "peak": 0}
    changed = threading.Condition()
    done = {item: threading.Event() for item in items}
    finished = []

    def call(item):
        with changed:
            state["in_flight"] += 1
            state["peak"] = max(state["peak"], state["in_flight"])
            changed.notify_all()

            # every call is held until a third is in flight, which a pool of two never allows
            changed.wait_for(lambda: state["in_flight"] > 2, timeout=HOLD)

        # an even item waits for the odd one after it, so the calls end out of input order
        if item % 2 == 0 and item + 1 in done:
            done[item + 1].wait(timeout=10 * HOLD)
        with changed:
            state["in_flight"] -= 1
            finished.append(item)
        done[item].set()
        return item * item

    assert spice.map_runs(call, items) == [item * item for item in items]
    assert state["peak"] == 2
    assert finished != items


def test_collect_without_a_ratio_sweep_result_fails(cell):
    currents = {p: 1e-6 for p in levels()}
    plan = [dclevels.Job("corner", name, "", None, ()) for name in CORNERS]
    plan.append(dclevels.Job("merged", "typ_1p20V_25C", "", None, ()))
    plan += [dclevels.Job("mismatch", seed, "", None, ()) for seed in range(1, dclevels.SAMPLES + 1)]
    def values(changed=None):
        found = {f"w_{p}": w for p, w in levels(changed).items()}
        found.update({f"i_{p}": -1e-6 for p in levels()})
        found["vtrip"] = 0.62
        return found

    samples = [values({patterns_of(2)[seed % 10]: 0.78}) for seed in range(dclevels.SAMPLES)]
    outputs = [values()] * len(CORNERS) + [{"merged_2": 0.8}] + samples
    with pytest.raises(DcLevelsError, match="ratio sweep"):
        dclevels.collect(cell, plan, outputs)


def test_current_and_trip_point_agree_with_the_second_simulation(cell, tmp_path):
    run = typical_run(cell, tmp_path)
    merged = merged_levels(cell, tmp_path)
    groups = dclevels.by_weight(run.current, cell.weights)
    assert dclevels.agrees(max(groups[2]), -merged["imerged_2"])
    assert dclevels.agrees(max(groups[2]), -merged["iunits_2"], UNIT_TOLERANCE)
    assert dclevels.agrees(run.vtrip, merged["vtrip_alone"], UNIT_TOLERANCE)


def test_a_sense_inverter_of_another_size_moves_the_trip_point_alone(cell, tmp_path):
    run = typical_run(cell, tmp_path)
    row = dict(cell.row, family=cell.family, sense_wp=cell.sense_wp / 2)
    merged = merged_levels(check_row(cell.name, row), tmp_path)
    assert not dclevels.agrees(run.vtrip, merged["vtrip_alone"], UNIT_TOLERANCE)


# the command at the open ends, on the real ngspice output of one run each

@pytest.fixture(scope="module", params=[1, 5], ids=["tg1of5", "tg5of5"])
def open_end(request, tmp_path_factory):
    threshold = request.param
    name = f"olt_tg{threshold}of5_1"
    table = CASES / f"dclevels_tg{threshold}of5.toml"
    folder = tmp_path_factory.mktemp(f"dclevels_tg{threshold}of5")
    out = folder / "dc_levels.md"
    try:
        code = cli.main(["dclevels", "--cell", name, "--table", str(table), "--out", str(out), "--build", str(folder)])
    except SystemExit as error:
        raise AssertionError(f"the command exited: {error}") from None
    assert code == 0
    gate = read_cells(table)[name]

    def values(run, names):
        return spice.parse((folder / "dclevels" / f"{name}_{run}" / spice.OUTPUT).read_text(), names)

    def gate_run(run):
        return dclevels.gate_run(values(run, dclevels.gate_names(gate)), gate)

    return SimpleNamespace(cell=gate, text=out.read_text(), gate_run=gate_run,
                           merged=values("merged", dclevels.merged_names(gate)))


def test_open_end_report_is_written(open_end):
    text = open_end.text
    assert text.splitlines()[0] == "<!-- generated by oltap dclevels; do not edit -->"
    for heading in ("## Levels of W", "## Trip points and margins", "## Merged devices", "## Mismatch", "## Width ratio sweep"):
        assert heading in text
    assert "W of its one pattern" in text
    assert "over its 1 patterns" not in text and "over all 1 patterns" not in text


def test_open_end_margins_are_those_of_the_ngspice_output(open_end):
    T = open_end.cell.T
    for name in CORNERS:
        result = open_end.gate_run(name)
        upper, lower = dclevels.gap_levels(result.w, open_end.cell.weights, T)
        m = dclevels.margins(upper, lower, result.vtrip)
        row = (f"| {name} | {upper:.4f} | {lower:.4f} | {result.vtrip:.4f} | {dclevels.mv(m.low)} | "
               f"{dclevels.mv(m.high)} | {dclevels.mv(m.least)} |")
        assert row in open_end.text


def test_open_end_mismatch_runs_show_spread_and_runs_without_mismatch_none(open_end):
    weights, T = open_end.cell.weights, open_end.cell.T
    samples = [open_end.gate_run(f"mismatch_{seed:02d}")
               for seed in range(dclevels.FIRST_SEED, dclevels.FIRST_SEED + dclevels.SAMPLES)]
    dclevels.check_spread(samples, weights, T)
    for name in CORNERS:
        without = open_end.gate_run(name)
        with pytest.raises(DcLevelsError, match="no spread"):
            dclevels.check_spread([without] * dclevels.SAMPLES, weights, T)


def test_open_end_merged_level_is_held_within_tolerance(open_end, request):
    gate = open_end.cell
    if gate.T == 5:
        # a listed miss: the merged level at k = 4 is 6.9 % off the schematic's, outside 5 %
        request.applymarker(pytest.mark.xfail(strict=True, reason="listed in signoff/pending as plan:case:dclevels_tg5of5_merged"))
    k = dclevels.held_count(gate)
    typical = open_end.gate_run(dclevels.TYPICAL)
    upper, lower = dclevels.gap_levels(typical.w, gate.weights, gate.T)
    level = upper if k == gate.T - 1 else lower
    assert dclevels.agrees(level, open_end.merged[f"units_{k}"], UNIT_TOLERANCE)
    assert dclevels.agrees(level, open_end.merged[f"merged_{k}"]), \
        f"merged level {open_end.merged[f'merged_{k}']:.4f} V against {level:.4f} V at k = {k}"


def test_open_end_sweep_says_where_its_best_ratio_lies(open_end):
    gate = open_end.cell
    worse = {}
    for ratio in dclevels.RATIOS:
        found = []
        for name in CORNERS:
            result = open_end.gate_run(f"ratio_{ratio:.2f}_{name}")
            found.append(dclevels.margins(*dclevels.gap_levels(result.w, gate.weights, gate.T), result.vtrip).least)
        worse[ratio] = min(found)
    best, margin = dclevels.best_ratio(worse)
    at_end = f"is at r = {best:g}, the end of the swept range" in open_end.text
    assert at_end == (best in (min(dclevels.RATIOS), max(dclevels.RATIOS)))
    assert ("No ratio of the sweep gives a positive margin" in open_end.text) == (margin <= 0)


def test_gap_patterns_of_the_weighted_gate_are_taken_by_weighted_sum():
    weights = [2, 1, 1, 1]
    values = {p: 0.1 * int(p, 2) / 15 + 0.5 for p in dclevels.all_patterns(4)}
    groups = {}
    for pattern in sorted(values):
        groups.setdefault(dclevels.weight(pattern, weights), []).append(pattern)
    assert groups[2] == ["0011", "0101", "0110", "1000"]
    assert groups[3] == ["0111", "1001", "1010", "1100"]

    # the lowest W of weight 2 and the highest of weight 3, each moved in turn
    for low, high in (("1000", "0111"), ("0011", "1100")):
        moved = dict(values)
        moved[low] = 0.2
        moved[high] = 0.9
        assert dclevels.gap_levels(moved, weights, 3) == (0.2, 0.9)
