# -----------------------------------------------------------------------------
# pd.py  detector bench: offset, output sense and hold, stress
# -----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weir import kit, measure, ngspice, stress  # noqa: E402
from benches import simulate  # noqa: E402

PERIOD_S = 0.5e-9
START_S = 0.1e-9
EDGE_S = 20e-12
SOURCE_OHM = 50
LOAD_F = 5e-15
SEARCH_PS = 20.0
STEPS = 7
SETTLED_S = 30e-12
READ_S = 0.65e-9
ROW_CYCLES = 2

# fb against ref in the check run, two cycles each, with the expected early
# and edge_ok; the delays rise from row to row, so no fb cycle is shorter than
# ref's
CHECKS = (
    ("rise_before", -SEARCH_PS * 1e-12, 1, 1),
    ("rise_near", 10e-12, 0, 1),
    ("rise_after", SEARCH_PS * 1e-12, 0, 1),
    ("fall_before", PERIOD_S / 2 - 30e-12, 0, 0),
    ("fall_after", PERIOD_S / 2 + 30e-12, 1, 0),
)


def mismatch_header(corner, seed):
    """The corner's model lines with the kit's mismatch sections, as signoff writes a sample."""
    if os.environ.get("SIGNOFF_HEADER"):
        return kit.header(corner)
    lines = []
    for line in kit.header(corner, seed=seed).splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and not words[1].endswith("cornerDIO.lib"):
            line = f"{line}_mismatch"
        lines.append(line)
    return "\n".join(lines) + "\n"


