# ---------------------------------------------------------------------------
# tests/test_line_sweep.py  line sweep walk and delay table
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import line, line_sweep
from weir import measure, ngspice

PERIOD = 0.5e-9
STEP = 2e-12


# ---------------------------------------------------------------- walk -------

def test_walk_rises_through_every_coarse_position_and_both_cells():
    walk = line_sweep.sweep_walk()
    positions = [entry[1] for entry in walk]
    assert positions == sorted(positions)
    assert [entry[1] for entry in walk if entry[0] == "coarse"] == list(range(0, 249, 31))
    fine = [entry[1] for entry in walk if entry[0] == "fine"]
    assert fine == [p for p in range(94, 155) if p != 124]
    assert [entry[1] for entry in walk if entry[0] == "passing"] == [16, 47, 78, 171, 202, 233]


def test_walk_takes_taps_and_weight_from_the_line_position():
    walk = {(entry[0], entry[1]): entry[2:5] for entry in line_sweep.sweep_walk()}
    assert walk[("coarse", 93)] == (4, 3, 31)
    assert walk[("fine", 94)] == (4, 3, 30)
    assert walk[("fine", 123)] == (4, 3, 1)
    assert walk[("coarse", 124)] == (4, 5, 0)
    assert walk[("fine", 125)] == (4, 5, 1)
    assert walk[("fine", 154)] == (4, 5, 30)
    assert walk[("coarse", 155)] == (6, 5, 31)


def test_high_band_holds_every_state_long_but_the_passing_ones():
    walk = line_sweep.sweep_walk(**line_sweep.BAND_WALKS["hi"])
    assert all(entry[5] == (entry[0] == "passing") for entry in walk)
    _, times, _ = line.schedule(PERIOD, walk)
    holds = np.diff(times) / PERIOD
    assert min(hold for hold, entry in zip(holds, walk) if entry[0] != "passing") > 2.7


def test_walk_steps_stay_under_half_a_coarse_step_outside_the_cells():
    positions = [entry[1] for entry in line_sweep.sweep_walk()]
    assert max(np.diff(positions)) <= 16


def test_low_band_walk_holds_one_cell_short_at_every_other_step():
    walk = line_sweep.sweep_walk(**line_sweep.BAND_WALKS["lo"])
    fine = [entry for entry in walk if entry[0] == "fine"]
    assert [entry[1] for entry in fine] == list(range(125, 155, 2))
    assert all(entry[5] for entry in fine)
    assert not any(entry[5] for entry in walk if entry[0] == "coarse")
    assert not [entry for entry in walk if entry[0] == "passing"]


def test_walk_refuses_cells_that_are_not_adjacent_or_outside_the_line():
    with pytest.raises(ValueError):
        line_sweep.sweep_walk(cells=(3, 5))
    with pytest.raises(ValueError):
        line_sweep.sweep_walk(cells=(8,))
    with pytest.raises(ValueError):
        line_sweep.sweep_walk(fine_steps=(0, 5))


# ---------------------------------------------------------------- table ------

def known_delay(position):
    """A made-up line: unequal coarse steps and a bowed fine law."""
    coarse, fine = divmod(position, 31)
    steps = [0.0, 101.0, 97.0, 110.0, 93.0, 105.0, 99.0, 108.0, 96.0]
    start = 640.0 + sum(steps[:coarse + 1])
    if coarse == 8:
        return start
    step = steps[coarse + 1]
    return start + step * (fine / 31 + 0.1 * np.sin(np.pi * fine / 31))


def made_up_wave(walk, times, stop, silent=None):
    """Sine whose rises follow each hold's known delay; the start state holds P = 62.

    At each change the wave stays low until the new sine is low, so that the
    jump between two phases makes up no rise.
    """
    time_s = np.arange(0.0, stop, STEP)
    delay = np.full(time_s.shape, known_delay(62) * 1e-12)
    changes = [np.searchsorted(time_s, start) for start in times]
    for entry, change in zip(walk, changes):
        delay[change:] = known_delay(entry[1]) * 1e-12
    first_source = PERIOD + line.SOURCE_EDGE_S / 2
    out = np.sin(2 * np.pi * (time_s - first_source - delay) / PERIOD)
    out[time_s < first_source + delay] = -1.0
    for index, change in enumerate(changes):
        end = changes[index + 1] if index == silent else change
        end += np.argmax(out[end:] < 0)
        out[change:end] = -1.0
    return time_s, out


def run_folder(tmp_path, time_s, out):
    """A made-up ngspice result whose line.dat holds OUT and two current columns."""
    columns = [time_s, out, time_s, np.zeros_like(out), time_s, np.zeros_like(out)]
    np.savetxt(tmp_path / "line.dat", np.column_stack(columns))
    return ngspice.Result(log="", folder=tmp_path)


def table_from(result, walk, times, stop):
    time_s, columns = result.wave("line")
    delays = line_sweep.hold_delays(time_s, columns[:, 0], walk, times, stop, PERIOD)
    return line_sweep.assemble(walk, delays, "hi")


