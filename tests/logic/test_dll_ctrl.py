# -----------------------------------------------------------------------------
# test_dll_ctrl.py  dll_ctrl cases closed around the loop model
# -----------------------------------------------------------------------------
import copy
import functools
import json
import os
from collections import Counter
from fractions import Fraction
from pathlib import Path

import cocotb
from cocotb.triggers import First, RisingEdge, Timer

from weir import codes, model, trim
from weir.loopbench import Bench
from weir.loopbench import OUTPUTS, locked, now_ps, record, unknown_bits

ADDR_VERSION       = 0x0
ADDR_STATUS        = 0x1
ADDR_POSITION      = 0x2
ADDR_FINE          = 0x3
ADDR_MIRROR        = 0x4
ADDR_CONTROL       = 0x8
ADDR_PRESET        = 0x9
ADDR_PRESET_MIRROR = 0xA
ADDR_WAIT          = 0xB
ADDR_TIMING        = 0xC

VERSION        = 0x0001
STATE_CAL_FAIL = 4
STATE_TRACK    = 10

# register defaults
VOTES          = 4
BLANK          = 3
SETTLE         = 6
WAIT           = 125

# status bits from clk_ctl pass a two-flop synchroniser on clk_aon
SYNC_NS        = 150

HIGH_HZ        = 2.0e9
LOW_HZ         = 1.0e9
HIGH_BAND      = 0
LOW_BAND       = 1
US             = 1_000_000
NS             = 1_000

SLOWEST        = trim.SLOWEST
# inverse of the middle delay ratio of code c to code 3, in 128ths, as the sequencer rounds it
SCALE_128      = {0: 210, 1: 171, 2: 146, 3: 128}
MIDDLE         = codes.LAST // 2
# an insertion delay that moves the crossing at code 0 by about two cells
START_PS       = 700.0

TRACED = ("fire", "tx_en", "tx_rep_en", "cal_en", "lock", "lol", "lor", "cal_err", "pi_w", "speed")
KEPT = ("band", "even_sel", "odd_sel", "pi_w", "mir_sel", "mir_trim", "speed")


# -----------------------------------------------------------------------------
# Behavioural speed trim
# -----------------------------------------------------------------------------
def with_speeds(data, whole=False):
    """A parameter table with the codes below 3 that it lacks, each at the sequencer's middle ratio.

    The trim is not built in the cells, so the delay past tap 0 is scaled and
    the insertion delay and the interpolator's shape are kept; WHOLE scales the
    insertion delay too.
    """
    data = copy.deepcopy(data)
    line = data["line"]
    for band in model.BANDS:
        for speed in range(SLOWEST):
            name = f"{band}_speed{speed}"
            if name in line:
                continue
            table = copy.deepcopy(line[band])
            start = 0.0 if whole else table["coarse_ps"][0]
            scale = Fraction(SCALE_128[speed], 128)
            for key in ("coarse_ps", "even_fine_ps", "odd_fine_ps"):
                if key in table:
                    table[key] = [start + (value - start) / float(scale) for value in table[key]]
            line[name] = table
    return data


# -----------------------------------------------------------------------------
# Expectations from the model
# -----------------------------------------------------------------------------
@functools.cache
def typ_table():
    path = os.environ.get("DLL_MODEL_PARAMETERS")
    if not path:
        raise AssertionError("DLL_MODEL_PARAMETERS names no parameter file")
    return json.loads(Path(path).read_text())


@functools.cache
def params():
    return model.parse(with_speeds(typ_table()))


def new_loop(frequency_hz, channel_ps, seed=1, parameters=None):
    return model.Loop(parameters or params(), frequency_hz, channel_ps, seed)


def split(code):
    return code >> 5, code & 31


def codes_at(band, position, mirror, speed=SLOWEST):
    even, odd, weight = codes.line_taps(position)
    return model.Codes(band, even, odd, weight, *mirror, speed)


def control_ps(loop):
    return loop.params.ratio * loop.period_ps


def fine_step_ps(loop, band, speed):
    line = loop.params.line(band, speed)
    return max(abs(line.position_ps(p + 1) - line.position_ps(p)) for p in range(codes.LAST))


def trim_step_ps():
    pulse = params().mirror_pulse_ps
    return max(pulse(c, t + 1) - pulse(c, t) for c in range(codes.TAPS) for t in range(31))


def expected_mirror(loop):
    """The successive search's result, one sampler answer a trial."""
    code = 0
    for bit in reversed(range(8)):
        trial = code | 1 << bit
        if loop.cal_late(codes_at(HIGH_BAND, 0, split(trial))):
            code = trial
    return split(code)


def tap_ps(band, tap):
    return params().line(band, SLOWEST).tap_ps(tap)


def cell_point(band, cell, fraction):
    return tap_ps(band, cell) + fraction * (tap_ps(band, cell + 1) - tap_ps(band, cell))


def between(band, position):
    line = params().line(band, SLOWEST)
    return (line.position_ps(position) + line.position_ps(position + 1)) / 2


def place(loop, band, line_ps, mirror):
    """Shifts the base path so that the detector's zero lies at LINE_PS on the line."""
    loop.base_shift_ps = 0.0
    state = codes_at(band, 0, mirror)
    shift = line_ps - loop.line_ps(state) + loop.error_ps(state) - loop.params.offset_ps
    loop.base_shift_ps = model.wrap(shift, loop.period_ps)


