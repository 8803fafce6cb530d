# ---------------------------------------------------------------------------
# tests/test_loop_measure.py  loop bench: reference, line fit, step tracing
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import loop
from weir import measure

PERIOD = loop.PERIOD


def straight_fit(cell_s=130e-12, mux_s=80e-12, copy_s=0.0, base_s=0.0):
    taps = [k * cell_s for k in range(9)]
    return loop.LineFit(taps_s=taps, even_s=mux_s, odd_s=mux_s, curve=(0.0, 0.0), edge_s=60e-12,
                        mid_v=2.35, half_v=0.09, divider_s=300e-12, copy_s=copy_s, base_s=base_s)


# reference edges
def test_reference_edges_alternate_and_step():
    step_at = loop.REF_START_S + 10 * PERIOD
    edges = loop.reference_edges(loop.REF_START_S + 20 * PERIOD, step_at, 14e-12)
    assert edges[0] == pytest.approx(loop.REF_START_S)
    assert edges[1] - edges[0] == pytest.approx(PERIOD / 2)
    assert edges[20] - edges[19] == pytest.approx(PERIOD / 2 + 14e-12)
    assert edges[22] - edges[21] == pytest.approx(PERIOD / 2)


def test_delay_after_reference_unwraps_above_floor():
    rises = np.arange(10) * PERIOD
    edges = rises[2:6] + 620e-12
    assert loop.delay_after_reference(edges, rises, 400e-12) == pytest.approx([620e-12] * 4)
    assert loop.delay_after_reference(edges, rises) == pytest.approx([120e-12] * 4)


def test_delay_after_reference_needs_an_edge():
    with pytest.raises(measure.MeasureError):
        loop.delay_after_reference(np.array([-1e-9]), np.arange(3) * PERIOD)


# line fit
def test_straight_fit_positions():
    fit = straight_fit()
    assert fit.delay_s(0) == pytest.approx(80e-12)
    assert fit.delay_s(31) == pytest.approx(210e-12)
    assert fit.delay_s(15) == pytest.approx(80e-12 + 130e-12 * 15 / 31)
    # odd segment: even tap 2 is the later one, weight 31 - r on the odd tap 1
    assert fit.delay_s(31 + 10) == pytest.approx(80e-12 + 130e-12 * (1 + 10 / 31))
    assert fit.delay_s(248) == pytest.approx(80e-12 + 8 * 130e-12)
    assert fit.fine_step_s() == pytest.approx(130e-12 / 31)


def test_shape_bends_towards_the_later_tap_in_both_segment_kinds():
    fit = straight_fit()
    fit.curve = (-0.5, 0.0)
    # shape(u) = u - 0.5 (u^2 - u): above the straight line inside the segment
    early = fit.delay_s(10)
    late = fit.delay_s(31 + 10)
    assert early > 80e-12 + 130e-12 * 10 / 31
    assert late - 130e-12 > 80e-12 + 130e-12 * 10 / 31


def test_lock_position_is_the_rising_crossing_nearest_the_middle():
    fit = straight_fit(copy_s=100e-12, base_s=0.0)
    position = loop.lock_position(fit, fit.copy_s, fit.base_s)
    error = (fit.delay_s(position + 1) + fit.copy_s) % PERIOD
    assert error < 5e-12
    assert (fit.delay_s(position) + fit.copy_s) % PERIOD > PERIOD - 5e-12
    assert abs(position - 124) < PERIOD / fit.fine_step_s()


def test_positions_from_line_inverts_the_fit():
    fit = straight_fit()
    line_ns = np.array([fit.delay_s(p) for p in (3, 77, 200)]) * 1e9
    assert loop.positions_from_line(fit, line_ns) == pytest.approx([3, 77, 200])


# step tracing
def test_marked_edge_is_the_first_one_after_the_longer_interval():
    edges = np.arange(12) * PERIOD
    edges[7:] += 16e-12
    assert loop.marked(edges, 16e-12) == pytest.approx(edges[7])


def test_marked_edge_ignores_a_shorter_interval():
    edges = np.arange(12) * PERIOD
    edges[7:] -= 16e-12
    with pytest.raises(measure.MeasureError):
        loop.marked(edges, 16e-12)


# window judgement on synthetic clocks
def square(time_s, rises, high_s, level):
    value = np.zeros_like(time_s)
    for rise in rises:
        value[(time_s >= rise) & (time_s < rise + high_s)] = level
    return value


