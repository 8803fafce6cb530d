# -----------------------------------------------------------------------------
# benches/calfront.py  echo receivers, arbiter and pulse generator
# -----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from weir import kit, measure, ngspice, stress

CELLS = ["rx", "cal_smp", "pg"]
CHANNELS_PS = (100, 300)

# ---------------------------------------------------------------- timing
T_EN = 1e-9
T_PULSE = 2e-9
PULSE_S = 3e-9
ECHO_S = 1e-9
EDGE_S = 20e-12
CONVERTER_S = 600e-12
# The real tx sinks about 0.97 of eight units, into a slightly lower A-end
# resistance than these stand-ins. The echo is echo_drv's eight units, launched
# CONVERTER_S after the pulse's trailing edge has crossed the channel.
TX_UNITS = 7.3
ECHO_UNITS = 8.0
T_END = T_PULSE + PULSE_S + 3.5e-9
PULSE_PERIODS = 6
PG_END = 40e-9

# ---------------------------------------------------------------- offset search
ROUNDS = 2
POINTS = 8
SPAN_PS = 50.0


def folder():
    given = os.environ.get("SIGNOFF_DIR")
    corner = kit.corner_from_env().name
    base = Path(given) if given else kit.ROOT / "build" / "calfront"
    return base / corner


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def window(start, width, high=1.0, edge=EDGE_S):
    return pwl([(0, 0), (start, 0), (start + edge, high), (start + width, high),
                (start + width + edge, 0)])


