# ---------------------------------------------------------------------------
# tests/test_mirror_sweep.py  mirror sweep delays and parameter table
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from benches import link, mirror_sweep, replica
from weir import measure

CORNER = SimpleNamespace(vdd=1.2)
STEP_S = 2e-12
EDGE_S = 30e-12


def ramp(events, time_s, start):
    """Waveform from START through (time, level) EVENTS, each a linear EDGE_S ramp."""
    points = [(0.0, start)]
    for at, level in sorted(events):
        points += [(at, points[-1][1]), (at + EDGE_S, level)]
    times, levels = zip(*points)
    return np.interp(time_s, times, levels)


def deck(pulse_s, marked_s, clock_s, duty=0.4, clocked=True):
    """Columns of a code's deck: B steps with PULSE_S of half-step delay, clk_top rises
    MARKED_S after the step and CLOCK_S[frequency] after each input rise of a part."""
    if clocked:
        times, states, windows, end = mirror_sweep.timeline()
    else:
        (times, states), windows, end = link.disarmed_step(replica.STEP_AT), {}, replica.END
    time_s = np.arange(0.0, end, STEP_S)
    drive = np.interp(time_s, *zip(*link.levels(times, states, 0.15, -0.15, end)))
    inputs = measure.crossings(time_s, drive, 0.0, "rise")
    step = inputs[inputs > replica.STEP_AT - 1e-10][0]

    tau = 40e-12
    late = np.clip(time_s - step - (pulse_s - tau * np.log(2)), 0, None)
    far = 2.5 - 0.3 * (1 - np.exp(-late / tau))

    events = [(step + marked_s - EDGE_S / 2, CORNER.vdd), (replica.STEP_AT + 3e-9, 0.0)]
    start = replica.END
    for frequency, length in mirror_sweep.PARTS:
        period = 1 / frequency
        for rise in inputs[(inputs >= start) & (inputs < start + length)]:
            at = rise + clock_s[frequency] - EDGE_S / 2
            events += [(at, CORNER.vdd), (at + duty * period, 0.0)]
        start += length
    clock = ramp(events, time_s, 0.0) if clocked else np.zeros_like(time_s)
    columns = {"minp": drive / 2 + 2.4, "minn": -drive / 2 + 2.4, "mb": far, "clkm": clock}
    return time_s, columns, windows


# ---------------------------------------------------------------- delays
def test_pulse_and_clock_delays_of_a_made_up_deck():
    for pulse, marked, fast, slow in ((210e-12, 560e-12, 620e-12, 700e-12),
                                      (130e-12, 470e-12, 540e-12, 610e-12)):
        time_s, columns, windows = deck(pulse, marked, {2.0e9: fast, 1.0e9: slow})
        found = mirror_sweep.code_delays(time_s, columns, CORNER, windows)
        assert found["pulse"] == pytest.approx(pulse, abs=1e-12)
        assert found[2.0e9][0] == pytest.approx(fast, abs=1e-12)
        assert found[1.0e9][0] == pytest.approx(slow, abs=1e-12)
        assert found[2.0e9][1] == pytest.approx(0.0, abs=1e-12)


def test_clock_delay_keeps_whole_periods_past_one_period():
    time_s, columns, windows = deck(300e-12, 1000e-12, {2.0e9: 1100e-12, 1.0e9: 850e-12})
    found = mirror_sweep.code_delays(time_s, columns, CORNER, windows)
    assert found[2.0e9][0] == pytest.approx(1100e-12, abs=1e-12)
    assert found[1.0e9][0] == pytest.approx(850e-12, abs=1e-12)


def test_a_clock_near_half_a_period_from_the_step_fails():
    time_s, columns, windows = deck(300e-12, 400e-12, {2.0e9: 640e-12, 1.0e9: 500e-12})
    with pytest.raises(measure.MeasureError, match="half a period"):
        mirror_sweep.code_delays(time_s, columns, CORNER, windows)


def test_drift_is_the_second_half_less_the_first():
    delays = np.arange(1.0, 9.0) * 1e-12
    mean, drift = mirror_sweep.clock_delay(delays)
    assert mean == pytest.approx(4.5e-12)
    assert drift == pytest.approx(4e-12)
    assert mirror_sweep.clock_delay(delays[::-1])[1] == pytest.approx(-4e-12)


