import importlib.util
from pathlib import Path

import numpy as np
import pytest

from oltap import rings, spice
from oltap.rings import Period, RingError

VDD = 1.2
STUDY_PATH = Path(__file__).resolve().parents[1] / "benches" / "studies" / "ring_start.py"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("ring_start", STUDY_PATH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def square(times, levels):
    return np.array(times, dtype=float), np.array(levels, dtype=float)


def write(path, names, rows):
    text = " ".join(names) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n"
    path.write_text(text)
    return path


# edges

def test_full_swings_count_and_cross_mid():
    time, value = square([0, 1, 2, 3, 4, 5], [0, VDD, 0, VDD, 0, VDD])
    edges = rings.rising(time, value, VDD)
    assert len(edges) == 3
    assert edges == pytest.approx([0.5, 2.5, 4.5])


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_peak_just_below_high_is_no_edge(vdd):
    time, value = square([0, 1, 2], [0, rings.HIGH * vdd - 0.001, 0])
    assert len(rings.rising(time, value, vdd)) == 0


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_peak_just_above_high_is_an_edge(vdd):
    time, value = square([0, 1, 2], [0, rings.HIGH * vdd + 0.001, 0])
    assert len(rings.rising(time, value, vdd)) == 1


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_dip_just_above_low_does_not_rearm(vdd):
    time, value = square([0, 1, 2, 3], [0, vdd, rings.LOW * vdd + 0.001, vdd])
    assert len(rings.rising(time, value, vdd)) == 1


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_dip_just_below_low_rearms(vdd):
    time, value = square([0, 1, 2, 3], [0, vdd, rings.LOW * vdd - 0.001, vdd])
    assert len(rings.rising(time, value, vdd)) == 2


def test_slow_corner_thresholds_scale_with_vdd():
    # 0.80 V is past HIGH of 1.08 V (0.756 V) but short of HIGH of 1.2 V (0.84 V)
    time, value = square([0, 1, 2], [0, 0.80, 0])
    assert len(rings.rising(time, value, 1.08)) == 1
    assert len(rings.rising(time, value, 1.2)) == 0


def test_falling_edges():
    time, value = square([0, 1, 2, 3], [VDD, 0, VDD, 0])
    assert rings.falling(time, value, VDD) == pytest.approx([0.5, 2.5])


def test_level_high_from_the_start_is_no_edge():
    time, value = square([0, 1, 2], [VDD, VDD, VDD])
    assert len(rings.rising(time, value, VDD)) == 0
    assert len(rings.falling(time, value, VDD)) == 0


def test_within_keeps_start_and_drops_end():
    assert rings.within(np.array([1.0, 2.0, 3.0]), 1.0, 3.0) == pytest.approx([1.0, 2.0])


def test_following_takes_the_next_later_time():
    waits = rings.following([1.0, 3.0, 6.0], [0.5, 1.0, 1.5, 4.0, 5.0])
    assert waits == pytest.approx([0.5, 1.0])


def test_following_with_nothing_after_is_empty():
    assert len(rings.following([2.0], [1.0])) == 0
    assert len(rings.following([], [1.0])) == 0


def test_expected_edge_count_passes():
    edges = np.array([2.0])
    assert rings.expect_edges(edges, 1, "v(start) rising", "ring_start.txt") is edges
    assert len(rings.expect_edges(np.array([]), 0, "v(starth) rising", "ring_start.txt")) == 0


def test_missing_start_edge_fails():
    with pytest.raises(RingError, match="0 edges where the deck gives 1"):
        rings.expect_edges(np.array([]), 1, "v(start) rising", "ring_start.txt")


def test_second_start_edge_fails():
    with pytest.raises(RingError, match="2 edges where the deck gives 1"):
        rings.expect_edges(np.array([1.0, 2.0]), 1, "v(start) rising", "ring_start.txt")


def test_study_with_a_start_edge_too_many_fails(few_rings, tmp_path):
    path = synthetic(tmp_path / "run.txt")
    table = rings.read_table(path)
    names = list(table)
    table["v(start)"] = wave(table["time"], START + (200.0, 210.0))
    write(path, names, np.column_stack([table[name] for name in names]))
    with pytest.raises(RingError, match=r"field v\(start\) rising: 2 edges where the deck gives 1"):
        few_rings.study(path, VDD, 300.0)


# period

def test_period_needs_two_edges_in_the_window():
    assert rings.period(np.array([1.0, 3.0]), 0.0, 2.0) is None
    found = rings.period(np.array([1.0, 3.0]), 0.0, 4.0)
    assert (found.count, found.mean) == (1, pytest.approx(2.0))


@pytest.mark.parametrize("short_first", [True, False])
def test_period_least_and_greatest_in_both_orders(short_first):
    steps = [1.0] * 10
    steps[6:8] = [0.9, 1.3] if short_first else [1.3, 0.9]
    edges = np.concatenate([[0.0], np.cumsum(steps)])
    found = rings.period(edges, 0.0, 20.0)
    assert found.least == pytest.approx(0.9)
    assert found.greatest == pytest.approx(1.3)
    assert found.least_index == (6 if short_first else 7)
    assert found.greatest_index == (7 if short_first else 6)
    assert found.mean == pytest.approx(10.2 / 10)
    assert found.count == 10


def test_period_indices_count_from_the_run_not_the_window():
    edges = np.array([0.0, 1.0, 2.0, 3.0, 3.5, 4.5])
    found = rings.period(edges, 1.5, 10.0)
    assert found.least_index == 3
    assert found.greatest_index == 2


def test_runs_through_needs_least_count_edges():
    edges = np.arange(0.5, 10.0, 1.0)
    assert rings.runs_through(edges, 0.0, 10.0, 10)
    assert not rings.runs_through(edges, 0.0, 10.0, 11)


def test_ring_that_stops_early_does_not_run_through():
    edges = np.arange(0.5, 10.0, 1.0)
    assert rings.runs_through(edges, 0.0, 10.5, 5)
    assert not rings.runs_through(edges, 0.0, 10.6, 5)


def test_ring_that_starts_late_does_not_run_through():
    edges = np.arange(5.5, 20.0, 1.0)
    assert rings.runs_through(edges, 4.5, 20.0, 5)
    assert not rings.runs_through(edges, 4.4, 20.0, 5)


# rest state

def test_ring_not_at_rest_fails():
    time = np.array([0.0, 1.0, 2.0])
    table = {"v(qa)": np.array([0.0, rings.REST * VDD + 0.01, 0.0]), "v(clka)": np.zeros(3)}
    with pytest.raises(RingError, match=r"field v\(qa\)"):
        rings.check_rest(table, time, 2.0, ["v(qa)", "v(clka)"], VDD, "ring_start.txt")


def test_ring_just_at_rest_passes():
    time = np.array([0.0, 1.0, 2.0])
    table = {"v(qa)": np.array([0.0, rings.REST * VDD - 0.01, 0.0])}
    rings.check_rest(table, time, 2.0, ["v(qa)"], VDD, "ring_start.txt")


def test_rest_with_no_sample_before_fails():
    table = {"v(qa)": np.zeros(2)}
    with pytest.raises(RingError, match="no sample before"):
        rings.check_rest(table, np.array([1.0, 2.0]), 1.0, ["v(qa)"], VDD, "ring_start.txt")


# input

def test_missing_file_fails(tmp_path):
    with pytest.raises(RingError, match="missing"):
        rings.read_table(tmp_path / "ring_start.txt")


def test_garbled_value_names_row_and_field(tmp_path):
    path = write(tmp_path / "ring_start.txt", ["time", "v(qa)"], [[0, 0], [1e-9, "1.2x"]])
    with pytest.raises(RingError, match=r"row 3, field v\(qa\): '1.2x'"):
        rings.read_table(path)


def test_value_not_finite_fails(tmp_path):
    path = write(tmp_path / "ring_start.txt", ["time", "v(qa)"], [[0, 0], [1e-9, "nan"]])
    with pytest.raises(RingError, match=r"row 3, field v\(qa\): nan is not finite"):
        rings.read_table(path)


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "ring_start.txt", ["time", "v(qa)"], [[0, 0], [1e-9]])
    with pytest.raises(RingError, match="row 3: 1 fields"):
        rings.read_table(path)


