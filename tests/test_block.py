import os
import re

import pytest

from oltap import ROOT
from oltap.block import BlockError
from oltap.block import flow
from oltap.characterise.setup import LIMITS_FILE

CASES = ROOT / "tests" / "cases" / "block"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
CELLS = ["olt_fill", "olt_tap", "olt_tg3of5_1"]
KIT_LIB = "/opt/orfs/flow/platforms/ihp-sg13g2/lib"

# stats.py on the final database of the run under build/block
STATS = """\
oltap-stat master sg13g2_dfrbpq_1 CORE 48 48.988800
oltap-stat master olt_tg3of5_1 CORE 8 14.515200
oltap-stat master olt_tap CORE_WELLTAP 121 3.628800
oltap-stat master sg13g2_buf_1 CORE 20 7.257600
oltap-stat master sg13g2_buf_4 CORE 9 14.515200
oltap-stat master sg13g2_buf_2 CORE 2 9.072000
oltap-stat master sg13g2_buf_8 CORE 4 23.587200
oltap-stat master olt_fill CORE_SPACER 3184 1.814400
oltap-stat die 0.000 0.000 131.520 133.560
oltap-stat core 17.760 18.900 113.760 113.400
oltap-stat loose_supply 0
oltap-stat wire 2859.250
oltap-stat unrouted 0
"""

# sta.tcl on the same run
SLACK = """\
oltap-sta typ setup 0.6717 dout[1]
oltap-sta typ hold 0.1222 ch[1].win0/D
oltap-sta slow setup 0.3866 dout[1]
oltap-sta slow hold 0.0401 ch[1].win0/D
oltap-sta period 1.5000
"""


def rows(text):
    return [line.split()[1:] for line in text.splitlines()]


def replaced(text, start, line):
    return [line.split() if " ".join(row).startswith(start) else row for row in rows(text)]


def dropped(text, start):
    return [row for row in rows(text) if not " ".join(row).startswith(start)]


def test_stats():
    stats = flow.parse_stats(rows(STATS), "stats")
    assert stats["masters"]["olt_tg3of5_1"] == {"type": "CORE", "count": 8, "area_um2": 14.5152}
    assert stats["masters"]["olt_fill"]["type"] == "CORE_SPACER" and len(stats["masters"]) == 8
    assert stats["die"] == [0, 0, 131.52, 133.56] and stats["core"] == [17.76, 18.9, 113.76, 113.4]
    assert stats["wire_um"] == 2859.25 and stats["unrouted"] == 0


@pytest.mark.parametrize("start, line", [
    ("master olt_tap", "master olt_tap CORE_WELLTAP many 3.628800"),
    ("master olt_tap", "master olt_tap CORE_WELLTAP 121"),
    ("master olt_tap", "master olt_tap CORE_WELLTAP 120.5 3.628800"),
    ("master olt_tap", "master olt_tap CORE_WELLTAP 121 nan"),
    ("die", "die 0.000 0.000 131.520"),
    ("core", "core 17.760 18.900 113.760 113.400um"),
    ("wire", "wire 2859.250 um"),
    ("wire", "wire"),
    ("unrouted", "unrouted none"),
    ("unrouted", "unrouted 0.5"),
    ("unrouted", "unrouted inf"),
    ("unrouted", "unrouted_nets 0"),
])
def test_stats_garbled(start, line):
    with pytest.raises(BlockError, match="^stats: "):
        flow.parse_stats(replaced(STATS, start, line), "stats")


@pytest.mark.parametrize("start, section", [("master", "masters"), ("die", "die"), ("core", "core"), ("wire", "wire"),
                                            ("unrouted", "unrouted"), ("loose_supply", "loose_supply")])
def test_stats_missing(start, section):
    with pytest.raises(BlockError, match=f"^stats: no {section} in the database's statistics$"):
        flow.parse_stats(dropped(STATS, start), "stats")


def test_stats_empty():
    with pytest.raises(BlockError, match="^stats: no masters, die, core, wire, unrouted, loose_supply in"):
        flow.parse_stats([], "stats")


