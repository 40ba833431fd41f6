import json
import time
from dataclasses import asdict
from pathlib import Path

from .. import dclevels, schematic, spice
from ..cells import read_cells
from ..characterise import CharacteriseError, liberty, runs
from ..characterise.library import Job, kit_liberty, run_job
from ..characterise.setup import read_corners, read_waveform, typical
from ..characterise.stimulus import Thresholds
from ..kit import KitError, default_kit
from ..template import TemplateError, default_template
from . import SizingError, fits
from .bounds import Fit, Limits, both_corners, outside_linear, printed_r_min
from .search import (NEAR_BEST, R_POINTS, S_POINTS, TRIP_AGREEMENT, Candidate, Sizes, best_sense, choose, gap,
                     geometric, levels_job, pair_for, run_levels, run_trips, static_current, variant)

REFERENCE = "olt_tg3of5_1"
# NMOS widths of the width study: the narrowest device, the first sizes' width and a wider one
WIDTHS = ("narrowest", 0.30, 0.50)
# 0.4 of the kit's 292 ps for the same function (Yosys and ABC onto sg13g2_stdcell, OpenSTA, typ)
DELAY_LIMIT_NS = 0.117
SLEW_NS = 0.05
LOAD_PF = 0.005
SENSE_BASE = 0.50


