# ---------------------------------------------------------------------------
# benches/loop.py  closed-loop deskew bench: fit, calibration, settling, window
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import calibrate, channel, corrector, link  # noqa: E402
from benches.cosim import cosim  # noqa: E402
from weir import codes, deck, kit, measure, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# timing
# ---------------------------------------------------------------------------
FREQUENCY     = 2.0e9
PERIOD        = 1 / FREQUENCY
REF_HALF_V    = 0.15
REF_EDGE_S    = 25e-12
RAMP_S        = 2.0e-9
REF_START_S   = 3.0e-9
DIVIDE        = 16

FIT_WEIGHTS   = (0, 4, 8, 12, 16, 20, 24, 28, 31)
FIT_START_S   = 40e-9
FIT_HOLD_S    = 3 * PERIOD

OFFSET_STEPS  = 4
HELD_UPDATES  = 4
AON_PERIOD_S  = 5e-9
RESET_S       = 4e-9
SETTLE_STOP_S = 460e-9
TRACK_BLANK   = 1

WINDOW_START_S = 40e-9
WINDOW_CYCLES  = 20
STEP_CYCLE     = 10
STEP_FINE      = 4

BASE_DIE  = {"copy": "xtop_rep.xconv", "base": "xconv_b"}
BOTH_DIES = {"top": "xdll.xtop.xconv", "copy": "xdll.xbase.xtop_rep.xconv", "base": "xdll.xbase.xconv_b"}

BLOCKS = ["bias", "cml_buf", "dl_cell", "tapmux", "pi", "tx", "ch_rep", "conv", "echo_drv",
          "idle_det", "rx", "pg", "cal_smp", "pd", "div2", "div8"]
LEVELS = ["dll_top", "dll_base", "dll", "channel"]


def emit(name, value):
    if value is None or not np.isfinite(value):
        raise measure.MeasureError(f"{name} could not be measured")
    print(f"{name} = {value:.6g}")


def stdcells():
    return str(kit.stdcell_spice())


def cells(names, levels=()):
    return kit.cell_netlist(names) + "\n" + kit.level_netlist(list(levels))


# ---------------------------------------------------------------------------
# reference
# ---------------------------------------------------------------------------
def reference_edges(stop_s, step_at_s=None, step_s=0.0):
    """Crossing times of the reference, rising first; edges after STEP_AT_S move by STEP_S."""
    count = int((stop_s - REF_START_S) / (PERIOD / 2)) + 1
    times = REF_START_S + np.arange(count) * PERIOD / 2
    if step_at_s is not None:
        times = np.where(times >= step_at_s, times + step_s, times)
    return times


def reference(corner, stop_s, step_at_s=None, step_s=0.0):
    """Differential reference from a 50 ohm source with 25 ps edges, as PWL.

    Its levels ramp up with the supplies, so no junction is forward biased
    while the decks start from zero.
    """
    high, low = corner.vcml, corner.vcml - 2 * REF_HALF_V
    points = {"p": [(0.0, 0.0), (RAMP_S, low)], "n": [(0.0, 0.0), (RAMP_S, high)]}
    for index, crossing in enumerate(reference_edges(stop_s, step_at_s, step_s)):
        rising = index % 2 == 0
        for side, going_up in (("p", rising), ("n", not rising)):
            start, end = (low, high) if going_up else (high, low)
            points[side] += [(crossing - REF_EDGE_S / 2, start), (crossing + REF_EDGE_S / 2, end)]
    lines = ["* reference, 50 ohm source with 25 ps edges"]
    for side in "pn":
        text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points[side])
        lines.append(f"vref{side} ref{side}_src 0 pwl({text})")
        lines.append(f"rref{side} ref{side}_src ref{side} 50")
    return "\n".join(lines)


def delay_after_reference(edges, reference_rises, floor_s=0.0):
    """Delay of each edge behind the reference rise it follows, unwrapped above FLOOR_S."""
    delays = []
    for edge in edges:
        before = reference_rises[reference_rises <= edge]
        if before.size:
            delays.append(floor_s + (edge - before[-1] - floor_s) % PERIOD)
    if not delays:
        raise measure.MeasureError("no edge follows a reference edge")
    return np.array(delays)


