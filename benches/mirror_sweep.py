# -----------------------------------------------------------------------------
# benches/mirror_sweep.py  replica pulse and clock delays for the model
# -----------------------------------------------------------------------------
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import link, mirror, replica
from weir import kit, measure

ROOT = Path(__file__).resolve().parent.parent
NAME = "m"
WORKERS = 2
CHANNEL_PS = (100, 300)
CODES = [(coarse, trim) for coarse in mirror.COARSE for trim in (0, mirror.TRIM_FULL)]

# -----------------------------------------------------------------------------
# clock timing
# -----------------------------------------------------------------------------
# The clock parts follow the step deck's end, each judged over its last
# WINDOW_S. After the held step the copy's converter threshold takes 4 to 12 ns
# to come back to the B end's running mean, so the 2.0 GHz part is the longer.
FREQUENCIES = (2.0e9, 1.0e9)
PARTS       = ((2.0e9, 16e-9), (1.0e9, 8e-9))
WINDOW_S    = 4e-9


def label(frequency):
    """Key of a frequency in the parameter file: "2.0e9" for 2.0 GHz."""
    return f"{frequency / 1e9:.1f}e9"


def timeline():
    """Input edges (the step deck's, then each clock part), the judged window of each
    frequency, and the deck's end."""
    times, states = link.disarmed_step(replica.STEP_AT)
    start, windows = replica.END, {}
    for frequency, length in PARTS:
        stop = start + length
        more_times, more_states = link.clock(start, stop, 1 / frequency, first=False)
        times, states = times + more_times, states + more_states
        windows[frequency] = (stop - WINDOW_S, stop)
        start = stop
    return times, states, windows, start


