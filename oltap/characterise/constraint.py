import math
from dataclasses import dataclass

from . import CharacteriseError

PUSH_OUT = 0.10


class ConstraintError(CharacteriseError):
    pass


@dataclass(frozen=True)
class Setup:
    """A setup time and what it was found from, in the units of the offsets given (ns here)."""
    time: float
    reference: float
    delay: float
    limit: float
    steps: int
    trace: tuple


def setup_time(measure, settled, late, steps, where, push_out=PUSH_OUT):
    """The least data-to-clock offset at which the cell still captures with a clock-to-Q no more than
    push_out over its clock-to-Q at the settled offset, found by `steps` bisections of [late, settled].

    measure(offset) gives (captured, clock-to-Q), clock-to-Q being None when nothing was captured. The
    settled end must capture and the late end must not capture within the push-out. The offset given
    is the pass end of the last bracket, so the cell captures there."""
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 1:
        raise ConstraintError(f"{where}: the bisection needs a whole number of steps, not {steps!r}")
    if not settled > late:
        raise ConstraintError(f"{where}: the settled offset {settled:g} is not earlier than the late offset {late:g}")
    trace = []

    def run(offset):
        captured, delay = measure(offset)
        if captured and (delay is None or not math.isfinite(delay) or delay <= 0):
            raise ConstraintError(f"{where}, offset {offset:.4f}: the cell captured with a clock-to-Q of {delay!r}")
        trace.append((offset, bool(captured), delay if captured else None))
        return bool(captured), delay

    captured, reference = run(settled)
    if not captured:
        raise ConstraintError(f"{where}, offset {settled:.4f}: the cell never captures, not even with the data "
                              f"settled at the early end of the bracket")
    limit = reference * (1 + push_out)

    def passes(captured, delay):
        return captured and delay <= limit

    captured, delay = run(late)
    if passes(captured, delay):
        raise ConstraintError(f"{where}, offset {late:.4f}: the cell is never disturbed, capturing with a clock-to-Q "
                              f"of {delay:.4f} at the late end of the bracket, within {push_out * 100:g} % of "
                              f"{reference:.4f}")

    good, bad, at_good = settled, late, reference
    for _ in range(steps):
        middle = (good + bad) / 2
        captured, delay = run(middle)
        if passes(captured, delay):
            good, at_good = middle, delay
        else:
            bad = middle
    return Setup(good, reference, at_good, limit, steps, tuple(trace))
