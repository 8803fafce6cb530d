# -----------------------------------------------------------------------------
# benches/small_sweep.py  detector, sampler, divider and base-clock sweeps
# -----------------------------------------------------------------------------
import itertools
import resource
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import calfront, corrector, div, link, pd, simulate  # noqa: E402
from weir import deck, kit, measure, ngspice  # noqa: E402

# ---------------------------------------------------------------- detector
# pd bench check rows whose early answers are clean: 1, then 0, then 1
LATENCY_ROWS     = ("rise_before", "rise_after", "fall_after")
# Decks run two periods past their last fb edge, not the pd bench's READ_S: at
# slow a falling answer of early takes 630 ps and edge_ok's answer 780 ps.
TAIL_S           = 2 * pd.PERIOD_S
# Band decks end this long after their read time.
BAND_TAIL_S      = 0.1e-9
# After an answer of 1 the flip lies 0.2 to 0.65 ps later than the bench's offset
# at the three corners, so the band's bracket starts at the offset and reaches
# twice BAND_REACH_PS later.
BAND_REACH_PS    = 0.5
BAND_WIDEN       = 3
BAND_STEPS       = 12
EDGE_OK_PS       = -80.0
EDGE_OK_REACH_PS = 60.0
EDGE_OK_STEPS    = 5

# ---------------------------------------------------------------- sampler
SAMPLER_CHANNEL_PS = 300
# The echo front-end bench spans 50 ps either way for mismatched copies; on
# nominal devices a search over that span put the flip within 0.4 ps of zero at
# all three corners.
SAMPLER_SPAN_PS    = 12.5
SAMPLER_STEPS      = 5
# Twice the echo front-end bench's step: at typ, shifts of +/-0.78 and +/-0.2 ps
# gave the same decisions and arrival differences within 0.004 ps as at 1 ps.
SAMPLER_STEP_S     = 2e-12

# ---------------------------------------------------------------- divider
DIVIDER_HZ = 2.0e9

# ---------------------------------------------------------------- base clock
BASE_HZ             = (2.0e9, 1.0e9)
# clk_base's rise over 4 to 6 ns lay within 0.05 ps of its value over 6 to 8 ns
# at typ and slow.
BASE_STOP_S         = 6e-9
BASE_WINDOW_S       = 2e-9
BASE_DUTY_TOLERANCE = 0.005


def child_cpu():
    """CPU seconds of every finished child so far, counted as the runner counts a run's,
    for the bench functions that do not hand back their runs' results."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_columns(path, count):
    """Time and the COUNT value columns of a wrdata file."""
    time_s, columns = ngspice.read_wrdata(path)
    if columns.shape[1] != count:
        raise measure.MeasureError(f"{Path(path).name} holds {columns.shape[1]} columns, not {count}")
    return time_s, columns


# -----------------------------------------------------------------------------
# detector
# -----------------------------------------------------------------------------
def final_level(time_s, value, vdd):
    """Level at the end of a deck, from its last value when it is still moving."""
    settled = pd.level(value[time_s >= time_s[-1] - pd.SETTLED_S], vdd)
    return int(value[-1] > vdd / 2) if settled is None else settled


def detector_run(header, corner, folder, name, delays_ps, tail_s):
    """One pd bench deck, fb DELAYS_PS behind ref cycle by cycle and run TAIL_S past the
    last fb edge: time, early, edge_ok, the fb pin's rising crossings and the CPU seconds."""
    delays = [delay * 1e-12 for delay in delays_ps]
    stop_s = pd.rise_times(delays)[-1] + tail_s
    probes = [f"wrdata {name}_fb.dat v(fb)"]
    result = simulate.run(lambda options, hints: pd.deck(header, corner, delays, stop_s, name, probes,
                                                         options, hints), folder, name)
    time_s, columns = read_columns(result.folder / f"{name}.dat", 4)
    fb_time, fb = read_columns(result.folder / f"{name}_fb.dat", 1)
    if fb_time.shape != time_s.shape:
        raise measure.MeasureError(f"{name}: the fb pin and the outputs have different time points")
    fb_rises = measure.crossings(time_s, fb[:, 0], corner.vdd / 2, "rise")
    if fb_rises.size != len(delays):
        raise measure.MeasureError(f"{name}: {fb_rises.size} fb edges for {len(delays)} cycles")
    return time_s, columns[:, 0], columns[:, 1], fb_rises, result.cpu_s


