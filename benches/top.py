# -----------------------------------------------------------------------------
# benches/top.py  top-die bench: converter, corrector, echo, idle
# -----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from benches import top_bias
from weir import kit, measure, ngspice, stress

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bterm", "conv", "echo_drv", "idle_det", "dll_top"]

# -----------------------------------------------------------------------------
# stimulus
# -----------------------------------------------------------------------------
TX_UNITS = 8
EDGE_S = 20e-12
WARM_S = 30e-9
IDLE_S = 40e-9
PULSE_S = 2e-9
GAP_S = 60e-9
AFTER_GAP_S = 60e-9
RUN_S = {"long": 0.6e-6, "short": 0.1e-6, "stop30": 0.1e-6, "stop100": 0.1e-6}

# The reference stopped with tx sinking, then the clock back without a start
# pulse: no echo may fire into it. These runs start as tx does, with 4 ns of
# quiet after the start pulse, so their echo is measured alone.
STOP_HIGH_S = {"stop30": 30e-9, "stop100": 100e-9}
START_QUIET_S = 4e-9

# Channel capacitors for a one-way step delay of about 100 and 300 ps at typ
# from tx to the keeper-only B end; the rsil-cap_cmim delay moves x0.62 at
# fast and x1.64 at slow, so the capacitors follow inversely.
CHANNEL_SIDE_UM = {100: 9.7, 300: 22.4}
RC_FACTOR = {"typ": 1.0, "fast": 0.62, "slow": 1.64}

DUTY_LIMIT_PCT = 2.0
RUNT_LIMIT_PCT = 40.0
DCC_NEUTRAL = 0.55
STRAY_PULSE_RATIO = 0.25
ECHO_STEP_MIN_MV = 100.0

# The echo is one to two times tx's current; its tail repeats tx's eight
# units, and 5 % covers their different VCE.
ECHO_RATIO = (0.95, 2.0)
STRESS_NAMES = {"vce": "stress_vce_max_v", "vbc": "stress_vbc_fwd_max_v",
                "vgs": "stress_mos_vgs_max_v", "vds": "stress_mos_vds_max_v",
                "vgb": "stress_mos_vgb_max_v"}


def tx_current(frequency, plan, unit_a):
    """PWL of the tx stand-in: clock, idle, one 2 ns pulse, clock, then a long or stop run's gap."""
    period = 1.0 / frequency
    amps = TX_UNITS * unit_a
    points = [(0.0, 0.0)]

    def high(start, stop):
        points.append((start, 0.0))
        points.append((start + EDGE_S, amps))
        points.append((stop, amps))
        points.append((stop + EDGE_S, 0.0))

    def clock(start, stop):
        edge = start
        while edge + period / 2 < stop:
            high(edge, edge + period / 2)
            edge += period

    clock(1e-9, WARM_S)
    start = WARM_S + IDLE_S
    marks = {"idle_start": WARM_S, "pulse": start}
    high(start, start + PULSE_S + period / 2)
    quiet = START_QUIET_S if plan in STOP_HIGH_S else period / 2
    clock(start + PULSE_S + period / 2 + quiet, start + RUN_S[plan])
    end = start + RUN_S[plan]
    if plan == "long":
        marks["gap"] = end
        restart = end + GAP_S
        marks["restart"] = restart
        high(restart, restart + PULSE_S + period / 2)
        clock(restart + PULSE_S + period, restart + AFTER_GAP_S)
        end = restart + AFTER_GAP_S
    elif plan in STOP_HIGH_S:
        stop = max(end, points[-1][0] + EDGE_S)
        marks["gap"] = stop
        restart = stop + STOP_HIGH_S[plan]
        marks["restart"] = restart
        high(stop, restart)
        clock(restart + period / 2, restart + AFTER_GAP_S)
        end = restart + AFTER_GAP_S
    marks["end"] = end
    text = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
    return text, marks


def capacitor_side_um(corner, channel_ps):
    side = CHANNEL_SIDE_UM[channel_ps]
    return side / np.sqrt(RC_FACTOR.get(corner.name, 1.0))


