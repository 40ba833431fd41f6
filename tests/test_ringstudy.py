import argparse
import json

import pytest

from oltap import ROOT
from oltap.cells import read_cells
from oltap.characterise import CharacteriseError
from oltap.characterise.library import kit_liberty
from oltap.characterise.liberty import Table
from oltap.characterise.ringstudy import (
    AGREEMENT, CELL, OUTPUT, Gate, RingRun, check_agreement, error_pct, gates_of, kit_capacitance, liberty_stage_delay,
    main, measure_names, ring_deck, ring_results, ring_stage_delay,
)
from oltap.characterise.setup import read_corners, read_waveform
from oltap.characterise.stimulus import Thresholds

CONFIG = ROOT / "signoff" / "oltap.toml"
LIMITS = ROOT / "signoff" / "oltap.limits.toml"
TABLE = ROOT / "cells.toml"
THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
STATE = "B=0 C=0 D=1 E=1"


# stage delay arithmetic

def test_stage_delay_from_the_period():
    # ten gates rise and fall once each per period, beside the inverter's two delays
    assert ring_stage_delay(1.9, 0.045, 0.040) == pytest.approx((1.9 - 0.085) / 20, rel=1e-12)
    assert ring_stage_delay(1.9, 0.045, 0.040) == pytest.approx(0.09075, rel=1e-12)


def linear(base, per_slew, per_load):
    """A table exact under bilinear interpolation: base + per_slew * slew + per_load * load."""
    slews, loads = (0.0, 0.1), (0.0, 0.01)
    return Table("test", slews, loads, [[base + per_slew * s + per_load * c for c in loads] for s in slews])


def test_stage_delay_from_liberty():
    rise, fall = linear(0.01, 0.2, 1.0), linear(0.1, 0.5, 3.0)
    gates = [Gate("n0", 0.02, 0.06, 0.004), Gate("n1", 0.03, 0.08, 0.008)]

    # cell_rise at the rising slew, cell_fall at the falling slew, summed over both gates and halved per gate
    hand = ((0.01 + 0.004 + 0.004) + (0.1 + 0.03 + 0.012) + (0.01 + 0.006 + 0.008) + (0.1 + 0.04 + 0.024)) / 4
    assert hand == pytest.approx(0.087, rel=1e-12)
    assert liberty_stage_delay(rise, fall, gates) == pytest.approx(hand, rel=1e-12)

    swapped_slews = [Gate(g.input, g.fall_slew, g.rise_slew, g.load) for g in gates]
    assert liberty_stage_delay(rise, fall, swapped_slews) != pytest.approx(hand, rel=0.01)
    assert liberty_stage_delay(fall, rise, gates) != pytest.approx(hand, rel=0.01)


def test_last_gate_drives_the_inverter():
    run = RingRun(1.9, 0.045, 0.040, ((0.033, 0.025), (0.049, 0.058), (0.050, 0.057)))
    gates = gates_of(run, 0.0024, 0.0036)
    assert [g.load for g in gates] == [0.0024, 0.0024, 0.0036]
    assert [g.input for g in gates] == ["n0", "n1", "n2"]
    assert (gates[0].rise_slew, gates[0].fall_slew) == (0.033, 0.025)


def test_error_sign():
    assert error_pct(1.07, 1.0) == pytest.approx(7.0)
    assert error_pct(0.93, 1.0) == pytest.approx(-7.0)


# the 2 ps and 1 ps periods

@pytest.mark.parametrize("coarse", [1.0 + 0.999 * AGREEMENT, 1.0 - 0.999 * AGREEMENT])
def test_periods_just_inside_agree(coarse):
    assert check_agreement(coarse, 1.0) <= AGREEMENT


@pytest.mark.parametrize("coarse", [1.0 + 1.001 * AGREEMENT, 1.0 - 1.001 * AGREEMENT])
def test_periods_just_outside_fail(coarse):
    with pytest.raises(CharacteriseError, match=r"myring: the period .* apart where 0.2 % is allowed"):
        check_agreement(coarse, 1.0, "myring")


# canned ring output

