# -----------------------------------------------------------------------------
# benches/channel.py  bench channel sizing and its clock delays
# -----------------------------------------------------------------------------
import itertools
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import link
from weir import kit, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
TARGETS_PS = (100, 200, 300)
GRID_F = np.geomspace(0.02e-12, 5.0e-12, 20)
TOLERANCE_PS = 0.5
# one channel (the loop bench's): a coarse grid, then false position within
# the bracket; step delay is smooth and rises with C, so a few decks suffice
COARSE_F = np.geomspace(0.02e-12, 5.0e-12, 7)
SEARCH_DECKS = 5

# timeline: the sizing decks stop after the step, the full deck goes on
STEP_AT = link.STEP_AFTER_S
SIZE_END = STEP_AT + 6e-9
FAST_START, FAST_STOP = SIZE_END, SIZE_END + 12e-9
SLOW_START, SLOW_STOP = FAST_STOP, FAST_STOP + 12e-9
EN_OFF = SLOW_STOP + 0.5e-9
RESET_CLOCK = SLOW_STOP + 1e-9
PULSE_ON, PULSE_OFF = SLOW_STOP + 3e-9, SLOW_STOP + 5e-9
FULL_END = SLOW_STOP + 7e-9
STATES = {
    "clock": (FAST_START, SLOW_STOP),
    "reset": (EN_OFF + 0.1e-9, PULSE_ON),
    "pulse": (PULSE_ON, FULL_END),
}

# series-R stress: 300 ohm channel, B end as for the clock and as while armed
SERIES_LENGTH = "84u"
SERIES_C = 0.2e-12
KEEPER_CLOCK = (0.5e-9, 16e-9)
KEEPER_OFF_AT = 16.5e-9
KEEPER_END = 20e-9
ARMED_PULSE = (1e-9, 11e-9)
ARMED_END = 15e-9
A_END_DROP_V = 0.8


def folder_for(corner):
    return ROOT / "build" / "channel" / corner.name


def copy(name, corner, capacitance, input_times, input_states, en_times, en_states,
         pulse_times, pulse_states, t_end):
    return (
        link.cml_drive(f"{name}in", corner, input_times, input_states, t_end)
        + link.cmos_drive(f"{name}en", corner, en_times, en_states, t_end)
        + link.cmos_drive(f"{name}pl", corner, pulse_times, pulse_states, t_end)
        + link.copy_bias(name)
        + f"x{name}tx {name}inp {name}inn {name}pl {name}en {name}a vcc vdd 0 {name}vbn tx\n"
        + f"x{name}ch {name}a {name}b 0 channel c={capacitance:.6g}\n"
        + link.far_end(name, f"{name}b", corner)
    )


def cells():
    return link.netlist(["tx"] + link.top_die_cells() + link.bias_cells(),
                        ["channel"] + link.top_die_levels())


# -----------------------------------------------------------------------------
# sizing
# -----------------------------------------------------------------------------
def step_delays(corner, capacitances, folder, name):
    """One-way step delay of tx, channel and top die for each capacitance, in seconds.

    Every capacitance gets its own deck: two top dies in one deck can stop the
    operating point from converging.
    """
    delays, cpu = [], 0.0
    for k, capacitance in enumerate(capacitances):
        body = copy("s", corner, capacitance, *link.disarmed_step(STEP_AT),
                    [0.0], [True], [0.0], [False], SIZE_END)
        time_s, columns, result, _ = link.run(corner, folder, f"{name}{k}", "channel sizing",
                                              cells(), body, SIZE_END, ["sinp", "sinn", "sb"],
                                              [("s", "sb")])
        drive = columns["sinp"] - columns["sinn"]
        delays.append(link.step_delay(time_s, drive, columns["sb"], STEP_AT,
                                      SIZE_END - 0.05e-9))
        cpu += result.cpu_s
    return np.array(delays), cpu


