# ---------------------------------------------------------------------------
# tests/test_trim.py  speed trim pick
# ---------------------------------------------------------------------------
from fractions import Fraction

import pytest

from weir import trim

# cell delay in ps at codes 0 to 3, three-cell chain with a tapmux load, schematic
CELL_PS = {
    ("high", "typ"):  (68.5, 84.4, 103.8, 123.9),
    ("high", "fast"): (43.2, 52.2, 65.0, 80.2),
    ("high", "slow"): (114.2, 138.1, 161.7, 180.8),
    ("low", "typ"):   (142.6, 172.9, 215.5, 241.6),
    ("low", "fast"):  (89.1, 108.7, 140.1, 158.9),
    ("low", "slow"):  (226.6, 266.7, 311.7, 339.0),
}
PERIOD_PS = {"high": 500, "low": 1000}
EIGHTH_SPAN_PS = {"high": 69, "low": 138}
EXPECTED = {
    ("high", "typ"): 3, ("high", "fast"): 3, ("high", "slow"): 0,
    ("low", "typ"): 3,  ("low", "fast"): 3,  ("low", "slow"): 0,
}


def exact(value):
    return Fraction(str(value))


# ---------------------------------------------------------------------------
# Measured cell
# ---------------------------------------------------------------------------
def test_ratio_covers_every_corner():
    for delays in CELL_PS.values():
        for speed in range(trim.SPEEDS):
            assert exact(delays[speed]) / exact(delays[3]) <= trim.RATIO[speed]
    for speed in range(trim.SLOWEST):
        assert trim.RATIO[speed] == max(exact(d[speed]) / exact(d[3]) for d in CELL_PS.values())


@pytest.mark.parametrize("case", sorted(CELL_PS))
def test_pick_at_each_corner(case):
    """hi typ 4.04, hi fast 6.23, lo typ 4.14 and lo fast 6.29 taps keep code 3; hi slow 2.77 and
    lo slow 2.95 reach four cells only at code 0 (4.14 and 4.41)."""
    band, _ = case
    delays = CELL_PS[case]
    period = PERIOD_PS[band]
    speed = trim.pick_speed(period / exact(delays[3]))
    assert speed == EXPECTED[case]
    assert EIGHTH_SPAN_PS[band] <= delays[speed] <= period / 4


# every period from 2 to 8 cells at code 3, whenever some code fits
@pytest.mark.parametrize("case", sorted(CELL_PS))
def test_picked_code_fits_a_quarter_period(case):
    delays = [exact(delay) for delay in CELL_PS[case]]
    for taps in (Fraction(k, 100) for k in range(200, 801)):
        speed = trim.pick_speed(taps)
        period = taps * delays[3]
        if taps >= 4 * trim.RATIO[0]:
            assert delays[speed] <= period / 4, f"{taps} taps, code {speed}"


# ---------------------------------------------------------------------------
# Rule
# ---------------------------------------------------------------------------
# 4 * RATIO[c] cells, exactly and just below
@pytest.mark.parametrize("taps, speed", [
    (4, 3), (Fraction(3999, 1000), 2),
    (Fraction(4 * 3117, 3390), 2), (Fraction(4 * 3117, 3390) - Fraction(1, 10**6), 1),
    (Fraction(4 * 2667, 3390), 1), (Fraction(4 * 2667, 3390) - Fraction(1, 10**6), 0),
    (12.0, 3), (0.5, 0),
])
def test_boundaries(taps, speed):
    assert trim.pick_speed(taps) == speed


def test_controller_thresholds():
    assert trim.fine_thresholds() == {3: 124, 2: 115, 1: 98}
    for speed, least in trim.fine_thresholds().items():
        assert trim.pick_speed(Fraction(least, 31)) == speed
        assert trim.pick_speed(Fraction(least - 1, 31)) == speed - 1


@pytest.mark.parametrize("taps", [None, "3.65", True, float("nan"), float("inf"), 0, -3.65, [3.65]])
def test_garbled_input_fails(taps):
    with pytest.raises(ValueError):
        trim.pick_speed(taps)