# ---------------------------------------------------------------------------
# bias presets
# ---------------------------------------------------------------------------
# From zero the bias block's error amplifier slews its compensation capacitor
# for about 20 ns before vbn moves. The decks start its slow nodes at their
# operating point, which brings vbn up within about 12 ns of the supply ramp.
# vbn itself is not preset: with the supplies at zero it forward biases every
# tail at the first time point.
BIAS_NODES = {"amp": ["amp", "xccomp.1"], "vbg": ["vbg", "xcvbg.1"], "src": ["src"], "da": ["da"]}


def bias_levels(corner, folder):
    text = deck.fill("loop_bias.sp", HEADER=kit.header(corner), CELLS=cells(["bias"]),
                     VCC=f"{corner.vcml:g}", VDD=f"{corner.vdd:g}")
    result = ngspice.run(text, folder, "bias")
    try:
        levels = {name: result.values[name] for name in BIAS_NODES}
    except KeyError as missing:
        raise measure.MeasureError(f"bias operating point lacks {missing}") from None
    return levels, result.cpu_s


def bias_presets(levels, prefixes):
    return " ".join(f"v({prefix}xbias{suffix}.{node})={levels[name]:.4f}"
                    for prefix, suffix in prefixes for name, nodes in BIAS_NODES.items()
                    for node in nodes)


# ---------------------------------------------------------------------------
# line sweep and its fit
# ---------------------------------------------------------------------------
@dataclass
class LineFit:
    taps_s: list
    even_s: float
    odd_s: float
    curve: tuple
    edge_s: float
    mid_v: float
    half_v: float
    divider_s: float
    copy_s: float
    base_s: float

    def shape(self, share):
        c2, c3 = self.curve
        return share + c2 * (share ** 2 - share) + c3 * (share ** 3 - share)

    def delay_s(self, position):
        """Reference to interpolator output, at line position P."""
        even, odd, weight = codes.line_taps(position)
        a = self.taps_s[even] + self.even_s
        b = self.taps_s[odd] + self.odd_s
        if b >= a:
            return a + self.shape(weight / codes.FINE_STEPS) * (b - a)
        return b + self.shape(1 - weight / codes.FINE_STEPS) * (a - b)

    def fine_step_s(self):
        table = [self.delay_s(p) for p in range(codes.LAST + 1)]
        return float(np.max(np.diff(table)))


