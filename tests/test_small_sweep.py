# ---------------------------------------------------------------------------
# tests/test_small_sweep.py  detector, sampler, divider and base-clock measures
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import calfront, corrector, small_sweep
from weir import measure, ngspice

VDD = 1.2
EDGE = 30e-12


def logic(time_s, start, edges, edge_s=EDGE):
    """A CMOS level from START (0 or 1) that ramps to each (time, level) over EDGE_S,
    centred on its time."""
    value = np.full(time_s.shape, start * VDD)
    level = start
    for at, new in edges:
        ramp = np.clip((time_s - (at - edge_s / 2)) / edge_s, 0.0, 1.0)
        value += (new - level) * VDD * ramp
        level = new
    return value


def clock(time_s, first_rise, period, count):
    """Rises COUNT times, PERIOD apart, with half-period highs."""
    edges = []
    for index in range(count):
        rise = first_rise + index * period
        edges += [(rise, 1), (rise + period / 2, 0)]
    return logic(time_s, 0, edges)


# ---------------------------------------------------------------- detector
FB = [0.35e-9, 0.85e-9, 1.61e-9]


@pytest.mark.parametrize("falling, rising", [(390e-12, 330e-12), (330e-12, 390e-12)])
def test_answer_timing_reads_each_answer_in_its_own_cycle(falling, rising):
    time_s = np.arange(0.0, 2.4e-9, 1e-12)
    early = logic(time_s, 0, [(FB[0] + 340e-12, 1), (FB[1] + falling, 0), (FB[2] + rising, 1)])
    latencies, edges = small_sweep.answer_timing(time_s, early, np.array(FB), [1, 0, 1], VDD)
    assert latencies == pytest.approx([falling, rising], abs=0.2e-12)
    assert edges == pytest.approx([0.6 * EDGE, 0.6 * EDGE], abs=0.5e-12)


