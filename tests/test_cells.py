import itertools
import re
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
    with pytest.raises(CellTableError, match=r"\[olt_tg3of5_1\]: field function .* at position 16: F is not an input pin"):
        read_with(tmp_path, table, function="(A&B&C) | (D&E&F)")


def test_function_names_output(tmp_path, table):
    with pytest.raises(CellTableError, match=r"\[olt_tg3of5_1\]: field function .* at position 11: Y is not an input pin"):
        read_with(tmp_path, table, function="(A&B&C) | Y")


def test_function_foreign_character(tmp_path, table):
    with pytest.raises(CellTableError, match=r"\[olt_tg3of5_1\]: field function .* at position 3: the character '\+'"):
        read_with(tmp_path, table, function="A + B")


# the function column's grammar

@pytest.mark.parametrize("function, position, message", [
    ("A & & B", 5, r"a pin, '!' or '\(' expected, '&' found"),
    ("(A & B", 7, r"'\)' to close the '\(' at position 1 expected, the end found"),
    ("A & B)", 6, r"'&', '\|' or the end expected, '\)' found"),
    ("((A | B) & C", 13, r"'\)' to close the '\(' at position 1 expected"),
    ("", 1, "the expression is empty"),
    ("   ", 1, "the expression is empty"),
    ("A B", 3, r"'&', '\|' or the end expected, 'B' found"),
    ("A |", 4, r"a pin, '!' or '\(' expected, the end found"),
    ("!", 2, r"a pin, '!' or '\(' expected, the end found"),
    ("()", 2, r"a pin, '!' or '\(' expected, '\)' found"),
    ("A & b", 5, "b is not an input pin"),
    ("__import__", 1, "__import__ is not an input pin"),
    ("A; B", 2, "the character ';'"),
])
def test_bad_function_refused_at_read_time(tmp_path, table, function, position, message):
    with pytest.raises(CellTableError) as error:
        read_with(tmp_path, table, function=function)
    text = str(error.value)
    assert str(tmp_path / "cells.toml") in text and "row [olt_tg3of5_1]: field function" in text
    assert f"at position {position}: " in text, text
    assert re.search(message, text), text


def test_function_not_a_string(tmp_path, table):
    with pytest.raises(CellTableError, match=r"row \[olt_tg3of5_1\]: field function must be str"):
        read_with(tmp_path, table, function=3)


@pytest.mark.parametrize("function, values, expected", [
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("(A | B) & C", {"A": 1, "B": 0, "C": 0}, 0),
    ("!A & B", {"A": 0, "B": 1}, 1),
    ("!(A & B)", {"A": 1, "B": 0}, 1),
    ("!!A", {"A": 1}, 1),
    ("A&B|C", {"A": 0, "B": 1, "C": 1}, 1),
])
def test_function_precedence(function, values, expected):
    assert evaluate(function, values) == expected


def test_parse_function_tree():
    assert cell_table.parse_function("!(A&B)|C", ["A", "B", "C"]) == \
        ("or", ("not", ("and", ("pin", "A"), ("pin", "B"))), ("pin", "C"))


# row names

@pytest.mark.parametrize("name", ["olt tg3of5_1", "olt-tg3of5_1", "3olt_tg", "olt/tg3of5_1", "_olt", "olt.tg", "olt_tg3of5_1 "])
def test_name_that_a_view_cannot_carry(tmp_path, table, name):
    path = tmp_path / "cells.toml"
    path.write_text(f'["{name}"]\nfamily = "tap"\nsites = 2\n')
    with pytest.raises(CellTableError) as error:
        read_cells(path)
    assert f"{path} row [{name}]: the row name must be a letter" in str(error.value)


@pytest.mark.parametrize("name", ["sg13g2_fill_1", "sg13g2_inv_1", "sg13g2_dfrbpq_1"])
def test_name_of_a_kit_cell(tmp_path, name):
    path = tmp_path / "cells.toml"
    path.write_text(f'[{name}]\nfamily = "fill"\nsites = 1\n')
    with pytest.raises(CellTableError, match=rf"row \[{name}\]: the row name is a cell of the kit's library"):
        read_cells(path)


def test_names_beside_kit_cells_are_taken(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[sg13g2_fill_1x]\nfamily = "fill"\nsites = 1\n\n[Olt_Fill_9]\nfamily = "fill"\nsites = 1\n')
    assert list(read_cells(path)) == ["sg13g2_fill_1x", "Olt_Fill_9"]


def test_kit_cell_names_read_from_the_kit():
    from oltap.kit import default_kit
    names = default_kit().cell_names
    assert {"sg13g2_fill_1", "sg13g2_inv_1", "sg13g2_dfrbpq_1", "sg13g2_tiehi"} <= names
    assert not any(name.startswith("olt_") for name in names)


def test_table_not_utf8(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_bytes(b'[olt_tap]\nfamily = "tap"\n# caf\xe9\nsites = 2\n')
    with pytest.raises(CellTableError, match=rf"cell table {re.escape(str(path))} line 3: the byte 0xe9 is not UTF-8"):
        read_cells(path)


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
