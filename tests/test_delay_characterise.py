import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from oltap import schematic, spice, verilog
from oltap.cells import Cell, read_cells
from oltap.characterise import CharacteriseError, command, library, liberty, model, runs, setup
from oltap.characterise.runs import Point
from oltap.characterise.stimulus import Thresholds

TYPICAL = "typ_1p20V_25C"
DELAY = "olt_dly2_1"
SELECTED = "olt_pdly4_1"
WHENS = ["!S0&!S1", "S0&!S1", "!S0&S1", "S0&S1"]
CONDITIONS = ["S0 == 1'b0 && S1 == 1'b0", "S0 == 1'b1 && S1 == 1'b0", "S0 == 1'b0 && S1 == 1'b1",
              "S0 == 1'b1 && S1 == 1'b1"]
PARAMETERS = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
CORNER_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
EPSILON_OX = 3.9 * 8.8541878128e-12
PROBE_RUN = Path(__file__).parent / "cases" / "characterise_probe_run.out"
UNDRAWN = Path(__file__).parent / "cases" / "characterise_delay_undrawn.toml"
GATE = "olt_tg3of5_1"
GATE_STATE = {"B": 0, "C": 0, "D": 1, "E": 1}
GATE_POINT = Point(0.0186, 0.001)


@pytest.fixture(scope="module")
def cells():
    return read_cells(drawn_only=False)


@pytest.fixture(scope="module")
def kit():
    return liberty.read_kit(library.kit_liberty(TYPICAL))


# arcs of the select codes

def test_codes_with_when_and_sdf_cond_in_order(cells):
    found = runs.arcs(cells[SELECTED])
    assert [arc.code for arc in found] == [0, 1, 2, 3]
    assert [arc.when for arc in found] == WHENS
    assert [arc.sdf_cond for arc in found] == CONDITIONS
    for arc in found:
        assert (arc.pin, arc.output, arc.positive) == ("A", "X", True)
        state, = arc.states
        assert state == {"S0": arc.code & 1, "S1": arc.code >> 1}


def test_delay_without_select_pins_has_one_arc_without_when(cells):
    arc, = runs.arcs(cells[DELAY])
    assert (arc.pin, arc.states, arc.code, arc.when, arc.sdf_cond, arc.name) == ("A", ({},), None, None, None, "A")


def test_codes_follow_the_select_pins_not_the_name(cells):
    cell = cells[SELECTED]
    wider = dataclasses.replace(cell, name="olt_case_pdly8_1", row={**cell.row, "inputs": ["A", "S0", "S1", "S2"], "units": 8})
    found = runs.arcs(wider)
    assert [arc.code for arc in found] == list(range(8))
    assert found[5].states == ({"S0": 1, "S1": 0, "S2": 1},)
    assert found[5].when == "S0&!S1&S2" and found[6].sdf_cond == "S0 == 1'b0 && S1 == 1'b1 && S2 == 1'b1"


def test_a_code_at_which_the_output_ignores_the_data_pin_is_refused(cells):
    cell = cells[SELECTED]
    broken = dataclasses.replace(cell, name="olt_case_pdly4_1", row={**cell.row, "function": "A&S1"})
    with pytest.raises(CharacteriseError, match="olt_case_pdly4_1: the output does not depend on input A at select code 0"):
        runs.arcs(broken)


def test_function_check_covers_the_select_pins(cells):
    cell = cells[SELECTED]
    corner = setup.read_corners()[TYPICAL]
    states = runs.input_states(cell)
    assert len(states) == 8 and {tuple(sorted(state)) for state in states} == {("A", "S0", "S1")}
    levels = [corner.vdd * state["A"] for state in states]
    runs.check_function(cell, states, levels, corner)
    wrong = states.index({"A": 1, "S0": 0, "S1": 1})
    levels[wrong] = 0.0
    with pytest.raises(CharacteriseError, match=r"with A=1 S0=0 S1=1 at typ_1p20V_25C, X is at 0 V"):
        runs.check_function(cell, states, levels, corner)