def test_answer_timing_fails_on_a_missing_or_doubled_answer():
    time_s = np.arange(0.0, 2.4e-9, 1e-12)
    missing = logic(time_s, 0, [(FB[0] + 340e-12, 1), (FB[2] + 330e-12, 0)])
    with pytest.raises(measure.MeasureError, match="fb edge 1"):
        small_sweep.answer_timing(time_s, missing, np.array(FB), [1, 0, 1], VDD)
    glitch = logic(time_s, 0, [(FB[0] + 340e-12, 1), (FB[1] + 300e-12, 0), (FB[1] + 400e-12, 1),
                               (FB[1] + 500e-12, 0), (FB[2] + 330e-12, 1)])
    with pytest.raises(measure.MeasureError, match="fb edge 1"):
        small_sweep.answer_timing(time_s, glitch, np.array(FB), [1, 0, 1], VDD)
    with pytest.raises(measure.MeasureError, match="no answer"):
        small_sweep.answer_timing(time_s, missing, np.array(FB), [1, 1, 1], VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_read_delay_follows_the_slower_answer_with_its_own_edge(order):
    latencies = np.array([393e-12, 329e-12])[::order]
    assert small_sweep.read_delay(latencies, np.array([31e-12, 20e-12])[::order]) == pytest.approx(424e-12)
    assert small_sweep.read_delay(latencies, np.array([10e-12, 90e-12])[::order]) == pytest.approx(419e-12)


def test_resolve_state_needs_a_valid_low_from_the_read_time_on():
    time_s = np.arange(0.0, 2e-9, 1e-12)
    early = logic(time_s, 1, [(1.0e-9, 0)])
    # the 20 % crossing of a 30 ps ramp lies 9 ps after its middle
    assert small_sweep.resolve_state(time_s, early, 1.012e-9, VDD) == (0, True)
    assert small_sweep.resolve_state(time_s, early, 1.006e-9, VDD) == (0, False)
    held = logic(time_s, 1, [])
    assert small_sweep.resolve_state(time_s, held, 1.5e-9, VDD) == (1, False)
    with pytest.raises(measure.MeasureError, match="ends before"):
        small_sweep.resolve_state(time_s, early, 3e-9, VDD)


def test_final_level_takes_the_last_value_of_a_moving_output():
    time_s = np.arange(0.0, 1e-9, 1e-12)
    assert small_sweep.final_level(time_s, logic(time_s, 0, [(0.5e-9, 1)]), VDD) == 1
    assert small_sweep.final_level(time_s, logic(time_s, 1, [(0.99e-9, 0)]), VDD) == 0
    assert small_sweep.final_level(time_s, logic(time_s, 1, [(1.005e-9, 0)], 100e-12), VDD) == 1


def stepped_detector(flip, edge):
    """early answers 1 below FLIP and has not resolved until EDGE."""
    def probe(delay):
        return int(delay < flip), delay > edge
    return probe


def test_band_search_finds_flip_and_band():
    flip, band, resolution = small_sweep.band_search(stepped_detector(0.0312, 0.0353), 0.03, 0.5, 16, 3)
    assert resolution < 0.002
    assert flip == pytest.approx(0.0312, abs=resolution)
    assert band == pytest.approx(2 * 0.0041, abs=resolution)


@pytest.mark.parametrize("flip", [1.41, -1.73, 0.49])
def test_band_search_moves_its_bracket_out_to_the_flip(flip):
    found, band, resolution = small_sweep.band_search(stepped_detector(flip, flip + 0.0123), 0.0, 0.5, 18, 3)
    assert found == pytest.approx(flip, abs=resolution)
    assert band == pytest.approx(0.0246, abs=resolution)


def test_band_search_reaches_past_an_unresolved_bracket_end():
    flip, band, resolution = small_sweep.band_search(stepped_detector(0.0, 0.6), 0.0, 0.5, 16, 3)
    assert flip == pytest.approx(0.0, abs=resolution)
    assert band == pytest.approx(1.2, abs=resolution)


def test_band_search_reports_a_band_below_its_resolution_as_such():
    _, band, resolution = small_sweep.band_search(stepped_detector(0.0312, 0.0312 + 1e-7), 0.03, 0.5, 12, 3)
    assert band <= resolution


def test_band_search_fails_without_a_flip_or_a_resolved_end():
    with pytest.raises(measure.MeasureError, match="does not flip"):
        small_sweep.band_search(lambda delay: (1, False), 0.0, 0.5, 4, 3)
    with pytest.raises(measure.MeasureError, match="does not flip"):
        small_sweep.band_search(stepped_detector(9.0, 9.1), 0.0, 0.5, 4, 3)
    with pytest.raises(measure.MeasureError, match="answers 0 at"):
        small_sweep.band_search(lambda delay: (int(delay > 0), delay < 0), 0.0, 0.5, 4, 3)
    with pytest.raises(measure.MeasureError, match="not resolved"):
        small_sweep.band_search(stepped_detector(0.0, 2.0), 0.0, 0.5, 4, 3)


@pytest.mark.parametrize("inverted", [False, True])
def test_flip_search_gives_edge_ok_flip_and_sense(inverted):
    def edge_ok(delay):
        value = int(delay > -83.7)
        return 1 - value if inverted else value

    flip, sense = small_sweep.flip_search(edge_ok, -120.0, -40.0, 10)
    assert flip == pytest.approx(-83.7, abs=0.1)
    assert sense == (-1 if inverted else 1)


def test_flip_search_fails_when_both_ends_agree():
    with pytest.raises(measure.MeasureError, match="no flip"):
        small_sweep.flip_search(lambda delay: 1, -120.0, -40.0, 6)


# ---------------------------------------------------------------- sampler
@pytest.mark.parametrize("flip, expected", [(2.3, -2.346), (-4.1, 4.182)])
def test_sampler_search_reads_the_arrival_difference_at_the_flip(flip, expected):
    shifts = []

    def probe(shift):
        shifts.append(shift)
        return int(shift < flip), -1.02 * shift

    offset = small_sweep.sampler_search(probe, 50.0, 10)
    assert offset == pytest.approx(expected, abs=0.1)
    assert 0.0 not in shifts


def test_sampler_search_fails_on_a_reversed_or_distant_flip():
    with pytest.raises(measure.MeasureError, match="does not change"):
        small_sweep.sampler_search(lambda shift: (int(shift > 2.3), -shift), 50.0, 6)
    with pytest.raises(measure.MeasureError, match="does not change"):
        small_sweep.sampler_search(lambda shift: (int(shift < 60.0), -shift), 50.0, 6)


def echo_waves(rx_s, x_rep_s, late):
    time_s = np.arange(0.0, calfront.T_END, 2e-12)
    found = {"time": time_s,
             "dm0": logic(time_s, 0, [(rx_s, 1)]), "dr0": logic(time_s, 0, [(x_rep_s, 1)]),
             "xsmp0.gb": logic(time_s, 0, [(max(rx_s, x_rep_s) + 0.1e-9, 1)] if late else []),
             "xsmp0.ga": logic(time_s, 0, [] if late else [(max(rx_s, x_rep_s) + 0.1e-9, 1)]),
             "q0": logic(time_s, 0, [(max(rx_s, x_rep_s) + 0.3e-9, 1)] if late else [])}
    return found


@pytest.mark.parametrize("rx_s, x_rep_s, late", [(6.52e-9, 6.50e-9, 1), (6.50e-9, 6.52e-9, 0)])
def test_arbiter_state_gives_decision_and_signed_difference(rx_s, x_rep_s, late):
    assert small_sweep.arbiter_state(echo_waves(rx_s, x_rep_s, late), VDD) == pytest.approx(
        (late, (rx_s - x_rep_s) * 1e12), abs=0.1)


def test_arbiter_state_fails_on_missing_early_or_undecided_echoes():
    found = echo_waves(6.52e-9, 6.50e-9, 1)
    del found["dr0"]
    with pytest.raises(measure.MeasureError, match="dr0"):
        small_sweep.arbiter_state(found, VDD)
    with pytest.raises(measure.MeasureError, match="before the pulse ended"):
        small_sweep.arbiter_state(echo_waves(4.0e-9, 6.50e-9, 1), VDD)
    undecided = echo_waves(6.52e-9, 6.50e-9, 1)
    undecided["xsmp0.gb"] = np.zeros_like(undecided["time"])
    with pytest.raises(measure.MeasureError, match="did not decide"):
        small_sweep.arbiter_state(undecided, VDD)


# ---------------------------------------------------------------- divider
def divider_waves(half_delay, ctl_delay, ctl_periods=None, stop=40e-9):
    period = 0.5e-9
    time_s = np.arange(0.0, stop, 1e-12)
    reference = np.sin(2 * np.pi * (time_s - 0.76e-9) / period)
    half_rises = 0.76e-9 + half_delay + 2 * period * np.arange(int(stop / (2 * period)))
    half = clock(time_s, half_rises[0], 2 * period, len(half_rises))
    ctl_periods = ctl_periods or [16 * period] * 8
    ctl_rises = half_rises[3] + ctl_delay + np.concatenate([[0.0], np.cumsum(ctl_periods)])
    ctl_rises = ctl_rises[ctl_rises < stop - 2e-9]
    edges = []
    for rise in ctl_rises:
        edges += [(rise, 1), (rise + 4e-9, 0)]
    return time_s, reference, half, logic(time_s, 0, edges)


@pytest.mark.parametrize("half_delay, ctl_delay", [(259.6e-12, 573.0e-12), (60.0e-12, 150.0e-12)])
def test_divider_figures_count_and_chain_delay(half_delay, ctl_delay):
    time_s, reference, half, ctl = divider_waves(half_delay, ctl_delay)
    ratio, delay = small_sweep.divider_figures(time_s, reference, half, ctl, VDD, 2e-9)
    assert ratio == 16
    assert delay == pytest.approx(half_delay + ctl_delay, abs=0.5e-12)


def test_divider_figures_fail_on_uneven_or_missing_clk_ctl():
    time_s, reference, half, ctl = divider_waves(259.6e-12, 573.0e-12, [8e-9, 6e-9, 8e-9])
    with pytest.raises(measure.MeasureError, match="reference edges"):
        small_sweep.divider_figures(time_s, reference, half, ctl, VDD, 2e-9)
    time_s, reference, half, ctl = divider_waves(259.6e-12, 573.0e-12, stop=20e-9)
    with pytest.raises(measure.MeasureError, match="fewer than three"):
        small_sweep.divider_figures(time_s, reference, half, ctl, VDD, 2e-9)


# ---------------------------------------------------------------- base clock
def test_reference_waves_cross_where_they_say():
    (plus, minus), rises = small_sweep.reference_waves(2.0e9, 4e-9, 25e-12)

    def samples(text):
        numbers = [float(word) for word in re.findall(r"[-+0-9.e]+", text.split("(", 1)[1])]
        return np.array(numbers[0::2]), np.array(numbers[1::2])

    time_s = np.arange(0.0, 4e-9, 0.1e-12)
    difference = np.interp(time_s, *samples(plus)) - np.interp(time_s, *samples(minus))
    crossings = measure.after(measure.crossings(time_s, difference, 0.0, "rise"), 0.3e-9)
    assert rises[0] == pytest.approx(corrector.CLOCK_START_S + 0.5e-9 + 12.5e-12, abs=1e-15)
    assert crossings == pytest.approx(rises, abs=0.2e-12)
    assert np.diff(rises) == pytest.approx(0.5e-9, abs=1e-15)


@pytest.mark.parametrize("delay, expected", [(415e-12, 415e-12), (580e-12, 80e-12)])
def test_clock_delay_is_read_behind_the_latest_reference_rise(delay, expected):
    period = 0.5e-9
    time_s = np.arange(0.0, 8e-9, 1e-12)
    reference_rises = 0.7125e-9 + period * np.arange(15)
    clk = clock(time_s, reference_rises[0] + delay, period, 14)
    assert small_sweep.clock_delay(time_s, clk, reference_rises, VDD, 6e-9, 8e-9) == pytest.approx(
        expected, abs=0.2e-12)
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        small_sweep.clock_delay(time_s, clk, reference_rises, VDD, 7.7e-9, 8e-9)


@pytest.mark.parametrize("first, second", [((0.4804, 606.6e-12), (0.5102, 591.2e-12)),
                                           ((0.5102, 591.2e-12), (0.4804, 606.6e-12))])
def test_settled_delay_interpolates_to_the_target_duty(first, second):
    expected = 606.6e-12 + (0.5 - 0.4804) * (591.2e-12 - 606.6e-12) / (0.5102 - 0.4804)
    assert small_sweep.settled_delay(first, second, 0.5) == pytest.approx(expected, abs=1e-16)
    assert expected == pytest.approx(596.5e-12, abs=0.1e-12)


def test_settled_delay_fails_on_equal_duties():
    with pytest.raises(measure.MeasureError, match="same duty"):
        small_sweep.settled_delay((0.48, 600e-12), (0.48, 590e-12), 0.5)


def test_unwrap_near_adds_whole_periods():
    assert small_sweep.unwrap_near(80e-12, 582e-12, 0.5e-9) == pytest.approx(580e-12)
    assert small_sweep.unwrap_near(415e-12, 417e-12, 0.5e-9) == pytest.approx(415e-12)
    assert small_sweep.unwrap_near(490e-12, 10e-12, 0.5e-9) == pytest.approx(-10e-12)


def test_frequency_keys_match_the_parameter_file():
    assert [small_sweep.frequency_key(f) for f in small_sweep.BASE_HZ] == ["2.0e9", "1.0e9"]


# ---------------------------------------------------------------- files
def test_read_columns_checks_the_count(tmp_path):
    path = tmp_path / "waves.dat"
    time_s = np.linspace(0.0, 1e-9, 11)
    np.savetxt(path, np.column_stack([time_s, time_s * 2, time_s, time_s * 3]))
    _, columns = small_sweep.read_columns(path, 2)
    assert columns[:, 1] == pytest.approx(time_s * 3)
    with pytest.raises(measure.MeasureError, match="2 columns, not 4"):
        small_sweep.read_columns(path, 4)
    with pytest.raises(ngspice.SimulationError, match="missing"):
        small_sweep.read_columns(tmp_path / "none.dat", 2)
