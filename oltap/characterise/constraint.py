import math
from dataclasses import dataclass

from . import CharacteriseError

PUSH_OUT = 0.10


class ConstraintError(CharacteriseError):
    pass


@dataclass(frozen=True)
class Constraint:
    """A setup, hold or pulse width time and what it was found from, in the units of the offsets given
    (ns here). limit is None where only the capture counts."""
    time: float
    reference: float
    delay: float
    limit: float
    steps: int
    trace: tuple


def constraint_time(measure, safe, unsafe, steps, where, push_out=PUSH_OUT):
    """The least offset at which the cell still captures with a clock-to-Q no more than push_out over its
    clock-to-Q at the safe offset, found by `steps` bisections of [unsafe, safe]. With push_out None
    the capture alone counts, as for a pulse width.

    measure(offset) gives (captured, clock-to-Q), clock-to-Q being None when nothing was captured. The
    safe end must capture and the unsafe end must not pass. The offset given is the pass end of the
    last bracket, so the cell captures there."""
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 1:
        raise ConstraintError(f"{where}: the bisection needs a whole number of steps, not {steps!r}")
    if not safe > unsafe:
        raise ConstraintError(f"{where}: the safe offset {safe:g} is not above the unsafe offset {unsafe:g}")
    trace = []

    def run(offset):
        captured, delay = measure(offset)
        if captured and (delay is None or not math.isfinite(delay) or delay <= 0):
            raise ConstraintError(f"{where}, offset {offset:.4f}: the cell captured with a clock-to-Q of {delay!r}")
        trace.append((offset, bool(captured), delay if captured else None))
        return bool(captured), delay

    captured, reference = run(safe)
    if not captured:
        raise ConstraintError(f"{where}, offset {safe:.4f}: the cell never captures, not even at the safe end "
                              f"of the bracket")
    limit = None if push_out is None else reference * (1 + push_out)

    def passes(captured, delay):
        return captured and (limit is None or delay <= limit)

    captured, delay = run(unsafe)
    if passes(captured, delay):
        within = "" if limit is None else f", within {push_out * 100:g} % of {reference:.4f}"
        raise ConstraintError(f"{where}, offset {unsafe:.4f}: the cell is never disturbed, capturing with a "
                              f"clock-to-Q of {delay:.4f} at the unsafe end of the bracket{within}")

    good, bad, at_good = safe, unsafe, reference
    for _ in range(steps):
        middle = (good + bad) / 2
        captured, delay = run(middle)
        if passes(captured, delay):
            good, at_good = middle, delay
        else:
            bad = middle
    return Constraint(good, reference, at_good, limit, steps, tuple(trace))


# the sizing study's name for the bisection, with the settled data at the safe end
setup_time = constraint_time