def channel_capacitance(corner, chan_ps, folder=None):
    """Capacitance of each pi side that gives CHAN_PS of step delay at CORNER, and CPU s."""
    folder = Path(folder) if folder else folder_for(corner)
    count = itertools.count()

    def delays(capacitances):
        return step_delays(corner, capacitances, folder, f"size{next(count)}")

    return search_capacitance(delays, chan_ps * 1e-12)


def search_capacitance(delays, target_s, grid=COARSE_F, decks=SEARCH_DECKS,
                       tolerance_s=TOLERANCE_PS * 1e-12):
    """The capacitance whose delay is TARGET_S within TOLERANCE_S, and the CPU s spent.

    DELAYS maps capacitances to (delays in s, CPU s). The GRID brackets the
    target; then at most DECKS more runs by false position (Illinois: an end
    kept twice has its error halved, so the search cannot stall at one end).
    """
    found, cpu = delays(grid)
    found = np.asarray(found, dtype=float)
    if not np.all(np.isfinite(found)) or np.any(np.diff(found) <= 0):
        raise measure.MeasureError("step delay is not monotonic in the capacitance")
    if not found[0] <= target_s <= found[-1]:
        raise measure.MeasureError(
            f"target outside the grid's {found[0] * 1e12:.0f} to {found[-1] * 1e12:.0f} ps")
    upper = int(np.searchsorted(found, target_s))
    if found[upper] - target_s <= tolerance_s:
        return float(grid[upper]), cpu
    if upper > 0 and target_s - found[upper - 1] <= tolerance_s:
        return float(grid[upper - 1]), cpu
    low = [float(grid[upper - 1]), found[upper - 1] - target_s]
    high = [float(grid[upper]), found[upper] - target_s]
    kept = None
    for _ in range(decks):
        guess = low[0] - low[1] * (high[0] - low[0]) / (high[1] - low[1])
        (delay,), more = delays([guess])
        cpu += more
        error = float(delay) - target_s
        if not np.isfinite(error):
            raise measure.MeasureError("a sizing deck gave no step delay")
        if abs(error) <= tolerance_s:
            return guess, cpu
        moved, other = (low, high) if error < 0 else (high, low)
        moved[:] = [guess, error]
        if kept is other:
            other[1] /= 2
        kept = other
    raise measure.MeasureError("sizing did not converge")


def channel_capacitances(corner, targets_ps, folder=None):
    """Capacitances for every target, from a grid run and one secant check."""
    folder = Path(folder) if folder else folder_for(corner)
    grid, cpu = step_delays(corner, GRID_F, folder, "grid")
    if np.any(np.diff(grid) <= 0):
        raise measure.MeasureError("step delay is not monotonic in the capacitance")
    targets = np.asarray(targets_ps, dtype=float) * 1e-12
    if targets.min() < grid[0] or targets.max() > grid[-1]:
        raise measure.MeasureError(
            f"targets outside the grid's {grid[0] * 1e12:.0f} to {grid[-1] * 1e12:.0f} ps")
    guess = np.interp(targets, grid, GRID_F)
    check, more = step_delays(corner, guess, folder, "check")
    cpu += more
    slope = np.interp(targets, grid[1:] / 2 + grid[:-1] / 2, np.diff(GRID_F) / np.diff(grid))
    final = guess + (targets - check) * slope
    if np.any(np.abs(check - targets) > TOLERANCE_PS * 1e-12):
        check, more = step_delays(corner, final, folder, "refine")
        cpu += more
    else:
        final = guess
    if np.any(np.abs(check - targets) > 2 * TOLERANCE_PS * 1e-12):
        raise measure.MeasureError("sizing did not converge")
    return final, cpu


