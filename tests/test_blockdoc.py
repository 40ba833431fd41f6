import json
import shutil
from argparse import Namespace
from pathlib import Path

import pytest

from oltap.block import BlockError
from oltap.block.report import doc, page, routed_verdict, timing_rows

HERE = Path(__file__).parent
RECORD = HERE / "cases" / "blockdoc" / "olt_osf5.json"
REPORT = HERE / "fixtures" / "blockdoc" / "signoff_report.json"


def build_folder(tmp_path, record=RECORD, report=REPORT):
    build = tmp_path / "build"
    (build / "block").mkdir(parents=True)
    (build / "signoff" / "oltap").mkdir(parents=True)
    if record:
        shutil.copy(record, build / "block" / "olt_osf5.json")
    if report:
        shutil.copy(report, build / "signoff" / "oltap" / "report.json")
    return build


def run(tmp_path, build, timing=None):
    out = tmp_path / "block.md"
    doc(Namespace(build=str(build), out=str(out), timing=timing))
    return out


def test_page_slack_and_implied_period(tmp_path):
    text = run(tmp_path, build_folder(tmp_path)).read_text()
    # hand calculation: period 1.5 ns less the worst setup slack of each corner
    assert "| typ_1p20V_25C | 0.672 | dout[1] | 0.122 | ch[1].win0/D | 0.828 |" in text
    assert "| slow_1p08V_125C | 0.386 | dout[7] | 0.040 | ch[1].win0/D | 1.114 |" in text
    assert "| olt_tg3of5_1 | CORE | 8 | 14.515 |" in text
    assert "| LU.b | 20 | 1.630 |" in text
    assert "routed check in the last sign-off run: pass" in text


def test_utilisation_leaves_out_fillers():
    record = json.loads(RECORD.read_text())
    status, items = routed_verdict(json.loads(REPORT.read_text()))
    text = "\n".join(page(record, status, items, []))
    used = sum(m["count"] * m["area_um2"] for m in record["masters"].values() if m["type"] != "CORE_SPACER")
    assert used == pytest.approx(3294.95, abs=0.01)
    assert f"{used / (96.0 * 94.5):.1%}" in text


def test_timing_rows():
    assert timing_rows(["make check;2;300"]) == [("make check", 2, 300.0)]
    for bad in ["make check;2", "make check;two;300", ";2;300", "a;2;3;4", "a;2;fast"]:
        with pytest.raises(BlockError, match="--timing"):
            timing_rows([bad])


def test_report_without_routed_check_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"drc": {"status": "pass"}}}))
    with pytest.raises(BlockError, match="no routed check"):
        run(tmp_path, build_folder(tmp_path, report=report))
    assert not (tmp_path / "block.md").exists()


def test_missing_record_fails(tmp_path):
    with pytest.raises(BlockError, match="block record missing"):
        run(tmp_path, build_folder(tmp_path, record=None))
    assert not (tmp_path / "block.md").exists()


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "garbled.json"
    record.write_text(RECORD.read_text()[:200])
    with pytest.raises(BlockError, match="cannot be read"):
        run(tmp_path, build_folder(tmp_path, record=record))


def test_record_without_a_field_fails(tmp_path):
    data = json.loads(RECORD.read_text())
    del data["taps"]
    record = tmp_path / "short.json"
    record.write_text(json.dumps(data))
    with pytest.raises(BlockError, match="lacks a field"):
        run(tmp_path, build_folder(tmp_path, record=record))
    assert not (tmp_path / "block.md").exists()
