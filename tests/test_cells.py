import itertools
import tomllib
from pathlib import Path

import pytest

from oltap import cells as cell_table
from oltap import schematic
from oltap.cells import CELL_TABLE, CellTableError, evaluate, read_cells
from helpers import write_table

CASES = Path(__file__).with_name("cases")


@pytest.fixture(scope="module")
def table():
    return tomllib.loads(CELL_TABLE.read_text())


def read_with(tmp_path, table, **changes):
    row = dict(table["olt_tg3of5_1"])
    for key, value in changes.items():
        if value is None:
            del row[key]
        else:
            row[key] = value
    return read_cells(write_table(tmp_path / "cells.toml", {"olt_tg3of5_1": row}))


def test_table_reads(table):
    cells = read_cells()
    assert set(cells) == {name for name, row in table.items() if row.get("drawn", True)}
    assert set(read_cells(drawn_only=False)) == set(table)
    gate = cells["olt_tg3of5_1"]
    assert gate.family == "threshold"
    assert gate.ports == [*table["olt_tg3of5_1"]["inputs"], "Y", "VDD", "VSS"]
    assert cells["olt_tap"].ports == ["VDD", "VSS"]


def test_written_copy_reads_alike(tmp_path, table):
    cells = read_cells(write_table(tmp_path / "cells.toml", table))
    assert {name: cell.row for name, cell in cells.items()} == {name: cell.row for name, cell in read_cells().items()}


def structure_disagrees(row):
    """Input vectors on which the function column differs from sum of the high inputs' weights >= T."""
    found = []
    for bits in itertools.product((0, 1), repeat=len(row["inputs"])):
        wired = int(sum(w for bit, w in zip(bits, row["weights"]) if bit) >= row["T"])
        if evaluate(row["function"], dict(zip(row["inputs"], bits))) != wired:
            found.append(bits)
    return found


def test_function_matches_structure(table):
    rows = {name: row for name, row in table.items() if row["family"] == "threshold"}
    assert rows
    for name, row in rows.items():
        assert structure_disagrees(row) == [], name


def test_function_comparison_catches_a_missing_term():
    cells = read_cells(CASES / "cells_wrong_function.toml")
    assert structure_disagrees(cells["olt_tg3of5_1"].row) == [(0, 0, 1, 1, 1)]


def test_function_comparison_takes_weights():
    row = {"inputs": ["A", "B", "C", "D"], "weights": [2, 1, 1, 1], "T": 3,
           "function": "(A&B) | (A&C) | (A&D) | (B&C&D)"}
    assert structure_disagrees(row) == []
    assert structure_disagrees({**row, "weights": [1, 1, 1, 1]}) == [(1, 0, 0, 1), (1, 0, 1, 0), (1, 1, 0, 0)]


def test_unknown_family(tmp_path):
    path = write_table(tmp_path / "cells.toml", {"olt_odd_1": {"family": "majority", "sites": 1}})
    with pytest.raises(CellTableError, match=r"\[olt_odd_1\].*family.*'majority'"):
        read_cells(path)


def test_family_missing(tmp_path):
    path = write_table(tmp_path / "cells.toml", {"olt_odd_1": {"sites": 1}})
    with pytest.raises(CellTableError, match=r"\[olt_odd_1\]: field family is missing"):
        read_cells(path)


@pytest.mark.parametrize("key", ["wn", "wp", "sense_wn", "sense_wp", "fingers"])
def test_size_field_missing(tmp_path, table, key):
    with pytest.raises(CellTableError, match=rf"\[olt_tg3of5_1\]: field {key} is missing"):
        read_with(tmp_path, table, **{key: None})


def test_tap_sites_missing(tmp_path):
    path = write_table(tmp_path / "cells.toml", {"olt_tap": {"family": "tap"}})
    with pytest.raises(CellTableError, match=r"\[olt_tap\]: field sites is missing"):
        read_cells(path)


def test_size_not_positive(tmp_path, table):
    with pytest.raises(CellTableError, match=r"\[olt_tg3of5_1\]: field wn must be positive"):
        read_with(tmp_path, table, wn=0.0)


def test_size_wrong_type(tmp_path, table):
    with pytest.raises(CellTableError, match=r"\[olt_tg3of5_1\]: field wp must be float"):
        read_with(tmp_path, table, wp="0.6")


def test_field_of_another_family(tmp_path, table):
    with pytest.raises(CellTableError, match=r"\[olt_tg3of5_1\]: field sites is not a field"):
        read_with(tmp_path, table, sites=2)


def test_file_missing(tmp_path):
    path = tmp_path / "cells.toml"
    with pytest.raises(CellTableError, match="cell table missing") as error:
        read_cells(path)
    assert str(path) in str(error.value)


