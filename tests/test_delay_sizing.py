import json
import re
from pathlib import Path

import pytest

from oltap import cli, schematic, spice
from oltap.cells import Cell, read_cells
from oltap.characterise import liberty
from oltap.characterise.library import kit_liberty
from oltap.characterise.setup import read_corners, read_waveform
from oltap.characterise.stimulus import Thresholds
from oltap.sizing import SizingError, delay, dlydoc

CASES = Path(__file__).resolve().parent / "cases"
REPORT = CASES / "delay_sta_kit_sd3_typ.log"
TYP, SLOW = list(read_corners())
SD3 = delay.Circuit.single("sg13g2_dlygate4sd3_1", ("A",), "X")


def entry(name, rise, fall, area=20.0, cell=0.5, n=4, p=4, wp=0.45, slow=None):
    """A candidate whose unit has these delays at typ (and at slow, where given) and whose cell's larger
    delay is `cell` ns at both corners."""
    slow_rise, slow_fall = slow or (1.0, 1.0)
    return {"name": name, "stack_n": n, "stack_p": p, "stack_wp": wp, "area_um2": area,
            "corners": {TYP: {"unit_rise": rise, "unit_fall": fall, "cell_rise": cell, "cell_fall": cell * 0.9},
                        SLOW: {"unit_rise": slow_rise, "unit_fall": slow_fall, "cell_rise": cell, "cell_fall": cell}}}


# the admission rule

@pytest.mark.parametrize("swap", [False, True])
def test_a_unit_just_inside_the_ratio_is_admitted_and_one_just_past_it_is_not(swap):
    def pair(larger):
        return (larger, 0.1) if not swap else (0.1, larger)
    assert delay.admitted(entry("a", *pair(0.1 * delay.RATIO_LIMIT * (1 - 1e-9))))
    assert not delay.admitted(entry("a", *pair(0.1 * delay.RATIO_LIMIT * (1 + 1e-6))))


@pytest.mark.parametrize("swap", [False, True])
def test_a_unit_past_the_ratio_at_the_slow_corner_alone_is_not_admitted(swap):
    slow = (1.0, 1.0 * delay.RATIO_LIMIT * (1 + 1e-6))
    assert not delay.admitted(entry("a", 0.1, 0.1, slow=slow[::-1] if swap else slow))


# the choice

TARGET = 20.0


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_area_that_reaches_the_target_is_chosen_in_either_order(order):
    small = entry("small", 0.1, 0.1, area=20.0, cell=0.42)
    large = entry("large", 0.1, 0.1, area=25.0, cell=0.60)
    short = entry("short", 0.1, 0.1, area=15.0, cell=0.25)
    chosen, met = delay.choose([small, large, short][::order], TARGET, TYP)
    assert (chosen["name"], met) == ("small", True)


@pytest.mark.parametrize("order", [1, -1])
def test_without_a_candidate_at_the_target_the_greatest_delay_per_area_is_chosen(order):
    better = entry("better", 0.1, 0.1, area=20.0, cell=0.38)
    worse = entry("worse", 0.1, 0.1, area=15.0, cell=0.27)
    chosen, met = delay.choose([better, worse][::order], TARGET, TYP)
    assert (chosen["name"], met) == ("better", False)


def test_a_candidate_that_is_not_admitted_is_never_chosen():
    fast = entry("unequal", 0.1, 0.13, area=10.0, cell=0.5)
    slow = entry("equal", 0.1, 0.1, area=30.0, cell=0.7)
    assert delay.choose([fast, slow], TARGET, TYP)[0]["name"] == "equal"
    with pytest.raises(SizingError, match="no candidate has its unit's rise and fall within 1.2"):
        delay.choose([fast], TARGET, TYP)


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_goes_to_the_shorter_stacks(order):
    tall = entry("tall", 0.1, 0.1, area=20.0, cell=0.5, n=4, p=4)
    short = entry("short", 0.1, 0.1, area=20.0, cell=0.5, n=4, p=3)
    narrow = entry("narrow", 0.1, 0.1, area=20.0, cell=0.5, n=4, p=3, wp=0.30)
    assert delay.choose([tall, short, narrow][::order], TARGET, TYP)[0]["name"] == "narrow"
    assert delay.choose([tall, short][::order], 100.0, TYP)[0]["name"] == "short"


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_in_delay_per_area_goes_to_the_smaller_area(order):
    small = entry("small", 0.1, 0.1, area=10.0, cell=0.25)
    large = entry("large", 0.1, 0.1, area=20.0, cell=0.50)
    assert delay.choose([small, large][::order], 100.0, TYP)[0]["name"] == "small"


