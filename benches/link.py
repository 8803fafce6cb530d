# -----------------------------------------------------------------------------
# benches/link.py  tx to far end: deck pieces and delays
# -----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from weir import kit, measure, ngspice, stress
from weir.deck import node_sets, statement

ROOT = Path(__file__).resolve().parent.parent
SWING = 0.3
EDGE = 20e-12
SOURCE_OHMS = 50
CMOS_EDGE = 50e-12
CMOS_OHMS = 100
STEP_S = 10e-12


# -----------------------------------------------------------------------------
# far end and bias
# -----------------------------------------------------------------------------
def top_die_ready():
    return (ROOT / "spice" / "dll_top.sp").is_file()


def bias_ready():
    return (ROOT / "spice" / "bias.sp").is_file()


def top_die_cells():
    return ["bterm", "conv", "echo_drv", "idle_det"] if top_die_ready() else []


def netlist(leaves, levels):
    """Leaf blocks from the kit's netlist call, then levels above and bench elements from
    spice/, each unless the leaf netlist already defines it."""
    text = kit.cell_netlist(leaves)
    for name in levels:
        if not re.search(rf"^\s*\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE):
            text += "\n" + kit.level_netlist([name])
    return text


def top_die_levels():
    return ["dll_top"] if top_die_ready() else []


# A fresh arming of the echo: spent, seen and fired clear, primed set. spent is a
# latch while arm is high, so an operating point may find it either way.
ECHO_ARMED_LOW = ("spent", "primedn", "primedb", "seen", "fired", "late")
ECHO_ARMED_HIGH = ("spentn", "setp", "primed", "seenn", "firedn", "fdly", "rc")


def armed_echo(die, vdd):
    """v(node)=value entries of the echo latches of die DIE, freshly armed."""
    return ([f"v({die}.xecho.{node})=0" for node in ECHO_ARMED_LOW]
            + [f"v({die}.xecho.{node})={vdd:.4g}" for node in ECHO_ARMED_HIGH])


def far_end(name, b, corner):
    """The top die at node B, armed with its corrector at mid-supply, or its stand-in
    until dll_top exists."""
    if top_die_ready():
        entries = [f"v(x{name}top.xconv.dcc)={corner.vdd / 2:.4g}"]
        return (
            f"x{name}top {b} clk{name} vcc vdd 0 {name}vbn dll_top\n"
            + statement(".ic", entries + armed_echo(f"x{name}top", corner.vdd)) + "\n"
        )
    return (
        f"* stand-in for dll_top: B-end termination and a CML input\n"
        f"x{name}rt vcc {b} 0 rsil w=4u l=84u\n"
        f"x{name}qi vcc {b} {name}ie 0 npn13G2 Nx=2\n"
        f"x{name}qt {name}ie {name}vbn {name}te 0 npn13G2 Nx=1\n"
        f"x{name}rte {name}te 0 0 rsil w=0.5u l=28u\n"
        f"x{name}wb {b} 0 cparasitic c=20f\n"
    )


# A running clock's B end averages half of tx's 4 mA into the A end's 150 ohm
# below vcc, where the top die's threshold starts in the benches.
RUNNING_MEAN_V = 0.3


# bterm's level shifts hold an on PMOS gate this far below vcc (VGS -1.1 V).
GATE_ON_V = 1.1


def _die_start(name, die, b, corner, levels):
    """The path to B that stands for the channel and the A end, node sets LEVELS on the
    die's nodes, and B just under vcc."""
    entries = [f"v({die}.{node})={value:.4g}" for node, value in levels.items()]
    return (f"x{name}ra vcc {b} 0 rsil w=2u l=84u\n"
            + statement(".nodeset", entries + [f"v({b})={corner.vcml - 0.01:.4g}"]) + "\n")


def armed_start(name, die, b, corner):
    """The DC path and node sets that lead a top die DIE at node B, solved alone, to its
    idle, armed operating point, in which the calibration and channel decks begin.

    The path stands for the channel and the A end's 150 ohm termination, 300 ohm to vcc:
    on the keeper alone the echo side's leak pulls an idle, unarmed B end down to about
    1.1 V, a second operating point, busy and unarmed, in which a supply ramp at slow
    settles and near which the solver failed.
    """
    vdd, vcc = corner.vdd, corner.vcml
    armed = {"arm": vdd, "xidle.armb": 0, "xidle.busy": 0, "xidle.charge": vdd,
             "xidle.tcmp": vdd, "xbterm.garm": vcc - GATE_ON_V, "mean": 0.97 * vcc}
    armed.update({f"xecho.{node}": 0 for node in ECHO_ARMED_LOW})
    armed.update({f"xecho.{node}": vdd for node in ECHO_ARMED_HIGH})
    return _die_start(name, die, b, corner, armed)


def running_start(name, die, b, corner):
    """The same path, with the idle timer held empty by a source and node sets of the
    unarmed, running state, in which the corrector decks begin: their .ic on the timer
    does not reach a standalone operating point, which then found the armed state at
    slow (design failure 66)."""
    vdd, vcc = corner.vdd, corner.vcml
    running = {"arm": 0, "xidle.armb": vdd, "xidle.busy": 0, "xidle.charge": vdd,
               "xidle.tcmp": 0, "xbterm.garm": vcc, "xbterm.grun": vcc - GATE_ON_V,
               "mean": vcc - RUNNING_MEAN_V}
    return (f"v{name}tmr {die}.xidle.tmr 0 0\n"
            + _die_start(name, die, b, corner, running))


def top_alone(name, b, corner):
    """The top die at node B as solved alone for node sets."""
    return far_end(name, b, corner) + armed_start(name, f"x{name}top", b, corner)


def termination(name, b):
    """An 8 kohm rsil in place of the top die, near its keeper, for the chain's
    operating point."""
    return f"x{name}rt vcc {b} 0 rsil w=0.5u l=571u\n"


def _solve(corner, folder, name, cells, power, text):
    deck = f"* {name} operating point\n" + kit.header(corner) + cells + "\n" + power + text
    return ngspice.operating_point(deck, folder, name)


def nodesets(corner, folder, name, cells, power, body, ends):
    """Starting voltages for a deck with top dies attached.

    With tx, bias and a top die in one deck the operating point often fails to
    converge, so the bias blocks alone, then the chain with bare terminations and
    the top dies alone, each on a fixed vbn, are solved apart and their voltages
    seed the whole deck.
    """
    if not top_die_ready():
        return "", 0.0
    biases, skip = "", ["vcc", "vdd"]
    for end, _ in ends:
        biases += copy_bias(end)
        skip += [f"x{end}rt.", f"x{end}ra."]
    first = _solve(corner, folder, f"{name}_bias", cells, power, biases)
    values, cpu = dict(first.values), first.cpu_s

    chain, alone = body, ""
    for end, b in ends:
        fixed = f"v{end}vbn {end}vbn 0 {values[f'{end}vbn']:.9g}\n"
        text = far_end(end, b, corner)
        chain = chain.replace(text, termination(end, b)).replace(copy_bias(end), fixed)
        alone += fixed + top_alone(end, b, corner)
    for part, text in (("chain", chain), ("top", alone)):
        result = _solve(corner, folder, f"{name}_{part}", cells, power, text)
        values.update(result.values)
        cpu += result.cpu_s

    return node_sets(values, skip) + "\n", cpu


def bench_vbn(corner, folder):
    """vbn that puts 0.2 V on a unit tail resistor at CORNER: the resistor's current at
    0.2 V, copied into a diode-connected unit tail."""
    text = (
        "* unit tail bias\n"
        + kit.header(corner)
        + "vset set 0 0.2\n"
        + "vsense set sensed 0\n"
        + "xrtest sensed 0 0 rsil w=0.5u l=28u\n"
        + "fcopy 0 vbn vsense 1\n"
        + "xqref vbn vbn eref 0 npn13G2 Nx=1\n"
        + "xrref eref 0 0 rsil w=0.5u l=28u\n"
        + ".control\nop\nlet vbn_v = v(vbn)\nlet eref_v = v(eref)\n"
        + "print vbn_v eref_v\n.endc\n.end\n"
    )
    result = ngspice.run(text, Path(folder), "vbn")
    vbn = result.values.get("vbn_v")
    if vbn is None or abs(result.values.get("eref_v", 0.0) - 0.2) > 0.002:
        raise ngspice.SimulationError("bench vbn source did not settle")
    return vbn


def supplies(corner, folder):
    """Supplies, and the bench source for vbn, solved at the corner, until bias exists."""
    lines = [
        f"vcc vcc 0 {corner.vcml:g}",
        f"vdd vdd 0 {corner.vdd:g}",
    ]
    if not bias_ready():
        lines += [
            "* bench source for vbn, solved at this corner for 0.2 V on a unit tail",
            f"vbn vbn 0 {bench_vbn(corner, folder):.6g}",
        ]
    return "\n".join(lines) + "\n"


def copy_bias(name):
    """vbn for one copy: its own bias block, so each copy loads one, or the bench source."""
    if bias_ready():
        return f"x{name}bias {name}vbn vcc vdd 0 bias\n"
    return f"v{name}vbn {name}vbn vbn 0\n"


def bias_cells():
    return ["bias"] if bias_ready() else []


# -----------------------------------------------------------------------------
# stimulus
# -----------------------------------------------------------------------------
def pwl(points):
    out = []
    for (t, v) in points:
        out.append(f"{t:.6g} {v:.6g}")
    return "pwl(" + " ".join(out) + ")"


def levels(times, states, high, low, t_end, edge=EDGE):
    """PWL pairs for a logic waveform: STATES[i] holds from TIMES[i]."""
    points = [(0.0, high if states[0] else low)]
    for t, state, previous in zip(times[1:], states[1:], states[:-1]):
        if state != previous:
            points.append((t, high if previous else low))
            points.append((t + edge, high if state else low))
    points.append((t_end, high if states[-1] else low))
    return points


def cml_drive(name, corner, times, states, t_end):
    """A 50-ohm CML source pair into <name>p / <name>n."""
    middle = corner.vcml - SWING / 2
    plus = levels(times, states, middle + SWING / 2, middle - SWING / 2, t_end)
    minus = levels(times, states, middle - SWING / 2, middle + SWING / 2, t_end)
    return (
        f"v{name}sp {name}sp 0 {pwl(plus)}\n"
        f"v{name}sn {name}sn 0 {pwl(minus)}\n"
        f"r{name}sp {name}sp {name}p {SOURCE_OHMS}\n"
        f"r{name}sn {name}sn {name}n {SOURCE_OHMS}\n"
    )


def cmos_drive(node, corner, times, states, t_end):
    """A CMOS control line with the edge and output resistance of a small gate."""
    wave = pwl(levels(times, states, corner.vdd, 0.0, t_end, CMOS_EDGE))
    return f"v{node} {node}s 0 {wave}\nr{node} {node}s {node} {CMOS_OHMS}\n"


# The top die starts armed from the operating point, its termination in. A
# 2.5 ns pulse first, long enough to qualify at slow, fires its echo, which
# disarms it about 1 ns after the one-shot ends; from STEP_AFTER_S on, past
# the release and the B end's recovery at slow, a step sees the B end as the
# clock does.
DISARM_S = (0.2e-9, 2.7e-9)
STEP_AFTER_S = 9e-9


def disarm_pulse():
    """Edge times and states of the tx input from zero through the disarming pulse."""
    return [0.0, *DISARM_S], [False, True, False]


def disarmed_step(t_step):
    """Edge times and states of the tx input: the disarming pulse, then a step at T_STEP."""
    if t_step < STEP_AFTER_S:
        raise ValueError(f"a step at {t_step:g} s comes before the top die is disarmed")
    times, states = disarm_pulse()
    return times + [t_step], states + [True]


def clock(start, stop, period, first=True):
    """Edge times and states of a clock from START to STOP."""
    count = int(round((stop - start) / (period / 2)))
    times = [start + k * period / 2 for k in range(count)]
    states = [(k % 2 == 0) == first for k in range(count)]
    return times, states


# -----------------------------------------------------------------------------
# deck
# -----------------------------------------------------------------------------
def deck(corner, title, cells, body, t_end, vectors, power, start="", step=STEP_S):
    return (
        f"* {title}\n"
        + kit.header(corner)
        + cells + "\n"
        + power
        + body
        + start
        + ".option method=trap klu\n"
        + ".control\n"
        + f"tran {step:g} {t_end:g} 0 {step:g}\n"
        + "wrdata waves.dat " + " ".join(f"v({v})" for v in vectors) + "\n"
        + ".endc\n.end\n"
    )


def run(corner, folder, name, title, cells, body, t_end, vectors, ends, stress_lines=None):
    """Run a deck on the subcircuits in CELLS (netlist text), its far ends ENDS given as
    (copy name, node); returns time, columns by vector name, the result and the devices
    checked for stress."""
    power = supplies(corner, folder)
    start, start_cpu = nodesets(corner, folder, name, cells, power, body, ends)
    found = stress.flatten(cells, stress_lines) if stress_lines else []
    wanted = list(dict.fromkeys(list(vectors) + stress.probe_nodes(found)))
    text = deck(corner, title, cells, body, t_end, wanted, power, start)
    result = ngspice.run(text, folder, name)
    result.cpu_s += start_cpu
    time_s, data = result.wave("waves")
    if data.shape[1] != len(wanted):
        raise ngspice.SimulationError(f"{name}: {data.shape[1]} columns for {len(wanted)} vectors")
    columns = {v: data[:, k] for k, v in enumerate(wanted)}
    return time_s, columns, result, found


# The link benches count the gate against the drain in their MOS figure.
STRESS_FIGURES = {"vce": ("vce",), "vbc": ("vbc",), "mos": ("vgs", "vgd", "vds"),
                  "mos_vgb": ("vgb",)}


def stress_figures(found, columns, keep=None):
    """Worst stress of the devices FOUND at the samples KEEP selects: figure -> (volts, path)."""
    return stress.fold(stress.worst(found, columns, keep), STRESS_FIGURES)


# -----------------------------------------------------------------------------
# delays
# -----------------------------------------------------------------------------
def _window(time_s, value, start, stop):
    keep = (time_s >= start) & (time_s <= stop)
    if np.count_nonzero(keep) < 3:
        raise measure.MeasureError("window holds too few samples")
    return time_s[keep], value[keep]


def step_delay(time_s, drive, far, t_step, t_settled):
    """Input crossing to the far end crossing half its step, for the step at T_STEP."""
    rises = measure.after(measure.crossings(time_s, drive, 0.0, "rise"), t_step - 2 * EDGE)
    if rises.size == 0 or rises[0] > t_step + 2 * EDGE:
        raise measure.MeasureError("no input step near its time")
    start = float(np.interp(t_step - EDGE, time_s, far))
    final = float(np.interp(t_settled, time_s, far))
    if abs(final - start) < 0.02:
        raise measure.MeasureError("far end did not step")
    edge = "fall" if final < start else "rise"
    t, v = _window(time_s, far, rises[0], t_settled)
    half = measure.crossings(t, v, (start + final) / 2, edge)
    if half.size == 0:
        raise measure.MeasureError("far end never crossed half its step")
    return float(half[0] - rises[0])


def _period_mean(time_s, value, start, stop, period):
    """Mean of VALUE over the whole periods from START before STOP."""
    whole = start + period * np.floor((stop - start) / period)
    t, v = _window(time_s, value, start, whole)
    return np.trapezoid(v, t) / (t[-1] - t[0])


def clock_delay(time_s, drive, far, start, stop, period):
    """Mean crossing delay of a running clock: far end against its own mean level."""
    t, v = _window(time_s, far, start, stop)
    mean = _period_mean(time_s, far, start, stop, period)
    td, vd = _window(time_s, drive, start - period, stop)
    delays = []
    for edge_in, edge_out in (("rise", "fall"), ("fall", "rise")):
        inputs = measure.crossings(td, vd, 0.0, edge_in)
        outputs = measure.crossings(t, v, mean, edge_out)
        if outputs.size < 3:
            raise measure.MeasureError("too few far-end crossings")
        delays.append(measure.edge_delays(inputs, outputs, period))
    return float(np.mean(np.concatenate(delays)))


def clock_swing(time_s, far, start, stop):
    """Peak-to-peak of a running clock at the far end, in volts."""
    _, v = _window(time_s, far, start, stop)
    return float(np.max(v) - np.min(v))


def timing_slope(time_s, far, start, stop, period):
    """Mean of 1 / |dV/dt| where a running clock crosses its own mean level, in s/V:
    how far a millivolt of offset moves an edge."""
    whole = start + period * np.floor((stop - start) / period)
    t, v = _window(time_s, far, start, whole)
    times = measure.crossings(t, v, _period_mean(time_s, far, start, stop, period), "both")
    if times.size < 4:
        raise measure.MeasureError("too few far-end crossings for a slope")
    slopes = np.abs(np.interp(times, t[1:] / 2 + t[:-1] / 2, np.diff(v) / np.diff(t)))
    if np.any(slopes <= 0):
        raise measure.MeasureError("far end is flat at a crossing")
    return float(np.mean(1.0 / slopes))