def zeros(loop, band, mirror, speed=SLOWEST):
    """Positions p where the error less offset turns from early to late between p and p + 1."""
    found = []
    for position in range(codes.LAST):
        before = loop.skew_ps(codes_at(band, position, mirror, speed))
        after = loop.skew_ps(codes_at(band, position + 1, mirror, speed))
        if before < 0 <= after and after - before < loop.period_ps / 4:
            found.append(position + 0.5)
    return found


def coarse_crossings(loop, band, mirror, speed, cells):
    """Cells k of CELLS where the vote turns from early at k - 1 to late at k with edge_ok."""
    per_cell = codes.FINE_STEPS
    found = []
    previous = False
    for k in cells:
        error = loop.error_ps(codes_at(band, per_cell * k, mirror, speed))
        if abs(error - loop.params.offset_ps) <= loop.params.band_ps / 2 + 1.0:
            raise AssertionError(f"tap {k} of band {band} lies in the detector's metastable band")
        early, edge_ok = loop.decide(error)
        if k and previous and not early and edge_ok:
            found.append(k)
        previous = early
    return found


def best_crossing(found):
    """The crossing furthest from either end; the first of equals."""
    best = None
    for k in found:
        score = min(k - 1, codes.TAPS - k)
        if best is None or score > best[1]:
            best = (k, score)
    return best and best[0]


def refine(loop, band, mirror, k):
    """First late fine position in cell k, by the sequencer's bisection."""
    low, high = codes.FINE_STEPS * (k - 1), codes.FINE_STEPS * k
    while high - low > 1:
        middle = (low + high) // 2
        if loop.skew_ps(codes_at(band, middle, mirror)) < 0:
            low = middle
        else:
            high = middle
    return high


def launch_at(k):
    return codes.FINE_STEPS * (k - 1) + codes.FINE_STEPS // 2


