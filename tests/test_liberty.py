import dataclasses
from pathlib import Path

import pytest

from oltap.characterise.liberty import (
    HEADER, NOMINAL_KEYS, THRESHOLD_KEYS, UNIT_KEYS, Arc, CellModel, InputPin, Leakage, LibertyError,
    LibraryModel, OutputPin, Power, Table, Template, interpolate, parse, read_kit, read_model, write,
)
from oltap.kit import kit_root

CASES = Path(__file__).parent / "cases"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def kit():
    return read_kit(kit_root() / KIT_LIBERTY)


def test_kit_typical_read_by_name(kit):
    assert kit.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert kit.units["time_unit"] == "1ns"
    assert kit.units["capacitive_load_unit"] == (1.0, "pf")
    assert [kit.thresholds[key] for key in ("input_threshold_pct_rise", "output_threshold_pct_fall",
                                            "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall")] == [50, 50, 20, 80]
    assert kit.operating_conditions == (kit.name, {"process": 1.0, "temperature": 25.0, "voltage": 1.2})
    template = kit.template("TIMING_DELAY_7x7ds1")
    assert template.kind == "lu_table_template"
    assert [len(index) for index in template.index] == [7, 7]
    assert template.index[0][0] == 0.0186 and template.index[1][-1] == 0.3


def test_kit_max_transition_of_both_corners():
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        kit = read_kit(kit_root() / KIT_LIBERTY.replace("typ_1p20V_25C", corner))
        assert kit.max_transition() == 2.5074
        assert len(kit.input_pins) > 100


LIMITS = CASES / "liberty_input_limits.lib"
LIMIT_LINES = [number for number, line in enumerate(LIMITS.read_text().splitlines())
               if line.strip().startswith("max_transition :")]


def limits_case(tmp_path, change):
    """The input-limits case with its max_transition lines changed by change(lines, their numbers)."""
    lines = LIMITS.read_text().splitlines()
    change(lines, LIMIT_LINES)
    path = tmp_path / "case_limits.lib"
    path.write_text("\n".join(lines) + "\n")
    return read_kit(path), path


def test_input_max_transition_read_by_name():
    kit = read_kit(LIMITS)
    assert len(LIMIT_LINES) == 3 and kit.max_transition() == 2.5074
    assert [(cell, pin) for cell, pin, _, _ in kit.input_pins] == [("case_nand2_1", "A"), ("case_nand2_1", "B"),
                                                                     ("case_inv_1", "A")]


def test_input_max_transition_missing_everywhere(tmp_path):
    def drop(lines, numbers):
        for number in reversed(numbers):
            del lines[number]
    kit, path = limits_case(tmp_path, drop)
    with pytest.raises(LibertyError) as error:
        kit.max_transition()
    assert str(error.value) == f"{path}: no input pin gives max_transition"


@pytest.mark.parametrize("which", [0, -1])
def test_input_max_transition_missing_on_one_pin(tmp_path, which):
    kit, path = limits_case(tmp_path, lambda lines, numbers: lines.__setitem__(numbers[which], ""))
    with pytest.raises(LibertyError, match="gives no max_transition, where 2 other input pins do") as error:
        kit.max_transition()
    pin = "case_nand2_1 input pin A" if which == 0 else "case_inv_1 input pin A"
    assert str(error.value).startswith(f"{path}:") and pin in str(error.value)


@pytest.mark.parametrize("which", [0, -1])
@pytest.mark.parametrize("value", ["2.5073", "2.5075"])
def test_input_max_transition_disagrees(tmp_path, which, value):
    kit, path = limits_case(tmp_path, lambda lines, numbers: lines.__setitem__(
        numbers[which], f"      max_transition : {value};"))
    with pytest.raises(LibertyError, match="the input pins' max_transition differ") as error:
        kit.max_transition()
    assert str(error.value).startswith(f"{path}: ") and value in str(error.value) and "2.5074" in str(error.value)


def test_input_max_transition_not_a_number(tmp_path):
    kit, path = limits_case(tmp_path, lambda lines, numbers: lines.__setitem__(
        numbers[1], '      max_transition : "slow";'))
    with pytest.raises(LibertyError, match="max_transition is not a number") as error:
        kit.max_transition()
    assert str(error.value).startswith(f"{path}:") and "case_nand2_1 pin B" in str(error.value)


