# -----------------------------------------------------------------------------
# benches/corrector.py  settled duty-corrector levels by open-loop bisection
# -----------------------------------------------------------------------------
import os
import sys
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import calibrate, channel, link  # noqa: E402
from weir import codes, deck, kit, measure, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias", "cml_buf", "tx", "ch_rep", "bterm", "conv", "echo_drv", "idle_det"]
LEVELS = ["channel", "dll_top"]

# -----------------------------------------------------------------------------
# timing and search
# -----------------------------------------------------------------------------
FREQUENCY = 2.0e9
STEP_S = 10e-12
# The slow base-die deck stopped with timestep too small at a 10 ps maximum
# step; every corrector deck runs at 5 ps.
MAX_STEP_S = 5e-12
CLOCK_START_S = 0.2e-9
LEAD_S = 8e-9
DWELL_S = 3e-9
SETTLE_S = 1.5e-9
RAMP_S = 50e-12
FIRST_LEVELS = 7
LEVELS_A_DECK = 4
SEARCH_SPAN = (0.15, 0.9)
LINEAR = (0.05, 0.95)
TOLERANCE_V = 3e-3
DUTY_TOLERANCE = 0.01
GUESS_LEVELS = 5
GUESS_SPACING = 0.9
MAX_DECKS = 6
CONFIRM_S = 40e-9
START_SPAN_S = (3e-9, 8e-9)
END_SPAN_S = 10e-9
WORKERS = 2
TARGET = 0.5


@dataclass(frozen=True)
class Corrector:
    name: str
    deck: str
    scope: str
    path: tuple
    die: tuple = ()
    far_end: str = ""
    edge_s: float = 20e-12
    idle: str = ""

    @property
    def dcc(self):
        return f"{self.scope}.dcc"


CLOCK = ("vcc", "vdd", "vclkc", "vclkp", "vclkn", "rclkp", "rclkn")
CORRECTORS = {
    "top": Corrector("top", "corrector_top.sp", "xtop.xconv", CLOCK + ("xtx", "xchan"),
                     ("vcc", "vdd", "xtop"), "b", idle="xtop.xidle"),
    "copy": Corrector("copy", "corrector_copy.sp", "xtop.xconv", CLOCK + ("xtx", "xmirror"),
                      ("vcc", "vdd", "xtop"), "b", idle="xtop.xidle"),
    "base": Corrector("base", "corrector_base.sp", "xconvb", CLOCK + ("xrefbuf", "xconvb"),
                      edge_s=25e-12),
}
# The copy is the same die on a calibrated copy of the channel, so its level lies
# near the top die's: its search starts round that level instead of the whole span.
LEADERS = {"copy": "top"}


@dataclass
class Outcome:
    name: str
    level_v: float = float("nan")
    open_duty_pct: float = float("nan")
    start_duty_pct: float = float("nan")
    end_duty_pct: float = float("nan")
    drift_mv: float = float("nan")
    in_range: bool = True
    slope: float = float("nan")
    cpu_s: float = 0.0
    trials: list = field(default_factory=list)
    error: str = ""


# -----------------------------------------------------------------------------
# deck text
# -----------------------------------------------------------------------------
def pick(text, names):
    """Element lines of a filled deck whose instance name is in NAMES."""
    kept = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            kept.append(line)
    return "\n".join(kept) + "\n"


def mirror_lines(mirror):
    selects, trims = codes.mirror_bits(*mirror)
    return " ".join("vdd" if bit else "0" for bit in selects + trims)


def clock_wave(edge_s, stop_s, sign):
    """PWL of one side of the clock about its middle: still at zero until CLOCK_START_S,
    a half step to the first high, then full swings at FREQUENCY."""
    half = link.SWING / 2 * sign
    points = [(0.0, 0.0), (CLOCK_START_S, 0.0), (CLOCK_START_S + edge_s / 2, half)]
    edge, level = CLOCK_START_S + 0.5 / FREQUENCY, half
    while edge < stop_s:
        points += [(edge - edge_s / 2, level), (edge + edge_s / 2, -level)]
        edge, level = edge + 0.5 / FREQUENCY, -level
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def fields(corner, corrector, capacitance, mirror, line, stop_s):
    """Every field of the corrector's deck but HEADER, CELLS, NODESET, STOP and WAVE."""
    found = {
        "VCML": f"{corner.vcml:g}", "VDD": f"{corner.vdd:g}",
        "CLOCK_MID": f"{corner.vcml - link.SWING / 2:g}",
        "CLOCK_P": clock_wave(corrector.edge_s, stop_s, 1),
        "CLOCK_N": clock_wave(corrector.edge_s, stop_s, -1),
        "DCC": corrector.dcc, "SENSE": f"{corrector.scope}.slew",
        "CORRECTOR": line, "STEP": f"{STEP_S:g}", "MAX_STEP": f"{MAX_STEP_S:g}",
    }
    if corrector.name == "top":
        found["CAPACITANCE"] = f"{capacitance:.6g}"
    if corrector.name == "copy":
        found.update(COARSE=mirror[0], TRIM=mirror[1], MIRROR_LINES=mirror_lines(mirror))
    return found


