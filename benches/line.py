# -----------------------------------------------------------------------------
# line.py  forward line and interpolator bench: span, cover, runts
# -----------------------------------------------------------------------------
# The controller's walk in each band runs here; the fine steps over two adjacent
# cells run in the steps bench (benches/steps.py), a sign-off bench of its own, so
# that the line cells, which sign-off starts first, hold their slots only for the
# walks while the loop cells wait for a slot (design failure 86).
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from weir import kit, measure, ngspice, stress, trim  # noqa: E402
from weir.deck import node_sets  # noqa: E402
import line_support as support  # noqa: E402

CELLS = ("cml_buf", "dl_cell", "tapmux", "pi", "pi_buf", "bias", "tx")
BANDS = {"hi": (0, 2.0e9), "lo": (1, 1.0e9)}
SOURCE_EDGE_S = 20e-12
CODE_EDGE_S = 30e-12
SWING_V = 0.3
START_PERIODS = 6
# In the low band at the slow corner a 20 ps time step stops the run with
# timestep too small as a tap's tail turns on, so both bands step at most 10 ps.
MAX_STEP_S = 10e-12
# Find the operating point at P = 62 and move to P = 0 when the walk starts: with
# tap 0 selected the operating point does not converge (NaN at the tap 0 buffer).
OPERATING_POINT_STATE = ("start", 62, 2, 3, 0, False)
LINE_INSTANCES = {"xref", "xeven", "xodd", "xpi", "xpibuf", "xload8"} | {f"xd{cell}" for cell in range(8)}
LOAD_INSTANCES = ("xtx", "xtxrep")
# Fine steps over coarse cells 2 and 3, an even and an odd cell, in one deck a
# band behind a lead state, in the steps bench. Four
# decks a band each paid a lead and an operating point (42.6 CPU-minutes at
# typ); with cell 2's steps closing the main walk, that walk paid a second lead
# for the jump into them and ran longest of the four decks.
STEP_FIRST, STEP_LAST = 62, 124
WORKERS = 4
SPEED_PROBE = trim.SLOWEST
TAPS_PERIODS = 4
# From the operating point the line's delay settles with the devices'
# temperatures, so the probe reads its taps after 20 ns (design failure 79).
TAPS_SETTLE_S = 20e-9
# Fine steps held 1.5 periods read up to 1.2 ps off those held 2.8 periods in
# the high band at 2.0 GHz, and up to 0.35 ps off in the low band at 1.0 GHz,
# where 1.5 periods are 1.5 ns (positions 62 to 93 at typ; scratch decks on
# the trimmed line, schematic), so a fine step's state is held 1.4 ns or 1.5
# periods. The controller's walk keeps near three periods in both bands: its
# weight jumps move most of the interpolator's current at once, and at 1.5
# periods in the low band cover_lo read 0.994 against 1.008 and a cell's end
# step -1.2 ps against +2.7 ps (line bench, typ, schematic).
SETTLED_HOLD_S = 1.4e-9
# A fine-step run starts from the operating point, where one device of every
# pair is hot and the other cold; the kit's thermal time constant of a
# one-emitter device is about 4.7 ns, so its lead state is held 20 ns.
LEAD_S = 20e-9


def figure(name, value):
    if value is None or not np.isfinite(value):
        raise measure.MeasureError(f"{name} could not be measured")
    print(f"{name} = {value:.6g}")


def note(text):
    print(text, file=sys.stderr)


# ---------------------------------------------------------------- deck -------

def schedule(period_s, walk=None):
    """Walk entries with their start times; hold times vary so codes change at many phases.

    A state of the controller's walk is held near three periods; a fine step's
    state, one unit of weight away from the last, at least SETTLED_HOLD_S and 1.5
    periods. The last rise of a hold is the one measured.
    """
    # the main walk starts once the line's temperatures have settled
    settle_s = LEAD_S if walk is None else 0.0
    walk = main_walk() if walk is None else list(walk)
    times = []
    now = START_PERIODS * period_s + settle_s
    for index, entry in enumerate(walk):
        times.append(now)
        if entry[0] == "lead":
            hold = LEAD_S / period_s
        elif entry[5]:
            hold = 1.5
        elif entry[0] == "fine" and entry[1] % support.FINE == 0:
            # a multiplexer changes its tap: held as the controller's walk is,
            # since at 1.5 periods in the low band the fall edge read 5.7 ps
            # late there (line bench, typ, position 93, schematic)
            hold = 2.8
        elif entry[0] == "fine":
            hold = max(1.5, SETTLED_HOLD_S / period_s)
        else:
            hold = 2.8
        now += (hold + 0.6 * ((index * 0.377) % 1.0)) * period_s
    return walk, times, now + period_s


