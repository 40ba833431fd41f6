import os

import pytest

from oltap import dclevels, schematic, spice
from oltap.cells import check_row, read_cells
from oltap.dclevels import DcLevelsError, Job
from oltap.spice import CORNERS, SpiceError

WEIGHTS = [1, 1, 1, 1, 1]
NOMINAL = {0: 1.20, 1: 1.10, 2: 0.80, 3: 0.50, 4: 0.10, 5: 0.0}
UNIT_TOLERANCE = 0.001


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
    for heading in ("## Levels of W", "## Trip points and margins", "## Merged devices", "## Mismatch", "## First sizes"):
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
    assert "w=300.00n" in deck and "w=600.00n" in deck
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


def test_pool_is_no_larger_than_the_core_count():
    assert spice.workers(1000) == (os.cpu_count() or 1)
    assert spice.workers(3) == min(3, os.cpu_count() or 1)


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
