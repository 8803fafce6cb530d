# -----------------------------------------------------------------------------
# benches/calibrate.py  echo calibration on transistors, one trial a deck
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import channel, link, replica, simulate
from weir import codes, deck, kit, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bterm", "conv", "cml_buf", "tx", "ch_rep", "rx", "cal_smp", "pg", "echo_drv",
          "idle_det", "bias"]
LEVELS = ["channel", "dll_top"]
CHANNELS_PS = (100, 150, 200, 250, 300)

# ---------------------------------------------------------------- timing
REF_PERIOD = 0.5e-9
FIRE_AT = 0.1e-9
FIRE_S = 12 * REF_PERIOD
T_END = 8.0e-9
T_END_LONG = 9.4e-9
STEP_S = 20e-12
DECIDE_S = 0.9e-9
SETTLE_S = 0.2e-9

# ---------------------------------------------------------------- search
COARSE_BITS = 3
TRIM_BITS = 5
CODE_BITS = COARSE_BITS + TRIM_BITS
MATCH_STEPS = 1.5
PULSE_PERIODS = 6

PG_FLOPS = ("s1", "s2", "s3", "s4", "s5", "s6", "s7", "s8", "sp")


def folder_for(corner):
    return simulate.folder("calibrate") / corner.name


def cells():
    return f".include {kit.stdcell_spice()}\n" + link.netlist(LEAVES, LEVELS)


def split_code(code):
    return code >> TRIM_BITS, code & ((1 << TRIM_BITS) - 1)


# ---------------------------------------------------------------- operating-point parts
def reference(corner, t_end):
    """The reference from a 50 ohm CML source, into refp and refn."""
    times, states = link.clock(0.0, t_end, REF_PERIOD)
    return link.cml_drive("ref", corner, times, states, t_end)


def clock_part(corner, t_end):
    """The reference buffer, conv_b and pg on clk_base, on the bias of tx, tx_rep and the
    receivers, as calibrate_trial.sp holds them; this and the parts below are solved apart
    for the trial's node sets."""
    return "".join([
        link.copy_bias("c"),
        reference(corner, t_end),
        "xrefbuf refp refn t0p t0n vcc 0 cvbn cml_buf\n",
        "xconvb t0p t0n 0 clk_base vcc vdd 0 cvbn conv\n",
        link.cmos_drive("fire", corner, [0.0, FIRE_AT, FIRE_AT + FIRE_S], [False, True, False],
                        t_end),
        "xpg fire clk_base pulse vcc vdd 0 cvbn pg\n",
    ])


def path_part(corner, capacitance, coarse, trim, t_end):
    """tx and the channel with its top die, and tx_rep and the mirror with the copy."""
    mir_sel, mir_trim = codes.mirror_bits(coarse, trim)
    lines = [
        # tx and tx_rep share the interpolator output, held still with en low
        f"vfinep finep 0 {corner.vcml - link.SWING:.4g}\n",
        f"vfinen finen 0 {corner.vcml:.4g}\n",
        "xtx finep finen pulse 0 am vcc vdd 0 cvbn tx\n",
        "xtxrep finep finen pulse 0 ar vcc vdd 0 cvbn tx\n",
        f"xch am bm 0 channel c={capacitance:.6g}\n",
        "xchrep ar br " + " ".join(f"sel{k}" for k in range(8)) + " "
        + " ".join(f"trim{k}" for k in range(5)) + " vcc vdd 0 ch_rep\n",
    ]
    for k, bit in enumerate(mir_sel):
        lines.append(link.cmos_drive(f"sel{k}", corner, [0.0], [bool(bit)], t_end))
    for k, bit in enumerate(mir_trim):
        lines.append(link.cmos_drive(f"trim{k}", corner, [0.0], [bool(bit)], t_end))
    lines += [
        link.copy_bias("m"), link.far_end("m", "bm", corner),
        link.copy_bias("r"), link.far_end("r", "br", corner),
    ]
    return "".join(lines)


def initial_state(corner):
    """pg's flops cleared, master and slave, and the base die's corrector at mid-supply;
    link.far_end arms both top dies."""
    vdd = corner.vdd
    lines = [
        ".ic " + " ".join(f"v(xpg.{node})=0" for node in PG_FLOPS) + f" v(xpg.s2n)={vdd:.4g}",
        ".ic " + " ".join(f"v(xpg.x{node}.net5)=0 v(xpg.x{node}.net6)={vdd:.4g}"
                          for node in PG_FLOPS),
    ]
    lines.append(f".ic v(xconvb.dcc)={vdd / 2:.4g}")
    # the top dies' corrector and echo latches are set by link.far_end
    return "\n".join(lines) + "\n"