def main_walk():
    """The controller's walk around every coarse boundary."""
    return support.controller_walk()


def steps_walk():
    """Every fine step of cells 2 and 3 behind a lead state at the operating point's position."""
    return support.lead_walk(support.step_walk(STEP_FIRST, STEP_LAST))


def code_sources(walk, times, corner):
    level = corner.vdd
    sources = []
    walk = [OPERATING_POINT_STATE] + list(walk)
    times = [0.0] + list(times)

    def source(name, net, points):
        text = support.pwl(points, CODE_EDGE_S)
        sources.append(f"{name} {net} 0 pwl({text})")

    for tap in range(5):
        source(f"vse{tap}", f"even_sel{tap}",
               [(t, level if entry[2] == 2 * tap else 0.0) for entry, t in zip(walk, times)])
    for tap in range(4):
        source(f"vso{tap}", f"odd_sel{tap}",
               [(t, level if entry[3] == 2 * tap + 1 else 0.0) for entry, t in zip(walk, times)])
    for bit in range(31):
        source(f"vw{bit}", f"w{bit}",
               [(t, level if entry[4] > bit else 0.0) for entry, t in zip(walk, times)])
    return sources


def instances():
    """Top-level instances of the line, as lines of words."""
    rows = [
        "xref inp inn tap0p tap0n vcc 0 vbn cml_buf",
        "xconvb tap0p tap0n sb1p sb1n vccl 0 vbn cml_buf",
        "xdiv2 tap0p tap0n sb2p sb2n vccl 0 vbn cml_buf",
    ]
    for cell in range(8):
        rows.append(f"xd{cell} tap{cell}p tap{cell}n tap{cell + 1}p tap{cell + 1}n band speed0 speed1 "
                    "vcc vdd 0 vbn dl_cell")
    # a ninth cell loads the last tap as the others are loaded
    rows.append("xload8 tap8p tap8n tap9p tap9n band speed0 speed1 vcc vdd 0 vbn dl_cell")
    even = " ".join(f"tap{2 * k}p tap{2 * k}n" for k in range(5))
    odd = " ".join(f"tap{2 * k + 1}p tap{2 * k + 1}n" for k in range(4))
    rows.append(f"xeven {even} " + " ".join(f"even_sel{k}" for k in range(5))
                + " ap an vcc vdd 0 vbn tapmux")
    rows.append(f"xodd {odd} vcc vcc " + " ".join(f"odd_sel{k}" for k in range(4))
                + " 0 bp bn vcc vdd 0 vbn tapmux")
    weights = " ".join(f"w{k}" for k in range(31))
    rows.append(f"xpi ap an bp bn {weights} pip pin vcc vdd 0 vbn pi")
    rows.append("xpibuf pip pin outp outn vcc 0 vbn pi_buf")
    # tx and tx_rep in the state of tracking, en high, as the interpolator
    # drives them in the loop; with en low the clock tail's node floats.
    for name in LOAD_INSTANCES:
        rows.append(f"{name} outp outn 0 vdd {name}_a vccl vdd 0 vbn tx")
    rows.append("xbias vbn vccl vdd 0 bias")
    return rows