def hold_line(corner, corrector, levels):
    """A staircase on dcc: LEAD_S at the first level, DWELL_S at each, RAMP_S between.

    The operating point is taken at the bottom of SEARCH_SPAN, where the converter
    sits at a rail: near its threshold the still, balanced input leaves the whole
    chain in its high-gain region and the operating point often fails.
    """
    park = SEARCH_SPAN[0] * corner.vdd
    points = [(0.0, park), (CLOCK_START_S, park), (CLOCK_START_S + RAMP_S, levels[0])]
    start = LEAD_S
    for previous, level in zip(levels[:-1], levels[1:]):
        points += [(start, previous), (start + RAMP_S, level)]
        start += DWELL_S
    wave = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"vhold {corrector.dcc} 0 pwl({wave})" + busy_line(corner, corrector), start


def busy_line(corner, corrector):
    """The idle timer starts empty, as on a running channel, and the threshold at the
    running clock's mean.

    From an operating point the B end is still, so the timer sits full and arm
    is high: the first clk_top high longer than 1 ns then fires the echo, whose
    pull on the B end holds clk_top high for several nanoseconds. The still,
    balanced B end sits on its own mean, where the operating point fails unless
    the threshold is held.
    """
    if not corrector.idle:
        return ""
    die = corrector.idle.rsplit(".", 1)[0]
    mean = corner.vcml - link.RUNNING_MEAN_V
    return (f"\n.ic v({corrector.idle}.tmr)=0 v({corrector.idle}.xct.1)=0 "
            f"v({die}.mean)={mean:.4f} v({die}.xbterm.xcm.1)={mean:.4f}")


def release_lines(corner, corrector, level):
    """Start values for a closed-loop deck: dcc at LEVEL, both filters at mid-supply.

    The OTA's start delay is preset as run out, so the integrator works from the
    first cycle instead of after 20 ns of a held dcc.
    """
    scope = corrector.scope
    middle = corner.vdd / 2
    starts = {f"{scope}.dcc": level, f"{scope}.xcdcc.1": level,
              f"{scope}.avg": middle, f"{scope}.xcf.1": middle,
              f"{scope}.avgb": middle, f"{scope}.xcfb.1": middle,
              f"{scope}.od": corner.vdd, f"{scope}.xcod.1": corner.vdd}
    return (".ic " + " ".join(f"v({node})={value:.6g}" for node, value in starts.items())
            + busy_line(corner, corrector))


# -----------------------------------------------------------------------------
# operating point seeds
# -----------------------------------------------------------------------------
def bias_seed(corner, folder):
    text = "vcc vcc 0 {:g}\nvdd vdd 0 {:g}\nxbias vbn vcc vdd 0 bias\n".format(
        corner.vcml, corner.vdd)
    result = link._solve(corner, folder, "seed_bias", kit.cell_netlist(["bias"]), "", text)
    if "vbn" not in result.values:
        raise ngspice.SimulationError("bias seed printed no vbn")
    return result.values, result.cpu_s