# -----------------------------------------------------------------------------
# deck
# -----------------------------------------------------------------------------
def deck(corner, bias, frequency, channel_ps, plan, stress_lines):
    vbn, unit_a = bias
    period = 1.0 / frequency
    pwl, marks = tx_current(frequency, plan, unit_a)
    side = capacitor_side_um(corner, channel_ps)
    text = f"""* top die, {frequency / 1e9:g} GHz, {channel_ps} ps channel, {plan} run
{kit.header(corner)}
{kit.cell_netlist(BLOCKS)}

* supplies and the bench's unit-tail base voltage
vcc   vcc 0 {{vcml}}
vdd   vdd 0 {{vdd}}
vvbn  vbn 0 {vbn:.6f}

* tx stand-in, 8 unit tails, and A-end termination
itx   a 0 pwl({pwl})
xra   vcc a 0 rsil w=4u l=85u
xcpa  a 0 cparasitic c=50f

* channel stand-in
xca   a 0 cap_cmim w={side:.2f}u l={side:.2f}u
xrch  a b 0 rsil w=4u l=85u
xcb   b 0 cap_cmim w={side:.2f}u l={side:.2f}u

* top die
xtop  b clk_top vcc vdd 0 vbn dll_top
.ic v(xtop.xconv.dcc)={DCC_NEUTRAL * corner.vdd:.4f}

* The operating point goes straight to gmin stepping: a direct Newton solve
* can overflow an HBT's self-heating and leave no operating point at all.
.option method=trap rshunt=1e12 noopiter
.save v(a) v(b) v(clk_top) v(xtop.arm) v(xtop.xconv.dcc) @q.xtop.xecho.xqa.qnpn13g2[ic] all
.tran {period / 50:.4e} {marks['end']:.6e}
.control
run
wrdata wave.dat v(a) v(b) v(clk_top) v(xtop.arm) v(xtop.xconv.dcc) @q.xtop.xecho.xqa.qnpn13g2[ic]
{chr(10).join(stress_lines)}
.endc
.end
"""
    return text, marks


# -----------------------------------------------------------------------------
# measures
# -----------------------------------------------------------------------------
def window(time_s, value, start, stop):
    keep = (time_s >= start) & (time_s <= stop)
    if np.count_nonzero(keep) < 10:
        raise measure.MeasureError(f"window {start:.3g} to {stop:.3g} s holds too few points")
    return time_s[keep], value[keep]


def duty_pct(time_s, clock, level, start, stop):
    t, v = window(time_s, clock, start, stop)
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    return 100.0 * float(np.mean(measure.duty_cycle(rises, falls)))


def settling(time_s, clock, level, start, stop, final_pct, span_s):
    """First window start after which every window's duty is within 1 % of FINAL_PCT."""
    starts = np.arange(start, stop - span_s, span_s)
    inside = []
    for begin in starts:
        try:
            inside.append(abs(duty_pct(time_s, clock, level, begin, begin + span_s)
                              - final_pct) <= 1.0)
        except measure.MeasureError:
            inside.append(False)
    settled = stop
    for begin, good in zip(starts[::-1], inside[::-1]):
        if not good:
            break
        settled = begin
    return settled - start


def pulse_width(time_s, current, start, stop):
    t, i = window(time_s, current, start, stop)
    peak = float(np.max(i))
    rises = measure.crossings(t, i, peak / 2, "rise")
    falls = measure.crossings(t, i, peak / 2, "fall")
    if rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
        raise measure.MeasureError(f"echo current holds {rises.size} pulses")
    return float(falls[0] - rises[0]), peak, float(rises[0])


def conv_delay(time_s, b_end, clock, level, threshold, start, stop):
    t, vb = window(time_s, b_end, start, stop)
    _, vc = window(time_s, clock, start, stop)
    falls_b = measure.crossings(t, vb, threshold, "fall")
    rises_c = measure.crossings(t, vc, level, "rise")
    rises_b = measure.crossings(t, vb, threshold, "rise")
    falls_c = measure.crossings(t, vc, level, "fall")
    period = float(np.median(np.diff(rises_c)))
    delays = np.concatenate([measure.edge_delays(falls_b, rises_c, period),
                             measure.edge_delays(rises_b, falls_c, period)])
    return float(np.median(delays))