def receivers_part(corner, t_end):
    """rx and x_rep at the two A ends and cal_smp between them."""
    vdd = corner.vdd
    return "".join([
        link.cmos_drive("cal_en", corner, [0.0], [True], t_end),
        "xrx am cal_en pulse echo vcc vdd 0 cvbn rx\n",
        "xxrep ar cal_en pulse echo_rep vcc vdd 0 cvbn rx\n",
        "xsmp echo echo_rep cal_late vcc vdd 0 cvbn cal_smp\n",
        # the arbiter's result latch is symmetric and stops the operating point, and so
        # do the receivers' ready latches; an idle A end above the threshold sets them
        f".nodeset v(xsmp.q0)=0 v(xsmp.qb0)={vdd:.4g} v(xsmp.qi)={vdd:.4g} v(xsmp.q)=0\n",
        "".join(f".nodeset v({name}.ready)={vdd:.4g} v({name}.readyn)=0 v({name}.clr)=0 "
                f"v({name}.pulseb)={vdd:.4g}\n"
                for name in ("xrx", "xxrep")),
    ])


BIASES = ("c", "m", "r")
ENDS = (("m", "bm"), ("r", "br"))
VECTORS = ["clk_base", "pulse", "echo", "echo_rep", "cal_late", "xmtop.arm", "xrtop.arm",
           "clkm", "clkr", "am", "ar"]


