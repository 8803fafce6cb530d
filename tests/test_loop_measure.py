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


# local fine step
def test_local_step_takes_the_larger_side_in_both_orders():
    fit = straight_fit(cell_s=124e-12)
    fit.curve = (0.5, 0.0)
    steps = np.diff([fit.delay_s(p) for p in range(loop.codes.LAST + 1)])
    for position in (5, 20):
        left, right = abs(steps[position - 1]), abs(steps[position])
        assert left != pytest.approx(right, rel=1e-6, abs=0)
        assert fit.local_step_s(position) == pytest.approx(max(left, right), rel=1e-6, abs=0)
    assert fit.local_step_s(5) != pytest.approx(fit.local_step_s(20), rel=1e-6, abs=0)


def test_local_step_of_a_straight_line_is_a_31st_of_a_cell():
    fit = straight_fit(cell_s=124e-12)
    assert fit.local_step_s(40) == pytest.approx(4e-12, rel=1e-6, abs=0)
    assert fit.local_step_s(0) == pytest.approx(4e-12, rel=1e-6, abs=0)


def test_local_step_off_the_line_fails():
    fit = straight_fit()
    with pytest.raises(measure.MeasureError):
        fit.local_step_s(-5)


# reference edges
def test_reference_edges_alternate_from_the_start():
    edges = loop.reference_edges(loop.REF_START_S + 20 * PERIOD)
    assert edges[0] == pytest.approx(loop.REF_START_S)
    assert np.diff(edges) == pytest.approx([PERIOD / 2] * (len(edges) - 1))
    assert len(edges) == 41


def test_reference_ramps_to_balance_then_swings():
    corner = loop.kit.corners()["typ"]
    text = loop.reference(corner, loop.REF_START_S + 2 * PERIOD)
    numbers = [float(v) for v in text.splitlines()[1].split("pwl(")[1].rstrip(")").split()]
    times, values = numbers[0::2], numbers[1::2]
    assert values[0] == 0.0
    assert times[1] == pytest.approx(loop.RAMP_S)
    assert values[1] == pytest.approx(corner.vcml - loop.REF_HALF_V)
    assert max(values) == pytest.approx(corner.vcml)
    assert min(values[1:]) == pytest.approx(corner.vcml - 2 * loop.REF_HALF_V)
    # the first edge is centred on REF_START_S
    assert (times[2] + times[3]) / 2 == pytest.approx(loop.REF_START_S)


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


def test_marked_edge_of_a_step_back_is_the_first_shorter_interval():
    edges = np.arange(12) * PERIOD
    edges[4:] += 3e-12
    edges[9:] -= 16e-12
    assert loop.marked(edges, -16e-12) == pytest.approx(edges[9])


def test_window_step_keeps_the_taps():
    assert loop.window_step(100) == 104
    # 4 steps on from 28 would reach the next segment, so the step goes back
    assert loop.window_step(28) == 24
    assert loop.codes.line_taps(loop.window_step(28))[:2] == loop.codes.line_taps(28)[:2]


# window judgement on synthetic clocks
def square(time_s, rises, high_s, level):
    value = np.zeros_like(time_s)
    for rise in rises:
        value[(time_s >= rise) & (time_s < rise + high_s)] = level
    return value


WINDOW_POSITION = 100


def window_waves(periods=3, against=True, duty=0.5, position=WINDOW_POSITION):
    """Synthetic window: feedback PERIODS periods behind clk_base, the code stepped."""
    vdd = 1.2
    fit = straight_fit(base_s=200e-12)
    stepped = loop.window_step(position)
    step_s = fit.delay_s(stepped) - fit.delay_s(position)
    line_s = fit.delay_s(position)
    step_at = loop.WINDOW_START_S + loop.STEP_CYCLE * PERIOD + PERIOD / 4
    stop = loop.WINDOW_START_S + (loop.WINDOW_CYCLES + 1) * PERIOD
    time_s = np.arange(0.0, stop, 1e-12)
    rises = loop.reference_edges(stop)[::2]
    fine = rises + line_s
    fine = np.where(fine >= step_at, fine + step_s, fine)
    base = rises + fit.base_s
    earlier = fine[0] - np.arange(periods, 0, -1) * PERIOD
    feedback = np.concatenate([earlier, fine]) + periods * PERIOD + fit.base_s - line_s - 3e-12
    feedback = feedback[feedback < stop]
    # the top die sees the step through the channel, as many periods on
    top = np.concatenate([earlier, fine]) + periods * PERIOD + fit.base_s - line_s + 5e-12
    top = top[top < stop]
    feedback_marked = feedback[np.argmax(feedback > step_at + periods * PERIOD)]
    # the detector answers 0.9 of a period after its sampling edge
    early = np.full_like(time_s, vdd)
    if against:
        early[time_s > feedback_marked + 0.9 * PERIOD] = 0.0
    ctl = np.arange(2.32e-9, stop, 16 * PERIOD)
    wave = {
        "clk_base": square(time_s, base, PERIOD / 2, vdd),
        "clk_top": square(time_s, top, duty * PERIOD, vdd),
        "xdll.xbase.fb": square(time_s, feedback, PERIOD / 2, vdd),
        "fine": square(time_s, fine, PERIOD / 2, 0.4) - 0.2,
        "early": early,
        "clk_ctl": square(time_s, ctl, 8 * PERIOD, vdd),
        "b": 2.5 - 0.04 * square(time_s, top - 100e-12, PERIOD / 2, 1.0),
        "i_vcc": np.full_like(time_s, -0.05),
        "i_vdd": np.full_like(time_s, -0.02),
    }
    return fit, time_s, wave, step_at, step_s


