"""dff_history: olt_dff_1's setup time for D falling after a clocked history, against its Liberty.

signoff runs this once for each corner as the command of bench dff_history (signoff/oltap.toml). It reads
the corner's Liberty, lib/oltap_<corner>.lib, and at the first two points of the setup_rising
fall_constraint table's index (the same slew on D and on CLK) finds the setup time that the extracted cell
needs after each history below. The setup time is the Liberty header's: the offset between the 50 %
crossings of D and CLK at which clock-to-Q has grown by 10 % over its value with D settled 0.5 ns before
the capturing edge, with the same history. It is found by 12 bisection steps between 0.5 ns and
-0.1 ns. D and CLK are ideal sources shaped by [models] waveform, and Q carries 5 fF.

The histories start with CLK low and D high, so that the first rising edge of CLK stores a 1:
- clock: four cycles of a 1.5 ns clock (the block's period) at half duty, and the fifth rising edge
  captures;
- high: CLK high for 200 ns, then low for 0.75 ns before the capturing edge.
Where a whole clock edge lasts longer than 0.75 ns (at the second point), each phase of 0.75 ns is
stretched to one edge's length, so that no two edges of CLK overlap.
D falls once, before the capturing edge, which must store the 0.

The netlist is $SIGNOFF_NETLIST, with the models, temperature and supply of $SIGNOFF_HEADER. In that
netlist the n-well of this tapless cell is an inner net that nothing ties, where a row's olt_tap ties it
to VDD. Run once outside signoff on build/extracted/olt_dff_1.spice, the netlist of `signoff extract` with the n-well
on VDD that `oltap characterise` reads, this bench printed the same setup times and clock-to-Q to 0.01 ps
at both corners.

For each point k (1 and 2) it prints setup_fall_needed_ps_k, the larger needed setup time over the
histories, setup_fall_liberty_ps_k, the table's entry, and setup_fall_error_k, the difference between
them over the larger of 5 % of the needed time and 2 ps, which must not pass 1. Any failed run, a missing
file or a missing table exits non-zero with one line.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oltap import spice  # noqa: E402
from oltap.characterise import CharacteriseError, liberty  # noqa: E402
from oltap.characterise.setup import read_waveform  # noqa: E402
from oltap.characterise.stimulus import Thresholds, duration, levels, placed, source_pwl  # noqa: E402

CELL = "olt_dff_1"
LOAD_PF = 0.005
PUSH_OUT = 0.10
SETTLED_NS = 0.5
UNSAFE_NS = -0.1
STEPS = 12
STEP_NS = 0.01
POINTS = 2
SHARE, FLOOR_PS = 0.05, 2.0
START_NS = 0.3
PERIOD_NS, CYCLES = 1.5, 4
HIGH_NS, LOW_NS = 200.0, 0.75
AFTER_NS = 1.5
TIMEOUT = 600


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"dff_history: {', '.join(missing)} not set; signoff runs this bench")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"dff_history: SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number") from None
    paths = [Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"dff_history: {path} missing")
    return os.environ["SIGNOFF_CORNER"], *paths, Path(os.environ["SIGNOFF_DIR"]), vdd


def clock_edges(history, edge_ns):
    """(clock's (rising, 50 % crossing ns) edges before the capturing edge, the capturing edge's crossing).

    A phase is never shorter than a whole clock edge (edge_ns), so that no two edges overlap."""
    phase = max(PERIOD_NS / 2, edge_ns)
    if history == "clock":
        edges = []
        for cycle in range(CYCLES):
            rise = START_NS + cycle * 2 * phase
            edges += [(True, rise), (False, rise + phase)]
        return edges, START_NS + CYCLES * 2 * phase
    if history == "high":
        return [(True, START_NS), (False, START_NS + HIGH_NS)], START_NS + HIGH_NS + max(LOW_NS, edge_ns)
    raise BenchError(f"dff_history: no history {history!r}")


def deck(header, netlist, vdd, clock):
    return "\n".join([f"* dff_history: {CELL} after a clocked history", f".include {header}", f".include {netlist}",
                      f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", f"vclk CLK 0 pwl({source_pwl(clock, vdd)})",
                      f"vd D 0 pwl(0 {vdd:g} 1n {vdd:g})", f"xdut D CLK Q VDD VSS {CELL}", f"cload Q 0 {LOAD_PF:g}p",
                      ".end", ""])


def needed(history, header, netlist, folder, vdd, waveform, thresholds, d_slew, clock_slew):
    """The setup time in ns after one history at one point, and the clock-to-Q with D settled."""
    edges, capture = clock_edges(history, duration(waveform, clock_slew, thresholds))
    clock = levels(0, [placed(waveform, clock_slew, thresholds, rising, at) for rising, at in edges]
                   + [placed(waveform, clock_slew, thresholds, True, capture)])
    end = capture + AFTER_NS
    clock_mid, data_mid, q_mid = (thresholds.input_rise * vdd, thresholds.input_fall * vdd, thresholds.output_fall * vdd)
    with spice.Session(deck(header, netlist, vdd, clock), folder, timeout=TIMEOUT) as session:

        def run(offset):
            data = levels(1, [placed(waveform, d_slew, thresholds, False, capture - offset)])
            return result(session.command(
                "destroy all", f"alter @vd[pwl] = [ {source_pwl(data, vdd)} ]",
                f"tran {STEP_NS:g}n {end:.6g}n 0 {STEP_NS:g}n",
                f"meas tran qend find v(Q) at={end - 2 * STEP_NS:.6g}n",
                f"meas tran qbefore find v(Q) at={capture - SETTLED_NS - 0.05:.6g}n",
                f"meas tran tclock when v(CLK)={clock_mid:.6g} rise=last",
                f"meas tran tdata when v(D)={data_mid:.6g} fall=1",
                f"if qend < {0.1 * vdd:g}", f"meas tran tq when v(Q)={q_mid:.6g} fall=last", "else", "let tq = tclock", "end",
                # differences are taken inside ngspice, since echo keeps six digits of times near 200 ns
                "let skew = tclock - tdata", "let delay = tq - tclock",
                "echo \"H $&qend $&qbefore $&skew $&delay\""), offset, vdd, f"dff_history: {folder}")

        return bisect(run, f"dff_history: {folder}")


def result(printed, offset, vdd, where):
    """(captured, clock-to-Q ns) from the line that one run prints; Q must hold the 1 before the edge."""
    rows = [line.split()[1:] for line in printed.splitlines() if line.startswith("H ")]
    here = f"{where}, offset {offset:.4f} ns"
    try:
        (qend, qbefore, skew, delay), = [[float(value) for value in row] for row in rows]
    except ValueError:
        raise BenchError(f"{here}: no single result line of four numbers") from None
    if qbefore < 0.9 * vdd:
        raise BenchError(f"{here}: Q is {qbefore:.3g} V before the capturing edge, where the history stores a 1")
    if abs(skew * 1e9 - offset) > 1e-4:
        raise BenchError(f"{here}: D and CLK cross {skew * 1e9:.5f} ns apart")
    captured = qend < 0.1 * vdd
    return captured, delay * 1e9 if captured else None


def bisect(run, where):
    """(setup ns, clock-to-Q ns with D settled): the least offset, to STEPS bisections, at which the cell
    captures with a clock-to-Q no more than PUSH_OUT over the settled one. run(offset) gives (captured,
    clock-to-Q ns or None)."""
    captured, reference = run(SETTLED_NS)
    if not captured:
        raise BenchError(f"{where}: D settled {SETTLED_NS} ns before the edge is not captured")
    limit = reference * (1 + PUSH_OUT)
    captured, delay = run(UNSAFE_NS)
    if captured and delay <= limit:
        raise BenchError(f"{where}: D {-UNSAFE_NS} ns after the edge still passes")
    good, bad = SETTLED_NS, UNSAFE_NS
    for _ in range(STEPS):
        middle = (good + bad) / 2
        captured, delay = run(middle)
        if captured and delay <= limit:
            good = middle
        else:
            bad = middle
    return good, reference


def worst(found):
    """The larger setup time in ns of {history: (setup, clock-to-Q)}."""
    if not found:
        raise BenchError("dff_history: no history was run")
    return max(setup for setup, _ in found.values())


def error_share(given_ps, needed_ps):
    """The Liberty's error against the needed time, over the allowance of SHARE of it or FLOOR_PS."""
    return abs(given_ps - needed_ps) / max(SHARE * needed_ps, FLOOR_PS)


