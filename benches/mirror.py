# -----------------------------------------------------------------------------
# benches/mirror.py  replica channel code sweep with the copy attached
# -----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import calibrate, channel, link, replica
from weir import kit, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
COARSE = range(8)
TRIM_FULL = 31
EXTRA_TRIMS = {0: (1, 15, 16), 7: (1, 15, 16)}


def codes():
    """(coarse, trim) pairs: both trim ends at every coarse code, a few more at the ends."""
    found = []
    for coarse in COARSE:
        found += [(coarse, 0), (coarse, TRIM_FULL)]
        found += [(coarse, trim) for trim in EXTRA_TRIMS.get(coarse, ())]
    return found


def cover(delays):
    """Worst over coarse steps of (trim range + half a trim step) / coarse step."""
    worst = np.inf
    for coarse in list(COARSE)[:-1]:
        step = delays[(coarse + 1, 0)] - delays[(coarse, 0)]
        if step <= 0:
            raise measure.MeasureError(f"coarse step {coarse} to {coarse + 1} is not positive")
        span = delays[(coarse, TRIM_FULL)] - delays[(coarse, 0)]
        worst = min(worst, (span + span / TRIM_FULL / 2) / step)
    return worst


def main():
    corner = kit.corner_from_env()
    folder = ROOT / "build" / "mirror" / corner.name
    cells = replica.cells()

    # one deck a code: two top dies in one deck can stop the operating point converging
    delays, worst, cpu = {}, {}, 0.0
    for coarse, trim in codes():
        body = replica.copy("m", corner, coarse, trim)
        stress_lines = (
            "xmtx minp minn 0 vdd ma vcc vdd 0 mvbn tx\n"
            f"xmcr ma mb {replica.control_nodes(coarse, trim)} vcc vdd 0 ch_rep\n"
        )
        time_s, columns, result, found = link.run(
            corner, folder, f"code{coarse}_{trim}", "mirror code sweep", cells, body,
            replica.END, ["minp", "minn", "mb"], [("m", "mb")], stress_lines)
        cpu += result.cpu_s
        delays[(coarse, trim)] = replica.step_delay(time_s, columns, "m")
        for quantity, (value, _) in link.stress_figures(found, columns).items():
            worst[quantity] = max(worst.get(quantity, -np.inf), value)

    order = [delays[(0, t)] for t in (0, 1, 15, 16, TRIM_FULL)]
    if np.any(np.diff(order) <= 0):
        raise measure.MeasureError("trim is not monotonic at coarse code 0")

    figures = {
        "min_ps": delays[(0, 0)] * 1e12,
        "max_ps": delays[(7, TRIM_FULL)] * 1e12,
        "cover": cover(delays),
    }
    steps = [delays[(c + 1, 0)] - delays[(c, 0)] for c in list(COARSE)[:-1]]
    trims = [(delays[(c, TRIM_FULL)] - delays[(c, 0)]) / TRIM_FULL for c in COARSE]
    figures["coarse_step_min_ps"] = min(steps) * 1e12
    figures["coarse_step_max_ps"] = max(steps) * 1e12
    figures["trim_step_max_ps"] = max(trims) * 1e12
    figures["trim_msb_step_ps"] = (delays[(0, 16)] - delays[(0, 15)]) * 1e12
    figures["stress_vce_max_v"] = worst["vce"]
    figures["stress_vbc_max_v"] = worst["vbc"]
    figures["stress_mos_max_v"] = worst["mos"]
    figures["stress_mos_vgb_max_v"] = worst["mos_vgb"]
    figures["top_die_stand_in"] = 0.0 if link.top_die_ready() else 1.0
    figures["cpu_s"] = cpu

    for name, value in figures.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


