import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .. import ROOT
from ..cells import read_cells
from ..characterise import CharacteriseError
from ..characterise.command import logic_cells
from ..characterise.setup import read_corners
from ..spice import cores
from . import BlockError

BLOCK = "olt_osf5"
SOURCE = ROOT / "block" / BLOCK
PLATFORM = "ihp-sg13g2"

# the flow's corner names for the specification's corners; sta.tcl and config.mk use the same
FLOW_CORNERS = {"typ_1p20V_25C": "typ", "slow_1p08V_125C": "slow"}
KIT_LIBS = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
CHECKS = ("setup", "hold")

# the detailed router's last total and the database's sum of wire lengths count vias differently
WIRE_AGREEMENT = 0.05


def results_folder(work):
    return Path(work) / "results" / PLATFORM / BLOCK / "base"


def logs_folder(work):
    return Path(work) / "logs" / PLATFORM / BLOCK / "base"


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home:
        raise BlockError(f"{BLOCK}: FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)")
    makefile = Path(home) / "Makefile"
    if not makefile.is_file():
        raise BlockError(f"{BLOCK}: FLOW_HOME={home} holds no Makefile of OpenROAD-flow-scripts")
    return Path(home)


def corner_names(limits):
    corners = list(read_corners(limits))
    unknown = [name for name in corners if name not in FLOW_CORNERS]
    if unknown:
        raise BlockError(f"{BLOCK}: the limits file {limits} has corner {', '.join(unknown)}, which the block's "
                         f"flow does not run (it runs {', '.join(FLOW_CORNERS)})")
    missing = [name for name in FLOW_CORNERS if name not in corners]
    if missing:
        raise BlockError(f"{BLOCK}: the limits file {limits} has no corner {', '.join(missing)}")
    return corners


def inputs(build, cells, corners, home):
    """Every file the flow reads from oltap and the kit, each of which must exist."""
    files = [("LEF", Path(build) / "lef" / f"{cell}.lef") for cell in cells]
    files += [("GDS", Path(build) / "gds" / f"{cell}.gds") for cell in cells]
    files += [("Liberty", Path(build) / "lib" / f"oltap_{corner}.lib") for corner in corners]
    platform = home / "platforms" / PLATFORM
    files += [("kit Liberty", platform / "lib" / KIT_LIBS[FLOW_CORNERS[corner]]) for corner in corners]
    files += [("block source", SOURCE / name) for name in
              ("config.mk", f"{BLOCK}.v", "constraint.sdc", "make_tracks.tcl", "tapcell.tcl", "keep_cells.tcl",
               "sta.tcl", "stats.py")]
    for what, path in files:
        if not path.is_file():
            raise BlockError(f"{BLOCK}: missing {what} {path}")
    return files


def failed_stage(logs):
    """The stage whose log was written last, which is the one that stopped the flow."""
    found = sorted(Path(logs).glob("*.log"), key=lambda path: (path.stat().st_mtime, path.name)) if Path(logs).is_dir() else []
    if not found:
        return None, None
    return found[-1].stem, found[-1]


def run_flow(work, build, cells, home, threads):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(Path(work) / folder, ignore_errors=True)
    runtime = Path(work) / "xdg"
    runtime.mkdir(parents=True, exist_ok=True)
    runtime.chmod(0o700)
    log = Path(work) / "flow.log"
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={SOURCE / 'config.mk'}",
               f"OLTAP_ROOT={ROOT}", f"OLTAP_BUILD={Path(build).resolve()}", f"WORK_HOME={Path(work).resolve()}",
               f"NUM_CORES={threads}",
               f"OLTAP_CELLS={' '.join(cells)}", "finish"]
    environment = dict(os.environ, XDG_RUNTIME_DIR=str(runtime.resolve()), FLOW_HOME=str(home))
    start = time.monotonic()
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=environment).returncode
    seconds = time.monotonic() - start
    if status != 0:
        stage, stage_log = failed_stage(logs_folder(work))
        where = f"at stage {stage} ({stage_log})" if stage else f"before its first stage ({log})"
        raise BlockError(f"{BLOCK}: the flow failed {where}")
    for name in ("6_final.odb", "6_final.gds", "6_final.def", "6_final.v", "6_final.spef", "6_final.sdc"):
        if not (results_folder(work) / name).is_file():
            raise BlockError(f"{BLOCK}: the flow ended without {results_folder(work) / name}")
    return seconds


