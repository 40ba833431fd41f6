from dataclasses import dataclass

from . import CharacteriseError


@dataclass(frozen=True)
class Thresholds:
    """Liberty's measurement points as shares of the swing, and the slew derate."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float

    @classmethod
    def from_kit(cls, kit):
        t = kit.thresholds
        return cls(t["input_threshold_pct_rise"] / 100, t["input_threshold_pct_fall"] / 100,
                   t["output_threshold_pct_rise"] / 100, t["output_threshold_pct_fall"] / 100,
                   t["slew_lower_threshold_pct_rise"] / 100, t["slew_upper_threshold_pct_rise"] / 100,
                   t["slew_lower_threshold_pct_fall"] / 100, t["slew_upper_threshold_pct_fall"] / 100,
                   t["slew_derate_from_library"])


def edge(waveform, slew, thresholds, rising):
    """(time, share of swing) of an input edge whose Liberty slew is `slew`, from time 0.

    The waveform's time axis is stretched so that the time between the slew thresholds equals the
    slew times the derate, as STA reads a table's slew. A falling edge runs the same waveform from the
    top rail down."""
    if slew <= 0:
        raise CharacteriseError(f"slew {slew:g} is not positive")
    if rising:
        first, second = thresholds.lower_rise, thresholds.upper_rise
    else:
        first, second = 1 - thresholds.upper_fall, 1 - thresholds.lower_fall
    span = waveform.time_at(second) - waveform.time_at(first)
    scale = slew * thresholds.derate / span
    start = waveform.times[0]
    return [((t - start) * scale, share if rising else 1 - share) for t, share in zip(waveform.times, waveform.shares)]


def duration(waveform, slew, thresholds):
    return max(edge(waveform, slew, thresholds, True)[-1][0], edge(waveform, slew, thresholds, False)[-1][0])


def pwl(points, vdd, start, low=0.0):
    """PWL source pairs for points placed at `start`, levels between low and vdd."""
    return " ".join(f"{start + t:.6e} {low + share * (vdd - low):.6g}" for t, share in points)


def crossing(points, share):
    """The time at which an edge's (time, share) points first pass share."""
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if s0 != s1 and min(s0, s1) <= share <= max(s0, s1):
            return t0 + (t1 - t0) * (share - s0) / (s1 - s0)
    raise CharacteriseError(f"the input edge never passes {share:g} of the swing")


def middle(thresholds, rising):
    return thresholds.input_rise if rising else thresholds.input_fall


def head(waveform, slew, thresholds, rising):
    """ns from the start of an edge to its input threshold crossing."""
    return crossing(edge(waveform, slew, thresholds, rising), middle(thresholds, rising))


def tail(waveform, slew, thresholds, rising):
    """ns from an edge's input threshold crossing to its end."""
    points = edge(waveform, slew, thresholds, rising)
    return points[-1][0] - crossing(points, middle(thresholds, rising))


def placed(waveform, slew, thresholds, rising, at):
    """An edge whose input threshold crossing lies at `at` ns."""
    points = edge(waveform, slew, thresholds, rising)
    shift = at - crossing(points, middle(thresholds, rising))
    return [(shift + t, share) for t, share in points]


def share_at(points, t):
    if t <= points[0][0]:
        return points[0][1]
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if t <= t1:
            return s0 + (s1 - s0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def levels(start, edges):
    """(time, share) of a source that starts at share `start` and makes `edges` in turn, each given as
    (crossing ns, slew ns, rising) with its waveform already placed.

    Each edge adds its own change to the level, and the sum is held between the rails, so two edges
    that overlap make a pulse that never reaches the full swing instead of a source that turns back."""
    times = sorted({0.0, *(round(t, 12) for points in edges for t, _ in points)})
    found = []
    for t in times:
        level = start + sum(share_at(points, t) - points[0][1] for points in edges)
        found.append((t, min(1.0, max(0.0, level))))
    return found


def source_pwl(pairs, vdd):
    return " ".join(f"{t * 1e-9:.9e} {share * vdd:.6g}" for t, share in pairs)