def answer_timing(time_s, early, fb_rises, answers, vdd):
    """Latency (fb pin crossing to early's vdd/2 crossing) and 20 to 80 % edge time of each
    answer after the first that changes early, in seconds, in cycle order."""
    latencies, edges = [], []
    ends = list(fb_rises[1:]) + [time_s[-1]]
    for cycle in range(1, len(answers)):
        if answers[cycle] == answers[cycle - 1]:
            continue
        direction = "rise" if answers[cycle] else "fall"
        inside = (time_s >= fb_rises[cycle]) & (time_s <= ends[cycle])
        t, value = time_s[inside], early[inside]
        middle = measure.crossings(t, value, vdd / 2, "both")
        if middle.size != 1 or measure.crossings(t, value, vdd / 2, direction).size != 1:
            raise measure.MeasureError(f"early does not change once to {answers[cycle]} after fb edge {cycle}")
        low = measure.crossings(t, value, 0.2 * vdd, direction)
        high = measure.crossings(t, value, 0.8 * vdd, direction)
        if low.size != 1 or high.size != 1:
            raise measure.MeasureError(f"early does not reach a valid level after fb edge {cycle}")
        latencies.append(middle[0] - fb_rises[cycle])
        edges.append(abs(high[0] - low[0]))
    if not latencies:
        raise measure.MeasureError("no answer changes early")
    return np.array(latencies), np.array(edges)


def read_delay(latencies, edges):
    """fb edge to read time: the slower clean answer's latency plus its own output edge."""
    return float(np.max(np.asarray(latencies) + np.asarray(edges)))


def resolve_state(time_s, early, read_s, vdd):
    """early's final answer, and whether it sits at a valid low level from READ_S to the end."""
    after = early[time_s >= read_s]
    if after.size == 0:
        raise measure.MeasureError("the deck ends before the read time")
    return final_level(time_s, early, vdd), pd.level(after, vdd) == 0


def band_search(probe, centre, reach, steps, widen):
    """Flip of early and the edge of its unresolved span, by bisection on fb delay (ps).

    PROBE(delay) gives (answer, resolved) for a deck whose early was 1 before the probed
    fb edge, so only an answer of 0 moves early and only the late side of the flip can
    show a slow decision. The bracket starts at CENTRE +/- REACH and moves outward,
    doubling its reach up to WIDEN times, until its ends answer 1 and 0. Each deck then
    bisects the wider of the two brackets and narrows both. A latch resolves as slowly
    on either side of its balance point, so the band is taken as twice the span from
    the flip to that edge. Returns the flip, the band and the band's resolution, the
    sum of both brackets' widths.
    """
    low, high = centre - reach, centre + reach
    first, last = probe(low), probe(high)
    for _ in range(widen):
        if first[0] == 1 and last[0] == 0:
            break
        if first[0] == 0 and last[0] == 1:
            raise measure.MeasureError(f"early answers 0 at {low:+.4f} ps and 1 at {high:+.4f} ps")
        reach *= 2
        if first[0] == 0:
            high, last = low, first
            low = high - reach
            first = probe(low)
        else:
            low, first = high, last
            high = low + reach
            last = probe(high)
    if first[0] != 1 or last[0] != 0:
        raise measure.MeasureError(f"early does not flip from 1 to 0 between {low:+.4f} and {high:+.4f} ps")
    settled = high
    if not last[1]:
        settled = high + reach
        if probe(settled) != (0, True):
            raise measure.MeasureError(f"early has not resolved by the read time at {settled:+.4f} ps")
    flip, settle = [low, high], [low, settled]
    for _ in range(steps):
        bracket = flip if flip[1] - flip[0] >= settle[1] - settle[0] else settle
        middle = (bracket[0] + bracket[1]) / 2
        answer, resolved = probe(middle)
        if answer:
            flip[0] = max(flip[0], middle)
        else:
            flip[1] = min(flip[1], middle)
        if resolved:
            settle[1] = min(settle[1], middle)
        else:
            settle[0] = max(settle[0], middle)
    centre = sum(flip) / 2
    band = sum(settle) - sum(flip)
    return centre, band, (flip[1] - flip[0]) + (settle[1] - settle[0])


