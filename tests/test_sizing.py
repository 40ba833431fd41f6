import dataclasses
import math

import pytest

from oltap import dclevels, spice
from oltap.cells import Cell, read_cells
from oltap.sizing import SizingError
from oltap.sizing.bounds import Bounds, Fit, Limits, both_corners, bounds, outside_linear, printed_r_max, ratio_at
from oltap.sizing.search import (Candidate, Sizes, best_sense, choose, gap, levels_job, pair_for, run_levels,
                                 run_trips, worst_margin)

N = 5
TYPICAL = Fit("typ_1p20V_25C", 1.20, 0.5637, 0.4789, 2.686, 0.5657, 0.7127)
SLOW = Fit("slow_1p08V_125C", 1.08, 0.5587, 0.4698, 2.598, 0.5103, 0.6415)

# the generator's contacted width, and the heights of the NMOS and PMOS bands
LIMITS = Limits(narrowest=0.30, widest_n=0.96, widest_p=1.24)
RELATIVE = 1e-9
STEP = 0.001
NOKIT = spice.Corner("typ_1p20V_25C", "nokit", 1.20, 25.0)


def printed(high, n, fit, node):
    """The printed bound with `high` inputs high and the wired node at `node`."""
    v_dpp = fit.vdd - 2 * fit.vtp
    v_dnp = fit.vdd - fit.vtn - fit.vtp
    v_dn = fit.vdd - fit.vtn
    return high / (n - high) * fit.un_up / (1 - (fit.vdd * v_dpp - 2 * node * v_dnp) / (node * (node - 2 * v_dn)))


# bounds against the printed formula

@pytest.mark.parametrize("fit", [TYPICAL, SLOW], ids=lambda fit: fit.corner)
def test_three_of_five_against_the_printed_formula(fit):
    threshold = 3
    vdd, vil, vih = fit.vdd, fit.vil, fit.vih
    v_dpp = vdd - 2 * fit.vtp
    v_dnp = vdd - fit.vtn - fit.vtp
    v_dn = vdd - fit.vtn

    r_max = threshold / (N - threshold) * fit.un_up / (1 - (vdd * v_dpp - 2 * vil * v_dnp) / (vil * (vil - 2 * v_dn)))
    r_min = ((threshold - 1) / (N - threshold + 1) * fit.un_up
             / (1 - (vdd * v_dpp - 2 * vih * v_dnp) / (vih * (vih - 2 * v_dn))))

    found = bounds(threshold, N, fit, LIMITS)
    assert printed_r_max(threshold, N, fit) == pytest.approx(r_max, rel=RELATIVE)
    assert found.r_max == pytest.approx(printed_r_max(threshold, N, fit), rel=RELATIVE)
    assert found.r_min == pytest.approx(r_min, rel=RELATIVE)


@pytest.mark.parametrize("high, node", [(2, 0.50), (4, 0.62)])
def test_ratio_at_other_nodes_against_the_printed_formula(high, node):
    assert ratio_at(high, N, TYPICAL, node) == pytest.approx(printed(high, N, TYPICAL, node), rel=RELATIVE)


# open ends and drawable limits

def test_drawable_limits():
    assert LIMITS.r_low == pytest.approx(0.30 / 0.96, rel=RELATIVE)
    assert LIMITS.r_high == pytest.approx(1.24 / 0.30, rel=RELATIVE)


def test_one_of_five_has_no_lower_bound():
    found = bounds(1, N, TYPICAL, LIMITS)
    assert found.r_min == 0
    assert found.r_max == pytest.approx(printed(1, N, TYPICAL, TYPICAL.vil), rel=RELATIVE)
    assert (found.r_low, found.r_high) == (LIMITS.r_low, LIMITS.r_high)
    assert found.low == LIMITS.r_low
    assert found.high == found.r_max


def test_three_of_five_is_closed_by_the_paper():
    found = bounds(3, N, TYPICAL, LIMITS)
    assert LIMITS.r_low < found.r_min < found.r_max < LIMITS.r_high
    assert (found.low, found.high) == (found.r_min, found.r_max)


