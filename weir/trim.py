# ---------------------------------------------------------------------------
# weir/trim.py  delay cell speed trim pick
# ---------------------------------------------------------------------------
import math
from fractions import Fraction
from numbers import Rational, Real

SPEEDS = 4
SLOWEST = SPEEDS - 1
CELLS_PER_PERIOD = 4

# cell delay of each code over that of code 3, the largest over both bands and
# the three corners (low band slow: 226.6, 266.7, 311.7 and 339.0 ps), so that
# the code picked never takes more than a quarter period
RATIO = {0: Fraction(2266, 3390),
         1: Fraction(2667, 3390),
         2: Fraction(3117, 3390),
         3: Fraction(1)}


def pick_speed(taps_per_period_at_3):
    """The slowest speed code at which a period spans at least four cells.

    The pick is the largest c with taps / RATIO[c] >= 4, and code 0 when none
    reaches it. The comparison is exact, as the controller's integer
    thresholds are.
    """
    taps = taps_per_period_at_3
    if isinstance(taps, bool) or not isinstance(taps, Real):
        raise ValueError(f"taps per period {taps!r} is not a number")
    if not isinstance(taps, Rational) and not math.isfinite(taps):
        raise ValueError(f"taps per period {taps!r} is not finite")
    if taps <= 0:
        raise ValueError(f"taps per period {taps!r} is not positive")
    taps = Fraction(taps)
    for speed in reversed(range(SPEEDS)):
        if taps >= CELLS_PER_PERIOD * RATIO[speed]:
            return speed
    return 0


def fine_thresholds(fine_steps=31):
    """Least period in fine steps for each code above 0, as the controller compares it."""
    return {speed: math.ceil(CELLS_PER_PERIOD * fine_steps * RATIO[speed])
            for speed in range(1, SPEEDS)}