def sources(corner, band_name, netlist, walk, times, speed=None):
    """Supplies, speed trim, reference and code sources."""
    band, frequency = BANDS[band_name]
    period = 1.0 / frequency
    lines = [
        "* supplies; vccl feeds bias and loads, outside the line's current",
        "vcc vcc 0 {vcml}",
        "vccl vccl 0 {vcml}",
        "vdd vdd 0 {vdd}",
        f"vband band 0 {band * corner.vdd:g}",
    ]
    if speed not in range(4):
        raise ValueError(f"speed trim {speed} is not a code of the delay cell's trim")
    lines += [f"vspeed{bit} speed{bit} 0 {corner.vdd * ((speed >> bit) & 1):g}" for bit in range(2)]
    half = period / 2 - SOURCE_EDGE_S
    lines += [
        "* reference, 50 ohm source with 20 ps edges",
        f"vsp sp 0 pulse({{vcml-{SWING_V}}} {{vcml}} {period:.6e} {SOURCE_EDGE_S:.3e} "
        f"{SOURCE_EDGE_S:.3e} {half:.6e} {period:.6e})",
        f"vsn sn 0 pulse({{vcml}} {{vcml-{SWING_V}}} {period:.6e} {SOURCE_EDGE_S:.3e} "
        f"{SOURCE_EDGE_S:.3e} {half:.6e} {period:.6e})",
        "rsp sp inp 50",
        "rsn sn inn 50",
        "",
    ]
    return lines + code_sources(walk, times, corner)


def driven_nets(lines):
    """Nets that a voltage source to ground holds in LINES."""
    return {words[1].lower() for words in (line.split() for line in lines)
            if len(words) > 2 and words[0][0].lower() == "v" and words[2] == "0"}


def seeds(corner, band_name, netlist, header, folder, speed=None):
    """Node sets for the loaded line, and the CPU seconds.

    With tx and tx_rep on the interpolator's output the deck's operating
    point diverges (NaN in the npn13G2 self-heating), so the line without its
    loads is solved first, then the loads alone on the line's output, vbn and
    supplies; their voltages seed the whole deck.
    """
    walk, times, _ = schedule(1.0 / BANDS[band_name][1])
    given = sources(corner, band_name, netlist, walk, times, speed)
    rows = instances()
    # No node sets: with the interpolator's tail keepers and the trimmed cells
    # the operating point is found from zero, and node sets at the tail
    # emitters' old level stop it (design failure 78).
    line = [f"* line bench, {band_name} band, {corner.name}, line alone", header, netlist, ""]
    line += given + [r for r in rows if r.split()[0] not in LOAD_INSTANCES]
    first = ngspice.operating_point("\n".join(line), folder, f"line_{band_name}_alone")
    values = dict(first.values)

    loads = [f"* line bench, {band_name} band, {corner.name}, loads alone", header, netlist, "",
             "vccl vccl 0 {vcml}", "vdd vdd 0 {vdd}"]
    loads += [f"v{net} {net} 0 {values[net]:.9g}" for net in ("vbn", "outp", "outn")]
    loads += [r for r in rows if r.split()[0] in LOAD_INSTANCES]
    second = ngspice.operating_point("\n".join(loads), folder, f"line_{band_name}_loads")
    values.update(second.values)
    start = node_sets(values, driven_nets(given))
    return start, first.cpu_s + second.cpu_s


def build_deck(corner, band_name, netlist, header, start, walk=None, devices=(), speed=None,
               record=("line", "v(outp)-v(outn) i(vcc) i(vdd)"), stop=None):
    """The loaded line's walk deck, its operating point seeded by the node sets START, with
    stress probes on DEVICES; RECORD names the wave file and its vectors."""
    _, frequency = BANDS[band_name]
    period = 1.0 / frequency
    walk, times, end = schedule(period, walk)
    stop = end if stop is None else stop
    rows = instances()
    lines = [f"* line bench, {band_name} band, {corner.name}", header, netlist, ""]
    lines += sources(corner, band_name, netlist, walk, times, speed)
    lines += rows
    lines += [
        "",
        "* start from the line alone and its loads alone",
        start,
        ".option method=trap klu",
        f".tran {period / 50:.4e} {stop:.6e} 0 {MAX_STEP_S:.4e}",
        ".control",
        "run",
        f"wrdata {record[0]}.dat {record[1]}",
    ]
    lines += stress.probe_lines(devices)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), walk, times, stop, devices


# ---------------------------------------------------------------- decks ------

