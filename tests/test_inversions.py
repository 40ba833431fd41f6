from pathlib import Path

import pytest

from oltap import schematic
from oltap.cells import read_cells
from oltap.inversions import InversionError, check, check_file

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def cells():
    return read_cells(drawn_only=False)


def failure(cells, text, where="case"):
    with pytest.raises(InversionError) as caught:
        check(text, cells["olt_pdly4_1"], where)
    assert "\n" not in str(caught.value)
    return str(caught.value)


def test_both_delay_rows_even_at_every_code(cells):
    rows = [cell for cell in cells.values() if cell.family == "delay"]
    assert sorted(cell.name for cell in rows) == ["olt_dly2_1", "olt_pdly4_1"]
    for cell in rows:
        found = check(schematic.netlist(cell), cell, f"schematic of {cell.name}")
        units = {code: len(paths) for code, paths in found.items()}
        assert units == {code: 1 for code in range(2 ** (len(cell.inputs) - 1))}

        # two stages a unit: olt_dly2_1 through every unit, olt_pdly4_1 through code + 1 units, its buffer and output
        select = len(cell.inputs) > 1
        stages = {code: 2 * (code + 1) + 2 if select else 2 * cell.units for code in found}
        assert {code: paths[0][1] for code, paths in found.items()} == stages


def test_each_code_takes_its_own_tap(cells):
    found = check(schematic.netlist(cells["olt_pdly4_1"]), cells["olt_pdly4_1"], "schematic")
    taps = {code: [net for net in paths[0][0] if net.startswith("T")][-1] for code, paths in found.items()}
    assert taps == {0: "T1", 1: "T2", 2: "T3", 3: "T4"}


def test_extra_inverter_on_one_tap_fails(cells):
    path = CASES / "inversions_extra_inverter.cdl"
    with pytest.raises(InversionError) as caught:
        check_file(path, cells["olt_pdly4_1"])
    assert str(caught.value) == (f"{path}: olt_pdly4_1 at code 1 (S0=1, S1=0): the path A > U1 > T1 > U2 > T2 > T2B > "
                                 f"M1_0 > M2_0 > XB > X passes 7 inverting stages, an odd count, so X inverts A")


def test_pass_gate_never_on_fails(cells):
    path = CASES / "inversions_pass_gate_off.cdl"
    with pytest.raises(InversionError, match="at code 2 \\(S0=0, S1=1\\): no path from A to X conducts"):
        check_file(path, cells["olt_pdly4_1"])


def test_garbled_netlist_fails_with_one_line(cells):
    path = CASES / "inversions_garbled.cdl"
    with pytest.raises(InversionError) as caught:
        check_file(path, cells["olt_pdly4_1"])
    assert str(caught.value) == f"{path}:33: not a MOS device line (name, drain, gate, source, bulk, model): MNV2 T2 U2 VSS"


def clean(cells):
    return schematic.netlist(cells["olt_pdly4_1"])


@pytest.mark.parametrize("old, new, says", [
    ("MPX2_1 M2_0 S1N", "MPX2_1 M2_0 S1P", "at code 0 (S0=0, S1=0) the pass gate between M1_1 and M2_0 is half on (MNX2_1 off, MPX2_1 on)"),
    ("MNX2_1 M2_0 S1P", "MNX2_1 M2_0 T3", "pass device MNX2_1 is gated by T3, which no select pin sets"),
    ("MNB XB M2_0", "MNB XB T4", "net XB is pulled by NMOS to VSS on T4, PMOS to VDD on M2_0"),
    ("MNU1_3 U1N3 A U1N2", "MNU1_3 U1N3 S0 U1N2", "net U1 is pulled by PMOS to VDD on A, which is not one inverting"),
    ("MNX1_0 M1_0 S0N T1", "MNX1_0 M1_0 S0N VDD", "device MNX1_0 touches a rail outside an inverting stage"),
    (".ENDS", "", ".SUBCKT olt_pdly4_1 has no .ENDS"),
    ("sg13_lv_pmos w=1110.00n", "sg13_hv_pmos w=1110.00n", "device MPO has the model sg13_hv_pmos"),
])
def test_structure_the_check_cannot_read_fails(cells, old, new, says):
    text = clean(cells)
    assert old in text
    assert says in failure(cells, text.replace(old, new))
