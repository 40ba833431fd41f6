#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

import numpy as np

from oltap import spice
from oltap.rings import falling, following, read_table, rising, within

spec = importlib.util.spec_from_file_location("ring_start", Path(__file__).with_name("ring_start.py"))
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

COPIES = 60
STEP = 0.03
SECOND = 40.0
STOP = 80.0


def deck():
    text = study.DECK.read_text()
    head = text[:text.index("vdd vdd 0 {vdd}")]
    lines = [head, "vdd vdd 0 {vdd}"]
    names = []
    ics = []
    for index in range(COPIES):
        rise = SECOND - 1 + STEP * index
        lines.append(f"vs{index} s{index} 0 pwl(0 0 2n 0 4n {{vdd}} 20n {{vdd}} 22n 0 {rise:.3f}n 0 {rise + 2:.3f}n {{vdd}})")
        lines.append(f"xr{index} q{index} qd{index} x{index} p{index} c{index} s{index} vdd 0 ringd")
        ics.append(f".ic v(q{index})=0 v(qd{index})=0 v(c{index})=0")
        names += [f"v(s{index})", f"v(q{index})", f"v(p{index})", f"v(c{index})"]
    lines += ics
    lines += [".control", f"tran 10p {STOP:g}n", "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt " + " ".join(names[:16])]
    lines += ["+ " + " ".join(names[start:start + 16]) for start in range(16, len(names), 16)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def classify(folder, vdd):
    table = read_table(folder / "sweep.txt")
    time = table["time"] * 1e9
    rows = []
    for index in range(COPIES):
        start = table[f"v(s{index})"]
        second = rising(time, start, vdd)[1]
        q = rising(time, table[f"v(q{index})"], vdd)
        before = np.diff(within(q, 10.0, 20.0))
        after = np.diff(within(q, second + 5.0, STOP))
        p_rise = rising(time, table[f"v(p{index})"], vdd)[1]
        clk = table[f"v(c{index})"]
        rises, falls = rising(time, clk, vdd), falling(time, clk, vdd)
        near = (falls > second - 3) & (falls < second + 5)
        lows = following(falls[near], rises)
        highs = following(rises[(rises > second - 3) & (rises < second + 5)], falls)
        last_fall = falls[falls < p_rise]
        ratio = np.mean(after) / np.mean(before) if len(after) else 0.0
        kind = "same" if abs(ratio - 1) < 0.1 else "doubled" if abs(ratio - 0.5) < 0.1 else "stopped" if ratio == 0 else "other"
        rows.append((index, second, p_rise, p_rise - last_fall[-1] if len(last_fall) else float("nan"),
                     ratio, kind, float(np.min(lows)), float(np.min(highs))))
    return rows


def main():
    out = Path(sys.argv[1])
    text = deck()
    finished = spice.run_corners(text, out, study.DECK.name, "sweep.txt", timeout=7200)
    for corner, wall in finished:
        print(f"corner {corner.name}, wall time {wall:.0f} s")
        print("copy second_rise_ns p_rise_ns p_after_clk_fall_ns period_ratio result least_clk_low_ns least_clk_high_ns")
        for row in classify(out / corner.name, corner.vdd):
            index, second, p_rise, gap, ratio, kind, low, high = row
            print(f"{index} {second:.3f} {p_rise:.3f} {gap:.3f} {ratio:.3f} {kind} {low:.3f} {high:.3f}")


if __name__ == "__main__":
    main()
