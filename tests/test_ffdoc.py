import json
import re
import shutil
from pathlib import Path

import pytest

from oltap import cli
from oltap.cells import FLIPFLOP_STAGES
from oltap.characterise.setup import read_corners, read_waveform
from oltap.sizing import SizingError, ffdoc, opensta

CASES = Path(__file__).resolve().parent / "cases"
REPORT = CASES / "ffdoc_sta_kit_typ.log"
FLIPFLOP = CASES / "ffdoc_flipflop.lib"
KIT_CELL = "sg13g2_dfrbpq_1"
CORNERS = list(read_corners())


def report_variant(tmp_path, old, new, count=1):
    text = REPORT.read_text()
    assert old in text
    path = tmp_path / "sta.log"
    path.write_text(text.replace(old, new, count))
    return path


def parse(path):
    return opensta.parse(Path(path).read_text(), path, KIT_CELL)


# the OpenSTA report

def test_the_canned_report_gives_every_figure_of_both_edges():
    found = parse(REPORT)
    wanted = {"clock_to_q_rise": 0.1831, "clock_to_q_fall": 0.1792, "setup_rise": 0.1181, "setup_fall": 0.1158,
              "hold_rise": -0.0639, "hold_fall": -0.0377}
    assert found == pytest.approx(wanted, abs=1e-9)


def test_a_garbled_delay_fails_naming_the_file_and_line(tmp_path):
    path = report_variant(tmp_path, "0.1831    0.1831 ^ dut/Q", "0.18x1    0.1831 ^ dut/Q")
    with pytest.raises(SizingError, match=rf"{re.escape(str(path))}:13: section clock_to_q_rise: garbled line"):
        parse(path)


def test_a_garbled_check_line_fails_naming_the_file_and_line(tmp_path):
    path = report_variant(tmp_path, "-0.1181    9.8819   library setup time", "-0.1181    9.8819   library setup tme")
    with pytest.raises(SizingError, match=rf"{re.escape(str(path))}:\d+: section setup_rise: garbled or not a setup"):
        parse(path)


def test_a_missing_check_line_fails_naming_the_file(tmp_path):
    path = report_variant(tmp_path, "  -0.1158    9.8842   library setup time\n", "")
    with pytest.raises(SizingError, match=rf"{re.escape(str(path))}: section setup_fall has 0 library check lines"):
        parse(path)


def test_a_missing_section_fails(tmp_path):
    path = report_variant(tmp_path, "oltap-figure hold_fall\n", "")
    with pytest.raises(SizingError, match=rf"{re.escape(str(path))}: no section hold_fall"):
        parse(path)


def test_a_report_cut_before_its_end_fails(tmp_path):
    path = report_variant(tmp_path, "oltap-end", "")
    with pytest.raises(SizingError, match="stops before its end mark"):
        parse(path)


def test_a_swapped_output_edge_fails(tmp_path):
    path = report_variant(tmp_path, "0.1831 ^ dut/Q", "0.1831 v dut/Q")
    with pytest.raises(SizingError, match=r":13: section clock_to_q_rise has Q falling, not rise"):
        parse(path)


def test_a_falling_clock_edge_fails(tmp_path):
    path = report_variant(tmp_path, "^ dut/CLK", "v dut/CLK")
    with pytest.raises(SizingError, match="section clock_to_q_rise does not time the rising edge of CLK"):
        parse(path)


def test_an_error_line_fails_naming_the_file_and_line(tmp_path):
    path = report_variant(tmp_path, "oltap-figure hold_rise\n", "Error: no paths\noltap-figure hold_rise\n")
    with pytest.raises(SizingError, match=rf"{re.escape(str(path))}:\d+: Error: no paths"):
        parse(path)


def test_a_report_of_another_cell_fails():
    with pytest.raises(SizingError, match="times cell sg13g2_dfrbpq_1, not olt_dff_1"):
        opensta.parse(REPORT.read_text(), REPORT, "olt_dff_1")


def test_an_opensta_error_fails_naming_its_report(tmp_path):
    with pytest.raises(SizingError, match=rf"OpenSTA report {re.escape(str(tmp_path / 'run' / 'sta.log'))}: exited with 1"):
        opensta.run(tmp_path / "missing.lib", KIT_CELL, {}, ffdoc.POINT, tmp_path / "run")