def flip_search(probe, low, high, steps):
    """Bisection for the delay at which PROBE(delay) changes, both ends read first.

    Returns the flip and the sense: +1 when the later end reads 1, -1 when it reads 0.
    """
    early_side, late_side = probe(low), probe(high)
    if early_side == late_side:
        raise measure.MeasureError(f"no flip between {low:+.2f} and {high:+.2f} ps: both ends read {late_side}")
    for _ in range(steps):
        middle = (low + high) / 2
        if probe(middle) == late_side:
            high = middle
        else:
            low = middle
    return (low + high) / 2, 1 if late_side == 1 else -1


def detector_sweep(corner, folder):
    """Offset, metastable band, edge_ok sample point and sense, and latency of pd.

    The offset is the pd bench's own bisection on nominal devices. The latency runs
    from the fb pin's vdd/2 crossing to early's, averaged over a falling and a rising
    answer taken from the bench's clean check rows.

    The controller's first synchroniser can take an answer once the model shows it,
    one latency after the fb edge. The two clean answers differ in latency, so the
    read time follows the fb edge by the slower answer's latency plus its own output
    edge (20 to 80 % of vdd), where that answer has held a valid level for about half
    an edge. A decision counts as resolved when early sits below 20 % of vdd from the
    read time to the end of its deck, and the band is the span of fb delay where it
    does not. Those decks follow a clean answer of 1, after which the flip can lie
    away from the bench's offset (over 0.5 ps at slow), so its own flip is printed.

    edge_ok's flip lies near -80 ps by design. Its sample point is the negated flip,
    and its sense says on which side of the flip edge_ok reads 1.
    """
    folder = Path(folder)
    header = kit.header(corner)
    vdd = corner.vdd
    names = (f"small{index}" for index in itertools.count())
    spent = []

    def run(delays_ps, tail_s=TAIL_S):
        *found, cpu = detector_run(header, corner, folder, next(names), delays_ps, tail_s)
        spent.append(cpu)
        return found

    # offset, by the bench's own bisection
    before = child_cpu()
    offset = pd.offset_search(header, corner, folder)
    spent.append(child_cpu() - before)
    if abs(offset) > pd.SEARCH_PS - 0.5:
        raise measure.MeasureError(f"early flips at {offset:+.2f} ps, at the end of the bench's search range")

    # latency and output edge
    rows = {label: (delay, early) for label, delay, early, _ in pd.CHECKS}
    time_s, early, _, fb_rises = run([rows[label][0] * 1e12 for label in LATENCY_ROWS])
    latencies, edges = answer_timing(time_s, early, fb_rises, [rows[label][1] for label in LATENCY_ROWS], vdd)
    latency, read_after = float(np.mean(latencies)), read_delay(latencies, edges)

    # metastable band, after a clean answer of 1
    def resolve(delay_ps):
        time_s, early, _, fb_rises = run([-pd.SEARCH_PS, delay_ps], read_after + BAND_TAIL_S)
        return resolve_state(time_s, early, fb_rises[1] + read_after, vdd)

    flip, band, resolution = band_search(resolve, offset + BAND_REACH_PS, BAND_REACH_PS, BAND_STEPS, BAND_WIDEN)
    print(f"# detector: latency {latencies[0] * 1e12:.1f} ps falling, {latencies[1] * 1e12:.1f} ps rising, "
          f"read {read_after * 1e12:.1f} ps after fb; after an answer of 1 early flips at {flip:+.4f} ps, "
          f"band {band:.2e} ps within {resolution:.1e} ps", file=sys.stderr)

    # edge_ok sample point and sense
    def edge_ok_at(delay_ps):
        time_s, _, edge_ok, _ = run([delay_ps, delay_ps])
        return final_level(time_s, edge_ok, vdd)

    edge, sense = flip_search(edge_ok_at, EDGE_OK_PS - EDGE_OK_REACH_PS, EDGE_OK_PS + EDGE_OK_REACH_PS,
                              EDGE_OK_STEPS)

    found = {"offset_ps": float(offset), "band_ps": float(band), "edge_ok_delay_ps": -float(edge),
             "edge_ok_sense": sense, "latency_ps": latency * 1e12}
    return found, float(sum(spent))