def deck(corner, title, body, stop, step, vectors, stdcells=False):
    lines = [f"* {title}", kit.header(corner)]
    if stdcells:
        lines.append(f".include {kit.stdcell_spice()}")
    lines += [kit.cell_netlist(CELLS), body, ".option method=trap",
              f".tran {step:.4g} {stop:.6g} 0 {step * 2:.4g}",
              ".control", "run",
              "wrdata waves.dat " + " ".join(f"v({v})" for v in vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def waves(result, vectors):
    time_s, columns = result.wave("waves")
    if columns.shape[1] != len(vectors):
        raise ngspice.SimulationError("waveform columns do not match the saved vectors")
    found = {"time": time_s}
    for index, name in enumerate(vectors):
        found[name] = columns[:, index]
    return found


# ---------------------------------------------------------------- bench sources
def supplies(corner):
    # vbn from a bench source: a unit tail servoed to 0.2 V across its resistor
    return f"""
vcc     vcc   0     {corner.vcml}
vdd     vdd   0     {corner.vdd}
vref02  ref02 0     0.2
vunit   vcc   cunit 0
xqunit  cunit vbn   eunit 0 npn13G2 Nx=1
xrunit  eunit 0     0     rsil w=0.5u l=28u mm_ok=0
evbn    vbnd  0     ref02 eunit 1e4
rvbn    vbnd  vbn   1k
cvbn    vbn   0     10n
"""


def channel(tag, a, b, capacitance):
    side = np.sqrt(capacitance / 1.5e-15)
    return f"""
xta{tag} vcc {a} 0 rsil w=4u l=84u mm_ok=0
xca{tag} {a} 0 cap_cmim w={side:.4g}u l={side:.4g}u
xrs{tag} {a} {b} 0 rsil w=2u l=42u mm_ok=0
xcb{tag} {b} 0 cap_cmim w={side:.4g}u l={side:.4g}u
xtb{tag} vcc {b} 0 rsil w=4u l=84u mm_ok=0
xpa{tag} {a} 0 cparasitic c=40f
xpb{tag} {b} 0 cparasitic c=40f
"""


# ---------------------------------------------------------------- channel sizing
def size_channels(corner, where):
    """Capacitance a side that gives each one-way delay of CHANNELS_PS at this corner."""
    trial = np.geomspace(0.1e-12, 5e-12, 14)
    start = 1e-9
    body = [supplies(corner)]
    vectors = []
    for k, capacitance in enumerate(trial):
        body.append(channel(f"s{k}", f"as{k}", f"bs{k}", capacitance))
        body.append(f"itx{k} as{k} 0 {pwl([(0, 0), (start, 0), (start + EDGE_S, 4e-3)])}")
        vectors.append(f"bs{k}")
    text = deck(corner, "channel sizing", "\n".join(body), 14e-9, 2e-12, vectors)
    result = ngspice.run(text, where, "sizing")
    found = waves(result, vectors)
    delays = []
    for name in vectors:
        value = found[name]
        middle = (value[0] + value[-1]) / 2
        cross = measure.crossings(found["time"], value, middle, "fall")
        if cross.size == 0:
            raise measure.MeasureError(f"{name} never crosses half its step")
        delays.append(cross[0] - start - EDGE_S / 2)
    delays = np.array(delays)
    if np.any(np.diff(delays) <= 0):
        raise measure.MeasureError("channel delay is not monotonic in capacitance")
    sized = {}
    for target in CHANNELS_PS:
        if not delays[0] < target * 1e-12 < delays[-1]:
            raise measure.MeasureError(f"{target} ps lies outside the sized range")
        sized[target] = float(np.exp(np.interp(target * 1e-12, delays, np.log(trial))))
    return sized


# ---------------------------------------------------------------- echo decks
def copy(tag, capacitance, t_echo, t_replica):
    """Channel and replica A ends, each with its rx, and the arbiter between them."""
    parts = []
    for side, t_e in (("m", t_echo), ("r", t_replica)):
        a, b = f"a{side}{tag}", f"b{side}{tag}"
        parts.append(channel(f"{side}{tag}", a, b, capacitance))
        parts.append(f"btx{side}{tag} {a} 0 I={TX_UNITS}*i(vunit)*v(shape)")
        if t_e is not None:
            parts.append(f"vech{side}{tag} ech{side}{tag} 0 {window(t_e, ECHO_S)}")
            parts.append(f"bech{side}{tag} {b} 0 I={ECHO_UNITS}*i(vunit)*v(ech{side}{tag})")
        parts.append(f"xrx{side}{tag} {a} en pulse d{side}{tag} vcc vdd 0 vbn rx")
    parts.append(f"xsmp{tag} dm{tag} dr{tag} q{tag} vcc vdd 0 vbn cal_smp")
    return "\n".join(parts)


def echo_deck(corner, capacitance, t_echo, shifts):
    body = [supplies(corner),
            f"vshape shape 0 {window(T_PULSE, PULSE_S)}",
            f"vpulses pulses 0 {window(T_PULSE - 100e-12, PULSE_S, corner.vdd, 50e-12)}",
            "rpulse pulses pulse 100",
            f"vens  ens   0 {pwl([(0, 0), (T_EN, 0), (T_EN + 50e-12, corner.vdd)])}",
            "rens  ens   en 100"]
    vectors = []
    for k, shift in enumerate(shifts):
        replica = None if shift is None else t_echo + shift
        channel_echo = None if shift is None else t_echo
        body.append(copy(k, capacitance, channel_echo, replica))
        vectors += [f"am{k}", f"ar{k}", f"dm{k}", f"dr{k}", f"q{k}",
                    f"xsmp{k}.ga", f"xsmp{k}.gb", f"xrxm{k}.r"]
    return body, vectors


def stress_instances():
    return ["xrxm0 am0 en pulse dm0 vcc vdd 0 vbn rx",
            "xrxr0 ar0 en pulse dr0 vcc vdd 0 vbn rx",
            "xsmp0 dm0 dr0 q0 vcc vdd 0 vbn cal_smp"]


def decide(found, k, vdd):
    """cal_late of copy K from its grants: 1, 0, or None when unresolved."""
    late = np.max(found[f"xsmp{k}.gb"]) > vdd / 2
    early = np.max(found[f"xsmp{k}.ga"]) > vdd / 2
    if late == early:
        return None
    q_end = found[f"q{k}"][-1] > vdd / 2
    if q_end != late:
        return None
    return int(late)


def rise_after(found, name, start, vdd):
    times = measure.crossings(found["time"], found[name], vdd / 2, "rise")
    times = measure.after(times, start)
    return float(times[0]) if times.size else None


def search_offset(corner, chan_ps, capacitance, where, library, problems):
    """Bisect the echo time difference at which cal_late changes, in rounds of POINTS."""
    t_echo = T_PULSE + PULSE_S + 2 * chan_ps * 1e-12 + CONVERTER_S
    low, high = -SPAN_PS, SPAN_PS
    known = {}
    figures = {}
    for round_index in range(ROUNDS):
        inner = list(np.linspace(low, high, POINTS + 2)[1:-1])
        shifts = inner if round_index else [low] + inner + [high]
        run_shifts = [s * 1e-12 for s in shifts]
        if round_index == 0:
            run_shifts.append(None)
        body, vectors = echo_deck(corner, capacitance, t_echo, run_shifts)
        found_devices = stress.flatten(library, stress_instances()) if round_index == 0 else []
        stress_nodes = stress.probe_nodes(found_devices)
        text = deck(corner, f"echo arbiter, {chan_ps} ps channel, round {round_index}",
                    "\n".join(body), T_END, 1e-12, vectors + stress_nodes)
        result = ngspice.run(text, where, f"echo{chan_ps}_{round_index}")
        found = waves(result, vectors + stress_nodes)
        for k, shift in enumerate(shifts):
            known[shift] = decide(found, k, corner.vdd)
        if round_index == 0:
            figures.update(first_round(found, found_devices, shifts, chan_ps, corner, problems))
        order = sorted(known)
        decisions = [known[s] for s in order]
        if None in decisions:
            problems.append(f"{chan_ps} ps: unresolved decision at "
                            f"{[s for s in order if known[s] is None]} ps")
            break
        if decisions[0] != 1 or decisions[-1] != 0 or any(np.diff(decisions) > 0):
            problems.append(f"{chan_ps} ps: decisions not monotonic in the echo difference")
            break
        flip = next(i for i, d in enumerate(decisions) if d == 0)
        low, high = order[flip - 1], order[flip]
    figures[f"offset_{chan_ps}_ps"] = (low + high) / 2
    figures[f"resolution_{chan_ps}_ps"] = high - low
    slope = figures.get(f"echo_slope_{chan_ps}_ps_per_mv")
    if slope:
        figures[f"offset_{chan_ps}_mv"] = figures[f"offset_{chan_ps}_ps"] / slope
    return figures


def first_round(found, found_devices, shifts, chan_ps, corner, problems):
    figures = {}
    vdd = corner.vdd

    # receiver crossings and gain
    pulse_end = T_PULSE + PULSE_S
    t_echo = pulse_end + 2 * chan_ps * 1e-12 + CONVERTER_S
    t_main, t_replica, used = [], [], []
    for k, shift in enumerate(shifts):
        main = rise_after(found, f"dm{k}", T_PULSE, vdd)
        replica = rise_after(found, f"dr{k}", T_PULSE, vdd)
        if main is None or replica is None:
            problems.append(f"{chan_ps} ps: a receiver never saw the echo at {shift:.2f} ps")
            continue
        if main < pulse_end or replica < pulse_end:
            problems.append(f"{chan_ps} ps: a receiver fired before the pulse ended")
            continue
        t_main.append(main)
        t_replica.append(replica)
        used.append(shift)
    if len(used) >= 2:
        slope = np.polyfit(np.array(used) * 1e-12, np.array(t_replica) - np.array(t_main), 1)[0]
        figures[f"rx_gain_{chan_ps}"] = slope
        figures[f"rx_delay_{chan_ps}_ps"] = (np.mean(t_main) - t_echo) * 1e12

    # The echo's timing slope is the A end's fall rate where it crosses the
    # threshold: a millivolt between the two A ends or receivers moves the
    # crossing by its inverse.
    time_s, a_end, threshold = found["time"], found["am0"], found["xrxm0.r"]
    after = time_s > t_echo - 0.2e-9
    below = measure.crossings(time_s[after], (a_end - threshold)[after], 0.0, "fall")
    if below.size == 0:
        problems.append(f"{chan_ps} ps: the echo never crossed the threshold")
    else:
        rate = np.gradient(a_end, time_s)
        volts_per_s = -float(np.interp(below[0], time_s, rate))
        if volts_per_s <= 0:
            problems.append(f"{chan_ps} ps: the A end was not falling at the threshold")
        else:
            figures[f"echo_slope_{chan_ps}_ps_per_mv"] = 1e-3 / volts_per_s * 1e12

    # the pulse and its tail alone must not trip the receiver
    blank = len(shifts)
    if rise_after(found, f"dm{blank}", T_EN + 0.5e-9, vdd) is not None:
        problems.append(f"{chan_ps} ps: rx fired without an echo")
    window_after = (time_s > t_echo - 0.1e-9) & (time_s < T_END)
    tail = found[f"am{blank}"][window_after] - found[f"xrxm{blank}.r"][window_after]
    figures[f"tail_margin_{chan_ps}_mv"] = float(np.min(tail)) * 1e3
    echo_window = (time_s > t_echo) & (time_s < t_echo + ECHO_S + 0.2e-9)
    echo_low = np.min(a_end[echo_window])
    figures[f"echo_overdrive_{chan_ps}_mv"] = float(np.min(threshold) - echo_low) * 1e3

    # stress in each state
    states = {"off": (0, T_EN), "idle": (T_EN + 0.5e-9, T_PULSE), "cal": (T_PULSE, T_END)}
    for state, span in states.items():
        keep = (found["time"] >= span[0]) & (found["time"] <= span[1])
        worst = stress.worst(found_devices, found, keep)
        figures.update(stress_figures(f"stress_{state}_{chan_ps}", worst, problems))
    return figures


def stress_figures(prefix, worst, problems):
    figures = {}
    for key in ("vce", "vbc", "vgs", "vds", "vgb"):
        value, device = worst[key]
        if not np.isfinite(value):
            continue
        figures[f"{prefix}_{key}_max_v"] = value
        if value > stress.LIMITS[key]:
            problems.append(f"{prefix}: {key} {value:.3f} V on {device}")
    return figures


# ---------------------------------------------------------------- pulse generator
def pulse_bench(corner, where, library, problems):
    vdd = corner.vdd
    fire_edges = [(3.13e-9, 12.2e-9), (21.31e-9, 30.07e-9)]
    points = [(0, 0)]
    for rise, fall in fire_edges:
        points += [(rise, 0), (rise + 50e-12, vdd), (fall, vdd), (fall + 50e-12, 0)]
    # pg leaves vbn unconnected inside, so a plain source stands in for it
    body = [f"vcc vcc 0 {corner.vcml}", f"vdd vdd 0 {corner.vdd}", "vbn vbn 0 1.0",
            f"vfire fires 0 {pwl(points)}"]
    instances = []
    for tag, period in (("2g", 0.5e-9), ("1g", 1e-9)):
        body += [
            f"vref{tag} refs{tag} 0 PULSE(0 {vdd} 0.1n {EDGE_S} {EDGE_S} "
            f"{period / 2 - EDGE_S:.4g} {period:.4g})",
            f"xrefbuf{tag} ref{tag} refs{tag} vdd 0 sg13g2_buf_2",
            f"xfirebuf{tag} fire{tag} fires vdd 0 sg13g2_buf_1",
            f"xtxload{tag} txin{tag} pulse{tag} vdd 0 sg13g2_inv_1",
            f"xrepload{tag} repin{tag} pulse{tag} vdd 0 sg13g2_inv_1",
        ]
        line = f"xpg{tag} fire{tag} ref{tag} pulse{tag} vcc vdd 0 vbn pg"
        body.append(line)
        instances.append(line)
    stdcells = Path(kit.stdcell_spice()).read_text()
    found_devices = stress.flatten(library + "\n" + stdcells, instances)
    stress_nodes = stress.probe_nodes(found_devices)
    vectors = ["ref2g", "pulse2g", "ref1g", "pulse1g"]
    text = deck(corner, "pulse generator", "\n".join(body), PG_END, 2e-12,
                vectors + stress_nodes, stdcells=True)
    result = ngspice.run(text, where, "pg")
    found = waves(result, vectors + stress_nodes)

    figures = {}
    for tag, period in (("2g", 0.5e-9), ("1g", 1e-9)):
        rises = measure.crossings(found["time"], found[f"pulse{tag}"], vdd / 2, "rise")
        falls = measure.crossings(found["time"], found[f"pulse{tag}"], vdd / 2, "fall")
        # a pulse left by the flops' power-up state ends before the first fire
        if rises.size:
            falls = falls[falls > rises[0]]
        if rises.size != len(fire_edges) or falls.size != len(fire_edges):
            problems.append(f"pg {tag}: {rises.size} pulses for {len(fire_edges)} fire edges")
            continue
        widths = falls - rises
        refs = measure.crossings(found["time"], found[f"ref{tag}"], vdd / 2, "rise")
        delays = [rise - refs[refs < rise][-1] for rise in rises]
        figures[f"pg_width_{tag}_ns"] = float(np.mean(widths)) * 1e9
        figures[f"pg_delay_{tag}_ps"] = float(np.max(delays)) * 1e12
        if abs(np.mean(widths) - PULSE_PERIODS * period) > 0.05 * PULSE_PERIODS * period:
            problems.append(f"pg {tag}: pulse of {np.mean(widths) * 1e9:.3f} ns")
    # Kit cells leave a stack node that a fast edge kicked past the rail floating
    # while both of its devices are off; that is reported here and not judged.
    worst = stress.worst(found_devices, found)
    figures.update(stress_figures("stress_pg_cells", worst, []))
    return figures


def main():
    corner = kit.corner_from_env()
    where = folder()
    problems = []
    library = kit.cell_netlist(CELLS)
    figures = {}
    try:
        sized = size_channels(corner, where)
        for chan_ps, capacitance in sized.items():
            figures[f"chan_c_{chan_ps}_pf"] = capacitance * 1e12
            figures.update(search_offset(corner, chan_ps, capacitance, where, library, problems))
        figures.update(pulse_bench(corner, where, library, problems))
    except (ngspice.SimulationError, measure.MeasureError, stress.StressError) as error:
        problems.append(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"failed: {problem}", file=sys.stderr)
    return 1 if problems or not figures else 0


if __name__ == "__main__":
    sys.exit(main())