def test_empty_file_fails(tmp_path):
    (tmp_path / "ring_start.txt").write_text("")
    with pytest.raises(RingError, match="row 1"):
        rings.read_table(tmp_path / "ring_start.txt")


def test_header_alone_fails(tmp_path):
    (tmp_path / "ring_start.txt").write_text("time v(qa)\n")
    with pytest.raises(RingError, match="fewer than two rows"):
        rings.read_table(tmp_path / "ring_start.txt")


def test_repeated_name_fails(tmp_path):
    path = write(tmp_path / "ring_start.txt", ["time", "v(qa)", "v(qa)"], [[0, 0, 0], [1e-9, 0, 0]])
    with pytest.raises(RingError, match="repeated"):
        rings.read_table(path)


def test_time_going_back_fails(tmp_path):
    path = write(tmp_path / "ring_start.txt", ["time", "v(qa)"], [[0, 0], [2e-9, 0], [1e-9, 0]])
    with pytest.raises(RingError, match="row 4, field time: time does not increase"):
        rings.read_table(path)


def test_missing_vector_fails():
    with pytest.raises(RingError, match=r"field v\(qa\): not written"):
        rings.column({"time": np.zeros(2)}, "v(qa)", "ring_start.txt")


# study runner: deck and corners

def test_corner_deck_replaces_the_typical_lines(study):
    text = study.DECK.read_text()
    slow = spice.corner_deck(text, spice.CORNERS["slow_1p08V_125C"])
    lines = slow.splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".param vdd=1.08" in lines
    assert ".temp 125" in lines
    assert ".lib cornerMOSlv.lib mos_tt" not in lines
    assert spice.corner_deck(text, spice.CORNERS["typ_1p20V_25C"]).splitlines() == text.splitlines()