# -----------------------------------------------------------------------------
# top die against its copy: rsil spread and temperature
# -----------------------------------------------------------------------------
CASE_CHANNELS_PS = (100, 300)
RSIL_SPREAD      = 0.14
WARM_K           = 10.0
TNOM_C           = 27.0        # ngspice's default, which the kit's rsil model keeps
TOP_DIE          = "dll_top"
SUFFIX           = "_case"
CLOCK_PERIOD     = 0.5e-9
CLOCK_AT         = link.STEP_AFTER_S
CLOCK_END        = CLOCK_AT + 18e-9
CLOCK_WINDOW     = (CLOCK_END - 6e-9, CLOCK_END)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BLOCK = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+).*?^[ \t]*\.ends\b[^\n]*",
                   re.IGNORECASE | re.MULTILINE | re.DOTALL)


def rsil_coefficients(text):
    """tc1 and tc2 of the kit's rmod_rsil model in the text of resistors_mod.lib."""
    model = re.search(r"^\.model\s+rmod_rsil\b(.*?)^\.(?:ends|model)\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not model:
        raise measure.MeasureError("no rmod_rsil model")
    found = {}
    for name in ("tc1", "tc2"):
        match = re.search(rf"^\+\s*{name}\s*=\s*({NUMBER})", model.group(1),
                          re.IGNORECASE | re.MULTILINE)
        if not match:
            raise measure.MeasureError(f"rmod_rsil has no {name}")
        found[name] = float(match.group(1))
    return found["tc1"], found["tc2"]


def rsil_rise(scale, temp_c, tc1, tc2):
    """Local temperature rise that scales an rsil by SCALE at TEMP_C, its resistance going
    as 1 + tc1 dT + tc2 dT^2 from TNOM_C."""
    base = temp_c - TNOM_C
    target = scale * (1 + tc1 * base + tc2 * base**2)
    if scale <= 0 or target <= 0:
        raise ValueError(f"rsil scale {scale} is not positive")
    if tc2 == 0:
        return (target - 1) / tc1 - base
    root = tc1**2 - 4 * tc2 * (1 - target)
    if root < 0:
        raise ValueError(f"no temperature gives an rsil scale of {scale}")
    return (-tc1 + np.sqrt(root)) / (2 * tc2) - base


def case_parameters(corner):
    """Instance parameters that each case adds to the top die's devices, by device."""
    models = kit.pdk_root() / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib"
    tc1, tc2 = rsil_coefficients(models.read_text())
    # A die's rsil spread is in its sheet resistance. A longer rsil would also scale
    # the resistor's own capacitance, 27 fF a terminal on the keeper alone, so the
    # resistance is moved by a local temperature rise, which scales body and heads.
    # cap_cmim takes no offset of its own; its 3.6 ppm/K is 0.004 % over 10 K.
    warm = {"rsil": ("trise", WARM_K), "npn13g2": ("dtemp", WARM_K),
            "sg13_lv_nmos": ("trise", WARM_K), "sg13_lv_pmos": ("trise", WARM_K)}
    return {
        "nominal": {},
        "rsil_high": {"rsil": ("trise", rsil_rise(1 + RSIL_SPREAD, corner.temp, tc1, tc2))},
        "rsil_low": {"rsil": ("trise", rsil_rise(1 - RSIL_SPREAD, corner.temp, tc1, tc2))},
        "warm": warm,
    }


# ---------------------------------------------------------------- netlist copies
def subcircuits(text):
    """Subcircuit blocks of a netlist by lower-case name."""
    found = {match.group(1).lower(): match.group(0) for match in BLOCK.finditer(text)}
    opened = len(re.findall(r"^[ \t]*\.subckt\b", text, re.IGNORECASE | re.MULTILINE))
    if opened != len(found):
        raise measure.MeasureError(f"{opened} .subckt lines for {len(found)} whole blocks")
    return found


def master_index(tokens):
    """Index of an instance's subcircuit name: the last token before its parameters."""
    index = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens)) - 1
    if index < 1:
        raise measure.MeasureError(f"instance {tokens[0]} names no subcircuit")
    return index


def reachable(found, top):
    """Names of TOP and every subcircuit of FOUND that it instantiates, at any depth."""
    if top not in found:
        raise measure.MeasureError(f"no subcircuit {top}")
    names, waiting = set(), [top]
    while waiting:
        name = waiting.pop()
        names.add(name)
        for line in found[name].splitlines()[1:]:
            tokens = line.partition("$")[0].split()
            if tokens and tokens[0][0] in "xX":
                master = tokens[master_index(tokens)].lower()
                if master in found and master not in names:
                    waiting.append(master)
    return names