def output_run(wn, rise, fall, cell=0.5):
    return {"name": f"o{wn}", "output_wn": wn, "output_wp": wn * 1.5, "area_um2": 20.0,
            "corners": {TYP: {"cell_rise_transition": rise, "cell_fall_transition": fall, "cell_rise": cell,
                              "cell_fall": cell}}}


BUFFER = {"rise_transition": 0.030, "fall_transition": 0.025}


@pytest.mark.parametrize("order", [1, -1])
def test_the_narrowest_output_inverter_as_fast_as_the_buffer_is_chosen(order):
    runs = [output_run(0.5, 0.031, 0.020), output_run(0.6, 0.030, 0.025), output_run(0.74, 0.028, 0.022)]
    chosen, met = delay.choose_output(runs[::order], BUFFER, TYP, TARGET)
    assert (chosen["name"], met) == ("o0.6", True)


@pytest.mark.parametrize("order", [1, -1])
def test_without_a_fast_enough_output_the_least_slow_that_keeps_the_target_is_chosen(order):
    runs = [output_run(0.5, 0.060, 0.050, cell=0.38), output_run(0.6, 0.066, 0.050, cell=0.41),
            output_run(0.74, 0.063, 0.055, cell=0.45)]
    chosen, met = delay.choose_output(runs[::order], BUFFER, TYP, TARGET)
    assert (chosen["name"], met) == ("o0.74", False)
    chosen, met = delay.choose_output(runs[::order], BUFFER, TYP, 100.0)
    assert (chosen["name"], met) == ("o0.5", False)


def test_the_output_widths_hold_the_pmos_at_one_and_a_half_on_the_5_nm_grid():
    assert delay.output_widths((0.50, 0.74, 0.77)) == [(0.50, 0.75), (0.74, 1.11), (0.77, 1.155)]


# the OpenSTA report

def report_variant(tmp_path, old, new):
    text = REPORT.read_text()
    assert old in text
    path = tmp_path / "sta.log"
    path.write_text(text.replace(old, new, 1))
    return path


def parse(path, circuit=SD3):
    return delay.sta_parse(Path(path).read_text(), path, circuit)


def test_the_canned_report_gives_both_edges():
    found = parse(REPORT)
    assert (found["rise"], found["fall"]) == (0.3753, 0.3902)
    assert (found["rise_transition"], found["fall_transition"]) == (0.0427, 0.0435)
    assert found["rise_path"] == ["dut/X ^"]


def test_a_swapped_output_edge_fails(tmp_path):
    path = report_variant(tmp_path, "0.3753 ^ X (out)", "0.3753 v X (out)")
    with pytest.raises(SizingError, match=r":\d+: section rise has X falling, not rise"):
        parse(path)


def test_a_garbled_path_line_fails_naming_the_line(tmp_path):
    path = report_variant(tmp_path, "0.0427    0.3753    0.3753 ^ dut/X", "0.0427    0.37x3    0.3753 ^ dut/X")
    with pytest.raises(SizingError, match=rf"{re.escape(str(path))}:\d+: section rise: garbled line"):
        parse(path)


def test_a_missing_section_fails(tmp_path):
    path = report_variant(tmp_path, "oltap-figure fall\n", "")
    with pytest.raises(SizingError, match="the sections are rise, not rise, fall"):
        parse(path)


def test_a_report_of_another_cell_fails():
    with pytest.raises(SizingError, match="dut/X is not a pin of an instance of the netlist"):
        parse(REPORT, delay.Circuit.single("sg13g2_dlygate4sd1_1", ("A",), "X"))


def test_the_kit_figure_by_opensta_is_the_bilinear_lookup_of_its_table(tmp_path):
    path = kit_liberty(TYP)
    found = delay.sta_run(path, SD3, {}, tmp_path)
    library = liberty.parse(path.read_text(), path)
    group = delay.kit_cell(library, path, "sg13g2_dlygate4sd3_1")
    timing = group.children("pin")[0].children("timing")[0]
    for kind, key in (("cell_rise", "rise"), ("cell_fall", "fall"), ("rise_transition", "rise_transition")):
        table = liberty.read_table(timing.children(kind)[0], path)
        assert found[key] == pytest.approx(liberty.interpolate(table, 0.05, 0.005), abs=0.0002)
    # the kit's figures that the sizing target is read from
    assert (found["rise"], found["fall"]) == pytest.approx((0.375, 0.390), abs=0.001)