# -----------------------------------------------------------------------------
# clocked codes
# -----------------------------------------------------------------------------
# At most four codes get the clock parts: at typ a clocked deck takes about 24 s
# of CPU against 10 s for a pulse deck, and the sweep has 4 CPU-minutes a corner.
def clock_codes(shortest):
    """Codes that get the clock parts, from SHORTEST, the trim-0 pulse delays by coarse
    code in seconds: (0, 0), and trim 31 of the last coarse code that starts under the
    shortest channel, of the last that starts under the longest, and of the one midway."""
    def last_under(chan_ps):
        return max((coarse for coarse in mirror.COARSE if shortest[coarse] <= chan_ps * 1e-12),
                   default=0)

    low, high = (last_under(chan_ps) for chan_ps in CHANNEL_PS)
    return [(0, 0)] + [(coarse, mirror.TRIM_FULL)
                       for coarse in sorted({low, (low + high) // 2, high})]


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------
def step_rise(time_s, drive, clock, threshold):
    """Delay from the step's input crossing to clk_top's first rise after it."""
    inputs = measure.after(measure.crossings(time_s, drive, 0.0, "rise"),
                           replica.STEP_AT - 2 * link.EDGE)
    if inputs.size == 0 or inputs[0] > replica.STEP_AT + 2 * link.EDGE:
        raise measure.MeasureError("no input step near its time")
    outputs = measure.after(measure.crossings(time_s, clock, threshold, "rise"), inputs[0])
    outputs = outputs[outputs < replica.END]
    if outputs.size == 0:
        raise measure.MeasureError("clk_top did not rise after the step")
    return float(outputs[0] - inputs[0])


def clock_delays(time_s, drive, clock, window, period, threshold, marked):
    """Delay of each of CLOCK's rising edges at THRESHOLD in WINDOW from the input's
    rising crossing. Whole periods come from MARKED, the step's own delay to clk_top:
    in the decks run at typ, slow and fast the running clock reached clk_top at most a
    quarter of a period after the step did, so the nearest whole period is taken, and a
    delay more than 3/8 of a period from the step's fails."""
    start, stop = window
    outputs = measure.crossings(time_s, clock, threshold, "rise")
    outputs = outputs[(outputs >= start) & (outputs < stop)]
    count = int(round((stop - start) / period))
    if outputs.size < max(count - 1, 2):
        raise measure.MeasureError(
            f"clk_top rose {outputs.size} times in a window of {count} periods")
    gaps = np.diff(outputs)
    if gaps.min() < period / 2 or gaps.max() > 1.5 * period:
        raise measure.MeasureError("clk_top does not rise once a period")

    inputs = measure.crossings(time_s, drive, 0.0, "rise")
    modulo = measure.edge_delays(inputs, outputs, period)
    if modulo.size != outputs.size:
        raise measure.MeasureError("a clk_top edge has no input edge before it")
    residual = mirror.wrapped(modulo - marked, period)
    if np.ptp(residual) > period / 4:
        raise measure.MeasureError(f"clock delays spread over {np.ptp(residual) * 1e12:.0f} ps")
    if abs(np.mean(residual)) > 3 * period / 8:
        raise measure.MeasureError(
            f"clock delay lies {np.mean(residual) * 1e12:.0f} ps from the step's, "
            "too near half a period to count whole periods")
    return marked + residual


def clock_delay(delays):
    """Mean of a window's edge delays, and the second half's mean less the first's."""
    half = len(delays) // 2
    return float(np.mean(delays)), float(np.mean(delays[-half:]) - np.mean(delays[:half]))


def code_delays(time_s, columns, corner, windows):
    """Pulse delay of one code's deck and, for each frequency in WINDOWS, its clock delay
    and drift, in seconds."""
    wanted = [f"{NAME}inp", f"{NAME}inn", f"{NAME}b"] + ([f"clk{NAME}"] if windows else [])
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise measure.MeasureError(f"deck waveforms lack {', '.join(missing)}")
    for name in wanted:
        value = np.asarray(columns[name])
        if value.shape != np.shape(time_s) or not np.all(np.isfinite(value)):
            raise measure.MeasureError(f"waveform {name} is not finite or not on the time axis")
    found = {"pulse": replica.step_delay(time_s, columns, NAME)}
    if windows:
        drive = columns[f"{NAME}inp"] - columns[f"{NAME}inn"]
        clock, threshold = columns[f"clk{NAME}"], corner.vdd / 2
        marked = step_rise(time_s, drive, clock, threshold)
        for frequency, window in windows.items():
            found[frequency] = clock_delay(clock_delays(time_s, drive, clock, window,
                                                        1 / frequency, threshold, marked))
    return found


def table(found, clocked, codes=CODES):
    """The parameter table from each code's delays in FOUND, keyed by (coarse, trim)."""
    for code in codes:
        if code not in found:
            raise measure.MeasureError(f"no delays for code {code}")
        wanted = ["pulse"] + (list(FREQUENCIES) if code in clocked else [])
        for key in wanted:
            value = found[code].get(key)
            if value is None or not np.all(np.isfinite(value)):
                raise measure.MeasureError(f"code {code} has no {key} delay")
    missing = [code for code in clocked if code not in codes]
    if missing:
        raise measure.MeasureError(f"clock codes {missing} are not swept")
    return {
        "codes": [list(code) for code in codes],
        "pulse_ps": [found[code]["pulse"] * 1e12 for code in codes],
        "clock_codes": [list(code) for code in clocked],
        "clock_ps": {label(frequency): [found[code][frequency][0] * 1e12 for code in clocked]
                     for frequency in FREQUENCIES},
        "clock_drift_ps": {label(frequency): [found[code][frequency][1] * 1e12
                                              for code in clocked]
                           for frequency in FREQUENCIES},
    }


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------
def run_code(corner, folder, code, clocked):
    """One code's deck, with the clock parts when CLOCKED; its delays and CPU seconds."""
    coarse, trim = code
    if clocked:
        times, states, windows, end = timeline()
        body = replica.path(NAME, corner, coarse, trim, times, states, end)
    else:
        windows, end = {}, replica.END
        body = replica.copy(NAME, corner, coarse, trim)
    vectors = [f"{NAME}inp", f"{NAME}inn", f"{NAME}b"] + ([f"clk{NAME}"] if clocked else [])
    # own folder a code: two decks side by side would share waves.dat
    time_s, columns, result, _ = link.run(
        corner, Path(folder) / f"code{coarse}_{trim}", f"code{coarse}_{trim}",
        "mirror sweep for the model", replica.cells(), body, end, vectors, [(NAME, f"{NAME}b")])
    try:
        found = code_delays(time_s, columns, corner, windows)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"code {coarse} {trim}: {error}") from error
    return found, result.cpu_s


def run_codes(pool, corner, folder, codes, clocked):
    """Delays of CODES, the clocked ones started first, and their CPU seconds."""
    order = sorted(codes, key=lambda code: code not in clocked)
    jobs = [pool.submit(run_code, corner, folder, code, code in clocked) for code in order]
    results = [job.result() for job in jobs]
    for code, (_, cpu) in zip(order, results):
        print(f"# code {code[0]} {code[1]}{' clocked' if code in clocked else ''}: "
              f"{cpu:.1f} s of CPU", file=sys.stderr)
    return ({code: found for code, (found, _) in zip(order, results)},
            sum(cpu for _, cpu in results))


def sweep(corner, folder):
    # trim 0 first: its delays place the channel's ends among the coarse codes
    folder = Path(folder)
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        found, cpu = run_codes(pool, corner, folder, [(c, 0) for c in mirror.COARSE], {(0, 0)})
        clocked = clock_codes({coarse: found[(coarse, 0)]["pulse"] for coarse in mirror.COARSE})
        more, spent = run_codes(pool, corner, folder,
                                [(c, mirror.TRIM_FULL) for c in mirror.COARSE], set(clocked))
    found.update(more)
    parameters = table(found, clocked)
    parameters["cpu_s"] = cpu + spent
    return parameters


def figures(parameters):
    """name = value pairs of a parameter table, one a code."""
    lines = {}
    for (coarse, trim), value in zip(parameters["codes"], parameters["pulse_ps"]):
        lines[f"pulse_{coarse}_{trim}_ps"] = value
    for frequency in FREQUENCIES:
        for key in ("clock", "clock_drift"):
            values = parameters[f"{key}_ps"][label(frequency)]
            for (coarse, trim), value in zip(parameters["clock_codes"], values):
                lines[f"{key}_{frequency / 1e9:g}g_{coarse}_{trim}_ps"] = value
    lines["cpu_s"] = parameters["cpu_s"]
    return lines


def main():
    corner = kit.corner_from_env()
    parameters = sweep(corner, ROOT / "build" / "mirror_sweep" / corner.name)
    for name, value in figures(parameters).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"mirror sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