def rewrite_line(line, renamed, suffix, parameters):
    """One netlist line with renamed subcircuits given SUFFIX and PARAMETERS added."""
    body, mark, comment = line.partition("$")
    tokens = body.split()
    if not tokens:
        return line
    if tokens[0].lower() == ".subckt" and tokens[1].lower() in renamed:
        tokens[1] += suffix
    elif tokens[0][0] in "xX":
        index = master_index(tokens)
        master = tokens[index].lower()
        if master in renamed:
            tokens[index] += suffix
        elif master in parameters:
            name, value = parameters[master]
            if any(token.lower().startswith(f"{name}=") for token in tokens[index + 1:]):
                raise measure.MeasureError(f"{tokens[0]} already sets {name}")
            tokens.append(f"{name}={value:.6g}")
    return " ".join(tokens) + (f" {mark}{comment}" if mark else "")


def top_die_copy(text, parameters, suffix=""):
    """TEXT with the top die's subcircuits rewritten: PARAMETERS added to their devices,
    in place when SUFFIX is empty, else as copies named with SUFFIX."""
    found = subcircuits(text)
    names = reachable(found, TOP_DIE)
    for name in names:
        block = "\n".join(rewrite_line(line, names if suffix else set(), suffix, parameters)
                          for line in found[name].splitlines())
        text = text + "\n" + block + "\n" if suffix else text.replace(found[name], block)
    return text


def retarget(text, instance, suffix):
    """TEXT with the one instance INSTANCE taking its subcircuit's copy named with SUFFIX."""
    lines = text.splitlines()
    hits = [k for k, line in enumerate(lines)
            if line.split() and line.split()[0].lower() == instance]
    if len(hits) != 1:
        raise measure.MeasureError(f"{len(hits)} instances named {instance}")
    tokens = lines[hits[0]].partition("$")[0].split()
    tokens[master_index(tokens)] += suffix
    lines[hits[0]] = " ".join(tokens)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- calibration
def top_die_trials(corner, capacitance, folder, parameters):
    """Echo calibration trials whose channel-side top die carries PARAMETERS; the seeds
    stay nominal, as starting points only."""
    trials = calibrate.Trials(corner, capacitance, folder)
    trials.cells = top_die_copy(trials.cells, parameters, SUFFIX)
    plain = trials.deck
    trials.deck = lambda *arguments: retarget(plain(*arguments), "xmtop", SUFFIX)
    return trials


def successive(late):
    """The echo calibration's search over the combined code, a bit kept while LATE(code):
    the channel's echo comes after the copy's."""
    code = 1 << (calibrate.CODE_BITS - 1)
    for step in range(calibrate.CODE_BITS):
        bit = 1 << (calibrate.CODE_BITS - 1 - step)
        if not late(code):
            code &= ~bit
        if bit > 1:
            code |= bit >> 1
    return code


def combined(coarse, trim):
    return (coarse << calibrate.TRIM_BITS) | trim


def nominal_code(corner, capacitance, folder, echoes):
    """The search itself on the nominal top die, the copy's echo times it saw kept in
    ECHOES, and whether the round trips alone pick the same code."""
    coarse, trim, done = calibrate.search(corner, capacitance, folder)
    for found in done:
        echoes[combined(found["coarse"], found["trim"])] = found["x_rep_s"]
    arrival = float(np.mean([found["rx_s"] for found in done]))
    agrees = all(found["cal_late"] == (found["rx_s"] > found["x_rep_s"]) for found in done)
    agrees &= successive(lambda code: arrival > echoes[code]) == combined(coarse, trim)
    cpu = sum(found["cpu_s"] for found in done)
    return combined(coarse, trim), arrival, agrees, cpu