# -----------------------------------------------------------------------------
# clock delays
# -----------------------------------------------------------------------------
def full_run(corner, capacitance, folder, name):
    fast_times, fast_states = link.clock(FAST_START, FAST_STOP, 0.5e-9, first=False)
    slow_times, slow_states = link.clock(SLOW_START, SLOW_STOP, 1.0e-9, first=False)
    late_times, late_states = link.clock(RESET_CLOCK, FULL_END, 0.5e-9)
    step_times, step_states = link.disarmed_step(STEP_AT)
    input_times = step_times + fast_times + slow_times + [SLOW_STOP] + late_times
    input_states = step_states + fast_states + slow_states + [False] + late_states
    body = copy("f", corner, capacitance, input_times, input_states,
                [0.0, EN_OFF], [True, False], [0.0, PULSE_ON, PULSE_OFF],
                [False, True, False], FULL_END)
    stress_lines = "xftx finp finn fpl fen fa vcc vdd 0 fvbn tx\n"
    return link.run(corner, folder, name, "channel clock delays", cells(), body, FULL_END,
                    ["finp", "finn", "fb", "fa", "fpl"], [("f", "fb")], stress_lines)


# -----------------------------------------------------------------------------
# series-R stress
# -----------------------------------------------------------------------------
def keeper_end(b, armed):
    """Stand-in for the top die: its 6 kohm keeper, the termination while armed, and a
    converter-like input load."""
    lines = "xskeep vcc {b} 0 rsil w=0.5u l=420u\nxswb {b} 0 cparasitic c=30f\n"
    if armed:
        lines += "xsterm vcc {b} 0 rsil w=4u l=84u\n"
    return lines.format(b=b)


def series_run(corner, folder, armed):
    """tx into the 300 ohm channel: a running clock and then off on the keeper alone, or
    a long pulse and then off with the termination in."""
    if armed:
        input_times, input_states = [0.0], [False]
        en_times, en_states = [0.0], [False]
        pulse_times, pulse_states = [0.0, *ARMED_PULSE], [False, True, False]
        t_end, name = ARMED_END, "armed"
    else:
        fast_times, fast_states = link.clock(KEEPER_CLOCK[0], 8e-9, 0.5e-9)
        slow_times, slow_states = link.clock(8e-9, KEEPER_CLOCK[1], 1.0e-9)
        input_times = [0.0] + fast_times + slow_times + [KEEPER_CLOCK[1]]
        input_states = [False] + fast_states + slow_states + [False]
        en_times, en_states = [0.0, KEEPER_OFF_AT], [True, False]
        pulse_times, pulse_states = [0.0], [False]
        t_end, name = KEEPER_END, "keeper"
    body = (
        link.cml_drive("sin", corner, input_times, input_states, t_end)
        + link.cmos_drive("sen", corner, en_times, en_states, t_end)
        + link.cmos_drive("spl", corner, pulse_times, pulse_states, t_end)
        + link.copy_bias("s")
        + "xstx sinp sinn spl sen sa vcc vdd 0 svbn tx\n"
        + f"xsch sa sb 0 channel c={SERIES_C:.6g} length={SERIES_LENGTH}\n"
        + keeper_end("sb", armed)
    )
    cells_text = link.netlist(["tx"] + link.bias_cells(), ["channel"])
    stress_lines = "xstx sinp sinn spl sen sa vcc vdd 0 svbn tx\n"
    return link.run(corner, folder, name, "tx stress on a 300 ohm channel", cells_text, body,
                    t_end, ["sa", "sb", "xstx.vcasc"], [], stress_lines)


