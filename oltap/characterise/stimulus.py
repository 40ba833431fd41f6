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