# the kit's Liberty

class FakeKit:
    def __init__(self, root):
        self.root = root


def test_a_kit_liberty_without_a_delay_gate_fails_naming_it(tmp_path):
    for corner in (TYP, SLOW):
        path = kit_liberty(corner, FakeKit(tmp_path))
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text((CASES / "delay_kit_no_sd2.lib").read_text())
    corners = list(read_corners().values())
    with pytest.raises(SizingError, match=r"sg13g2_stdcell_typ_1p20V_25C\.lib: 0 cells sg13g2_dlygate4sd2_1, not one"):
        delay.kit_figures(corners, tmp_path / "runs", FakeKit(tmp_path))
    assert not (tmp_path / "runs").exists()


def test_a_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(SizingError, match="kit Liberty missing"):
        delay.kit_figures(list(read_corners().values()), tmp_path / "runs", FakeKit(tmp_path))


# the record

def run_dlydoc(tmp_path):
    return cli.main(["dlydoc", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "delay.md")])


def test_a_missing_record_fails_in_one_line(tmp_path, capsys):
    assert run_dlydoc(tmp_path) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "delay sizing record missing" in error
    assert not (tmp_path / "delay.md").exists()


@pytest.mark.parametrize("text, wanted", [("{\"cell\": \"olt_dly2_1\",", "cannot be read"),
                                          ("[1, 2]", "is not a table of fields"),
                                          ("{\"cell\": \"olt_dly2_1\"}", "field corners is missing")])
def test_a_garbled_record_fails_in_one_line(tmp_path, capsys, text, wanted):
    path = tmp_path / "build" / delay.RECORD
    path.parent.mkdir(parents=True)
    path.write_text(text)
    assert run_dlydoc(tmp_path) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and wanted in error and str(path) in error
    assert not (tmp_path / "delay.md").exists()


def test_a_record_whose_choice_is_not_a_candidate_fails(tmp_path):
    path = tmp_path / "delay.json"
    path.write_text(json.dumps({"cell": "olt_dly2_1", "corners": [TYP], "candidates": [{"name": "n1p1w030"}],
                                "chosen": "n9p9w030", "outputs": []}))
    with pytest.raises(SizingError, match="field chosen names 'n9p9w030', which is not a candidate"):
        dlydoc.read_record(path)


def test_a_record_that_lacks_a_field_fails_before_the_page_is_written(tmp_path):
    record = {"cell": "olt_dly2_1", "corners": [TYP], "candidates": [{"name": "a"}], "chosen": "a", "outputs": []}
    with pytest.raises(SizingError, match="the delay sizing record or comparison lacks a field"):
        dlydoc.write(record, tmp_path / "delay.md", "dlysize")
    assert not (tmp_path / "delay.md").exists()


