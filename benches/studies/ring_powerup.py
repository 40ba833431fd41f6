#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from oltap import spice
from oltap.rings import MID, RingError, column, expect_edges, falling, following, period, read_table, rising, within

DECK = Path(__file__).resolve().parent / "ring_powerup.sp"
DATA = "ring_powerup.txt"
MAX_STEP = 2e-12
LONGEST = 200e-9

# a run at the slow corner takes under an hour on one core, so three hours means it has hung
TIMEOUT = 10800

RAMPS = (("1", 1e-9), ("10", 10e-9))
STATES = tuple(f"{q}{qd1}{qd2}" for q in "01" for qd1 in "01" for qd2 in "01")
LOWS = (("r0p2", 0.2e-9), ("r0p5", 0.5e-9), ("r1", 1e-9), ("r2", 2e-9), ("r5", 5e-9))

# each case ends 31 ns after start's falling edge crosses MID (1 ns of the 2 ns edge and 30 ns more), and its
# last 20 ns must hold no Q edge
AFTER = 31e-9
LAST = 20e-9
DRAINED = 10e-9
RUNS = 5
STOP_LOOPS = 3

# two transitions in the loop halve the mean Q period, so a band of 10 % on the mean tells one from two
RATE = 0.1


class StudyError(Exception):
    pass


def seconds(raw, what):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", raw.lower())
    if not found:
        raise StudyError(f"{DECK.name}: tran line, field {what}: {raw!r} is not a time")
    return float(found.group(1)) * scales.get(found.group(2), 1.0)


def transient(text):
    """Stop time and maximum step of the deck's one tran line, which must fix the step at MAX_STEP or less."""
    lines = [line.split() for line in text.splitlines() if line.strip().lower().startswith("tran ")]
    if len(lines) != 1:
        raise StudyError(f"{DECK.name}: {len(lines)} tran lines where the runner reads one")
    fields = lines[0]
    if len(fields) != 5:
        raise StudyError(f"{DECK.name}: tran line: {len(fields) - 1} fields where the runner reads step, stop, "
                         f"start and maximum step")
    stop, start, step = (seconds(fields[2], "stop"), seconds(fields[3], "start"), seconds(fields[4], "maximum step"))
    if start != 0:
        raise StudyError(f"{DECK.name}: tran line, field start: {fields[3]} where the runner needs 0")
    if not 0 < step <= MAX_STEP * (1 + 1e-9):
        raise StudyError(f"{DECK.name}: tran line, field maximum step: {fields[4]} is not above 0 and at most "
                         f"{MAX_STEP * 1e12:g} ps")
    if not 0 < stop < LONGEST:
        raise StudyError(f"{DECK.name}: tran line, field stop: {fields[2]} is not under {LONGEST * 1e9:g} ns")
    return stop, step


# measurement

def edges(time, value, vdd):
    return np.sort(np.concatenate([rising(time, value, vdd), falling(time, value, vdd)]))


def level(time, value, at, vdd):
    index = min(int(np.searchsorted(time, at)), len(time) - 1)
    return "1" if value[index] > MID * vdd else "0"


def start_edges(table, time, name, rises, falls, vdd, path):
    drive = column(table, f"v({name})", path)
    up = expect_edges(rising(time, drive, vdd), rises, f"v({name}) rising", path)
    down = expect_edges(falling(time, drive, vdd), falls, f"v({name}) falling", path)
    return up, down


def case_end(fall, time, path):
    end = fall + AFTER
    if end > time[-1] * (1 + 1e-9):
        raise StudyError(f"{path}: time ends at {time[-1] * 1e9:.3f} ns, before the case's end at "
                         f"{end * 1e9:.3f} ns")
    return end


def steady(found):
    """True where every interval lies within RATE of the mean."""
    return (found is not None and found.greatest <= found.mean * (1 + RATE)
            and found.least >= found.mean * (1 - RATE))