def window_waves(periods=3, early_after_step=True, duty=0.5):
    vdd = 1.2
    step_s = 16e-12
    step_at = loop.WINDOW_START_S + loop.STEP_CYCLE * PERIOD + PERIOD / 4
    stop = loop.WINDOW_START_S + (loop.WINDOW_CYCLES + 1) * PERIOD
    time_s = np.arange(0.0, stop, 1e-12)
    rises = loop.reference_edges(stop, step_at, step_s)[::2]
    base = rises + 200e-12
    earlier = rises[0] - np.arange(periods, 0, -1) * PERIOD
    feedback = np.concatenate([earlier, rises]) + periods * PERIOD + 200e-12 - 3e-12
    feedback = feedback[feedback < stop]
    top = base + 5e-12
    early = np.zeros_like(time_s)
    base_marked = base[np.argmax(rises >= step_at)]
    feedback_marked = base_marked + periods * PERIOD
    if early_after_step:
        early[(time_s > base_marked) & (time_s < feedback_marked)] = vdd
    ctl = np.arange(2.32e-9, stop, 16 * PERIOD)
    wave = {
        "clk_base": square(time_s, base, PERIOD / 2, vdd),
        "clk_top": square(time_s, top, duty * PERIOD, vdd),
        "xdll.xbase.fb": square(time_s, feedback, PERIOD / 2, vdd),
        "early": early,
        "clk_ctl": square(time_s, ctl, 8 * PERIOD, vdd),
        "b": 2.5 - 0.04 * square(time_s, top - 100e-12, PERIOD / 2, 1.0),
        "i_vcc": np.full_like(time_s, -0.05),
        "i_vdd": np.full_like(time_s, -0.02),
    }
    return time_s, wave, step_at, step_s, stop


def test_window_traces_the_step_and_reads_the_decisions():
    time_s, wave, step_at, step_s, stop = window_waves(periods=3)
    found = loop.judge_window(loop.kit.corners()["typ"], time_s, wave, step_at, step_s, stop)
    assert found["periods"] == 3
    assert found["against_step"]
    assert all(count == 16 for count in found["counts"])
    assert np.max(np.abs(found["skew_s"])) == pytest.approx(5e-12, abs=1.5e-12)
    assert found["duty"] == pytest.approx(0.5, abs=0.01)
    assert found["power_w"] == pytest.approx(0.05 * 2.5 + 0.02 * 1.2, rel=1e-3)
    assert found["conv_s"] == pytest.approx(100e-12, abs=2e-12)


def test_window_counts_other_whole_periods_and_duty():
    time_s, wave, step_at, step_s, stop = window_waves(periods=2, duty=0.4)
    found = loop.judge_window(loop.kit.corners()["typ"], time_s, wave, step_at, step_s, stop)
    assert found["periods"] == 2
    assert found["duty"] == pytest.approx(0.4, abs=0.01)


def test_window_fails_decisions_that_follow_the_step():
    time_s, wave, step_at, step_s, stop = window_waves(periods=3, early_after_step=False)
    found = loop.judge_window(loop.kit.corners()["typ"], time_s, wave, step_at, step_s, stop)
    assert not found["against_step"]


def test_window_without_feedback_fails():
    time_s, wave, step_at, step_s, stop = window_waves()
    wave["xdll.xbase.fb"] = np.zeros_like(time_s)
    with pytest.raises(measure.MeasureError):
        loop.judge_window(loop.kit.corners()["typ"], time_s, wave, step_at, step_s, stop)


# fitted line clock: the source gain that gives the interpolator's rise
def test_source_gain_gives_the_measured_rise():
    for edge_s in (25e-12, 50e-12, 90e-12):
        gain = loop.source_gain(edge_s)
        assert loop.source_edge_s(gain) == pytest.approx(edge_s, rel=1e-6)
    # a faster edge needs a larger gain
    assert loop.source_gain(25e-12) > 2 * loop.source_gain(50e-12)