def test_a_table_without_the_delay_row_fails(tmp_path, capsys):
    table = tmp_path / "cells.toml"
    table.write_text('[olt_tap]\nfamily = "tap"\nsites = 2\n')
    out = tmp_path / "delay.md"
    assert cli.main(["dlysize", "--table", str(table), "--build", str(tmp_path / "build"), "--out", str(out)]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "has no row [olt_dly2_1]" in error
    assert not out.exists() and not (tmp_path / "build" / delay.RECORD).exists()


# a second measure of the unit's and the cell's figures

CHECK = delay.Candidate(4, 4, 0.30, 0.30)
CHECK_TOLERANCE = 0.03


def plain_deck(chain, cell, vdd):
    """Three units as one subcircuit and the cell beside them, driven by a straight 50 ps ramp, measured by .meas."""
    ramp = 0.05 / 0.6
    lines = ["* the delay unit by .meas", ".lib cornerMOSlv.lib mos_tt", *chain, *cell, ".temp 25",
             f"vvdd VDD 0 {vdd}", "vvss VSS 0 0",
             f"va A 0 pwl(0 0 0.1n 0 {0.1 + ramp:.6f}n {vdd} 6.1n {vdd} {6.1 + ramp:.6f}n 0)",
             "xchain A Z VDD VSS chain", "xcell A X VDD VSS olt_dly2_1", "cx X 0 5f", ".tran 1p 12n 0 5p"]
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for sense in ("rise", "fall"):
        lines += [f".meas tran unit_{sense} trig v(xchain.T1) val={half} {sense}=1 targ v(xchain.T2) val={half} {sense}=1",
                  f".meas tran cell_{sense} trig v(A) val={half} {sense}=1 targ v(X) val={half} {sense}=1"]
    lines += [f".meas tran cell_rise_transition trig v(X) val={low} rise=1 targ v(X) val={high} rise=1",
              f".meas tran cell_fall_transition trig v(X) val={high} fall=1 targ v(X) val={low} fall=1", ".end", ""]
    return "\n".join(lines)


def subcircuit_lines(cell, name):
    body = schematic.simulation_body(schematic.netlist(cell), cell.name)
    return [f".subckt {name} {' '.join(cell.ports)}", *body, ".ends"]


def test_the_measured_figures_agree_with_a_plain_ngspice_run(tmp_path):
    base = read_cells(drawn_only=False)[delay.CELL]
    corner = read_corners()[TYP]
    thresholds = Thresholds.from_kit(liberty.read_kit(kit_liberty(TYP)))
    stimuli = {TYP: delay.Stimulus.build(read_waveform(), thresholds)}
    job = delay.Job("check", CHECK, (base.row["output_wn"], base.row["output_wp"]), corner, tmp_path / "study" / TYP)
    ours, = delay.run_jobs(base, [job], stimuli)

    three = Cell("chain", "delay", {**base.row, **CHECK.columns, "units": 3, "output_wn": base.row["unit_wn"],
                                    "output_wp": base.row["unit_wp"]}, base.table)
    text = spice.run(plain_deck(subcircuit_lines(three, "chain"), subcircuit_lines(delay.variant(base, CHECK.columns),
                                                                                   base.name), corner.vdd),
                     tmp_path / "plain")
    names = ("unit_rise", "unit_fall", "cell_rise", "cell_fall", "cell_rise_transition", "cell_fall_transition")
    plain = {name: float(re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE).group(1)) * 1e9 for name in names}

    # equal stacks make the unit fall far slower than it rises, so swapped edges cannot pass
    assert plain["unit_fall"] > (1 + 4 * CHECK_TOLERANCE) * plain["unit_rise"]
    for name in names:
        assert ours[name] == pytest.approx(plain[name], rel=CHECK_TOLERANCE)
    swapped = {"unit_rise": ours["unit_fall"], "unit_fall": ours["unit_rise"]}
    assert all(abs(swapped[name] / plain[name] - 1) > CHECK_TOLERANCE for name in swapped)


# the Liberty of the delay cells

CELLS = CASES / "delay_cells.lib"
LEF = CASES / "delay_lef"


def test_the_liberty_figures_of_the_case_are_its_round_figures():
    dly = dlydoc.Reader(CELLS, "olt_dly2_1")
    assert dly.area() == 20 and dly.capacitance("A") == pytest.approx(1.5)
    assert dly.energy("A", {}) == pytest.approx(11.0) and dly.leakage()["leakage_mean"] == pytest.approx(120)
    pulse = dlydoc.Reader(CELLS, "olt_pdly4_1")
    assert pulse.codes(("S0", "S1")) == {0: "!S0&!S1", 1: "S0&!S1", 2: "!S0&S1", 3: "S0&S1"}
    for code in range(4):
        state = dlydoc.code_state(("S0", "S1"), code)
        assert pulse.energy("A", state) == pytest.approx(21 + 2 * code)
        assert pulse.leakage(state)["leakage_mean"] == pytest.approx(210 + 10 * code)
        assert pulse.leakage(state)["leakage_states"] == 2
        group = pulse.timing(state)
        assert pulse.lookup(group, "cell_rise") == pytest.approx((0.30, 0.50, 0.72, 0.90)[code])