# -----------------------------------------------------------------------------
# sampler
# -----------------------------------------------------------------------------
def arbiter_state(found, vdd):
    """cal_late of the single copy in FOUND and its rx less x_rep arrival difference (ps)."""
    pulse_end = calfront.T_PULSE + calfront.PULSE_S
    arrivals = []
    for name in ("dm0", "dr0", "q0", "xsmp0.ga", "xsmp0.gb"):
        if name not in found:
            raise measure.MeasureError(f"the echo deck saved no {name}")
    for name, label in (("dm0", "rx"), ("dr0", "x_rep")):
        edge = calfront.rise_after(found, name, calfront.T_PULSE, vdd)
        if edge is None:
            raise measure.MeasureError(f"{label} never saw the echo")
        if edge < pulse_end:
            raise measure.MeasureError(f"{label} fired before the pulse ended")
        arrivals.append(edge)
    late = calfront.decide(found, 0, vdd)
    if late is None:
        raise measure.MeasureError("cal_smp did not decide")
    return late, (arrivals[0] - arrivals[1]) * 1e12


def latch_seeds(vdd):
    """Node sets for the single copy's receivers and arbiter.

    The receivers' ready latches and the arbiter's result latch are symmetric, and at
    slow the echo deck finds no operating point without node sets on them. These are
    the levels that calibrate.receivers_part gives the same latches.
    """
    lines = [f".nodeset v(xsmp0.q0)=0 v(xsmp0.qb0)={vdd:.4g} v(xsmp0.qi)={vdd:.4g} v(xsmp0.q)=0"]
    for name in ("xrxm0", "xrxr0"):
        lines.append(f".nodeset v({name}.ready)={vdd:.4g} v({name}.readyn)=0 v({name}.clr)=0 "
                     f"v({name}.pulseb)={vdd:.4g}")
    return lines


def sampler_search(probe, span, steps):
    """rx less x_rep arrival difference (ps) at which cal_late flips, by bisection on the
    replica echo's delay behind the channel's; PROBE(shift_ps) gives (cal_late, difference).

    cal_late must read 1 on the early side of the replica. The bracket is shifted by half
    its final width so that no deck lands on zero shift, where both copies are identical
    and the arbiter would sit balanced. The result is the mean of the differences
    measured at the two final ends, so both must have been simulated.
    """
    shift = span / 2 ** steps
    low, high = -span + shift, span + shift
    seen = {}
    for _ in range(steps):
        middle = (low + high) / 2
        late, seen[middle] = probe(middle)
        if late:
            low = middle
        else:
            high = middle
    if low not in seen or high not in seen:
        raise measure.MeasureError(f"cal_late does not change from 1 to 0 within {span:g} ps either way")
    return (seen[low] + seen[high]) / 2


