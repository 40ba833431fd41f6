import re
from pathlib import Path

import pytest

from oltap import cli, spice
from oltap.cells import FLIPFLOP_STAGES, read_cells
from oltap.characterise import liberty
from oltap.characterise.constraint import ConstraintError, setup_time
from oltap.characterise.library import kit_liberty
from oltap.characterise.setup import read_corners, read_waveform
from oltap.characterise.stimulus import Thresholds
from oltap.sizing import SizingError
from oltap.sizing import flipflop
from helpers import stepped_response

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
REFERENCE = 0.200


def response(boundary, inside, late_capture=0.0):
    return stepped_response(REFERENCE, boundary, inside, late_capture)


# bisection

def test_a_response_just_past_the_push_out_sets_the_setup_time_at_its_boundary():
    found = setup_time(response(0.120, REFERENCE * 1.1 + 1e-6), 0.4, -0.1, 10, "D rise")
    assert 0.120 <= found.time <= 0.120 + 0.5 / 2 ** 10
    assert found.reference == REFERENCE and found.delay == REFERENCE


def test_a_response_just_inside_the_push_out_passes_down_to_the_capture():
    found = setup_time(response(0.120, REFERENCE * 1.1 - 1e-6, late_capture=0.050), 0.4, -0.1, 10, "D rise")
    assert 0.050 <= found.time <= 0.050 + 0.5 / 2 ** 10
    assert found.delay == pytest.approx(REFERENCE * 1.1 - 1e-6)


def test_the_bisection_runs_its_count_of_steps_and_ends_where_the_cell_captured():
    found = setup_time(response(0.1, 1.0), 0.4, -0.1, 7, "D rise")
    assert len(found.trace) == 7 + 2 and found.steps == 7
    offset, captured, delay = [run for run in found.trace if run[0] == found.time][0]
    assert captured and delay <= found.limit


@pytest.mark.parametrize("rise, fall", [(0.080, 0.120), (0.120, 0.080)])
def test_each_data_edge_keeps_its_own_setup_time_and_the_larger_is_taken(rise, fall):
    found = {edge: setup_time(response(boundary, 1.0), 0.4, -0.1, 12, f"D {edge}").time
             for edge, boundary in (("rise", rise), ("fall", fall))}
    assert found["rise"] == pytest.approx(rise, abs=1e-3) and found["fall"] == pytest.approx(fall, abs=1e-3)
    figures = flipflop.summary({"clock_to_q_rise": 0.2, "clock_to_q_fall": 0.2,
                                "setup_rise": found["rise"], "setup_fall": found["fall"]})
    assert figures["setup"] == max(found.values())


@pytest.mark.parametrize("rise, fall", [(0.210, 0.190), (0.190, 0.210)])
def test_the_larger_clock_to_q_enters_the_sum(rise, fall):
    figures = flipflop.summary({"clock_to_q_rise": rise, "clock_to_q_fall": fall, "setup_rise": 0.05, "setup_fall": 0.06})
    assert figures["clock_to_q"] == 0.210 and figures["sum"] == pytest.approx(0.270)


def test_a_cell_that_never_captures_fails_naming_the_edge_and_offset():
    with pytest.raises(ConstraintError, match=r"v001 at typ_1p20V_25C, D fall, offset 0\.4000: the cell never captures"):
        setup_time(lambda offset: (False, None), 0.4, -0.1, 10, "olt_dff_1 variant v001 at typ_1p20V_25C, D fall")


def test_a_cell_that_is_never_disturbed_fails_naming_the_edge_and_offset():
    with pytest.raises(ConstraintError, match=r"D rise, offset -0\.1000: the cell is never disturbed"):
        setup_time(lambda offset: (True, REFERENCE), 0.4, -0.1, 10, "olt_dff_1 variant v001 at typ_1p20V_25C, D rise")


def test_a_capture_without_a_clock_to_q_fails():
    with pytest.raises(ConstraintError, match="offset 0.4000: the cell captured with a clock-to-Q of None"):
        setup_time(lambda offset: (True, None), 0.4, -0.1, 10, "D rise")


@pytest.mark.parametrize("steps", [0, 2.5, True])
def test_a_bisection_without_a_whole_count_of_steps_fails(steps):
    with pytest.raises(ConstraintError, match="whole number of steps"):
        setup_time(response(0.1, 1.0), 0.4, -0.1, steps, "D rise")