def test_a_missing_opensta_fails(tmp_path):
    with pytest.raises(SizingError, match="is not on PATH"):
        opensta.run(FLIPFLOP, "olt_dff_1", {}, ffdoc.POINT, tmp_path / "run", sta=str(tmp_path / "bin" / "sta"))


# the kit's figures by OpenSTA

# OpenSTA on the kit's Liberty, D at 50 ps and 5 fF on Q: the larger edge's clock-to-Q, setup and hold (ns)
IDEAL_CLOCK = {"typ_1p20V_25C": (0.159, 0.129, -0.048), "slow_1p08V_125C": (0.250, 0.208, -0.067)}
# the same at typ with set_clock_transition 0.05, each edge (ns)
CLOCK_50PS = {"clock_to_q_rise": 0.1831, "clock_to_q_fall": 0.1792, "setup_rise": 0.1181, "setup_fall": 0.1158}


@pytest.mark.parametrize("corner", list(IDEAL_CLOCK))
def test_the_kit_figures_of_an_ideal_clock_agree_with_the_reference(corner, tmp_path):
    found = ffdoc.kit_timing(corner, ffdoc.IDEAL, tmp_path)
    larger = [max(found[f"{name}_rise"], found[f"{name}_fall"]) for name in ("clock_to_q", "setup", "hold")]
    assert larger == pytest.approx(IDEAL_CLOCK[corner], abs=0.002)


def test_the_kit_figures_of_a_50ps_clock_agree_with_the_reference(tmp_path):
    found = ffdoc.kit_timing("typ_1p20V_25C", ffdoc.POINT, tmp_path)
    assert {name: found[name] for name in CLOCK_50PS} == pytest.approx(CLOCK_50PS, abs=0.002)


def test_a_wrong_corner_name_fails_naming_the_kit_liberty(tmp_path):
    with pytest.raises(SizingError, match=r"kit Liberty missing: .*sg13g2_stdcell_nocorner\.lib"):
        ffdoc.kit_timing("nocorner", ffdoc.POINT, tmp_path)


# the Liberty reader

def test_the_liberty_figures_of_the_case_are_its_round_figures():
    found = ffdoc.CellReader(FLIPFLOP, "olt_dff_1").figures()
    # steady: (3 + 2) fJ with D high and (1 + 2) fJ with D low; toggling: 0 + 4 + 2 fJ to Q high and 0 + 5 + 2 fJ to Q low
    assert found["energy_steady"] == pytest.approx(4.0) and found["energy_toggling"] == pytest.approx(6.5)
    assert found["clk_capacitance"] == pytest.approx(2.0) and found["d_capacitance"] == pytest.approx(1.0)
    assert (found["leakage_mean"], found["leakage_least"], found["leakage_greatest"]) == pytest.approx((235, 200, 270))
    assert found["area"] == pytest.approx(29.0304)


@pytest.mark.parametrize("first, second", [("240", "270"), ("270", "240")])
def test_the_leakage_range_holds_in_either_order(tmp_path, first, second):
    text = FLIPFLOP.read_text().replace("value : 240;", "value : FIRST;").replace("value : 270;", "value : SECOND;")
    path = tmp_path / "case.lib"
    path.write_text(text.replace("FIRST", first).replace("SECOND", second))
    found = ffdoc.CellReader(path, "olt_dff_1").leakage()
    assert (found["leakage_least"], found["leakage_greatest"]) == pytest.approx((200, 270))


def test_the_kit_cell_is_read_with_its_reset_held_inactive():
    found = ffdoc.CellReader(ffdoc.kit_liberty("typ_1p20V_25C"), KIT_CELL, ffdoc.HELD[KIT_CELL]).figures()
    assert (found["leakage_states"], found["leakage_groups"]) == (8, 12)
    assert found["leakage_mean"] == pytest.approx(4346.387 / 8, abs=1e-6)
    # D steady by hand: the CLK tables of (D * RESET_B * Q) and (!D * RESET_B * !Q) between 18.6 and 96.6 ps
    share = (0.05 - 0.0186) / (0.0966 - 0.0186)
    high = sum(a + share * (b - a) for a, b in ((0.0110356, 0.0106749), (0.0210991, 0.0207545)))
    low = sum(a + share * (b - a) for a, b in ((0.0108139, 0.0104442), (0.0106987, 0.0103653)))
    assert found["energy_steady"] == pytest.approx((high + low) / 2 * 1000, rel=1e-6)