def sampler_sweep(corner, folder):
    """cal_smp's offset on the echo receivers' outputs: cal_late is 1 when rx rises more
    than offset_ps after x_rep, as calibration reads it (the channel's echo the later).
    One copy a deck of the echo front-end bench, on its channel sized for 300 ps."""
    folder = Path(folder)
    before = child_cpu()
    capacitance = calfront.size_channels(corner, folder)[SAMPLER_CHANNEL_PS]
    spent = [child_cpu() - before]
    t_echo = calfront.T_PULSE + calfront.PULSE_S + 2 * SAMPLER_CHANNEL_PS * 1e-12 + calfront.CONVERTER_S
    names = (f"echo{index}" for index in itertools.count())

    def probe(shift_ps):
        body, vectors = calfront.echo_deck(corner, capacitance, t_echo, [shift_ps * 1e-12])
        name = next(names)
        text = calfront.deck(corner, f"echo arbiter, replica echo {shift_ps:+.3f} ps after the channel's",
                             "\n".join(body + latch_seeds(corner.vdd)), calfront.T_END, SAMPLER_STEP_S,
                             vectors)
        result = ngspice.run(text, folder, name)
        spent.append(result.cpu_s)
        return arbiter_state(calfront.waves(result, vectors), corner.vdd)

    offset = sampler_search(probe, SAMPLER_SPAN_PS, SAMPLER_STEPS)
    return {"offset_ps": float(offset)}, float(sum(spent))


# -----------------------------------------------------------------------------
# divider
# -----------------------------------------------------------------------------
def divider_figures(time_s, reference, half, clk_ctl, vdd, start_s):
    """Reference rising crossings per clk_ctl period, and the delay (s) from a reference
    rising crossing through half's rise to clk_ctl's, each stage from the latest edge
    before it; REFERENCE is differential, HALF and CLK_CTL CMOS."""
    reference_rises = measure.crossings(time_s, reference, 0.0, "rise")
    half_rises = measure.crossings(time_s, half, vdd / 2, "rise")
    ctl_rises = measure.after(measure.crossings(time_s, clk_ctl, vdd / 2, "rise"), start_s)
    if ctl_rises.size < 3:
        raise measure.MeasureError(f"clk_ctl rises {ctl_rises.size} times after reset, fewer than three")
    counts = {int(np.count_nonzero((reference_rises >= first) & (reference_rises < second)))
              for first, second in zip(ctl_rises[:-1], ctl_rises[1:])}
    if len(counts) != 1:
        raise measure.MeasureError(f"clk_ctl periods hold {sorted(counts)} reference edges")
    delays = []
    for edge in ctl_rises:
        halves = half_rises[half_rises <= edge]
        if halves.size == 0:
            raise measure.MeasureError("a clk_ctl edge comes before any edge of half")
        before = reference_rises[reference_rises <= halves[-1]]
        if before.size == 0:
            raise measure.MeasureError("an edge of half comes before any reference edge")
        delays.append(edge - before[-1])
    return counts.pop(), float(np.median(delays))


def divider_sweep(corner, folder):
    """clk_ctl's division and delay from the divider bench's deck at 2.0 GHz."""
    folder = Path(folder)
    name = "div_2ghz"
    probes = [f"wrdata {name}_ref.dat v(inp_src) v(inn_src)"]
    result = simulate.run(lambda options, hints: div.deck(corner, DIVIDER_HZ, probes, name, options, hints),
                          folder, name)
    time_s, columns = read_columns(result.folder / f"{name}.dat", 4)
    source_time, source = read_columns(result.folder / f"{name}_ref.dat", 2)
    if source_time.shape != time_s.shape:
        raise measure.MeasureError("the reference source and clk_ctl have different time points")
    ratio, delay = divider_figures(time_s, source[:, 0] - source[:, 1], columns[:, 1], columns[:, 0],
                                   corner.vdd, div.RESET_S + 16 / DIVIDER_HZ)
    return {"ratio": ratio, "delay_ps": delay * 1e12}, result.cpu_s