def cells_variant(tmp_path, old, new):
    text = CELLS.read_text()
    assert old in text
    path = tmp_path / "cells.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, wanted", [
    ('when : "S0&!S1";\n        sdf_cond', 'when : "S0";\n        sdf_cond', r"when 'S0' holds at 2 select codes, not one"),
    ('when : "S0&!S1";\n        sdf_cond', 'when : "S0&S1";\n        sdf_cond', r"states select code 3, which 'S0&S1'"),
    ('when : "S0&!S1";\n        sdf_cond', 'when : "A&S0&!S1";\n        sdf_cond', r"names A, which is not a select pin"),
    ('when : "S0&!S1";\n        sdf_cond', 'when : "S0&&S1";\n        sdf_cond', r"when 'S0&&S1', position 4"),
])
def test_a_select_code_that_is_missing_twice_or_garbled_fails_naming_the_line(tmp_path, old, new, wanted):
    path = cells_variant(tmp_path, old, new)
    with pytest.raises(SizingError, match=rf"cells\.lib:\d+: cell olt_pdly4_1 pin X timing: .*{wanted}"):
        dlydoc.Reader(path, "olt_pdly4_1").codes(("S0", "S1"))


def test_a_liberty_without_a_code_fails_naming_the_code(tmp_path):
    text = CELLS.read_text()
    start = text.index('      timing () {\n        related_pin : "A";\n        timing_sense : positive_unate;\n'
                       '        timing_type : combinational;\n        when : "!S0&S1";')
    end = text.index("\n      }\n", text.index("fall_transition", start)) + len("\n      }\n")
    path = tmp_path / "cells.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(SizingError, match=r"no timing from A to X for select code 2 \(S0=0 S1=1\)"):
        dlydoc.Reader(path, "olt_pdly4_1").codes(("S0", "S1"))


@pytest.mark.parametrize("shift", [-0.0003, 0.0003])
def test_opensta_figures_of_another_code_fail(shift):
    reader = dlydoc.Reader(CELLS, "olt_pdly4_1")
    state = dlydoc.code_state(("S0", "S1"), 1)
    dlydoc.check_code({"rise": 0.50 + shift / 2, "fall": 0.55}, reader, state, 1)
    with pytest.raises(SizingError, match=r"select code 1 gives a rise delay of (499\.7|500\.3) ps, where the cell_rise "
                                          r"table when 'S0&!S1' gives 500\.0 ps"):
        dlydoc.check_code({"rise": 0.50 + shift, "fall": 0.55}, reader, state, 1)


def by_code(rises, falls=None):
    return [{"rise": r, "fall": f} for r, f in zip(rises, falls or rises)]


@pytest.mark.parametrize("rises", [(0.3, 0.48, 0.70, 0.90), (0.3, 0.50, 0.72, 0.90)])
def test_the_spread_of_the_steps_is_their_largest_distance_from_the_mean(rises):
    found = dlydoc.step_figures(by_code(rises))
    assert found["rise"]["mean"] == pytest.approx(0.2)
    assert found["spread"] == pytest.approx(0.1)


def test_a_delay_that_falls_from_the_first_code_to_the_last_fails():
    with pytest.raises(SizingError, match="the delay of rise falls from the first select code to the last"):
        dlydoc.step_figures(by_code((0.9, 0.7, 0.5, 0.3)))


def comparison_case(pulse_area, kit_area=100.0, spread=0.1, ours=25.0, best=24.0):
    figures = {"rise": 0.3, "fall": 0.3, "rise_transition": 0.03, "fall_transition": 0.03}
    rows = [{"label": "olt_dly2_1", "figures": {TYP: {**figures, "ps_per_um2": ours}}},
            {"label": "sg13g2_dlygate4sd3_1", "figures": {TYP: {"ps_per_um2": best}}},
            {"label": "olt_pdly4_1 code 0", "figures": {TYP: {"area": pulse_area}}},
            {"label": "equivalent code 0", "figures": {TYP: {"area": kit_area}}}]
    return {"typical": TYP, "rows": rows, "buffer": {TYP: figures}, "buffer_cell": "sg13g2_buf_1",
            "steps": {TYP: {"spread": spread}}, "step_spread": 0.25, "area_share": 0.4}


def met(comparison):
    return {name: ok for name, ok, _ in dlydoc.targets({"kit": {"best": "sg13g2_dlygate4sd3_1"}}, comparison)}


def test_the_targets_just_inside_and_just_past_their_limits():
    assert met(comparison_case(40.0)) == {"delay per area": True, "output transition": True, "step spread": True,
                                          "area": True}
    assert not met(comparison_case(40.001))["area"]
    assert not met(comparison_case(40.0, spread=0.2501))["step spread"]
    assert not met(comparison_case(40.0, ours=23.999))["delay per area"]