# the Liberty of the select codes

SLEWS = (0.0186, 0.05)
LOADS = (0.001, 0.005)


def code_tables(code):
    """Tables of one code whose entries tell the code and the position apart."""
    def rows(base):
        return [[base + code * 0.4 + 0.01 * row + 0.001 * column for column in range(len(LOADS))] for row in range(len(SLEWS))]
    return {"cell_rise": rows(0.6), "cell_fall": rows(0.65), "rise_transition": rows(0.02), "fall_transition": rows(0.015),
            "rise_power": rows(0.003), "fall_power": rows(0.004)}


def delay_outcome(cell, corner):
    """A characterisation record of a delay cell at one corner, as characterise_cell writes it, with a 2 by 2 grid."""
    arcs = {}
    for arc in runs.arcs(cell):
        condition = {} if arc.code is None else {"pin": arc.pin, "code": arc.code, "when": arc.when, "sdf_cond": arc.sdf_cond}
        arcs[arc.name] = {**condition, "positive": True, "rise_capacitance": 0.0064 + 0.0001 * (arc.code or 0),
                          "fall_capacitance": 0.0063, "tables": code_tables(arc.code or 0)}
    pins = {pin: {"rise_capacitance": 0.00123 + 0.0001 * bit, "fall_capacitance": 0.00122}
            for bit, pin in enumerate(runs.select_pins(cell))}
    leakage = [{"state": runs.state_name(state), "power": 1e-10 * (number + 1)}
               for number, state in enumerate(runs.input_states(cell))]
    entry = {"grid": {"slews": list(SLEWS), "loads": list(LOADS)}, "arcs": arcs, "leakage": leakage}
    if pins:
        entry["pins"] = pins
    return {"cell": cell.name, "area": 92.5344, "corners": {corner: entry}}


def written(cells, kit, names=(SELECTED,)):
    chosen = [cells[name] for name in names]
    outcomes = {cell.name: delay_outcome(cell, TYPICAL) for cell in chosen}
    return liberty.write(model.library_model(chosen, outcomes, TYPICAL, kit, "case"))


def timing_groups(text):
    library_group = liberty.parse(text, "case.lib")
    cell, = library_group.children("cell")
    output, = [pin for pin in cell.children("pin") if pin.get("direction") == "output"]
    return cell, output


def test_liberty_gives_each_code_its_when_and_sdf_cond_in_order(cells, kit):
    text = written(cells, kit)
    cell, output = timing_groups(text)
    timings = output.children("timing")
    assert [(group.get("related_pin"), group.get("when"), group.get("sdf_cond")) for group in timings] == \
        [("A", when, condition) for when, condition in zip(WHENS, CONDITIONS)]
    assert [group.get("when") for group in output.children("internal_power")] == WHENS
    attributes = [key for key, _ in timings[0].attributes]
    assert attributes == ["related_pin", "sdf_cond", "timing_sense", "timing_type", "when"]

    parsed = liberty.read_model(text, "case.lib")
    assert {key[3]: value["code"] for key, value in parsed["conditions"].items()} == dict(zip(WHENS, range(4)))
    assert not parsed["senses"] and not parsed["tables"]
    table = parsed["when_tables"][(SELECTED, "X", "A", "S0&S1", "cell_rise")]
    assert table.values[1][1] == pytest.approx(0.6 + 3 * 0.4 + 0.011)
    assert parsed["when_tables"][(SELECTED, "X", "A", "!S0&S1", "fall_power")].values[0][0] == pytest.approx(0.004 + 0.8)