# -----------------------------------------------------------------------------
# base clock
# -----------------------------------------------------------------------------
def reference_waves(frequency, stop_s, edge_s):
    """Both sides of the corrector decks' reference about its middle at FREQUENCY, still
    until corrector.CLOCK_START_S, and the times of its rising crossings."""
    times, states = link.clock(corrector.CLOCK_START_S, stop_s, 1 / frequency)
    waves = []
    for sign in (1, -1):
        half = sign * link.SWING / 2
        points = link.levels(times, states, half, -half, stop_s, edge_s)
        waves.append(link.pwl([(0.0, 0.0), (times[0], 0.0), (times[0] + edge_s, half)] + points[1:]))
    rises = np.array([t for t, state in zip(times[1:], states[1:]) if state]) + edge_s / 2
    return waves, rises


def clock_delay(time_s, clock, reference_rises, vdd, start_s, stop_s):
    """Median delay (s) of CLOCK's rising vdd/2 crossings in START_S..STOP_S behind the
    latest reference rising crossing before each."""
    rises = measure.crossings(time_s, clock, vdd / 2, "rise")
    rises = rises[(rises >= start_s) & (rises <= stop_s)]
    if rises.size < 2:
        raise measure.MeasureError(f"clk_base rises {rises.size} times in its window, fewer than two")
    delays = []
    for edge in rises:
        before = reference_rises[reference_rises <= edge]
        if before.size == 0:
            raise measure.MeasureError("clk_base rises before the reference")
        delays.append(edge - before[-1])
    return float(np.median(delays))


def frequency_key(frequency):
    """Parameter-file key of a frequency: "2.0e9"."""
    return f"{frequency / 1e9:.1f}e9"


def unwrap_near(value, near, period):
    """VALUE plus the whole periods that bring it nearest to NEAR."""
    return value + period * round((near - value) / period)


def settled_delay(first, second, target):
    """Delay at duty TARGET, on the straight line through two (duty, delay) points."""
    (duty_a, delay_a), (duty_b, delay_b) = first, second
    if duty_a == duty_b:
        raise measure.MeasureError("both held levels give the same duty")
    return delay_a + (target - duty_a) * (delay_b - delay_a) / (duty_b - duty_a)