@pytest.mark.parametrize("line", [".param vdd=1.2", ".temp 25", ".lib cornerMOSlv.lib mos_tt"])
def test_corner_deck_without_a_line_fails(study, line):
    text = study.DECK.read_text().replace(line + "\n", "")
    with pytest.raises(spice.SpiceError, match="0 lines"):
        spice.corner_deck(text, spice.CORNERS["slow_1p08V_125C"])


def test_corner_deck_with_a_line_twice_fails(study):
    text = study.DECK.read_text().replace(".temp 25\n", ".temp 25\n.temp 25\n")
    with pytest.raises(spice.SpiceError, match="2 lines"):
        spice.corner_deck(text, spice.CORNERS["slow_1p08V_125C"])


def test_stop_time(study):
    assert study.stop_time(study.DECK.read_text()) == pytest.approx(500e-9)
    assert study.stop_time("title\ntran 10p 2u\n") == pytest.approx(2e-6)


@pytest.mark.parametrize("text", ["title\ntran 10p 5x0n\n", "title\n", "title\ntran 1p 1n\ntran 1p 2n\n"])
def test_stop_time_garbled_or_missing_fails(study, text):
    with pytest.raises(study.StudyError):
        study.stop_time(text)


# study runner: rates

@pytest.mark.parametrize("mean, same", [(0.91, True), (1.09, True), (0.89, False), (1.11, False), (0.5, False)])
def test_same_rate_either_side_of_the_band(study, mean, same):
    found = Period(10, mean, mean * 0.8, 0, mean * 1.2, 1)
    assert study.same_rate(found, 1.0) is same


