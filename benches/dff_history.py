"""dff_history: olt_dff_1's setup and hold times after a clocked history, against its Liberty.

signoff runs this once for each corner as the command of bench dff_history (signoff/oltap.toml). It reads
the corner's Liberty, lib/oltap_<corner>.lib, and finds the time that the extracted cell needs after each
history below: setup for D falling at the first two points of the table's index (the same slew on D and
on CLK), and setup for D rising and hold for both D edges at the first point. A setup or hold time is the
Liberty header's: the offset between the 50 % crossings of D and CLK at which clock-to-Q has grown by 10 %
over its value with D settled 0.5 ns beyond the capturing edge, with the same history. It is found by 12
bisection steps between 0.5 ns and -0.1 ns. The bench has its own bisection and offset check rather than
the characteriser's, so that a fault there cannot move the Liberty and this figure alike. D and CLK are
ideal sources shaped by [models] waveform, and Q carries 5 fF.

In each history the first rising edge of CLK stores the level that Q leaves at the capturing edge:
- clock: four cycles of a 1.5 ns clock (the block's period) at half duty, and the fifth rising edge
  captures;
- high: CLK high for 200 ns, then low for 0.75 ns before the capturing edge.
Where a whole clock edge lasts longer than 0.75 ns (at the second point), each phase of 0.75 ns is
stretched to one edge's length, so that no two edges of CLK overlap. For setup, D changes once, before
the capturing edge. For hold, D takes the level to be captured 0.3 ns after the rising edge before the
capturing one, as a flip-flop's output would, and leaves it again after the capturing edge.

The netlist is $SIGNOFF_NETLIST, with the models, temperature and supply of $SIGNOFF_HEADER. In that
netlist the n-well of this tapless cell is an inner net that nothing ties, where a row's olt_tap ties it
to VDD. Run once outside signoff on build/extracted/olt_dff_1.spice, the netlist of `signoff extract` with
the n-well on VDD that `oltap characterise` reads, this bench printed the same setup times for D falling
and clock-to-Q to 0.01 ps at both corners.

For each case and point it prints KIND_EDGE_needed_ps_K, the larger time over the histories,
KIND_EDGE_liberty_ps_K, the table's entry, and KIND_EDGE_error_K, the difference between them over the
larger of 5 % of the needed time's size and 2 ps, which must not pass 1 (setup_fall_error_1, for one).
Any failed run, a missing file or a missing table exits non-zero with one line.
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
SHARE, FLOOR_PS = 0.05, 2.0
START_NS = 0.3
PERIOD_NS, CYCLES = 1.5, 4
HIGH_NS, LOW_NS = 200.0, 0.75
TAKEN_NS = 0.3
AFTER_NS = 1.5
TIMEOUT = 600

# (kind, D's edge at the measured event): the index points run, from the first
CASES = {("setup", "fall"): 2, ("setup", "rise"): 1, ("hold", "rise"): 1, ("hold", "fall"): 1}
TABLES = {"setup": "setup_rising", "hold": "hold_rising"}
HISTORIES = ("clock", "high")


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


def stored_of(kind, edge):
    """Q's level that the history stores and the capturing edge changes: for setup D's level before its
    edge, for hold the other level than the one D keeps until its edge."""
    return int(edge == "fall") if kind == "setup" else int(edge == "rise")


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


def data_edges(kind, edge, edges, capture, offset):
    """D's (rising, 50 % crossing ns) edges: setup's one edge `offset` before the capturing edge, or hold's
    edge to the captured level after the last rising edge before it and its edge away `offset` after it."""
    rising = edge == "rise"
    if kind == "setup":
        return [(rising, capture - offset)]
    last = max(at for up, at in edges if up)
    return [(not rising, last + TAKEN_NS), (rising, capture + offset)]


def deck(header, netlist, vdd, clock, stored):
    level = stored * vdd
    return "\n".join([f"* dff_history: {CELL} after a clocked history", f".include {header}", f".include {netlist}",
                      f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", f"vclk CLK 0 pwl({source_pwl(clock, vdd)})",
                      f"vd D 0 pwl(0 {level:g} 1n {level:g})", f"xdut D CLK Q VDD VSS {CELL}", f"cload Q 0 {LOAD_PF:g}p",
                      ".end", ""])


def needed(kind, edge, history, header, netlist, folder, vdd, waveform, thresholds, d_slew, clock_slew):
    """The setup or hold time in ns after one history at one point, and the clock-to-Q with D settled."""
    stored = stored_of(kind, edge)
    edges, capture = clock_edges(history, duration(waveform, clock_slew, thresholds))
    clock = levels(0, [placed(waveform, clock_slew, thresholds, rising, at) for rising, at in edges]
                   + [placed(waveform, clock_slew, thresholds, True, capture)])
    end = capture + AFTER_NS
    rising = edge == "rise"
    clock_mid = thresholds.input_rise * vdd
    data_mid = (thresholds.input_rise if rising else thresholds.input_fall) * vdd
    q_mid = (thresholds.output_fall if stored else thresholds.output_rise) * vdd
    q_sense = "fall" if stored else "rise"
    # for hold, D's first edge goes the other way, so the measured edge is the first of its sense
    data_sense = "rise" if rising else "fall"
    skew = "tclock - tdata" if kind == "setup" else "tdata - tclock"
    settled = f"qend < {0.1 * vdd:g}" if stored else f"qend > {0.9 * vdd:g}"
    with spice.Session(deck(header, netlist, vdd, clock, stored), folder, timeout=TIMEOUT) as session:

        def run(offset):
            data = levels(stored, [placed(waveform, d_slew, thresholds, up, at)
                                   for up, at in data_edges(kind, edge, edges, capture, offset)])
            return result(session.command(
                "destroy all", f"alter @vd[pwl] = [ {source_pwl(data, vdd)} ]",
                f"tran {STEP_NS:g}n {end:.6g}n 0 {STEP_NS:g}n",
                f"meas tran qend find v(Q) at={end - 2 * STEP_NS:.6g}n",
                f"meas tran qbefore find v(Q) at={capture - SETTLED_NS - 0.05:.6g}n",
                f"meas tran tclock when v(CLK)={clock_mid:.6g} rise=last",
                f"meas tran tdata when v(D)={data_mid:.6g} {data_sense}=1",
                f"if {settled}", f"meas tran tq when v(Q)={q_mid:.6g} {q_sense}=last", "else", "let tq = tclock", "end",
                # differences are taken inside ngspice, since echo keeps six digits of times near 200 ns
                f"let skew = {skew}", "let delay = tq - tclock",
                "echo \"H $&qend $&qbefore $&skew $&delay\""), offset, vdd, stored, f"dff_history: {folder}")

        return bisect(run, f"dff_history: {folder}")


def result(printed, offset, vdd, stored, where):
    """(captured, clock-to-Q ns) from the line that one run prints; Q must hold the stored level before the
    edge and leave it to be captured."""
    rows = [line.split()[1:] for line in printed.splitlines() if line.startswith("H ")]
    here = f"{where}, offset {offset:.4f} ns"
    try:
        (qend, qbefore, skew, delay), = [[float(value) for value in row] for row in rows]
    except ValueError:
        raise BenchError(f"{here}: no single result line of four numbers") from None
    if abs(qbefore - stored * vdd) > 0.1 * vdd:
        raise BenchError(f"{here}: Q is {qbefore:.3g} V before the capturing edge, where the history stores "
                         f"{stored * vdd:g} V")
    if abs(skew * 1e9 - offset) > 1e-4:
        raise BenchError(f"{here}: D and CLK cross {skew * 1e9:.5f} ns apart")
    captured = abs(qend - (1 - stored) * vdd) < 0.1 * vdd
    return captured, delay * 1e9 if captured else None


def bisect(run, where):
    """(time ns, clock-to-Q ns with D settled): the least offset, to STEPS bisections, at which the cell
    captures with a clock-to-Q no more than PUSH_OUT over the settled one. run(offset) gives (captured,
    clock-to-Q ns or None)."""
    captured, reference = run(SETTLED_NS)
    if not captured:
        raise BenchError(f"{where}: D settled {SETTLED_NS} ns beyond the edge is not captured")
    limit = reference * (1 + PUSH_OUT)
    captured, delay = run(UNSAFE_NS)
    if captured and delay <= limit:
        raise BenchError(f"{where}: D {-UNSAFE_NS} ns on the wrong side of the edge still passes")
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
    """The larger time in ns of {history: (time, clock-to-Q)}."""
    if not found:
        raise BenchError("dff_history: no history was run")
    return max(time for time, _ in found.values())


def error_share(given_ps, needed_ps):
    """The Liberty's error against the needed time, over the allowance of SHARE of its size or FLOOR_PS."""
    return abs(given_ps - needed_ps) / max(SHARE * abs(needed_ps), FLOOR_PS)