def nodeset(corner, corrector, given, seed_line, bias, folder, tag):
    """Node sets from the bias alone and the parts alone on a fixed vbn.

    The whole deck with tx, the channel and a top die finds no operating point,
    so the path to the B end (on a bare termination) and the die are solved
    apart and seed it, as the link benches do.
    """
    cells = link.netlist(LEAVES, LEVELS)
    fixed = f"vseedbn vbn 0 {bias['vbn']:.9g}\n"
    body = deck.fill(corrector.deck, HEADER="", CELLS="", NODESET="", STOP="0", WAVE="seed",
                     **given)
    hold = seed_line + "\n"
    if corrector.far_end:
        # 2 kohm: on the keeper's 8 kohm alone the path finds no operating point
        bare = f"xseedrt vcc {corrector.far_end} 0 rsil w=0.5u l=142u\n"
        die = corrector.idle.rsplit(".", 1)[0]
        running = link.running_start("seed", die, corrector.far_end, corner)
        parts = [("path", pick(body, corrector.path) + bare),
                 ("die", pick(body, corrector.die) + hold + running)]
    else:
        parts = [("path", pick(body, corrector.path) + hold)]
    seeds = {node: value for node, value in bias.items() if node.startswith("xbias.")}
    seeds["vbn"] = bias["vbn"]
    cpu = 0.0
    for part, text in parts:
        result = link._solve(corner, folder, f"seed_{tag}_{part}", cells, "", fixed + text)
        seeds.update(result.values)
        cpu += result.cpu_s
    return deck.node_sets(seeds, ["vcc", "vdd", "xseedrt.", "xseedra."]), cpu


def run_deck(corner, corrector, capacitance, mirror, bias, folder, tag, line, stop_s,
             seed_line=None, seeds=None):
    """Run one deck; SEED_LINE replaces LINE in the parts' operating points, and SEEDS,
    node sets from an earlier deck with the same start, skips them."""
    given = fields(corner, corrector, capacitance, mirror, line, stop_s)
    cpu = 0.0
    if seeds is None:
        seeds, cpu = nodeset(corner, corrector, given, seed_line or line, bias, folder, tag)
    text = deck.fill(corrector.deck, HEADER=kit.header(corner),
                     CELLS=link.netlist(LEAVES, LEVELS), NODESET=seeds, STOP=f"{stop_s:.6g}",
                     WAVE=f"{tag}.dat", **given)
    result = ngspice.run(text, folder, tag)
    time_s, columns = result.wave(tag)
    if columns.shape[1] != 3:
        raise ngspice.SimulationError(f"{tag}: {columns.shape[1]} columns for 3 vectors")
    return time_s, columns, result.cpu_s + cpu, seeds


# -----------------------------------------------------------------------------
# measures
# -----------------------------------------------------------------------------
def duty(time_s, clock, level, start, stop):
    """Duty over whole cycles in START..STOP; a clock that never crosses is 0 or 1."""
    keep = (time_s >= start) & (time_s <= stop)
    if np.count_nonzero(keep) < 10:
        raise measure.MeasureError(f"window {start:.3g} to {stop:.3g} s holds too few points")
    t, v = time_s[keep], clock[keep]
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if rises.size < 2:
        return float(np.mean(v > level) > 0.5)
    try:
        return float(np.mean(measure.duty_cycle(rises, falls)))
    except measure.MeasureError:
        # runt pulses: the share of time above LEVEL still orders the levels
        return float(np.mean(v > level))


def level_duties(time_s, columns, corner, levels):
    half = corner.vdd / 2
    found = []
    for k, level in enumerate(levels):
        stop = LEAD_S + k * DWELL_S
        start = stop - DWELL_S + SETTLE_S
        found.append((level, duty(time_s, columns[:, 0], half, start, stop),
                      duty(time_s, columns[:, 2], half, start, stop)))
    return found


# -----------------------------------------------------------------------------
# search and confirmation
# -----------------------------------------------------------------------------
def next_levels(low, high):
    """Levels inside the bracket: evenly spread, or closer round the interpolated crossing
    once both ends have a running clock."""
    (low, low_duty), (high, high_duty) = low, high
    inside = all(LINEAR[0] < value < LINEAR[1] for value in (low_duty, high_duty))
    if not inside:
        return list(np.linspace(low, high, LEVELS_A_DECK + 2)[1:-1])
    guess = low + (TARGET - low_duty) * (high - low) / (high_duty - low_duty)
    span = (high - low) / 3
    start = min(max(guess - span / 2, low), high - span)
    return list(np.linspace(start, start + span, LEVELS_A_DECK))


def guess_levels(corner, guess):
    """GUESS_LEVELS levels centred on a level and slope (V, duty a volt) from another
    converter, so close that two neighbours round the crossing already meet a tolerance."""
    level, slope = guess
    spacing = GUESS_SPACING * max(TOLERANCE_V, DUTY_TOLERANCE / abs(slope))
    low, high = (fraction * corner.vdd for fraction in SEARCH_SPAN)
    offsets = (np.arange(GUESS_LEVELS) - (GUESS_LEVELS - 1) / 2) * spacing
    return list(np.clip(level + offsets, low, high))


