"""The bench dff_history (benches/dff_history.py), which signoff runs: its bisection, its worst over the
histories, its error against the allowance, its clock and data edges and its refusals. The simulations
themselves run under signoff."""
import importlib.util
import os
import subprocess
import sys

import pytest

from oltap import ROOT
from oltap.characterise import liberty, setup
from oltap.characterise.library import kit_liberty
from oltap.characterise.stimulus import Thresholds, duration
from helpers import stepped_response

BENCH = ROOT / "benches" / "dff_history.py"
SPEC = importlib.util.spec_from_file_location("dff_history", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

REFERENCE = 0.350


def response(boundary, inside, capture=-0.05):
    return stepped_response(REFERENCE, boundary, inside, capture)


def test_the_setup_just_past_the_push_out_ends_at_the_boundary():
    found, reference = bench.bisect(response(0.093, REFERENCE * (1 + bench.PUSH_OUT) + 1e-6), "case")
    assert 0.093 <= found <= 0.093 + 0.6 / 2 ** bench.STEPS and reference == REFERENCE


def test_the_setup_just_inside_the_push_out_passes_down_to_the_capture():
    found, _ = bench.bisect(response(0.093, REFERENCE * (1 + bench.PUSH_OUT) - 1e-6, capture=0.020), "case")
    assert 0.020 <= found <= 0.020 + 0.6 / 2 ** bench.STEPS


def test_a_bisection_that_cannot_end_fails():
    with pytest.raises(bench.BenchError, match="case: D settled 0.5 ns beyond the edge is not captured"):
        bench.bisect(lambda offset: (False, None), "case")
    with pytest.raises(bench.BenchError, match="case: D 0.1 ns on the wrong side of the edge still passes"):
        bench.bisect(lambda offset: (True, REFERENCE), "case")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_history_is_the_larger_setup_in_either_order(order):
    found = dict(list({"clock": (0.0918, 0.3503), "high": (0.0934, 0.3501)}.items())[::order])
    assert bench.worst(found) == 0.0934
    with pytest.raises(bench.BenchError, match="no history was run"):
        bench.worst({})


@pytest.mark.parametrize("needed, given, over", [
    (93.36, 93.36 - 4.667, False), (93.36, 93.36 - 4.669, True), (93.36, 93.36 + 4.667, False), (93.36, 93.36 + 4.669, True),
    (30.0, 30.0 + 1.999, False), (30.0, 30.0 - 2.001, True),
    (-80.0, -80.0 - 3.999, False), (-80.0, -80.0 + 4.001, True), (3.3, 3.3 - 1.999, False), (3.3, 3.3 + 2.001, True)])
def test_the_error_just_inside_and_past_its_allowance(needed, given, over):
    assert (bench.error_share(given, needed) > 1) == over


def line(qend=0.0, qbefore=1.2, skew=0.0931e-9, delay=0.36e-9):
    return f"ngspice 12 -> echo\nH {qend:g} {qbefore:g} {skew:g} {delay:g}\n"


def test_a_run_reads_its_capture_and_clock_to_q():
    assert bench.result(line(), 0.0931, 1.2, 1, "case") == (True, pytest.approx(0.36))
    assert bench.result(line(qend=1.2), 0.0931, 1.2, 1, "case") == (False, None)
    assert bench.result(line(qend=1.2, qbefore=0.0), 0.0931, 1.2, 0, "case") == (True, pytest.approx(0.36))
    assert bench.result(line(qend=0.0, qbefore=0.0), 0.0931, 1.2, 0, "case") == (False, None)


@pytest.mark.parametrize("text, message", [
    ("H 0 1.2 9.31e-11\n", "no single result line of four numbers"),
    (line() + line(), "no single result line of four numbers"),
    ("H 0 1.2 9.31e-11 x\n", "no single result line of four numbers"),
    ("", "no single result line of four numbers"),
    (line(qbefore=1.0), "Q is 1 V before the capturing edge, where the history stores 1.2 V"),
    (line(skew=0.0933e-9), "D and CLK cross 0.09330 ns apart"),
])
def test_a_garbled_or_wrong_run_fails(text, message):
    with pytest.raises(bench.BenchError, match=f"case, offset 0.0931 ns: {message}"):
        bench.result(text, 0.0931, 1.2, 1, "case")


@pytest.mark.parametrize("slew", [0.0186, 0.51636, 2.5074])
@pytest.mark.parametrize("history", ["clock", "high"])
def test_no_two_clock_edges_overlap(history, slew):
    waveform = setup.read_waveform()
    thresholds = Thresholds.from_kit(liberty.read_kit(kit_liberty("typ_1p20V_25C")))
    length = duration(waveform, slew, thresholds)
    edges, capture = bench.clock_edges(history, length)
    crossings = [at for _, at in edges] + [capture]
    assert [rising for rising, _ in edges] == [True, False] * (len(edges) // 2)
    # a tail and the next head together last one whole edge
    assert all(later - earlier >= length - 1e-9 for earlier, later in zip(crossings, crossings[1:]))
    if history == "high":
        assert crossings[1] - crossings[0] == bench.HIGH_NS
    else:
        assert len(edges) == 2 * bench.CYCLES


def test_an_unknown_history_fails():
    with pytest.raises(bench.BenchError, match="no history 'low'"):
        bench.clock_edges("low", 0.05)


@pytest.mark.parametrize("kind, edge, stored", [("setup", "fall", 1), ("setup", "rise", 0), ("hold", "rise", 1),
                                               ("hold", "fall", 0)])
def test_each_case_stores_the_level_that_q_leaves(kind, edge, stored):
    """The capturing edge takes D's level after a setup edge, or the level D keeps until a hold edge, and Q
    must leave the stored level there so that clock-to-Q can be measured."""
    assert bench.stored_of(kind, edge) == stored


@pytest.mark.parametrize("history", ["clock", "high"])
def test_hold_takes_its_level_in_the_high_phase_and_leaves_it_after_the_edge(history):
    edges, capture = bench.clock_edges(history, 0.05)
    (first_up, first), (second_up, second) = bench.data_edges("hold", "rise", edges, capture, 0.02)
    last = max(at for up, at in edges if up)
    falls = [at for up, at in edges if not up]
    assert (first_up, second_up) == (False, True)
    assert first == pytest.approx(last + bench.TAKEN_NS) and second == pytest.approx(capture + 0.02)
    assert min(at for at in falls if at > last) > first
    assert bench.data_edges("setup", "fall", edges, capture, 0.09) == [(False, pytest.approx(capture - 0.09))]


def test_the_tables_come_from_the_committed_liberty():
    for (kind, edge), points in bench.CASES.items():
        table = bench.table_of(ROOT / "lib" / "oltap_typ_1p20V_25C.lib", kind, edge, points)
        assert table.index_1[:2] == (0.0186, 0.51636) and table.index_2[:2] == (0.0186, 0.51636)


def test_a_missing_liberty_or_table_fails(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="nokit.lib missing"):
        bench.table_of(tmp_path / "nokit.lib", "setup", "fall", 2)
    with pytest.raises(bench.BenchError, match="fewer than 5 points on an index"):
        bench.table_of(ROOT / "lib" / "oltap_typ_1p20V_25C.lib", "hold", "rise", 5)
    monkeypatch.setattr(bench, "CELL", "olt_tg3of5_1")
    with pytest.raises(bench.BenchError, match="olt_tg3of5_1 has no hold_rising fall_constraint"):
        bench.table_of(ROOT / "lib" / "oltap_typ_1p20V_25C.lib", "hold", "fall", 1)


def test_outside_signoff_the_bench_stops_with_one_line(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=env, cwd=tmp_path,
                          timeout=60)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.strip().splitlines() == ["dff_history: SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, "
                                                "SIGNOFF_DIR, SIGNOFF_VDD not set; signoff runs this bench"]
    env.update(SIGNOFF_CORNER="typ_1p20V_25C", SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=env, cwd=tmp_path,
                          timeout=60)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.strip().splitlines() == [f"dff_history: {tmp_path / 'header.spice'} missing"]