def judge(periods=3, **kwargs):
    fit, time_s, wave, step_at, step_s = window_waves(periods, **kwargs)
    return loop.judge_window(loop.kit.corners()["typ"], fit, time_s, wave, WINDOW_POSITION, step_at, step_s)


def test_window_traces_the_step_and_reads_the_decisions():
    found = judge(periods=3)
    assert found["periods"] == 3
    assert found["against_step"]
    assert len(found["decisions"]) >= loop.WINDOW_DECISIONS
    assert found["against"] == len(found["decisions"])
    assert all(count == 16 for count in found["counts"])
    assert np.max(np.abs(found["skew_s"])) == pytest.approx(5e-12, abs=1.5e-12)
    assert np.mean(found["error_s"]) == pytest.approx(-3e-12, abs=1.5e-12)
    assert found["duty"] == pytest.approx(0.5, abs=0.01)
    assert found["conv_s"] == pytest.approx(100e-12, abs=2e-12)


def test_window_counts_other_whole_periods_and_duty():
    found = judge(periods=2, duty=0.4)
    assert found["periods"] == 2
    assert found["duty"] == pytest.approx(0.4, abs=0.01)


def test_window_one_period_off_is_counted_as_such():
    assert judge(periods=1)["periods"] == 1
    assert judge(periods=4)["periods"] == 4


def test_window_fails_decisions_that_follow_the_step():
    found = judge(periods=3, against=False)
    assert not found["against_step"]
    assert found["against"] == 0


def test_window_reads_no_decision_before_the_detector_answers():
    # the detector answers 0.9 of a period after the marked edge; the read 0.4
    # of a period after it still holds the old answer and is not judged
    found = judge(periods=3)
    assert found["decisions"][0] == 0
    assert found["against_step"]


def test_window_fails_a_detector_that_answers_late():
    fit, time_s, wave, step_at, step_s = window_waves(periods=3)
    feedback = measure.crossings(time_s, wave["xdll.xbase.fb"], 0.6, "rise")
    marked_edge = loop.marked(measure.after(feedback, step_at), step_s)
    wave["early"] = np.where(time_s > marked_edge + 1.6 * PERIOD, 0.0, 1.2)
    found = loop.judge_window(loop.kit.corners()["typ"], fit, time_s, wave, WINDOW_POSITION, step_at, step_s)
    assert found["decisions"][0] == 1
    assert not found["against_step"]


def test_window_without_feedback_fails():
    fit, time_s, wave, step_at, step_s = window_waves()
    wave["xdll.xbase.fb"] = np.zeros_like(time_s)
    with pytest.raises(measure.MeasureError):
        loop.judge_window(loop.kit.corners()["typ"], fit, time_s, wave, WINDOW_POSITION, step_at, step_s)


def test_window_without_the_step_fails():
    fit, time_s, wave, step_at, step_s = window_waves()
    with pytest.raises(measure.MeasureError):
        loop.judge_window(loop.kit.corners()["typ"], fit, time_s, wave, WINDOW_POSITION, step_at, -step_s)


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
TRACK_S = 2e-9