def test_select_pins_carry_capacitance_and_no_arc(cells, kit):
    text = written(cells, kit)
    cell, _ = timing_groups(text)
    pins = {pin.args[0]: pin for pin in cell.children("pin")}
    assert [name for name in pins] == ["X", "A", "S0", "S1"]
    for name, rise in (("S0", 0.00123), ("S1", 0.00133)):
        assert not pins[name].children("timing") and not pins[name].children("internal_power")
        assert float(pins[name].get("rise_capacitance")) == pytest.approx(rise)
        assert float(pins[name].get("capacitance")) == pytest.approx(rise)
        assert float(pins[name].get("max_transition")) == kit.max_transition()
    assert float(pins["A"].get("rise_capacitance")) == pytest.approx(0.0067)
    whens = [group.get("when") for group in cell.children("leakage_power")]
    assert whens == ["!A&!S0&!S1", "!A&!S0&S1", "!A&S0&!S1", "!A&S0&S1", "A&!S0&!S1", "A&!S0&S1", "A&S0&!S1", "A&S0&S1"]


def test_header_says_how_the_codes_were_taken(cells, kit):
    text = written(cells, kit, (DELAY, SELECTED))
    comment = text.split("*/")[1]
    assert "Combinational arcs other than the select codes' have no when" in comment
    assert "one timing group for each select code (S0 + 2 S1)" in comment
    assert "with S0 and S1 held at that code" in comment
    plain = written(cells, kit, (DELAY,))
    assert "Combinational arcs have no when: each entry is the slowest sensitising side state" in plain
    assert "select code" not in plain


def drop_group(text, when):
    """The text without the timing group of one when."""
    lines = text.splitlines()
    for begin, line in enumerate(lines):
        if line.strip() != "timing () {":
            continue
        depth = 0
        for end in range(begin, len(lines)):
            depth += lines[end].count("{") - lines[end].count("}")
            if depth == 0:
                break
        if f'when : "{when}";' in (inner.strip() for inner in lines[begin:end]):
            return "\n".join(lines[:begin] + lines[end + 1:]) + "\n"
    raise AssertionError(f"no timing group when {when}")


@pytest.mark.parametrize("when, code", [("S0&S1", 3), ("!S0&!S1", 0)])
def test_a_code_missing_from_the_liberty_is_named(cells, kit, when, code):
    text = drop_group(written(cells, kit), when)
    assert text.count("sdf_cond :") == 3
    with pytest.raises(liberty.LibertyError) as error:
        liberty.read_model(text, "case.lib")
    message = str(error.value)
    assert "\n" not in message and message.startswith("case.lib:")
    assert f"cell {SELECTED}" in message and f"select code {code} of S0, S1 is missing" in message


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("S0 == 1'b1 && S1 == 1'b0", "S0 == 1'b0 && S1 == 1'b1", 1), "does not state when"),
    (lambda text: text.replace('when : "S0&!S1";', 'when : "S0&!S2";', 1), "not a conjunction of input pins"),
    (lambda text: text.replace('when : "S0&!S1";', 'when : "!S0&!S1";', 1), "does not state when"),
    (lambda text: text.replace('when : "S0&!S1";', 'when : "S0";', 1), "does not state when"),
    (lambda text: re.sub(r'\n\s*sdf_cond : "S0 == 1\'b1 && S1 == 1\'b1";', "", text, count=1), "no sdf_cond"),
    (lambda text: text.replace('when : "S0&!S1";', 'when : "S0";', 1).replace("S0 == 1'b1 && S1 == 1'b0", "S0 == 1'b1", 1),
     "when 'S0' does not name every one of S0, S1"),
    (lambda text: re.sub(r'\n\s*sdf_cond : "S0 == 1\'b1 && S1 == 1\'b0";', "",
                         text.replace('\n        when : "S0&!S1";', "", 1), count=1), "groups both with and without when"),
])
def test_read_model_refuses_a_garbled_condition(cells, kit, change, message):
    text = written(cells, kit)
    changed = change(text)
    assert changed != text
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.read_model(changed, "case.lib")


def test_read_model_refuses_a_code_given_twice(cells, kit):
    text = written(cells, kit)
    changed = text.replace('when : "S0&S1";', 'when : "!S1&!S0";', 1)
    changed = changed.replace("S0 == 1'b1 && S1 == 1'b1", "S1 == 1'b0 && S0 == 1'b0", 1)
    with pytest.raises(liberty.LibertyError, match="when '!S1&!S0' states select code 0 again"):
        liberty.read_model(changed, "case.lib")