def limits(kit, template, narrowest=None):
    """The narrowest device the layout generator draws (a contact across the active area, Cnt.a + 2 Cnt.c,
    which is wider than Act.a) and the heights of the template's device bands."""
    bands = template["bands"]
    contacted = round(kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c"), 3)
    return Limits(narrowest=narrowest or max(kit.rule("Act.a"), contacted),
                  widest_n=round(bands["nmos_top"] - bands["nmos_bottom"], 3),
                  widest_p=round(bands["pmos_top"] - bands["pmos_bottom"], 3))


def gate_limits(drawable, cell):
    """The input inverters' limits: a device of f fingers is f times as wide as its band holds."""
    return Limits(drawable.narrowest, drawable.widest_n * cell.fingers, drawable.widest_p * cell.fingers)


def corner_fits(corners, wn, wp, folder):
    """The fitted devices at every corner, and VIL and VIH of one sense inverter of equal drive at the
    typical corner, drawn once and so the same devices at every corner."""
    devices = fits.at_corners(fits.fit_devices, corners, folder / "devices", wn, wp)
    sense_wp = fits.equal_drive(devices[typical(corners).name], SENSE_BASE)
    senses = fits.at_corners(fits.sense_levels, corners, folder / "sense", SENSE_BASE, sense_wp)
    return devices, senses


def bound_fits(corners, devices, senses):
    return [Fit(corner.name, corner.vdd, devices[corner.name].vtn, devices[corner.name].vtp,
                devices[corner.name].mobility_ratio, senses[corner.name].vil, senses[corner.name].vih)
            for corner in corners]


def sense_pairs(drawable):
    pairs = []
    for s in geometric(drawable.r_low, drawable.r_high, S_POINTS):
        pair = pair_for(s, SENSE_BASE, drawable)
        if pair and pair not in pairs:
            pairs.append(pair)
    return pairs


def gate_runs(cell, sized, corners, folder, tag):
    """The gate at every size of sized and every corner, on one pool: sizes to corner name to its run."""
    jobs = [levels_job(cell, sizes, corner, folder / f"{tag}_{i:02d}_{corner.name}")
            for i, sizes in enumerate(sized) for corner in corners]
    found = {}
    for job, result in zip(jobs, spice.map_runs(run_levels, jobs)):
        found.setdefault(job.key[0], {})[job.key[1]] = result
    return found


def evaluate(cell, ratios, base, drawable, corners, trips, folder):
    """Every drawable ratio with its best sense inverter, from the gate's own runs at every corner."""
    # the sense inverter has one finger; trips holds the pairs of every narrowest device searched
    senses = [pair for pair in trips[corners[0].name] if min(pair) >= drawable.narrowest - 1e-9]
    sized = [Sizes(*pair, SENSE_BASE, SENSE_BASE) for pair in (pair_for(r, base, drawable) for r in ratios) if pair]
    if not sized:
        return []

    # W does not depend on the sense inverter, so one run of each ratio gives the levels for every pair
    levels = {sizes: {name: gap(run, cell) for name, run in by_corner.items()}
              for sizes, by_corner in gate_runs(cell, sized, corners, folder, "levels").items()}
    chosen = [Sizes(sizes.wn, sizes.wp, *best_sense(levels[sizes], trips, senses)[0]) for sizes in sized]

    # the gate again with its own sense inverter: its trip point, margins and static current
    runs_by = gate_runs(cell, chosen, corners, folder, "gate")
    found = []
    typ = typical(corners).name
    for sizes in chosen:
        by_corner = {}
        for corner in corners:
            result = runs_by[sizes][corner.name]
            alone = trips[corner.name][(sizes.sense_wn, sizes.sense_wp)]
            if abs(result.vtrip - alone) > TRIP_AGREEMENT:
                raise SizingError(f"{cell.name} at {corner.name}: the sense inverter trips at {result.vtrip:.4f} V in "
                                  f"the gate and {alone:.4f} V alone, more than {TRIP_AGREEMENT * 1e3:g} mV apart")
            below, at = gap(result, cell)
            by_corner[corner.name] = {"margin": dclevels.margins(below, at, result.vtrip).least,
                                      "below": below, "at": at, "vtrip": result.vtrip, "run": result}
        margin = min(v["margin"] for v in by_corner.values())
        found.append(Candidate(sizes, margin, static_current(runs_by[sizes][typ]), by_corner))
    return found


def search_gate(cell, corners, bound_fit_list, drawable, base, trips, folder):
    n = sum(cell.weights)
    per_corner, joint = both_corners(cell.T, n, bound_fit_list, drawable)
    outcome = {"cell": cell.name, "T": cell.T, "n": n, "weights": list(cell.weights), "base_wn": base,
               "bounds": {name: asdict(b) for name, b in per_corner.items()}, "joint": asdict(joint),
               "low": joint.low, "high": joint.high}
    outcome["linear"] = {fit.corner: {"r_min": outside_linear(fit, fit.vih) if cell.T > 1 else [],
                                      "r_max": outside_linear(fit, fit.vil) if cell.T < n else []}
                         for fit in bound_fit_list}
    outcome["printed_r_min"] = {fit.corner: printed_r_min(cell.T, n, fit) if cell.T > 1 else 0.0
                                for fit in bound_fit_list}
    inside = joint.low <= joint.high
    candidates = evaluate(cell, geometric(joint.low, joint.high, R_POINTS), base, drawable, corners, trips,
                          folder / "inside") if inside else []
    picked = choose(candidates) if candidates else None
    outcome["inside"] = [describe(c) for c in candidates]
    outcome["chosen"] = describe(picked) if picked else None
    if picked is None:
        wider = evaluate(cell, geometric(drawable.r_low, drawable.r_high, R_POINTS), base, drawable, corners, trips,
                         folder / "wider")
        outcome["wider"] = [describe(c) for c in wider]
        best = choose(wider)
        outcome["wider_chosen"] = describe(best) if best else None
    return outcome


def describe(candidate):
    return {"sizes": asdict(candidate.sizes), "r": candidate.sizes.r, "s": candidate.sizes.s,
            "margin": candidate.margin, "current": candidate.current,
            "corners": {name: {"margin": v["margin"], "below": v["below"], "at": v["at"], "vtrip": v["vtrip"],
                               "w": v["run"].w, "currents": v["run"].current}
                        for name, v in candidate.by_corner.items()}}


def netlist_file(cell, sizes, path):
    """The schematic of the sized cell as a subcircuit that ngspice reads with the kit's models."""
    sized_cell = variant(cell, sizes)
    body = dclevels.devices(schematic.netlist(sized_cell), cell.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f".subckt {cell.name} {' '.join(cell.ports)}", *body, ".ends", ""]))
    return path