def transitions(found, reference):
    """How many transitions the loop carries, from the mean Q period against the one-transition period."""
    if found is None:
        return "none"
    ratio = found.mean / reference
    if abs(ratio - 1) <= RATE:
        return "one"
    if abs(ratio - 0.5) <= RATE:
        return "two"
    return f"other ({ratio:.3f} of the period)"


def runs(q_rises, start, end):
    """At least RUNS rising edges in [start, end), with neither end of the window waiting longer than the
    greatest interval inside it."""
    inside = within(q_rises, start, end)
    if len(inside) < RUNS:
        return False
    greatest = float(np.max(np.diff(inside)))
    return inside[0] - start <= greatest and end - inside[-1] <= greatest


def ring_vectors(table, name, path):
    return {node: column(table, f"v({node}_{name})", path) for node in ("q", "qd1", "qd2", "clk")}


def powerup(table, time, vdd, path):
    """Part 1: rings d and e through a supply ramp with start low, then high, then low."""
    found = {}
    for ramp, ramp_time in RAMPS:
        supply = column(table, f"v(vdd_{ramp})", path)
        reached = time[np.argmax(supply >= vdd * (1 - 1e-6))]
        if supply[-1] < vdd * (1 - 1e-6) or abs(reached - ramp_time) > 5e-12:
            raise StudyError(f"{path}: field v(vdd_{ramp}): reaches {vdd} V at {reached * 1e9:.3f} ns where the "
                             f"runner expects {ramp_time * 1e9:g} ns")
        (rise,), (fall,) = start_edges(table, time, f"start_{ramp}", 1, 1, vdd, path)
        end = case_end(fall, time, path)
        for kind in "de":
            vectors = ring_vectors(table, f"{kind}{ramp}", path)
            q = vectors["q"]
            q_rises = rising(time, q, vdd)
            q_edges = edges(time, q, vdd)
            found[(kind, ramp)] = {
                "state": "".join(level(time, vectors[node], ramp_time, vdd) for node in ("q", "qd1", "qd2")),
                "low": len(within(q_rises, ramp_time, rise)),
                "low_toggles": len(within(q_edges, ramp_time, rise)),
                "low_period": period(q_rises, ramp_time, rise),
                "high": len(within(q_rises, rise, fall)),
                "last": len(within(q_rises, end - LAST, end)),
                "period": period(q_rises, rise, fall),
                "runs": runs(q_rises, rise, fall),
                "window": (ramp_time, rise, fall, end),
            }
    return found


def states(table, time, vdd, reference, path):
    """Part 2: ring e from each set state of Q, Qd1 and Qd2 with the supply steady."""
    (rise,), (fall,) = start_edges(table, time, "start_s", 1, 1, vdd, path)
    end = case_end(fall, time, path)
    found = {}
    for state in STATES:
        vectors = ring_vectors(table, f"es{state}", path)
        at_zero = "".join(level(time, vectors[node], time[0], vdd) for node in ("q", "qd1", "qd2"))
        if at_zero != state:
            raise StudyError(f"{path}: ring es{state}: Q, Qd1, Qd2 read {at_zero} at time 0 where the deck sets "
                             f"{state}")
        q = vectors["q"]
        q_edges = edges(time, q, vdd)
        q_rises = rising(time, q, vdd)
        loop = np.concatenate([edges(time, vectors[node], vdd) for node in ("qd1", "qd2")])
        loop = loop[loop < rise]
        before = within(q_edges, 0.0, rise)
        qd1_edges = edges(time, vectors["qd1"], vdd)
        running = within(q_edges, rise, fall)
        delays = following(running, qd1_edges)
        after = within(q_edges, fall, end)
        found[state] = {
            "drained": len(within(q_edges, DRAINED, rise)),
            "last_q": float(before[-1]) if len(before) else None,
            "settled": float(np.max(loop)) if len(loop) else None,
            "clock": len(within(rising(time, vectors["clk"], vdd), 0.0, rise)),
            "period": period(q_rises, rise, fall),
            "runs": runs(q_rises, rise, fall),
            "loop": float(np.mean(delays)) if len(delays) else None,
            "before_fall": float(fall - running[-1]) if len(running) else None,
            "stop": float(after[-1] - fall) if len(after) else None,
            "last": len(within(q_edges, end - LAST, end)),
        }
        found[state]["transitions"] = transitions(found[state]["period"], reference)
    return found