def test_a_liberty_of_one_corner_only_fails(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"oltap_{TYP}.lib").write_text(CELLS.read_text())
    with pytest.raises(SizingError, match=rf"oltap_{SLOW}\.lib lacks olt_dly2_1 or olt_pdly4_1, where .*oltap_{TYP}"):
        dlydoc.liberty_present(tmp_path, [TYP, SLOW])
    assert not dlydoc.liberty_present(tmp_path / "none", [TYP, SLOW])


# the ngspice check of a kit figure

def test_the_kit_netlist_agrees_with_its_liberty(tmp_path):
    check = dlydoc.kit_check(dlydoc.the_kit(), read_corners()[TYP], read_waveform(), "sg13g2_dlygate4sd3_1", tmp_path)
    rows = {(row["load"], row["edge"]): row for row in check["rows"]}
    assert len(rows) == 4 and all(abs(row["ratio"] - 1) <= dlydoc.CHECK_TOLERANCE for row in rows.values())
    assert rows[(0.005, "rise")]["sta"] == pytest.approx(0.3753, abs=0.0005)
    # the heavy load parts the edges by more than the tolerance, so swapped edges cannot pass
    assert all(abs(value - 1) > dlydoc.CHECK_TOLERANCE for value in check["swapped"].values())


STA = {(0.005, "rise"): 0.375, (0.005, "fall"): 0.390}


@pytest.mark.parametrize("sign", [1, -1])
def test_the_agreement_passes_just_inside_and_fails_just_past_its_tolerance(sign):
    inside = {key: value * (1 + sign * (dlydoc.CHECK_TOLERANCE - 1e-4)) for key, value in STA.items()}
    assert len(dlydoc.agreement(STA, inside)) == 2
    past = {**inside, (0.005, "fall"): STA[(0.005, "fall")] * (1 + sign * (dlydoc.CHECK_TOLERANCE + 1e-4))}
    with pytest.raises(SizingError, match="fall delay at 5 fF"):
        dlydoc.agreement(STA, past)


def test_a_factor_of_2_fails_the_agreement():
    with pytest.raises(SizingError, match="a ratio of 2.000"):
        dlydoc.agreement(STA, {key: 2 * value for key, value in STA.items()})


# the page

def figures(rise, fall):
    return {"unit_rise": rise, "unit_fall": fall, "cell_rise": 2.1 * rise, "cell_fall": 2.1 * fall,
            "cell_rise_transition": 0.06, "cell_fall_transition": 0.07, "unit_ratio": max(rise, fall) / min(rise, fall)}


def sizing_record():
    gate = {"area": 16.33, "corners": {c: {"rise": 0.375, "fall": 0.390, "rise_transition": 0.043,
                                           "fall_transition": 0.044} for c in (TYP, SLOW)}}
    kit = {"gates": {name: {**gate, "ps_per_um2": 23.9} for name in delay.KIT_GATES},
           "buffer": {"area": 7.26, "corners": {c: {"rise": 0.075, "fall": 0.076, "rise_transition": 0.032,
                                                    "fall_transition": 0.027} for c in (TYP, SLOW)}},
           "buffer_cell": "sg13g2_buf_1", "best": "sg13g2_dlygate4sd3_1", "target": 23.9}
    thresholds = {"lower_rise": 0.2, "upper_rise": 0.8, "input_rise": 0.5, "output_rise": 0.5}
    candidate = {"name": "n4p4w045", "stack_n": 4, "stack_wn": 0.30, "stack_p": 4, "stack_wp": 0.45,
                 "output_wn": 0.74, "output_wp": 1.12, "width_um": 5.28, "area_um2": 19.96, "admitted": True,
                 "corners": {TYP: figures(0.193, 0.218), SLOW: figures(0.313, 0.342)}}
    output = {**candidate, "name": "n4p4w045_o074", "output_wp": 1.11}
    return {"cell": "olt_dly2_1", "corners": [TYP, SLOW], "typical": TYP, "thresholds": {TYP: thresholds, SLOW: thresholds},
            "slew_ns": 0.05, "load_pf": 0.005, "lead_ns": 0.1, "window_ns": 6.0, "max_step_ns": 0.005,
            "settled_share": 0.05, "chain": 3, "narrowest": 0.30, "stack_heights": list(range(1, 11)), "stack_wn": 0.30,
            "stack_wps": [0.30, 0.45, 0.60], "unit_wn": 0.30, "unit_wp": 0.50, "table_output": [0.74, 1.12],
            "ratio_limit": 1.2, "row_height_um": 3.78, "kit": kit, "candidates": [candidate], "chosen": "n4p4w045",
            "target_met": True, "outputs": [output], "output_chosen": "n4p4w045_o074", "output_met": False,
            "processes": 4, "workers": 4, "cores": 8, "seconds": 1.0}


