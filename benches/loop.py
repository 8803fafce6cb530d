# ---------------------------------------------------------------------------
# benches/loop.py  closed-loop deskew bench: fit, calibration, settling, window
# ---------------------------------------------------------------------------
import argparse
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import json  # noqa: E402

from benches import calibrate, channel, corrector, line, link, pd  # noqa: E402
from benches.cosim import cosim  # noqa: E402
from weir import codes, deck, kit, measure, model, ngspice, stress, trim  # noqa: E402
from weir.loopbench import run_controller  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# timing
# ---------------------------------------------------------------------------
FREQUENCY     = 2.0e9
PERIOD        = 1 / FREQUENCY
REF_HALF_V    = 0.15
REF_EDGE_S    = 25e-12
RAMP_S        = 2.0e-9
REF_START_S   = 2.5e-9
DIVIDE        = 16
CODE_EDGE_S   = 30e-12
SETTLED_S     = 30e-9

FIT_WEIGHTS   = (0, 4, 8, 12, 16, 20, 24, 28, 31)
FIT_START_S   = SETTLED_S
FIT_HOLD_S    = 3 * PERIOD

# Six steps off: with the fit two steps off the lock the near way, two updates
# after the first still see an error beyond the detector's offset plus a step.
OFFSET_STEPS    = 6
UPDATES         = 11
HELD_UPDATES    = 4
TRACK_VOTES     = 4
TRACK_BLANK     = 1
UPDATE_CYCLES   = TRACK_VOTES + TRACK_BLANK
SETTLE_CYCLES   = (UPDATES + 1) * UPDATE_CYCLES + 2
# The settling run's first votes wait until the bias has settled from the
# supply ramp, as on a product whose bias has long been up; the copy path
# runs from the start, so its idle detector never arms.
FIRST_BLANK     = int(np.ceil((SETTLED_S - REF_START_S) / (DIVIDE * PERIOD)))
FIRST_UPDATE    = FIRST_BLANK + TRACK_VOTES
SETTLE_RUN_CYCLES = SETTLE_CYCLES + FIRST_BLANK - TRACK_BLANK
PD_LIMIT_S      = 6e-12
AON_PERIOD_S    = 5e-9

COPY_DRIFT_SPAN_S = 40e-9

# The window starts from the start aid, its bias levels and temperatures
# from the line deck's end and the top die's bias run, its correctors where
# the line deck and the top die's confirming deck left them. At typ on the
# 300 ps channel it then reads at 12 ns the figures that the unaided deck
# read from 45 ns, within 0.54 ps, 0.33 ps and 0.21 % (scratch runs of the
# window deck with the CI run's levels), but still drifts by about 0.6 ps a
# nanosecond, as the unaided deck did across its own lock.
WINDOW_START_S   = 12e-9
WINDOW_CYCLES    = 20
STEP_CYCLE       = 5
STEP_FINE        = 4
WINDOW_DECISIONS = 5
COUNT_FROM_S     = 10e-9
# the window's divider count starts a nanosecond after the start aid lets go,
# so that a window from 12 ns holds at least two clk_ctl edges at every phase
WINDOW_COUNT_FROM_S = 4.5e-9

BASE_DIE  = {"copy": "xtop_rep.xconv", "base": "xconv_b"}
BOTH_DIES = {"top": "xdll.xtop.xconv", "copy": "xdll.xbase.xtop_rep.xconv", "base": "xdll.xbase.xconv_b"}

BLOCKS = ["bias", "cml_buf", "dl_cell", "tapmux", "pi", "pi_buf", "tx", "ch_rep", "bterm",
          "conv", "echo_drv", "idle_det", "rx", "pg", "cal_smp", "pd", "div2", "div8"]
LEVELS = ["dll_top", "dll_base", "dll", "channel"]


def emit(name, value):
    if value is None or not np.isfinite(value):
        raise measure.MeasureError(f"{name} could not be measured")
    # flushed, so that a run stopped at its time-out still shows how far it came
    print(f"{name} = {value:.6g}", flush=True)


def stdcells():
    return str(kit.stdcell_spice())


def cells(names, levels=()):
    return kit.cell_netlist(names) + "\n" + kit.level_netlist(list(levels))


# ---------------------------------------------------------------------------
# reference
# ---------------------------------------------------------------------------
def reference_edges(stop_s):
    """Crossing times of the reference, rising first."""
    count = int((stop_s - REF_START_S) / (PERIOD / 2)) + 1
    return REF_START_S + np.arange(count) * PERIOD / 2


def reference(corner, stop_s):
    """Differential reference from a 50 ohm source with 25 ps edges, as PWL.

    Both sides ramp up with the supplies to the middle of the swing, so that
    no junction is forward biased while the deck starts from zero and every
    pair downstream starts balanced; the first edge moves half the swing.
    """
    high, low = corner.vcml, corner.vcml - 2 * REF_HALF_V
    middle = corner.vcml - REF_HALF_V
    points = {"p": [(0.0, 0.0), (RAMP_S, middle)], "n": [(0.0, 0.0), (RAMP_S, middle)]}
    for index, crossing in enumerate(reference_edges(stop_s)):
        rising = index % 2 == 0
        for side, going_up in (("p", rising), ("n", not rising)):
            end = high if going_up else low
            points[side] += [(crossing - REF_EDGE_S / 2, points[side][-1][1]),
                             (crossing + REF_EDGE_S / 2, end)]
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
# start
# ---------------------------------------------------------------------------
# The whole deck finds no operating point: gmin and source stepping, the
# transient operating point, and node sets taken from a settled deck with
# the reference at rest all fail. With uic the npn13G2 internal collector
# nodes start at zero whatever the node sets say, so vbn preset at its
# level puts about 1 V across every tail's internal junction and the bias
# replica's self-heating goes to NaN. The decks therefore ramp the supplies
# with uic, preset the bias block's slow nodes and let vbn come up by
# itself; under the base die's load it settles within 2 mV only after
# about 30 ns from any preset tried, so the measured parts start there
# (design failure 30).
BIAS_NODES = {"amp": ["amp", "xccomp.1"], "vbg": ["vbg", "xcvbg.1"], "src": ["src"], "da": ["da"]}