def restarts(table, time, vdd, reference, path):
    """Part 3: ring e with start high, low for a short time, and high again."""
    found = {}
    for name, low in LOWS:
        (first, second), (fall,) = start_edges(table, time, f"start_{name}", 2, 1, vdd, path)
        if abs((second - fall) - low) > 0.02e-9:
            raise StudyError(f"{path}: field v(start_{name}): low for {(second - fall) * 1e9:.3f} ns at MID where "
                             f"the runner expects {low * 1e9:g} ns")
        buffered = column(table, f"v(startb_e{name})", path)
        buffered_falls = falling(time, buffered, vdd)
        buffered_rises = rising(time, buffered, vdd)
        widths = following(within(buffered_falls, fall, second + 1e-9), buffered_rises)
        vectors = ring_vectors(table, f"e{name}", path)
        q = vectors["q"]
        q_rises = rising(time, q, vdd)
        q_edges = edges(time, q, vdd)
        end = time[-1]
        first_run = period(q_rises, first, fall)
        after = period(q_rises, second, end)
        low_edges = within(q_edges, fall, second)
        qd2_edges = edges(time, vectors["qd2"], vdd)
        qd2_low = within(qd2_edges, fall, second)
        found[name] = {
            "low": low,
            "buffered": float(widths[0]) if len(widths) else None,
            "first": transitions(first_run, reference) if runs(q_rises, first, fall) else "not running",
            "low_edges": len(low_edges),
            "last_q": float(low_edges[-1] - fall) if len(low_edges) else None,
            "last_qd2": float(qd2_low[-1] - fall) if len(qd2_low) else None,
            "drained": len(within(q_edges, 0.0, second)) == len(within(qd2_edges, 0.0, second)),
            "after": after,
            "transitions": transitions(after, reference) if runs(q_rises, second, end) else
            ("none" if after is None else "not running through"),
            "steady": steady(after),
        }
    return found


def study(path, vdd, stop):
    table = read_table(path)
    time = table[next(iter(table))]
    if time[-1] < stop * (1 - 1e-6):
        raise StudyError(f"{path}: time ends at {time[-1] * 1e9:.3f} ns where the deck runs to {stop * 1e9:.3f} ns")
    first = powerup(table, time, vdd, path)
    reference_period = first[("e", "1")]["period"]
    if reference_period is None:
        raise StudyError(f"{path}: ring e1 has fewer than two Q rises while start is high, so there is no "
                         f"reference period")
    reference = reference_period.mean
    return first, reference, states(table, time, vdd, reference, path), restarts(table, time, vdd, reference, path)


# verdicts

def verdicts(first, second):
    checks = []
    for ramp, _ in RAMPS:
        ring = first[("e", ramp)]
        checks.append((f"ring e, {ramp} ns ramp: no Q rise while start is low after the ramp", ring["low"] == 0))
        checks.append((f"ring e, {ramp} ns ramp: runs through the high window at one rate",
                       ring["runs"] and steady(ring["period"])))
        checks.append((f"ring e, {ramp} ns ramp: no Q rise in the last {LAST * 1e9:g} ns", ring["last"] == 0))
    for state, ring in second.items():
        checks.append((f"ring e, state {state}: no Q edge from {DRAINED * 1e9:g} ns while start is low",
                       ring["drained"] == 0))
        checks.append((f"ring e, state {state}: runs through the high window with one transition at one rate",
                       ring["runs"] and ring["transitions"] == "one" and steady(ring["period"])))
        stopped = ring["stop"] is None or (ring["loop"] is not None and ring["stop"] <= STOP_LOOPS * ring["loop"])
        checks.append((f"ring e, state {state}: stops within {STOP_LOOPS} loop delays of start's fall", stopped))
        checks.append((f"ring e, state {state}: no Q edge in the last {LAST * 1e9:g} ns", ring["last"] == 0))
    return checks