class Trials:
    """Trials of one corner and channel, numbered in their folder."""

    def __init__(self, corner, capacitance, folder):
        self.corner = corner
        self.capacitance = capacitance
        self.folder = Path(folder)
        self.cells = cells()
        self.power = link.supplies(corner, self.folder)
        self.count = 0
        self.fixed = None
        # once one trial has needed the long run, the others start with it: at
        # slow every trial decides after T_END, and the short run is wasted
        self.long = False

    def seed(self, clock, path, code):
        """Nodesets from the three biases, the clock part, the paths on bare terminations,
        the top dies alone and the receivers on the paths' A-end levels, each on fixed vbn:
        the whole deck's operating point does not converge, and the parts meet only at vbn,
        at pg's pulse and at the A ends. Only the paths depend on the mirror code, and their
        DC levels do not, so the other parts are solved once a search."""
        corner, folder = self.corner, self.folder
        cpu = 0.0
        first = self.fixed is None
        if first:
            biases = "".join(link.copy_bias(name) for name in BIASES)
            result = link._solve(corner, folder, "seed_bias", self.cells, self.power, biases)
            values, cpu = dict(result.values), result.cpu_s
            sources = {name: f"v{name}vbn {name}vbn 0 {values[f'{name}vbn']:.9g}\n"
                       for name in BIASES}
            alone = ""
            for name, b in ENDS:
                alone += sources[name] + link.top_alone(name, b, corner)
            fixed_clock = clock
            for name in BIASES:
                fixed_clock = fixed_clock.replace(link.copy_bias(name), sources[name])
            for part, piece in (("clock", fixed_clock), ("top", alone)):
                result = link._solve(corner, folder, f"seed_{part}", self.cells, self.power,
                                     piece)
                values.update(result.values)
                cpu += result.cpu_s
            self.fixed = (values, sources)
        values, sources = dict(self.fixed[0]), self.fixed[1]

        # tx and tx_rep hang on the clock part's bias, cvbn
        chain = path + sources["c"] + "vpulse pulse 0 0\n"
        for name in BIASES:
            chain = chain.replace(link.copy_bias(name), sources[name])
        for name, b in ENDS:
            chain = chain.replace(link.far_end(name, b, corner), link.termination(name, b))
        result = link._solve(corner, folder, f"seed_chain{code}", self.cells, self.power, chain)
        values.update(result.values)
        cpu += result.cpu_s

        if first:
            ends = "".join(f"v{node} {node} 0 {values[node]:.9g}\n" for node in ("am", "ar"))
            piece = (receivers_part(corner, T_END) + sources["c"] + ends + "vpulse pulse 0 0\n")
            result = link._solve(corner, folder, "seed_receivers", self.cells, self.power, piece)
            values.update({node: value for node, value in result.values.items()
                           if node not in ("am", "ar")})
            self.fixed[0].update(values)
            cpu += result.cpu_s

        skip = ["vcc", "vdd"] + [f"x{name}{part}." for name, _ in ENDS for part in ("rt", "ra")]
        return deck.node_sets(values, skip) + "\n", cpu

    def deck(self, coarse, trim, t_end, start):
        """The trial deck at mirror code (COARSE, TRIM), run to T_END from node sets START."""
        corner, vdd = self.corner, self.corner.vdd
        mir_sel, mir_trim = codes.mirror_bits(coarse, trim)
        lines = [(f"sel{k}", bit) for k, bit in enumerate(mir_sel)]
        lines += [(f"trim{k}", bit) for k, bit in enumerate(mir_trim)]
        code = "".join(f"v{name:<7} {name}s 0 {vdd if bit else 0:g}\n"
                       f"r{name:<7} {name}s {name} {link.CMOS_OHMS}\n" for name, bit in lines)
        return deck.fill(
            "calibrate_trial.sp",
            COARSE=coarse, TRIM=trim, HEADER=kit.header(corner), CELLS=self.cells,
            VCC=f"{corner.vcml:g}", VDD=f"{vdd:g}",
            REFERENCE=reference(corner, t_end).rstrip("\n"),
            FIRE_AT=f"{FIRE_AT:g}", FIRE_UP=f"{FIRE_AT + link.CMOS_EDGE:g}",
            FIRE_OFF=f"{FIRE_AT + FIRE_S:g}", FIRE_DOWN=f"{FIRE_AT + FIRE_S + link.CMOS_EDGE:g}",
            FINE_LOW=f"{corner.vcml - link.SWING:g}", CAPACITANCE=f"{self.capacitance:.6g}",
            CODE=code.rstrip("\n"), START=initial_state(corner) + start.rstrip("\n"),
            STEP=f"{STEP_S:g}", T_END=f"{t_end:g}",
            VECTORS=" ".join(f"v({name})" for name in VECTORS))

    def run(self, coarse, trim):
        # Seed the paths at every code afresh: the switched-off mirror cells leave
        # floating nodes, and another code's seed can stop the operating point.
        clock = clock_part(self.corner, T_END)
        path = path_part(self.corner, self.capacitance, coarse, trim, T_END)
        start, cpu = self.seed(clock, path, f"{self.count}_{coarse}_{trim}")
        for t_end in (T_END_LONG,) if self.long else (T_END, T_END_LONG):
            text = self.deck(coarse, trim, t_end, start)
            result = ngspice.run(text, self.folder, f"trial{self.count}_{coarse}_{trim}")
            cpu += result.cpu_s
            time_s, data = result.wave("waves")
            if data.shape[1] != len(VECTORS):
                raise ngspice.SimulationError("trial waveform columns do not match the vectors")
            columns = {name: data[:, k] for k, name in enumerate(VECTORS)}
            try:
                found = judge(self.corner, time_s, columns)
            except Undecided:
                # a replica far longer than the channel echoes after the short trial
                self.long = True
                continue
            self.count += 1
            found["cpu_s"] = cpu
            return found
        raise measure.MeasureError(f"code {coarse} {trim}: no decision in the long trial")


class Undecided(measure.MeasureError):
    """An echo or cal_smp's decision came after the end of the trial."""


def first_rise(time_s, value, level, start):
    times = measure.after(measure.crossings(time_s, value, level, "rise"), start)
    if times.size == 0:
        return None
    return float(times[0])