def case_variant(tmp_path, old, new):
    text = FLIPFLOP.read_text()
    assert old in text
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_two_power_groups_that_hold_at_once_fail(tmp_path):
    path = case_variant(tmp_path, 'when : "!D*!Q";', 'when : "D";')
    with pytest.raises(SizingError, match="pin CLK: 2 internal_power groups hold at CLK=0 D=1 Q=1"):
        ffdoc.CellReader(path, "olt_dff_1").figures()


def test_a_state_without_a_power_group_draws_nothing_on_that_pin(tmp_path):
    # the case's group without a when gives 0 for CLK's rising edge, so leaving it out must change nothing,
    # and giving it 5 fJ instead must add 5 fJ to the cycles whose rising edge it covers
    block = ('      internal_power () {\n        rise_power (scalar) {\n          values ("0");\n        }\n'
             '        fall_power (power_2) {\n          values ("0.009, 0.009");\n        }\n      }\n')
    with_zero = ffdoc.CellReader(FLIPFLOP, "olt_dff_1").figures()
    without = ffdoc.CellReader(case_variant(tmp_path, block, ""), "olt_dff_1").figures()
    assert without == with_zero
    five = ffdoc.CellReader(case_variant(tmp_path, 'values ("0");', 'values ("0.005");'), "olt_dff_1").figures()
    assert five["energy_toggling"] == pytest.approx(with_zero["energy_toggling"] + 5, abs=1e-6)


def test_a_garbled_condition_fails_naming_the_line(tmp_path):
    path = case_variant(tmp_path, 'when : "D&Q";', 'when : "D^Q";')
    with pytest.raises(SizingError, match=r"case\.lib:\d+: cell olt_dff_1 pin CLK internal_power: when 'D\^Q', position 2"):
        ffdoc.CellReader(path, "olt_dff_1").figures()


def test_a_liberty_without_the_cell_fails_naming_file_and_cell():
    path = CASES / "ffsize_kit_no_dff.lib"
    with pytest.raises(SizingError, match=rf"Liberty {re.escape(str(path))} has no cell olt_dff_1"):
        ffdoc.CellReader(path, "olt_dff_1")


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(SizingError, match=rf"Liberty missing: {re.escape(str(tmp_path / 'none.lib'))}"):
        ffdoc.CellReader(tmp_path / "none.lib", "olt_dff_1")


# the ngspice check

def test_the_kit_netlist_agrees_with_its_liberty(tmp_path):
    corner = read_corners()["typ_1p20V_25C"]
    check = ffdoc.kit_check(ffdoc.kit(), corner, read_waveform(), tmp_path)
    rows = {(row["load"], row["edge"]): row for row in check["rows"]}
    assert len(rows) == 4 and all(abs(row["ratio"] - 1) <= ffdoc.CHECK_TOLERANCE for row in rows.values())
    assert rows[(0.005, "rise")]["sta"] == pytest.approx(0.1831, abs=0.0005)
    # the heavy load parts the edges by more than the tolerance, so a swapped edge cannot pass
    heavy = max(ffdoc.CHECK_LOADS)
    for this, other in (("rise", "fall"), ("fall", "rise")):
        assert abs(rows[(heavy, this)]["ngspice"] / rows[(heavy, other)]["sta"] - 1) > ffdoc.CHECK_TOLERANCE


STA = {(0.005, "rise"): 0.200, (0.005, "fall"): 0.150}


@pytest.mark.parametrize("sign", [1, -1])
def test_the_agreement_passes_just_inside_and_fails_just_past_its_tolerance(sign):
    inside = {key: value * (1 + sign * (ffdoc.CHECK_TOLERANCE - 1e-4)) for key, value in STA.items()}
    assert len(ffdoc.agreement(STA, inside)) == 2
    past = {**inside, (0.005, "fall"): STA[(0.005, "fall")] * (1 + sign * (ffdoc.CHECK_TOLERANCE + 1e-4))}
    with pytest.raises(SizingError, match="clock-to-Q, Q fall, at 5 fF"):
        ffdoc.agreement(STA, past)