def series_stress(corner, folder):
    """Worst device stress of tx by state, on the 300 ohm channel, and the CPU seconds."""
    figures, cpu = {}, 0.0
    for armed in (False, True):
        time_s, columns, result, found = series_run(corner, folder, armed)
        cpu += result.cpu_s
        if armed:
            windows = {"pulse": ARMED_PULSE, "off": (ARMED_PULSE[1] + 1e-9, ARMED_END)}
            settled = (time_s > ARMED_PULSE[1] - 1e-9) & (time_s < ARMED_PULSE[1])
            figures["pulse_a_drop_v"] = corner.vcml - float(np.mean(columns["sa"][settled]))
        else:
            windows = {"clock": KEEPER_CLOCK, "off": (KEEPER_OFF_AT + 1e-9, KEEPER_END)}
            clock = (time_s > KEEPER_CLOCK[0]) & (time_s < KEEPER_CLOCK[1])
            figures["clock_a_drop_v"] = corner.vcml - float(np.min(columns["sa"][clock]))
            figures["clock_b_pp_v"] = float(np.ptp(columns["sb"][clock & (time_s > 4e-9)
                                                                 & (time_s < 8e-9)]))
            figures["cascode_vbc_at_drop_v"] = float(np.max(
                columns["xstx.vcasc"][clock])) - (corner.vcml - A_END_DROP_V)
        for state, (start, stop) in windows.items():
            window = (time_s >= start) & (time_s <= stop)
            for quantity, (value, path) in link.stress_figures(found, columns, window).items():
                key = f"stress_{quantity}_{state}_v"
                figures[key] = max(figures.get(key, -np.inf), value)
                print(f"# {state}: {quantity} {value:.3f} at {path}", file=sys.stderr)
    return {f"series_{name}": value for name, value in figures.items()}, cpu


def main():
    corner = kit.corner_from_env()
    folder = folder_for(corner)
    capacitances, cpu = channel_capacitances(corner, TARGETS_PS, folder)
    figures = {}
    stress = {}
    for k, target in enumerate(TARGETS_PS):
        time_s, columns, result, found = full_run(corner, capacitances[k], folder, f"full{k}")
        cpu += result.cpu_s
        drive = columns["finp"] - columns["finn"]
        far = columns["fb"]
        figures[f"c_{target}_pf"] = capacitances[k] * 1e12
        figures[f"step_{target}_ps"] = 1e12 * link.step_delay(
            time_s, drive, far, STEP_AT, SIZE_END - 0.05e-9)
        if abs(figures[f"step_{target}_ps"] - target) > 2 * TOLERANCE_PS:
            raise measure.MeasureError(f"step delay of the {target} ps channel moved")
        pulse = columns["fpl"] - corner.vdd / 2
        figures[f"pulse_step_{target}_ps"] = 1e12 * link.step_delay(
            time_s, pulse, far, PULSE_ON + link.CMOS_EDGE / 2, PULSE_OFF)
        figures[f"clock2g_{target}_ps"] = 1e12 * link.clock_delay(
            time_s, drive, far, FAST_STOP - 6e-9, FAST_STOP, 0.5e-9)
        figures[f"clock1g_{target}_ps"] = 1e12 * link.clock_delay(
            time_s, drive, far, SLOW_STOP - 8e-9, SLOW_STOP, 1.0e-9)
        clock2g = (FAST_STOP - 6e-9, FAST_STOP)
        figures[f"swing_b_2g_{target}_mv"] = 1e3 * link.clock_swing(time_s, far, *clock2g)
        figures[f"slope_b_{target}_ps_per_mv"] = 1e12 * 1e-3 * link.timing_slope(
            time_s, far, *clock2g, 0.5e-9)
        settled = (time_s > STEP_AT + 5e-9) & (time_s < FAST_START)
        figures[f"swing_a_{target}_v"] = corner.vcml - float(np.mean(columns["fa"][settled]))
        figures[f"swing_b_{target}_v"] = corner.vcml - float(np.mean(far[settled]))

        windows = {state: (time_s >= start) & (time_s <= stop)
                   for state, (start, stop) in STATES.items()}
        windows["max"] = None
        for state, window in windows.items():
            for quantity, (value, _) in link.stress_figures(found, columns, window).items():
                key = f"stress_{quantity}_{state}_v"
                stress[key] = max(stress.get(key, -np.inf), value)

    figures.update(stress)
    series, more = series_stress(corner, folder / "series")
    figures.update(series)
    cpu += more
    figures["top_die_stand_in"] = 0.0 if link.top_die_ready() else 1.0
    figures["cpu_s"] = cpu

    for name, value in figures.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