# the kit's figures

# OpenSTA on the kit's Liberty with an ideal clock, D at 50 ps and 5 fF on Q (ns)
IDEAL_CLOCK = {"typ_1p20V_25C": (0.159, 0.129), "slow_1p08V_125C": (0.250, 0.208)}
# the same with set_clock_transition 0.05 (ns)
CLOCK_50PS = {"typ_1p20V_25C": (0.1831, 0.1181), "slow_1p08V_125C": (0.2776, 0.1973)}


@pytest.mark.parametrize("corner", list(IDEAL_CLOCK))
def test_the_kit_figures_agree_with_the_timing_runs(corner):
    for slew, wanted in ((0.0, IDEAL_CLOCK[corner]), (0.05, CLOCK_50PS[corner])):
        found = flipflop.kit_figures(corner, clock_slew=slew)
        assert found["clock_to_q"] == pytest.approx(wanted[0], abs=0.002)
        assert found["setup"] == pytest.approx(wanted[1], abs=0.002)
        assert found["sum"] == pytest.approx(found["clock_to_q"] + found["setup"])


class FakeKit:
    def __init__(self, root):
        self.root = root


def test_a_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(SizingError, match="kit Liberty missing"):
        flipflop.kit_figures("typ_1p20V_25C", kit=FakeKit(tmp_path))


def test_a_kit_liberty_without_the_flip_flop_fails(tmp_path):
    path = kit_liberty("typ_1p20V_25C", FakeKit(tmp_path))
    path.parent.mkdir(parents=True)
    path.write_text((CASES / "ffsize_kit_no_dff.lib").read_text())
    with pytest.raises(SizingError, match=r"0 cells sg13g2_dfrbpq_1, not one"):
        flipflop.kit_figures("typ_1p20V_25C", kit=FakeKit(tmp_path))


# search

def test_the_search_keeps_both_clocked_inverters_alike():
    feedback = [c for c in flipflop.coordinates("pairs") if c.name == "feedback"][0]
    moved = feedback.moved({f"{s}_{k}": 0.3 for s in FLIPFLOP_STAGES for k in ("wn", "wp")}, (0.4, 0.6))
    assert moved["master_feedback_wn"] == moved["slave_feedback_wn"] == 0.4
    assert moved["master_feedback_wp"] == moved["slave_feedback_wp"] == 0.6
    assert sorted(f for c in flipflop.coordinates("steps") for f in c.fields) == sorted(moved)


def test_the_steps_stay_between_the_contacted_and_the_widest_width():
    coordinate = flipflop.Coordinate("output_wn", ("output",), ("wn",))
    assert flipflop.candidates(coordinate, {"output_wn": 0.30}, 0.30, "steps") == [0.30, 0.35]
    assert flipflop.candidates(coordinate, {"output_wn": 0.50}, 0.30, "steps") == [0.50, 0.45]


def record(name, objective, width):
    return {"name": name, "objective": objective, "widths": {"a": width}}


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_objective_is_chosen_in_either_order(order):
    records = [record("v1", 0.90, 1.0), record("v2", 0.95, 1.0)][::order]
    assert flipflop.choose(records)["name"] == "v1"


@pytest.mark.parametrize("order", [1, -1])
def test_within_the_tie_the_narrower_variant_is_chosen(order):
    records = [record("wide", 0.9000, 2.0), record("narrow", 0.9000 + flipflop.TIE * 0.9, 1.0)][::order]
    assert flipflop.choose(records)["name"] == "narrow"
    records = [record("wide", 0.9000, 2.0), record("narrow", 0.9000 + flipflop.TIE * 1.1, 1.0)][::order]
    assert flipflop.choose(records)["name"] == "wide"


# a second measure of clock-to-Q

