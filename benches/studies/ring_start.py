#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from oltap import spice
from oltap.rings import (MID, RingError, check_rest, column, expect_edges, falling, following, period, read_table,
                         rising, runs_through, within)

DECK = Path(__file__).resolve().parent / "ring_start.sp"
DATA = "ring_start.txt"
TIMEOUT = 7200
RUNS = 20
HIGH_PERIODS = 20
AFTER_PERIODS = 100

# a second transition in the loop halves the mean Q period, while a start pulse that merges with a clock pulse
# only shortens one period, so the band is on the mean and is narrow enough to separate one transition from two
RATE = 0.1


@dataclass(frozen=True)
class Ring:
    name: str
    source: str
    pulse: str
    kind: str
    rises: int
    falls: int
    title: str


RINGS = [
    Ring("a", "start", "start", "core", 1, 1, "start ORed into CLK"),
    Ring("b", "start", "start", "core", 1, 1, "start on a spare input of the detector's OR"),
    Ring("c", "start", "pulse", "core", 1, 1, "start's rising edge made into a pulse one delay cell long"),
    Ring("s", "short", "short", "core", 1, 1, "start ORed into CLK, 300 ps start pulse"),
    Ring("d", "start", "pd", "d", 1, 1, "clock pulse from Qd1 and Qd2, start pulse ORed into CLK"),
    Ring("h", "starth", "ph", "held", 0, 0, "ring d with start high from power-up"),
] + [
    Ring(f"t{index}", f"startt{index}", f"pt{index}", "twice", 2, 1, "ring d with start high, low and high again")
    for index in range(8)
]


class StudyError(Exception):
    pass