def run_case(corner, bias, frequency, channel_ps, plan, folder):
    netlist = kit.cell_netlist(BLOCKS)
    devices = stress.flatten(netlist, "xtop b clk_top vcc vdd 0 vbn dll_top")
    _, marks = tx_current(frequency, plan, bias[1])
    pulse = marks["pulse"]
    windows = {"idle": (marks["idle_start"] + 25e-9, pulse),
               "echo": (pulse, pulse + 5e-9),
               "clock": (pulse + 5e-9, pulse + RUN_S[plan])}
    if "gap" in marks:
        windows["gap"] = (marks["gap"], marks["end"])
    lines = stress.probe_lines(devices, windows)
    text, marks = deck(corner, bias, frequency, channel_ps, plan, lines)
    name = f"top_{frequency / 1e9:g}g_{channel_ps}ps_{plan}"
    result = ngspice.run(text, folder, name)
    time_s, columns = ngspice.read_wrdata(Path(folder) / "wave.dat")
    (Path(folder) / "wave.dat").rename(Path(folder) / f"{name}.dat")
    a_end, b_end, clock, arm, dcc, echo = (columns[:, k] for k in range(6))
    level = corner.vdd / 2
    period = 1.0 / frequency
    figures = {"cpu_s": result.cpu_s}

    # channel and idle timer
    # The idle B end sits near vcc, the running clock's mean 0.3 V below it
    # and the armed pulse's level 0.2 V below it; the step is timed halfway.
    threshold = corner.vcml - 0.1
    t, vb = window(time_s, b_end, 0.0, pulse + 1e-9)
    b_rises = measure.crossings(t, vb, threshold, "rise")
    idle_b = float(np.interp(pulse, time_s, b_end))
    pulse_b = float(np.interp(pulse + PULSE_S, time_s, b_end))
    t, vb = window(time_s, b_end, pulse, pulse + PULSE_S)
    b_falls = measure.crossings(t, vb, (idle_b + pulse_b) / 2, "fall")
    figures["chan_step_ps"] = (b_falls[0] - (pulse + EDGE_S / 2)) * 1e12
    before = b_rises[b_rises < pulse]
    last_edge = before[-1] if before.size else marks["idle_start"]
    arm_rise = measure.crossings(*window(time_s, arm, last_edge, pulse), level, "rise")
    if arm_rise.size == 0:
        raise measure.MeasureError("arm never rose in the idle")
    figures["idle_to_arm_ns"] = (arm_rise[0] - last_edge) * 1e9
    arm_fall = measure.crossings(*window(time_s, arm, pulse, pulse + 40e-9), level, "fall")
    if arm_fall.size == 0:
        raise measure.MeasureError("arm never fell after the pulse")
    figures["arm_release_ns"] = (arm_fall[0] - b_falls[0]) * 1e9

    # echo and armed start
    width, peak, echo_start = pulse_width(time_s, echo, pulse, pulse + 6e-9)
    figures["echo_width_ns"] = width * 1e9
    figures["echo_ma"] = peak * 1e3
    figures["echo_start_ns"] = (echo_start - b_falls[0]) * 1e9
    t, va = window(time_s, a_end, echo_start - 0.2e-9, echo_start + width + 0.5e-9)
    figures["echo_a_step_mv"] = (float(np.interp(echo_start, t, va)) - float(np.min(va))) * 1e3
    figures["echo_b_min_v"] = float(np.min(window(time_s, b_end, echo_start,
                                                  echo_start + width + 0.5e-9)[1]))
    quiet = window(time_s, echo, pulse + 6e-9, pulse + RUN_S[plan])[1]
    figures["echo_stray_ma"] = float(np.max(np.abs(quiet))) * 1e3
    t, vc = window(time_s, clock, pulse - 1e-9, pulse + 40e-9)
    figures["min_pulse_poweron_pct"] = 100.0 * measure.narrowest_pulse(t, vc, level) / period

    # duty and settling
    clock_start = pulse + PULSE_S + period
    clock_stop = pulse + RUN_S[plan]
    span = 50e-9 if plan == "long" else 20e-9
    final = duty_pct(time_s, clock, level, clock_stop - span, clock_stop)
    figures["duty_pct"] = final
    figures["dcc_v"] = float(np.mean(window(time_s, dcc, clock_stop - span, clock_stop)[1]))
    b_mean = float(np.mean(window(time_s, b_end, clock_stop - span, clock_stop)[1]))
    figures["conv_delay_ps"] = conv_delay(time_s, b_end, clock, level, b_mean,
                                          clock_stop - span, clock_stop) * 1e12
    if plan == "long":
        figures["settle_ns"] = settling(time_s, clock, level, clock_start, clock_stop,
                                        final, span) * 1e9
        before = float(np.mean(window(time_s, dcc, marks["gap"] - span, marks["gap"])[1]))
        after = float(np.mean(window(time_s, dcc, marks["restart"] - 5e-9, marks["restart"])[1]))
        figures["gap_dcc_drift_mv"] = (after - before) * 1e3
        restart = marks["restart"] + PULSE_S + period
        figures["gap_duty_pct"] = duty_pct(time_s, clock, level, restart + 10e-9,
                                           marks["end"])
        t, vc = window(time_s, clock, marks["restart"] - 1e-9, marks["restart"] + 40e-9)
        figures["min_pulse_pct"] = 100.0 * measure.narrowest_pulse(t, vc, level) / period
        width, peak, _ = pulse_width(time_s, echo, marks["restart"], marks["restart"] + 6e-9)
        figures["gap_echo_width_ns"] = width * 1e9
    if plan in STOP_HIGH_S:
        t, i = window(time_s, echo, marks["gap"], marks["end"])
        level_a = STRAY_PULSE_RATIO * TX_UNITS * bias[1]
        figures["stop_echo_pulses"] = float(measure.crossings(t, i, level_a, "rise").size)
        figures["stop_echo_max_ma"] = float(np.max(i)) * 1e3
        figures["stop_arm_max_v"] = float(np.max(window(time_s, arm, marks["gap"],
                                                        marks["end"])[1]))
        t, vc = window(time_s, clock, marks["restart"], marks["restart"] + 40e-9)
        figures["min_pulse_pct"] = 100.0 * measure.narrowest_pulse(t, vc, level) / period

    # stress
    measured = stress.measured(result.values, devices, windows)
    worst = {(state, quantity): result_of[quantity] for state, result_of in measured.items()
             for quantity in STRESS_NAMES}
    return figures, worst