def canned(stages=10):
    values = {"period_from": 5e-9, "period_to": 24e-9, "inv_in_rise": 6.0e-9, "inv_out_fall": 6.04e-9,
              "inv_in_fall": 6.95e-9, "inv_out_rise": 6.995e-9}
    for stage in range(1, stages + 1):
        rise, fall = (33e-12, 25e-12) if stage == 1 else (50e-12, 58e-12)
        start = 5e-9 + stage * 90e-12
        values[f"a{stage}_rise_low"] = start
        values[f"a{stage}_rise_high"] = start + rise
        values[f"a{stage}_fall_high"] = start + 0.95e-9
        values[f"a{stage}_fall_low"] = start + 0.95e-9 + fall
    assert sorted(values) == sorted(measure_names(stages))
    return values


def output(values, extra=()):
    lines = ["Note: No compatibility mode selected!", "No. of Data Rows : 31238"]
    lines += [f"{name:<20}=  {value:e}" if isinstance(value, float) else f"{name:<20}=  {value}"
              for name, value in values.items()]
    return "\n".join([*lines, *extra, "Note: Simulation executed from .control section", ""])


def test_canned_output_read():
    run = ring_results(output(canned()), THRESHOLDS, "ring")
    assert run.period == pytest.approx(1.9, rel=1e-9)
    assert run.inverter_fall == pytest.approx(0.040, rel=1e-9)
    assert run.inverter_rise == pytest.approx(0.045, rel=1e-9)
    assert run.slews[0] == pytest.approx((0.033, 0.025), rel=1e-9)
    assert run.slews[5] == pytest.approx((0.050, 0.058), rel=1e-9)
    assert ring_stage_delay(run.period, run.inverter_rise, run.inverter_fall) == pytest.approx(0.09075, rel=1e-9)


def test_failed_measure_named():
    values = canned()
    del values["a3_rise_low"]
    text = output(values, ["Error: measure  a3_rise_low  when(WHEN) : out of interval"])
    with pytest.raises(CharacteriseError, match="myring: ngspice printed no value for a3_rise_low"):
        ring_results(text, THRESHOLDS, "myring")


@pytest.mark.parametrize("name, raw", [("a7_fall_low", "7.4e-09x"), ("period_to", "nan"), ("inv_out_rise", "")])
def test_garbled_measure_named(name, raw):
    values = canned()
    values[name] = raw
    with pytest.raises(CharacteriseError, match=f"myring: .*{name}"):
        ring_results(output(values), THRESHOLDS, "myring")


def test_measure_printed_twice_fails():
    values = canned()
    with pytest.raises(CharacteriseError, match="myring: inv_in_rise is printed more than once"):
        ring_results(output(values, [f"inv_in_rise = {values['inv_in_rise']:e}"]), THRESHOLDS, "myring")


def test_reversed_slew_fails():
    values = canned()
    values["a5_rise_high"] = values["a5_rise_low"] - 1e-12
    with pytest.raises(CharacteriseError, match="stage 5's rising input from a5_rise_low to a5_rise_high .* not positive"):
        ring_results(output(values), THRESHOLDS, "myring")


def test_inverter_delay_of_another_edge_fails():
    values = canned()
    values["inv_out_rise"] = values["inv_in_fall"] + 1.0e-9
    with pytest.raises(CharacteriseError, match="inverter's rise delay .* not shorter than half the period"):
        ring_results(output(values), THRESHOLDS, "myring")


# the deck

def test_ring_deck():
    cell = read_cells(TABLE)[CELL]
    corner = read_corners(LIMITS)["typ_1p20V_25C"]
    state = {"B": 0, "C": 0, "D": 1, "E": 1}
    deck = ring_deck(cell, "cell.spice", "kit.spice", ["Y", "A", "VDD", "VSS"], corner, "A", state, 0.0007, THRESHOLDS,
                     2.0, 40.0)
    lines = deck.splitlines()
    assert lines[0].startswith("* oltap ringstudy")
    gates = [line for line in lines if line.endswith(f" {CELL}")]
    assert gates[0] == f"x1 n0 low low high high n1 VDD VSS {CELL}"
    assert gates[-1] == f"x10 n9 low low high high n10 VDD VSS {CELL}"
    assert len(gates) == 10
    assert "xinv n0 n10 VDD VSS sg13g2_inv_1" in lines
    assert sorted(line.split()[1] for line in lines if line.startswith("cwire")) == sorted(f"n{n}" for n in range(11))
    assert "tran 2p 40n 0 2p" in lines
    measured = [line.split()[2] for line in lines if line.startswith("meas tran")]
    assert measured == measure_names()
    assert "meas tran period_to when v(n0)=0.6 rise=14" in lines
    assert "meas tran inv_out_rise when v(n0)=0.6 rise=5" in lines