@pytest.mark.parametrize("change, message", [
    ("sdf_cond", "gives one of when and sdf_cond without the other"),
    ("wrong sdf_cond", "does not state when"),
    ("twice", "two timing groups for related_pin A when S0&!S1"),
    ("mixed", "has groups both with and without when"),
])
def test_write_refuses_a_condition(cells, kit, change, message):
    cell = cells[SELECTED]
    group, templates, _ = model.cell_model(cell, delay_outcome(cell, TYPICAL), TYPICAL, kit)
    arcs = group.outputs[0].arcs
    if change == "sdf_cond":
        arcs[1].sdf_cond = None
    elif change == "wrong sdf_cond":
        arcs[1].sdf_cond = CONDITIONS[2]
    elif change == "twice":
        arcs.append(dataclasses.replace(arcs[1]))
    else:
        arcs.append(dataclasses.replace(arcs[1], when=None, sdf_cond=None))
    library_model = liberty.LibraryModel("case", [], kit, templates, [group])
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.write(library_model)


def test_record_without_a_code_is_refused(cells, kit):
    cell = cells[SELECTED]
    outcome = delay_outcome(cell, TYPICAL)
    del outcome["corners"][TYPICAL]["arcs"]["A_code2"]
    with pytest.raises(CharacteriseError, match=f"{SELECTED} at {TYPICAL}: no arc for select code 2"):
        model.cell_model(cell, outcome, TYPICAL, kit)


def test_record_with_the_codes_out_of_order_is_refused(cells, kit):
    cell = cells[SELECTED]
    outcome = delay_outcome(cell, TYPICAL)
    arcs = outcome["corners"][TYPICAL]["arcs"]
    outcome["corners"][TYPICAL]["arcs"] = {name: arcs[name] for name in ("A_code1", "A_code0", "A_code2", "A_code3")}
    with pytest.raises(CharacteriseError, match=r"the select codes' arcs are in the order \[1, 0, 2, 3\]"):
        model.cell_model(cell, outcome, TYPICAL, kit)


@pytest.mark.parametrize("largest", [0, 3])
def test_data_pin_capacitance_is_the_larger_over_the_codes(cells, kit, largest):
    cell = cells[SELECTED]
    outcome = delay_outcome(cell, TYPICAL)
    for name, figures in outcome["corners"][TYPICAL]["arcs"].items():
        figures["rise_capacitance"] = 0.0070 if figures["code"] == largest else 0.0064
        figures["fall_capacitance"] = 0.0069 if figures["code"] == 3 - largest else 0.0062
    group, _, _ = model.cell_model(cell, outcome, TYPICAL, kit)
    pin = next(pin for pin in group.inputs if pin.name == "A")
    assert (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance) == (0.0070, 0.0070, 0.0069)


@pytest.mark.parametrize("order", [(0.0013, 0.0012), (0.0012, 0.0013)])
def test_pin_capacitance_is_the_larger_over_the_states(order):
    first, second = order
    assert library.pin_capacitance([(first, 0.0011), (second, 0.00115)]) == (0.0013, 0.00115)
    assert library.pin_capacitance([(0.0011, first), (0.00115, second)]) == (0.00115, 0.0013)


def test_record_without_a_select_pin_is_refused(cells, kit):
    cell = cells[SELECTED]
    outcome = delay_outcome(cell, TYPICAL)
    del outcome["corners"][TYPICAL]["pins"]["S1"]
    with pytest.raises(CharacteriseError, match="no capacitance of input S1"):
        model.cell_model(cell, outcome, TYPICAL, kit)


# the Verilog model against the Liberty

def specify(cells, kit, name, text=None):
    cell = cells[name]
    text = text or written(cells, kit, (name,))
    parsed = liberty.read_model(text, "case.lib")
    return parsed, command.specify_timing(cell, parsed, f"case.lib {name}")