def bias_levels(corner, folder):
    """The bias block's operating point at the corner: its slow nodes, vbn, and
    the temperature rise of each of its transistors (under "heat")."""
    text = deck.fill("loop_bias.sp", HEADER=kit.header(corner), CELLS=cells(["bias"]),
                     VCC=f"{corner.vcml:g}", VDD=f"{corner.vdd:g}", LOAD="", ANALYSIS="op\nprint all")
    result = ngspice.run(text, folder, "bias")
    return bias_reading(result.values), result.cpu_s


TOP_LOAD_S = 30e-9


def top_bias_levels(corner, bias, folder):
    """The nets of a bias block that carries a top die, read over the last
    nanosecond of a short run from the aided start at the operating levels:
    the top die's own vbn load moves the amplifier output by a few millivolts.
    The die's B end is left to its termination; its tails draw their base
    current whether or not a clock arrives."""
    nets = bias_nets()
    read = ["vbn"] + [f"xbias.{net}" for net in nets]
    load = "\n".join([
        "xtop    b clk vcc vdd 0 vbn dll_top",
        start_aid([("xbias", "vbn", bias["nets"])], renamed(bias["heat"], [("", ["xbias."])])),
        start_line(corner, bias, ["xbias"], {}, {}, ["xtop.xidle"])])
    text = deck.fill("loop_bias.sp", HEADER=kit.header(corner),
                     CELLS=cells(["bias", "conv", "bterm", "echo_drv", "idle_det"], ["dll_top"]),
                     VCC=ramp(corner.vcml), VDD=ramp(corner.vdd), LOAD=load,
                     ANALYSIS=f"tran 5p {TOP_LOAD_S:.4e} 0 5p uic\n" + end_readings(read, TOP_LOAD_S))
    result = ngspice.run(text, folder, "top_bias")
    ends = end_levels(result.values, read)
    return line_bias(ends), result.cpu_s


def bias_reading(values):
    """The levels of bias_levels() from the operating point's VALUES: the slow
    nodes by BIAS_NODES name, every net of the block with vbn (under "nets") and
    the temperatures (under "heat")."""
    try:
        levels = {name: values[f"xbias.{name}"] for name in BIAS_NODES}
        levels["nets"] = {net: values[f"xbias.{net}"] for net in bias_nets()}
        levels["nets"]["vbn"] = values["vbn"]
    except KeyError as missing:
        raise measure.MeasureError(f"bias operating point lacks {missing}") from None
    levels["heat"] = {name[len("xbias."):]: value for name, value in values.items()
                      if name.startswith("xbias.") and name.endswith(".t")}
    if not levels["heat"]:
        raise measure.MeasureError("bias operating point lacks the transistors' temperatures")
    if not all(np.isfinite(value) for value in [*levels["nets"].values(), *levels["heat"].values()]):
        raise measure.MeasureError("bias operating point is not finite")
    return levels


def bias_nets():
    """The bias block's own nets, from its netlist."""
    ports, lines = stress.subcircuits(kit.cell_netlist(["bias"]))["bias"]
    nets = []
    for words in lines:
        for node in stress._instance(words)[1]:
            if node not in ports and node not in stress.GROUND and node not in nets:
                nets.append(node)
    return nets


# ---------------------------------------------------------------------------
# start aid
# ---------------------------------------------------------------------------
# Through the supply ramp and a nanosecond after it, every net of each die's
# bias block is pulled to its loaded level and every transistor's temperature
# to its running value, then all pulls let go. Started from the ramp alone,
# vbn overshoots and settles under the base die's load only after about 30 ns
# (design failure 30), and from cold the temperatures rise with a time
# constant of about 13 ns. The bias levels follow the supply ramp, so that no
# net is pulled above a rail. Temperatures are pulled rather than preset:
# with uic the npn13G2 thermal nodes start at zero whatever .ic says.
AID_HOLD_S    = 3.0e-9
AID_RELEASE_S = 3.5e-9
AID_PULL_S    = 0.5
AID_HEAT_S    = 0.01


def start_aid(dies, heat):
    """Pull sources for DIES, triples of (bias instance, the net on its vbn port,
    its nets' loaded levels by name with "vbn" for that net), and for the
    thermal nodes in HEAT (node: kelvin)."""
    lines = [f"vaid_pull aid_pull 0 pwl(0 1 {AID_HOLD_S:.4e} 1 {AID_RELEASE_S:.4e} 0)",
             f"vaid_ramp aid_ramp 0 pwl(0 0 {RAMP_S:.4e} 1)"]
    count = 0
    for scope, vbn, nets in dies:
        for net, level in nets.items():
            node = vbn if net == "vbn" else f"{scope}.{net}"
            lines.append(f"baid{count} {node} 0 i = {AID_PULL_S:g} * v(aid_pull) * "
                         f"(v({node}) - {level:.6f} * v(aid_ramp))")
            count += 1
    for node, value in heat.items():
        lines.append(f"baid{count} {node} 0 i = {AID_HEAT_S:g} * v(aid_pull) * (v({node}) - {value:.4f})")
        count += 1
    return "\n".join(lines)