def table_of(path, kind, edge, points):
    """The cell's setup_rising or hold_rising table of D against CLK for one D edge in one Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"dff_history: {path} missing")
    model = liberty.read_model(path.read_text(), path)
    key = (CELL, "D", "CLK", TABLES[kind], f"{edge}_constraint")
    if key not in model["constraints"]:
        raise BenchError(f"dff_history: {path}: {CELL} has no {TABLES[kind]} {edge}_constraint of D against CLK")
    table = model["constraints"][key]
    if len(table.index_1) < points or len(table.index_2) < points:
        raise BenchError(f"dff_history: {path}: the {TABLES[kind]} {edge}_constraint table of {CELL} has fewer than "
                         f"{points} points on an index")
    return table


def main():
    corner, header, netlist, folder, vdd = environment()
    path = ROOT / "lib" / f"oltap_{corner}.lib"
    tables = {case: table_of(path, *case, points) for case, points in CASES.items()}
    thresholds = Thresholds.from_kit(liberty.read_kit(path))
    waveform = read_waveform()
    for (kind, edge), points in CASES.items():
        table = tables[kind, edge]
        for number in range(1, points + 1):
            d_slew, clock_slew = table.index_1[number - 1], table.index_2[number - 1]
            name = f"{kind}_{edge}"
            found = {history: needed(kind, edge, history, header, netlist, folder / f"{name}_{history}_{number}", vdd,
                                     waveform, thresholds, d_slew, clock_slew) for history in HISTORIES}
            needed_ps = worst(found) * 1e3
            given = liberty.entry(table, d_slew, clock_slew, str(path)) * 1e3
            for history, (time, reference) in found.items():
                print(f"* {kind} D {edge}, point {number} (D {d_slew:g} ns, CLK {clock_slew:g} ns), history {history}: "
                      f"{time * 1e3:.2f} ps, clock-to-Q with D settled {reference * 1e3:.2f} ps")
            print(f"{name}_needed_ps_{number} = {needed_ps:.3f}")
            print(f"{name}_liberty_ps_{number} = {given:.3f}")
            print(f"{name}_error_{number} = {error_share(given, needed_ps):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CharacteriseError, spice.SpiceError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