def setup_table(path):
    """The setup_rising fall_constraint table of the cell's D against CLK in one Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"dff_history: {path} missing")
    model = liberty.read_model(path.read_text(), path)
    key = (CELL, "D", "CLK", "setup_rising", "fall_constraint")
    if key not in model["constraints"]:
        raise BenchError(f"dff_history: {path}: {CELL} has no setup_rising fall_constraint of D against CLK")
    table = model["constraints"][key]
    if len(table.index_1) < POINTS or len(table.index_2) < POINTS:
        raise BenchError(f"dff_history: {path}: the setup_rising fall_constraint table of {CELL} has fewer than "
                         f"{POINTS} points on an index")
    return table


def main():
    corner, header, netlist, folder, vdd = environment()
    path = ROOT / "lib" / f"oltap_{corner}.lib"
    table = setup_table(path)
    thresholds = Thresholds.from_kit(liberty.read_kit(path))
    waveform = read_waveform()
    for number in range(1, POINTS + 1):
        d_slew, clock_slew = table.index_1[number - 1], table.index_2[number - 1]
        found = {history: needed(history, header, netlist, folder / f"{history}_{number}", vdd, waveform, thresholds,
                                 d_slew, clock_slew) for history in ("clock", "high")}
        needed_ps = worst(found) * 1e3
        given = liberty.entry(table, d_slew, clock_slew, str(path)) * 1e3
        for history, (setup, reference) in found.items():
            print(f"* point {number} (D {d_slew:g} ns, CLK {clock_slew:g} ns), history {history}: setup "
                  f"{setup * 1e3:.2f} ps, clock-to-Q with D settled {reference * 1e3:.2f} ps")
        print(f"setup_fall_needed_ps_{number} = {needed_ps:.3f}")
        print(f"setup_fall_liberty_ps_{number} = {given:.3f}")
        print(f"setup_fall_error_{number} = {error_share(given, needed_ps):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CharacteriseError, spice.SpiceError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