def judge(corner, time_s, columns):
    """cal_late and the arrival times of one trial, with the checks that make it valid."""
    half = corner.vdd / 2
    pulse_rises = measure.crossings(time_s, columns["pulse"], half, "rise")
    pulse_falls = measure.crossings(time_s, columns["pulse"], half, "fall")
    if pulse_rises.size != 1:
        raise measure.MeasureError(f"pg gave {pulse_rises.size} pulses for one fire")
    pulse_at = float(pulse_rises[0])
    pulse_falls = measure.after(pulse_falls, pulse_at)
    if pulse_falls.size != 1:
        raise measure.MeasureError("the pulse did not end inside the trial")
    pulse_end = float(pulse_falls[0])
    periods = (pulse_end - pulse_at) / REF_PERIOD
    if round(periods) != PULSE_PERIODS:
        raise measure.MeasureError(f"pg gave a pulse of {periods:.2f} periods")
    for name in ("xmtop.arm", "xrtop.arm"):
        if np.interp(pulse_at, time_s, columns[name]) < half:
            raise measure.MeasureError(f"{name} was low when the pulse went up")
    arrival = {}
    for name in ("echo", "echo_rep"):
        if np.max(columns[name][time_s < pulse_end]) > half:
            raise measure.MeasureError(f"{name} rose before the pulse ended")
        arrival[name] = first_rise(time_s, columns[name], half, pulse_end)
        if arrival[name] is None:
            raise Undecided(f"{name} never rose")

    # cal_smp writes its result up to about 0.8 ns after the later echo, and later
    # still the closer the two echoes are
    late = columns["cal_late"][-1] > half
    if time_s[-1] < max(arrival.values()) + DECIDE_S:
        raise Undecided("the trial ended before cal_smp had decided")
    settled = columns["cal_late"][time_s > time_s[-1] - SETTLE_S]
    if np.any((settled > half) != late):
        raise measure.MeasureError("cal_late did not settle after both echoes")
    top_fall = {}
    for name in ("clkm", "clkr"):
        falls = measure.after(measure.crossings(time_s, columns[name], half, "fall"), pulse_at)
        if falls.size == 0:
            raise measure.MeasureError(f"{name} never fell after the pulse")
        top_fall[name] = float(falls[0])
    return {
        "cal_late": int(late),
        "pulse_s": pulse_at,
        "pulse_end_s": pulse_end,
        "pulse_periods": periods,
        "rx_s": arrival["echo"],
        "x_rep_s": arrival["echo_rep"],
        "difference_ps": (arrival["echo"] - arrival["echo_rep"]) * 1e12,
        "top_s": top_fall["clkm"],
        "top_rep_s": top_fall["clkr"],
    }


def trial(corner, capacitance, coarse, trim, folder, trials=None):
    """One transistor trial of the echo calibration at mirror code (COARSE, TRIM)."""
    trials = trials or Trials(corner, capacitance, folder)
    return trials.run(coarse, trim)


# ---------------------------------------------------------------- search
def search(corner, capacitance, folder):
    """The controller's successive search: coarse bits with the trim at its minimum, then
    the trim bits, each kept while the channel's echo comes after the replica's."""
    trials = Trials(corner, capacitance, folder)
    code = 1 << (CODE_BITS - 1)
    done = []
    for step in range(CODE_BITS):
        bit = 1 << (CODE_BITS - 1 - step)
        coarse, trim = split_code(code)
        found = trials.run(coarse, trim)
        found["coarse"], found["trim"] = coarse, trim
        done.append(found)
        if not found["cal_late"]:
            code &= ~bit
        if bit > 1:
            code |= bit >> 1
    if len({found["cal_late"] for found in done}) < 2:
        print(f"cal_err: cal_late stayed {done[0]['cal_late']} in every trial", file=sys.stderr)
    coarse, trim = split_code(code)
    return coarse, trim, done


# ---------------------------------------------------------------- mirror check
def mirror_delay(corner, coarse, trim, folder):
    """One-way step delay of the mirror at (COARSE, TRIM), as the mirror bench takes it."""
    time_s, columns, result, _ = link.run(corner, folder, f"mirror{coarse}_{trim}",
                                          "mirror code delay", replica.cells(),
                                          replica.copy("m", corner, coarse, trim), replica.END,
                                          ["minp", "minn", "mb"], [("m", "mb")])
    return replica.step_delay(time_s, columns, "m"), result.cpu_s


def code_error(corner, capacitance, mirror_code, folder):
    """One-way delay error of MIRROR_CODE, a (coarse, trim) pair, against the bench channel
    of CAPACITANCE: the mirror's step delay less the channel's, each from tx to its own top
    die. Returns the error in seconds and the CPU time."""
    coarse, trim = mirror_code
    channel_s, cpu = channel.step_delays(corner, [capacitance], Path(folder), "channel")
    delay, spent = mirror_delay(corner, coarse, trim, folder)
    return delay - float(channel_s[0]), cpu + spent