def tool_lines(command, environment, prefix, what):
    """Lines of a tool's output that start with prefix, split into fields; the tool must exit cleanly."""
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, **environment), timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockError(f"{BLOCK}: {what} could not run: {error}") from None
    if done.returncode != 0 or "Error" in done.stdout:
        last = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()][-3:]
        raise BlockError(f"{BLOCK}: {what} failed: {' / '.join(last)}")
    return done.stdout, [line.split()[1:] for line in done.stdout.splitlines() if line.startswith(prefix + " ")]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{where}: {text!r} is not a number") from None
    if value != value:
        raise BlockError(f"{where}: {text!r} is not a number")
    return value


def whole(text, where):
    try:
        return int(text)
    except ValueError:
        raise BlockError(f"{where}: {text!r} is not a whole number") from None


def parse_stats(rows, where):
    masters, boxes, wire, unrouted, loose = {}, {}, None, None, None
    for row in rows:
        if row[:1] == ["master"] and len(row) == 5:
            if row[1] in masters:
                raise BlockError(f"{where}: master {row[1]} twice")
            masters[row[1]] = {"type": row[2], "count": whole(row[3], where), "area_um2": number(row[4], where)}
        elif row[:1] in (["die"], ["core"]) and len(row) == 5:
            boxes[row[0]] = [number(value, where) for value in row[1:]]
        elif row[:1] == ["wire"] and len(row) == 2:
            wire = number(row[1], where)
        elif row[:1] == ["unrouted"] and len(row) == 2:
            unrouted = whole(row[1], where)
        elif row[:1] == ["loose_supply"] and len(row) == 2:
            loose = whole(row[1], where)
        else:
            raise BlockError(f"{where}: line 'oltap-stat {' '.join(row)}' cannot be read")
    missing = [name for name, value in (("masters", masters), ("die", boxes.get("die")), ("core", boxes.get("core")),
                                        ("wire", wire), ("unrouted", unrouted), ("loose_supply", loose))
               if value in (None, {})]
    if missing:
        raise BlockError(f"{where}: no {', '.join(missing)} in the database's statistics")
    return {"masters": masters, "die": boxes["die"], "core": boxes["core"], "wire_um": wire, "unrouted": unrouted,
            "loose_supply": loose}


def parse_slack(rows, flow_corners, where):
    slack, period = {}, None
    for row in rows:
        if row[:1] == ["period"] and len(row) == 2:
            period = number(row[1], where)
        elif len(row) == 4 and row[0] in flow_corners and row[1] in CHECKS:
            if (row[0], row[1]) in slack:
                raise BlockError(f"{where}: {row[0]} {row[1]} twice")
            slack[(row[0], row[1])] = {"slack_ns": number(row[2], where), "endpoint": row[3]}
        else:
            raise BlockError(f"{where}: line 'oltap-sta {' '.join(row)}' cannot be read")
    missing = [f"{corner} {check}" for corner in flow_corners for check in CHECKS if (corner, check) not in slack]
    if missing or period is None:
        raise BlockError(f"{where}: no slack for {', '.join(missing) or 'the clock period'}")
    return slack, period


def routed_wire(log):
    """The detailed router's last total wire length."""
    if not Path(log).is_file():
        raise BlockError(f"{BLOCK}: missing router log {log}")
    totals = [line.strip() for line in Path(log).read_text().splitlines() if line.startswith("Total wire length =")]
    if not totals:
        raise BlockError(f"{BLOCK}: no total wire length in {log}")
    match = re.fullmatch(r"Total wire length = (\d{1,3}(?:,\d{3})*|\d+)(\.\d+)? um\.", totals[-1])
    if not match:
        raise BlockError(f"{BLOCK}: the router's last total wire length in {log} cannot be read: {totals[-1]!r}")
    return float(match.group(1).replace(",", "") + (match.group(2) or ""))