def test_kit_inverter_capacitance():
    path = kit_liberty("typ_1p20V_25C")
    assert kit_capacitance(path, "sg13g2_inv_1", "A") == pytest.approx(0.00286745, rel=1e-9)
    with pytest.raises(CharacteriseError, match="0 cells named nocell_inv_1"):
        kit_capacitance(path, "nocell_inv_1", "A")


# missing and stale inputs

def arguments(build):
    return argparse.Namespace(build=str(build), table=str(TABLE), limits=str(LIMITS), config=str(CONFIG))


def outcome(**changes):
    waveform = read_waveform(CONFIG)
    data = {"ring": {"pin": "A", "wire": 0.0007}, "waveform": [list(p) for p in zip(waveform.times, waveform.shares)],
            "corners": {"typ_1p20V_25C": {"grid": {"slews": [0.0186, 0.05], "loads": [0.001, 0.005]},
                                          "arcs": {"A": {"slowest": [STATE]}}}}}
    data.update(changes)
    return data


@pytest.fixture
def build(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{CELL}.spice").write_text(f".subckt {CELL}\n.ends\n")
    (tmp_path / "characterise").mkdir()
    (tmp_path / "characterise" / OUTPUT).write_text("{}\n")
    return tmp_path


def test_missing_outcome_named(build):
    path = build / "characterise" / f"{CELL}.json"
    with pytest.raises(CharacteriseError, match="characteriser's outcome missing") as error:
        main(arguments(build))
    assert str(path) in str(error.value)
    assert not (build / "characterise" / OUTPUT).exists()


def test_missing_liberty_named(build):
    (build / "characterise" / f"{CELL}.json").write_text(json.dumps(outcome()))
    with pytest.raises(CharacteriseError, match="Liberty file missing") as error:
        main(arguments(build))
    assert str(build / "lib" / "oltap_typ_1p20V_25C.lib") in str(error.value)
    assert not (build / "characterise" / OUTPUT).exists()


def test_missing_netlist_named(build):
    path = build / "extracted" / f"{CELL}.spice"
    path.unlink()
    with pytest.raises(CharacteriseError, match="extracted netlist missing") as error:
        main(arguments(build))
    assert str(path) in str(error.value)


def test_garbled_outcome_named(build):
    path = build / "characterise" / f"{CELL}.json"
    path.write_text('{"ring": ')
    with pytest.raises(CharacteriseError, match="cannot be read") as error:
        main(arguments(build))
    assert str(path) in str(error.value)


def test_outcome_without_wire_named(build):
    path = build / "characterise" / f"{CELL}.json"
    path.write_text(json.dumps(outcome(ring={"pin": "A"})))
    with pytest.raises(CharacteriseError, match="field wire is missing") as error:
        main(arguments(build))
    assert str(path) in str(error.value)


def test_outcome_with_garbled_grid_named(build):
    path = build / "characterise" / f"{CELL}.json"
    data = outcome()
    data["corners"]["typ_1p20V_25C"]["grid"]["loads"] = ["0.001", "small"]
    path.write_text(json.dumps(data))
    with pytest.raises(CharacteriseError, match="field ring, waveform or corners.typ_1p20V_25C is garbled") as error:
        main(arguments(build))
    assert str(path) in str(error.value)


def test_outcome_of_another_waveform_fails(build):
    path = build / "characterise" / f"{CELL}.json"
    path.write_text(json.dumps(outcome(waveform=[[0, 0], [1, 1]])))
    with pytest.raises(CharacteriseError, match="field waveform is not the \\[models\\] waveform"):
        main(arguments(build))