def nearest_mirror_code(corner, target_s, folder):
    """Bisect the mirror's one-way step delay over the combined code for TARGET_S. The
    delay is taken as monotonic in the combined code, which holds within a coarse code."""
    low, high = 0, (1 << CODE_BITS) - 1
    delays, cpu = {}, 0.0

    def delay_of(code):
        nonlocal cpu
        if code not in delays:
            delays[code], spent = mirror_delay(corner, *split_code(code), folder)
            cpu += spent
        return delays[code]

    if not delay_of(low) <= target_s <= delay_of(high):
        raise measure.MeasureError(f"{target_s * 1e12:.1f} ps lies outside the mirror's range")
    while high - low > 1:
        middle = (low + high) // 2
        if delay_of(middle) < target_s:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(delays[code] - target_s))
    trim_step = abs(delays[high] - delays[low])
    return best, delays[best], trim_step, cpu


def mirror_error(corner, coarse, trim, channel_s, folder):
    """One-way delay error of mirror code (COARSE, TRIM) against a channel of CHANNEL_S.

    Returns the error (mirror less channel) and the local trim step, both in seconds, and
    the CPU time. The step is half the delay between the two neighbouring trim codes, so
    an error within 1.5 steps puts the code within one of the code that matches.
    """
    neighbours = [max(trim - 1, 0), min(trim + 1, (1 << TRIM_BITS) - 1)]
    delays, cpu = {}, 0.0
    for code in sorted({trim, *neighbours}):
        delays[code], spent = mirror_delay(corner, coarse, code, folder)
        cpu += spent
    step = (delays[neighbours[1]] - delays[neighbours[0]]) / (neighbours[1] - neighbours[0])
    if step <= 0:
        raise measure.MeasureError(f"trim is not monotonic at coarse code {coarse}")
    return delays[trim] - channel_s, step, cpu


def check(corner, chan_ps, capacitance, folder):
    """The search at one channel and its code's one-way delay error, as figures."""
    coarse, trim, done = search(corner, capacitance, folder)
    for index, found in enumerate(done):
        print(f"# {chan_ps} ps trial {index}: code {found['coarse']} {found['trim']} "
              f"cal_late {found['cal_late']} pulse {found['pulse_periods']:.3f} periods "
              f"rx - x_rep {found['difference_ps']:.1f} ps "
              f"cpu {found['cpu_s']:.0f} s", file=sys.stderr)
    channel_s, channel_cpu = channel.step_delays(corner, [capacitance], folder / "mirror",
                                                 "channel")
    error, step, mirror_cpu = mirror_error(corner, coarse, trim, float(channel_s[0]),
                                           folder / "mirror")
    mirror_cpu += channel_cpu
    trial_cpu = [found["cpu_s"] for found in done]
    return {
        f"chan_c_{chan_ps}_pf": capacitance * 1e12,
        f"chan_step_{chan_ps}_ps": float(channel_s[0]) * 1e12,
        f"cal_coarse_{chan_ps}": coarse,
        f"cal_trim_{chan_ps}": trim,
        f"cal_err_{chan_ps}": int(len({found["cal_late"] for found in done}) < 2),
        f"cal_error_{chan_ps}_ps": error * 1e12,
        f"trim_step_{chan_ps}_ps": step * 1e12,
        f"cal_error_{chan_ps}_steps": error / step,
        f"trial_cpu_max_{chan_ps}_s": max(trial_cpu),
        f"search_cpu_{chan_ps}_s": sum(trial_cpu),
        f"check_cpu_{chan_ps}_s": mirror_cpu,
    }


def main(arguments):
    corner = kit.corner_from_env()
    folder = folder_for(corner)
    channels = tuple(int(word) for word in arguments) or CHANNELS_PS
    capacitances, cpu = channel.channel_capacitances(corner, channels, folder / "sizing")
    figures = {}
    for chan_ps, capacitance in zip(channels, capacitances):
        figures.update(check(corner, chan_ps, capacitance, folder / f"chan{chan_ps}"))
        cpu += figures[f"search_cpu_{chan_ps}_s"] + figures[f"check_cpu_{chan_ps}_s"]
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    misses = [chan_ps for chan_ps in channels
              if figures[f"cal_err_{chan_ps}"]
              or abs(figures[f"cal_error_{chan_ps}_steps"]) > MATCH_STEPS]
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"calibrate bench failed: {error}", file=sys.stderr)
        sys.exit(1)