def stop_time(text):
    matches = re.findall(r"^\s*tran\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise StudyError(f"{DECK.name}: {len(matches)} tran lines where the runner reads one")
    raw = matches[0].lower()
    scales = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    try:
        return float(raw[:-1]) * scales[raw[-1]] if raw[-1] in scales else float(raw)
    except ValueError:
        raise StudyError(f"{DECK.name}: tran stop {matches[0]!r} is not a number") from None


# measurement of one ring

def windows(time, drive, vdd):
    """Spans between start's edges at MID, each with start's level inside it."""
    cuts = np.sort(np.concatenate([rising(time, drive, vdd), falling(time, drive, vdd)]))
    bounds = [float(time[0])] + [float(cut) for cut in cuts] + [float(time[-1])]
    spans = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = (time >= start) & (time <= end)
        level = "high" if np.median(drive[inside]) > MID * vdd else "low"
        spans.append((start, end, level))
    return spans


def pulses(time, value, vdd):
    rises, falls = rising(time, value, vdd), falling(time, value, vdd)
    return [(float(rise), float(rise + width)) for rise, width in zip(rises, following(rises, falls))]


def measure(table, time, ring, vdd, path):
    drive = column(table, f"v({ring.source})", path)
    expect_edges(rising(time, drive, vdd), ring.rises, f"v({ring.source}) rising", path)
    expect_edges(falling(time, drive, vdd), ring.falls, f"v({ring.source}) falling", path)
    q = column(table, f"v(q{ring.name})", path)
    q_rises, q_falls = rising(time, q, vdd), falling(time, q, vdd)
    spans = windows(time, drive, vdd)
    if len(spans) > 1:
        nodes = [f"v(q{ring.name})", f"v(clk{ring.name})"]
        if ring.kind == "core":
            nodes.append(f"v(qd{ring.name})")
        elif ring.kind == "d":
            nodes.append(f"v(qd1{ring.name})")
        check_rest(table, time, spans[1][0], nodes, vdd, path)
    measured = []
    for start, end, level in spans:
        measured.append({
            "bounds": (start, end),
            "level": level,
            "toggles": len(within(q_rises, start, end)) + len(within(q_falls, start, end)),
            "period": period(q_rises, start, end),
            "runs": runs_through(q_rises, start, end, RUNS),
        })
    result = {"ring": ring, "windows": measured, "q_rises": q_rises,
              "pulses": pulses(time, column(table, f"v({ring.pulse})", path), vdd)}
    if ring.kind != "core":
        result["clock"] = clock_widths(time, column(table, f"v(clk{ring.name})", path), vdd)
    if ring.kind == "d":
        result["widths"] = widths(table, time, ring, vdd, path, q_rises, q_falls)
    return result


def clock_widths(time, clk, vdd):
    """Least CLK high and low times over the run, each with the time of the edge that opens it."""
    rises, falls = rising(time, clk, vdd), falling(time, clk, vdd)
    found = {}
    for level, first, second in (("high", rises, falls), ("low", falls, rises)):
        waits = following(first, second)
        if len(waits):
            index = int(np.argmin(waits))
            found[level] = (float(waits[index]), float(first[index]))
    return found


def widths(table, time, ring, vdd, path, q_rises, q_falls):
    """The two conditions on ring d's pulse widths, from the run."""
    name = ring.name
    p = pulses(time, column(table, f"v(p{name})", path), vdd)
    if not p:
        raise StudyError(f"{path}: field v(p{name}): no start pulse")
    p_rise, p_fall = p[0]
    x_rises = rising(time, column(table, f"v(x{name})", path), vdd)
    answers = x_rises[x_rises > p_rise]
    answer = float(answers[0]) if len(answers) else None

    clk = column(table, f"v(clk{name})", path)
    clk_rises, clk_falls = rising(time, clk, vdd), falling(time, clk, vdd)
    high = following(clk_rises, clk_falls)
    low = following(clk_falls, clk_rises)
    qd1 = column(table, f"v(qd1{name})", path)
    q_edges = np.sort(np.concatenate([q_rises, q_falls]))
    qd1_edges = np.sort(np.concatenate([rising(time, qd1, vdd), falling(time, qd1, vdd)]))
    loop = following(q_edges, qd1_edges)
    clock_to_q = following(clk_rises, q_edges)
    if not len(high) or not len(loop) or not len(low):
        return {"p": (p_rise, p_fall), "answer": answer, "high": None, "low": None, "loop": None,
                "clock_to_q": None}
    return {"p": (p_rise, p_fall), "answer": answer,
            "high": (float(np.min(high)), float(np.max(high))),
            "low": (float(np.min(low)), float(np.max(low))),
            "loop": (float(np.min(loop)), float(np.max(loop))),
            "clock_to_q": (float(np.min(clock_to_q)), float(np.max(clock_to_q)))}


def study(path, vdd, stop):
    table = read_table(path)
    time = table[next(iter(table))]
    if time[-1] < stop * (1 - 1e-6):
        raise StudyError(f"{path}: time ends at {time[-1] * 1e9:.3f} ns where the deck runs to {stop * 1e9:.3f} ns")
    return [measure(table, time, ring, vdd, path) for ring in RINGS]


# requirements on ring d and its copies

def same_rate(found, reference):
    return found is not None and abs(found.mean / reference - 1) <= RATE


def verdicts(results):
    """(requirement, met) for ring d, its start conditions and the twice-started copies at one corner."""
    by_name = {result["ring"].name: result for result in results}
    d = by_name["d"]
    checks = []
    started = d["windows"][1:]
    checks.append(("ring d runs through every window after start first rises",
                   all(window["runs"] for window in started)))
    after = d["windows"][-1]
    if after["period"] is None or not after["runs"]:
        return checks
    reference = after["period"].mean
    high = d["windows"][1]
    checks.append((f"ring d's high window holds at least {HIGH_PERIODS} periods",
                   high["bounds"][1] - high["bounds"][0] >= HIGH_PERIODS * reference))
    checks.append((f"ring d's window after start falls holds at least {AFTER_PERIODS} periods",
                   after["bounds"][1] - after["bounds"][0] >= AFTER_PERIODS * reference))
    checks.append(("ring d runs at one rate while start is high and after it falls",
                   same_rate(high["period"], reference)))

    width = d["widths"]
    checks.append(("ring d's start pulse ends before the first answering pulse",
                   width["answer"] is not None and width["p"][1] < width["answer"]))
    checks.append(("ring d's clock pulse is shorter than its loop delay",
                   width["high"] is not None and width["high"][1] < width["loop"][0]))

    for name, result in by_name.items():
        if result["ring"].kind != "twice":
            continue
        good = all(window["runs"] and same_rate(window["period"], reference) for window in result["windows"][1:])
        checks.append((f"ring {name} neither stops nor doubles", good))
    return checks


# report

def ns(seconds):
    return f"{seconds * 1e9:.4f}"


def shown_period(found, rises):
    if found is None:
        return "none"
    return (f"mean {ns(found.mean)}, least {ns(found.least)} at edge {found.least_index} "
            f"({ns(rises[found.least_index])} ns), greatest {ns(found.greatest)} at edge {found.greatest_index} "
            f"({ns(rises[found.greatest_index])} ns), over {found.count}")


def report(corner, results, checks):
    lines = [f"corner {corner}"]
    for result in results:
        ring = result["ring"]
        shown = ", ".join(f"{ns(end - start)}" for start, end in result["pulses"]) or "none"
        lines.append(f"ring {ring.name}: {ring.title}; start pulse width {shown} ns")
        for window in result["windows"]:
            start, end = window["bounds"]
            lines.append(f"  start {window['level']} {ns(start)} to {ns(end)} ns: Q toggles {window['toggles']}, "
                         f"runs through {'yes' if window['runs'] else 'no'}, "
                         f"Q period {shown_period(window['period'], result['q_rises'])}")
        if result.get("clock"):
            lines.append("  least CLK " + ", ".join(f"{level} {ns(width)} ns at {ns(at)} ns"
                                                   for level, (width, at) in result["clock"].items()))
        if "widths" in result:
            width = result["widths"]
            answer = "none" if width["answer"] is None else ns(width["answer"])
            lines.append(f"  start pulse {ns(width['p'][0])} to {ns(width['p'][1])} ns, "
                         f"first answering detector pulse {answer} ns")
            for key, label in (("high", "CLK high"), ("low", "CLK low"), ("loop", "Q to Qd1"),
                               ("clock_to_q", "CLK to Q")):
                value = width[key]
                lines.append(f"  {label} {'none' if value is None else ns(value[0]) + ' to ' + ns(value[1])} ns")
    for requirement, met in checks:
        lines.append(f"{'met' if met else 'UNMET'}: {requirement}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="flip-flop ring start study at both corners")
    parser.add_argument("folder", type=Path, help="folder for one run folder a corner")
    args = parser.parse_args(argv)
    try:
        text = DECK.read_text()
        stop = stop_time(text)
        finished = spice.run_corners(text, args.folder, DECK.name, DATA, TIMEOUT)
        shown = spice.version()
        parts = []
        failed = False
        for corner, wall in finished:
            results = study(args.folder / corner.name / DATA, corner.vdd, stop)
            checks = verdicts(results)
            failed |= not all(met for _, met in checks)
            parts.append(report(corner.name, results, checks) + f"\nwall time {wall:.0f} s")
    except (StudyError, RingError, spice.SpiceError) as error:
        print(f"ring_start: {error}".splitlines()[0], file=sys.stderr)
        return 1
    print(f"{shown}\n" + "\n\n".join(parts))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