def build_folder(tmp_path, liberty=CELLS):
    build = tmp_path / "build"
    (build / "sizing").mkdir(parents=True)
    (build / delay.RECORD).write_text(json.dumps(sizing_record()))
    (build / "lib").mkdir()
    for corner in (TYP, SLOW):
        (build / "lib" / f"oltap_{corner}.lib").write_text(liberty.read_text())
    return build


def test_dlysize_writes_the_page_of_the_study_without_the_comparison(tmp_path):
    out = tmp_path / "delay.md"
    dlydoc.write(sizing_record(), out, "dlysize")
    text = out.read_text()
    assert text.splitlines()[0].startswith("<!-- generated by oltap dlysize (oltap/sizing/delay.py")
    assert "## Liberty figures" not in text and "`oltap dlydoc` adds the Liberty figures" in text
    assert "| n4p4w045 | 4 | 4 | 0.45 | 19.96 | 193.0/218.0 | 1.130 |" in text
    assert "The target is not met. No width of the list is as fast as sg13g2_buf_1" in text
    assert "```toml\nstack_n = 4\nstack_wn = 0.30\nstack_p = 4\nstack_wp = 0.45\n" in text


def test_dlydoc_writes_every_row_the_targets_and_the_check(tmp_path, capsys):
    build = build_folder(tmp_path)
    out = tmp_path / "delay.md"
    assert cli.main(["dlydoc", "--build", str(build), "--out", str(out), "--lef", str(LEF)]) == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith("<!-- generated by oltap dlydoc (oltap/sizing/dlydoc.py)")
    assert "| olt_dly2_1 | 430.0 | 510.0 | 20.00 | 25.5 | 1.50 | 11.0 | 120.0 |" in text
    assert "| olt_pdly4_1 code 2 | 720.0 | 790.0 | 45.00 | 17.6 | 1.50 | 25.0 | 230.0 |" in text
    assert "| sg13g2_dlygate4sd3_1 | 375.3 | 390.2 | 16.33 | 23.9 |" in text
    assert "| equivalent code 2 | 725.9 | 816.1 | 96.16 |" in text
    assert "is four sg13g2_dlygate4sd2_1 in series" in text
    assert "| typ_1p20V_25C | rise | 200.0 | 220.0 | 180.0 | 200.0 | 10.0 |" in text
    assert "| olt_pdly4_1 | not estimated | 45.36 | 45.00 |" in text
    assert "0.4 x 96.16 = 38.47 um2), 0.47 of it. The target is not met." in text
    assert "must be held steady while A moves, because a change of select while A moves can glitch X" in text
    assert "| 1 | 0 | 2 | 3 | !S0&S1 |" in text
    assert "so a swapped edge fails the check" in text
    printed = capsys.readouterr().out
    assert f"{out}: written" in printed and "target area not met" in printed


def test_dlydoc_without_the_pulse_cell_fails_naming_file_and_cell(tmp_path, capsys):
    build = build_folder(tmp_path, CASES / "ffdoc_flipflop.lib")
    out = tmp_path / "delay.md"
    assert cli.main(["dlydoc", "--build", str(build), "--out", str(out), "--lef", str(LEF)]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert f"Liberty {build / 'lib' / f'oltap_{TYP}.lib'} has no cell olt_dly2_1" in error
    assert not out.exists() and not (build / "sizing" / "dlydoc").exists()


def test_dlydoc_without_the_lef_fails_before_any_run(tmp_path, capsys):
    build = build_folder(tmp_path)
    out = tmp_path / "delay.md"
    assert cli.main(["dlydoc", "--build", str(build), "--out", str(out), "--lef", str(tmp_path / "nolef")]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "LEF of the drawn cell missing" in error and "olt_dly2_1.lef" in error
    assert not out.exists() and not (build / "sizing" / "dlydoc").exists()