def top_instances(text):
    """The instance lines of TEXT outside every subcircuit."""
    depth, found = 0, []
    for row in stress.logical_lines(text):
        head = row.split()[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and head.startswith("x"):
            found.append(row)
    return found


def thermal_nodes(text):
    """The thermal node of every npn13G2 in the deck TEXT, as ngspice names it.
    The kit's standard cells, which the deck includes by file, are read as well."""
    library = Path(stdcells()).read_text()
    return [device.path + ".t" for device in stress.flatten(library + "\n" + text, top_instances(text))
            if device.kind == "npn"]


def end_readings(nodes, stop_s, span_s=2 * PERIOD):
    """meas lines that average each of NODES over the SPAN_S before STOP_S."""
    return "\n".join(f"meas tran end{index} avg v({node}) from={stop_s - span_s:.6e} to={stop_s:.6e}"
                     for index, node in enumerate(nodes))


def end_levels(values, nodes):
    """The readings of end_readings() from a run's VALUES, by node."""
    found = {}
    for index, node in enumerate(nodes):
        value = values.get(f"end{index}")
        if value is None or not np.isfinite(value):
            raise measure.MeasureError(f"no level read at the end for {node}")
        found[node] = value
    return found


def heated(levels):
    """The thermal nodes among LEVELS; a device without self-heating reads zero
    and is left out."""
    found = {node: value for node, value in levels.items() if node.endswith(".t") and value != 0.0}
    if not found:
        raise measure.MeasureError("no transistor read a temperature rise")
    return found


def renamed(levels, moves):
    """LEVELS with each node renamed by the first (old prefix, new prefixes) pair
    of MOVES whose old prefix it starts with; nodes under no prefix are left out."""
    found = {}
    for node, value in levels.items():
        for old, new in moves:
            if node.startswith(old):
                found.update({prefix + node[len(old):]: value for prefix in new})
                break
    return found


def start_line(corner, bias, scopes, levels, converters, idles, extra=()):
    """The .ic line of a deck.

    The slow nodes of each bias instance in SCOPES; each corrector in
    CONVERTERS at its settled level, its filters at mid-supply and its hold
    timer at the threshold, so that the hold is closed from the supply ramp
    on (with the timer empty the filters follow the still converter output
    during the ramp, and the integrator carries that into the level once the
    clock runs); each idle timer empty; then EXTRA entries. A top die's
    threshold is not preset: at full level while the supplies still ramp from
    zero it stops the deck at its first time point, and it follows the B end
    within a few nanoseconds.
    """
    middle = corner.vdd / 2
    entries = [f"v({scope}.{node})={bias[name]:.4f}"
               for scope in scopes for name, nodes in BIAS_NODES.items() for node in nodes]
    for name, path in converters.items():
        entries += [f"v({path}.dcc)={levels[name]:.4f}", f"v({path}.xcdcc.1)={levels[name]:.4f}"]
        entries += [f"v({path}.{node})={middle:.4f}"
                    for node in ("avg", "xcf.1", "avgb", "xcfb.1", "tl", "xctl.1")]
    for path in idles:
        entries += [f"v({path}.tmr)=0", f"v({path}.xct.1)=0"]
    return deck.statement(".ic", entries + list(extra))


def ramp(level):
    return f"pwl(0 0 {RAMP_S:.4e} {level:g})"


def reset_pwl(corner):
    """rst_n high from the first time point, low for 0.3 ns after the ramp, then high.

    d_cosim passes a level that is low from the first time point to Icarus
    with no event, so the resets would never act; and the controller's
    presets are deposited on the one rising edge.
    """
    vdd, low = corner.vdd, RAMP_S
    return (f"pwl(0 {vdd:g} {low:.4e} {vdd:g} {low + 0.05e-9:.4e} 0 {low + 0.3e-9:.4e} 0 "
            f"{low + 0.35e-9:.4e} {vdd:g})")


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

    def local_step_s(self, position):
        """The larger of the two fine steps beside POSITION."""
        sides = [abs(self.delay_s(q + 1) - self.delay_s(q))
                 for q in (position - 1, position) if 0 <= q < codes.LAST]
        if not sides:
            raise measure.MeasureError(f"position {position} is off the line")
        return float(max(sides))


def speed_pick(corner, folder):
    """The speed trim, the taps a period at the slowest trim and the CPU seconds: the
    line bench's probe deck in the high band at 2.0 GHz, picked by the search's rule."""
    taps, _, cpu_s = line.probe(corner, "hi", kit.cell_netlist(list(line.CELLS)), kit.header(corner),
                                folder)
    return trim.pick_speed(taps), taps, cpu_s


def line_sweep(corner, bias, mirror, levels, speed, folder):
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
    # an off tail's emitter floats
    tails = [f"v(xpi.x{side}{unit})=0.6" for unit in range(31) for side in "ab"]
    vectors = ["finep", "finen", "clk_ctl", "clk_base", "fb"] + [f"t{k}{side}" for k in range(9) for side in "pn"]
    fields = dict(
        HEADER=kit.header(corner), STDCELLS=stdcells(),
        CELLS=cells(["bias", "cml_buf", "dl_cell", "tapmux", "pi", "pi_buf", "tx", "conv", "div2",
                     "div8", "ch_rep", "bterm", "echo_drv", "idle_det"], ["dll_top"]),
        MIRROR_BITS=corrector.mirror_lines(mirror),
        VCC=f"{corner.vcml:g}", VDD=f"{corner.vdd:g}", RAMP=f"{RAMP_S:.4e}", RESET=reset_pwl(corner),
        SPEED0=ramp(corner.vdd * (speed & 1)), SPEED1=ramp(corner.vdd * (speed >> 1)),
        REFERENCE=reference(corner, stop), WEIGHTS="\n".join(weights),
        START=start_line(corner, bias, ["xbias"], levels, BASE_DIE, ["xtop_rep.xidle"], tails),
        STEP="5p", STOP=f"{stop:.6e}", VECTORS=" ".join(f"v({name})" for name in vectors))
    # the base die's bias nets and every temperature at the end, for the window's start
    read = (thermal_nodes(deck.fill("loop_line.sp", READINGS="", **fields))
            + ["vbn"] + [f"xbias.{net}" for net in bias_nets()]
            + [f"{path}.dcc" for path in BASE_DIE.values()])
    text = deck.fill("loop_line.sp", READINGS=end_readings(read, stop), **fields)
    result = ngspice.run(text, folder, "line")
    ends = end_levels(result.values, read)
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

    ctl = measure.after(measure.crossings(time_s, wave["clk_ctl"], corner.vdd / 2, "rise"), COUNT_FROM_S)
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
    return fit, ends, result.cpu_s, stop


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


def settling_run(corner, fit, start, speed, mirror, levels, bias, folder):
    """The settling deck, stopped by count after UPDATES updates and one update more.

    update_cycles() reads each update one controller cycle after its end and
    the updates' phase against tracking's start is the controller's, so the
    deck runs a whole update past the UPDATES-th: enough at any phase.
    """
    presets = {"PRESET_POSITION": start, "PRESET_BAND": 0, "PRESET_SPEED": speed,
               "PRESET_COARSE": mirror[0], "PRESET_TRIM": mirror[1], "TRACK_VOTES": TRACK_VOTES,
               "TRACK_BLANK": TRACK_BLANK, "PRESET_FIRST_BLANK": FIRST_BLANK}
    vvp = cosim.build(folder, presets, deposit=True)
    nodes = {"pi_w": [f"w{k}" for k in range(codes.FINE_STEPS)]}
    even, odd, weight = line_sources(fit)
    gain = source_gain(fit.edge_s)
    stop = REF_START_S + SETTLE_RUN_CYCLES * DIVIDE * PERIOD
    text = deck.fill(
        "loop_settle.sp", HEADER=kit.header(corner),
        CELLS=cells(["bias", "cml_buf", "conv", "pd", "tx", "ch_rep", "bterm", "echo_drv",
                     "idle_det"], ["dll_top"]),
        VCC=f"{corner.vcml:g}", VDD=f"{corner.vdd:g}", VDD_HALF=f"{corner.vdd / 2:g}",
        RAMP=f"{RAMP_S:.4e}", RESET=reset_pwl(corner),
        AON_HIGH=f"{AON_PERIOD_S / 2 - 50e-12:.4e}", AON_PERIOD=f"{AON_PERIOD_S:.4e}",
        REFERENCE=reference(corner, stop), EVEN_SUM=even, ODD_SUM=odd,
        WEIGHT_SUM=weight, C2=f"{fit.curve[0]:.6f}", C3=f"{fit.curve[1]:.6f}",
        MID=f"{fit.mid_v:.4f}", HALF=f"{fit.half_v:.4f}", GAIN=f"{gain:.4f}", FREQ=f"{FREQUENCY:.6e}",
        T0=f"{REF_START_S:.6e}", REF_MID=f"{corner.vcml - REF_HALF_V:g}",
        DIV_DELAY=f"{max(fit.divider_s, 1e-12):.4e}",
        CONTROLLER=cosim.instance(vvp, corner.vdd, nodes),
        START=start_line(corner, bias, ["xbias"], levels, BASE_DIE, ["xtop_rep.xidle"]),
        # 7.5 ps: at 10 ps the 300 ps deck stopped on a timestep collapse (design
        # failure 65), and at 5 ps the fast cells ran over their CPU budget
        STEP="7.5p", STOP=f"{stop:.6e}",
        VECTORS=" ".join(f"v({name})" for name in SETTLE_VECTORS))
    result = ngspice.run(text, folder, "settle")
    time_s, columns = result.wave("settle")
    return result, time_s, dict(zip(SETTLE_VECTORS, columns.T)), stop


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


def copy_drift(corner, time_s, wave, until_s, span_s=COPY_DRIFT_SPAN_S):
    """Peak-to-peak of the copy path's delay over the SPAN_S before UNTIL_S, in s: each
    feedback edge behind the rising crossing of the interpolator stand-in, whose phase
    is the fitted line's delay."""
    feedback = measure.crossings(time_s, wave["fb"], corner.vdd / 2, "rise")
    feedback = feedback[(feedback > until_s - span_s) & (feedback <= until_s)]
    if feedback.size < 3:
        raise measure.MeasureError("too few feedback edges before the first update")
    launch = REF_START_S + np.interp(feedback, time_s, wave["tline"]) * 1e-9
    phase = np.unwrap(2 * np.pi * (feedback - launch) / PERIOD)
    return float(np.ptp(phase)) * PERIOD / (2 * np.pi)


def update_cycles(position):
    """Controller cycles that end an update: every UPDATE_CYCLES, in phase with the moves.

    Where a step changes a multiplexer's tap the controller moves the tap first
    and the weight one cycle later, so that move alone lands one cycle after the
    others; an update is therefore read one cycle after its end.
    """
    moves = np.nonzero(np.diff(position))[0] + 1
    if moves.size == 0:
        raise measure.MeasureError("the code never moves in the settling run")
    phases = moves % UPDATE_CYCLES
    phase = int(np.bincount(phases, minlength=UPDATE_CYCLES).argmax())
    for move, move_phase in zip(moves, phases):
        crosses = (codes.line_taps(int(position[move - 1]))[:2]
                   != codes.line_taps(int(position[move]))[:2])
        if move_phase != phase and not (crosses and move_phase == (phase + 1) % UPDATE_CYCLES):
            raise measure.MeasureError("the code moves off the controller's update cadence")
    first = phase
    while first < FIRST_UPDATE - 1:
        first += UPDATE_CYCLES
    return np.arange(first, len(position) - 1, UPDATE_CYCLES)


def settling_updates(samples, position):
    """The first UPDATES updates as (moment, direction, position), from the position
    at the middle of each controller cycle."""
    ends = update_cycles(position)
    if ends.size < UPDATES:
        raise measure.MeasureError(f"the settling run ended after {ends.size} of {UPDATES} updates")
    return [(samples[k], int(position[k + 1] - position[k + 1 - UPDATE_CYCLES]), int(position[k + 1]))
            for k in ends[:UPDATES]]


def absorb_time(updates, tracking_s):
    """From tracking's start to the first update within one step of where the last
    HELD_UPDATES settle."""
    centre = float(np.mean([u[2] for u in updates[-HELD_UPDATES:]]))
    first = next(k for k, u in enumerate(updates) if abs(u[2] - centre) <= 1)
    return float(updates[first][0] - tracking_s)


def judge_settling(corner, fit, time_s, wave, offset_s):
    """The first UPDATES updates: directions against the error, absorption and the held dither.

    OFFSET_S is the detector bench's offset at the corner; an update is judged
    for direction only where the error before it exceeds that offset by more
    than the fine step at the code it leaves, since nearer the lock the
    detector may rightly ask either way, and only where its votes come after
    the bias has settled: before SETTLED_S the error moves by tens of
    picoseconds within one vote. The line's largest step can lie well above
    the step near the lock, and too few updates were then judged.
    """
    half = corner.vdd / 2
    base = measure.crossings(time_s, wave["clk_base"], half, "rise")
    feedback = measure.crossings(time_s, wave["fb"], half, "rise")
    tracking = measure.crossings(time_s, wave["tx_rep_en"], half, "rise")
    if tracking.size == 0:
        raise measure.MeasureError("tx_rep never started")
    feedback = measure.after(feedback, max(tracking[0], SETTLED_S))
    errors = measure.wrapped_skew(base, feedback, PERIOD)

    ctl = measure.after(measure.crossings(time_s, wave["clk_ctl"], half, "rise"), tracking[0])
    samples = ctl[:-1] + 0.5 * np.diff(ctl)
    position = np.rint(positions_from_line(fit, np.interp(samples, time_s, wave["tline"])))
    updates = settling_updates(samples, position)

    def error_before(moment, span_s):
        inside = (feedback > moment - span_s) & (feedback <= moment)
        if not np.any(inside):
            raise measure.MeasureError("no feedback edge before an update")
        return float(np.mean(errors[inside]))

    # votes are taken two synchroniser cycles before the update they decide
    update_s = UPDATE_CYCLES * DIVIDE * PERIOD
    wrong, checked = 0, 0
    for moment, direction, after in updates:
        votes_end = moment - 2 * DIVIDE * PERIOD
        if votes_end - update_s / 2 < SETTLED_S:
            continue
        error = error_before(votes_end, update_s / 2)
        if abs(error) > abs(offset_s) + fit.local_step_s(int(after) - direction):
            checked += 1
            wrong += int(direction != (1 if error < 0 else -1))

    final = [u[2] for u in updates[-HELD_UPDATES:]]
    held = feedback > updates[-HELD_UPDATES][0]
    held_errors = errors[held & (feedback <= updates[-1][0])]
    if held_errors.size == 0:
        raise measure.MeasureError("no feedback edge while the code is held")
    found = {
        # the code moved up to a controller cycle before its sample
        "first_update_s": float(updates[0][0]) - DIVIDE * PERIOD,
        "updates": len(updates),
        "moves": sum(abs(u[1]) for u in updates),
        "checked": checked,
        "wrong": wrong,
        "final_positions": final,
        # the positions held between the last HELD_UPDATES updates, one update period each
        "held_positions": [u[2] for u in updates[-HELD_UPDATES:-1]],
        "held_span": max(final) - min(final),
        "held_error_s": float(np.mean(held_errors)),
        "held_error_range_s": float(np.ptp(held_errors)),
        "absorb_s": absorb_time(updates, tracking[0]),
        "tracking_s": float(tracking[0]),
        "errors": (feedback, errors),
        "positions": (samples, position),
    }
    held_step_s = max(fit.local_step_s(int(p)) for p in final)
    found["settled"] = (wrong == 0 and checked >= 2 and found["held_span"] <= 2
                        and abs(found["held_error_s"]) <= held_step_s + PD_LIMIT_S)
    return found


# ---------------------------------------------------------------------------
# the same start on the loop model
# ---------------------------------------------------------------------------
def static_shift_s(fit, settled):
    """The transistor run's held error less the fitted loop's error at the same
    positions: how far the fit places the lock from where the transistors hold it.

    The fit is built from separate line and copy sweeps and can place the lock up
    to two fine steps (about 12 ps at typ) from the transistors' (CI run of
    084b988); a model started from the same code would then absorb a different
    phase step. Shifting the model's copy delay by this much gives it the
    transistors' phase step; the shift is printed as agree_shift_ps."""
    fitted = [fitted_error_s(fit, fit.copy_s, fit.base_s, p) for p in settled["held_positions"]]
    return settled["held_error_s"] - float(np.mean(fitted))


def tracking_file(corner, fit, speed, offset_s, shift_s=0.0):
    """The model's tracking file from this run's own sweeps: the fitted line in the
    high band at SPEED (also given as the low band, which the run never selects), the copy
    path measured whole at the calibrated mirror code and shifted by SHIFT_S, the
    detector offset and the divider. The loop bench measures no metastable band
    or detector latency; both are zero here, the latency being far below a
    controller cycle."""
    suffix = "" if speed == trim.SLOWEST else f"_speed{speed}"
    tables = [f"{label}{suffix}" for label in ("hi", "lo")]

    def band():
        line = lambda position: fit.delay_s(position) * 1e12
        return {"frequency_hz": FREQUENCY, "coarse_ps": [line(codes.FINE_STEPS * k) for k in range(codes.TAPS + 1)],
                "even_cell": 2, "odd_cell": 3,
                "even_fine_ps": [line(2 * codes.FINE_STEPS + f) for f in range(codes.FINE_STEPS + 1)],
                "odd_fine_ps": [line(3 * codes.FINE_STEPS + f) for f in range(codes.FINE_STEPS + 1)]}
    return {"generator": "benches/loop.py, from the settling run's own fit", "corner": corner.name,
            "line": {label: band() for label in tables}, "copy_ps": (fit.copy_s + shift_s) * 1e12,
            "detector": {"offset_ps": offset_s * 1e12, "band_ps": 0.0, "latency_ps": 0.0},
            "divider": {"ratio": DIVIDE, "delay_ps": fit.divider_s * 1e12},
            "base": {"2.0e9": fit.base_s * 1e12, "1.0e9": fit.base_s * 1e12}}


def model_settling(corner, fit, start, speed, mirror, offset_s, shift_s, folder):
    """Absorption time of the settling run's phase step on the model, in s, and the updates."""
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "parameters.json"
    data = tracking_file(corner, fit, speed, offset_s, shift_s)
    model.parse(data)
    parameters.write_text(json.dumps(data, indent=1) + "\n")
    report = folder / "report.json"
    report.unlink(missing_ok=True)
    state = {"frequency_hz": FREQUENCY, "position": int(start), "speed": speed, "coarse": mirror[0],
             "trim": mirror[1],
             "votes": TRACK_VOTES, "blank": TRACK_BLANK, "first_blank": FIRST_BLANK,
             "cycles": SETTLE_RUN_CYCLES + 1}
    run_controller(folder / "cocotb", "agree_case", ROOT / "benches",
                   {"DLL_MODEL_PARAMETERS": str(parameters), "DLL_MODEL_REPORT": str(report),
                    "DLL_AGREE_START": json.dumps(state)})
    if not report.exists():
        raise measure.MeasureError("the model's settling case wrote no report")
    found = json.loads(report.read_text())["agree"]
    updates = settling_updates(np.array(found["samples_s"]), np.array(found["position"]))
    return absorb_time(updates, found["tracking_s"]), updates


# ---------------------------------------------------------------------------
# transistor window: both dies, codes held at the settled position, then stepped
# ---------------------------------------------------------------------------
WINDOW_VECTORS = ["clk_base", "clk_top", "xdll.xbase.fb", "early", "clk_ctl", "b",
                  "xdll.xbase.finep", "xdll.xbase.finen"]


def dll_ports():
    text = (ROOT / "spice" / "dll.sp").read_text()
    head = text.split(".subckt dll", 1)[1].split("Xbase", 1)[0]
    return head.replace("+", " ").split()


def window_step(position):
    """The position STEP_FINE fine steps on, or back where that would change a tap."""
    for target in (position + STEP_FINE, position - STEP_FINE):
        if 0 <= target <= codes.LAST and codes.line_taps(target)[:2] == codes.line_taps(position)[:2]:
            return target
    raise measure.MeasureError(f"no step of {STEP_FINE} fine steps from {position} keeps its taps")


def held_codes(corner, position, speed, mirror, step_at_s, stepped):
    """Controller outputs as sources that ramp up with vdd; the weight bits move to
    STEPPED at STEP_AT_S."""
    even, odd, weight = codes.line_bits(position)
    after = codes.line_bits(stepped)[2]
    sel, trim = codes.mirror_bits(*mirror)
    levels = {"band": 0, "speed0": speed & 1, "speed1": speed >> 1, "tx_en": 1, "tx_rep_en": 1,
              "fire": 0, "cal_en": 0}
    levels.update({f"even_sel{k}": bit for k, bit in enumerate(even)})
    levels.update({f"odd_sel{k}": bit for k, bit in enumerate(odd)})
    levels.update({f"mir_sel{k}": bit for k, bit in enumerate(sel)})
    levels.update({f"mir_trim{k}": bit for k, bit in enumerate(trim)})
    lines = [f"v_{name} {name}_src 0 {ramp(corner.vdd * bit)}\nr_{name} {name}_src {name} 100"
             for name, bit in levels.items()]
    for k, (old, new) in enumerate(zip(weight, after)):
        edge = f"{step_at_s:.6e} {corner.vdd * old:g} {step_at_s + CODE_EDGE_S:.6e} {corner.vdd * new:g}"
        lines.append(f"v_w{k} w{k}_src 0 pwl(0 0 {RAMP_S:.4e} {corner.vdd * old:g} {edge})\n"
                     f"r_w{k} w{k}_src w{k} 100")
    return "\n".join(lines)


# line-deck temperatures by window instance: the top die runs as the copy
# does, and each bias block takes its own operating point's
WINDOW_HEAT = [("xbias.", []), ("xtop_rep.", ["xdll.xbase.xtop_rep.", "xdll.xtop."]), ("", ["xdll.xbase."])]


def line_bias(ends):
    """The bias nets by name, with vbn, from a deck's end levels ENDS."""
    try:
        nets = {net: ends[f"xbias.{net}"] for net in bias_nets()}
        nets["vbn"] = ends["vbn"]
    except KeyError as missing:
        raise measure.MeasureError(f"no end level of {missing}") from None
    return nets


def window_run(corner, capacitance, position, speed, mirror, levels, bias, ends, top_nets, folder):
    step_at = WINDOW_START_S + STEP_CYCLE * PERIOD + PERIOD / 4
    stepped = window_step(position)
    stop = WINDOW_START_S + (WINDOW_CYCLES + 1) * PERIOD
    scopes = ["xdll.xbase.xbias", "xdll.xbias_top"]
    heat = renamed(bias["heat"], [("", [f"{scope}." for scope in scopes])])
    heat.update(renamed(heated(ends), WINDOW_HEAT))
    dies = [("xdll.xbase.xbias", "xdll.xbase.vbn", line_bias(ends)), ("xdll.xbias_top", "xdll.vbn_top", top_nets)]
    # the base die's correctors start where the line deck left them, on the
    # base die's own clock
    levels = dict(levels, **{name: ends[f"{path}.dcc"] for name, path in BASE_DIE.items()})
    text = deck.fill(
        "loop_window.sp", HEADER=kit.header(corner), STDCELLS=stdcells(),
        CELLS=cells(BLOCKS, LEVELS), VCC=f"{corner.vcml:g}", VDD=f"{corner.vdd:g}",
        RAMP=f"{RAMP_S:.4e}", RESET=reset_pwl(corner), REFERENCE=reference(corner, stop),
        CODES=held_codes(corner, position, speed, mirror, step_at, stepped),
        PORTS=" ".join(dll_ports()), CHANNEL_C=f"{capacitance:.6g}",
        AID=start_aid(dies, heat),
        START=start_line(corner, bias, scopes, levels, BOTH_DIES, ["xdll.xtop.xidle", "xdll.xbase.xtop_rep.xidle"]),
        STEP="5p", STOP=f"{stop:.6e}",
        VECTORS=" ".join(f"v({name})" for name in WINDOW_VECTORS) + " i(vcc) i(vdd)")
    result = ngspice.run(text, folder, "window")
    time_s, columns = result.wave("window")
    wave = dict(zip(WINDOW_VECTORS + ["i_vcc", "i_vdd"], columns.T))
    wave["fine"] = wave.pop("xdll.xbase.finep") - wave.pop("xdll.xbase.finen")
    return result, time_s, wave, step_at, stepped, stop


def marked(edges, step_s):
    """The first edge whose interval from the one before differs from a period by half
    the step, in the step's direction."""
    change = np.diff(edges) - PERIOD
    moved = np.nonzero(change > step_s / 2 if step_s > 0 else change < step_s / 2)[0]
    if moved.size == 0:
        raise measure.MeasureError("the code step never arrives")
    return float(edges[moved[0] + 1])


def judge_window(corner, fit, time_s, wave, position, step_at, step_s):
    """Divider count, skew and duty in lock, then the code step traced and judged.

    STEP_S is the step's signed delay at the interpolator; the detector must
    answer every feedback edge that carries it by asking for the other way.
    """
    half = corner.vdd / 2
    start = WINDOW_START_S
    rises = reference_edges(time_s[-1])[::2]
    base = measure.crossings(time_s, wave["clk_base"], half, "rise")
    feedback = measure.crossings(time_s, wave["xdll.xbase.fb"], half, "rise")
    top = measure.crossings(time_s, wave["clk_top"], half, "rise")
    top_fall = measure.crossings(time_s, wave["clk_top"], half, "fall")
    fine = measure.after(measure.crossings(time_s, wave["fine"], 0.0, "rise"), step_at - PERIOD)
    found = {}

    # divider count from after its reset and the aided bias start
    ctl = measure.after(measure.crossings(time_s, wave["clk_ctl"], half, "rise"), WINDOW_COUNT_FROM_S)
    counts = [int(np.sum((rises > a) & (rises <= b))) for a, b in zip(ctl[:-1], ctl[1:])]
    if not counts:
        raise measure.MeasureError("clk_ctl has fewer than two edges in the window")
    found["counts"] = counts

    # the step, from the interpolator to the feedback and to clk_top
    # an edge that left before the marked one cannot carry the step, and one
    # such edge gives the interval that shows it
    fine_marked = marked(fine, step_s)
    feedback_marked = marked(measure.after(feedback, fine_marked - PERIOD), step_s)
    top_marked = marked(measure.after(top, fine_marked - PERIOD), step_s)
    origin = rises[np.argmin(np.abs(rises - (fine_marked - fit.delay_s(position))))]
    base_origin = base[np.argmin(np.abs(base - (origin + fit.base_s)))]
    found["periods"] = int(round((feedback_marked - base_origin) / PERIOD))
    found["marked_s"] = (fine_marked, feedback_marked, top_marked)

    # in lock, before the step arrives
    lock_base = base[(base > start) & (base < top_marked - PERIOD / 2)]
    lock_top = top[(top > start) & (top < top_marked - PERIOD / 2)]
    lock_fall = top_fall[(top_fall > start) & (top_fall < top_marked - PERIOD / 2)]
    lock_fb = feedback[(feedback > start) & (feedback < feedback_marked - PERIOD / 2)]
    found["skew_s"] = measure.wrapped_skew(lock_base, lock_top, PERIOD)
    found["error_s"] = measure.wrapped_skew(lock_base, lock_fb, PERIOD)
    found["duty"] = float(np.mean(measure.duty_cycle(lock_top, lock_fall)))

    # every decision on a feedback edge that carries the step asks the other way;
    # the detector's output follows its sampling edge by about 0.9 of a period
    # at typ, so the first read after the marked edge still holds the decision
    # before it and is not judged
    decide = feedback[(feedback >= feedback_marked + PERIOD / 2) & (feedback < time_s[-1] - 0.4 * PERIOD)]
    decisions = (np.interp(decide + 0.4 * PERIOD, time_s, wave["early"]) > half).astype(int)
    wanted = 0 if step_s > 0 else 1
    found["decisions"] = decisions.tolist()
    found["against"] = int(np.sum(decisions == wanted))
    found["against_step"] = bool(decisions.size >= WINDOW_DECISIONS and np.all(decisions == wanted))

    # top-die converter delay, for the copy path's whole periods
    b_fall = measure.crossings(time_s, wave["b"], float(np.mean(wave["b"][time_s > start])), "fall")
    found["conv_s"] = float(np.median(measure.edge_delays(measure.after(b_fall, start), lock_top, PERIOD)))
    return found


# ---------------------------------------------------------------------------
# the run
# ---------------------------------------------------------------------------
def detector_offset(corner, folder):
    """The detector bench's offset search at this corner, on nominal devices: the
    offset in s and the CPU seconds of its decks."""
    def children_s():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    start = children_s()
    offset_s = pd.offset_search(kit.header(corner), corner, Path(folder)) * 1e-12
    return offset_s, children_s() - start


def fitted_error_s(fit, copy_s, base_s, position):
    """Feedback edge from the reference edge on the fitted loop at line position
    POSITION, wrapped into (-period/2, period/2]: positive is late."""
    value = (fit.delay_s(position) + copy_s - base_s) % PERIOD
    return value - PERIOD if value > PERIOD / 2 else value


def lock_position(fit, copy_s, base_s):
    """The rising-edge crossing of the fitted loop nearest the middle of the line."""
    def error(position):
        return fitted_error_s(fit, copy_s, base_s, position)

    found = [p for p in range(codes.LAST) if error(p) < 0 <= error(p + 1)]
    if not found:
        raise measure.MeasureError("the fitted loop has no crossing along the line")
    return min(found, key=lambda p: abs(p - codes.LAST // 2))


def speed_stage(corner, folder):
    return speed_pick(corner, folder / "speed")


def detector_stage(corner, folder):
    return detector_offset(corner, folder / "pd")


def bias_stage(corner, folder):
    """The bias block's levels alone and with a top die on it, with the CPU of each."""
    bias, bias_s = bias_levels(corner, folder / "bias")
    top_nets, top_bias_s = top_bias_levels(corner, bias, folder / "top_bias")
    return bias, bias_s, top_nets, top_bias_s


SIDE_STAGES = {"speed": speed_stage, "detector": detector_stage, "bias": bias_stage}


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

    def spent(stage, seconds, circuit_s=None):
        cpu[stage] = seconds
        record(**{f"cpu_{stage}_s": seconds})
        if circuit_s:
            record(**{f"cpu_{stage}_s_per_ns": seconds / (circuit_s * 1e9)})

    with ProcessPoolExecutor(max_workers=len(SIDE_STAGES)) as pool:
        # Stages whose results wait until the line sweep run beside the channel,
        # calibration and correctors, each in a worker of its own (its CPU is its
        # own ngspice runs'); a deck that another cell or bench has run, or is
        # running, at this corner comes from the deck cache.
        side = {name: pool.submit(stage, corner, folder) for name, stage in SIDE_STAGES.items()}

        # bench channel at this corner
        capacitance, sizing_s = channel.channel_capacitance(corner, chan_ps, folder / "channel")
        time_s, columns, result, _ = channel.full_run(corner, capacitance, folder / "channel", "full")
        drive = columns["finp"] - columns["finn"]
        record(chan_c_pf=capacitance * 1e12,
               chan_step_ps=1e12 * link.step_delay(time_s, drive, columns["fb"], channel.STEP_AT,
                                                   channel.SIZE_END - 0.05e-9),
               chan_clock2g_ps=1e12 * link.clock_delay(time_s, drive, columns["fb"],
                                                       channel.FAST_STOP - 6e-9, channel.FAST_STOP, 0.5e-9),
               chan_clock1g_ps=1e12 * link.clock_delay(time_s, drive, columns["fb"],
                                                       channel.SLOW_STOP - 8e-9, channel.SLOW_STOP, 1.0e-9))
        spent("channel", sizing_s + result.cpu_s)

        # echo calibration on transistors
        coarse, trim_code, trials = calibrate.search(corner, capacitance, folder / "calibration")
        mirror = (coarse, trim_code)
        error_s, check_s = calibrate.code_error(corner, capacitance, mirror, folder / "calibration")
        record(mirror_code=coarse * 32 + trim_code, cal_error_ps=error_s * 1e12)
        spent("calibration", check_s + sum(trial.get("cpu_s", 0.0) for trial in trials))

        # settled corrector levels, by bisection of the open-loop duty
        found = corrector.settled_levels(corner, capacitance, mirror, folder / "corrector")
        levels = {name: found[name] for name in ("top", "copy", "base")}
        for name in levels:
            record(**{f"dcc_{name}_v": levels[name], f"dcc_{name}_in_range": found[f"{name}_in_range"],
                      f"dcc_{name}_drift_mv": found[f"{name}_drift_mv"]})
        spent("corrector", found["cpu_s"])
        for name in ("top", "copy"):
            if not found[f"{name}_in_range"]:
                raise measure.MeasureError(f"the {name} corrector has no level that gives 50 % duty")

        # detector offset at this corner, from the detector bench's own search
        offset_s, offset_cpu_s = side["detector"].result()
        record(pd_offset_ps=offset_s * 1e12)
        spent("detector", offset_cpu_s)

        # speed trim as the band search picks it, from the taps a period at the slowest trim
        speed, taps, speed_s = side["speed"].result()
        record(taps_per_period=taps, speed=speed)
        spent("speed", speed_s)

        # the base die's bias block alone, and with a top die on it
        bias, bias_s, top_nets, top_bias_s = side["bias"].result()
        spent("bias", bias_s)
        spent("top_bias", top_bias_s)

    # forward line and copy path sweep for the fit
    fit, ends, line_s, line_stop = line_sweep(corner, bias, mirror, levels, speed, folder / "line")
    record(fine_step_max_ps=fit.fine_step_s() * 1e12,
           span_hi_fit_ps=(fit.delay_s(codes.LAST) - fit.delay_s(0)) * 1e12,
           copy_delay_ps=fit.copy_s * 1e12, base_delay_ps=fit.base_s * 1e12)
    spent("line", line_s, line_stop)

    # settling run from OFFSET_STEPS fine steps off, for UPDATES updates
    target = lock_position(fit, fit.copy_s, fit.base_s)
    start = target + OFFSET_STEPS if target + OFFSET_STEPS <= codes.LAST else target - OFFSET_STEPS
    # A settling run that stops or cannot be judged still leaves the window to
    # run, from the fitted lock position, so that every row shows how far the
    # loop came; the loop is then not locked.
    try:
        result, time_s, wave, settle_stop = settling_run(corner, fit, start, speed, mirror, levels,
                                                         bias, folder / "settle")
        spent("settle", result.cpu_s, settle_stop)
        settled = judge_settling(corner, fit, time_s, wave, offset_s)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        if "settle" not in cpu:
            spent("settle", getattr(error, "cpu_s", 0.0))
        print(f"loop: settling run not judged: {error}", file=sys.stderr)
        settled = {"settled": False, "final_positions": [target]}
        record(settle_judged=0, settle_settled=0)
    else:
        np.savez(folder / "settle" / "lock.npz", feedback=settled["errors"][0], error=settled["errors"][1],
                 samples=settled["positions"][0], position=settled["positions"][1])
        record(copy_drift_ps=1e12 * copy_drift(corner, time_s, wave, settled["first_update_s"]))
        record(settle_judged=1, settle_target=target, settle_start=start,
               settle_track_ns=settled["tracking_s"] * 1e9,
               settle_updates=settled["updates"], settle_moves=settled["moves"],
               settle_checked=settled["checked"], settle_wrong=settled["wrong"],
               settle_absorb_ns=settled["absorb_s"] * 1e9, settle_span=settled["held_span"],
               settle_error_ps=settled["held_error_s"] * 1e12,
               settle_error_range_ps=settled["held_error_range_s"] * 1e12,
               settle_settled=int(settled["settled"]))
        shift_s = static_shift_s(fit, settled)
        record(agree_shift_ps=shift_s * 1e12)
        try:
            absorb_s, model_updates = model_settling(corner, fit, start, speed, mirror, offset_s,
                                                     shift_s, folder / "agree")
        except (measure.MeasureError, model.ModelError) as error:
            print(f"loop: model not compared: {error}", file=sys.stderr)
        else:
            print("loop: model positions " + " ".join(str(u[2]) for u in model_updates), file=sys.stderr)
            record(model_absorb_ns=absorb_s * 1e9,
                   agree_pct=100 * abs(absorb_s - settled["absorb_s"]) / settled["absorb_s"])

    # transistor window from the settled code, then the code stepped
    position = int(round(np.mean(settled["final_positions"])))
    # the top die's corrector starts where its confirming deck's closed loop ended
    top_level = found["top"] + found["top_drift_mv"] * 1e-3
    result, time_s, wave, step_at, stepped, stop = window_run(corner, capacitance, position, speed,
                                                              mirror, dict(levels, top=top_level), bias,
                                                              ends, top_nets, folder / "window")
    spent("window", result.cpu_s, stop)
    record(power_mw=1e3 * (measure.average_power(time_s, wave["i_vcc"], corner.vcml, WINDOW_START_S)
                           + measure.average_power(time_s, wave["i_vdd"], corner.vdd, WINDOW_START_S)))
    step_s = fit.delay_s(stepped) - fit.delay_s(position)
    try:
        window = judge_window(corner, fit, time_s, wave, position, step_at, step_s)
    except measure.MeasureError as error:
        print(f"loop: window not judged: {error}", file=sys.stderr)
        record(window_judged=0, locked=0, cpu_s=sum(cpu.values()))
        return 0
    copy_whole = fit.copy_s + PERIOD * round((chan_ps * 1e-12 + window["conv_s"] - fit.copy_s) / PERIOD)
    designed = int(round((fit.delay_s(position) + copy_whole - fit.base_s) / PERIOD))
    count_ok = all(count == DIVIDE for count in window["counts"])
    record(window_judged=1, window_position=position, window_stepped=stepped,
           window_periods=window["periods"], designed_periods=designed, window_count_ok=int(count_ok),
           window_decisions=len(window["decisions"]), window_against=window["against"],
           window_against_step=int(window["against_step"]),
           window_error_ps=float(np.mean(window["error_s"])) * 1e12)

    # the loop rows
    record(skew_ps=(float(np.max(np.abs(window["skew_s"]))) + fit.fine_step_s()) * 1e12,
           duty_pct=window["duty"] * 100,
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