def line_sweep(corner, bias, mirror, levels, folder):
    holds = [FIT_START_S + k * FIT_HOLD_S for k in range(len(FIT_WEIGHTS))]
    stop = holds[-1] + FIT_HOLD_S
    weights = []
    for bit in range(codes.FINE_STEPS):
        points = [(0.0, corner.vdd if FIT_WEIGHTS[0] > bit else 0.0)]
        for start, weight in zip(holds[1:], FIT_WEIGHTS[1:]):
            level = corner.vdd if weight > bit else 0.0
            points += [(start - 30e-12, points[-1][1]), (start, level)]
        text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
        weights.append(f"vw{bit} w{bit} 0 pwl({text})")
    tails = " ".join(f"v(xpi.x{side}{unit})=0.6" for unit in range(31) for side in "ab")
    vectors = ["finep", "finen", "clk_ctl", "clk_base", "fb"] + [f"t{k}{side}" for k in range(9) for side in "pn"]
    text = deck.fill(
        "loop_line.sp", HEADER=kit.header(corner), STDCELLS=stdcells(),
        CELLS=cells(["bias", "cml_buf", "dl_cell", "tapmux", "pi", "tx", "conv", "div2", "div8",
                     "ch_rep", "echo_drv", "idle_det"], ["dll_top"]),
        MIRROR_BITS=corrector.mirror_lines(mirror),
        VCC=f"{corner.vcml:g}", VDD=f"{corner.vdd:g}", RAMP=f"{RAMP_S:.4e}",
        RESET=f"{RESET_S:.4e}", RESET_END=f"{RESET_S + 50e-12:.4e}",
        REFERENCE=reference(corner, stop), WEIGHTS="\n".join(weights),
        PRESETS=" ".join([bias_presets(bias, [("", "")]), dcc_presets(levels, BASE_DIE, corner.vdd), tails]),
        STEP="5p",
        STOP=f"{stop:.6e}", VECTORS=" ".join(f"v({name})" for name in vectors))
    result = ngspice.run(text, folder, "line")
    time_s, columns = result.wave("line")
    wave = dict(zip(vectors, columns.T))
    rises = reference_edges(stop)[::2]
    quiet = FIT_START_S - 1e-9

    taps = []
    for k in range(9):
        edges = measure.after(measure.crossings(time_s, wave[f"t{k}p"] - wave[f"t{k}n"], 0.0, "rise"), quiet)
        floor = taps[-1] if taps else 0.0
        taps.append(float(np.median(delay_after_reference(edges, rises, floor))))

    out = wave["finep"] - wave["finen"]
    out_rises = measure.crossings(time_s, out, 0.0, "rise")
    measured = []
    for start in holds:
        inside = out_rises[(out_rises > start) & (out_rises < start + FIT_HOLD_S)]
        if inside.size == 0:
            raise measure.MeasureError("interpolator output has no edge in a weight hold")
        measured.append(float(delay_after_reference(inside[-1:], rises, taps[2])[0]))

    share = np.array(FIT_WEIGHTS) / codes.FINE_STEPS
    span = measured[-1] - measured[0]
    excess = (np.array(measured) - measured[0]) / span - share
    basis = np.column_stack([share ** 2 - share, share ** 3 - share])
    curve = tuple(float(c) for c in np.linalg.lstsq(basis, excess, rcond=None)[0])

    swing = np.percentile(out[time_s > quiet], [5, 95])
    low, high = swing[0] + 0.2 * (swing[1] - swing[0]), swing[0] + 0.8 * (swing[1] - swing[0])
    t20 = measure.after(measure.crossings(time_s, out, low, "rise"), quiet)
    t80 = measure.after(measure.crossings(time_s, out, high, "rise"), quiet)
    edge = float(np.median([t80[t80 > t][0] - t for t in t20 if np.any(t80 > t)]))
    # common mode and single-ended half swing of the interpolator output, so
    # that tx_rep sees the same levels from the fitted line
    mid = float(np.mean((wave["finep"] + wave["finen"])[time_s > quiet]) / 2)
    half_swing = float((swing[1] - swing[0]) / 4)

    ctl = measure.after(measure.crossings(time_s, wave["clk_ctl"], corner.vdd / 2, "rise"), quiet)
    if ctl.size < 2 or np.any(np.abs(np.diff(ctl) - DIVIDE * PERIOD) > 0.1 * PERIOD):
        raise measure.MeasureError("clk_ctl does not run at a sixteenth of the reference")
    divider = float(np.median(delay_after_reference(ctl, rises)))

    base = measure.after(measure.crossings(time_s, wave["clk_base"], corner.vdd / 2, "rise"), quiet)
    feedback = measure.crossings(time_s, wave["fb"], corner.vdd / 2, "rise")
    feedback = feedback[feedback > holds[-1] + FIT_HOLD_S / 2]
    if feedback.size == 0:
        raise measure.MeasureError("the copy of the top die gives no feedback edge")
    copy = [(edge - out_rises[out_rises < edge][-1]) % PERIOD for edge in feedback]

    fit = LineFit(taps_s=taps, even_s=measured[0] - taps[2], odd_s=measured[-1] - taps[3],
                  curve=curve, edge_s=edge, mid_v=mid, half_v=half_swing, divider_s=divider,
                  copy_s=float(np.median(copy)),
                  base_s=float(np.median(delay_after_reference(base, rises))))
    return fit, result.cpu_s


# ---------------------------------------------------------------------------
# settling run: fitted line, transistor copy path, controller in d_cosim
# ---------------------------------------------------------------------------
SETTLE_VECTORS = ["clk_base", "fb", "tline", "tx_rep_en", "clk_ctl"]