def schematic_delay(cell, sizes, corner, waveform, folder):
    """The worst delay over every arc, side state and edge at the kit comparison point, on the schematic."""
    thresholds = {corner.name: Thresholds.from_kit(liberty.read_kit(kit_liberty(corner.name)))}
    sized = variant(cell, sizes)
    netlist = netlist_file(cell, sizes, folder / "netlist.spice")
    point = runs.Point(SLEW_NS, LOAD_PF)
    jobs = [Job("schematic", corner, arc, tuple((state, point) for state in arc.states), folder / arc.pin, "R")
            for arc in runs.arcs(sized)]
    done = spice.map_runs(lambda job: run_job(sized, netlist, job, waveform, thresholds), jobs)

    worst = None
    for job, results in zip(jobs, done):
        for result in results:
            for edge, figures in (("rise", result.rise), ("fall", result.fall)):
                if worst is None or figures.delay > worst[0]:
                    worst = (figures.delay, job.arc.pin, edge, result.state)
    return worst


def near_best(described, near=NEAR_BEST):
    """The described candidates within near of the best worst-corner margin, when that is positive."""
    if not described:
        return []
    best = max(c["margin"] for c in described)
    return [c for c in described if best > 0 and c["margin"] >= (1 - near) * best]


def timed_pick(cell, outcome, corner, waveform, folder):
    """Every ratio within 10 % of the best margin with its delay on the schematic at the comparison point,
    and the least static current among those whose delay meets the limit (None when none does)."""
    pool = outcome["inside"] or outcome.get("wider", [])
    close = near_best(pool)
    timed = []
    for i, candidate in enumerate(close):
        # a run that the characteriser's checks refuse leaves the candidate without a delay, and so unpicked
        try:
            delay = schematic_delay(cell, Sizes(**candidate["sizes"]), corner, waveform, folder / f"delay_{i:02d}")
        except CharacteriseError as error:
            timed.append({**candidate, "delay_ns": None, "delay_error": str(error)})
            continue
        timed.append({**candidate, "delay_ns": delay[0], "delay_arc": list(delay[1:])})
    meeting = [t for t in timed if t["delay_ns"] is not None and t["delay_ns"] <= DELAY_LIMIT_NS]
    pick = min(meeting, key=lambda t: (t["current"], -t["margin"])) if meeting else None
    return timed, pick


def width_study(cell, corners, bound_fit_list, drawable, narrowest, trips, waveform, folder):
    """At each NMOS width, the search and its timed pick; the study's pick is the least static current
    among the widths that the generator draws."""
    rows = []
    typ = typical(corners)
    for width in WIDTHS:
        # the Act.a row is searched with Act.a as the narrowest device, though the generator cannot draw it
        within = narrowest if width == "narrowest" else drawable
        base = within.narrowest if width == "narrowest" else width
        outcome = search_gate(cell, corners, bound_fit_list, within, base, trips, folder / f"width_{base:.3f}")
        timed, pick = timed_pick(cell, outcome, typ, waveform, folder / f"width_{base:.3f}")
        rows.append({"wn": base, "drawn": base >= drawable.narrowest - 1e-9, "search": outcome, "timed": timed,
                     "pick": pick})
    picks = [row for row in rows if row["pick"] and row["drawn"]]
    best = min(picks, key=lambda row: row["pick"]["current"]) if picks else None
    return {"rows": rows, "limit_ns": DELAY_LIMIT_NS, "near": NEAR_BEST,
            "picked_wn": best["wn"] if best else None, "picked": best["pick"] if best else None}


def sense_check(cell, final, corners, devices, drawable, folder):
    """The chosen sense inverter's VIL and VIH at every corner, the bounds again with them, and the margins
    of the chosen levels against them: W(T-1) - VIH and VIL - W(T)."""
    sizes = final["sizes"]
    levels = fits.at_corners(fits.sense_levels, corners, folder, sizes["sense_wn"], sizes["sense_wp"])
    found = {}
    for corner in corners:
        sense, fitted, c = levels[corner.name], devices[corner.name], final["corners"][corner.name]
        found[corner.name] = {"vil": sense.vil, "vih": sense.vih, "vtrip": sense.vtrip,
                              "below_vih": c["below"] - sense.vih, "vil_above": sense.vil - c["at"]}
    chosen_fits = [Fit(corner.name, corner.vdd, devices[corner.name].vtn, devices[corner.name].vtp,
                       devices[corner.name].mobility_ratio, levels[corner.name].vil, levels[corner.name].vih)
                   for corner in corners]
    per_corner, joint = both_corners(cell.T, sum(cell.weights), chosen_fits, gate_limits(drawable, cell))
    n = sum(cell.weights)
    linear = {fit.corner: {"r_min": outside_linear(fit, fit.vih) if cell.T > 1 else [],
                           "r_max": outside_linear(fit, fit.vil) if cell.T < n else []} for fit in chosen_fits}
    return {"corners": found, "bounds": {name: asdict(b) for name, b in per_corner.items()}, "joint": asdict(joint),
            "linear": linear}


