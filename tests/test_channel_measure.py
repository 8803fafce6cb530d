# ---------------------------------------------------------------------------
# tests/test_channel_measure.py  channel step and clock delay, mirror cover
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import channel, link, mirror
from weir import measure


def rc_step(delay_s, tau_s, t_step, stop, step=1e-12, drop=0.2):
    """Drive steps at T_STEP; the far end falls by DROP after DELAY with time constant TAU."""
    time_s = np.arange(0.0, stop, step)
    drive = np.tanh((time_s - t_step) / 5e-12)
    late = np.clip(time_s - t_step - delay_s, 0, None)
    far = 2.5 - drop * (1 - np.exp(-late / tau_s))
    return time_s, drive, far


def test_step_delay_is_the_half_crossing():
    tau = 40e-12
    for delay in (100e-12, 250e-12):
        time_s, drive, far = rc_step(delay, tau, 1e-9, 3e-9)
        expected = delay + tau * np.log(2)
        assert link.step_delay(time_s, drive, far, 1e-9, 2.9e-9) == pytest.approx(expected, abs=1e-12)


def test_step_delay_without_a_far_step_fails():
    time_s, drive, _ = rc_step(100e-12, 40e-12, 1e-9, 3e-9)
    with pytest.raises(measure.MeasureError):
        link.step_delay(time_s, drive, np.full_like(time_s, 2.5), 1e-9, 2.9e-9)


def test_clock_delay_of_a_shifted_inverted_clock():
    period = 500e-12
    time_s = np.arange(0.0, 10e-9, 0.5e-12)
    for delay in (120e-12, 180e-12):
        drive = np.sin(2 * np.pi * time_s / period)
        far = 2.4 - 0.1 * np.sin(2 * np.pi * (time_s - delay) / period)
        found = link.clock_delay(time_s, drive, far, 2e-9, 9e-9, period)
        assert found == pytest.approx(delay, abs=0.5e-12)


def test_cover_picks_the_worst_step_in_either_order():
    base = {(0, 0): 50.0, (1, 0): 100.0, (2, 0): 160.0}
    ranges = [{0: 60.0, 1: 62.0}, {0: 62.0, 1: 60.0}]
    for trims in ranges:
        delays = dict(base)
        for coarse in range(3):
            delays[(coarse, mirror.TRIM_FULL)] = delays[(coarse, 0)] + trims.get(coarse, 60.0)
        steps = {0: 50.0, 1: 60.0}
        worst = min((trims[c] + trims[c] / mirror.TRIM_FULL / 2) / steps[c] for c in steps)
        coarse_codes = mirror.COARSE
        mirror.COARSE = range(3)
        try:
            assert mirror.cover(delays) == pytest.approx(worst)
        finally:
            mirror.COARSE = coarse_codes


def test_cover_refuses_a_falling_coarse_step():
    delays = {(0, 0): 100.0, (1, 0): 90.0, (0, mirror.TRIM_FULL): 150.0, (1, mirror.TRIM_FULL): 140.0}
    coarse_codes = mirror.COARSE
    mirror.COARSE = range(2)
    try:
        with pytest.raises(measure.MeasureError):
            mirror.cover(delays)
    finally:
        mirror.COARSE = coarse_codes


def test_clock_swing_and_slope_of_a_sine():
    period = 500e-12
    time_s = np.arange(0.0, 10e-9, 0.25e-12)
    for amplitude in (0.07, 0.2):
        far = 2.2 + amplitude * np.sin(2 * np.pi * time_s / period)
        assert link.clock_swing(time_s, far, 2e-9, 9e-9) == pytest.approx(2 * amplitude, rel=1e-3)
        slope = link.timing_slope(time_s, far, 2e-9, 9e-9, period)
        assert slope == pytest.approx(period / (2 * np.pi * amplitude), rel=1e-2)


def test_slope_of_a_still_far_end_fails():
    time_s = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        link.timing_slope(time_s, np.full_like(time_s, 2.2), 2e-9, 9e-9, 500e-12)


def test_disarmed_step_pulses_first_then_steps():
    times, states = link.disarmed_step(link.STEP_AFTER_S + 1e-9)
    assert times[0] == 0.0 and times[-1] == pytest.approx(link.STEP_AFTER_S + 1e-9)
    assert states == [False, True, False, True]
    assert times[1] < times[2] < times[3]


def test_step_before_the_top_die_is_disarmed_fails():
    with pytest.raises(ValueError):
        link.disarmed_step(link.STEP_AFTER_S - 1e-9)



# ---------------------------------------------------------------------------
# one-channel sizing search
# ---------------------------------------------------------------------------
def counted(delay_of):
    """A DELAYS function for search_capacitance that counts its decks."""
    calls = []

    def delays(capacitances):
        calls.extend(capacitances)
        return [delay_of(c) for c in capacitances], 10.0 * len(capacitances)
    return delays, calls


def rc_delay(c):
    """Driver and pads 60 ps, then a pi of 300 ohm whose delay grows faster than C."""
    return 60e-12 + 300 * c * (1 + 0.3 * np.sqrt(c / 1e-12))


@pytest.mark.parametrize("target_ps", [100, 300, 700])
def test_search_finds_the_capacitance_within_tolerance(target_ps):
    delays, calls = counted(rc_delay)
    found, cpu = channel.search_capacitance(delays, target_ps * 1e-12)
    assert rc_delay(found) == pytest.approx(target_ps * 1e-12, abs=channel.TOLERANCE_PS * 1e-12)
    assert len(calls) <= len(channel.COARSE_F) + channel.SEARCH_DECKS
    assert cpu == pytest.approx(10.0 * len(calls))


def test_search_of_a_straight_line_needs_one_deck():
    delays, calls = counted(lambda c: 50e-12 + 400 * c)
    found, _ = channel.search_capacitance(delays, 300e-12)
    assert 50e-12 + 400 * found == pytest.approx(300e-12, abs=1e-15)
    assert len(calls) == len(channel.COARSE_F) + 1


def test_search_of_a_strongly_curved_delay_does_not_stall():
    # plain false position keeps the low end for ever here and misses in five decks
    curved = lambda c: 50e-12 + 100e-12 * np.exp(c / 0.6e-12)
    delays, calls = counted(curved)
    found, _ = channel.search_capacitance(delays, 900e-12)
    assert curved(found) == pytest.approx(900e-12, abs=channel.TOLERANCE_PS * 1e-12)


def test_search_fails_outside_the_grid():
    for target in (10e-12, 5e-9):
        delays, _ = counted(rc_delay)
        with pytest.raises(measure.MeasureError):
            channel.search_capacitance(delays, target)


def test_search_fails_on_a_falling_or_garbled_grid():
    for broken in (lambda c: 1e-9 - 100 * c, lambda c: np.nan if c > 1e-12 else 100 * c):
        delays, _ = counted(broken)
        with pytest.raises(measure.MeasureError):
            channel.search_capacitance(delays, 200e-12)


def test_search_fails_when_it_does_not_converge():
    # a delay that jumps over the target between any two capacitances
    delays, _ = counted(lambda c: 200e-12 + (c > 0.3e-12) * 100e-12 + 10 * c)
    with pytest.raises(measure.MeasureError):
        channel.search_capacitance(delays, 250e-12)
