# ---------------------------------------------------------------------------
# tests/test_line_steps.py  line bench fine steps, swing and taps a period
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from benches import line, line_support as support
from weir import kit, measure

PERIOD = 0.5e-9
SAMPLE = 0.25e-12
FIRST_EDGE = 0.1e-9


def clock(time_s, rise_delay, fall_delay, high=0.2):
    """Differential clock rising RISE_DELAY and falling FALL_DELAY behind the reference, with 10 ps edges."""
    phase = (time_s - FIRST_EDGE - rise_delay) % PERIOD
    on = phase < PERIOD / 2 + fall_delay - rise_delay
    value = np.where(on, high, -high)
    kernel = int(10e-12 / SAMPLE)
    return np.convolve(value, np.ones(kernel) / kernel, mode="same")


def walk_waves(rise_delays, fall_delays, hold_periods=3, swings=None):
    """Reference and an output whose delays change at each hold, with the hold start times."""
    count = len(rise_delays)
    starts = FIRST_EDGE + PERIOD * (1 + hold_periods * np.arange(count)) + 0.3 * PERIOD
    stop = starts[-1] + hold_periods * PERIOD
    time_s = np.arange(0.0, stop, SAMPLE)
    reference = clock(time_s, 0.0, 0.0, high=0.3)
    out = np.zeros_like(time_s)
    ends = list(starts[1:]) + [stop]
    swings = [0.4] * count if swings is None else swings
    for index, (start, end) in enumerate(zip(starts, ends)):
        inside = (time_s >= (start if index else 0.0)) & (time_s < end)
        wave = clock(time_s, rise_delays[index], fall_delays[index], swings[index] / 2)
        out[inside] = wave[inside]
    return time_s, out, reference, list(starts), stop


# ---------------------------------------------------------------- walk -------

def test_step_walk_takes_every_position_of_cells_two_and_three():
    walk = support.step_walk(line.STEP_FIRST, line.STEP_LAST)
    assert [entry[1] for entry in walk] == list(range(62, 125))
    states = {entry[1]: entry[2:5] for entry in walk}
    assert states[62] == (2, 3, 0)
    assert states[92] == (2, 3, 30)
    assert states[93] == (4, 3, 31)
    assert states[123] == (4, 3, 1)
    assert states[124] == (4, 5, 0)


def test_main_walk_is_the_controllers_and_the_step_deck_leads_into_cells_two_and_three():
    assert line.main_walk() == support.controller_walk()
    walk = line.steps_walk()
    # the lead is the operating point's own position, so no multiplexer jumps into it
    assert walk[0] == ("lead", 62, 2, 3, 0, False)
    assert line.OPERATING_POINT_STATE[1:5] == walk[0][1:5]
    assert [entry[0] for entry in walk[1:]] == ["fine"] * 63
    assert [entry[1] for entry in walk[1:]] == list(range(62, 125))


def test_walk_refuses_a_falling_range_or_an_empty_lead():
    with pytest.raises(ValueError):
        support.step_walk(124, 62)
    with pytest.raises(ValueError):
        support.lead_walk([])


# ---------------------------------------------------------------- edges ------

def test_hold_edges_read_known_rise_and_fall_delays_and_swings():
    rises = [100e-12, 102e-12, 104e-12, 106e-12]
    falls = [130e-12, 131e-12, 132e-12, 133e-12]
    swings = [0.5, 0.4, 0.3, 0.45]
    time_s, out, reference, starts, stop = walk_waves(rises, falls, swings=swings)
    found = support.hold_edges(time_s, out, reference, starts, stop, PERIOD)
    assert found["rise"] == pytest.approx(rises, abs=0.2e-12)
    assert found["fall"] == pytest.approx(falls, abs=0.2e-12)
    assert found["swing"] == pytest.approx(swings, rel=0.02)

    steps = support.delay_steps(found["rise"], PERIOD)
    assert steps == pytest.approx([2e-12] * 3, abs=0.2e-12)
    steps = support.delay_steps(found["fall"], PERIOD)
    assert steps == pytest.approx([1e-12] * 3, abs=0.2e-12)