def case_code(corner, capacitance, folder, parameters, start, echoes):
    """The code the search picks with a perturbed channel-side top die, from its echo's
    arrival against the copy's echo times; a code not yet seen gets a trial."""
    trials = top_die_trials(corner, capacitance, folder, parameters)
    first = trials.run(*calibrate.split_code(start))
    arrival, cpu = first["rx_s"], first["cpu_s"]
    echoes.setdefault(start, first["x_rep_s"])

    def late(code):
        nonlocal cpu
        found = trials.run(*calibrate.split_code(code))
        cpu += found["cpu_s"]
        echoes.setdefault(code, found["x_rep_s"])
        return arrival > echoes[code]

    def known(code):
        return arrival > echoes[code] if code in echoes else late(code)

    # the search can end on a code it never tried, one below its last trial
    code = successive(known)
    known(code)
    return code, arrival, cpu


# ---------------------------------------------------------------- clock delays
def top_clock_delay(time_s, drive, clock, start, stop, period, threshold):
    """Delay from the tx input's zero crossings to clk_top's like edges at THRESHOLD between
    START and STOP, modulo PERIOD: a circular mean, rising and falling weighed equally."""
    turns = []
    for edge in ("rise", "fall"):
        inputs = measure.crossings(time_s, drive, 0.0, edge)
        outputs = measure.after(measure.crossings(time_s, clock, threshold, edge), start)
        outputs = outputs[outputs <= stop]
        if outputs.size < 3:
            raise measure.MeasureError(f"clk_top has {outputs.size} {edge} edges in the window")
        delays = measure.edge_delays(inputs, outputs, period)
        turns.append(np.mean(np.exp(2j * np.pi * delays / period)))
    return float(np.angle(np.mean(turns)) / (2 * np.pi) % 1.0 * period)


def wrapped(difference, period):
    """DIFFERENCE of two delays taken modulo PERIOD, in [-PERIOD/2, PERIOD/2)."""
    return (difference + period / 2) % period - period / 2


def clock_edges():
    """The disarming pulse, which fires the echo and leaves the keeper alone, then the clock."""
    times, states = link.clock(CLOCK_AT, CLOCK_END, CLOCK_PERIOD)
    pulse_times, pulse_states = link.disarm_pulse()
    return pulse_times + times, pulse_states + states


def clock_input(name, corner):
    return link.cml_drive(f"{name}in", corner, *clock_edges(), CLOCK_END)


def channel_clock(name, corner, capacitance):
    return (
        clock_input(name, corner) + link.copy_bias(name)
        + f"x{name}tx {name}inp {name}inn 0 vdd {name}a vcc vdd 0 {name}vbn tx\n"
        + f"x{name}ch {name}a {name}b 0 channel c={capacitance:.6g}\n"
        + link.far_end(name, f"{name}b", corner)
    )


def mirror_clock(name, corner, code):
    return replica.path(name, corner, *calibrate.split_code(code), *clock_edges(), CLOCK_END)


def clock_delay(corner, folder, name, cells, body, side):
    """2.0 GHz delay from the tx input of copy SIDE to its clk_top, and the CPU time."""
    time_s, columns, result, _ = link.run(
        corner, folder, name, "mirror case clock delay", cells, body, CLOCK_END,
        [f"{side}inp", f"{side}inn", f"clk{side}"], [(side, f"{side}b")])
    drive = columns[f"{side}inp"] - columns[f"{side}inn"]
    delay = top_clock_delay(time_s, drive, columns[f"clk{side}"], *CLOCK_WINDOW, CLOCK_PERIOD,
                            corner.vdd / 2)
    return delay, result.cpu_s


def rsil_check(corner, folder, high, low):
    """Resistance of an rsil with the HIGH and LOW cases' parameters over a plain one."""
    lines = "vplain plain 0 1\nxplain plain 0 0 rsil w=0.5u l=28u\n"
    for case, (name, value) in (("high", high["rsil"]), ("low", low["rsil"])):
        lines += (f"v{case} {case} 0 1\nx{case} {case} 0 0 rsil w=0.5u l=28u "
                  f"{name}={value:.6g}\n")
    text = ("* rsil scale check\n" + kit.header(corner) + lines + ".control\nop\n"
            + "let high = i(vplain) / i(vhigh)\nlet low = i(vplain) / i(vlow)\n"
            + "print high low\n.endc\n.end\n")
    result = ngspice.run(text, folder, "rsil_check")
    return (result.values["high"], result.values["low"]), result.cpu_s