# each deck writes its own wave file: the decks run side by side in one folder
MAIN_VECTORS = "v(outp)-v(outn) i(vcc) i(vdd)"
STEP_VECTORS = "v(outp)-v(outn) v(sp)-v(sn)"


def deck_job(job, read):
    """Run JOB's deck in a worker and READ its result into a dict with the CPU seconds.

    A failed run comes back as text with its CPU seconds rather than as an
    exception that loses them.
    """
    try:
        result = ngspice.run(job["deck"], job["folder"], job["name"])
        found = read(result, job)
    except ngspice.SimulationError as error:
        return {"name": job["name"], "error": str(error), "cpu_s": error.cpu_s}
    except measure.MeasureError as error:
        return {"name": job["name"], "error": f"{job['name']}: {error}", "cpu_s": result.cpu_s}
    return {"name": job["name"], "cpu_s": result.cpu_s, **found}


def read_main(result, job):
    """A band's main walk: its figures and the stress."""
    return {"found": analyse(result, job["name"], job["walk"], job["times"], job["stop"], job["period"]),
            "worst": stress.fold(stress.measured(result.values, job["devices"])["run"])}


def read_steps(result, job):
    """A band's fine-step deck: the fine holds of cells 2 and 3."""
    time_s, columns = result.wave(job["name"])
    return {"fine": support.fine_holds(time_s, columns[:, 0], columns[:, 1], job["walk"], job["times"],
                                       job["stop"], job["period"])}


def main_job(job):
    """Run one band's main walk in a worker."""
    return deck_job(job, read_main)


def step_job(job):
    """Run one band's fine-step deck in a worker."""
    return deck_job(job, read_steps)


def main_band_job(corner, band_name, netlist, header, start, folder, speed, devices):
    """The job of one band's main walk, with stress probes on DEVICES."""
    period = 1.0 / BANDS[band_name][1]
    deck, walk, times, stop, _ = build_deck(corner, band_name, netlist, header, start, devices=devices,
                                            speed=speed, record=(f"line_{band_name}", MAIN_VECTORS))
    return {"name": f"line_{band_name}", "deck": deck, "folder": str(folder), "walk": walk,
            "times": times, "stop": stop, "period": period, "devices": devices}


def steps_band_job(corner, band_name, netlist, header, start, folder, speed):
    """The job of one band's fine-step deck."""
    period = 1.0 / BANDS[band_name][1]
    deck, walk, times, stop, _ = build_deck(corner, band_name, netlist, header, start, walk=steps_walk(),
                                            speed=speed, record=(f"steps_{band_name}", STEP_VECTORS))
    return {"name": f"steps_{band_name}", "deck": deck, "folder": str(Path(folder) / f"steps_{band_name}"),
            "walk": walk, "times": times, "stop": stop, "period": period}


def run_jobs(jobs):
    """Results of (worker, job) pairs run side by side, one ngspice thread each, and the CPU seconds."""
    with ProcessPoolExecutor(max_workers=min(WORKERS, len(jobs))) as pool:
        running = [pool.submit(worker, job) for worker, job in jobs]
        results = [job.result() for job in running]
    cpu = sum(result["cpu_s"] for result in results)
    failed = [result for result in results if "error" in result]
    if failed:
        raise ngspice.SimulationError("\n".join(result["error"] for result in failed), cpu)
    return results, cpu


def step_figures(results, period):
    """Largest, smallest and mean fine step and the smallest swing of one band's runs."""
    steps = []
    for result in sorted(results, key=lambda result: result["positions"][0]):
        if np.any(np.diff(result["positions"]) != 1):
            raise measure.MeasureError(f"{result['name']} does not walk the positions one at a time")
        steps += [support.delay_steps(result[edge], period) for edge in ("rise", "fall")]
    covered = sorted({position for result in results for position in result["positions"]})
    if covered != list(range(STEP_FIRST, STEP_LAST + 1)):
        raise measure.MeasureError(f"the runs cover positions {covered[0]}..{covered[-1]} with gaps")
    largest, smallest, mean = support.run_steps(steps)
    swing = min(float(np.min(result["swing"])) for result in results)
    return {"step_max": largest, "step_min": smallest, "step_mean": mean, "swing_min": swing}