def base_sweep(corner, folder):
    """Reference source crossing to clk_base's rise at 2.0 and 1.0 GHz, through the
    reference buffer and conv_b with its flop load on the corrector bench's base deck.

    dcc is held first at the level of that bench's bisection for 50 % duty, which runs
    at 2.0 GHz only. Where the duty then misses 50 % by more than BASE_DUTY_TOLERANCE
    (1.0 GHz at slow read 48 %), a second deck holds the level that the bisection's
    slope, scaled to the period, predicts, and the delay is interpolated in duty
    between the two to 50 %. Each delay is read behind the latest reference crossing;
    the 1.0 GHz delay is taken as shorter than its period, and the 2.0 GHz one is
    unwrapped to lie nearest it.
    """
    folder = Path(folder)
    base = corrector.CORRECTORS["base"]
    vdd = corner.vdd
    bias, cpu = corrector.bias_seed(corner, folder)
    outcome = corrector.search_one(corner, "base", None, None, bias, folder)
    cpu += outcome.cpu_s
    if outcome.error:
        raise measure.MeasureError(f"base corrector level: {outcome.error}")
    if not outcome.in_range:
        print(f"# base corrector reaches no 50 % duty; dcc held at {outcome.level_v:.4f} V", file=sys.stderr)

    stop_s = BASE_STOP_S
    start_s = stop_s - BASE_WINDOW_S
    header, cells = kit.header(corner), link.netlist(corrector.LEAVES, corrector.LEVELS)
    names = (f"base{index}" for index in itertools.count())
    seeds = None

    def held(frequency, level):
        """Duty and delay of clk_base with dcc held at LEVEL."""
        nonlocal cpu, seeds
        name = next(names)
        line, _ = corrector.hold_line(corner, base, [level])
        given = corrector.fields(corner, base, None, None, line, stop_s)
        (given["CLOCK_P"], given["CLOCK_N"]), reference_rises = reference_waves(frequency, stop_s, base.edge_s)
        # every deck starts parked at the same level with the reference still
        if seeds is None:
            seeds, spent = corrector.nodeset(corner, base, given, line, bias, folder, name)
            cpu += spent
        text = deck.fill(base.deck, HEADER=header, CELLS=cells, NODESET=seeds,
                         STOP=f"{stop_s:.6g}", WAVE=f"{name}.dat", **given)
        result = ngspice.run(text, folder, name)
        cpu += result.cpu_s
        time_s, columns = result.wave(name)
        if columns.shape[1] != 3:
            raise measure.MeasureError(f"{name}: {columns.shape[1]} columns for 3 vectors")
        delay = clock_delay(time_s, columns[:, 0], reference_rises, vdd, start_s, stop_s)
        duty = corrector.duty(time_s, columns[:, 0], vdd / 2, start_s, stop_s)
        print(f"# clk_base at {frequency / 1e9:g} GHz, dcc {level:.4f} V: duty {100 * duty:.2f} %, "
              f"rise {delay * 1e12:.1f} ps behind the reference", file=sys.stderr)
        return duty, delay

    delays = {}
    for frequency in BASE_HZ:
        first = held(frequency, outcome.level_v)
        delays[frequency] = first[1]
        if abs(first[0] - corrector.TARGET) <= BASE_DUTY_TOLERANCE:
            continue
        slope = outcome.slope * frequency / corrector.FREQUENCY
        if not np.isfinite(slope) or slope == 0:
            raise measure.MeasureError("the base corrector's bisection gives no duty slope to correct by")
        floor, ceiling = (fraction * vdd for fraction in corrector.SEARCH_SPAN)
        level = float(np.clip(outcome.level_v + (corrector.TARGET - first[0]) / slope, floor, ceiling))
        second = held(frequency, level)
        if abs(second[1] - first[1]) > 0.25 / frequency:
            raise measure.MeasureError(f"clk_base moves {abs(second[1] - first[1]) * 1e12:.0f} ps between "
                                       f"two dcc levels at {frequency / 1e9:g} GHz")
        delays[frequency] = settled_delay(first, second, corrector.TARGET)

    low, high = BASE_HZ[1], BASE_HZ[0]
    delays[high] = unwrap_near(delays[high], delays[low], 1 / high)
    return {frequency_key(frequency): delays[frequency] * 1e12 for frequency in BASE_HZ}, cpu


# -----------------------------------------------------------------------------
# sweep
# -----------------------------------------------------------------------------
PARTS = (("detector", detector_sweep), ("sampler", sampler_sweep), ("divider", divider_sweep),
         ("base", base_sweep))


def sweep(corner, folder):
    """Detector, sampler, divider and base-clock tables at CORNER, run in FOLDER."""
    folder = Path(folder)
    found = {"cpu_s": 0.0}
    for name, part in PARTS:
        found[name], cpu = part(corner, folder / name)
        print(f"# {name}: {cpu:.1f} s CPU", file=sys.stderr)
        found["cpu_s"] += cpu
    return found


def main():
    corner = kit.corner_from_env()
    found = sweep(corner, simulate.folder("small_sweep") / corner.name)
    for name in ("detector", "sampler", "divider"):
        for key, value in found[name].items():
            print(f"{name}_{key} = {value:.6g}")
    for key, value in found["base"].items():
        print(f"base_{float(key) / 1e9:g}ghz_ps = {value:.6g}")
    print(f"cpu_s = {found['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, deck.DeckError) as error:
        print(f"small_sweep: {error}", file=sys.stderr)
        sys.exit(1)