def search_choice(loop, mirror):
    """Band, launch position, speed code and the last scan that found it, or None."""
    every = range(codes.TAPS + 1)
    for band in (HIGH_BAND, LOW_BAND):
        found = coarse_crossings(loop, band, mirror, SLOWEST, every)
        best = best_crossing(found)
        if best and (band == LOW_BAND or 2 <= best <= codes.TAPS - 1):
            break
    else:
        return None
    if len(found) < 2:
        return band, launch_at(best), SLOWEST, "scan"

    first = refine(loop, band, mirror, found[0])
    period = refine(loop, band, mirror, found[1]) - first
    speed = trim.pick_speed(Fraction(period, codes.FINE_STEPS))
    if speed == SLOWEST:
        return band, launch_at(best), SLOWEST, "scan"

    # the crossing predicted at the new code, and three cells around it
    scale = SCALE_128[speed]
    predicted = first * scale >> 7
    following = predicted + (period * scale >> 7)
    if following <= codes.LAST and abs(following - MIDDLE) < abs(predicted - MIDDLE):
        predicted = following
    middle = min(max((predicted + 15) // codes.FINE_STEPS, 1), codes.TAPS - 1)
    found = coarse_crossings(loop, band, mirror, speed, range(middle - 1, middle + 2))
    if not found:
        found = coarse_crossings(loop, band, mirror, speed, every)
        if not found:
            return None
        return band, launch_at(best_crossing(found)), speed, "whole scan"
    return band, launch_at(found[0]), speed, "rescan"


# -----------------------------------------------------------------------------
# Bench helpers
# -----------------------------------------------------------------------------
async def preset(bench, position, band, mirror, wait_cycles=WAIT, control=VOTES << 4 | 1,
                 speed=SLOWEST):
    await bench.write(ADDR_PRESET, position | band << 8 | speed << 9)
    await bench.write(ADDR_PRESET_MIRROR, mirror[0] | mirror[1] << 8)
    await bench.write(ADDR_WAIT, wait_cycles)
    await bench.write(ADDR_CONTROL, control)


async def rise(dut, name, timeout_ps):
    """Waits for NAME's next rising edge: True, or False after TIMEOUT_PS."""
    edge = RisingEdge(getattr(dut, name))
    found = await First(edge, Timer(timeout_ps, unit="ps"))
    return found is edge


def current(bench):
    return bench.driver.state()[1]


def retained(bench):
    return tuple(bench.value(name) for name in KEPT)


def level_at(trace, name, time_ps):
    """NAME's value at TIME_PS from the trace, or None before its first change."""
    level = None
    for time, value in trace.changes[name]:
        if time > time_ps:
            break
        level = value
    return level


async def lock_rise(bench, after_ps, timeout_ps):
    """Time of lock's first rise after AFTER_PS, from the trace, or None by TIMEOUT_PS."""
    def risen():
        return bench.value("lock") == 1 and bench.trace.times("lock", 1, after_ps)

    if await bench.wait_for(risen, timeout_ps) is None:
        return None
    return bench.trace.times("lock", 1, after_ps)[0]


def intervals(times):
    return [later - earlier for earlier, later in zip(times, times[1:])]


def check_lock(bench, band):
    """The held code lies within three fine steps of the model's zero."""
    state = current(bench)
    assert state.band == band, f"band {state.band}, expected {band}"
    skew = bench.loop.skew_ps(state)
    limit = 3 * fine_step_ps(bench.loop, band, state.speed) + bench.loop.params.band_ps
    assert abs(skew) <= limit, f"locked {skew:.1f} ps from the zero (limit {limit:.1f} ps)"
    return skew


async def preset_lock(dut, frequency_hz, aon_ps=50_000):
    """A bench preset at the model's zero in the high band, locked."""
    loop = new_loop(frequency_hz, 200.0)
    mirror = expected_mirror(loop)
    target = 3 * codes.FINE_STEPS + 12
    place(loop, HIGH_BAND, between(HIGH_BAND, target), mirror)
    bench = Bench(dut, loop, aon_ps=aon_ps, trace=TRACED)
    await bench.start()
    await preset(bench, target, HIGH_BAND, mirror)
    limit = (WAIT + 40 * (VOTES + BLANK)) * control_ps(loop)
    assert await bench.wait_for(locked(bench), limit) is not None, "no lock from the preset"
    check_lock(bench, HIGH_BAND)
    return bench


# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------
@cocotb.test()
async def reset_without_unknowns(dut):
    """Every output is defined in reset and after it, with clk_ctl stopped and running."""
    bench = Bench(dut, new_loop(HIGH_HZ, 200.0))
    for name in ("rst_n", "clk_ctl", "clk_aon", "early", "edge_ok", "cal_late", "reg_we",
                 "reg_addr", "reg_wdata"):
        getattr(dut, name).value = 0

    def unknown():
        return sum(unknown_bits(getattr(dut, name)) for name in OUTPUTS)

    await Timer(1, unit="ns")
    found = unknown()
    bench.clocks()
    await Timer(300, unit="ns")
    found += unknown()
    dut.rst_n.value = 1
    await Timer(300, unit="ns")
    found += unknown()

    expected = {"tx_en": 0, "tx_rep_en": 0, "cal_en": 0, "fire": 0, "lock": 0, "lol": 0,
                "lor": 0, "cal_err": 0, "band": 0, "speed": SLOWEST, "even_sel": 1, "odd_sel": 1,
                "pi_w": 0, "mir_sel": 1, "mir_trim": 0}
    settled = {name: bench.value(name) for name in expected} if not found else {}

    # on into calibration
    await Timer(2, unit="us")
    found += unknown()
    record("reset_unknown", found)
    assert found == 0, f"{found} unknown output bits"
    assert settled == expected, f"after reset: {settled}"
    bench.finish()


# -----------------------------------------------------------------------------
# Calibration
# -----------------------------------------------------------------------------
@cocotb.test()
async def calibration_converges(dut):
    """The mirror search lands on the model's code, with one vote and with three."""
    three = VOTES << 4 | 0x4
    # the last run upsets the first answer of every trial, which a vote of three outvotes
    runs = ((100.0, VOTES << 4, ()), (200.0, three, ()), (300.0, VOTES << 4, ()),
            (245.0, three, {3 * trial + 1 for trial in range(8)}))
    step = trim_step_ps()
    for channel, control, upsets in runs:
        loop = new_loop(HIGH_HZ, channel)
        bench = Bench(dut, loop)
        bench.driver.cal_upsets = set(upsets)
        await bench.start()
        await bench.write(ADDR_CONTROL, control)
        cycle = control_ps(loop)
        assert await bench.wait_for(lambda: bench.value("cal_en") == 1, 100 * cycle) is not None
        assert await bench.wait_for(lambda: bench.value("cal_en") == 0, 400 * cycle) is not None
        await Timer(round(4 * cycle), unit="ps")

        state = current(bench)
        found = (state.coarse, state.trim)
        expected = expected_mirror(loop)
        pulse = params().mirror_pulse_ps(*found)
        target = channel - params().sampler_ps / 2
        dut._log.info(f"channel {channel} ps: code {found}, replica {pulse:.1f} ps, "
                      f"{bench.driver.cal_fires} pulses")
        assert bench.value("cal_err") == 0, f"cal_err at {channel} ps"
        assert found == expected, f"code {found}, model {expected}, channel {channel} ps"
        assert 0 <= target - pulse <= step, f"replica {pulse:.1f} ps for {target:.1f} ps"
        votes = 3 if control & 0x4 else 1
        assert bench.driver.cal_fires == 8 * votes, f"{bench.driver.cal_fires} calibration pulses"
        mirror = await bench.read_register(ADDR_MIRROR)
        assert mirror == found[0] | found[1] << 8, hex(mirror)
        bench.finish()


@cocotb.test()
async def calibration_fails(dut):
    """A calibration that cannot succeed raises cal_err and stops: no lock, tx off, no pulses."""
    low = params().mirror_pulse_ps(0, 0) / 2
    high = params().mirror_pulse_ps(codes.TAPS - 1, 31) + 100.0
    # channel out of the replica's reach either way, or the sampler stuck either way
    runs = ((HIGH_HZ, low, None, (0, 0)), (LOW_HZ, high, None, (7, 31)),
            (HIGH_HZ, 200.0, 0, (0, 0)), (LOW_HZ, 200.0, 1, (7, 31)))
    for frequency, channel, stuck, code in runs:
        loop = new_loop(frequency, channel)
        bench = Bench(dut, loop, trace=TRACED)
        bench.driver.cal_late_fixed = stuck
        await bench.start()
        cycle = control_ps(loop)
        assert await bench.wait_for(lambda: bench.value("cal_err") == 1, 600 * cycle) is not None, \
            f"no cal_err, channel {channel} ps, sampler {stuck}"
        await Timer(3, unit="us")
        fires = bench.driver.fires
        await Timer(2, unit="us")

        trace = bench.trace
        case = f"channel {channel:.0f} ps, sampler stuck at {stuck}"
        assert bench.driver.fires == fires == 8, f"{bench.driver.fires} pulses, {case}"
        assert bench.value("cal_en") == 0
        for name in ("tx_en", "tx_rep_en", "lock"):
            assert not trace.times(name, 1, bench.reset_ps), f"{name} rose, {case}"
        state = current(bench)
        assert (state.coarse, state.trim) == code, f"code {state.coarse}/{state.trim}, {case}"
        status = await bench.read_register(ADDR_STATUS)
        assert status & 0x8 and not status & 0x1, hex(status)
        assert (status >> 8) & 0xF == STATE_CAL_FAIL, hex(status)
        bench.finish()


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------
async def search_to_lock(dut, frequency_hz, channel_ps, zero_ps, expect_band, parameters=None):
    """Reset, calibration and search with the zero at ZERO_PS of the high band; lock."""
    loop = new_loop(frequency_hz, channel_ps, parameters=parameters)
    mirror = expected_mirror(loop)
    place(loop, HIGH_BAND, zero_ps, mirror)
    choice = search_choice(loop, mirror)
    assert choice is not None and choice[0] == expect_band, f"the model's search gives {choice}"

    bench = Bench(dut, loop, trace=TRACED)
    await bench.start()
    assert await rise(dut, "tx_en", 40 * US), "tracking never started"
    # the interpolator's second step lands on tx_en's edge
    await Timer(1, unit="ns")
    launched = current(bench)
    trace = bench.trace
    assert bench.value("tx_rep_en") == 1
    assert (launched.band, launched.coarse, launched.trim) == (choice[0], *mirror), launched
    assert launched == codes_at(*choice[:2], mirror, choice[2]), \
        f"launch at {launched}, model position {choice[1]} at speed {choice[2]}"
    assert bench.driver.cal_fires == 8 and bench.driver.fires == 10, \
        f"{bench.driver.cal_fires} calibration pulses, {bench.driver.fires} in all"

    # tx_rep alone during the search, one step every settle + 1 + votes cycles
    searched = trace.times("tx_rep_en", 1, bench.reset_ps)[0]
    steps = [time for time, _ in trace.changes["pi_w"] if searched < time < now_ps() - NS]
    expected = round((SETTLE + 1 + VOTES) * control_ps(loop))
    assert Counter(intervals(steps))[expected] >= codes.TAPS - 1, intervals(steps)

    cycle = control_ps(loop)
    assert await bench.wait_for(locked(bench), (WAIT + 60 * (VOTES + BLANK)) * cycle) is not None, \
        "no lock"
    await Timer(2, unit="us")
    assert bench.value("lock") == 1 and bench.value("lol") == 0
    assert bench.driver.lock_drops == 0, f"lock dropped {bench.driver.lock_drops} times"
    skew = check_lock(bench, choice[0])
    position = await bench.read_register(ADDR_POSITION)
    nearest = min(zeros(loop, choice[0], mirror, choice[2]), key=lambda zero: abs(zero - choice[1]))
    assert abs(position - nearest) <= 3, f"position {position}, zero {nearest}"
    status = await bench.read_register(ADDR_STATUS)
    assert (status >> 5) & 0x3 == choice[2] == bench.value("speed"), hex(status)
    dut._log.info(f"{frequency_hz / 1e9:g} GHz: band {choice[0]}, speed {choice[2]} by "
                  f"{choice[3]}, launch {choice[1]}, lock at {position} ({skew:.1f} ps)")
    bench.search = choice
    return bench


@cocotb.test()
async def search_and_lock(dut):
    """From reset: calibration, high band with margin, tx off until tracking, lock at the zero."""
    for frequency, channel, cell, fraction in ((HIGH_HZ, 200.0, 3, 0.3), (LOW_HZ, 300.0, 4, 0.75)):
        zero = cell_point(HIGH_BAND, cell, fraction)
        bench = await search_to_lock(dut, frequency, channel, zero, HIGH_BAND)
        bench.finish()


@cocotb.test()
async def search_crossing_near_end(dut):
    """A crossing just inside either end of the high band sends the search to the low band."""
    # The low band's taps can sit within a picosecond of such a zero (typ: its
    # first tap is 4 ps after the high band's), where the detector's answer is
    # a toss; the zero moves further in, in 2 ps steps, until no tap of either
    # band lies that close.
    def clear(zero):
        taps = [tap_ps(band, k) for band in (HIGH_BAND, LOW_BAND) for k in range(codes.TAPS + 1)]
        return all(abs(tap - zero) > params().band_ps / 2 + 1.5 for tap in taps)

    inside = [5.0 + params().band_ps + 2.0 * k for k in range(8)]
    first = next(m for m in inside if clear(tap_ps(HIGH_BAND, 0) + m))
    last = next(m for m in inside if clear(tap_ps(HIGH_BAND, codes.TAPS) - m))
    for zero in (tap_ps(HIGH_BAND, 0) + first, tap_ps(HIGH_BAND, codes.TAPS) - last):
        bench = await search_to_lock(dut, LOW_HZ, 200.0, zero, LOW_BAND)
        assert bench.value("band") == LOW_BAND
        bench.finish()


def even_line(frequency_hz, cell_ps, start_ps=75.0):
    """A line table with equal cells and equal fine steps."""
    return {"frequency_hz": frequency_hz,
            "coarse_ps": [start_ps + cell_ps * k for k in range(codes.TAPS + 1)],
            "even_cell": 4,
            "even_fine_ps": [start_ps + cell_ps * (4 + f / codes.FINE_STEPS)
                             for f in range(codes.FINE_STEPS + 1)]}


# cell delay in ps at codes 0 to 3, three-cell chain with a tapmux load, schematic
CELL_PS = {
    ("hi", "typ"):  (68.5, 84.4, 103.8, 123.9),
    ("hi", "fast"): (43.2, 52.2, 65.0, 80.2),
    ("hi", "slow"): (114.2, 138.1, 161.7, 180.8),
    ("lo", "typ"):  (142.6, 172.9, 215.5, 241.6),
    ("lo", "fast"): (89.1, 108.7, 140.1, 158.9),
    ("lo", "slow"): (226.6, 266.7, 311.7, 339.0),
}
EIGHTH_SPAN_PS = {"hi": 69.0, "lo": 138.0}
# the high band's cell when the search must pass it by: its eight cells end
# short of the zero, so it finds no crossing
PASSED_CELL_PS = 30.0


def measured_line(band, corner):
    """Line tables at every code from one corner's own cell delays; the other band passed by or fits."""
    delays = CELL_PS[(band, corner)]
    frequency = HIGH_HZ if band == "hi" else LOW_HZ
    other = "lo" if band == "hi" else "hi"
    lines = {}
    for speed, cell in enumerate(delays):
        name = band if speed == SLOWEST else f"{band}_speed{speed}"
        lines[name] = even_line(frequency, cell)
        if band == "hi":
            lines[other if speed == SLOWEST else f"{other}_speed{speed}"] = even_line(LOW_HZ, 2 * cell)
        else:
            lines[other if speed == SLOWEST else f"{other}_speed{speed}"] = even_line(frequency, PASSED_CELL_PS)
    return lines


@cocotb.test()
async def search_picks_speed(dut):
    """The speed code picked from the taps per period at code 3, at the cell's measured corners."""
    # Taps a period at code 3 and the largest c with taps >= 4 * ratio(c):
    # hi typ 4.04, hi fast 6.23, lo typ 4.14 and lo fast 6.29 keep code 3;
    # hi slow 2.77 and lo slow 2.95 reach four cells only at code 0 (4.14 and 4.41).
    cases = (("hi", "typ", 1.6, 3), ("hi", "fast", 1.6, 3), ("hi", "slow", 1.6, 0),
             ("lo", "typ", 1.6, 3), ("lo", "fast", 1.6, 3), ("lo", "slow", 1.6, 0),
             ("hi", "fast", 3.5, 3))
    for band, corner, zero_cells, expected in cases:
        delays = CELL_PS[(band, corner)]
        frequency = HIGH_HZ if band == "hi" else LOW_HZ
        period = 1e12 / frequency
        taps = Fraction(round(period)) / Fraction(str(delays[SLOWEST]))
        label = f"{band} {corner}, zero {zero_cells} cells in"
        rule = trim.pick_speed(taps)
        assert rule == expected, f"{label}: the rule gives {rule}"
        assert EIGHTH_SPAN_PS[band] <= delays[expected] <= period / 4, f"{label}: code {expected}"

        table = copy.deepcopy(typ_table())
        table["line"] = measured_line(band, corner)
        line = model.parse(table)
        expect_band = HIGH_BAND if band == "hi" else LOW_BAND
        zero = line.line(expect_band, SLOWEST).tap_ps(0) + zero_cells * delays[SLOWEST]
        bench = await search_to_lock(dut, frequency, 200.0, zero, expect_band, parameters=line)
        picked = bench.value("speed")
        dut._log.info(f"{label}: {float(taps):.3f} cells a period at code 3, speed {picked}")
        assert picked == expected, f"{label}: speed {picked}, expected {expected}"
        assert EIGHTH_SPAN_PS[band] <= delays[picked] <= period / 4, f"{label}: {delays[picked]} ps"
        speeds = [value for _, value in bench.trace.changes["speed"]]
        assert not speeds or speeds[-1] == expected, f"{label}: speed went {speeds}"
        bench.finish()


@cocotb.test()
async def search_rescan_misses(dut):
    """A prediction cells off (the insertion delay scales too): a whole scan at the new code."""
    period = 1e12 / HIGH_HZ
    cell = period / 2.3
    table = copy.deepcopy(typ_table())
    table["line"] = {"hi": even_line(HIGH_HZ, cell, START_PS),
                     "lo": even_line(LOW_HZ, 2 * cell, START_PS)}
    line = model.parse(with_speeds(table, whole=True))
    zero = line.line(HIGH_BAND, SLOWEST).tap_ps(0) + 1.6 * cell
    bench = await search_to_lock(dut, HIGH_HZ, 200.0, zero, HIGH_BAND, parameters=line)
    assert bench.search[2:] == (0, "whole scan"), f"the model's search gives {bench.search}"
    assert bench.value("speed") == 0
    bench.finish()


@cocotb.test()
async def search_early_stuck(dut):
    """early stuck at 0 or 1: no crossing, lol, tx stays off, no lock."""
    for stuck in (0, 1):
        bench = Bench(dut, new_loop(HIGH_HZ, 200.0), trace=TRACED)
        bench.driver.early_stuck = stuck
        await bench.start()
        await Timer(15, unit="us")
        trace = bench.trace
        assert trace.times("tx_rep_en", 1, bench.reset_ps), "the search never ran"
        assert not trace.times("tx_en", 1, bench.reset_ps), f"tracking started, early stuck at {stuck}"
        assert not trace.times("lock", 1, bench.reset_ps)
        assert bench.value("lol") == 1 and bench.value("cal_err") == 0
        bench.finish()


# -----------------------------------------------------------------------------
# Tracking
# -----------------------------------------------------------------------------
@cocotb.test()
async def tracking_carry(dut):
    """Preset below coarse boundary 31, track across it, then back across it."""
    loop = new_loop(HIGH_HZ, 200.0)
    mirror = expected_mirror(loop)
    place(loop, HIGH_BAND, between(HIGH_BAND, 36), mirror)
    bench = Bench(dut, loop, trace=TRACED)
    await bench.start()
    await preset(bench, 23, HIGH_BAND, mirror)
    assert await bench.wait_for(lambda: bench.value("tx_en") == 1, 2 * US) is not None
    assert bench.driver.cal_fires == 0
    cycle = control_ps(loop)
    assert await bench.wait_for(locked(bench), (WAIT + 60 * (VOTES + BLANK)) * cycle) is not None, \
        "no lock after the carry"
    position = await bench.read_register(ADDR_POSITION)
    assert 33 <= position <= 39, position
    check_lock(bench, HIGH_BAND)

    place(loop, HIGH_BAND, between(HIGH_BAND, 26), mirror)
    assert await bench.wait_for(lambda: bench.value("lock") == 0, 5 * US) is not None
    assert bench.value("lol") == 1
    await Timer(SYNC_NS, unit="ns")
    status = await bench.read_register(ADDR_STATUS)
    assert status & 0x2 and not status & 0x1, hex(status)
    assert await bench.wait_for(locked(bench), 80 * (VOTES + BLANK) * cycle) is not None, \
        "no relock after the carry back"
    position = await bench.read_register(ADDR_POSITION)
    assert 23 <= position <= 29, position
    check_lock(bench, HIGH_BAND)
    assert bench.value("lol") == 0
    bench.finish()


@cocotb.test()
async def tracking_pinned(dut):
    """A zero beyond either end of the line pins the position there and raises lol without lock."""
    loop = new_loop(HIGH_HZ, 200.0)
    mirror = expected_mirror(loop)
    beyond = min(60.0, loop.period_ps / 4)
    ends = ((tap_ps(HIGH_BAND, codes.TAPS) + beyond, codes.LAST - 8, codes.LAST),
            (tap_ps(HIGH_BAND, 0) - beyond, 8, 0))
    for zero, start, end in ends:
        loop = new_loop(HIGH_HZ, 200.0)
        place(loop, HIGH_BAND, zero, mirror)
        bench = Bench(dut, loop, trace=TRACED)
        await bench.start()
        await preset(bench, start, HIGH_BAND, mirror, wait_cycles=10)
        assert await bench.wait_for(lambda: bench.value("lol") == 1, 5 * US) is not None, \
            f"no lol with the zero beyond position {end}"
        assert await bench.read_register(ADDR_POSITION) == end
        await Timer(3, unit="us")
        assert await bench.read_register(ADDR_POSITION) == end
        status = await bench.read_register(ADDR_STATUS)
        assert status & 0x2 and not status & 0x1, hex(status)
        assert not bench.trace.times("lock", 1, bench.reset_ps), f"lock pinned at {end}"
        bench.finish()


# -----------------------------------------------------------------------------
# Loss of reference
# -----------------------------------------------------------------------------
@cocotb.test()
async def lor_no_false_alarm(dut):
    """clk_ctl at 62.5 and 125 MHz against clk_aon 100 ppm fast and slow: no lor in 20 us."""
    for frequency in (LOW_HZ, HIGH_HZ):
        for ppm in (100, -100):
            aon_ps = round(50_000 / (1 + ppm * 1e-6))
            bench = await preset_lock(dut, frequency, aon_ps=aon_ps)
            drops = bench.driver.lock_drops
            await Timer(20, unit="us")
            case = f"clk_ctl {1e6 / control_ps(bench.loop):g} MHz, clk_aon {aon_ps} ps"
            assert not bench.trace.times("lor", 1, bench.reset_ps), f"lor raised, {case}"
            assert bench.driver.lock_drops == drops, f"lock dropped, {case}"
            assert bench.value("lock") == 1 and bench.value("lol") == 0, case
            dut._log.info(f"{case}: no lor over 20 us")
            bench.finish()


@cocotb.test()
async def loss_of_reference(dut):
    """Reference stopped high or low: codes kept, lor, tx gated; start pulse and relock on return."""
    gap_ps = 5 * US
    for frequency in (LOW_HZ, HIGH_HZ):
        for level in (1, 0):
            name = f"{frequency / 1e9:g}ghz_{'high' if level else 'low'}"
            bench = await preset_lock(dut, frequency)
            await Timer(1, unit="us")
            trace = bench.trace
            position = await bench.read_register(ADDR_POSITION)
            fires = bench.driver.fires

            bench.driver.stop_reference(level, gap_ps)
            assert await bench.wait_for(lambda: bench.driver.returned_ps is not None, 100 * NS,
                                        step_ps=1 * NS) is not None
            returned = bench.driver.returned_ps
            stopped = returned - gap_ps
            await Timer(100, unit="ns")
            kept = retained(bench)

            assert await bench.wait_for(lambda: bench.value("lor") == 1, 2 * US) is not None, \
                f"no lor, {name}"
            for output in ("tx_en", "tx_rep_en", "fire", "lock"):
                assert bench.value(output) == 0, f"{output} high with lor, {name}"
            await Timer(SYNC_NS, unit="ns")
            status = await bench.read_register(ADDR_STATUS)
            assert status & 0x4 and not status & 0x1, hex(status)
            await Timer(round(returned - now_ps()) - 200 * NS, unit="ps")
            assert retained(bench) == kept, f"codes lost in the gap, {name}"
            assert bench.value("lor") == 1 and bench.value("tx_en") == 0

            await Timer(round(returned - now_ps()), unit="ps")
            relock = await lock_rise(bench, returned, 4 * US)
            assert relock is not None, f"no relock, {name}"
            relock_ps = relock - returned
            record(f"relock_ns_{name}", round(relock_ps / NS))
            dut._log.info(f"{name}: lor {(trace.times('lor', 1)[-1] - stopped) / NS:.0f} ns after the "
                          f"stop, relock {relock_ps / NS:.0f} ns after the return")
            assert relock_ps <= 2 * US, f"relock {relock_ps / NS:.0f} ns, {name}"

            # one start pulse: lor gone, enables low at the pulse, then tx_rep and tx
            pulses = trace.times("fire", 1, returned)
            assert len(pulses) == 1 and bench.driver.fires == fires + 1, f"pulses {pulses}, {name}"
            pulse = pulses[0]
            assert trace.times("lor", 0, stopped) and trace.times("lor", 0, stopped)[0] < pulse
            assert level_at(trace, "tx_en", pulse) == 0 and level_at(trace, "tx_rep_en", pulse) == 0
            assert trace.times("tx_en", 0, stopped) and trace.times("tx_en", 0, stopped)[0] < pulse
            assert min(trace.times("tx_en", 1, returned)) > pulse
            assert min(trace.times("tx_rep_en", 1, returned)) > pulse
            after = await bench.read_register(ADDR_POSITION)
            assert abs(after - position) <= 3, f"position {position} before, {after} after"
            assert retained(bench)[0] == kept[0] and retained(bench)[4:] == kept[4:]
            assert bench.value("lol") == 0
            bench.finish()

    # a gap shorter than the lor window: no lor, no pulse, lock kept
    bench = await preset_lock(dut, LOW_HZ)
    fires = bench.driver.fires
    drops = bench.driver.lock_drops
    bench.driver.stop_reference(1, 300 * NS)
    await Timer(3, unit="us")
    assert not bench.trace.times("lor", 1, bench.reset_ps), "lor on a 300 ns gap"
    assert bench.driver.fires == fires, "start pulse after a 300 ns gap"
    assert bench.driver.lock_drops == drops and bench.value("lock") == 1
    bench.finish()


# -----------------------------------------------------------------------------
# Registers
# -----------------------------------------------------------------------------
@cocotb.test()
async def registers_read_back(dut):
    """Version, reset values, and every override written and read back through its mask."""
    bench = Bench(dut, new_loop(HIGH_HZ, 200.0))
    await bench.start()
    defaults = {ADDR_VERSION: VERSION, ADDR_CONTROL: VOTES << 4, ADDR_PRESET: SLOWEST << 9,
                ADDR_PRESET_MIRROR: 0, ADDR_WAIT: WAIT, ADDR_TIMING: BLANK << 8 | SETTLE}
    for address, value in defaults.items():
        found = await bench.read_register(address)
        assert found == value, f"register {address:#x} = {found:#06x} after reset"

    # control bit 0 would start a preset
    written = {ADDR_CONTROL: (0xFFFE, 0x00F6), ADDR_PRESET: (0xFFFF, 0x07FF),
               ADDR_PRESET_MIRROR: (0xFFFF, 0x1F07), ADDR_WAIT: (0xA5C3, 0xA5C3),
               ADDR_TIMING: (0xFFFF, 0x0FFF), ADDR_VERSION: (0x1234, VERSION)}
    for address, (data, expected) in written.items():
        await bench.write(address, data)
        found = await bench.read_register(address)
        assert found == expected, f"register {address:#x}: wrote {data:#06x}, read {found:#06x}"
    patterns = {ADDR_CONTROL: (0x0052, 0x0052), ADDR_PRESET: (0x0535, 0x0535),
                ADDR_PRESET_MIRROR: (0x0A05, 0x0A05), ADDR_TIMING: (0x0509, 0x0509)}
    for address, (data, expected) in patterns.items():
        await bench.write(address, data)
        found = await bench.read_register(address)
        assert found == expected, f"register {address:#x}: wrote {data:#06x}, read {found:#06x}"
    for address in (0x5, 0x7, 0xD, 0xF):
        assert await bench.read_register(address) == 0, f"register {address:#x} is not empty"
    bench.finish()


@cocotb.test()
async def registers_effect(dut):
    """Status fields, and the effect of preset codes, hold, votes, corrector wait and timing."""
    loop = new_loop(HIGH_HZ, 200.0)
    mirror = expected_mirror(loop)
    cycle = round(control_ps(loop))
    per_cell = codes.FINE_STEPS
    start = 2 * per_cell + 4
    zero = 2 * per_cell + 24
    place(loop, HIGH_BAND, between(HIGH_BAND, zero), mirror)
    bench = Bench(dut, loop, trace=TRACED)
    await bench.start()
    trace = bench.trace

    # search settle: the search steps every settle + 1 + votes cycles
    settle = 10
    await bench.write(ADDR_TIMING, BLANK << 8 | settle)
    assert await rise(dut, "tx_en", 40 * US), "tracking never started"
    searched = trace.times("tx_rep_en", 1, bench.reset_ps)[0]
    steps = intervals([time for time, _ in trace.changes["pi_w"] if time > searched])
    assert Counter(steps)[(settle + 1 + VOTES) * cycle] >= codes.TAPS - 1, steps
    assert Counter(steps)[(SETTLE + 1 + VOTES) * cycle] == 0, steps

    # preset with hold: codes from the registers, no calibration, position held
    fires = bench.driver.fires
    cal_fires = bench.driver.cal_fires
    written = now_ps()
    await preset(bench, start, HIGH_BAND, mirror, wait_cycles=WAIT, control=VOTES << 4 | 0x3)
    await Timer(300, unit="ns")
    launched = trace.times("fire", 1, written)
    assert len(launched) == 1, launched
    launched = launched[0]
    assert bench.driver.fires == fires + 1 and bench.driver.cal_fires == cal_fires
    assert bench.value("tx_en") == 1 and bench.value("cal_en") == 0
    assert current(bench) == codes_at(HIGH_BAND, start, mirror), current(bench)
    await Timer(2, unit="us")
    assert await bench.read_register(ADDR_POSITION) == start, "hold did not hold the position"
    assert bench.value("lock") == 0
    status = await bench.read_register(ADDR_STATUS)
    assert (status >> 8) & 0xF == STATE_TRACK and status & 0x1F == 0, hex(status)

    # votes and blanking: one step every blank + votes cycles
    votes, blank = 2, 8
    await bench.write(ADDR_TIMING, blank << 8 | SETTLE)
    await bench.write(ADDR_CONTROL, votes << 4)
    released = now_ps()
    await Timer(round(30 * (votes + blank) * cycle), unit="ps")
    moves = [time for time, _ in trace.changes["pi_w"] if time > released + 2 * (votes + blank) * cycle]
    moves = intervals(moves)
    assert moves and all(step % ((votes + blank) * cycle) == 0 for step in moves), moves
    assert Counter(moves)[(votes + blank) * cycle] >= 5, moves
    locked_at = await lock_rise(bench, launched, 40 * (votes + blank) * cycle)
    assert locked_at is not None and locked_at > launched + WAIT * cycle
    position = await bench.read_register(ADDR_POSITION)
    assert abs(position - (zero + 0.5)) <= 3, f"position {position}, zero {zero + 0.5}"

    # corrector wait: no lock before it, lock soon after it
    wait = 400
    written = now_ps()
    await bench.write(ADDR_TIMING, BLANK << 8 | SETTLE)
    await preset(bench, zero, HIGH_BAND, mirror, wait_cycles=wait, control=VOTES << 4 | 1)
    await Timer(200, unit="ns")
    launched = trace.times("fire", 1, written)
    assert len(launched) == 1, launched
    launched = launched[0]
    locked_at = await lock_rise(bench, launched, (wait + 40 * (VOTES + BLANK)) * cycle)
    assert locked_at is not None, "no lock after the corrector wait"
    waited = locked_at - launched
    assert wait * cycle <= waited <= (wait + 20 * (VOTES + BLANK)) * cycle, \
        f"lock {waited / NS:.0f} ns after the launch, wait {wait * cycle / NS:.0f} ns"

    # status fields against the outputs
    await Timer(300, unit="ns")
    status = await bench.read_register(ADDR_STATUS)
    assert status & 0x1F == 0x1 and (status >> 8) & 0xF == STATE_TRACK, hex(status)
    await bench.write(ADDR_CONTROL, VOTES << 4 | 0x2)
    await Timer(200, unit="ns")
    position = await bench.read_register(ADDR_POSITION)
    split_position = await bench.read_register(ADDR_FINE)
    assert position == per_cell * (split_position & 0xF) + (split_position >> 8), \
        (position, hex(split_position))
    assert current(bench) == codes_at(HIGH_BAND, position, mirror), (position, current(bench))
    assert await bench.read_register(ADDR_MIRROR) == mirror[0] | mirror[1] << 8
    assert await bench.read_register(ADDR_PRESET_MIRROR) == mirror[0] | mirror[1] << 8
    bench.finish()

    # preset into the low band
    loop = new_loop(HIGH_HZ, 200.0)
    target = 4 * per_cell + 10
    place(loop, LOW_BAND, between(LOW_BAND, target), mirror)
    bench = Bench(dut, loop)
    await bench.start()
    await preset(bench, target - 3, LOW_BAND, mirror)
    assert await bench.wait_for(locked(bench), (WAIT + 40 * (VOTES + BLANK)) * cycle) is not None
    assert bench.value("band") == LOW_BAND
    check_lock(bench, LOW_BAND)
    await Timer(SYNC_NS, unit="ns")
    status = await bench.read_register(ADDR_STATUS)
    assert status & 0x10 and status & 0x1, hex(status)
    bench.finish()