def settling_waves(start=130, lock=124.5, wrong_way=False, updates=None, off_cadence=False,
                   wrong_updates=2, late_at_taps=False):
    """The code moves on every UPDATE_CYCLES-th controller cycle towards LOCK, then dithers."""
    vdd = 1.2
    updates = loop.UPDATES if updates is None else updates
    fit = straight_fit()
    step = fit.fine_step_s()
    cycle_s = loop.DIVIDE * PERIOD
    first_ctl = TRACK_S + 1e-9
    stop = first_ctl + (loop.FIRST_UPDATE + loop.UPDATE_CYCLES * updates + 1) * cycle_s
    time_s = np.arange(0.0, stop, 2e-12)
    ctl = np.arange(first_ctl, stop, cycle_s)
    moments = ctl[loop.FIRST_UPDATE::loop.UPDATE_CYCLES][:updates] + 0.3e-9
    if off_cadence:
        moments[3] += cycle_s
    positions, position = [], start
    for k, moment in enumerate(moments):
        direction = -1 if position > lock else 1
        moved = position + (-direction if wrong_way and k < wrong_updates else direction)
        # as the controller does, a step that changes a tap lands a cycle late
        if late_at_taps and loop.codes.line_taps(moved)[:2] != loop.codes.line_taps(position)[:2]:
            moment += cycle_s
        position = moved
        positions.append((moment, position))

    def position_at(t):
        value = start
        for moment, p in positions:
            if t >= moment:
                value = p
        return value

    base = np.arange(1e-9, stop, PERIOD) + 200e-12
    feedback = np.array([edge + (position_at(edge) - lock) * step for edge in base])
    line = np.array([fit.delay_s(position_at(t)) * 1e9 for t in time_s[::500]])
    wave = {
        "clk_base": square(time_s, base, PERIOD / 2, vdd),
        "fb": square(time_s, feedback, PERIOD / 2, vdd),
        "tline": np.interp(time_s, time_s[::500], line),
        "tx_rep_en": np.where(time_s > TRACK_S, vdd, 0.0),
        "clk_ctl": square(time_s, ctl, 8 * PERIOD, vdd),
    }
    return fit, time_s, wave


def settle(offset_s=0.0, **kwargs):
    fit, time_s, wave = settling_waves(**kwargs)
    return loop.judge_settling(loop.kit.corners()["typ"], fit, time_s, wave, offset_s)


def test_settling_absorbs_the_offset_and_holds():
    found = settle()
    assert found["updates"] == loop.UPDATES
    assert found["wrong"] == 0
    # five and a half steps off: the errors before the first five updates,
    # about 5.5 down to 1.5 steps, exceed one step
    assert found["checked"] == 5
    assert found["held_span"] == 1
    assert found["final_positions"] in ([124, 125, 124, 125], [125, 124, 125, 124])
    assert found["absorb_s"] == pytest.approx(
        1e-9 + (loop.FIRST_UPDATE + 4 * loop.UPDATE_CYCLES) * loop.DIVIDE * PERIOD, abs=9e-9)
    assert found["settled"]


def test_settling_counts_exactly_the_first_updates():
    found = settle(updates=loop.UPDATES + 3)
    assert found["updates"] == loop.UPDATES


def test_settling_detector_offset_narrows_the_checked_updates():
    fit = straight_fit()
    # of the errors of about 5.5, 4.5, 3.5 and 2.5 steps before the first
    # updates, three exceed 2.2 steps of offset plus one step
    narrow = settle(offset_s=2.2 * fit.fine_step_s())
    assert narrow["checked"] < settle()["checked"]
    assert narrow["checked"] == 3


def test_settling_does_not_judge_an_update_voted_before_the_bias_settles(monkeypatch):
    # a first update one update period after tracking starts votes before SETTLED_S
    monkeypatch.setattr(loop, "FIRST_UPDATE", loop.UPDATE_CYCLES)
    fit, time_s, wave = settling_waves(wrong_way=True, start=128, wrong_updates=1)
    found = loop.judge_settling(loop.kit.corners()["typ"], fit, time_s, wave, 0.0)
    assert found["wrong"] == 0


def test_settling_update_against_the_error_fails():
    found = settle(wrong_way=True, start=128)
    assert found["wrong"] >= 1
    assert not found["settled"]


def test_settling_that_never_reaches_the_lock_is_not_settled():
    # twelve steps off: the eleven updates all walk towards the lock
    found = settle(start=137)
    assert found["wrong"] == 0
    assert found["held_span"] > 2
    assert not found["settled"]


def test_settling_without_a_start_of_tx_rep_fails():
    fit, time_s, wave = settling_waves()
    wave["tx_rep_en"] = np.zeros_like(time_s)
    with pytest.raises(measure.MeasureError):
        loop.judge_settling(loop.kit.corners()["typ"], fit, time_s, wave, 0.0)