def clock_source(name, node, delays_s, high):
    """PWL clock from 50 ohm: high at the start, one rising edge per cycle at its delay."""
    points = [(0.0, high), (START_S, high), (START_S + EDGE_S, 0.0)]
    for cycle, delay_s in enumerate(delays_s):
        rise = START_S + PERIOD_S / 2 + cycle * PERIOD_S + delay_s
        fall = rise + PERIOD_S / 2
        points += [(rise, 0.0), (rise + EDGE_S, high), (fall, high), (fall + EDGE_S, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"v{name} {node}_src 0 pwl({text})\nr{name} {node}_src {node} {SOURCE_OHM}\n"


def rise_times(delays_s):
    return [START_S + PERIOD_S / 2 + cycle * PERIOD_S + delay_s for cycle, delay_s in enumerate(delays_s)]


def deck(header, corner, fb_delays_s, stop_s, name, probes=(), options="", hints=""):
    ref_delays = [0.0] * len(fb_delays_s)
    return f"""pd bench, {len(fb_delays_s)} cycles
{header}
{kit.cell_netlist(['bias', 'pd'])}
.option method=trap rshunt=1e12 {options}

vcc vcc 0 dc {{vcml}}
vdd vdd 0 dc {{vdd}}
vccb vccb 0 dc {{vcml}}
vddb vddb 0 dc {{vdd}}
xbias vbn vccb vddb 0 bias
{hints}

* clocks start high: the slow corner's operating point fails with fb low
{clock_source('ref', 'ref', ref_delays, corner.vdd)}
{clock_source('fb', 'fb', fb_delays_s, corner.vdd)}

xpd ref fb early edge_ok vcc vdd 0 vbn pd
* synchroniser flop inputs
cearly early 0 {LOAD_F:g}
cedge edge_ok 0 {LOAD_F:g}

.tran 2p {stop_s:g}
.control
run
wrdata {name}.dat v(early) v(edge_ok) i(vcc) i(vdd)
{chr(10).join(probes)}
.endc
.end
"""


def level(column, vdd):
    if np.max(column) < 0.2 * vdd:
        return 0
    if np.min(column) > 0.8 * vdd:
        return 1
    return None


# ---------------------------------------------------------------- offset search
def early_at(header, corner, folder, delay_ps):
    """early after two cycles with fb DELAY_PS behind ref."""
    name = f"pd_{delay_ps:+.4f}".replace(".", "p").replace("+", "p").replace("-", "m")
    delays = [delay_ps * 1e-12] * 2
    stop_s = rise_times(delays)[-1] + READ_S
    result = simulate.run(lambda options, hints: deck(header, corner, delays, stop_s, name, (), options, hints),
                          folder, name)
    time_s, columns = ngspice.read_wrdata(result.folder / f"{name}.dat")
    # a sample that is still resolving this close to the threshold counts by its last value
    value = level(columns[time_s >= stop_s - SETTLED_S, 0], corner.vdd)
    if value is None:
        value = int(columns[-1, 0] > corner.vdd / 2)
    return value


def offset_search(header, corner, folder):
    """Bisection on the ref-to-fb delay for the point where early flips."""
    low, high = -SEARCH_PS, SEARCH_PS
    for _ in range(STEPS):
        middle = (low + high) / 2
        if early_at(header, corner, folder, middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ---------------------------------------------------------------- output check
def output_check(header, corner, folder):
    """ROW_CYCLES cycles per CHECKS row: levels, hold, supply and stress; returns failures."""
    name = "pd_check"
    delays = [row[1] for row in CHECKS for _ in range(ROW_CYCLES)]
    rises = rise_times(delays)
    stop_s = rises[-1] + READ_S
    cells = kit.cell_netlist(["bias", "pd"])
    found = stress.flatten(cells, "xpd ref fb early edge_ok vcc vdd 0 vbn pd")
    nodes = stress.probe_nodes(found)
    lines, count = simulate.wrdata_lines(f"{name}_nodes", nodes)
    result = simulate.run(lambda options, hints: deck(header, corner, delays, stop_s, name, lines, options, hints),
                          folder, name)
    time_s, columns = ngspice.read_wrdata(result.folder / f"{name}.dat")
    failed = []

    # level in each row, read a cycle and a half after the row's first fb edge
    for row, (label, _, want_early, want_edge) in enumerate(CHECKS):
        read_s = rises[row * ROW_CYCLES] + 1.5 * PERIOD_S
        window = (time_s >= read_s - SETTLED_S) & (time_s <= read_s)
        early = level(columns[window, 0], corner.vdd)
        edge_ok = level(columns[window, 1], corner.vdd)
        print(f"early_{label} = {-1 if early is None else early}")
        print(f"edge_ok_{label} = {-1 if edge_ok is None else edge_ok}")
        if early != want_early or edge_ok != want_edge:
            failed.append(label)

    # each output changes once at most a cycle, within its latency of the fb
    # edge; the first cycle only leaves the operating point, so it is skipped
    for index, port in ((0, "early"), (1, "edge_ok")):
        edges = measure.crossings(time_s, columns[:, index], corner.vdd / 2, "both")
        edges = edges[edges > rises[1]]
        try:
            latencies = measure.edge_delays(np.array(rises[1:]), edges, PERIOD_S)
        except measure.MeasureError:
            failed.append(f"{port} latency")
            continue
        hold_s = PERIOD_S - (np.max(latencies) - np.min(latencies))
        print(f"{port}_hold_ps = {hold_s * 1e12:.1f}")
        if len(latencies) != len(set(np.searchsorted(rises[1:], edges))):
            failed.append(f"{port} hold")

    window = time_s >= rises[0]
    supply_a = -np.mean(columns[window, 2]) - np.mean(columns[window, 3])
    print(f"supply_ma = {supply_a * 1e3:.3f}")

    time_s, table = simulate.read_groups(result, f"{name}_nodes", nodes, count)
    failed += simulate.stress_figures("", found, table, time_s >= START_S)
    return failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed", type=int, default=None,
                        help="mismatch sample; nominal models without it")
    args = parser.parse_args()

    corner = kit.corner_from_env()
    seed = args.seed
    if seed is None and os.environ.get("SIGNOFF_SEED"):
        seed = int(os.environ["SIGNOFF_SEED"])
    header = kit.header(corner) if seed is None else mismatch_header(corner, seed)
    folder = simulate.folder("pd")

    failed = output_check(header, corner, folder)
    if "rise_before" in failed or "rise_after" in failed:
        simulate.fail("pd: early does not flip inside the search range")

    offset = offset_search(header, corner, folder)
    print(f"offset_ps = {offset:.2f}")
    if abs(offset) > SEARCH_PS - 0.5:
        failed.append("offset at the end of the search range")

    if failed:
        simulate.fail(f"pd: failed {', '.join(failed)}")


if __name__ == "__main__":
    main()