def test_same_rate_of_no_period_is_false(study):
    assert study.same_rate(None, 1.0) is False


# study runner: synthetic runs

STEP = 0.05
START = (10.0, 60.0)
SECOND = 110.0
HALF = 1.0


def wave(time, toggles):
    count = np.searchsorted(np.sort(np.asarray(toggles, dtype=float)), time, side="right")
    return np.where(count % 2 == 1, VDD, 0.0)


def ring_d_columns(time, name, end, source_toggles, clock_high=0.2, pulse_end=0.35, doubled_from=None,
                   stop_at=None, wide_at=None, short_loop_at=None, advanced_from=None):
    first = source_toggles[0] + 0.75
    q = list(np.arange(first, end, HALF))
    if advanced_from is not None:
        q = [toggle - 0.4 if toggle > advanced_from else toggle for toggle in q]
    if doubled_from is not None:
        q = sorted(q + [toggle + 0.3 for toggle in q if toggle > doubled_from])
    if stop_at is not None:
        q = [toggle for toggle in q if toggle < stop_at]
    highs = [clock_high] * len(q)
    if wide_at is not None:
        highs[wide_at] = 0.35
    loops = [0.3] * len(q)
    if short_loop_at is not None:
        loops[short_loop_at] = 0.15
    x = [edge for toggle, high in zip(q, highs) for edge in (toggle + 0.5, toggle + 0.5 + high)]
    p = [edge for rise in source_toggles[::2] for edge in (rise + 0.1, rise + pulse_end)]
    return {
        f"v(q{name})": wave(time, q),
        f"v(qd1{name})": wave(time, [toggle + loop for toggle, loop in zip(q, loops)]),
        f"v(x{name})": wave(time, x),
        f"v(p{name})": wave(time, p),
        f"v(clk{name})": wave(time, x + p),
    }


def synthetic(path, end=300.0, **changes):
    time = np.round(np.arange(0, end + STEP / 2, STEP), 4)
    columns = {"time": time, "v(start)": wave(time, START)}
    twice = changes.pop("twice", {})
    columns.update(ring_d_columns(time, "d", end, START, **changes))
    columns["v(qa)"] = columns["v(qda)"] = columns["v(clka)"] = np.zeros_like(time)
    columns["v(startt0)"] = wave(time, START + (SECOND,))
    columns.update(ring_d_columns(time, "t0", end, START + (SECOND,), **twice))
    write(path, list(columns), np.column_stack(list(columns.values())))
    return path


@pytest.fixture
def few_rings(study, monkeypatch):
    chosen = [ring for ring in study.RINGS if ring.name in ("a", "d", "t0")]
    monkeypatch.setattr(study, "RINGS", chosen)
    return study


def checks_of(study, path, end=300.0):
    return dict(study.verdicts(study.study(path, VDD, end)))


def test_study_counts_each_window(few_rings, tmp_path):
    results = {result["ring"].name: result for result in few_rings.study(synthetic(tmp_path / "run.txt"), VDD, 300.0)}
    before, high, after = results["d"]["windows"]
    assert (before["level"], high["level"], after["level"]) == ("low", "high", "low")
    assert before["toggles"] == 0
    assert high["toggles"] == 50
    assert after["toggles"] == 240
    assert high["runs"] and after["runs"]
    assert after["period"].mean == pytest.approx(2 * HALF)
    assert all(window["toggles"] == 0 and window["period"] is None for window in results["a"]["windows"])
    assert results["d"]["pulses"][0][1] - results["d"]["pulses"][0][0] == pytest.approx(0.25)
    assert len(results["t0"]["windows"]) == 4


def test_study_all_met(few_rings, tmp_path):
    checks = checks_of(few_rings, synthetic(tmp_path / "run.txt"))
    assert all(checks.values()), checks
    assert len(checks) == 7