def taps_per_period(corner, band_name, netlist, header, start, folder, speed=SPEED_PROBE):
    """Delay cells a period at trim SPEED, from a short deck held at P = 62, and the CPU seconds."""
    period = 1.0 / BANDS[band_name][1]
    walk = [("probe", *OPERATING_POINT_STATE[1:])]
    stop = (START_PERIODS + TAPS_PERIODS) * period + TAPS_SETTLE_S
    taps = " ".join(f"v(tap{tap}p)-v(tap{tap}n)" for tap in range(9))
    deck, *_ = build_deck(corner, band_name, netlist, header, start, walk=walk, speed=speed,
                          record=(f"taps_{band_name}", taps), stop=stop)
    result = ngspice.run(deck, folder, f"taps_{band_name}")
    time_s, columns = result.wave(f"taps_{band_name}")
    found = support.taps_per_period(time_s, columns, period, stop - 2 * period)
    return found, result.cpu_s


def probe(corner, band_name, netlist, header, folder):
    """Taps a period at the slowest trim, the node sets there, and the CPU seconds."""
    start, seed_cpu = seeds(corner, band_name, netlist, header, folder, SPEED_PROBE)
    taps, probe_cpu = taps_per_period(corner, band_name, netlist, header, start, folder)
    return taps, start, seed_cpu + probe_cpu


# ---------------------------------------------------------------- analysis ---

def analyse(result, wave, walk, times, stop, period):
    time_s, columns = result.wave(wave)
    out = columns[:, 0]
    source_edges = period + SOURCE_EDGE_S / 2 + period * np.arange(int(stop / period) + 2)
    ends = times[1:] + [stop]

    raw = [support.last_rise_delay(time_s, out, start, end, source_edges, period)
           for start, end in zip(times, ends)]
    delay = support.unwrap_delays(raw, period)
    at = {}
    for (label, position, *_), value in zip(walk, delay):
        at[(label, position)] = value

    span = at[("settled", support.TOP)] - at[("settled", 0)]
    covers, steps = [], []
    for coarse in range(8):
        base = coarse * support.FINE
        end_label = "weight_only" if coarse < 7 else "settled"
        fine_range = at[(end_label, base + support.FINE)] - at[("settled", base)]
        coarse_step = at[("settled", base + support.FINE)] - at[("settled", base)]
        covers.append((fine_range + 0.5 * fine_range / support.FINE) / coarse_step)
        steps += [at[("settled", base + 1)] - at[("settled", base)],
                  at[(end_label, base + support.FINE)] - at[("settled", base + 30)]]
        note(f"  step {coarse}: coarse {coarse_step * 1e12:7.1f} ps  fine range "
             f"{fine_range * 1e12:7.1f} ps  end steps {steps[-2] * 1e12:5.2f} {steps[-1] * 1e12:5.2f} ps")

    excluded = [(t - 0.5 * period, t + 2.0 * period)
                for entry, t in zip(walk, times) if entry[5]]
    narrowest = support.narrowest_outside(time_s, out, times[0] + period, excluded)

    after = time_s >= times[0]
    current = -np.mean(columns[after, 1])
    return {
        "span": span,
        "cover": min(covers),
        "step_min": min(steps),
        "step_max": max(steps),
        "pulse_pct": 100.0 * narrowest / period,
        "current": current,
    }


def picked_starts(corner, netlist, header, folder):
    """Each band's speed trim as the search picks it from the probe, the node sets at that
    trim, and the CPU seconds. The probe decks are the same in the line and steps benches,
    so the second bench at a corner takes them from the deck cache."""
    cpu = 0.0
    with ProcessPoolExecutor(max_workers=2) as pool:
        probes = {band_name: pool.submit(probe, corner, band_name, netlist, header, folder)
                  for band_name in ("hi", "lo")}
        probes = {band_name: job.result() for band_name, job in probes.items()}
    speeds, starts = {}, {}
    for band_name in ("hi", "lo"):
        taps, start, probe_cpu = probes[band_name]
        cpu += probe_cpu
        speed = trim.pick_speed(taps)
        note(f"  {band_name} band: {taps:.2f} taps a period at speed {SPEED_PROBE}")
        figure(f"speed_{band_name}", speed)
        # the probe's node sets serve where the pick is the probe's own trim
        if speed != SPEED_PROBE:
            start, seed_cpu = seeds(corner, band_name, netlist, header, folder, speed)
            cpu += seed_cpu
        starts[band_name] = start
        speeds[band_name] = speed
    return speeds, starts, cpu


