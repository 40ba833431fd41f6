from pathlib import Path

from .. import spice
from ..cells import read_cells
from ..kit import Kit
from . import CharacteriseError, runs
from .library import cell_size, wire_capacitance
from .setup import check_waveform, pick_corners, read_corners

SHARES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99)
STAGES = 4
SHAPED = 2
DRIVE_SLEW_NS = 0.05
STEP_NS = 0.0005
PERIOD_NS = 4.0


def chain_deck(cell, netlist, corner, pin, state, wire_pf):
    """A chain of STAGES cells joined on `pin`, the others tied to `state`, each output loaded by its wire."""
    lines = runs.preamble(f"oltap waveform {cell.name} at {corner.name}", cell, netlist, corner)
    ramp = DRIVE_SLEW_NS / 0.6
    lines += [f"vin n0 0 pwl(0 0 0.2n 0 {0.2 + ramp:.6g}n {corner.vdd:g} {0.2 + PERIOD_NS:.6g}n {corner.vdd:g} "
              f"{0.2 + PERIOD_NS + ramp:.6g}n 0)"]
    lines += [f"vtie_high high 0 {corner.vdd:g}", "vtie_low low 0 0"]
    for stage in range(1, STAGES + 1):
        nets = {p: ("high" if state[p] else "low") for p in state}
        nets[pin] = f"n{stage - 1}"
        nets[cell.output] = f"n{stage}"
        ports = [nets.get(p, p) for p in cell.ports]
        lines += [f"x{stage} {' '.join(ports)} {cell.name}", f"cwire{stage} n{stage} 0 {wire_pf:.6g}p"]
    lines += ["", ".control", f"tran {STEP_NS}n {2 * PERIOD_NS + 0.4:.6g}n 0 {STEP_NS}n"]
    node = f"n{SHAPED}"
    for edge in ("rise", "fall"):
        for number, share in enumerate(SHARES):
            level = share if edge == "rise" else 1 - share
            lines += [f"meas tran {edge}{number} when v({node})={level * corner.vdd:.6g} {edge}=1"]
    names = [f"{edge}{number}" for edge in ("rise", "fall") for number in range(len(SHARES))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def normalised(times):
    """Times at SHARES, shifted and scaled so that 20 to 80 % takes one unit, with ends at 0 and 1 added."""
    at = dict(zip(SHARES, times))
    span = at[0.8] - at[0.2]
    if span <= 0:
        raise CharacteriseError("the simulated edge does not rise from 20 to 80 % of the swing")
    first = at[SHARES[0]] - (at[SHARES[1]] - at[SHARES[0]]) * SHARES[0] / (SHARES[1] - SHARES[0])
    last = at[SHARES[-1]] + (at[SHARES[-1]] - at[SHARES[-2]]) * (1 - SHARES[-1]) / (SHARES[-1] - SHARES[-2])
    points = [(first, 0.0), *((at[s], s) for s in SHARES), (last, 1.0)]
    return [((t - first) / span, s) for t, s in points]


def measure(cell, netlist, corner, pin, state, wire_pf, folder):
    deck, names = chain_deck(cell, netlist, corner, pin, state, wire_pf)
    values = spice.parse(spice.run(deck, folder), names)
    rise = normalised([values[f"rise{n}"] for n in range(len(SHARES))])
    fall = normalised([values[f"fall{n}"] for n in range(len(SHARES))])
    mean = [(round((r[0] + f[0]) / 2, 4), r[1]) for r, f in zip(rise, fall)]
    check_waveform([[t, s] for t, s in mean], f"{cell.name} edge at {corner.name}")
    return mean, rise, fall


def main(args):
    cells = read_cells(args.table)
    if args.cell not in cells or cells[args.cell].family != "threshold":
        raise CharacteriseError(f"cell table {args.table} has no logic row {args.cell}")
    cell = cells[args.cell]
    corner = pick_corners(read_corners(args.limits), [args.corner], args.limits)[0]
    build = Path(args.build)
    netlist = build / "extracted" / f"{cell.name}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{cell.name}: extracted netlist missing: {netlist} (run signoff extract first)")
    width, height = cell_size(build / "lef" / f"{cell.name}.lef")
    arc = runs.arcs(cell)[0]
    state = arc.states[[runs.state_name(s) for s in arc.states].index(args.state)] if args.state else arc.states[0]
    mean, rise, fall = measure(cell, netlist, corner, arc.pin, state, wire_capacitance(Kit(), width + height),
                               build / "waveform")
    print(f"# {cell.name} output edge into the next stage's {arc.pin} and its wire at {corner.name}, "
          f"{runs.state_name(state)}, mean of rise and fall")
    print("waveform = [" + ", ".join(f"[{t:g}, {s:g}]" for t, s in mean) + "]")