def test_five_of_five_has_no_upper_bound():
    found = bounds(5, N, TYPICAL, LIMITS)
    assert math.isinf(found.r_max)
    assert found.r_min == pytest.approx(printed(4, N, TYPICAL, TYPICAL.vih), rel=RELATIVE)
    assert (found.r_low, found.r_high) == (LIMITS.r_low, LIMITS.r_high)
    assert found.high == LIMITS.r_high
    assert found.low == found.r_min


@pytest.mark.parametrize("r_min, low", [(0.0, 0.3125), (0.3125 - STEP, 0.3125), (0.3125 + STEP, 0.3125 + STEP)])
def test_low_end_takes_the_larger(r_min, low):
    assert Bounds(r_min, 2.0, 0.3125, 4.0).low == low


@pytest.mark.parametrize("r_max, high", [(math.inf, 4.0), (4.0 + STEP, 4.0), (4.0 - STEP, 4.0 - STEP)])
def test_high_end_takes_the_smaller(r_max, high):
    assert Bounds(1.0, r_max, 0.3125, 4.0).high == high


@pytest.mark.parametrize("threshold", [0, 6, 2.5])
def test_unknown_threshold_is_refused(threshold):
    with pytest.raises(SizingError, match="threshold T"):
        bounds(threshold, N, TYPICAL, LIMITS)


def test_input_limits_out_of_order_are_refused():
    with pytest.raises(SizingError, match=TYPICAL.corner):
        bounds(3, N, dataclasses.replace(TYPICAL, vih=TYPICAL.vil), LIMITS)


# both corners

# At the fitted values typ has both the larger r_min and the larger r_max; doubling the slow corner's
# mobility ratio makes slow larger in both.
@pytest.mark.parametrize("fits, lower, upper", [
    ((TYPICAL, SLOW), TYPICAL.corner, SLOW.corner),
    ((SLOW, TYPICAL), TYPICAL.corner, SLOW.corner),
    ((TYPICAL, dataclasses.replace(SLOW, un_up=2 * SLOW.un_up)), SLOW.corner, TYPICAL.corner),
    ((dataclasses.replace(SLOW, un_up=2 * SLOW.un_up), TYPICAL), SLOW.corner, TYPICAL.corner),
], ids=["typ_first", "slow_first", "typ_first_swapped", "slow_first_swapped"])
def test_both_corners_take_the_larger_r_min_and_the_smaller_r_max(fits, lower, upper):
    per_corner, joint = both_corners(3, N, fits, LIMITS)
    other = {TYPICAL.corner: SLOW.corner, SLOW.corner: TYPICAL.corner}
    assert per_corner[lower].r_min > per_corner[other[lower]].r_min
    assert per_corner[upper].r_max < per_corner[other[upper]].r_max
    assert joint.r_min == per_corner[lower].r_min
    assert joint.r_max == per_corner[upper].r_max
    assert (joint.r_low, joint.r_high) == (LIMITS.r_low, LIMITS.r_high)


# linear region and refusals

def test_node_above_vdd_less_vtn_puts_the_nmos_outside():
    edge = TYPICAL.vdd - TYPICAL.vtn
    found = outside_linear(TYPICAL, edge + STEP)
    assert len(found) == 1 and found[0].startswith("the NMOS")
    assert outside_linear(TYPICAL, edge - STEP) == []


def test_node_below_vtp_puts_the_pmos_outside():
    edge = TYPICAL.vtp
    found = outside_linear(TYPICAL, edge - STEP)
    assert len(found) == 1 and found[0].startswith("the PMOS")
    assert outside_linear(TYPICAL, edge + STEP) == []


def test_node_between_leaves_both_linear():
    assert outside_linear(TYPICAL, (TYPICAL.vtp + TYPICAL.vdd - TYPICAL.vtn) / 2) == []


@pytest.mark.parametrize("high", [0, N])
def test_ratio_at_refuses_one_side_off(high):
    with pytest.raises(SizingError, match="no NMOS or no PMOS"):
        ratio_at(high, N, TYPICAL, 0.6)


@pytest.mark.parametrize("node", [0.0, TYPICAL.vdd], ids=["ground", "supply"])
def test_ratio_at_refuses_a_node_without_current(node):
    with pytest.raises(SizingError, match=f"{TYPICAL.corner}: with the wired node at"):
        ratio_at(3, N, TYPICAL, node)