def test_verilog_paths_of_each_code_are_the_liberty_figures(cells, kit, tmp_path):
    parsed, timing = specify(cells, kit, SELECTED)
    text = verilog.write(cells[SELECTED], tmp_path, timing).read_text()
    assert text.splitlines()[0] == verilog.TIMED_HEADER
    assert "  assign X = A;" in text.splitlines()
    found = re.findall(r"^    if \((.*)\) \(A => X\) = \(([^,()]+), ([^,()]+)\);$", text, re.MULTILINE)
    assert [condition for condition, *_ in found] == CONDITIONS
    for (condition, rise, fall), when in zip(found, WHENS):
        assert parsed["conditions"][(SELECTED, "X", "A", when)]["sdf_cond"] == condition
        for kind, value in (("cell_rise", rise), ("cell_fall", fall)):
            table = parsed["when_tables"][(SELECTED, "X", "A", when, kind)]
            assert float(value) == float(f"{liberty.entry(table, 0.05, 0.005, kind):.6g}")
    assert len({rise for _, rise, _ in found}) == 4


def test_verilog_of_the_delay_without_select_pins(cells, kit, tmp_path):
    _, timing = specify(cells, kit, DELAY)
    text = verilog.write(cells[DELAY], tmp_path, timing).read_text()
    assert re.search(r"^    \(A => X\) = \(0\.611, 0\.661\);$", text, re.MULTILINE)
    assert " if " not in text and "module olt_dly2_1 (A, X);" in text


def test_specify_names_a_code_that_the_liberty_lacks(cells, kit):
    parsed, _ = specify(cells, kit, SELECTED)
    del parsed["conditions"][(SELECTED, "X", "A", "!S0&S1")]
    with pytest.raises(CharacteriseError, match=r"case.lib olt_pdly4_1: no A to X arc for select code 2 \(when !S0&S1\)"):
        command.specify_timing(cells[SELECTED], parsed, f"case.lib {SELECTED}")


@pytest.mark.parametrize("condition", ["S0 == 1'b2", "S0 = 1'b0", "S0 == 1'b0 || S1 == 1'b1", "S7 == 1'b0"])
def test_verilog_refuses_a_condition_that_is_not_of_input_pins(cells, tmp_path, condition):
    paths = [verilog.PathDelay("A", 0.6, 0.65, condition)]
    with pytest.raises(ValueError, match="is not a conjunction of input pins"):
        verilog.model(cells[SELECTED], ("case", paths))


def test_icarus_takes_each_code_s_delay(cells, kit, tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH, so the timed model cannot be checked")
    _, (_, paths) = specify(cells, kit, SELECTED)
    model_path = verilog.write(cells[SELECTED], tmp_path, ("case", paths))
    bench = tmp_path / "bench.v"
    lines = ["`timescale 1ns / 1ps", "module bench;", "  reg A = 0, S0 = 0, S1 = 0;", "  wire X;", "  realtime start;",
             "  olt_pdly4_1 dut (.A(A), .S0(S0), .S1(S1), .X(X));", "  initial begin"]
    for code in range(4):
        lines += [f"    {{S1, S0}} = {code}; #5 A = 1; start = $realtime; @(posedge X); $display(\"R %0d %0.4f\", {code}, $realtime - start);",
                  f"    #5 A = 0; start = $realtime; @(negedge X); $display(\"F %0d %0.4f\", {code}, $realtime - start);"]
    lines += ["    #5 $finish;", "  end", "endmodule", ""]
    bench.write_text("\n".join(lines))
    build = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(bench), str(model_path)],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stderr
    done = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)
    seen = {(edge, int(code)): float(value) for edge, code, value in re.findall(r"^([RF]) (\d) ([0-9.]+)$", done.stdout, re.MULTILINE)}
    assert len(seen) == 8, done.stdout
    for code, path in enumerate(paths):
        assert seen[("R", code)] == pytest.approx(path.rise, abs=0.001)
        assert seen[("F", code)] == pytest.approx(path.fall, abs=0.001)