def line_sources(fit):
    """B-source sums of the fitted tap delays (ns) selected by the controller's bits."""
    even = "+".join(f"{(fit.taps_s[2 * k] + fit.even_s) * 1e9:.6f}*v(even_sel{k})" for k in range(5))
    odd = "+".join(f"{(fit.taps_s[2 * k + 1] + fit.odd_s) * 1e9:.6f}*v(odd_sel{k})" for k in range(4))
    weight = "+".join(f"v(w{k})" for k in range(codes.FINE_STEPS))
    return even, odd, weight


def dcc_presets(levels, paths, vdd):
    """.ic entries for each corrector in PATHS, settled and held on a stopped clock.

    Its level, its sense filters at mid-supply and its hold timer at the
    threshold, so that the hold is closed from the supply ramp on: with the
    timer empty the filters stay connected while the converter output sits
    low, and by the time the timer trips (about 6 ns) they have moved to
    0.43 and 0.71 V, which the integrator then carries into the level for
    tens of nanoseconds once the clock runs (design failure 29).
    """
    entries = []
    for name, path in paths.items():
        entries.append(f"v({path}.dcc)={levels[name]:.4f} v({path}.xcdcc.1)={levels[name]:.4f}")
        entries += [f"v({path}.{node})={vdd / 2:.4f}"
                    for node in ("avg", "xcf.1", "avgb", "xcfb.1", "tl", "xctl.1")]
    return " ".join(entries)


def settling_run(corner, fit, start, mirror, levels, bias, folder):
    # One blank controller cycle after each update instead of the reset value of
    # three: an update every five cycles keeps the run near 400 ns.
    presets = {"PRESET_POSITION": start, "PRESET_BAND": 0, "PRESET_COARSE": mirror[0],
               "PRESET_TRIM": mirror[1], "TRACK_BLANK": TRACK_BLANK}
    vvp = cosim.build(folder, presets)
    nodes = {"pi_w": [f"w{k}" for k in range(codes.FINE_STEPS)]}
    even, odd, weight = line_sources(fit)
    gain = source_gain(fit.edge_s)
    text = deck.fill(
        "loop_settle.sp", HEADER=kit.header(corner),
        CELLS=cells(["bias", "cml_buf", "conv", "pd", "tx", "ch_rep", "echo_drv", "idle_det"],
                    ["dll_top"]),
        VCC=f"{corner.vcml:g}", VDD=f"{corner.vdd:g}", VDD_HALF=f"{corner.vdd / 2:g}",
        RAMP=f"{RAMP_S:.4e}", RESET=f"{RESET_S:.4e}", RESET_END=f"{RESET_S + 50e-12:.4e}",
        AON_HIGH=f"{AON_PERIOD_S / 2 - 50e-12:.4e}", AON_PERIOD=f"{AON_PERIOD_S:.4e}",
        REFERENCE=reference(corner, SETTLE_STOP_S), EVEN_SUM=even, ODD_SUM=odd,
        WEIGHT_SUM=weight, C2=f"{fit.curve[0]:.6f}", C3=f"{fit.curve[1]:.6f}",
        MID=f"{fit.mid_v:.4f}", HALF=f"{fit.half_v:.4f}", GAIN=f"{gain:.4f}", FREQ=f"{FREQUENCY:.6e}",
        T0=f"{REF_START_S:.6e}", REF_MID=f"{corner.vcml - REF_HALF_V:g}",
        DIV_DELAY=f"{max(fit.divider_s, 1e-12):.4e}",
        CONTROLLER=cosim.instance(vvp, corner.vdd, nodes),
        PRESETS=bias_presets(bias, [("", "")]) + " "
        + dcc_presets(levels, BASE_DIE, corner.vdd),
        STEP="10p", STOP=f"{SETTLE_STOP_S:.6e}",
        VECTORS=" ".join(f"v({name})" for name in SETTLE_VECTORS))
    result = ngspice.run(text, folder, "settle")
    time_s, columns = result.wave("settle")
    return result, time_s, dict(zip(SETTLE_VECTORS, columns.T))


def source_edge_s(gain):
    """20-80 % rise of tanh(gain sin(w t)) / tanh(gain) at FREQUENCY."""
    level = np.arctanh(0.6 * np.tanh(gain)) / gain
    return 2 * np.arcsin(level) / (2 * np.pi * FREQUENCY)