def test_known_table_in_same_table_out(tmp_path):
    walk, times, stop = line.schedule(PERIOD, line_sweep.sweep_walk())
    result = run_folder(tmp_path, *made_up_wave(walk, times, stop))
    found = table_from(result, walk, times, stop)

    assert found["frequency_hz"] == 2.0e9
    assert (found["odd_cell"], found["even_cell"]) == (3, 4)
    assert found["fine_steps"] == list(range(32))
    expected = [known_delay(31 * k) for k in range(9)]
    assert found["coarse_ps"] == pytest.approx(expected, abs=0.05)
    for kind, cell in (("odd", 3), ("even", 4)):
        expected = [known_delay(31 * cell + f) for f in range(32)]
        assert len(found[f"{kind}_fine_ps"]) == 32
        assert found[f"{kind}_fine_ps"] == pytest.approx(expected, abs=0.05)


def test_one_cell_at_every_other_step_comes_out_on_its_steps(tmp_path):
    walk, times, stop = line.schedule(PERIOD, line_sweep.sweep_walk(**line_sweep.BAND_WALKS["lo"]))
    found = table_from(run_folder(tmp_path, *made_up_wave(walk, times, stop)), walk, times, stop)
    steps = [0] + list(range(1, 31, 2)) + [31]
    assert found["fine_steps"] == steps
    assert "odd_cell" not in found and "odd_fine_ps" not in found
    expected = [known_delay(124 + f) for f in steps]
    assert found["even_fine_ps"] == pytest.approx(expected, abs=0.05)


def test_whole_periods_come_from_the_first_edge(tmp_path):
    walk, times, stop = line.schedule(PERIOD, line_sweep.sweep_walk())
    time_s, out = made_up_wave(walk, times, stop)
    first_source = PERIOD + line.SOURCE_EDGE_S / 2
    early = time_s < times[0]
    shifted = (known_delay(62) - 500.0) * 1e-12
    out[early] = np.sin(2 * np.pi * (time_s[early] - first_source - shifted) / PERIOD)
    out[early & (time_s < first_source + shifted)] = -1.0
    found = table_from(run_folder(tmp_path, time_s, out), walk, times, stop)
    assert found["coarse_ps"][0] == pytest.approx(640.0 - 500.0, abs=0.05)


def test_first_edge_between_whole_periods_fails(tmp_path):
    walk, times, stop = line.schedule(PERIOD, line_sweep.sweep_walk())
    time_s, out = made_up_wave(walk, times, stop)
    first_source = PERIOD + line.SOURCE_EDGE_S / 2
    early = time_s < times[0]
    shifted = (known_delay(62) + 250.0) * 1e-12
    out[early] = np.sin(2 * np.pi * (time_s[early] - first_source - shifted) / PERIOD)
    out[early & (time_s < first_source + shifted)] = -1.0
    with pytest.raises(measure.MeasureError, match="whole number of periods"):
        table_from(run_folder(tmp_path, time_s, out), walk, times, stop)


def test_hold_with_no_edge_fails(tmp_path):
    walk, times, stop = line.schedule(PERIOD, line_sweep.sweep_walk())
    result = run_folder(tmp_path, *made_up_wave(walk, times, stop, silent=40))
    with pytest.raises(measure.MeasureError, match="no output rise"):
        table_from(result, walk, times, stop)


def test_missing_waveform_fails(tmp_path):
    walk, times, stop = line.schedule(PERIOD, line_sweep.sweep_walk())
    with pytest.raises(ngspice.SimulationError, match="missing waveform"):
        table_from(ngspice.Result(log="", folder=tmp_path), walk, times, stop)


def test_falling_coarse_delays_fail():
    walk = line_sweep.sweep_walk()
    delays = np.array([known_delay(entry[1]) for entry in walk]) * 1e-12
    swapped = delays.copy()
    low = next(i for i, entry in enumerate(walk) if entry[:2] == ("coarse", 186))
    high = next(i for i, entry in enumerate(walk) if entry[:2] == ("coarse", 217))
    swapped[low], swapped[high] = delays[high], delays[low]
    with pytest.raises(measure.MeasureError, match="do not rise"):
        line_sweep.assemble(walk, swapped, "hi")


def test_a_short_or_garbled_delay_list_fails():
    walk = line_sweep.sweep_walk()
    delays = np.array([known_delay(entry[1]) for entry in walk]) * 1e-12
    with pytest.raises(measure.MeasureError, match="delays for a walk"):
        line_sweep.assemble(walk, delays[:-1], "hi")
    delays[10] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        line_sweep.assemble(walk, delays, "hi")


