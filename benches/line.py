# -----------------------------------------------------------------------------
# line.py  forward line and interpolator bench: span, cover, runts
# -----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from weir import kit, measure, ngspice, stress  # noqa: E402
from weir.deck import node_sets  # noqa: E402
import line_support as support  # noqa: E402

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
LINE_INSTANCES = {"xref", "xeven", "xodd", "xpi"} | {f"xd{cell}" for cell in range(8)}
LOAD_INSTANCES = ("xtx", "xtxrep")


def figure(name, value):
    if value is None or not np.isfinite(value):
        raise measure.MeasureError(f"{name} could not be measured")
    print(f"{name} = {value:.6g}")


def note(text):
    print(text, file=sys.stderr)


# ---------------------------------------------------------------- deck -------

def schedule(period_s, walk=None):
    """Walk entries with their start times; hold times vary so codes change at many phases.

    A measured state is held near three periods: the output settles for one to two
    periods after a weight step, and the last rise of the hold is the one measured.
    """
    walk = support.controller_walk() if walk is None else list(walk)
    times = []
    now = START_PERIODS * period_s
    for index, entry in enumerate(walk):
        times.append(now)
        hold = 1.5 if entry[5] else 2.8
        now += (hold + 0.6 * ((index * 0.377) % 1.0)) * period_s
    return walk, times, now + period_s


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


def instances(netlist):
    """Top-level instances of the line, as lines of words."""
    rows = [
        "xref inp inn tap0p tap0n vcc 0 vbn cml_buf",
        "xconvb tap0p tap0n sb1p sb1n vccl 0 vbn cml_buf",
        "xdiv2 tap0p tap0n sb2p sb2n vccl 0 vbn cml_buf",
    ]
    for cell in range(8):
        rows.append(f"xd{cell} tap{cell}p tap{cell}n tap{cell + 1}p tap{cell + 1}n band vcc vdd 0 vbn dl_cell")
    even = " ".join(f"tap{2 * k}p tap{2 * k}n" for k in range(5))
    odd = " ".join(f"tap{2 * k + 1}p tap{2 * k + 1}n" for k in range(4))
    rows.append(f"xeven {even} " + " ".join(f"even_sel{k}" for k in range(5))
                + " ap an vcc vdd 0 vbn tapmux")
    rows.append(f"xodd {odd} vcc vcc " + " ".join(f"odd_sel{k}" for k in range(4))
                + " 0 bp bn vcc vdd 0 vbn tapmux")
    weights = " ".join(f"w{k}" for k in range(31))
    rows.append(f"xpi ap an bp bn {weights} outp outn vcc vdd 0 vbn pi")
    # tx and tx_rep in the state of tracking, en high, as the interpolator
    # drives them in the loop; with en low the clock tail's node floats.
    if ".subckt tx " in netlist.lower():
        for name in LOAD_INSTANCES:
            rows.append(f"{name} outp outn 0 vdd {name}_a vccl vdd 0 vbn tx")
    else:
        rows.append("xtx outp outn sl1p sl1n vccl 0 vbn cml_buf")
        rows.append("xtxrep outp outn sl2p sl2n vccl 0 vbn cml_buf")
    if ".subckt bias " in netlist.lower():
        rows.append("xbias vbn vccl vdd 0 bias")
    return rows


def sources(corner, band_name, netlist, walk, times):
    """Supplies, bias stand-in if no bias block, reference and code sources."""
    band, frequency = BANDS[band_name]
    period = 1.0 / frequency
    lines = [
        "* supplies; vccl feeds bias and loads, outside the line's current",
        "vcc vcc 0 {vcml}",
        "vccl vccl 0 {vcml}",
        "vdd vdd 0 {vdd}",
        f"vband band 0 {band * corner.vdd:g}",
    ]
    if ".subckt bias " not in netlist.lower():
        lines += [
            "* bench stand-in for the bias block: holds 0.2 V on a unit tail resistor",
            "bvbn 0 vbn i=1*(0.2-v(bias_e))",
            "cvbn vbn 0 2p",
            "xbias_q vbn vbn bias_e 0 npn13G2 Nx=1",
            "xbias_r bias_e 0 0 rsil w=0.5u l=28u",
        ]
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


def seeds(corner, band_name, netlist, header, folder):
    """Node sets for the loaded line, and the CPU seconds.

    With tx and tx_rep on the interpolator's output the deck's operating
    point diverges (NaN in the npn13G2 self-heating), so the line without its
    loads is solved first, then the loads alone on the line's output, vbn and
    supplies; their voltages seed the whole deck.
    """
    walk, times, _ = schedule(1.0 / BANDS[band_name][1])
    given = sources(corner, band_name, netlist, walk, times)
    rows = instances(netlist)
    emitters = " ".join(f"v(xpi.x{side}{unit})=0.6" for unit in range(31) for side in "ab")
    line = [f"* line bench, {band_name} band, {corner.name}, line alone", header, netlist, ""]
    line += given + [r for r in rows if r.split()[0] not in LOAD_INSTANCES]
    line += [
        "",
        "* Start the interpolator's tail emitters near their level: an off tail's",
        "* emitter floats, and Newton diverges from zero there.",
        f".nodeset {emitters} v(vbn)=1.05",
    ]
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


def build_deck(corner, band_name, netlist, header, start, walk=None, devices=()):
    """The loaded line's walk deck, its operating point seeded by the node sets START, with
    stress probes on DEVICES."""
    _, frequency = BANDS[band_name]
    period = 1.0 / frequency
    walk, times, stop = schedule(period, walk)
    rows = instances(netlist)
    lines = [f"* line bench, {band_name} band, {corner.name}", header, netlist, ""]
    lines += sources(corner, band_name, netlist, walk, times)
    lines += rows
    lines += [
        "",
        "* start from the line alone and its loads alone",
        start,
        ".option method=trap klu",
        f".tran {period / 50:.4e} {stop:.6e} 0 {MAX_STEP_S:.4e}",
        ".control",
        "run",
        "wrdata line.dat v(outp)-v(outn) i(vcc) i(vdd)",
    ]
    lines += stress.probe_lines(devices)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), walk, times, stop, devices


# ---------------------------------------------------------------- analysis ---

def analyse(result, walk, times, stop, period):
    time_s, columns = result.wave("line")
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


def main():
    corner = kit.corner_from_env()
    cells = ["cml_buf", "dl_cell", "tapmux", "pi"]
    for extra in ("bias", "tx"):
        if os.environ.get("SIGNOFF_NETLIST") or (kit.ROOT / "spice" / f"{extra}.sp").is_file():
            cells.append(extra)
    netlist = kit.cell_netlist(cells)
    header = kit.header(corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "line")) / corner.name
    line_devices = stress.flatten(netlist, [row for row in instances(netlist)
                                            if row.split()[0] in LINE_INSTANCES])
    cpu = 0.0

    for band_name in ("hi", "lo"):
        _, frequency = BANDS[band_name]
        start, seed_cpu = seeds(corner, band_name, netlist, header, folder)
        deck, walk, times, stop, devices = build_deck(corner, band_name, netlist, header, start,
                                                      devices=line_devices)
        result = ngspice.run(deck, folder, f"line_{band_name}")
        cpu += seed_cpu + result.cpu_s
        found = analyse(result, walk, times, stop, 1.0 / frequency)
        worst = stress.fold(stress.measured(result.values, devices)["run"])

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


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)