# margins

SENSE = (0.50, 1.20)
OTHER_SENSE = (0.50, 0.90)
W_BELOW = 0.70
W_AT = 0.55


@pytest.mark.parametrize("vtrip, margin", [
    (W_BELOW + STEP, -STEP), (W_AT - STEP, -STEP), (W_BELOW - STEP, STEP), (W_AT + STEP, STEP),
], ids=["above_the_gap", "below_the_gap", "inside_the_top", "inside_the_bottom"])
def test_margin_at_each_end_of_the_gap(vtrip, margin):
    least, by_corner = worst_margin({TYPICAL.corner: (W_BELOW, W_AT)}, {TYPICAL.corner: {SENSE: vtrip}}, SENSE)
    assert least == pytest.approx(margin, abs=1e-12)
    assert by_corner == {TYPICAL.corner: least}


# typ at (0.70, 0.55) with Vtrip 0.62 leaves 70 mV; slow at (0.60, 0.45) with Vtrip 0.50 leaves 50 mV
@pytest.mark.parametrize("typical_first", [True, False])
@pytest.mark.parametrize("typical_worse", [False, True])
def test_worst_margin_takes_the_worse_corner(typical_first, typical_worse):
    first = (TYPICAL.corner, (0.70, 0.55), 0.62)
    second = (SLOW.corner, (0.60, 0.45), 0.50)
    if typical_worse:
        first, second = (TYPICAL.corner, *second[1:]), (SLOW.corner, *first[1:])
    order = [first, second] if typical_first else [second, first]
    levels = {corner: gap_pair for corner, gap_pair, _ in order}
    trips = {corner: {SENSE: vtrip} for corner, _, vtrip in order}

    least, by_corner = worst_margin(levels, trips, SENSE)
    worse = TYPICAL.corner if typical_worse else SLOW.corner
    assert least == pytest.approx(0.050, abs=1e-12)
    assert by_corner[worse] == least
    assert max(by_corner.values()) == pytest.approx(0.070, abs=1e-12)


# the gap's levels from every pattern

FIVE = Cell("olt_tg3of5_1", "threshold", {"T": 3, "weights": [1, 1, 1, 1, 1]})
WEIGHTED = Cell("olt_wtg2111_1", "threshold", {"T": 3, "weights": [2, 1, 1, 1]})


def hand_run(cell, lowest_below, highest_at):
    """W of every pattern, 0.15 V lower for each unit of weight and 1 mV higher from one pattern of a
    weight to the next, with lowest_below 20 mV under the rest of its weight and highest_at 20 mV over."""
    weights = cell.weights
    groups = {}
    for pattern in dclevels.all_patterns(len(weights)):
        groups.setdefault(dclevels.weight(pattern, weights), []).append(pattern)
    w = {}
    for total, patterns in groups.items():
        for index, pattern in enumerate(patterns):
            w[pattern] = 1.20 - 0.15 * total + 0.001 * index
    w[lowest_below] = min(w[p] for p in groups[cell.T - 1]) - 0.020
    w[highest_at] = max(w[p] for p in groups[cell.T]) + 0.020
    return dclevels.GateRun(w=w, current={pattern: 50e-6 for pattern in w}, vtrip=0.62)


@pytest.mark.parametrize("cell, lowest_below, highest_at", [
    (FIVE, "00011", "00111"), (FIVE, "11000", "11100"), (FIVE, "00011", "11100"), (FIVE, "11000", "00111"),
    (WEIGHTED, "1000", "0111"), (WEIGHTED, "0011", "1100"),
], ids=["five_first", "five_last", "five_mixed", "five_mixed_other", "weighted_heavy", "weighted_light"])
def test_gap_takes_the_lowest_below_and_the_highest_at(cell, lowest_below, highest_at):
    run = hand_run(cell, lowest_below, highest_at)
    below, at = gap(run, cell)
    assert below == run.w[lowest_below]
    assert at == run.w[highest_at]
    weights = cell.weights
    assert below == min(v for p, v in run.w.items() if dclevels.weight(p, weights) == cell.T - 1)
    assert at == max(v for p, v in run.w.items() if dclevels.weight(p, weights) == cell.T)