def test_swapped_edges_and_a_factor_of_2_fail_the_agreement():
    with pytest.raises(SizingError, match="outside 1"):
        ffdoc.agreement(STA, {(0.005, "rise"): 0.150, (0.005, "fall"): 0.200})
    with pytest.raises(SizingError, match="a ratio of 2.000"):
        ffdoc.agreement(STA, {key: 2 * value for key, value in STA.items()})


# the page

def sizing_record(corners=CORNERS):
    figures = {"clock_to_q_rise": 0.197, "clock_to_q_fall": 0.196, "setup_rise": 0.051, "setup_fall": 0.049,
               "clock_to_q": 0.197, "setup": 0.051, "sum": 0.248}
    widths = {f"{stage}_{kind}": 0.30 for stage in FLIPFLOP_STAGES for kind in ("wn", "wp")}
    thresholds = {"lower_rise": 0.2, "upper_rise": 0.8, "input_rise": 0.5, "output_rise": 0.5}
    return {"cell": "olt_dff_1", "corners": list(corners), "thresholds": {c: thresholds for c in corners},
            "slew_ns": 0.05, "load_pf": 0.005, "push_out": 0.1, "steps": 10, "settled_ns": 0.4, "late_ns": -0.1,
            "window_ns": 0.7, "max_step_ns": 0.01, "narrowest": 0.30, "widest": {"wn": 0.5, "wp": 0.8}, "grid": 0.05,
            "coordinates": {"pairs": [{"name": "output"}]}, "pairs": [[0.3, 0.3]], "tie": 0.002,
            "kit": {c: {"comparison": {**figures, "sum": 0.3}, "ideal_clock": figures} for c in corners},
            "descent": [{"pass": 1, "coordinate": "output", "values": [[0.3, 0.3]], "objectives": [0.83],
                         "taken": [0.3, 0.3]}],
            "chosen": "v000", "variants": [{"name": "v000", "widths": widths,
                                            "corners": {c: {**figures, "ratio": 0.83} for c in corners}}],
            "processes": 4, "transients": 48, "cores": 8, "seconds": 1.0}


def build_folder(tmp_path, record, liberty_corners=()):
    build = tmp_path / "build"
    (build / "sizing").mkdir(parents=True)
    (build / "sizing" / "flipflop.json").write_text(json.dumps(record))
    (build / "lib").mkdir()
    for corner in liberty_corners:
        shutil.copy(FLIPFLOP, build / "lib" / f"oltap_{corner}.lib")
    return build


def run_ffdoc(build, out):
    return cli.main(["ffdoc", "--build", str(build), "--out", str(out)])


def test_ffdoc_writes_both_columns_the_sources_and_the_check(tmp_path, capsys):
    build = build_folder(tmp_path, sizing_record(), CORNERS)
    out = tmp_path / "flipflop.md"
    assert run_ffdoc(build, out) == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith("<!-- generated by oltap ffdoc (oltap/sizing/ffdoc.py)")
    assert "## Liberty figures and the kit comparison" in text and "### The ngspice check of the kit's figures" in text
    assert "The kit's cell also has an asynchronous reset, RESET_B, which olt_dff_1 lacks." in text
    assert "| clock-to-Q, Q rising (ps) | OpenSTA | 200.0 | 183.1 | 200.0 | 277.6 |" in text
    assert "| hold, D falling (ps) | OpenSTA | 10.0 | -37.7 | 10.0 | -52.5 |" in text
    assert "| clock energy per cycle, Q toggling (fJ) | Liberty internal_power | 6.5 |" in text
    assert "| 5 | rise | 183.1 |" in text
    printed = capsys.readouterr().out
    assert f"{out}: written" in printed and "ngspice check of sg13g2_dfrbpq_1 at typ_1p20V_25C" in printed