def test_slack():
    slack, period = flow.parse_slack(rows(SLACK), ["typ", "slow"], "sta")
    assert period == 1.5
    assert slack[("slow", "setup")] == {"slack_ns": 0.3866, "endpoint": "dout[1]"}
    assert slack[("slow", "hold")] == {"slack_ns": 0.0401, "endpoint": "ch[1].win0/D"}
    assert sorted(slack) == [("slow", "hold"), ("slow", "setup"), ("typ", "hold"), ("typ", "setup")]


@pytest.mark.parametrize("start, line", [
    ("slow setup", "slow setup none"),
    ("slow setup", "slow setup 0.3866ns dout[1]"),
    ("slow setup", "slow setup nan dout[1]"),
    ("slow setup", "fast setup 0.3866 dout[1]"),
    ("slow hold", "slow removal 0.0401 ch[1].win0/D"),
    ("period", "period"),
    ("period", "period 1.5000 ns"),
])
def test_slack_garbled(start, line):
    with pytest.raises(BlockError, match="^sta: "):
        flow.parse_slack(replaced(SLACK, start, line), ["typ", "slow"], "sta")


@pytest.mark.parametrize("start, expected", [("typ setup", "typ setup"), ("typ hold", "typ hold"),
                                             ("slow setup", "slow setup"), ("slow hold", "slow hold"),
                                             ("period", "the clock period")])
def test_slack_missing(start, expected):
    with pytest.raises(BlockError, match=f"^sta: no slack for {expected}$"):
        flow.parse_slack(dropped(SLACK, start), ["typ", "slow"], "sta")


def masters(count):
    return {"masters": {"olt_tg3of5_1": {"type": "CORE", "count": count, "area_um2": 14.5152},
                        "sg13g2_dfrbpq_1": {"type": "CORE", "count": 1, "area_um2": 48.9888}}}


def test_kept():
    assert flow.kept_cells(masters(3), CASES / "rtlil_three.rtlil", ["olt_tg3of5_1"]) == {"olt_tg3of5_1": 3}


@pytest.mark.parametrize("count", [2, 4])
def test_kept_count(count):
    with pytest.raises(BlockError, match=f"{count} instances of olt_tg3of5_1 in the final database against 3 in the "
                                         f"Verilog as read"):
        flow.kept_cells(masters(count), CASES / "rtlil_three.rtlil", ["olt_tg3of5_1"])


def test_kept_absent():
    stats = masters(3)
    del stats["masters"]["olt_tg3of5_1"]
    with pytest.raises(BlockError, match="0 instances of olt_tg3of5_1 in the final database against 3"):
        flow.kept_cells(stats, CASES / "rtlil_three.rtlil", ["olt_tg3of5_1"])


def test_kept_none():
    stats = masters(0)
    del stats["masters"]["olt_tg3of5_1"]
    with pytest.raises(BlockError, match="no instance of olt_tg3of5_1 in the Verilog as read"):
        flow.kept_cells(stats, CASES / "rtlil_none.rtlil", ["olt_tg3of5_1"])


def held(count):
    return {"masters": {"olt_dly2_1": {"type": "CORE", "count": count, "area_um2": 19.9584},
                        "olt_dff_1": {"type": "CORE", "count": 2, "area_um2": 30.8448}}}


def test_kept_hold_cells():
    assert flow.kept_cells(held(2), CASES / "rtlil_held.rtlil", ["olt_dff_1", "olt_dly2_1"]) == {
        "olt_dff_1": 2, "olt_dly2_1": 2}


def test_removed_hold_cell_fails():
    # timing-driven placement removes a buffer, and olt_dly2_1 is one by its function
    with pytest.raises(BlockError, match="1 instances of olt_dly2_1 in the final database against 2 in the Verilog as read"):
        flow.kept_cells(held(1), CASES / "rtlil_held.rtlil", ["olt_dff_1", "olt_dly2_1"])