def test_source_rise_against_a_sampled_wave():
    gain = loop.source_gain(40e-12)
    time_s = np.arange(0.0, PERIOD, 1e-15)
    wave = np.tanh(gain * np.sin(2 * np.pi * loop.FREQUENCY * time_s)) / np.tanh(gain)
    # the wave rises through zero at t = 0 and is odd about it, so its rise
    # from 20 to 80 % of the swing is twice the time from zero to +0.6
    t80 = time_s[np.argmax(wave > 0.6)]
    assert 2 * t80 == pytest.approx(40e-12, rel=1e-3)


def test_source_gain_for_a_slower_edge_than_a_sine_is_the_sine():
    assert loop.source_gain(150e-12) == pytest.approx(1e-3)


def test_source_gain_for_an_edge_too_fast_fails():
    with pytest.raises(measure.MeasureError):
        loop.source_gain(0.5e-12)


# settling run judgement on a synthetic controller
def settling_waves(start=128, lock=124.5, wrong_way=False, count=10):
    vdd = 1.2
    fit = straight_fit()
    step = fit.fine_step_s()
    update_s = 7 * 16 * PERIOD
    stop = 100e-9 + (count + 1) * update_s
    time_s = np.arange(0.0, stop, 2e-12)
    ctl = np.arange(1e-9 + 0.3e-9, stop, 16 * PERIOD)
    positions, position = [], start
    moments = 100e-9 + update_s * np.arange(1, count + 1)
    for moment in moments:
        direction = -1 if position > lock else 1
        position += -direction if wrong_way and moment < moments[2] else direction
        positions.append((moment, position))
    def position_at(t):
        value = start
        for moment, p in positions:
            if t >= moment:
                value = p
        return value
    base = np.arange(3e-9, stop, PERIOD) + 200e-12
    feedback = np.array([edge + (position_at(edge) - lock) * step for edge in base])
    line = np.array([fit.delay_s(position_at(t)) * 1e9 for t in time_s[::500]])
    wave = {
        "clk_base": square(time_s, base, PERIOD / 2, vdd),
        "fb": square(time_s, feedback, PERIOD / 2, vdd),
        "tline": np.interp(time_s, time_s[::500], line),
        "tx_rep_en": np.where(time_s > 90e-9, vdd, 0.0),
        "clk_ctl": square(time_s, ctl, 8 * PERIOD, vdd),
    }
    return fit, time_s, wave


def test_settling_absorbs_the_offset_and_holds():
    fit, time_s, wave = settling_waves()
    found = loop.judge_settling(loop.kit.corners()["typ"], fit, time_s, wave)
    assert found["wrong"] == 0
    assert found["checked"] >= 2
    assert found["held_span"] == 1
    assert found["absorb_s"] == pytest.approx(100e-9 + 3 * 7 * 8e-9 - 90e-9, abs=9e-9)
    assert found["settled"]


def test_settling_update_against_the_error_fails():
    # two more updates, so that four follow the absorption and the direction check decides
    fit, time_s, wave = settling_waves(wrong_way=True, count=12)
    found = loop.judge_settling(loop.kit.corners()["typ"], fit, time_s, wave)
    assert found["wrong"] >= 1
    assert not found["settled"]


def test_settling_without_four_updates_after_absorption_is_not_settled():
    # five updates from four steps off: fewer than four follow the absorption
    fit, time_s, wave = settling_waves(count=5)
    found = loop.judge_settling(loop.kit.corners()["typ"], fit, time_s, wave)
    assert 0 < found["held_after"] < loop.HELD_UPDATES
    assert found["wrong"] == 0 and found["held_span"] <= 2
    assert not found["settled"]


def test_settling_without_a_start_of_tx_rep_fails():
    fit, time_s, wave = settling_waves()
    wave["tx_rep_en"] = np.zeros_like(time_s)
    with pytest.raises(measure.MeasureError):
        loop.judge_settling(loop.kit.corners()["typ"], fit, time_s, wave)


def test_settling_with_too_few_updates_fails():
    fit, time_s, wave = settling_waves(count=3)
    with pytest.raises(measure.MeasureError):
        loop.judge_settling(loop.kit.corners()["typ"], fit, time_s, wave)


def test_window_with_one_period_reads_one_decision():
    # a short copy path: the step reaches the feedback one period after clk_base
    time_s, wave, step_at, step_s, stop = window_waves(periods=1)
    found = loop.judge_window(loop.kit.corners()["typ"], time_s, wave, step_at, step_s, stop)
    assert found["periods"] == 1
    assert len(found["decisions"]) == 1
    assert found["against_step"]