def test_gap_refuses_a_missing_pattern():
    run = hand_run(FIVE, "00011", "00111")
    del run.w["01011"]
    with pytest.raises(SizingError, match="olt_tg3of5_1"):
        gap(run, FIVE)


# the choice among width ratios

def candidate(margin, current):
    return Candidate(Sizes(0.30, 0.60, 0.50, 1.20), margin, current, {})


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_the_least_current_near_the_best(reverse):
    best, near = candidate(0.100, 20e-6), candidate(0.095, 10e-6)
    pool = [best, near][::-1] if reverse else [best, near]
    assert choose(pool) is near


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_keeps_the_best_when_it_draws_less(reverse):
    best, near = candidate(0.100, 10e-6), candidate(0.095, 20e-6)
    pool = [best, near][::-1] if reverse else [best, near]
    assert choose(pool) is best


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_passes_over_a_margin_just_outside(reverse):
    best, outside = candidate(0.100, 20e-6), candidate(0.0899, 1e-9)
    pool = [best, outside][::-1] if reverse else [best, outside]
    assert choose(pool) is best


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_a_margin_just_inside(reverse):
    best, inside = candidate(0.100, 20e-6), candidate(0.0901, 1e-9)
    pool = [best, inside][::-1] if reverse else [best, inside]
    assert choose(pool) is inside


@pytest.mark.parametrize("margins", [(0.0, -0.010), (-0.010, -0.020)])
def test_choice_without_a_positive_margin_is_none(margins):
    assert choose([candidate(margin, 10e-6) for margin in margins]) is None


def test_choice_from_nothing_is_refused():
    with pytest.raises(SizingError):
        choose([])


# the sense inverter

# levels and trip points are sums of powers of two, so that equal margins are equal in floating point
SENSE_LEVELS = {TYPICAL.corner: (0.75, 0.5), SLOW.corner: (0.625, 0.375)}


def sense_trips(first, second):
    """Trip points of SENSE and OTHER_SENSE at typ and slow."""
    return {TYPICAL.corner: {SENSE: first[0], OTHER_SENSE: second[0]},
            SLOW.corner: {SENSE: first[1], OTHER_SENSE: second[1]}}


@pytest.mark.parametrize("order", [(SENSE, OTHER_SENSE), (OTHER_SENSE, SENSE)], ids=["better_first", "better_last"])
def test_sense_with_the_largest_worst_margin(order):
    # SENSE leaves 93.75 and 125 mV, OTHER_SENSE 125 and 62.5 mV, so the better single corner loses
    trips = sense_trips((0.65625, 0.5), (0.625, 0.5625))
    sense, margin, by_corner = best_sense(SENSE_LEVELS, trips, list(order))
    assert sense == SENSE
    assert margin == 0.09375
    assert by_corner == {TYPICAL.corner: 0.09375, SLOW.corner: 0.125}


@pytest.mark.parametrize("order", [(SENSE, OTHER_SENSE), (OTHER_SENSE, SENSE)], ids=["sense_first", "other_first"])
def test_equal_sense_margins_go_to_the_first(order):
    # both leave 62.5 mV, SENSE at typ and OTHER_SENSE at slow
    trips = sense_trips((0.6875, 0.5), (0.625, 0.5625))
    sense, margin, _ = best_sense(SENSE_LEVELS, trips, list(order))
    assert margin == 0.0625
    assert sense == order[0]


def test_sense_from_nothing_is_refused():
    with pytest.raises(SizingError):
        best_sense(SENSE_LEVELS, sense_trips((0.6875, 0.5), (0.625, 0.5625)), [])


# drawable pairs

@pytest.mark.parametrize("ratio, pair", [
    (2.0, (0.50, 1.00)), (4.0, (0.31, 1.24)), (0.4, (0.75, 0.30)),
    (1.24 / 0.30, (0.30, 1.24)), (0.30 / 0.96, (0.96, 0.30)),
], ids=["inside", "nmos_narrowed", "nmos_widened", "at_the_high_limit", "at_the_low_limit"])
def test_pair_for_a_drawable_ratio(ratio, pair):
    found = pair_for(ratio, 0.50, LIMITS)
    assert found == pytest.approx(pair, abs=1e-9)


