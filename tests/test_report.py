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