# -----------------------------------------------------------------------------
# main
# -----------------------------------------------------------------------------
def main():
    corner = kit.corner_from_env()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "top")) / corner.name
    bias = top_bias.unit_tail(corner, folder)
    failures = []
    worst_seen = {}
    print(f"vbn_v = {bias[0]:.4f}")
    print(f"tx_ma = {TX_UNITS * bias[1] * 1e3:.4g}")
    cases = [(1e9, 300, "long"), (2e9, 300, "long"), (2e9, 100, "short"),
             (1e9, 100, "long"), (2e9, 100, "long"),
             (2e9, 300, "stop30"), (2e9, 300, "stop100"),
             (1e9, 300, "stop30"), (1e9, 300, "stop100")]
    only = os.environ.get("TOP_CASES")
    if only:
        cases = [cases[int(k)] for k in only.split(",")]
    for frequency, channel_ps, plan in cases:
        tag = f"{frequency / 1e9:g}g_{channel_ps}ps" + (f"_{plan}" if plan in STOP_HIGH_S else "")
        try:
            figures, worst = run_case(corner, bias, frequency, channel_ps, plan, folder)
        except (ngspice.SimulationError, measure.MeasureError, stress.StressError) as exc:
            print(f"# {tag}: {exc}", file=sys.stderr)
            failures.append(tag)
            continue
        for key, value in figures.items():
            print(f"{key}_{tag} = {value:.4g}")
        for key, value in worst.items():
            worst_seen[key] = max(worst_seen.get(key, (-1e9, "")), value)
        if plan == "long" and abs(figures["duty_pct"] - 50.0) > DUTY_LIMIT_PCT:
            failures.append(f"duty_{tag}")
        if "min_pulse_pct" in figures and figures["min_pulse_pct"] < RUNT_LIMIT_PCT:
            failures.append(f"runt_{tag}")
        if figures.get("stop_echo_pulses", 0.0) > 0:
            failures.append(f"stray_echo_{tag}")
        echo_ratio = figures["echo_ma"] / (TX_UNITS * bias[1] * 1e3)
        if (not 0.5 < figures["echo_width_ns"] < 1.6
                or not ECHO_RATIO[0] <= echo_ratio <= ECHO_RATIO[1]):
            failures.append(f"echo_{tag}")
        if (corner.name == "typ" and channel_ps == 300
                and figures["echo_a_step_mv"] < ECHO_STEP_MIN_MV):
            failures.append(f"echo_step_{tag}")

    for (state, quantity), (value, device) in sorted(worst_seen.items()):
        print(f"{STRESS_NAMES[quantity]}_{state} = {value:.3f}")
        if value > stress.LIMITS[quantity]:
            print(f"# {STRESS_NAMES[quantity]}_{state} at {device}", file=sys.stderr)
            failures.append(f"{quantity}_{state}")
    if failures:
        print("# failed: " + " ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