def test_missing_file(tmp_path):
    path = tmp_path / "nokit_typ.lib"
    with pytest.raises(LibertyError, match="missing") as error:
        read_kit(path)
    assert str(path) in str(error.value)


def test_garbled_file():
    path = CASES / "liberty_garbled.lib"
    with pytest.raises(LibertyError, match="after voltage_unit") as error:
        read_kit(path)
    assert f"{path}:9:" in str(error.value)


def test_missing_template(kit):
    with pytest.raises(LibertyError) as error:
        kit.template("TIMING_DELAY_9x9")
    assert str(kit.path) in str(error.value) and "TIMING_DELAY_9x9" in str(error.value)
    with pytest.raises(LibertyError, match="no power_lut_template TIMING_DELAY_7x7ds1"):
        kit.template("TIMING_DELAY_7x7ds1", "power_lut_template")


def test_missing_time_unit():
    path = CASES / "liberty_no_time_unit.lib"
    with pytest.raises(LibertyError, match="no time_unit") as error:
        read_kit(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("key", UNIT_KEYS + THRESHOLD_KEYS + NOMINAL_KEYS)
@pytest.mark.parametrize("change", ["drop", "text"])
def test_header_key_missing_or_not_a_number(tmp_path, key, change):
    lines = (CASES / "liberty_header.lib").read_text().splitlines()
    assert read_kit(CASES / "liberty_header.lib").name == "case_typ"
    found = [number for number, line in enumerate(lines) if line.strip().startswith(f"{key} :")]
    assert len(found) == 1
    if change == "drop":
        del lines[found[0]]
    else:
        lines[found[0]] = f'  {key} : "fifty";'
    path = tmp_path / "case.lib"
    path.write_text("\n".join(lines))
    with pytest.raises(LibertyError, match=key) as error:
        read_kit(path)
    assert str(error.value).startswith(f"{path}: ")


def test_parse_layouts():
    library = parse((CASES / "liberty_layouts.lib").read_text(), "liberty_layouts.lib")
    assert (library.kind, library.args, library.line) == ("library", ["case_layouts"], 3)
    assert library.attributes == [("capacitive_load_unit", ["1", "pf"]), ("comment", "a, b; c")]
    cell = library.children("cell")[0]
    state = cell.children("statetable")[0]
    assert state.args == ["CLK GATE", "int_GATE"]
    assert state.get("table") == "L L : - : L ,               H - : - : N "
    timing = cell.children("pin")[0].children("timing")[0]
    assert timing.args == [] and timing.get("related_pin") == "A"
    rise, constraint, single_line = timing.groups
    assert rise.get("values") == ["1, 2, 3", "4, 5, 6"]
    assert constraint.get("values") == ["7, 8, 9"]
    assert single_line.get("values") == ["1, 2, 3", "4, 5, 6"]
    assert rise.line == 14


@pytest.mark.parametrize("text, line, message", [
    ("library (a) {\n  b : 1;\n", 3, "not closed"),
    ("library (a) {\n  b : 1;\n}\n}\n", 4, "closes no group"),
    ("library (a) {\n  /* open\n  b : 1;\n}\n", 2, "unterminated comment"),
    ("library (a) {\n  b : \"1;\n}\n", 2, "unterminated string"),
    ("library (a) {\n  b : 1\n  c : 2;\n}\n", 3, "expected ';'"),
    ("library (a) {\n  b (1, , 2);\n}\n", 2, "where a value belongs"),
    ("library (a) {\n}\nlibrary (b) {\n}\n", 5, "exactly one top-level group"),
])
def test_parse_errors(text, line, message):
    with pytest.raises(LibertyError, match=message) as error:
        parse(text, "case.lib")
    assert str(error.value).startswith(f"case.lib:{line}: ")


def test_table_wrong_shape():
    with pytest.raises(LibertyError, match="2 rows for 3 index_1 points"):
        Table("delay_2x3", (0.1, 0.2, 0.3), (1, 2, 3), ((1, 2, 3), (4, 5, 6)))
    with pytest.raises(LibertyError, match="row 2 has 2 values for 3 index_2 points"):
        Table("delay_2x3", (0.1, 0.2), (1, 2, 3), ((1, 2, 3), (4, 5)))
    with pytest.raises(LibertyError, match="index_2 does not increase"):
        Table("delay_2x3", (0.1, 0.2), (1, 3, 2), ((1, 2, 3), (4, 5, 6)))
    with pytest.raises(LibertyError, match="not a finite number"):
        Table("delay_2x3", (0.1, 0.2), (1, 2, 3), ((1, 2, 3), (4, float("nan"), 6)))


def table(template, start, step):
    index_2 = (0.001, 0.0123456789, 0.1)
    return Table(template, (0.01, 0.1), index_2,
                 tuple(tuple(start + step * (3 * row + column) ** 1.5 for column in range(3)) for row in range(2)))


def case_model(kit):
    delay = Template("delay_2x3", "lu_table_template", ("input_net_transition", "total_output_net_capacitance"),
                     ((0.01, 0.1), (0.001, 0.0123456789, 0.1)))
    power = Template("power_2x3", "power_lut_template", ("input_transition_time", "total_output_net_capacitance"),
                     delay.index)
    arc = Arc("A", "negative_unate", table("delay_2x3", 0.0211111111, 0.031), table("delay_2x3", 0.0187654321, 0.027),
              table("delay_2x3", 0.0143333333, 0.05), table("delay_2x3", 0.0122222222, 0.04))
    energy = Power("A", table("power_2x3", 0.00712345678, 0.0003), table("power_2x3", -0.000273631, 0.0005))
    output = OutputPin("Y", "!(A*B)", 0.3, 0.001, [arc], [energy])
    inputs = [InputPin("A", 0.00254256, 0.00254437, 0.00254074, 2.5074),
              InputPin("B", 0.0025361234, 0.0025895, 0.00248274, 1.23456789)]
    leakage = [Leakage("!A&!B", 49.0589123), Leakage("A&!B", 43.355), Leakage("A&B", 164.789)]
    cell = CellModel("case_nand2_1", 7.2576, 81.2456, leakage, inputs, [output])
    return LibraryModel("case_typ_1p20V_25C", ["characterised from case decks", "second line"], kit, [delay, power], [cell])


def rounded(value):
    return float(f"{value:.6g}")


def test_round_trip(kit, tmp_path):
    model = case_model(kit)
    text = write(model)
    assert text == write(model)
    assert text.splitlines()[0] == HEADER

    read = read_model(text, "case.lib")
    cell = model.cells[0]
    entry = read["cells"][cell.name]
    assert entry["area"] == cell.area and entry["cell_leakage_power"] == cell.cell_leakage_power
    assert entry["leakage"] == {leakage.when: rounded(leakage.value) for leakage in cell.leakage}
    assert entry["inputs"]["B"] == {"capacitance": rounded(0.0025361234), "rise_capacitance": 0.0025895,
                                    "fall_capacitance": 0.00248274, "max_transition": rounded(1.23456789),
                                    "clock": False, "nextstate_type": None}
    assert entry["inputs"]["A"]["max_transition"] == 2.5074
    assert read["senses"] == {(cell.name, "Y", "A"): "negative_unate"}

    written = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        written[(cell.name, "Y", "A", kind)] = getattr(cell.outputs[0].arcs[0], kind)
    for kind in ("rise_power", "fall_power"):
        written[(cell.name, "Y", "A", kind)] = getattr(cell.outputs[0].power[0], kind)
    assert set(read["tables"]) == set(written)
    for key, table_written in written.items():
        table_read = read["tables"][key]
        assert table_read.template == table_written.template
        assert table_read.index_2 == tuple(rounded(value) for value in table_written.index_2)
        assert table_read.values == tuple(tuple(rounded(value) for value in row) for row in table_written.values)
    assert read["tables"][(cell.name, "Y", "A", "cell_rise")] != read["tables"][(cell.name, "Y", "A", "cell_fall")]

    tables = read["tables"]
    arc = Arc("A", "negative_unate", *(tables[(cell.name, "Y", "A", kind)]
                                       for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")))
    energy = Power("A", tables[(cell.name, "Y", "A", "rise_power")], tables[(cell.name, "Y", "A", "fall_power")])
    output = dataclasses.replace(cell.outputs[0], arcs=[arc], power=[energy])
    again = dataclasses.replace(model, cells=[dataclasses.replace(cell, outputs=[output])])
    assert write(again) == text

    path = tmp_path / "case.lib"
    path.write_text(text)
    copy = read_kit(path)
    assert copy.name == model.name and copy.operating_conditions == (model.name, kit.operating_conditions[1])
    assert (copy.units, copy.thresholds, copy.nominal) == (kit.units, kit.thresholds, kit.nominal)
    assert copy.template("delay_2x3").index[1] == (0.001, 0.0123457, 0.1)


def test_written_text_parses(kit):
    library = parse(write(case_model(kit)), "case.lib")
    assert (library.kind, library.args) == ("library", ["case_typ_1p20V_25C"])
    assert [group.kind for group in library.groups] == ["operating_conditions", "lu_table_template",
                                                        "power_lut_template", "cell"]
    assert library.get("time_unit") == "1ns" and library.get("capacitive_load_unit") == ["1", "pf"]
    assert library.get("default_max_transition") is None
    pins = {pin.args[0]: pin for pin in library.children("cell")[0].children("pin")}
    assert pins["A"].get("max_transition") == "2.5074" and pins["Y"].get("max_transition") is None


def test_read_model_refuses_an_input_without_max_transition(kit):
    text = write(case_model(kit))
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if line.strip().startswith("max_transition :")]
    assert len(found) == 2
    del lines[found[1]]
    with pytest.raises(LibertyError, match="cell case_nand2_1 pin B: no max_transition") as error:
        read_model("\n".join(lines), "case.lib")
    assert str(error.value).startswith("case.lib:")


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell.outputs[0].arcs[0].__setattr__("related_pin", "C"), "related_pin 'C' is not an input"),
    (lambda cell: cell.outputs[0].arcs[0].__setattr__("timing_sense", "unate"), "timing_sense 'unate'"),
    (lambda cell: cell.outputs[0].power[0].__setattr__(
        "rise_power", Table("delay_2x3", (0.01, 0.1), (1, 2, 3), ((1, 2, 3), (4, 5, 6)))), "no power_lut_template delay_2x3"),
    (lambda cell: cell.leakage.append(Leakage("A&B", 1.0)), "given twice"),
    (lambda cell: cell.inputs[0].__setattr__("capacitance", float("inf")), "capacitance"),
    (lambda cell: cell.inputs[1].__setattr__("max_transition", None), "pin B: max_transition"),
    (lambda cell: cell.inputs[0].__setattr__("max_transition", float("nan")), "pin A: max_transition"),
])
def test_write_refuses(kit, change, message):
    model = case_model(kit)
    change(model.cells[0])
    with pytest.raises(LibertyError, match=message):
        write(model)


