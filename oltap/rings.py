from dataclasses import dataclass
from pathlib import Path

import numpy as np

LOW = 0.3
HIGH = 0.7
MID = 0.5
REST = 0.1


class RingError(Exception):
    pass


@dataclass(frozen=True)
class Period:
    count: int
    mean: float
    least: float
    least_index: int
    greatest: float
    greatest_index: int


# waveform table

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise RingError(f"{path}: row 1: no vector names")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise RingError(f"{path}: row 1: a vector name is repeated")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RingError(f"{path}: row {number}: {len(fields)} fields where the header names {len(names)}")
        row = []
        for name, raw in zip(names, fields):
            try:
                value = float(raw)
            except ValueError:
                raise RingError(f"{path}: row {number}, field {name}: {raw!r} is not a number") from None
            if not np.isfinite(value):
                raise RingError(f"{path}: row {number}, field {name}: {raw} is not finite")
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise RingError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise RingError(f"{path}: row {row}, field {names[0]}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(table, name, path):
    if name not in table:
        raise RingError(f"{path}: field {name}: not written")
    return table[name]


# edges

def rising(time, value, vdd):
    """Times at MID of every swing from LOW or below to HIGH or above, in fractions of vdd.

    A glitch that stays between LOW and HIGH is no edge.
    """
    low, high, mid = LOW * vdd, HIGH * vdd, MID * vdd
    edges = []
    armed = False
    below = None
    for index, sample in enumerate(value):
        if sample < mid:
            below = index
        if sample <= low:
            armed = True
        elif armed and sample >= high:
            start, end = below, below + 1
            fraction = (mid - value[start]) / (value[end] - value[start])
            edges.append(time[start] + fraction * (time[end] - time[start]))
            armed = False
    return np.array(edges)


def falling(time, value, vdd):
    return rising(time, vdd - np.asarray(value), vdd)


def within(edges, start, end):
    return edges[(edges >= start) & (edges < end)]


def expect_edges(edges, count, what, path):
    if len(edges) != count:
        raise RingError(f"{path}: field {what}: {len(edges)} edges where the deck gives {count}")
    return edges


def following(first, second):
    """For each time in first, the wait until the next time in second; times with none after them are dropped."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    places = np.searchsorted(second, first, side="right")
    kept = places < len(second)
    return second[places[kept]] - first[kept]


# period

def period(edges, start, end):
    """Intervals between the rising edges inside [start, end), or None with fewer than two.

    The indices count rising edges from 0 at the first of the whole run and name the edge that opens the interval.
    """
    edges = np.asarray(edges, dtype=float)
    inside = np.nonzero((edges >= start) & (edges < end))[0]
    if len(inside) < 2:
        return None
    intervals = np.diff(edges[inside])
    least, greatest = int(np.argmin(intervals)), int(np.argmax(intervals))
    return Period(len(intervals), float(np.mean(intervals)), float(intervals[least]), int(inside[least]),
                  float(intervals[greatest]), int(inside[greatest]))


def runs_through(edges, start, end, least_count):
    """True where at least least_count rising edges fall in [start, end) and neither end of the window waits longer
    than the greatest interval inside it, so a ring that starts late or stops early does not pass."""
    edges = np.asarray(edges, dtype=float)
    inside = within(edges, start, end)
    if len(inside) < max(least_count, 2):
        return False
    greatest = float(np.max(np.diff(inside)))
    return inside[0] - start <= greatest and end - inside[-1] <= greatest


# rest state

def check_rest(table, time, until, names, vdd, path):
    before = time < until
    if not np.any(before):
        raise RingError(f"{path}: no sample before {until * 1e9:.3f} ns")
    for name in names:
        peak = float(np.max(np.abs(column(table, name, path)[before])))
        if peak > REST * vdd:
            raise RingError(f"{path}: field {name}: {peak:.3f} V before {until * 1e9:.3f} ns, not at rest")