def search(corner, corrector, capacitance, mirror, bias, folder, outcome, guess=None):
    """Narrow a bracket on dcc round 50 % duty at the converter output, a staircase of
    held levels a deck, then interpolate inside the last bracket. Without a crossing in
    SEARCH_SPAN the level is the end of the span whose duty lies nearer 50 %, and
    in_range is cleared then and when no level in the bracket runs the clock.

    With GUESS the first deck holds levels round it; when they hold no crossing the
    search goes on from the whole span, as without a guess.
    """
    low, high = (fraction * corner.vdd for fraction in SEARCH_SPAN)
    spanned = guess is None
    levels = guess_levels(corner, guess) if guess else list(np.linspace(low, high, FIRST_LEVELS))
    known, seeds = [], None
    for index in range(MAX_DECKS):
        line, stop = hold_line(corner, corrector, levels)
        # Every search deck starts parked at the same level, so the first deck's
        # node sets serve all of them.
        time_s, columns, cpu, seeds = run_deck(corner, corrector, capacitance, mirror, bias,
                                               folder, f"{corrector.name}_search{index}",
                                               line, stop, seeds=seeds)
        outcome.cpu_s += cpu
        found = level_duties(time_s, columns, corner, levels)
        outcome.trials += found
        known = sorted(set(known) | {(level, value) for level, value, _ in found})
        pairs = [(a, b) for a, b in zip(known[:-1], known[1:])
                 if (a[1] - TARGET) * (b[1] - TARGET) <= 0]
        if not pairs and not spanned:
            # the guess missed: the whole span next
            spanned = True
            levels = list(np.linspace(low, high, FIRST_LEVELS))
            continue
        if not pairs:
            # The corrector cannot reach 50 % and integrates to the end nearest it.
            outcome.in_range = False
            return min((known[0], known[-1]), key=lambda pair: abs(pair[1] - TARGET))[0]
        (low, low_duty), (high, high_duty) = pairs[0]
        if high - low <= TOLERANCE_V or abs(high_duty - low_duty) <= DUTY_TOLERANCE:
            break
        levels = next_levels(*pairs[0])
    else:
        raise measure.MeasureError(f"{corrector.name}: bracket still {high - low:.4f} V wide")
    if not any(LINEAR[0] < value < LINEAR[1] for value in (low_duty, high_duty)):
        # the output jumps from stuck high to stuck low: no level runs the clock
        outcome.in_range = False
    if high_duty == low_duty:
        return (low + high) / 2
    outcome.slope = (high_duty - low_duty) / (high - low)
    return low + (TARGET - low_duty) * (high - low) / (high_duty - low_duty)


def confirm(corner, corrector, capacitance, mirror, bias, folder, outcome):
    """Release dcc from the found level and follow the closed loop for CONFIRM_S; the duty
    over START_SPAN_S is the duty at the found level."""
    line = release_lines(corner, corrector, outcome.level_v)
    held = f"vhold {corrector.dcc} 0 {outcome.level_v:.6g}" + busy_line(corner, corrector)
    time_s, columns, cpu, _ = run_deck(corner, corrector, capacitance, mirror, bias, folder,
                                       f"{corrector.name}_confirm", line, CONFIRM_S, held)
    outcome.cpu_s += cpu
    half = corner.vdd / 2
    outcome.start_duty_pct = 100 * duty(time_s, columns[:, 0], half, *START_SPAN_S)
    outcome.end_duty_pct = 100 * duty(time_s, columns[:, 0], half,
                                      CONFIRM_S - END_SPAN_S, CONFIRM_S)
    final = float(np.mean(columns[time_s >= CONFIRM_S - 1e-9, 1]))
    outcome.drift_mv = (final - outcome.level_v) * 1e3


def search_one(corner, name, capacitance, mirror, bias, folder, guess=None):
    corrector = CORRECTORS[name]
    outcome = Outcome(name)
    try:
        outcome.level_v = search(corner, corrector, capacitance, mirror, bias, folder, outcome,
                                 guess)
        trials = sorted(outcome.trials)
        outcome.open_duty_pct = 100 * float(np.interp(
            outcome.level_v, [level for level, _, _ in trials], [value for _, value, _ in trials]))
    except (ngspice.SimulationError, measure.MeasureError, deck.DeckError) as error:
        outcome.error = str(error)
    return outcome