def test_settling_with_too_few_updates_fails():
    with pytest.raises(measure.MeasureError):
        settle(updates=loop.UPDATES - 2)


def test_settling_off_the_update_cadence_fails():
    with pytest.raises(measure.MeasureError):
        settle(off_cadence=True)


def test_copy_drift_of_a_still_copy_is_nil():
    fit, time_s, wave = settling_waves()
    found = settle()
    corner = loop.kit.corners()["typ"]
    assert loop.copy_drift(corner, time_s, wave, found["first_update_s"]) == pytest.approx(0.0, abs=0.05e-12)


def test_copy_drift_is_the_spread_before_the_first_update():
    fit, time_s, wave = settling_waves()
    corner = loop.kit.corners()["typ"]
    first = settle()["first_update_s"]
    for drift in (3e-12, 7e-12):
        # the feedback edges slide later by DRIFT over the 40 ns before the update
        shift = np.clip((time_s - (first - loop.COPY_DRIFT_SPAN_S)) / loop.COPY_DRIFT_SPAN_S, 0, 1) * drift
        moved = dict(wave, fb=np.interp(time_s - shift, time_s, wave["fb"]))
        found = loop.copy_drift(corner, time_s, moved, first)
        assert found == pytest.approx(drift, abs=0.6e-12)


def test_copy_drift_without_feedback_fails():
    fit, time_s, wave = settling_waves()
    corner = loop.kit.corners()["typ"]
    with pytest.raises(measure.MeasureError):
        loop.copy_drift(corner, time_s, dict(wave, fb=np.zeros_like(time_s)), 40e-9)


def test_settling_reads_a_step_across_a_tap_one_cycle_late():
    # positions 124 and 123 sit on different taps, so every step between them is late
    found = settle(start=130, lock=123.5, late_at_taps=True)
    assert found["updates"] == loop.UPDATES
    assert found["wrong"] == 0
    assert found["final_positions"] in ([123, 124, 123, 124], [124, 123, 124, 123])
    assert found["settled"]



@pytest.mark.parametrize("phase", range(loop.UPDATE_CYCLES))
def test_settling_deck_holds_every_update_at_any_phase(phase):
    # the deck's controller cycles after tracking starts, sampled between edges
    cycles = np.arange(loop.SETTLE_RUN_CYCLES - 1)
    position = 100 - np.cumsum((cycles % loop.UPDATE_CYCLES == phase) & (cycles > loop.FIRST_BLANK))
    assert loop.update_cycles(position).size >= loop.UPDATES


def test_settling_deck_one_update_shorter_misses_an_update_at_some_phase():
    cycles = np.arange(loop.SETTLE_RUN_CYCLES - loop.UPDATE_CYCLES)
    sizes = [loop.update_cycles(100 - np.cumsum((cycles % loop.UPDATE_CYCLES == phase)
                                                & (cycles > loop.FIRST_BLANK))).size
             for phase in range(loop.UPDATE_CYCLES)]
    assert min(sizes) < loop.UPDATES


# the model's phase step aligned to the transistors'
@pytest.mark.parametrize("steps", [2, -3])
def test_static_shift_moves_the_fitted_lock_to_where_the_transistors_hold(steps):
    fit = straight_fit(copy_s=100e-12, base_s=0.0)
    target = loop.lock_position(fit, fit.copy_s, fit.base_s)
    held = [target + steps, target + steps + 1, target + steps]
    # the transistors hold with no error where the fit says it is STEPS steps off
    shift = loop.static_shift_s(fit, {"held_positions": held, "held_error_s": 0.0})
    step = fit.delay_s(target + 1) - fit.delay_s(target)
    # the fit's zero lies between target and target + 1; the held mean is a third above target + steps
    assert -(steps + 1 / 3) * step - 1e-15 <= shift <= -(steps - 2 / 3) * step + 1e-15
    moved = loop.lock_position(fit, fit.copy_s + shift, fit.base_s)
    assert abs(moved - (target + steps)) <= 1


def test_static_shift_keeps_the_held_error():
    fit = straight_fit(copy_s=100e-12, base_s=0.0)
    target = loop.lock_position(fit, fit.copy_s, fit.base_s)
    at_lock = loop.static_shift_s(fit, {"held_positions": [target + 1] * 3, "held_error_s": 0.0})
    late = loop.static_shift_s(fit, {"held_positions": [target + 1] * 3, "held_error_s": 3e-12})
    assert late - at_lock == pytest.approx(3e-12)