def source_gain(edge_s):
    """The gain whose source has the interpolator's 20-80 % rise, by bisection.

    The rise falls as the gain grows; at small gain the source is a sine, the
    slowest edge it can make, which stands for any slower measured edge.
    """
    low, high = 1e-3, 50.0
    if edge_s >= source_edge_s(low):
        return low
    if edge_s <= source_edge_s(high):
        raise measure.MeasureError(f"interpolator edge {edge_s * 1e12:.1f} ps is too fast to fit")
    for _ in range(60):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if source_edge_s(middle) > edge_s else (low, middle)
    return float(np.sqrt(low * high))


def positions_from_line(fit, line_ns):
    table = np.array([fit.delay_s(p) for p in range(codes.LAST + 1)]) * 1e9
    return np.interp(line_ns, table, np.arange(codes.LAST + 1))


def judge_settling(corner, fit, time_s, wave):
    """Updates, their directions against the error, absorption time and the held dither."""
    half = corner.vdd / 2
    step_s = fit.fine_step_s()
    base = measure.crossings(time_s, wave["clk_base"], half, "rise")
    feedback = measure.crossings(time_s, wave["fb"], half, "rise")
    tracking = measure.crossings(time_s, wave["tx_rep_en"], half, "rise")
    if tracking.size == 0:
        raise measure.MeasureError("tx_rep never started")
    feedback = measure.after(feedback, tracking[0] + 20e-9)
    errors = measure.wrapped_skew(base, feedback, PERIOD)

    ctl = measure.after(measure.crossings(time_s, wave["clk_ctl"], half, "rise"), tracking[0])
    samples = ctl[:-1] + 0.5 * np.diff(ctl)
    position = np.rint(positions_from_line(fit, np.interp(samples, time_s, wave["tline"])))
    moves = np.nonzero(np.diff(position))[0] + 1
    updates = [(samples[k], int(position[k] - position[k - 1]), int(position[k])) for k in moves]
    if len(updates) < HELD_UPDATES:
        raise measure.MeasureError(f"only {len(updates)} controller updates in the settling run")

    def error_before(moment, span_s):
        inside = (feedback > moment - span_s) & (feedback <= moment)
        if not np.any(inside):
            raise measure.MeasureError("no feedback edge before an update")
        return float(np.mean(errors[inside]))

    update_span = float(np.median(np.diff([u[0] for u in updates])))
    wrong, checked = 0, 0
    for moment, direction, _ in updates:
        error = error_before(moment - 2 * DIVIDE * PERIOD, update_span / 2)
        if abs(error) > 1.5 * step_s:
            checked += 1
            wrong += int(direction != (1 if error < 0 else -1))

    # The fitted lock position can miss the detector's by a step or two, so
    # the approach takes however many updates it needs; the held dither is
    # judged on the last updates, all of which must come after absorption.
    final = [u[2] for u in updates[-HELD_UPDATES:]]
    held_errors = errors[feedback > updates[-HELD_UPDATES][0]]
    centre = float(np.mean(final))
    first = next(k for k, u in enumerate(updates) if abs(u[2] - centre) <= 1)
    absorbed = updates[first][0]
    found = {
        "updates": len(updates),
        "checked": checked,
        "wrong": wrong,
        "final_positions": final,
        "held_span": max(final) - min(final),
        "held_after": len(updates) - first - 1,
        "held_error_s": float(np.mean(held_errors)),
        "held_error_range_s": float(np.ptp(held_errors)),
        "absorb_s": absorbed - tracking[0],
        "errors": (feedback, errors),
        "positions": (samples, position),
    }
    found["settled"] = (wrong == 0 and checked >= 2 and found["held_after"] >= HELD_UPDATES
                        and found["held_span"] <= 2 and abs(found["held_error_s"]) <= step_s + 6e-12)
    return found


# ---------------------------------------------------------------------------
# transistor window: both dies, codes held at the settled position
# ---------------------------------------------------------------------------
WINDOW_VECTORS = ["clk_base", "clk_top", "xdll.xbase.fb", "early", "clk_ctl", "b"]


def dll_ports():
    text = (ROOT / "spice" / "dll.sp").read_text()
    head = text.split(".subckt dll", 1)[1].split("Xbase", 1)[0]
    return head.replace("+", " ").split()