def setting():
    """The corner, the line's netlist, the header and the bench's folder."""
    corner = kit.corner_from_env()
    netlist = kit.cell_netlist(list(CELLS))
    header = kit.header(corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "line")) / corner.name
    return corner, netlist, header, folder


def main():
    """The controller's walk in each band: span, cover, runts, current and stress. The fine
    steps over two adjacent cells run in the steps bench (benches/steps.py)."""
    corner, netlist, header, folder = setting()
    line_devices = stress.flatten(netlist, [row for row in instances()
                                            if row.split()[0] in LINE_INSTANCES])
    speeds, starts, cpu = picked_starts(corner, netlist, header, folder)

    # both bands' main walks, side by side
    jobs = [(main_job, main_band_job(corner, band_name, netlist, header, starts[band_name], folder,
                                     speeds[band_name], line_devices))
            for band_name in ("hi", "lo")]
    results, deck_cpu = run_jobs(jobs)
    cpu += deck_cpu
    by_name = {result["name"]: result for result in results}
    note(f"  main walks: {deck_cpu / 60:.1f} CPU-minutes")

    for band_name in ("hi", "lo"):
        main = by_name[f"line_{band_name}"]
        found, worst = main["found"], main["worst"]
        figure(f"span_{band_name}_ps", found["span"] * 1e12)
        figure(f"cover_{band_name}", found["cover"])
        figure(f"fine_end_step_min_{band_name}_ps", found["step_min"] * 1e12)
        figure(f"fine_end_step_max_{band_name}_ps", found["step_max"] * 1e12)
        figure(f"min_pulse_{band_name}_pct", found["pulse_pct"])
        figure(f"line_current_{band_name}_ma", found["current"] * 1e3)
        figure(f"stress_vce_max_v_{band_name}", worst["vce"][0])
        figure(f"stress_vbc_fwd_max_v_{band_name}", worst["vbc"][0])
        figure(f"stress_mos_max_v_{band_name}", worst["mos"][0])
        figure(f"stress_mos_vgb_max_v_{band_name}", worst["vgb"][0])
        for kind, (value, path) in worst.items():
            note(f"  worst {kind} {value:.3f} V at {path}")

    figure("cpu_s", cpu)


def steps_main():
    """Every fine step over coarse cells 2 and 3 in each band, behind a lead: the largest,
    smallest and mean step and the smallest pi_buf swing."""
    corner, netlist, header, folder = setting()
    speeds, starts, cpu = picked_starts(corner, netlist, header, folder)
    jobs = [(step_job, steps_band_job(corner, band_name, netlist, header, starts[band_name], folder,
                                      speeds[band_name]))
            for band_name in ("hi", "lo")]
    results, deck_cpu = run_jobs(jobs)
    cpu += deck_cpu
    by_name = {result["name"]: result for result in results}
    note(f"  fine-step decks: {deck_cpu / 60:.1f} CPU-minutes")

    for band_name in ("hi", "lo"):
        period = 1.0 / BANDS[band_name][1]
        second = by_name[f"steps_{band_name}"]
        found = step_figures([{"name": second["name"], **second["fine"]}], period)
        figure(f"step_max_{band_name}_ps", found["step_max"] * 1e12)
        figure(f"step_min_{band_name}_ps", found["step_min"] * 1e12)
        if band_name == "lo":
            figure("step_max_lo_ratio", found["step_max"] / found["step_mean"])
        figure(f"swing_min_{band_name}_mv", found["swing_min"] * 1e3)
        note(f"  {band_name} band: mean fine step {found['step_mean'] * 1e12:.3f} ps")

    figure("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)