def wire_agrees(database, router):
    if abs(database - router) > WIRE_AGREEMENT * router:
        raise BlockError(f"{BLOCK}: the database's wire length {database:.1f} um and the router's {router:.1f} um "
                         f"differ by more than {WIRE_AGREEMENT:.0%}")


def supplies_joined(stats, logs):
    """No supply pin is off its net, and no stage's global connection skipped an instance."""
    if stats["loose_supply"]:
        raise BlockError(f"{BLOCK}: {stats['loose_supply']} supply pins are on no net in the final database")
    for log in sorted(Path(logs).glob("*.log")):
        for line in log.read_text().splitlines():
            if "ODB-0383" in line:
                raise BlockError(f"{BLOCK}: {log.name}: {line.strip()}")


def elaborated_count(rtlil, master):
    """Instances of master in the design as yosys read it, before synthesis (the flow's canonical RTLIL).
    The count is of the top module's own cells, so master must not sit in a submodule."""
    if not Path(rtlil).is_file():
        raise BlockError(f"{BLOCK}: missing the elaborated design {rtlil}")
    counts, tops, module, marked = {}, [], None, False
    for line in Path(rtlil).read_text().splitlines():
        words = line.split()
        if words == ["attribute", "\\top", "1"]:
            marked = True
        elif words[:1] == ["module"] and len(words) == 2:
            module = words[1].lstrip("\\")
            tops += [module] if marked else []
            marked = False
        elif line == "end":
            module = None
        elif words[:2] == ["cell", f"\\{master}"]:
            if module is None:
                raise BlockError(f"{BLOCK}: {rtlil}: a cell of {master} outside any module")
            counts[module] = counts.get(module, 0) + 1
    if len(tops) != 1:
        raise BlockError(f"{BLOCK}: {rtlil}: {len(tops)} modules are marked top, where one must be")
    inner = sorted(name for name in counts if name != tops[0])
    if inner:
        raise BlockError(f"{BLOCK}: {rtlil}: {master} is instantiated in module {', '.join(inner)}, and the count "
                         f"needs every instance in the top module {tops[0]}")
    return counts.get(tops[0], 0)


def kept_cells(stats, rtlil, cells):
    """Every instance of oltap's logic cells in the Verilog is in the final database."""
    counts = {}
    for cell in cells:
        wanted = elaborated_count(rtlil, cell)
        final = stats["masters"].get(cell, {}).get("count", 0)
        if wanted != final:
            raise BlockError(f"{BLOCK}: {final} instances of {cell} in the final database against {wanted} in the "
                             f"Verilog as read ({rtlil})")
        counts[cell] = final
    if not any(counts.values()):
        raise BlockError(f"{BLOCK}: no instance of {', '.join(cells)} in the Verilog as read ({rtlil})")
    return counts


def utilisation(stats):
    """Area of every placed cell but the fillers, over the core's area."""
    x0, y0, x1, y1 = stats["core"]
    core = (x1 - x0) * (y1 - y0)
    if core <= 0:
        raise BlockError(f"{BLOCK}: the core {stats['core']} has no area")
    used = sum(m["count"] * m["area_um2"] for m in stats["masters"].values() if m["type"] != "CORE_SPACER")
    return used / core


def liberty_read(log, corners, build):
    """The floorplan's log shows each of oltap's Liberty files read at its own flow corner."""
    if not Path(log).is_file():
        raise BlockError(f"{BLOCK}: missing floorplan log {log}")
    text = Path(log).read_text()
    for corner in corners:
        path = Path(build).resolve() / "lib" / f"oltap_{corner}.lib"
        if not re.search(rf"^.*read_liberty -corner {FLOW_CORNERS[corner]} {re.escape(str(path))}\s*$", text, re.M):
            raise BlockError(f"{BLOCK}: the flow did not read {path} at its corner {FLOW_CORNERS[corner]} ({log})")