@pytest.mark.parametrize("ratio", [0.2, 0.99 * 0.30 / 0.96, 1.01 * 1.24 / 0.30, 5.0])
def test_pair_for_an_undrawable_ratio_is_none(ratio):
    assert pair_for(ratio, 0.50, LIMITS) is None


# ngspice output

TRIP_PAIRS = [(0.50, 1.20), (0.50, 0.90)]


def test_trip_output_is_read(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder: "trip0               =  6.210000e-01\n"
                                                           "trip1               =  5.930000e-01\n")
    found = run_trips(spice.CORNERS[TYPICAL.corner], TRIP_PAIRS, tmp_path / "trips")
    assert found == {TRIP_PAIRS[0]: pytest.approx(0.621), TRIP_PAIRS[1]: pytest.approx(0.593)}


@pytest.mark.parametrize("text", [
    "trip0               =  6.210000e-01\ntrip1               =  5.93oo00e-01\n",
    "trip0               =  6.210000e-01\n",
    "",
], ids=["garbled", "one_missing", "empty"])
def test_bad_trip_output_is_refused(monkeypatch, tmp_path, text):
    monkeypatch.setattr(spice, "run", lambda deck, folder: text)
    folder = tmp_path / "trips"
    with pytest.raises(SizingError, match=f"trip point run {folder}"):
        run_trips(spice.CORNERS[TYPICAL.corner], TRIP_PAIRS, folder)


def test_failed_trip_deck_is_refused(tmp_path):
    folder = tmp_path / "trips"
    with pytest.raises(SizingError, match="nokit"):
        run_trips(NOKIT, TRIP_PAIRS, folder)
    assert (folder / spice.OUTPUT).is_file()


@pytest.fixture(scope="module")
def gate():
    return read_cells(drawn_only=False)["olt_tg3of5_1"]


def levels_text(cell, **changes):
    """ngspice's printout for every pattern of cell, W at 0.6 V and 40 uA from VDD, with lines changed or
    left out (None)."""
    lines = {}
    for pattern in dclevels.all_patterns(len(cell.inputs)):
        lines[f"w_{pattern}"] = "0.6"
        lines[f"i_{pattern}"] = "-4e-05"
    lines["vtrip"] = "6.210000e-01"
    lines.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in lines.items() if value is not None)


def test_levels_output_is_read(monkeypatch, tmp_path, gate):
    monkeypatch.setattr(spice, "run", lambda deck, folder: levels_text(gate))
    job = levels_job(gate, Sizes(0.30, 0.60, 0.50, 1.20), spice.CORNERS[TYPICAL.corner], tmp_path / "levels")
    run = run_levels(job)
    assert len(run.w) == 32 and set(run.w.values()) == {0.6}
    assert set(run.current.values()) == {4e-05}
    assert run.vtrip == pytest.approx(0.621)


@pytest.mark.parametrize("changes", [
    {"w_01011": "0.6.1"}, {"i_11100": "nan"}, {"vtrip": None}, {"i_00000": None},
], ids=["garbled_level", "garbled_current", "no_trip_point", "no_current"])
def test_bad_levels_output_is_refused(monkeypatch, tmp_path, gate, changes):
    monkeypatch.setattr(spice, "run", lambda deck, folder: levels_text(gate, **changes))
    folder = tmp_path / "levels"
    job = levels_job(gate, Sizes(0.30, 0.60, 0.50, 1.20), spice.CORNERS[TYPICAL.corner], folder)
    with pytest.raises(SizingError, match=f"levels run {folder}"):
        run_levels(job)


def test_empty_levels_output_is_refused(monkeypatch, tmp_path, gate):
    monkeypatch.setattr(spice, "run", lambda deck, folder: "")
    job = levels_job(gate, Sizes(0.30, 0.60, 0.50, 1.20), spice.CORNERS[TYPICAL.corner], tmp_path / "levels")
    with pytest.raises(SizingError, match="printed no value"):
        run_levels(job)


def test_failed_levels_deck_is_refused(tmp_path, gate):
    folder = tmp_path / "levels"
    job = levels_job(gate, Sizes(0.30, 0.60, 0.50, 1.20), NOKIT, folder)
    with pytest.raises(SizingError, match="nokit"):
        run_levels(job)
    assert (folder / spice.OUTPUT).is_file()