# ---------------------------------------------------------------- cases
def channel_cases(corner, chan_ps, capacitance, folder, cases):
    """Matched code and clock-delay error of every case on one bench channel."""
    echoes, figures = {}, {}
    start, arrival, agrees, cpu = nominal_code(corner, capacitance, folder / "nominal", echoes)
    figures[f"nominal_{chan_ps}_direct_agrees"] = float(agrees)
    found = {"nominal": (start, arrival)}
    for case, parameters in cases.items():
        if case != "nominal":
            code, arrival, spent = case_code(corner, capacitance, folder / case, parameters,
                                             start, echoes)
            found[case] = (code, arrival)
            cpu += spent

    mirror_cells = replica.cells()
    copies = {}
    for case, (code, arrival) in found.items():
        if code not in copies:
            copies[code] = clock_delay(corner, folder / "clock", f"copy{code}", mirror_cells,
                                       mirror_clock("r", corner, code), "r")
            cpu += copies[code][1]
        cells = top_die_copy(channel.cells(), cases[case])
        delay, spent = clock_delay(corner, folder / "clock", f"channel_{case}", cells,
                                   channel_clock("c", corner, capacitance), "c")
        cpu += spent
        coarse, trim = calibrate.split_code(code)
        figures[f"{case}_{chan_ps}_coarse"] = coarse
        figures[f"{case}_{chan_ps}_trim"] = trim
        # no series-R step yet: ch_rep holds one series rsil, so no R code is printed
        figures[f"{case}_{chan_ps}_echo_residual_ps"] = (arrival - echoes[code]) * 1e12
        figures[f"{case}_{chan_ps}_clock_modulo_period_ps"] = delay * 1e12
        figures[f"{case}_{chan_ps}_clock_error_ps"] = wrapped(delay - copies[code][0],
                                                              CLOCK_PERIOD) * 1e12
    return figures, cpu


def cases(channels=CASE_CHANNELS_PS, folder=None):
    """The top die's rsil at +/-14 % and 10 K warmer than its nominal copy: per channel,
    the matched mirror code and clk_top's 2.0 GHz delay less the copy's, keeper only."""
    corner = kit.corner_from_env()
    folder = Path(folder) if folder else ROOT / "build" / "mirror" / corner.name / "cases"
    parameters = case_parameters(corner)
    ratios, cpu = rsil_check(corner, folder, parameters["rsil_high"], parameters["rsil_low"])
    for ratio, scale in zip(ratios, (1 + RSIL_SPREAD, 1 - RSIL_SPREAD)):
        if abs(ratio - scale) > 1e-3:
            raise measure.MeasureError(f"an rsil case scales rsil by {ratio:.4f}, not {scale}")
    capacitances, spent = channel.channel_capacitances(corner, channels, folder / "sizing")
    figures = {"rsil_high_scale": ratios[0], "rsil_low_scale": ratios[1]}
    cpu += spent
    for chan_ps, capacitance in zip(channels, capacitances):
        found, spent = channel_cases(corner, chan_ps, capacitance, folder / f"chan{chan_ps}",
                                     parameters)
        figures.update(found)
        cpu += spent
    figures["cases_cpu_s"] = cpu
    for name, value in figures.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


# The die-to-die cases search a mirror code for the nominal die and each case
# on both channels, about 45 minutes at typ, more than the sign-off budget of
# the code sweep beside them; they run alone, outside sign-off, with --cases.
if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--cases"]:
            cases()
        elif sys.argv[1:]:
            raise ValueError(f"unknown arguments {sys.argv[1:]}, only --cases")
        else:
            main()
    except Exception as error:
        print(f"mirror bench failed: {error}", file=sys.stderr)
        sys.exit(1)