def test_a_code_whose_clock_has_no_edge_fails():
    time_s, columns, windows = deck(210e-12, 560e-12, {2.0e9: 620e-12, 1.0e9: 700e-12})
    columns["clkm"] = np.where(time_s < replica.STEP_AT + 3e-9, columns["clkm"], 0.0)
    with pytest.raises(measure.MeasureError, match="clk_top rose 0 times"):
        mirror_sweep.code_delays(time_s, columns, CORNER, windows)


def test_a_clock_that_never_rises_after_the_step_fails():
    time_s, columns, windows = deck(210e-12, 560e-12, {2.0e9: 620e-12, 1.0e9: 700e-12})
    columns["clkm"] = np.zeros_like(time_s)
    with pytest.raises(measure.MeasureError, match="after the step"):
        mirror_sweep.code_delays(time_s, columns, CORNER, windows)


def test_missing_or_garbled_waveforms_fail():
    time_s, columns, windows = deck(210e-12, 560e-12, {2.0e9: 620e-12, 1.0e9: 700e-12})
    lacking = {name: value for name, value in columns.items() if name != "clkm"}
    with pytest.raises(measure.MeasureError, match="clkm"):
        mirror_sweep.code_delays(time_s, lacking, CORNER, windows)
    columns["mb"] = columns["mb"].copy()
    columns["mb"][100] = np.nan
    with pytest.raises(measure.MeasureError, match="mb is not finite"):
        mirror_sweep.code_delays(time_s, columns, CORNER, windows)


# ---------------------------------------------------------------- table
def test_table_of_made_up_decks():
    made_up = {(0, 0): (60e-12, 430e-12, {2.0e9: 450e-12, 1.0e9: 455e-12}),
               (0, 31): (130e-12, 480e-12, {2.0e9: 495e-12, 1.0e9: 505e-12}),
               (1, 0): (120e-12, None, None),
               (1, 31): (195e-12, 520e-12, {2.0e9: 510e-12, 1.0e9: 530e-12})}
    found = {}
    for code, (pulse, marked, clock) in made_up.items():
        time_s, columns, windows = deck(pulse, marked or 0.0, clock or {}, clocked=bool(clock))
        found[code] = mirror_sweep.code_delays(time_s, columns, CORNER, windows)

    clocked = [(0, 0), (1, 31), (0, 31)]
    parameters = mirror_sweep.table(found, clocked, codes=list(made_up))
    assert parameters["codes"] == [[0, 0], [0, 31], [1, 0], [1, 31]]
    assert parameters["pulse_ps"] == pytest.approx([60, 130, 120, 195], abs=0.05)
    assert parameters["clock_codes"] == [[0, 0], [1, 31], [0, 31]]
    assert parameters["clock_ps"]["2.0e9"] == pytest.approx([450, 510, 495], abs=1e-3)
    assert parameters["clock_ps"]["1.0e9"] == pytest.approx([455, 530, 505], abs=1e-3)
    assert parameters["clock_drift_ps"]["2.0e9"] == pytest.approx([0, 0, 0], abs=1e-3)


def test_table_without_a_code_or_its_clock_fails():
    found = {(0, 0): {"pulse": 60e-12, 2.0e9: (450e-12, 0.0), 1.0e9: (455e-12, 0.0)},
             (0, 31): {"pulse": 130e-12}}
    with pytest.raises(measure.MeasureError, match="no delays"):
        mirror_sweep.table(found, [(0, 0)], codes=[(0, 0), (0, 31), (1, 0)])
    with pytest.raises(measure.MeasureError, match="no 2000000000.0 delay"):
        mirror_sweep.table(found, [(0, 0), (0, 31)], codes=[(0, 0), (0, 31)])
    with pytest.raises(measure.MeasureError, match="not swept"):
        mirror_sweep.table(found, [(0, 0), (5, 31)], codes=[(0, 0), (0, 31)])


# ---------------------------------------------------------------- clocked codes
def test_clock_codes_span_the_channel_range():
    typical = dict(enumerate(np.array([60, 120, 185, 250, 310, 375, 435, 500]) * 1e-12))
    assert mirror_sweep.clock_codes(typical) == [(0, 0), (0, 31), (1, 31), (3, 31)]
    fast = dict(enumerate(np.array([40, 80, 120, 160, 200, 240, 280, 320]) * 1e-12))
    assert mirror_sweep.clock_codes(fast) == [(0, 0), (1, 31), (3, 31), (6, 31)]
    slow = dict(enumerate(np.array([95, 195, 305, 400, 500, 600, 700, 800]) * 1e-12))
    assert mirror_sweep.clock_codes(slow) == [(0, 0), (0, 31), (1, 31)]