def confirm_one(corner, outcome, capacitance, mirror, bias, folder):
    try:
        confirm(corner, CORRECTORS[outcome.name], capacitance, mirror, bias, folder, outcome)
    except (ngspice.SimulationError, measure.MeasureError, deck.DeckError) as error:
        outcome.error = str(error)
    return outcome


def guess_from(outcome):
    """A leader's level and slope, when it found a crossing with a running clock."""
    if outcome.error or not outcome.in_range or not np.isfinite(outcome.slope):
        return None
    return outcome.level_v, outcome.slope


def settled_levels(corner, capacitance, mirror, folder, workers=WORKERS, details=None):
    """Settled dcc of each corrector ("top", "copy", "base"), with the duty at that level
    ("<name>_duty_pct"), its closed-loop drift ("<name>_drift_mv") and "cpu_s"."""
    folder = Path(folder)
    mirror = tuple(mirror)
    bias, cpu = bias_seed(corner, folder)
    given = (capacitance, mirror, bias, folder)
    settled = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        running = {pool.submit(search_one, corner, name, *given): ("search", name)
                   for name in CORRECTORS if name not in LEADERS}
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for job in done:
                stage, name = running.pop(job)
                outcome = job.result()
                if stage == "search":
                    # followers first: their search and confirmation take longest
                    for follower in (other for other, leader in LEADERS.items() if leader == name):
                        running[pool.submit(search_one, corner, follower, *given,
                                            guess_from(outcome))] = ("search", follower)
                if stage == "confirm" or outcome.error:
                    settled[name] = outcome
                else:
                    running[pool.submit(confirm_one, corner, outcome, *given)] = ("confirm", name)
    outcomes = [settled[name] for name in CORRECTORS]
    failed = [f"{outcome.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    if details is not None:
        details.extend(outcomes)
    if failed:
        raise ngspice.SimulationError("\n".join(failed))
    found = {"cpu_s": cpu + sum(outcome.cpu_s for outcome in outcomes)}
    for outcome in outcomes:
        found[outcome.name] = outcome.level_v
        found[f"{outcome.name}_duty_pct"] = outcome.start_duty_pct
        found[f"{outcome.name}_open_duty_pct"] = outcome.open_duty_pct
        found[f"{outcome.name}_end_duty_pct"] = outcome.end_duty_pct
        found[f"{outcome.name}_drift_mv"] = outcome.drift_mv
        found[f"{outcome.name}_in_range"] = int(outcome.in_range)
    return found


# -----------------------------------------------------------------------------
# main
# -----------------------------------------------------------------------------
def main():
    corner = kit.corner_from_env()
    chan_ps = float(os.environ.get("SIGNOFF_CHAN_PS", "300"))
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "corrector"))
    folder = folder / f"{corner.name}_{chan_ps:g}"
    capacitances, cpu = channel.channel_capacitances(corner, [chan_ps], folder / "channel")
    capacitance = float(capacitances[0])
    given = os.environ.get("CORRECTOR_MIRROR")
    if given:
        mirror = tuple(int(word) for word in given.split(","))
    else:
        code, _, _, spent = calibrate.nearest_mirror_code(corner, chan_ps * 1e-12,
                                                          folder / "mirror")
        mirror = calibrate.split_code(code)
        cpu += spent
    details = []
    try:
        workers = int(os.environ.get("CORRECTOR_WORKERS", WORKERS))
        found = settled_levels(corner, capacitance, mirror, folder / "decks", workers, details)
    finally:
        for outcome in details:
            for level, value, slew in outcome.trials:
                print(f"# {outcome.name} dcc {level:.4f} V: out {100 * value:.2f} %, "
                      f"slew {100 * slew:.2f} %", file=sys.stderr)
    figures = {"chan_c_pf": capacitance * 1e12, "mirror_coarse": mirror[0],
               "mirror_trim": mirror[1]}
    for name in CORRECTORS:
        figures[f"dcc_{name}_v"] = found[name]
        figures[f"duty_{name}_pct"] = found[f"{name}_duty_pct"]
        figures[f"open_duty_{name}_pct"] = found[f"{name}_open_duty_pct"]
        figures[f"end_duty_{name}_pct"] = found[f"{name}_end_duty_pct"]
        figures[f"drift_{name}_mv"] = found[f"{name}_drift_mv"]
        figures[f"in_range_{name}"] = found[f"{name}_in_range"]
    figures["corrector_cpu_s"] = found["cpu_s"]
    figures["cpu_s"] = cpu + found["cpu_s"]
    for name, value in figures.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"corrector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