def test_ffdoc_without_the_cell_in_the_liberty_fails_naming_file_and_cell(tmp_path, capsys):
    build = build_folder(tmp_path, sizing_record())
    for corner in CORNERS:
        shutil.copy(CASES / "ffsize_kit_no_dff.lib", build / "lib" / f"oltap_{corner}.lib")
    out = tmp_path / "flipflop.md"
    assert run_ffdoc(build, out) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert f"Liberty {build / 'lib' / f'oltap_{CORNERS[0]}.lib'} has no cell olt_dff_1" in error
    assert not out.exists() and not (build / "sizing" / "ffdoc").exists()


def test_ffdoc_with_a_wrong_corner_name_fails(tmp_path, capsys):
    build = build_folder(tmp_path, sizing_record(["nocorner"]))
    out = tmp_path / "flipflop.md"
    assert run_ffdoc(build, out) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "no row has field name = 'nocorner'" in error
    assert not out.exists()


def test_ffdoc_without_a_sizing_record_fails(tmp_path, capsys):
    out = tmp_path / "flipflop.md"
    assert run_ffdoc(tmp_path / "build", out) == 1
    assert "flip-flop sizing record missing" in capsys.readouterr().err and not out.exists()


class Args:
    def __init__(self, build, out):
        self.build, self.out = str(build), str(out)
        self.limits = str(Path(cli.ROOT) / "signoff" / "oltap.limits.toml")
        self.config = str(Path(cli.ROOT) / "signoff" / "oltap.toml")


def test_ffsize_leaves_the_comparison_out_where_no_liberty_holds_the_cell(tmp_path):
    record = sizing_record()
    out = tmp_path / "flipflop.md"
    assert ffdoc.after_sizing(record, Args(build_folder(tmp_path, record), out), log=lambda line: None) is None
    text = out.read_text()
    assert text.splitlines()[0].startswith("<!-- generated by oltap ffsize")
    assert "`oltap ffdoc` adds the section Liberty figures and the kit comparison" in text
    assert "## Liberty figures" not in text and "## Figures against the kit" in text


def test_ffsize_with_the_cell_at_one_corner_only_fails(tmp_path):
    record = sizing_record()
    out = tmp_path / "flipflop.md"
    with pytest.raises(SizingError, match=rf"oltap_{CORNERS[1]}\.lib has no cell olt_dff_1, where .*oltap_{CORNERS[0]}"):
        ffdoc.after_sizing(record, Args(build_folder(tmp_path, record, CORNERS[:1]), out))
    assert not out.exists()


def test_ffdoc_with_a_record_that_lacks_a_field_fails_before_any_run(tmp_path, capsys):
    record = sizing_record()
    del record["descent"]
    build = build_folder(tmp_path, record, CORNERS)
    out = tmp_path / "flipflop.md"
    assert run_ffdoc(build, out) == 1
    error = capsys.readouterr().err.strip()
    assert f"the flip-flop sizing record {build / 'sizing' / 'flipflop.json'} or comparison lacks a field: KeyError('descent')" in error
    assert not out.exists() and not (build / "sizing" / "ffdoc").exists()


def test_a_record_without_its_fields_fails():
    with pytest.raises(SizingError, match="the flip-flop sizing record or comparison lacks a field"):
        ffdoc.page({"corners": ["typ_1p20V_25C"], "variants": [], "chosen": "v000"})


def test_drawn_widths_against_the_study():
    from oltap.cells import FLIPFLOP_STAGES
    widths = {f"{stage}_{kind}": 0.30 for stage in FLIPFLOP_STAGES for kind in ("wn", "wp")}
    record = {"chosen": "v001", "variants": [{"name": "v001", "widths": widths}]}
    same = ffdoc.drawn_lines(record, {"drawn": dict(widths)})
    assert "holds the study's choice, v001" in " ".join(same) and not any(line.startswith("| ") for line in same)
    changed = ffdoc.drawn_lines(record, {"drawn": {**widths, "output_wp": 0.60}})
    rows = [line for line in changed if line.startswith("| ") and "Stage" not in line]
    assert rows == ["| output inverter (SB to Q) | 0.30 | 0.30 | 0.30 | 0.60 |"]


def test_drawn_widths_of_a_table_without_the_row(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[olt_tap]\nfamily = "tap"\nsites = 2\n')
    with pytest.raises(SizingError, match=r"cell table .*cells.toml has no drawn row olt_dff_1"):
        ffdoc.drawn_widths(path, "olt_dff_1")