def plain_deck(netlist, vdd, stimulus):
    """Clock pulses every 2 ns with D rising and falling between them, the edges of the study's shape."""
    def source(edges):
        pairs = [(0.0, 0.0)] + [(start + t, s) for start, rising in edges
                                for t, s in (stimulus.rise if rising else stimulus.fall)]
        return " ".join(f"{t:.6f}n {s * vdd:.6g}" for t, s in pairs)

    clock = source([(0.5, True), (1.5, False), (2.5, True), (3.5, False), (4.5, True)])
    data = source([(1.8, True), (3.8, False)])
    return "\n".join([
        "* clock-to-Q by .meas", ".lib cornerMOSlv.lib mos_tt", f".include {netlist}", ".temp 25",
        f"vvdd VDD 0 {vdd}", "vvss VSS 0 0", f"vclk CLK 0 pwl({clock})", f"vd D 0 pwl({data})",
        "xdut D CLK Q VDD VSS olt_dff_1", "cload Q 0 5f", ".tran 1p 5.5n 0 5p",
        f".meas tran rise trig v(CLK) val={vdd / 2} rise=2 targ v(Q) val={vdd / 2} td=2.4n rise=1",
        f".meas tran fall trig v(CLK) val={vdd / 2} rise=3 targ v(Q) val={vdd / 2} td=4.4n fall=1", ".end", ""])


def test_clock_to_q_agrees_with_a_plain_ngspice_run(tmp_path):
    cell = read_cells(drawn_only=False)["olt_dff_1"]
    widths = {f"{stage}_{kind}": 0.30 for stage in FLIPFLOP_STAGES for kind in ("wn", "wp")}
    # the wide slave PMOS and output NMOS make Q fall faster than it rises, so a swapped edge shows
    sized = flipflop.variant(cell, {**widths, "slave_wp": 0.80, "output_wn": 0.50})
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(flipflop.subcircuit(sized))
    corner = read_corners()["typ_1p20V_25C"]
    stimulus = flipflop.Stimulus.build(read_waveform(), Thresholds.from_kit(liberty.read_kit(kit_liberty(corner.name))))
    ours = {}
    for rising, edge in ((True, "rise"), (False, "fall")):
        job = flipflop.Job("check", corner, rising, tmp_path / edge)
        ours[edge] = flipflop.measure_edge(sized, netlist, job, stimulus, steps=1).reference

    text = spice.run(plain_deck(netlist, corner.vdd, stimulus), tmp_path / "plain")
    plain = {edge: float(re.search(rf"^{edge}\s*=\s*(\S+)", text, re.MULTILINE).group(1)) * 1e9 for edge in ours}
    assert abs(plain["rise"] - plain["fall"]) > 0.08 * plain["fall"]
    for edge in ours:
        assert ours[edge] == pytest.approx(plain[edge], rel=0.02)


# an ngspice session that cannot finish

def fake_ngspice(tmp_path, body):
    path = tmp_path / "ngspice"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return str(path)


def test_a_session_whose_ngspice_exits_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.Session("* deck\n.end\n", tmp_path / "run", ngspice=fake_ngspice(tmp_path, "exit 3"))


def test_a_silent_session_fails_at_its_time_out(tmp_path):
    with pytest.raises(spice.SpiceError, match="did not finish a command within 1 s"):
        spice.Session("* deck\n.end\n", tmp_path / "run", timeout=1, ngspice=fake_ngspice(tmp_path, "exec sleep 30"))


# bad input

def run_cli(tmp_path, *argv):
    out = tmp_path / "flipflop.md"
    code = cli.main(["ffsize", *argv, "--build", str(tmp_path / "build"), "--out", str(out)])
    assert not out.exists() and not (tmp_path / "build" / "sizing" / "flipflop.json").exists()
    return code


def test_a_corner_that_is_not_in_the_limits_file_fails(tmp_path, capsys):
    assert run_cli(tmp_path, "--corners", "typ_1p20V_25C", "fast_1p32V_m40C") == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert "oltap.limits.toml [[corner]]: no row has field name = 'fast_1p32V_m40C'" in error


def test_a_row_that_is_not_a_flip_flop_fails(tmp_path, capsys):
    assert run_cli(tmp_path, "olt_tg3of5_1") == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert re.search(r"cells\.toml row \[olt_tg3of5_1\]: field family is 'threshold', not 'flipflop'", error)


def test_a_limits_file_without_vdd_fails(tmp_path, capsys):
    assert run_cli(tmp_path, "--limits", str(CASES / "characterise_limits_no_vdd.toml")) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "characterise_limits_no_vdd.toml [[corner]] 2: field vdd" in error