def study(args):
    began = time.monotonic()
    build = Path(args.build)
    folder = build / "sizing" / "study"
    cells = read_cells(args.table, drawn_only=False)
    gates = [c for c in cells.values() if c.family == "threshold"]
    if args.cells:
        unknown = [name for name in args.cells if name not in cells or cells[name].family != "threshold"]
        if unknown:
            raise SizingError(f"no threshold gate {', '.join(unknown)} in {args.table}")
        gates = [cells[name] for name in args.cells]
    corners = list(read_corners(args.limits).values())
    try:
        kit, template = default_kit(), default_template()
        drawable = limits(kit, template)
        narrowest = limits(kit, template, narrowest=kit.rule("Act.a"))
    except (KitError, TemplateError) as error:
        raise SizingError(str(error)) from None
    reference = cells[REFERENCE]
    devices, senses = corner_fits(corners, reference.wn, reference.wp, folder / "fits")
    bound_fit_list = bound_fits(corners, devices, senses)
    second = {"constant_current_vt": fits.at_corners(fits.constant_current_vt, corners, folder / "vt_current",
                                                     reference.wn, reference.wp)}
    second["overdrive"] = {corner.name: fits.overdrive_currents(corner, devices[corner.name],
                                                                folder / "overdrive" / corner.name)
                           for corner in corners}
    pairs = list(dict.fromkeys(sense_pairs(drawable) + sense_pairs(narrowest)))
    trips = {corner.name: run_trips(corner, pairs, folder / "trips" / corner.name) for corner in corners}

    record = {"corners": [c.name for c in corners], "limits": asdict(drawable), "act_a": narrowest.narrowest,
              "fits": {name: asdict(f) for name, f in devices.items()},
              "senses": {name: asdict(s) for name, s in senses.items()},
              "bound_fits": [asdict(f) for f in bound_fit_list], "second": second, "gates": {}}
    widths = None
    if any(g.name == REFERENCE for g in gates):
        widths = width_study(reference, corners, bound_fit_list, gate_limits(drawable, reference),
                             gate_limits(narrowest, reference), trips, read_waveform(), folder)
        record["widths"] = widths
    base = widths["picked_wn"] if widths and widths["picked_wn"] else reference.wn
    record["base_wn"] = base
    waveform = read_waveform()
    for gate in gates:
        within = gate_limits(drawable, gate)
        done = [row for row in (widths or {}).get("rows", []) if gate.name == REFERENCE and row["wn"] == base]
        if done:
            outcome, timed, pick = done[0]["search"], done[0]["timed"], done[0]["pick"]
        else:
            outcome = search_gate(gate, corners, bound_fit_list, within, base, trips, folder / gate.name)
            timed, pick = timed_pick(gate, outcome, typical(corners), waveform, folder / gate.name)
        outcome.update(timed=timed, pick=pick, limits=asdict(within))
        # the width rule decides the reference gate; the others take the search's choice
        if gate.name == REFERENCE and widths and widths["picked"]:
            outcome["final"], outcome["final_rule"] = widths["picked"], "width"
        else:
            outcome["final"] = outcome["chosen"] or outcome.get("wider_chosen")
            outcome["final_rule"] = "search" if outcome["chosen"] else "wider"
        if outcome["final"]:
            outcome["sense_check"] = sense_check(gate, outcome["final"], corners, devices, drawable,
                                                 folder / gate.name / "sense")
        record["gates"][gate.name] = outcome
    record["seconds"] = round(time.monotonic() - began, 1)
    record["cores"] = spice.cores()
    out = build / "sizing" / "sizing.json"
    out.write_text(json.dumps(record, indent=1, default=str) + "\n")
    return record