GRID = Table("grid", (0.1, 0.2, 0.4), (1.0, 2.0, 4.0), ((1.0, 2.0, 4.0), (3.0, 5.0, 9.0), (7.0, 11.0, 19.0)))


def transposed(table):
    return Table(table.template, table.index_2, table.index_1, tuple(zip(*table.values)))


def test_interpolate_grid_point_and_between():
    assert interpolate(GRID, 0.2, 4.0) == 9.0
    assert interpolate(GRID, 0.4, 1.0) == 7.0
    assert interpolate(GRID, 0.3, 1.5) == pytest.approx(0.25 * (3.0 + 5.0 + 7.0 + 11.0))
    # shares 0.25 along index_1 and 0.75 along index_2, so swapped shares give another value
    assert interpolate(GRID, 0.25, 3.5) == pytest.approx(0.75 * 0.25 * 5.0 + 0.75 * 0.75 * 9.0
                                                         + 0.25 * 0.25 * 11.0 + 0.25 * 0.75 * 19.0)
    assert interpolate(GRID, 0.25, 3.5) == pytest.approx(10.25)


def test_interpolate_extrapolates_from_the_last_two_points():
    assert interpolate(GRID, 0.6, 4.0) == pytest.approx(19.0 + (19.0 - 9.0))
    assert interpolate(GRID, 0.1, 0.5) == pytest.approx(1.0 - 0.5 * (2.0 - 1.0))


def test_interpolate_unequal_neighbours_both_orders():
    falling = Table("grid", GRID.index_1, GRID.index_2, tuple(tuple(-value for value in row) for row in GRID.values))
    assert interpolate(GRID, 0.3, 2.0) == pytest.approx(8.0)
    assert interpolate(falling, 0.3, 2.0) == pytest.approx(-8.0)
    assert interpolate(GRID, 0.2, 3.0) == pytest.approx(7.0)
    assert interpolate(falling, 0.2, 3.0) == pytest.approx(-7.0)
    for x1, x2 in ((0.25, 3.5), (0.6, 0.5)):
        assert interpolate(transposed(GRID), x2, x1) == pytest.approx(interpolate(GRID, x1, x2))