def test_a_dead_end_of_the_line_is_extrapolated():
    walk = line_sweep.sweep_walk()
    delays = np.array([known_delay(entry[1]) for entry in walk]) * 1e-12
    dead = next(i for i, entry in enumerate(walk) if entry[0] == "passing" and entry[1] > 186)
    delays[dead:] = np.nan
    found = line_sweep.assemble(walk, delays, "hi")
    assert found["extrapolated_taps"] == 2
    measured = [known_delay(31 * k) for k in range(7)]
    step = (measured[-1] - measured[0]) / 6
    assert found["coarse_ps"][:7] == pytest.approx(measured, abs=0.05)
    assert found["coarse_ps"][7:] == pytest.approx([measured[-1] + step, measured[-1] + 2 * step], abs=0.05)


def test_a_dead_state_before_the_end_or_in_a_swept_cell_fails():
    walk = line_sweep.sweep_walk()
    delays = np.array([known_delay(entry[1]) for entry in walk]) * 1e-12
    middle = delays.copy()
    middle[next(i for i, entry in enumerate(walk) if entry[:2] == ("coarse", 186))] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        line_sweep.assemble(walk, middle, "hi")
    fine = delays.copy()
    fine[next(i for i, entry in enumerate(walk) if entry[0] == "fine"):] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        line_sweep.assemble(walk, fine, "hi")


# ---------------------------------------------------------------- trims picked ---

def test_carried_taps_reads_the_mean_step_of_the_carried_taps():
    table = {"coarse_ps": [300.0 + 100.0 * k for k in range(9)], "extrapolated_taps": 0}
    assert line_sweep.carried_taps(table, 2.0e9) == pytest.approx(5.0)
    # taps past the carried ones do not count, however they were filled in
    table = {"coarse_ps": [300.0 + 125.0 * k for k in range(6)] + [1500.0, 1700.0, 1900.0],
             "extrapolated_taps": 3}
    assert line_sweep.carried_taps(table, 2.0e9) == pytest.approx(4.0)
    assert line_sweep.carried_taps(table, 1.0e9) == pytest.approx(8.0)


def test_carried_taps_fails_on_too_few_taps_or_a_falling_line():
    with pytest.raises(measure.MeasureError):
        line_sweep.carried_taps({"coarse_ps": [300.0, 400.0] + [500.0] * 7, "extrapolated_taps": 7}, 2.0e9)
    with pytest.raises(measure.MeasureError):
        line_sweep.carried_taps({"coarse_ps": [900.0 - 100.0 * k for k in range(9)],
                                 "extrapolated_taps": 0}, 2.0e9)


def test_picked_tables_take_each_band_at_its_pick():
    # 3.96 taps at 2.0 GHz picks code 2 (and the next, 3), twice that at 1.0 GHz code 3;
    # the low band's 4.11 code 3
    assert line_sweep.picked_tables(3.96, 4.11) == {("hi", 2), ("hi", 3), ("lo", 3)}
    # 2.65 taps picks code 0 and the next, 1, in the high band, code 0 in the low band
    assert line_sweep.picked_tables(2.65, 2.65) == {("hi", 0), ("hi", 1), ("hi", 3), ("lo", 0)}
    assert line_sweep.picked_tables(5.0, 5.0) == {("hi", 3), ("lo", 3)}


def test_a_late_edge_past_a_dead_state_is_not_read(tmp_path):
    walk, times, stop = line.schedule(PERIOD, line_sweep.sweep_walk())
    time_s, out = made_up_wave(walk, times, stop)
    dead = next(i for i, entry in enumerate(walk) if entry[0] == "passing" and entry[1] > 186)
    ends = list(times[1:]) + [stop]
    # the passing state has no edge; the last coarse state has its edge back
    out[(time_s >= times[dead]) & (time_s < ends[dead])] = -0.2
    delays = line_sweep.hold_delays(time_s, out, walk, times, stop, PERIOD)
    assert np.all(np.isfinite(delays[:dead])) and np.all(np.isnan(delays[dead:]))
    found = line_sweep.assemble(walk, delays, "hi")
    assert found["extrapolated_taps"] == 2


def test_sweep_takes_the_picked_trims_only_when_asked(monkeypatch, tmp_path):
    asked = []

    def fake_tables(corner, folder, wanted, workers):
        asked.append(sorted((band, speed) for band, speed, _ in wanted))
        # 2.65 taps a period in both bands: the pick is code 0
        step = 1e12 / 2.0e9 / 2.65
        return {line_sweep.table_name(band, speed): {"coarse_ps": [step * k for k in range(9)],
                                                     "extrapolated_taps": 0, "cpu_s": 1.0}
                for band, speed, _ in wanted}

    monkeypatch.setattr(line_sweep, "run_tables", fake_tables)
    found = line_sweep.sweep("slow", tmp_path, picked=False)
    assert asked == [[("hi", 3), ("lo", 3)]]
    assert line_sweep.tables(found) == ["hi", "lo"] and found["cpu_s"] == 2.0
    asked.clear()
    found = line_sweep.sweep("slow", tmp_path)
    assert asked[0] == [("hi", 3), ("lo", 3)] and ("hi", 0) in asked[1] and ("hi", 1) in asked[1]
    assert found["cpu_s"] == 2.0 + len(asked[1])
