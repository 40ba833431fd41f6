import tomllib
from pathlib import Path

import pytest

from oltap import ROOT
from oltap.cli import main
from oltap.monotonic import MonotonicError, check_library, select_cells

CASES = Path(__file__).parent / "cases"
TABLE = ROOT / "cells.toml"
LIMITS = ROOT / "signoff" / "oltap.limits.toml"


@pytest.fixture(scope="module")
def cells():
    return select_cells(TABLE)


def check(name, cells, corner=None):
    return check_library(CASES / name, *cells, corner)


def failure(name, cells):
    with pytest.raises(MonotonicError) as caught:
        check(name, cells)
    message = str(caught.value)
    assert "\n" not in message and str(CASES / name) in message
    return message


def test_delay_rows_with_select_pins(cells):
    rows, drawn = cells
    assert [cell.name for cell in rows] == ["olt_pdly4_1"]


def test_femtosecond_step_passes(cells):
    corner, least, absent = check("monotonic_pass.lib", cells)
    assert corner == "oltap_typ_1p20V_25C" and absent == []
    assert (least.cell, least.edge, least.code, least.point) == ("olt_pdly4_1", "cell_rise", 2, (0.01, 0.01))
    assert least.size == pytest.approx(1e-6, rel=1e-3)


def test_least_step_found_in_either_table(cells, tmp_path):
    # the same tables with rise and fall renamed, so the least step moves from cell_rise to cell_fall
    text = (CASES / "monotonic_pass.lib").read_text()
    swapped = text.replace("cell_rise (", "SWAP (").replace("cell_fall (", "cell_rise (").replace("SWAP (", "cell_fall (")
    path = tmp_path / "swapped.lib"
    path.write_text(swapped)
    least = check_library(path, *cells)[1]
    assert (least.edge, least.code, least.point) == ("cell_fall", 2, (0.01, 0.01))


def test_equal_codes_fail(cells):
    message = failure("monotonic_equal.lib", cells)
    assert "cell_rise" in message and "code 2 (S0=0, S1=1) is 0.56 ns" in message
    assert "code 1 (S0=1, S1=0)" in message and "index_1 = 0.01, index_2 = 0.01" in message
    assert "corner oltap_typ_1p20V_25C" in message


@pytest.mark.parametrize("name", ["monotonic_fall.lib", "monotonic_fall_reversed.lib"])
def test_fall_fails_whatever_the_order_of_the_arcs(cells, name):
    message = failure(name, cells)
    assert "cell_fall: the delay at code 3 (S0=1, S1=1) is 0.7 ns, not above the 0.75 ns at code 2" in message
    assert "index_1 = 0.1, index_2 = 0.01" in message


@pytest.mark.parametrize("name, says", [
    ("monotonic_no_code3.lib", "no arc from A to X at code 3 (S0=1, S1=1)"),
    ("monotonic_no_table.lib", "0 cell_fall tables at code 2"),
    ("monotonic_index_differs.lib", "index_2 (0.001, 0.02) at code 1 (S0=1, S1=0) differs"),
    ("monotonic_when_two_codes.lib", "when 'S1' holds at codes 2, 3"),
    ("monotonic_when_not_select.lib", "when 'A&S0&S1' is not a condition of the select pins S0 S1"),
    ("monotonic_garbled.lib", "expected ';' after attribute when"),
])
def test_bad_liberty_fails(cells, name, says):
    assert says in failure(name, cells)


def test_when_naming_no_code_fails(cells, tmp_path):
    path = tmp_path / "none.lib"
    path.write_text((CASES / "monotonic_pass.lib").read_text().replace('when : "S0&S1";', 'when : "S0&!S0";'))
    with pytest.raises(MonotonicError, match="holds at codes none"):
        check_library(path, *cells)


def test_drawn_cell_missing_fails(cells, tmp_path):
    rows, _ = cells
    path = tmp_path / "empty.lib"
    text = (CASES / "monotonic_pass.lib").read_text()
    path.write_text(text[:text.index("  cell (olt_pdly4_1)")] + "}\n")
    assert check_library(path, rows, set()) == ("oltap_typ_1p20V_25C", None, ["olt_pdly4_1"])
    with pytest.raises(MonotonicError, match="no cell \\(olt_pdly4_1\\), a drawn delay cell"):
        check_library(path, rows, {"olt_pdly4_1"})


def test_drawn_row_read_from_the_table(tmp_path):
    rows = tomllib.loads(TABLE.read_text())
    row = {key: value for key, value in rows["olt_pdly4_1"].items() if key != "drawn"}
    table = tmp_path / "cells.toml"
    table.write_text("[olt_pdly4_1]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"') for key, value in row.items()))
    assert select_cells(table)[1] == {"olt_pdly4_1"}


def build_of(tmp_path, names):
    """A build folder with the pass case as the Liberty of each corner, its library renamed to names[corner]."""
    text = (CASES / "monotonic_pass.lib").read_text()
    (tmp_path / "lib").mkdir()
    for corner, name in names.items():
        (tmp_path / "lib" / f"oltap_{corner}.lib").write_text(text.replace("oltap_typ_1p20V_25C", name))
    return tmp_path


def run(capsys, *argv):
    status = main(["monotonic", *map(str, argv)])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.splitlines()


def test_command_prints_one_line_per_corner(tmp_path, capsys):
    build = build_of(tmp_path, {"typ_1p20V_25C": "oltap_typ_1p20V_25C", "slow_1p08V_125C": "oltap_slow_1p08V_125C"})
    status, out, err = run(capsys, "--build", build, "--limits", LIMITS)
    assert status == 0 and err == []
    assert [line.split(":")[0] for line in out] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert all("least step 1e-06 ns, olt_pdly4_1 cell_rise from code 1 to 2" in line for line in out)


def test_command_fails_on_the_wrong_corner_with_nothing_printed(tmp_path, capsys):
    build = build_of(tmp_path, {"typ_1p20V_25C": "oltap_typ_1p20V_25C", "slow_1p08V_125C": "oltap_typ_1p20V_25C"})
    status, out, err = run(capsys, "--build", build, "--limits", LIMITS)
    assert status == 1 and out == [] and len(err) == 1
    assert "oltap_slow_1p08V_125C.lib: library (oltap_typ_1p20V_25C) is not the Liberty of corner slow_1p08V_125C" in err[0]


def test_command_fails_on_one_bad_file_of_two(capsys):
    status, out, err = run(capsys, CASES / "monotonic_pass.lib", CASES / "monotonic_equal.lib")
    assert status == 1 and out == [] and len(err) == 1 and "monotonic_equal.lib" in err[0]


def test_command_fails_on_a_missing_liberty(tmp_path, capsys):
    (tmp_path / "lib").mkdir()
    status, out, err = run(capsys, "--build", tmp_path, "--limits", LIMITS)
    assert status == 1 and out == [] and err == [f"oltap monotonic: {tmp_path}/lib/oltap_typ_1p20V_25C.lib: Liberty file missing"]