def test_delays_past_a_period_unwrap_into_small_steps():
    rises = [PERIOD - 2e-12, 1e-12, 4e-12]
    time_s, out, reference, starts, stop = walk_waves(rises, rises)
    found = support.hold_edges(time_s, out, reference, starts, stop, PERIOD)
    assert support.delay_steps(found["rise"], PERIOD) == pytest.approx([3e-12, 3e-12], abs=0.2e-12)


def test_hold_edges_fail_on_a_missing_edge_or_a_garbled_wave():
    time_s, out, reference, starts, stop = walk_waves([100e-12] * 2, [100e-12] * 2)
    flat = out.copy()
    flat[time_s >= starts[1]] = 0.2
    with pytest.raises(measure.MeasureError):
        support.hold_edges(time_s, flat, reference, starts, stop, PERIOD)

    garbled = out.copy()
    garbled[len(out) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        support.hold_edges(time_s, garbled, reference, starts, stop, PERIOD)
    with pytest.raises(measure.MeasureError):
        support.hold_edges(time_s, out, reference[:-5], starts, stop, PERIOD)
    with pytest.raises(measure.MeasureError):
        support.hold_edges(time_s, out, np.full_like(reference, 0.3), starts, stop, PERIOD)
    with pytest.raises(measure.MeasureError):
        support.hold_edges(time_s, out, reference, [starts[0], starts[0] + PERIOD], stop, PERIOD)


def test_fine_holds_read_only_the_fine_states_that_close_the_walk():
    rises = [90e-12, 100e-12, 102e-12, 105e-12]
    falls = [120e-12, 130e-12, 131e-12, 133e-12]
    time_s, out, reference, starts, stop = walk_waves(rises, falls)
    walk = [("settled", 5, 0, 1, 5, False)] + [("fine", p, 2, 3, p - 62, False) for p in (62, 63, 64)]
    found = support.fine_holds(time_s, out, reference, walk, starts, stop, PERIOD)
    assert found["positions"] == [62, 63, 64]
    assert found["rise"] == pytest.approx(rises[1:], abs=0.2e-12)
    assert found["fall"] == pytest.approx(falls[1:], abs=0.2e-12)


def test_fine_holds_fail_without_fine_states_or_with_a_state_after_them():
    time_s, out, reference, starts, stop = walk_waves([100e-12] * 3, [130e-12] * 3)
    settled = [("settled", p, 0, 1, p, False) for p in (1, 2, 3)]
    with pytest.raises(measure.MeasureError):
        support.fine_holds(time_s, out, reference, settled, starts, stop, PERIOD)
    mixed = [("fine", 62, 2, 3, 0, False), ("fine", 63, 2, 3, 1, False), ("settled", 3, 0, 1, 3, False)]
    with pytest.raises(measure.MeasureError):
        support.fine_holds(time_s, out, reference, mixed, starts, stop, PERIOD)


# ---------------------------------------------------------------- worst ------

def test_run_steps_picks_the_worst_in_either_order():
    first, second = np.array([1.0, 3.0]), np.array([2.0, -0.5])
    assert support.run_steps([first, second]) == pytest.approx((3.0, -0.5, 1.375))
    assert support.run_steps([second, first]) == pytest.approx((3.0, -0.5, 1.375))
    assert support.run_steps([first[::-1], second[::-1]]) == pytest.approx((3.0, -0.5, 1.375))


def test_run_steps_fail_on_an_empty_run_or_a_lost_step():
    with pytest.raises(measure.MeasureError):
        support.run_steps([])
    with pytest.raises(measure.MeasureError):
        support.run_steps([np.array([1.0]), np.array([])])
    with pytest.raises(measure.MeasureError):
        support.run_steps([np.array([1.0, np.nan])])


def band_results(step_s, odd_step_s=None, swing=0.4, runs=4):
    """Fake run results over P = 62..124: rises step STEP_S, falls ODD_STEP_S from P = 93."""
    odd_step_s = step_s if odd_step_s is None else odd_step_s
    positions = np.arange(line.STEP_FIRST, line.STEP_LAST + 1)
    rise = 100e-12 + step_s * (positions - positions[0])
    fall = 100e-12 + step_s * np.minimum(positions - positions[0], 31) \
        + odd_step_s * np.maximum(positions - 93, 0)
    swings = np.full(positions.size, swing)
    swings[40] = swing / 2
    bounds = np.linspace(0, positions.size - 1, runs + 1).round().astype(int)
    return [{"name": f"steps_hi_{index}", "positions": positions[low:high + 1].tolist(),
             "rise": rise[low:high + 1] % PERIOD, "fall": fall[low:high + 1] % PERIOD,
             "swing": swings[low:high + 1]}
            for index, (low, high) in enumerate(zip(bounds[:-1], bounds[1:]))]


def test_step_figures_take_both_edges_and_the_smallest_swing():
    found = line.step_figures(band_results(2e-12, 4e-12, swing=0.4), PERIOD)
    assert found["step_max"] == pytest.approx(4e-12, abs=1e-15)
    assert found["step_min"] == pytest.approx(2e-12, abs=1e-15)
    assert found["step_mean"] == pytest.approx((2e-12 * 62 + 2e-12 * 31 + 4e-12 * 31) / 124, rel=1e-6)
    assert found["swing_min"] == pytest.approx(0.2)

    found = line.step_figures(band_results(4e-12, 2e-12)[::-1], PERIOD)
    assert found["step_max"] == pytest.approx(4e-12, abs=1e-15)
    assert found["step_min"] == pytest.approx(2e-12, abs=1e-15)


def test_step_figures_fail_on_a_missing_run_or_a_skipped_position():
    results = band_results(2e-12)
    with pytest.raises(measure.MeasureError):
        line.step_figures(results[:2] + results[3:], PERIOD)
    results[1]["positions"][3] += 1
    with pytest.raises(measure.MeasureError):
        line.step_figures(results, PERIOD)


# ---------------------------------------------------------------- taps -------

def test_taps_per_period_from_eight_known_cells():
    time_s = np.arange(0.0, 6 * PERIOD, SAMPLE)
    for cell_s, taps in ((40e-12, 12.5), (80e-12, 6.25)):
        waves = np.column_stack([clock(time_s, tap * cell_s, tap * cell_s) for tap in range(9)])
        found = support.taps_per_period(time_s, waves, PERIOD, 4 * PERIOD)
        assert found == pytest.approx(taps, rel=0.01)


def test_taps_per_period_stops_where_the_clock_dies_out():
    time_s = np.arange(0.0, 6 * PERIOD, SAMPLE)
    waves = [clock(time_s, tap * 40e-12, tap * 40e-12) for tap in range(6)]
    waves += [0.1 * clock(time_s, 6 * 40e-12, 6 * 40e-12), np.zeros_like(time_s) - 0.3,
              np.zeros_like(time_s) - 0.3]
    found = support.taps_per_period(time_s, np.column_stack(waves), PERIOD, 4 * PERIOD)
    assert found == pytest.approx(12.5, rel=0.01)
    waves[5] = clock(time_s, 6 * 40e-12, 6 * 40e-12)
    found = support.taps_per_period(time_s, np.column_stack(waves), PERIOD, 4 * PERIOD)
    assert found == pytest.approx(PERIOD / ((4 * 40e-12 + 80e-12) / 5), rel=0.01)


def test_taps_per_period_fails_without_every_tap_or_enough_cells():
    time_s = np.arange(0.0, 6 * PERIOD, SAMPLE)
    waves = np.column_stack([clock(time_s, tap * 40e-12, tap * 40e-12) for tap in range(8)])
    with pytest.raises(measure.MeasureError):
        support.taps_per_period(time_s, waves, PERIOD, 4 * PERIOD)
    dead = [clock(time_s, tap * 40e-12, tap * 40e-12) for tap in range(3)]
    dead += [np.zeros_like(time_s) - 0.3] * 6
    with pytest.raises(measure.MeasureError):
        support.taps_per_period(time_s, np.column_stack(dead), PERIOD, 4 * PERIOD)
    with pytest.raises(measure.MeasureError):
        support.taps_per_period(time_s, np.zeros((time_s.size, 9)), PERIOD, 4 * PERIOD)


# ---------------------------------------------------------------- deck -------

CELL_WITH_SPEED = ".subckt dl_cell inp inn outp outn band speed0 speed1 vcc vdd gnd vbn\n.ends dl_cell\n"


def test_deck_drives_the_speed_pins_of_every_cell():
    corner = kit.corners()["typ"]
    deck, *_ = line.build_deck(corner, "hi", CELL_WITH_SPEED, "* typ\n", "", speed=2)
    cells = [row for row in deck.splitlines() if row.startswith("xd") and row.endswith(" dl_cell")]
    assert len(cells) == 8
    assert all(" band speed0 speed1 vcc " in row for row in cells)
    assert "vspeed0 speed0 0 0" in deck
    assert f"vspeed1 speed1 0 {corner.vdd:g}" in deck


def test_deck_refuses_a_missing_or_unwanted_speed_trim():
    corner = kit.corners()["typ"]
    with pytest.raises(ValueError):
        line.build_deck(corner, "hi", CELL_WITH_SPEED, "* typ\n", "")
    with pytest.raises(ValueError):
        line.build_deck(corner, "hi", CELL_WITH_SPEED, "* typ\n", "", speed=4)
    with pytest.raises(ValueError):
        line.build_deck(corner, "hi", CELL_WITH_SPEED, "* typ\n", "", speed=-1)


def test_buffer_sits_between_the_interpolator_and_the_loads():
    rows = line.instances()
    pi = next(row for row in rows if row.startswith("xpi "))
    assert " pip pin vcc vdd 0 vbn pi" in pi
    assert "xpibuf pip pin outp outn vcc 0 vbn pi_buf" in rows
    assert all(row.split()[1:3] == ["outp", "outn"] for row in rows if row.startswith("xtx"))


def test_last_tap_is_loaded_by_a_ninth_cell():
    rows = line.instances()
    assert "xload8 tap8p tap8n tap9p tap9n band speed0 speed1 vcc vdd 0 vbn dl_cell" in rows
    cells = [row for row in rows if row.endswith(" dl_cell")]
    assert len(cells) == 9


# ---------------------------------------------------------------- benches ----

def fake_benches(monkeypatch, asked):
    """line and steps mains on made-up probes and runs; ASKED collects the job names run."""
    monkeypatch.setattr(line, "setting", lambda: ("typ", "", "", Path("/nonexistent")))
    monkeypatch.setattr(line, "picked_starts", lambda *args: ({"hi": 2, "lo": 3}, {"hi": "", "lo": ""}, 5.0))
    monkeypatch.setattr(line.stress, "flatten", lambda *args: [])
    monkeypatch.setattr(line, "build_deck", lambda *args, **kwargs: ("* deck", [], [], 1e-9, ()))

    def run_jobs(jobs):
        asked.extend(job["name"] for _, job in jobs)
        results = []
        for _, job in jobs:
            if job["name"].startswith("steps_"):
                fine = {key: value for key, value in band_results(2e-12, 4e-12, runs=1)[0].items()
                        if key != "name"}
                results.append({"name": job["name"], "cpu_s": 10.0, "fine": fine})
            else:
                found = {"span": 800e-12, "cover": 1.01, "step_min": 1e-12, "step_max": 3e-12,
                         "pulse_pct": 49.0, "current": 0.02}
                worst = {kind: (1.0, "x") for kind in ("vce", "vbc", "mos", "vgb")}
                results.append({"name": job["name"], "cpu_s": 10.0, "found": found, "worst": worst})
        return results, 10.0 * len(jobs)

    monkeypatch.setattr(line, "run_jobs", run_jobs)


def test_the_line_bench_runs_the_walks_and_the_steps_bench_the_fine_steps(monkeypatch, capsys):
    asked = []
    fake_benches(monkeypatch, asked)
    line.main()
    printed = capsys.readouterr().out
    assert asked == ["line_hi", "line_lo"]
    assert "cover_hi = 1.01" in printed and "\nstep_max_hi_ps" not in printed
    assert "cpu_s = 25" in printed
    asked.clear()
    line.steps_main()
    printed = capsys.readouterr().out
    assert asked == ["steps_hi", "steps_lo"]
    assert "step_max_hi_ps = 4" in printed and "swing_min_lo_mv = 200" in printed
    assert "cover_hi" not in printed