def held_codes(corner, position, mirror):
    """Controller outputs held by sources whose levels ramp up with vdd."""
    even, odd, weight = codes.line_bits(position)
    sel, trim = codes.mirror_bits(*mirror)
    levels = {"band": 0, "tx_en": 1, "tx_rep_en": 1, "fire": 0, "cal_en": 0}
    levels.update({f"even_sel{k}": bit for k, bit in enumerate(even)})
    levels.update({f"odd_sel{k}": bit for k, bit in enumerate(odd)})
    levels.update({f"w{k}": bit for k, bit in enumerate(weight)})
    levels.update({f"mir_sel{k}": bit for k, bit in enumerate(sel)})
    levels.update({f"mir_trim{k}": bit for k, bit in enumerate(trim)})
    return "\n".join(f"v_{name} {name}_src 0 pwl(0 0 {RAMP_S:.4e} {corner.vdd * bit:g})\n"
                     f"r_{name} {name}_src {name} 100" for name, bit in levels.items())


def window_run(corner, capacitance, position, mirror, levels, bias, step_s, folder):
    step_at = WINDOW_START_S + STEP_CYCLE * PERIOD + PERIOD / 4
    stop = WINDOW_START_S + (WINDOW_CYCLES + 1) * PERIOD
    text = deck.fill(
        "loop_window.sp", HEADER=kit.header(corner), STDCELLS=stdcells(),
        CELLS=cells(BLOCKS, LEVELS), VCC=f"{corner.vcml:g}", VDD=f"{corner.vdd:g}",
        RAMP=f"{RAMP_S:.4e}", RESET=f"{RESET_S:.4e}", RESET_END=f"{RESET_S + 50e-12:.4e}",
        REFERENCE=reference(corner, stop, step_at, step_s), CODES=held_codes(corner, position, mirror),
        PORTS=" ".join(dll_ports()), CHANNEL_C=f"{capacitance:.6g}",
        PRESETS=bias_presets(bias, [("xdll.xbase.", ""), ("xdll.", "_top")]) + " "
        + dcc_presets(levels, BOTH_DIES, corner.vdd),
        STEP="5p", STOP=f"{stop:.6e}",
        VECTORS=" ".join(f"v({name})" for name in WINDOW_VECTORS) + " i(vcc) i(vdd)")
    result = ngspice.run(text, folder, "window")
    time_s, columns = result.wave("window")
    wave = dict(zip(WINDOW_VECTORS + ["i_vcc", "i_vdd"], columns.T))
    return result, time_s, wave, step_at, stop


def marked(edges, step_s):
    """The first edge whose interval from the one before is longer by half the step."""
    longer = np.nonzero(np.diff(edges) > PERIOD + step_s / 2)[0]
    if longer.size == 0:
        raise measure.MeasureError("the reference step never arrives")
    return float(edges[longer[0] + 1])