def test_kept_no_netlist(tmp_path):
    with pytest.raises(BlockError, match="missing the elaborated design"):
        flow.kept_cells(masters(3), tmp_path / "1_1_yosys_canonicalize.rtlil", ["olt_tg3of5_1"])


def test_utilisation():
    # core 96.0 by 94.5 = 9072 um2; cells but olt_fill: 48 * 48.9888 + 8 * 14.5152 + 121 * 3.6288 + 20 * 7.2576
    # + 9 * 14.5152 + 2 * 9.072 + 4 * 23.5872 = 3294.9504 um2, and the fillers' 3184 * 1.8144 = 5777.0496 um2
    # make up the rest of the core
    assert flow.utilisation(flow.parse_stats(rows(STATS), "stats")) == pytest.approx(3294.9504 / 9072, abs=1e-12)
    assert 3294.9504 / 9072 == pytest.approx(0.3632, abs=1e-12)

    # core 10 by 20 = 200 um2; 3 * 4 + 2 * 1.5 = 15 um2
    stats = {"core": [5.0, 5.0, 15.0, 25.0],
             "masters": {"gate": {"type": "CORE", "count": 3, "area_um2": 4.0},
                         "tap": {"type": "CORE_WELLTAP", "count": 2, "area_um2": 1.5},
                         "fill": {"type": "CORE_SPACER", "count": 50, "area_um2": 2.0}}}
    assert flow.utilisation(stats) == pytest.approx(0.075, abs=1e-12)


def test_utilisation_no_core():
    stats = {"core": [5.0, 5.0, 5.0, 25.0], "masters": {"gate": {"type": "CORE", "count": 3, "area_um2": 4.0}}}
    with pytest.raises(BlockError, match="has no area"):
        flow.utilisation(stats)


@pytest.mark.parametrize("name, expected", [("route_falling", 2819.0), ("route_rising", 12345.0)])
def test_routed_wire(name, expected):
    assert flow.routed_wire(CASES / f"{name}.log") == expected


@pytest.mark.parametrize("name, expected", [("route_none", "no total wire length in"),
                                            ("route_garbled", "route_garbled.log"),
                                            ("route_cut", "route_cut.log"),
                                            ("route_absent", "missing router log")])
def test_routed_wire_unread(name, expected):
    with pytest.raises(BlockError, match=expected):
        flow.routed_wire(CASES / f"{name}.log")


def floorplan_log(build, skip=None, lines=()):
    build = build.resolve()
    text = ["OpenROAD 26Q2 ", "Features included (+) or not (-): +GPU +GUI +Python",
            "[INFO ORD-0030] Using 6 thread(s).",
            f"read_liberty -corner typ {KIT_LIB}/sg13g2_stdcell_typ_1p20V_25C.lib",
            f"read_liberty -corner typ {build}/lib/oltap_typ_1p20V_25C.lib",
            f"read_liberty -corner slow {KIT_LIB}/sg13g2_stdcell_slow_1p08V_125C.lib",
            f"read_liberty -corner slow {build}/lib/oltap_slow_1p08V_125C.lib",
            f"read_db {build}/block/results/ihp-sg13g2/olt_osf5/base/1_synth.odb"]
    text = [line for line in text if line != skip] + list(lines)
    log = build / "2_1_floorplan.log"
    log.write_text("\n".join(text) + "\n")
    return log


