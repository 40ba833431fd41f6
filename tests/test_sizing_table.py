import re

import pytest

from oltap import ROOT
from oltap.cells import CellTableError, read_cells

REPORT = ROOT / "doc" / "sizing.md"
KEYS = ("wn", "wp", "sense_wn", "sense_wp")


def chosen_sizes(text, where="doc/sizing.md"):
    """The chosen sizes of every gate from the report's table of the cell table's sizes."""
    section = re.search(r"^## Sizes in the cell table$(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not section:
        raise CellTableError(f"{where}: no section Sizes in the cell table")
    found = {}
    for line in section.group(1).splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 4 or not cells[0].startswith("olt_"):
            continue
        try:
            found[cells[0]] = tuple(float(v) for v in cells[1].split(","))
        except ValueError:
            raise CellTableError(f"{where}: row {cells[0]}: sizes {cells[1]!r} cannot be read") from None
        if len(found[cells[0]]) != len(KEYS):
            raise CellTableError(f"{where}: row {cells[0]}: {len(found[cells[0]])} sizes, not {len(KEYS)}")
    if not found:
        raise CellTableError(f"{where}: the section Sizes in the cell table has no row")
    return found


def disagreements(table, chosen):
    wrong = []
    gates = {name: cell for name, cell in table.items() if cell.family == "threshold"}
    for name in sorted(set(gates) | set(chosen)):
        if name not in gates or name not in chosen:
            wrong.append((name, "missing in the cell table" if name not in gates else "missing in the report"))
            continue
        have = tuple(getattr(gates[name], key) for key in KEYS)
        if any(abs(a - b) > 5e-4 for a, b in zip(have, chosen[name])):
            wrong.append((name, f"cell table {have} against the study's {chosen[name]}"))
    return wrong


def test_cell_table_takes_the_study_sizes():
    assert disagreements(read_cells(drawn_only=False), chosen_sizes(REPORT.read_text())) == []


def test_an_edited_width_is_caught(tmp_path):
    table = (ROOT / "cells.toml").read_text()
    head, row = table.split("[olt_tg2of5_1]")
    edited = head + "[olt_tg2of5_1]" + re.sub(r"^wp = [0-9.]+$", "wp = 0.35", row, count=1, flags=re.M)
    assert edited != table
    path = tmp_path / "cells.toml"
    path.write_text(edited)
    wrong = disagreements(read_cells(path, drawn_only=False), chosen_sizes(REPORT.read_text()))
    assert [name for name, _ in wrong] == ["olt_tg2of5_1"]


def test_a_gate_missing_from_the_report_is_caught():
    chosen = chosen_sizes(REPORT.read_text())
    del chosen["olt_wtg2111_1"]
    assert disagreements(read_cells(drawn_only=False), chosen) == [("olt_wtg2111_1", "missing in the report")]


@pytest.mark.parametrize("text, message", [
    ("# Sizing\n", "no section Sizes in the cell table"),
    ("## Sizes in the cell table\n\n| Cell | Chosen | cells.toml | Agrees |\n", "has no row"),
    ("## Sizes in the cell table\n\n| olt_tg3of5_1 | 0.3, x, 0.5, 0.77 | | yes |\n", "cannot be read"),
    ("## Sizes in the cell table\n\n| olt_tg3of5_1 | 0.3, 0.5, 0.77 | | yes |\n", "3 sizes, not 4"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(CellTableError, match=message):
        chosen_sizes(text)