def judge_window(corner, time_s, wave, step_at, step_s, stop):
    half = corner.vdd / 2
    start = WINDOW_START_S
    rises = reference_edges(stop, step_at, step_s)[::2]
    base = measure.crossings(time_s, wave["clk_base"], half, "rise")
    feedback = measure.crossings(time_s, wave["xdll.xbase.fb"], half, "rise")
    top = measure.crossings(time_s, wave["clk_top"], half, "rise")
    top_fall = measure.crossings(time_s, wave["clk_top"], half, "fall")
    found = {}

    # divider count over the whole run
    ctl = measure.after(measure.crossings(time_s, wave["clk_ctl"], half, "rise"), 10e-9)
    counts = [int(np.sum((rises > a) & (rises <= b))) for a, b in zip(ctl[:-1], ctl[1:])]
    if not counts:
        raise measure.MeasureError("clk_ctl has fewer than two edges in the window")
    found["counts"] = counts

    # in lock, before the step
    before = step_at - PERIOD / 2
    lock_base = base[(base > start) & (base < before)]
    lock_top = top[(top > start) & (top < before)]
    lock_fb = feedback[(feedback > start) & (feedback < before)]
    found["skew_s"] = measure.wrapped_skew(lock_base, lock_top, PERIOD)
    found["error_s"] = measure.wrapped_skew(lock_base, lock_fb, PERIOD)
    found["duty"] = float(np.mean(measure.duty_cycle(lock_top, top_fall[(top_fall > start) & (top_fall < before)])))
    found["power_w"] = (
        measure.average_power(time_s, wave["i_vcc"], corner.vcml, start)
        + measure.average_power(time_s, wave["i_vdd"], corner.vdd, start))

    # the step traced to clk_base and to the feedback
    base_marked = marked(measure.after(base, start), step_s)
    feedback_marked = marked(measure.after(feedback, start), step_s)
    found["periods"] = int(round((feedback_marked - base_marked) / PERIOD))
    found["marked_s"] = (base_marked, feedback_marked)

    # detector decisions between the two: each must ask for more delay. The
    # feedback edge that meets the marked clk_base edge arrives before it, by
    # the step, so each decision is taken on the feedback edge nearest its
    # clk_base edge, from the marked one on.
    decide = feedback[(feedback > base_marked - PERIOD / 2) & (feedback < feedback_marked - PERIOD / 2)]
    decisions = np.interp(decide + 0.4 * PERIOD, time_s, wave["early"]) > half
    found["decisions"] = decisions.astype(int).tolist()
    found["against_step"] = bool(decisions.size > 0 and np.all(decisions))

    # top-die converter delay, for the copy path's whole periods
    b_fall = measure.crossings(time_s, wave["b"], float(np.mean(wave["b"][time_s > start])), "fall")
    found["conv_s"] = float(np.median(measure.edge_delays(measure.after(b_fall, start), lock_top, PERIOD)))
    return found