# report

def ns(value):
    return "none" if value is None else f"{value * 1e9:.3f}"


def shown_period(found):
    if found is None:
        return "none"
    return f"mean {ns(found.mean)}, least {ns(found.least)}, greatest {ns(found.greatest)} over {found.count}"


def report(corner, first, reference, second, third, checks):
    lines = [f"corner {corner}, one-transition Q period {ns(reference)} ns (ring e, 1 ns ramp, start high)"]
    for (kind, ramp), ring in first.items():
        ramp_time, rise, fall, end = ring["window"]
        lines.append(f"powerup {corner} ring {kind} ramp {ramp} ns: Q Qd1 Qd2 {ring['state']} at ramp end; "
                     f"Q rises start low {ns(ramp_time)} to {ns(rise)} ns {ring['low']} "
                     f"(toggles {ring['low_toggles']}), start high to {ns(fall)} ns {ring['high']}, "
                     f"last {LAST * 1e9:g} ns to {ns(end)} ns {ring['last']}; low period "
                     f"{shown_period(ring['low_period'])} ns; high period {shown_period(ring['period'])} ns, one rate "
                     f"{'yes' if steady(ring['period']) else 'no'}")
    for state, ring in second.items():
        lines.append(f"state {corner} ring e {state}: Q edges with start low from {DRAINED * 1e9:g} ns "
                     f"{ring['drained']}, last Q edge with start low {ns(ring['last_q'])} ns, Qd1 and Qd2 settled "
                     f"{ns(ring['settled'])} ns, CLK rises with start low {ring['clock']}; start high "
                     f"{ring['transitions']}, period {shown_period(ring['period'])} ns, Q to Qd1 "
                     f"{ns(ring['loop'])} ns; last Q edge {ns(ring['before_fall'])} ns before start fell and "
                     f"{ns(ring['stop'])} ns after; Q edges in the last {LAST * 1e9:g} ns {ring['last']}")
    for name, ring in third.items():
        lines.append(f"restart {corner} ring e low {ns(ring['low'])} ns (startb low {ns(ring['buffered'])} ns): "
                     f"first run {ring['first']}; while start low Q edges {ring['low_edges']}, last Q edge "
                     f"{ns(ring['last_q'])} ns and last Qd2 edge {ns(ring['last_qd2'])} ns after start fell, loop "
                     f"drained before start rose {'yes' if ring['drained'] else 'no'}; after {ring['transitions']}, "
                     f"period {shown_period(ring['after'])} ns, one rate {'yes' if ring['steady'] else 'no'}")
    least = None
    for ring in sorted(third.values(), key=lambda ring: ring["low"], reverse=True):
        if ring["transitions"] != "one" or not ring["steady"]:
            break
        least = ring["low"]
    lines.append(f"restart {corner}: least low time from which every longer low time restarts with one transition "
                 f"{ns(least)} ns")
    for requirement, met in checks:
        lines.append(f"{'met' if met else 'UNMET'}: {corner}: {requirement}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="flip-flop ring power-up study at both corners")
    parser.add_argument("folder", type=Path, help="folder for one run folder a corner")
    args = parser.parse_args(argv)
    try:
        text = DECK.read_text()
        stop, step = transient(text)
        finished = spice.run_corners(text, args.folder, DECK.name, DATA, TIMEOUT)
        parts = [f"{spice.version()}, tran to {stop * 1e9:g} ns with maximum step {step * 1e12:g} ps"]
        failed = False
        for corner, wall in finished:
            first, reference, second, third = study(args.folder / corner.name / DATA, corner.vdd, stop)
            checks = verdicts(first, second)
            failed |= not all(met for _, met in checks)
            parts.append(report(corner.name, first, reference, second, third, checks) + f"\nwall time {wall:.0f} s")
    except (StudyError, RingError, spice.SpiceError) as error:
        print(f"ring_powerup: {error}".splitlines()[0], file=sys.stderr)
        return 1
    print("\n\n".join(parts))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