def test_twice_started_ring_that_doubles_fails(few_rings, tmp_path):
    checks = checks_of(few_rings, synthetic(tmp_path / "run.txt", twice={"doubled_from": SECOND}))
    assert checks["ring t0 neither stops nor doubles"] is False


def test_twice_started_ring_with_one_short_period_passes(few_rings, tmp_path):
    path = synthetic(tmp_path / "run.txt", twice={"advanced_from": SECOND + 1})
    results = {result["ring"].name: result for result in few_rings.study(path, VDD, 300.0)}
    assert results["t0"]["windows"][-1]["period"].least == pytest.approx(2 * HALF - 0.4)
    assert dict(few_rings.verdicts(results.values()))["ring t0 neither stops nor doubles"] is True


def test_twice_started_ring_that_stops_fails(few_rings, tmp_path):
    checks = checks_of(few_rings, synthetic(tmp_path / "run.txt", twice={"stop_at": SECOND + 1}))
    assert checks["ring t0 neither stops nor doubles"] is False


def test_ring_d_that_stops_fails(few_rings, tmp_path):
    checks = checks_of(few_rings, synthetic(tmp_path / "run.txt", stop_at=200.0))
    assert checks == {"ring d runs through every window after start first rises": False}


@pytest.mark.parametrize("end, met", [(259.9, False), (260.1, True)])
def test_window_after_start_falls_either_side_of_100_periods(few_rings, tmp_path, end, met):
    checks = checks_of(few_rings, synthetic(tmp_path / "run.txt", end=end), end=end)
    assert checks["ring d's window after start falls holds at least 100 periods"] is met


@pytest.mark.parametrize("pulse_end, met", [(1.2, True), (1.3, False)])
def test_start_pulse_either_side_of_the_answer(few_rings, tmp_path, pulse_end, met):
    # the first answering detector pulse rises 1.25 after start, between samples at 11.20 and 11.25
    checks = checks_of(few_rings, synthetic(tmp_path / "run.txt", pulse_end=pulse_end))
    assert checks["ring d's start pulse ends before the first answering pulse"] is met


@pytest.mark.parametrize("clock_high, met", [(0.25, True), (0.35, False)])
def test_clock_pulse_either_side_of_the_loop_delay(few_rings, tmp_path, clock_high, met):
    checks = checks_of(few_rings, synthetic(tmp_path / "run.txt", clock_high=clock_high))
    assert checks["ring d's clock pulse is shorter than its loop delay"] is met


@pytest.mark.parametrize("place", [3, -3])
def test_one_wide_clock_pulse_early_or_late_fails(few_rings, tmp_path, place):
    checks = checks_of(few_rings, synthetic(tmp_path / "run.txt", clock_high=0.25, wide_at=place))
    assert checks["ring d's clock pulse is shorter than its loop delay"] is False


@pytest.mark.parametrize("place", [3, -3])
def test_one_short_loop_delay_early_or_late_fails(few_rings, tmp_path, place):
    checks = checks_of(few_rings, synthetic(tmp_path / "run.txt", short_loop_at=place))
    assert checks["ring d's clock pulse is shorter than its loop delay"] is False


def test_table_that_ends_early_fails(few_rings, tmp_path):
    path = synthetic(tmp_path / "run.txt", end=250.0)
    with pytest.raises(few_rings.StudyError, match="time ends at"):
        few_rings.study(path, VDD, 300.0)


def test_missing_ring_vector_fails(few_rings, tmp_path):
    path = write(tmp_path / "run.txt", ["time", "v(start)"], [[0, 0], [1, VDD], [2, 0]])
    with pytest.raises(RingError, match=r"field v\(qa\): not written"):
        few_rings.study(path, VDD, 2.0)