# the select pins' capacitance against a hand sum

def stand_in(cell, folder):
    """The cell's schematic as the characteriser reads an extracted netlist."""
    body = schematic.simulation_body(schematic.netlist(cell), cell.name)
    path = folder / f"{cell.name}.spice"
    path.write_text("\n".join([f"* {cell.name} from its schematic", f".subckt {cell.name} {' '.join(cell.ports)}", *body,
                               ".ends", ""]))
    return path


def oxide_thickness(kind):
    """m of the kit's lv device's toxo at the typical corner, from the model parameters and the corner's factor."""
    root = spice.kit_root()
    values = set(re.findall(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{kind}_toxo'", (root / PARAMETERS).read_text()))
    assert len(values) == 1, values
    corner = re.search(r"^\.LIB mos_tt$(.*?)^\.ENDL", (root / CORNER_LIBRARY).read_text(), re.MULTILINE | re.DOTALL)
    factor = re.search(rf"sg13g2_lv_{kind}_toxo\s*=\s*([0-9.]+)", corner.group(1))
    return float(values.pop()) * float(factor.group(1))


def test_select_capacitance_against_the_select_inverter_gate_area(cells, tmp_path):
    cell = cells[SELECTED]
    corner = setup.read_corners()[TYPICAL]
    thresholds = Thresholds.from_kit(liberty.read_kit(library.kit_liberty(TYPICAL)))
    netlist = stand_in(cell, tmp_path)
    plan = tuple((pin, {**{p: 0 for p in cell.inputs if p != pin}, "A": level}, library.COMPARISON)
                 for pin in ("S0", "S1") for level in (0, 1))
    deck = runs.pin_deck(cell, netlist, corner, plan, setup.read_waveform(), thresholds)
    text = runs.run_deck(deck, tmp_path / "run", "C", plan, "case")
    measured = runs.pin_results(text, cell, plan, corner, "case")

    # the select pin's own inverter: W * L * Cox of its NMOS and PMOS, without the overlaps; the schematic
    # gives 0.96 of it at typ, and the bounds catch a factor of 2 either way
    length = 0.13e-6
    hand = sum(cell.row[f"select_{side}"] * 1e-6 * length * EPSILON_OX / oxide_thickness(kind)
               for side, kind in (("wn", "nmos"), ("wp", "pmos"))) * 1e12
    assert hand == pytest.approx(0.00128, rel=0.01)
    for rise, fall in measured:
        for value in (rise, fall):
            assert 0.7 < value / hand < 1.4, (value, hand)


def test_pin_results_refuse_an_output_that_moves_and_a_wrong_sign(cells):
    cell = cells[SELECTED]
    corner = setup.read_corners()[TYPICAL]
    plan = (("S0", {"A": 1, "S1": 0}, library.COMPARISON),)
    good = "C 1 -1.47E-15 1.2 1.47E-15 1.2\n"
    assert runs.pin_results(good, cell, plan, corner, "case") == [pytest.approx((1.225e-3, 1.225e-3))]
    with pytest.raises(CharacteriseError, match=r"S0 moving, state A=1 S1=0, slew 0.05 ns: X is at 1.07 V, not at 1.2 V"):
        runs.pin_results("C 1 -1.47E-15 1.07 1.47E-15 1.2\n", cell, plan, corner, "case")
    assert runs.pin_results("C 1 -1.47E-15 1.19 1.47E-15 1.2\n", cell, plan, corner, "case")
    with pytest.raises(CharacteriseError, match="wrong sign"):
        runs.pin_results("C 1 1.47E-15 1.2 1.47E-15 1.2\n", cell, plan, corner, "case")
    with pytest.raises(CharacteriseError, match="0 of 1 results printed"):
        runs.pin_results("C 1 -1.47E-15 1.2 1.47E-15\n".replace("C 1", "X 1"), cell, plan, corner, "case")


# the pace of a slow cell with a fast output

def test_settling_time_covers_three_delays_of_a_slow_cell():
    point = Point(0.05, 0.005)
    base = runs.SETTLE_NS + runs.SETTLE_NS_PER_PF * point.load
    assert runs.settle_time(point, None, None) == base
    assert runs.settle_time(point, None, None, runs.Pace(0.3)) == base
    assert runs.settle_time(point, None, None, runs.Pace(0.34)) == pytest.approx(base + 0.02)
    assert runs.settle_time(point, None, None, runs.Pace(1.7)) == pytest.approx(5.1 + runs.SETTLE_NS_PER_PF * point.load)


def test_time_step_follows_the_fastest_output_edge_below_the_bound():
    bound = [runs.max_step(Point(0.05, load)) for load in (0.001, 0.3, 0.1505)]
    slower = runs.Pace(1.0, ((0.001, 0.05), (0.3, 2.0)))
    assert [runs.max_step(Point(0.05, load), slower) for load in (0.001, 0.3, 0.1505)] == bound
    faster = runs.Pace(1.0, ((0.001, 0.02), (0.3, 0.9)))
    assert runs.max_step(Point(0.05, 0.001), faster) == pytest.approx(0.02 / runs.STEPS_PER_EDGE)
    assert runs.max_step(Point(0.05, 0.3), faster) == pytest.approx(0.9 / runs.STEPS_PER_EDGE)
    assert runs.max_step(Point(0.05, 0.1505), faster) == pytest.approx(0.46 / runs.STEPS_PER_EDGE)


def probe(state, point, rise, fall, delay=1.0):
    return runs.Result(state, point, runs.Edge(delay, rise, 0.0, 0.006), runs.Edge(delay + 0.1, fall, 0.0, 0.006), 0.0, 0.0)


@pytest.mark.parametrize("first", ["S0=0 S1=0", "S0=1 S1=1"])
def test_pace_takes_the_fastest_edge_and_the_longest_delay(first):
    slews, loads = (0.0186, 0.05, 2.5), (0.001, 0.005, 0.3)
    second = "S0=1 S1=1" if first == "S0=0 S1=0" else "S0=0 S1=0"
    values = {"S0=0 S1=0": (0.030, 0.021, 1.2, 0.95, 0.6), "S0=1 S1=1": (0.025, 0.022, 1.1, 0.90, 1.7)}
    results = []
    for state in (first, second):
        low_rise, low_fall, high_rise, high_fall, delay = values[state]
        results += [probe(state, Point(slews[0], loads[0]), low_rise, low_fall),
                    probe(state, Point(slews[0], loads[-1]), high_rise, high_fall),
                    probe(state, library.COMPARISON, 0.05, 0.05, delay),
                    probe(state, Point(slews[-1], loads[0]), 0.001, 0.001, 9.0)]
    pace = library.pace_of(results, slews, loads, 0.5)
    assert pace.delay == pytest.approx(1.8)
    assert pace.fastest == ((0.001, pytest.approx(0.0105)), (0.3, pytest.approx(0.45)))


# settling of the supply current judged on charge

def canned(changes=None, tails=None):
    """The canned probe run of the three-of-five gate with printed values replaced by field name, and a tail
    line of the given charges where there are any."""
    lines = PROBE_RUN.read_text().splitlines()
    number = next(index for index, line in enumerate(lines) if line.startswith("P 1 "))
    values = lines[number].split()[2:]
    for key, value in (changes or {}).items():
        values[runs.FIELDS.index(key)] = value
    lines[number] = " ".join(["P", "1", *values])
    if tails is not None:
        lines.append(f"P{runs.TAIL_TAG} 1 {' '.join(f'{value:.6g}' for value in tails)}")
    return "\n".join(lines) + "\n"


def gate_results(text, settled=None, family=None):
    """The canned run's results for the three-of-five gate, judged as a cell of another family where given."""
    gate = read_cells()[GATE]
    cell = Cell(gate.name, family, gate.row, gate.table) if family else gate
    thresholds = Thresholds.from_kit(liberty.read_kit(library.kit_liberty(TYPICAL)))
    return runs.timing_results(text, cell, runs.arcs(gate)[0], [(GATE_STATE, GATE_POINT)], setup.read_corners()[TYPICAL],
                               setup.read_waveform(), thresholds, "case deck", "P", settled=settled)


def own_rise_charge():
    values = dict(zip(runs.FIELDS, runs.read_rows(canned(), "P", 1, len(runs.FIELDS), "case")[0]))
    waveform, thresholds = setup.read_waveform(), Thresholds.from_kit(liberty.read_kit(library.kit_liberty(TYPICAL)))
    window = (runs.duration(waveform, GATE_POINT.slew, thresholds) + runs.settle_time(GATE_POINT, waveform, thresholds)) * 1e-9
    return runs.own_charge(values, "rise", window, -values["i_before"], -values["i_high"])


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_a_moving_current_passes_on_a_small_tail_of_charge(share, fails):
    own = own_rise_charge()
    assert own > 0
    text = canned({"i_high_early": "-0.000230"}, (-share * runs.TAIL_SHARE * own, -1e-18))
    if not fails:
        assert gate_results(text, family="delay")[0].rise.delay == pytest.approx(0.0649807, rel=1e-12)
        return
    with pytest.raises(CharacteriseError, match="supply current has not settled after the rising input"):
        gate_results(text, family="delay")


def test_a_threshold_gate_keeps_the_current_test_alone():
    # the same small tail of charge that settles a delay cell leaves a threshold gate's moving current unsettled
    text = canned({"i_high_early": "-0.000230"}, (-0.5 * runs.TAIL_SHARE * own_rise_charge(), -1e-18))
    with pytest.raises(CharacteriseError, match="supply current has not settled after the rising input"):
        gate_results(text)


def test_a_moving_current_without_a_tail_line_fails():
    with pytest.raises(CharacteriseError, match="supply current has not settled after the rising input"):
        gate_results(canned({"i_high_early": "-0.000230"}))


def test_garbled_tail_line_fails():
    with pytest.raises(CharacteriseError, match="garbled result line"):
        gate_results(canned(tails=(-1e-18,)))


def test_operating_points_replace_the_readings_of_the_static_current():
    settled = {"A=0 B=0 C=0 D=1 E=1": 1e-4, "A=1 B=0 C=0 D=1 E=1": 3e-4}
    found, = gate_results(canned(), settled)
    assert (found.static_low, found.static_high) == (1e-4, 3e-4)
    plain, = gate_results(canned())
    assert plain.rise.energy - found.rise.energy == pytest.approx(1.2 * ((1e-4 - 2.20222e-4) * 2.01512e-11 + (3e-4 - 2.37415e-4)
                                                                         * (own_window() - 2.01512e-11)) * 1e12, rel=1e-6)


def own_window():
    waveform, thresholds = setup.read_waveform(), Thresholds.from_kit(liberty.read_kit(library.kit_liberty(TYPICAL)))
    return (runs.duration(waveform, GATE_POINT.slew, thresholds) + runs.settle_time(GATE_POINT, waveform, thresholds)) * 1e-9


# the command

def characterise(tmp_path, *arguments):
    return subprocess.run([sys.executable, "-m", "oltap", "characterise", *arguments, "--table", str(UNDRAWN),
                           "--build", str(tmp_path / "build")], capture_output=True, text=True, timeout=120, cwd=tmp_path)


def test_a_named_cell_that_is_not_drawn_is_taken(tmp_path):
    assert DELAY not in read_cells(UNDRAWN)
    done = characterise(tmp_path, DELAY)
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    missing = tmp_path / "build" / "extracted" / f"{DELAY}.spice"
    assert len(lines) == 1 and f"{DELAY}: extracted netlist missing: {missing}" in lines[0]


def test_a_cell_that_is_not_drawn_is_left_out_of_the_default_run(tmp_path):
    done = characterise(tmp_path)
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and f"cell table {UNDRAWN} has no drawn row of the families" in lines[0]
    assert not (tmp_path / "build").exists()