def main(args):
    from argparse import Namespace

    from .taps import main as tap_check
    from .tracks import check_tracks

    home = flow_home()
    corners = corner_names(args.limits)
    table = read_cells(args.table)
    cells = list(table)
    try:
        logic = [cell.name for cell in logic_cells(table, [], args.table)]
    except CharacteriseError as error:
        raise BlockError(f"{BLOCK}: {error}") from None
    build = Path(args.build)
    work = build / "block"
    record = work / f"{BLOCK}.json"
    record.unlink(missing_ok=True)
    inputs(build, cells, corners, home)
    problems = check_tracks(SOURCE / "make_tracks.tcl")
    if problems:
        raise BlockError(f"{BLOCK}: the track script disagrees with the technology LEF: {'; '.join(problems)}")

    threads = args.cores or cores()
    seconds = run_flow(work, build, cells, home, threads)
    results, logs = results_folder(work), logs_folder(work)
    liberty_read(logs / "2_1_floorplan.log", corners, build)

    environment = {"RESULTS": str(results.resolve()), "OLTAP_BUILD": str(build.resolve()), "FLOW_HOME": str(home)}
    _, rows = tool_lines(["openroad", "-python", "-no_init", "-exit", str(SOURCE / "stats.py")], environment,
                         "oltap-stat", "openroad's statistics of the final database")
    stats = parse_stats(rows, f"{BLOCK}: statistics of {results / '6_final.odb'}")
    if stats["unrouted"]:
        raise BlockError(f"{BLOCK}: {stats['unrouted']} nets are not routed in {results / '6_final.odb'}")
    supplies_joined(stats, logs)
    router = routed_wire(logs / "5_2_route.log")
    wire_agrees(stats["wire_um"], router)
    counts = kept_cells(stats, results / "1_1_yosys_canonicalize.rtlil", logic)

    text, rows = tool_lines(["sta", "-no_init", "-exit", str(SOURCE / "sta.tcl")], environment, "oltap-sta",
                            "OpenSTA on the routed block")
    flow_corners = [FLOW_CORNERS[corner] for corner in corners]
    slack, period = parse_slack(rows, flow_corners, f"{BLOCK}: OpenSTA's report")
    (work / "sta.txt").write_text(text)

    taps = tap_check(Namespace(def_path=results / "6_final.def", out=None,
                               lef=[build / "lef" / f"{cell}.lef" for cell in cells] + [kit_view("lef", ".lef")],
                               gds=[build / "gds" / f"{cell}.gds" for cell in cells] + [kit_view("gds", ".gds")]))

    figures = {
        "block": BLOCK, "cores": threads, "flow_seconds": round(seconds, 1),
        "corners": {corner: {check: slack[(FLOW_CORNERS[corner], check)] for check in CHECKS} for corner in corners},
        "period_ns": period,
        "masters": stats["masters"], "kept": counts, "die_um": stats["die"], "core_um": stats["core"],
        "utilisation": utilisation(stats), "wire_um": stats["wire_um"], "router_wire_um": router,
        "taps": taps,
    }
    record.write_text(json.dumps(figures, indent=1) + "\n")
    worst = min(figures["corners"][corner]["setup"]["slack_ns"] for corner in corners)
    print(f"{BLOCK}: {sum(m['count'] for m in stats['masters'].values())} instances, flow {seconds:.0f} s on "
          f"{threads} cores, worst setup slack {worst:.3f} ns at {period:.2f} ns, {record}")


def kit_view(view, suffix):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise BlockError(f"{BLOCK}: PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / view / f"sg13g2_stdcell{suffix}"
    if not path.is_file():
        raise BlockError(f"{BLOCK}: missing the kit's {path}")
    return path