# ---------------------------------------------------------------------------
# the run
# ---------------------------------------------------------------------------
def lock_position(fit, copy_s, base_s):
    """The rising-edge crossing of the fitted loop nearest the middle of the line."""
    def error(position):
        value = (fit.delay_s(position) + copy_s - base_s) % PERIOD
        return value - PERIOD if value > PERIOD / 2 else value

    found = [p for p in range(codes.LAST) if error(p) < 0 <= error(p + 1)]
    if not found:
        raise measure.MeasureError("the fitted loop has no crossing along the line")
    return min(found, key=lambda p: abs(p - codes.LAST // 2))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--chan-ps", type=float, default=None)
    options = parser.parse_args()
    corner = kit.corner_from_env()
    chan_ps = options.chan_ps or float(os.environ.get("SIGNOFF_CHAN_PS", "300"))
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop" / f"{corner.name}_{chan_ps:g}"))
    cpu = {}

    # Figures are printed as they are measured, so a run that stops part way
    # still shows how far it came.
    def record(**values):
        for name, value in values.items():
            emit(name, value)

    # bench channel at this corner
    capacitances, cpu["channel"] = channel.channel_capacitances(corner, [chan_ps], folder / "channel")
    capacitance = float(capacitances[0])
    time_s, columns, result, _ = channel.full_run(corner, capacitance, folder / "channel", "full")
    cpu["channel"] += result.cpu_s
    drive = columns["finp"] - columns["finn"]
    record(chan_c_pf=capacitance * 1e12,
           chan_step_ps=1e12 * link.step_delay(time_s, drive, columns["fb"], channel.STEP_AT,
                                               channel.SIZE_END - 0.05e-9),
           chan_clock2g_ps=1e12 * link.clock_delay(time_s, drive, columns["fb"],
                                                   channel.FAST_STOP - 6e-9, channel.FAST_STOP, 0.5e-9),
           chan_clock1g_ps=1e12 * link.clock_delay(time_s, drive, columns["fb"],
                                                   channel.SLOW_STOP - 8e-9, channel.SLOW_STOP, 1.0e-9),
           cpu_channel_s=cpu["channel"])

    # echo calibration on transistors
    bias, cpu["bias"] = bias_levels(corner, folder / "bias")
    coarse, trim, trials = calibrate.search(corner, capacitance, folder / "calibration")
    mirror = (coarse, trim)
    cpu["calibration"] = sum(trial.get("cpu_s", 0.0) for trial in trials)
    error_s, spent = calibrate.code_error(corner, capacitance, mirror, folder / "calibration")
    cpu["calibration"] += spent
    record(mirror_code=coarse * 32 + trim, cal_error_ps=error_s * 1e12,
           cpu_calibration_s=cpu["calibration"])

    # settled corrector levels, by bisection of the open-loop duty
    found = corrector.settled_levels(corner, capacitance, mirror, folder / "corrector")
    cpu["corrector"] = found["cpu_s"]
    levels = {name: found[name] for name in ("top", "copy", "base")}
    for name in levels:
        record(**{f"dcc_{name}_v": levels[name], f"dcc_{name}_in_range": found[f"{name}_in_range"],
                  f"dcc_{name}_drift_mv": found[f"{name}_drift_mv"]})
    record(cpu_corrector_s=cpu["corrector"])
    for name in ("top", "copy"):
        if not found[f"{name}_in_range"]:
            raise measure.MeasureError(f"the {name} corrector has no level that gives 50 % duty")

    # forward line and copy path sweep for the fit
    fit, cpu["line"] = line_sweep(corner, bias, mirror, levels, folder / "line")
    record(fine_step_max_ps=fit.fine_step_s() * 1e12,
           span_hi_fit_ps=(fit.delay_s(codes.LAST) - fit.delay_s(0)) * 1e12,
           copy_delay_ps=fit.copy_s * 1e12, base_delay_ps=fit.base_s * 1e12, cpu_line_s=cpu["line"])

    # settling run from four fine steps off
    target = lock_position(fit, fit.copy_s, fit.base_s)
    start = target + OFFSET_STEPS if target + OFFSET_STEPS <= codes.LAST else target - OFFSET_STEPS
    result, time_s, wave = settling_run(corner, fit, start, mirror, levels, bias, folder / "settle")
    cpu["settle"] = result.cpu_s
    settled = judge_settling(corner, fit, time_s, wave)
    np.savez(folder / "settle" / "lock.npz", feedback=settled["errors"][0], error=settled["errors"][1],
             samples=settled["positions"][0], position=settled["positions"][1])
    record(settle_target=target, settle_start=start, settle_updates=settled["updates"],
           settle_checked=settled["checked"], settle_wrong=settled["wrong"],
           settle_held_after=settled["held_after"],
           settle_absorb_ns=settled["absorb_s"] * 1e9, settle_span=settled["held_span"],
           settle_error_ps=settled["held_error_s"] * 1e12,
           settle_error_range_ps=settled["held_error_range_s"] * 1e12,
           settle_settled=int(settled["settled"]), cpu_settle_s=cpu["settle"])

    # transistor window from the settled code, reference stepped by four fine steps
    position = int(round(np.mean(settled["final_positions"])))
    step_s = STEP_FINE * fit.fine_step_s()
    result, time_s, wave, step_at, stop = window_run(corner, capacitance, position, mirror, levels,
                                                     bias, step_s, folder / "window")
    cpu["window"] = result.cpu_s
    window = judge_window(corner, time_s, wave, step_at, step_s, stop)
    copy_whole = fit.copy_s + PERIOD * round((chan_ps * 1e-12 + window["conv_s"] - fit.copy_s) / PERIOD)
    designed = int(round((fit.delay_s(position) + copy_whole - fit.base_s) / PERIOD))
    count_ok = all(count == DIVIDE for count in window["counts"])
    record(window_position=position, window_periods=window["periods"], designed_periods=designed,
           window_count_ok=int(count_ok), window_decisions=len(window["decisions"]),
           window_against_step=int(window["against_step"]),
           window_error_ps=float(np.mean(window["error_s"])) * 1e12, cpu_window_s=cpu["window"])

    # the loop rows
    record(skew_ps=(float(np.max(np.abs(window["skew_s"]))) + fit.fine_step_s()) * 1e12,
           duty_pct=window["duty"] * 100, power_mw=window["power_w"] * 1e3,
           locked=int(settled["settled"] and count_ok and window["against_step"]
                      and window["periods"] == designed),
           cpu_s=sum(cpu.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, cosim.CosimError, deck.DeckError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
