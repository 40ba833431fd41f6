import json

import pytest

from oltap.characterise import CharacteriseError, liberty, report
from oltap.characterise.liberty import Table

ITEM = ("rise_power plus fall_power from C, when 1, is 4.845 fJ at slew 18.6 ps, load 1 fF; in ngspice the "
        "supplies give 4.944 fJ beyond leakage and the load's CV2")


def signoff_report(text, name="olt_tg3of5_1/typ_1p20V_25C/energy/Y"):
    return {"checks": {"arcs": {"items": [{"name": "other", "text": "x"}, {"name": name, "text": text}]}}}


def test_signoff_energy_is_read_from_its_item():
    assert report.signoff_energy(signoff_report(ITEM), "olt_tg3of5_1", "typ_1p20V_25C") == ("C", 4.845, 4.944, 18.6, 1.0)


def test_signoff_energy_of_a_run_without_the_item_is_none():
    assert report.signoff_energy(signoff_report(ITEM, "olt_tg3of5_1/slow/energy/Y"), "olt_tg3of5_1", "typ_1p20V_25C") is None


def test_a_garbled_signoff_energy_item_fails():
    with pytest.raises(CharacteriseError, match="not in the form expected"):
        report.signoff_energy(signoff_report(ITEM.replace("fJ at slew", "pJ at slew")), "olt_tg3of5_1", "typ_1p20V_25C")


def test_entry_takes_the_grid_point_and_refuses_a_point_off_the_grid():
    table = Table("t", (0.0186, 0.05), (0.001, 0.005), ((1.0, 2.0), (3.0, 4.0)))
    assert liberty.entry(table, 18.6 / 1000, 0.005, "t") == 2.0
    assert liberty.entry(table, 0.05, 1 / 1000, "t") == 3.0
    with pytest.raises(CharacteriseError, match="not a grid point"):
        liberty.entry(table, 0.04, 0.005, "t")


def test_a_ring_study_without_its_fields_fails(tmp_path):
    (tmp_path / "characterise").mkdir()
    (tmp_path / "characterise" / "ring_study.json").write_text(json.dumps({"stage_delay_ns": {}}))
    with pytest.raises(CharacteriseError, match="lacks a field"):
        report.ring_section(tmp_path)


def test_a_missing_ring_study_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="ring study missing"):
        report.ring_section(tmp_path)


def timing_args(*items):
    return type("Args", (), {"timing": list(items)})()


GATE_RECORD = {"cell": "olt_tg3of5_1", "seconds": {"processes": 32, "cores": 8, "total": 80.6}}
FLOP_RECORD = {"cell": "olt_dff_1", "seconds": {"processes": 52, "cores": 8, "total": 125.4}}


def test_wall_time_estimate_from_the_two_core_runs():
    # twelve gate-like cells at 200 s and the flip-flop at 420 s: 2820 s, 47 minutes
    lines = report.time_section(GATE_RECORD, timing_args("olt_tg3of5_1 alone;2;200", "olt_dff_1 alone;2;420"),
                                [FLOP_RECORD])
    assert "| `oltap characterise`, olt_dff_1, 52 ngspice processes | 8 | 125 |" in lines
    assert any("estimated at 47 minutes on two cores" in line for line in lines)


def test_wall_time_gives_no_estimate_without_both_two_core_runs():
    lines = report.time_section(GATE_RECORD, timing_args("olt_tg3of5_1 alone;2;200", "olt_dff_1 alone;8;100"),
                                [FLOP_RECORD])
    assert not any("estimated" in line for line in lines)


@pytest.mark.parametrize("item", ["olt_dff_1;2", "olt_dff_1;two;400", "olt_dff_1;2;soon"])
def test_a_garbled_timing_fails(item):
    with pytest.raises(CharacteriseError, match="--timing"):
        report.time_section(GATE_RECORD, timing_args(item), [FLOP_RECORD])