def test_file_garbled(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(CELL_TABLE.read_text().replace("[olt_tap]", "[olt_tap"))
    with pytest.raises(CellTableError, match="cannot be read") as error:
        read_cells(path)
    assert str(path) in str(error.value)


def test_entry_not_a_row(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('olt_tap = "tap"\n')
    with pytest.raises(CellTableError, match="olt_tap is not a row"):
        read_cells(path)


@pytest.mark.parametrize("weights", [[1, 1, 1, 1], [1, 1, 1, 1, 1, 1]])
def test_weights_wrong_length(tmp_path, table, weights):
    with pytest.raises(CellTableError, match=rf"\[olt_tg3of5_1\]: field weights has {len(weights)} entries"):
        read_with(tmp_path, table, weights=weights)


def test_weights_not_positive(tmp_path, table):
    with pytest.raises(CellTableError, match=r"\[olt_tg3of5_1\]: field weights must hold positive"):
        read_with(tmp_path, table, weights=[2, 1, 0, 1, 1])


def test_threshold_inside_weights(tmp_path, table):
    assert read_with(tmp_path, table, T=5)["olt_tg3of5_1"].T == 5
    assert read_with(tmp_path, table, T=1)["olt_tg3of5_1"].T == 1
    assert read_with(tmp_path, table, T=6, weights=[2, 1, 1, 1, 1])["olt_tg3of5_1"].T == 6


@pytest.mark.parametrize("T, weights", [(0, [1, 1, 1, 1, 1]), (6, [1, 1, 1, 1, 1]), (7, [2, 1, 1, 1, 1])])
def test_threshold_outside_weights(tmp_path, table, T, weights):
    with pytest.raises(CellTableError, match=r"\[olt_tg3of5_1\]: field T "):
        read_with(tmp_path, table, T=T, weights=weights)


def test_inputs_unlike_n(tmp_path, table):
    with pytest.raises(CellTableError, match=r"\[olt_tg3of5_1\]: field inputs has 4 pins"):
        read_with(tmp_path, table, inputs=["A", "B", "C", "D"])


def test_function_names_no_input(tmp_path, table):
    with pytest.raises(CellTableError, match=r"\[olt_tg3of5_1\]: field function names \['F'\]"):
        read_with(tmp_path, table, function="(A&B&C) | (D&E&F)")


def test_function_names_output(tmp_path, table):
    with pytest.raises(CellTableError, match=r"\[olt_tg3of5_1\]: field function names \['Y'\]"):
        read_with(tmp_path, table, function="(A&B&C) | Y")


def test_function_foreign_character(tmp_path, table):
    with pytest.raises(CellTableError, match=r"\[olt_tg3of5_1\]: field function holds a character"):
        read_with(tmp_path, table, function="A + B")


def test_pin_repeated(tmp_path, table):
    with pytest.raises(CellTableError, match=r"\[olt_tg3of5_1\]: field inputs or output"):
        read_with(tmp_path, table, output="A")


@pytest.mark.parametrize("key, value, pin, net", [
    ("inputs", ["A", "B", "W", "D", "E"], "W", "W"),
    ("inputs", ["A", "B", "C", "D", "VSS"], "VSS", "VSS"),
    ("inputs", ["A", "B", "C", "D", "Vdd"], "Vdd", "VDD"),
    ("output", "W", "W", "W"),
    ("output", "w", "w", "W"),
    ("output", "VDD", "VDD", "VDD"),
    ("output", "VSS", "VSS", "VSS"),
    ("output", "GND", "GND", "GND"),
    ("inputs", ["A", "B", "C", "GND", "E"], "GND", "GND"),
])
def test_pin_is_a_reserved_net(tmp_path, table, key, value, pin, net):
    function = "A&B" if key == "output" else " | ".join(p for p in value if p.isupper())
    with pytest.raises(CellTableError, match=rf"\[olt_tg3of5_1\]: field {key} names the pin {pin}\b.* net {net}\b") as error:
        read_with(tmp_path, table, **{key: value, "function": function})
    assert str(tmp_path / "cells.toml") in str(error.value)


def test_pin_beside_a_reserved_net(tmp_path, table):
    cell = read_with(tmp_path, table, inputs=["A", "B", "WW", "VDD1", "GND1"], output="VS",
                     function="A | B | WW | VDD1 | GND1")["olt_tg3of5_1"]
    assert cell.ports == ["A", "B", "WW", "VDD1", "GND1", "VS", "VDD", "VSS"]


def test_reserved_nets_are_the_schematic_nets():
    cell = read_cells()["olt_tg3of5_1"]
    nodes = {word for line in schematic.netlist(cell).splitlines() if line[:1] in ("M", "m")
             for word in line.split()[1:5]}
    assert nodes - set(cell.ports) == set(cell_table.INTERNAL_NETS["threshold"])


def test_evaluate_operators():
    assert evaluate("!(A&B) | C", {"A": 1, "B": 1, "C": 0}) == 0
    assert evaluate("!(A&B) | C", {"A": 1, "B": 0, "C": 0}) == 1
    assert evaluate("A&!B", {"A": 1, "B": 0}) == 1


def test_drawn_must_be_a_boolean(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[olt_tap]\nfamily = "tap"\nsites = 2\ndrawn = "no"\n')
    with pytest.raises(CellTableError, match=r"row \[olt_tap\]: field drawn must be true or false"):
        read_cells(path)


def test_undrawn_rows_are_left_out(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[olt_tap]\nfamily = "tap"\nsites = 2\ndrawn = false\n\n[olt_fill]\nfamily = "fill"\nsites = 1\n')
    assert list(read_cells(path)) == ["olt_fill"]
    assert list(read_cells(path, drawn_only=False)) == ["olt_tap", "olt_fill"]


def test_every_threshold_function_is_its_weighted_threshold():
    for name, cell in read_cells(drawn_only=False).items():
        if cell.family != "threshold":
            continue
        for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
            total = sum(w for w, bit in zip(cell.weights, bits) if bit)
            assert evaluate(cell.function, dict(zip(cell.inputs, bits))) == int(total >= cell.T), (name, bits)