def test_liberty_read(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    flow.liberty_read(floorplan_log(build), CORNERS, build)
    flow.liberty_read(floorplan_log(build), list(reversed(CORNERS)), build)


@pytest.mark.parametrize("line", [None, "read_liberty -corner typ {build}/lib/oltap_slow_1p08V_125C.lib",
                                  "read_liberty -corner slow /elsewhere/build/lib/oltap_slow_1p08V_125C.lib"])
def test_liberty_not_read(tmp_path, line):
    build = tmp_path / "build"
    build.mkdir()
    slow = f"read_liberty -corner slow {build.resolve()}/lib/oltap_slow_1p08V_125C.lib"
    log = floorplan_log(build, skip=slow, lines=[line.format(build=build.resolve())] if line else [])
    with pytest.raises(BlockError, match=re.escape(f"the flow did not read {build.resolve()}/lib/oltap_slow_1p08V_125C.lib "
                                                   f"at its corner slow")):
        flow.liberty_read(log, CORNERS, build)


def test_liberty_no_log(tmp_path):
    with pytest.raises(BlockError, match="missing floorplan log"):
        flow.liberty_read(tmp_path / "2_1_floorplan.log", CORNERS, tmp_path)


@pytest.mark.parametrize("created, newest", [(("2_1_floorplan", "3_3_place_gp"), "2_1_floorplan"),
                                             (("2_1_floorplan", "3_3_place_gp"), "3_3_place_gp"),
                                             (("3_3_place_gp", "2_1_floorplan"), "2_1_floorplan"),
                                             (("3_3_place_gp", "2_1_floorplan"), "3_3_place_gp")])
def test_failed_stage(tmp_path, created, newest):
    for name in created:
        (tmp_path / f"{name}.log").write_text(f"{name}\n")
    older = next(name for name in created if name != newest)
    os.utime(tmp_path / f"{older}.log", (1_000_000, 1_000_000))
    os.utime(tmp_path / f"{newest}.log", (1_000_100, 1_000_100))
    (tmp_path / "3_4_place_resized.json").write_text("{}\n")
    os.utime(tmp_path / "3_4_place_resized.json", (1_000_200, 1_000_200))
    assert flow.failed_stage(tmp_path) == (newest, tmp_path / f"{newest}.log")


def test_failed_stage_none(tmp_path):
    assert flow.failed_stage(tmp_path) == (None, None)
    assert flow.failed_stage(tmp_path / "logs") == (None, None)


def flow_folders(tmp_path):
    build, home = tmp_path / "build", tmp_path / "flow"
    for cell in CELLS:
        for view in ("lef", "gds"):
            (build / view).mkdir(parents=True, exist_ok=True)
            (build / view / f"{cell}.{view}").write_text("")
    (build / "lib").mkdir()
    lib = home / "platforms" / "ihp-sg13g2" / "lib"
    lib.mkdir(parents=True)
    for corner in CORNERS:
        (build / "lib" / f"oltap_{corner}.lib").write_text("")
        (lib / f"sg13g2_stdcell_{corner}.lib").write_text("")
    return build, home


def test_inputs(tmp_path):
    build, home = flow_folders(tmp_path)
    files = flow.inputs(build, CELLS, CORNERS, home)
    kinds = [what for what, _ in files]
    assert kinds.count("LEF") == kinds.count("GDS") == 3 and kinds.count("Liberty") == kinds.count("kit Liberty") == 2
    assert all(path.is_file() for _, path in files)


@pytest.mark.parametrize("what, path", [("LEF", "build/lef/olt_tap.lef"), ("GDS", "build/gds/olt_tg3of5_1.gds"),
                                        ("Liberty", "build/lib/oltap_slow_1p08V_125C.lib"),
                                        ("kit Liberty", "flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib")])
def test_inputs_missing(tmp_path, what, path):
    build, home = flow_folders(tmp_path)
    (tmp_path / path).unlink()
    with pytest.raises(BlockError, match=re.escape(f"olt_osf5: missing {what} {tmp_path / path}")):
        flow.inputs(build, CELLS, CORNERS, home)


def test_flow_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(BlockError, match="FLOW_HOME is not set"):
        flow.flow_home()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(BlockError, match=re.escape(f"FLOW_HOME={tmp_path} holds no Makefile")):
        flow.flow_home()
    (tmp_path / "Makefile").write_text("")
    assert flow.flow_home() == tmp_path


def test_corner_names():
    assert flow.corner_names(LIMITS_FILE) == CORNERS


def test_corner_names_extra():
    with pytest.raises(BlockError, match="has corner fast_1p32V_m40C, which the block's flow does not run"):
        flow.corner_names(CASES / "limits_fast.toml")


def test_corner_names_missing():
    with pytest.raises(BlockError, match="has no corner slow_1p08V_125C$"):
        flow.corner_names(CASES / "limits_typ.toml")


def failing_flow(tmp_path, stage):
    """A stand-in flow folder whose Makefile writes one stage's log and then fails, or fails at once."""
    home = tmp_path / "flow"
    home.mkdir()
    logs = "$(WORK_HOME)/logs/ihp-sg13g2/olt_osf5/base"
    steps = f"\tmkdir -p {logs}\n\techo stopped > {logs}/{stage}.log\n" if stage else ""
    (home / "Makefile").write_text(f"finish:\n{steps}\texit 2\n")
    return home


@pytest.mark.parametrize("stage", ["2_3_floorplan_tapcell", "5_2_route"])
def test_failed_flow_names_its_stage(tmp_path, stage):
    work = tmp_path / "block"
    flow.results_folder(work).mkdir(parents=True)
    (flow.results_folder(work) / "6_final.odb").write_text("an earlier run's database")
    with pytest.raises(BlockError, match=rf"failed at stage {stage} \("):
        flow.run_flow(work, tmp_path / "build", ["olt_tap"], failing_flow(tmp_path, stage), 1)
    assert not (flow.results_folder(work) / "6_final.odb").exists()


def test_failed_flow_before_any_stage(tmp_path):
    work = tmp_path / "block"
    with pytest.raises(BlockError, match="before its first stage"):
        flow.run_flow(work, tmp_path / "build", ["olt_tap"], failing_flow(tmp_path, None), 1)


def stats_with_loose(count):
    return flow.parse_stats(replaced(STATS, "loose_supply", f"loose_supply {count}"), "stats")


def test_supplies_joined(tmp_path):
    (tmp_path / "2_4_floorplan_pdn.log").write_text("[INFO PDN-0001] Inserting grid: grid\n")
    flow.supplies_joined(stats_with_loose(0), tmp_path)


def test_supply_pin_off_its_net_fails(tmp_path):
    with pytest.raises(BlockError, match="1 supply pins are on no net"):
        flow.supplies_joined(stats_with_loose(1), tmp_path)


def test_skipped_global_connection_fails(tmp_path):
    (tmp_path / "2_4_floorplan_pdn.log").write_text(
        "[WARNING ODB-0383] ch\\[0\\].vote is marked do not touch and will be skipped in global connections.\n")
    with pytest.raises(BlockError, match="2_4_floorplan_pdn.log: .*ODB-0383"):
        flow.supplies_joined(stats_with_loose(0), tmp_path)


@pytest.mark.parametrize("database, passes", [(1049.9, True), (1050.1, False), (950.1, True), (949.9, False)])
def test_wire_agreement_limit(database, passes):
    if passes:
        flow.wire_agrees(database, 1000.0)
    else:
        with pytest.raises(BlockError, match="differ by more than 5%"):
            flow.wire_agrees(database, 1000.0)


def test_count_refuses_a_submodule(tmp_path):
    rtlil = tmp_path / "hier.rtlil"
    rtlil.write_text("module \\chan\n  cell \\olt_tg3of5_1 \\vote\n  end\nend\n"
                     "attribute \\top 1\nmodule \\olt_osf5\n  cell \\chan \\ch0\n  end\n  cell \\chan \\ch1\n  end\nend\n")
    with pytest.raises(BlockError, match="instantiated in module chan"):
        flow.elaborated_count(rtlil, "olt_tg3of5_1")


def test_count_needs_one_top(tmp_path):
    rtlil = tmp_path / "no_top.rtlil"
    rtlil.write_text("module \\olt_osf5\n  cell \\olt_tg3of5_1 \\vote\n  end\nend\n")
    with pytest.raises(BlockError, match="0 modules are marked top"):
        flow.elaborated_count(rtlil, "olt_tg3of5_1")