def test_ring_moving_before_start_fails(few_rings, tmp_path):
    path = synthetic(tmp_path / "run.txt")
    text = path.read_text().splitlines()
    names = text[0].split()
    row = text[5].split()
    row[names.index("v(qd)")] = str(VDD)
    text[5] = " ".join(row)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(RingError, match=r"field v\(qd\): 1.200 V before"):
        few_rings.study(path, VDD, 300.0)


# study runner: main

def fake_runs(study, monkeypatch, writer):
    def run(deck, folder, timeout):
        assert timeout == study.TIMEOUT
        Path(folder).mkdir(parents=True, exist_ok=True)
        writer(Path(folder) / study.DATA)
    monkeypatch.setattr(study.spice, "run", run)
    monkeypatch.setattr(study.spice, "version", lambda: "ngspice-45")
    monkeypatch.setattr(study, "stop_time", lambda text: 300.0)


def test_main_reports_each_corner(few_rings, tmp_path, monkeypatch, capsys):
    fake_runs(few_rings, monkeypatch, lambda path: synthetic(path))
    monkeypatch.setattr(few_rings.spice, "CORNERS", {"typ_1p20V_25C": spice.CORNERS["typ_1p20V_25C"]})
    assert few_rings.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("ngspice-45\ncorner typ_1p20V_25C")
    assert "UNMET" not in out


def test_main_with_an_unmet_requirement_exits_one(few_rings, tmp_path, monkeypatch, capsys):
    fake_runs(few_rings, monkeypatch, lambda path: synthetic(path, twice={"doubled_from": SECOND}))
    monkeypatch.setattr(few_rings.spice, "CORNERS", {"typ_1p20V_25C": spice.CORNERS["typ_1p20V_25C"]})
    assert few_rings.main([str(tmp_path)]) == 1
    assert "UNMET: ring t0 neither stops nor doubles" in capsys.readouterr().out


def test_bad_data_gives_one_line_and_no_report(study, tmp_path, monkeypatch, capsys):
    fake_runs(study, monkeypatch, lambda path: write(path, ["time", "v(start)"], [[0, 0], [1e-9, "nan?"]]))
    assert study.main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    assert "row 3, field v(start)" in err


def test_hung_ngspice_run_fails(study, tmp_path, monkeypatch, capsys):
    def hung(deck, folder, timeout):
        raise spice.SpiceError(f"ngspice in {folder} did not finish within {timeout} s")
    monkeypatch.setattr(study.spice, "run", hung)
    assert study.main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "did not finish" in err
    assert len(err.strip().splitlines()) == 1


def test_stale_data_is_removed_before_the_run(study, tmp_path, monkeypatch, capsys):
    for corner in spice.CORNERS:
        (tmp_path / corner).mkdir()
        synthetic(tmp_path / corner / study.DATA)
    fake_runs(study, monkeypatch, lambda path: None)
    assert study.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def pulse_train(highs, lows):
    toggles, at = [], 1.0
    for index, high in enumerate(highs):
        toggles += [round(at, 4), round(at + high, 4)]
        at += high + (lows[index] if index < len(lows) else 0.0)
    return toggles


@pytest.mark.parametrize("highs, lows, high_at, low_at", [
    ([0.3, 0.5, 0.6], [0.4, 0.7], 0.975, 1.275),
    ([0.6, 0.5, 0.3], [0.7, 0.4], 3.175, 2.775)])
def test_least_clock_widths_in_both_orders(study, highs, lows, high_at, low_at):
    time = np.round(np.arange(0, 5.0, 0.05), 4)
    found = study.clock_widths(time, wave(time, pulse_train(highs, lows)), VDD)
    assert found["high"] == (pytest.approx(0.3), pytest.approx(high_at))
    assert found["low"] == (pytest.approx(0.4), pytest.approx(low_at))


def test_clock_widths_of_a_still_clock_are_empty(study):
    time = np.arange(0, 1.0, 0.05)
    assert study.clock_widths(time, np.zeros_like(time), VDD) == {}
