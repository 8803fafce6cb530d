# -----------------------------------------------------------------------------
# benches/line_sweep.py  forward line delay table for the loop model
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import line, line_support as support  # noqa: E402
from weir import kit, measure, ngspice  # noqa: E402

CELLS = ("cml_buf", "dl_cell", "tapmux", "pi", "bias", "tx")
FINE = support.FINE
COARSE_POSITIONS = tuple(range(0, support.TOP + 1, FINE))
# Fine steps in the high band get the line bench's long hold because, held
# short, they read up to 2.3 ps (0.6 ps rms) off the long-hold table at typ.
# The high band alone then takes about four CPU-minutes, so the low band keeps
# one cell at every other fine step, held short (within 0.7 ps of long holds
# at typ, where a period is twice as long).
BAND_WALKS = {
    "hi": {"cells": (3, 4), "fine_steps": tuple(range(1, FINE)),    "short_fine": False, "passing": True},
    "lo": {"cells": (4,),   "fine_steps": tuple(range(1, FINE, 2)), "short_fine": True,  "passing": False},
}


# ---------------------------------------------------------------- walk -------

def sweep_walk(cells=(3, 4), fine_steps=tuple(range(1, FINE)), short_fine=False, passing=True):
    """Line states in rising P: every coarse position, and FINE_STEPS of each swept cell.

    Each entry is (label, position, even tap, odd tap, w, short hold), with
    taps and weight from line_state, so a cell's fine step 31 is the next
    coarse position. A coarse position, where a multiplexer changes, always
    gets the line bench's long hold. A passing state halfway between coarse
    positions outside the swept cells keeps every step of the walk under half
    a period for the unwrap, which a coarse step nears at slow.
    """
    cells = sorted(cells)
    if not cells or any(not 0 <= cell <= 7 for cell in cells):
        raise ValueError(f"cells {cells} outside 0..7")
    if len(cells) > 2 or (len(cells) == 2 and cells[1] - cells[0] != 1):
        raise ValueError(f"cells {cells} are not one cell or two adjacent cells")
    if not fine_steps or any(not 0 < fine < FINE for fine in fine_steps):
        raise ValueError(f"fine steps {list(fine_steps)} outside 1..{FINE - 1}")
    walk = []

    def add(label, position, short=False):
        walk.append((label, position, *support.line_state(position), short))

    for position in COARSE_POSITIONS:
        cell = position // FINE - 1
        if cell in cells:
            for fine in sorted(set(fine_steps)):
                add("fine", cell * FINE + fine, short_fine)
        elif position > 0 and passing:
            add("passing", position - FINE // 2, True)
        add("coarse", position)
    return walk


# ---------------------------------------------------------------- analysis ---

def hold_delays(time_s, out, walk, times, stop, period):
    """Unwrapped delay of the last rise of every hold, anchored by the deck's first edge.

    The walk's delays are known modulo a period. The first output rise, in the
    start state before the walk, fixes the whole periods, so the start state
    must recur in the walk as a coarse state.
    """
    first_source = period + line.SOURCE_EDGE_S / 2
    source_edges = first_source + period * np.arange(int(stop / period) + 2)
    ends = list(times[1:]) + [stop]
    raw = [support.last_rise_delay(time_s, out, start, end, source_edges, period)
           for start, end in zip(times, ends)]
    delays = support.unwrap_delays(raw, period)

    # whole periods from the first edge
    _, position, *state = line.OPERATING_POINT_STATE
    matches = [index for index, entry in enumerate(walk)
               if entry[0] == "coarse" and list(entry[1:5]) == [position] + state[:3]]
    if not matches:
        raise measure.MeasureError(f"start state P = {position} is not a coarse state of the walk")
    rises = measure.crossings(time_s, out, 0.0, "rise")
    rises = rises[(rises >= first_source) & (rises < times[0])]
    if rises.size == 0:
        raise measure.MeasureError("no output rise between the first source edge and the walk")
    first = rises[0] - first_source
    periods = np.round((first - delays[matches[-1]]) / period)
    if abs(first - delays[matches[-1]] - periods * period) > period / 4:
        raise measure.MeasureError(
            f"first edge {first * 1e12:.1f} ps is not a whole number of periods from the "
            f"P = {position} delay {delays[matches[-1]] * 1e12:.1f} ps")
    return delays + periods * period


def assemble(walk, delays_s, band_name):
    """The model's table for one band, in ps, from the walk and its delays."""
    if len(walk) != len(delays_s):
        raise measure.MeasureError(f"{len(delays_s)} delays for a walk of {len(walk)} states")
    at = {}
    for (label, position, *_), value in zip(walk, delays_s):
        if not np.isfinite(value):
            raise measure.MeasureError(f"{label} P = {position}: delay is not finite")
        at[(label, position)] = float(value) * 1e12

    def pick(label, position):
        if (label, position) not in at:
            raise measure.MeasureError(f"the walk holds no {label} state at P = {position}")
        return at[(label, position)]

    coarse = [pick("coarse", position) for position in COARSE_POSITIONS]
    if np.any(np.diff(coarse) <= 0):
        raise measure.MeasureError(f"coarse delays do not rise with P: {np.round(coarse, 1).tolist()}")

    cells = sorted({(position - 1) // FINE for label, position in at if label == "fine"})
    if not cells or len({cell % 2 for cell in cells}) != len(cells):
        raise measure.MeasureError(f"the walk sweeps cells {cells}, not one cell or an odd and an even")
    steps = sorted({position % FINE for label, position in at if label == "fine"})
    steps = [0] + steps + [FINE]
    found = {"frequency_hz": line.BANDS[band_name][1], "coarse_ps": coarse, "fine_steps": steps}
    for cell in cells:
        kind = "even" if cell % 2 == 0 else "odd"
        base = cell * FINE
        found[f"{kind}_cell"] = cell
        found[f"{kind}_fine_ps"] = ([pick("coarse", base)]
                                    + [pick("fine", base + fine) for fine in steps[1:-1]]
                                    + [pick("coarse", base + FINE)])
    return found


# ---------------------------------------------------------------- sweep ------

def sweep(corner, folder):
    """Delay tables of both bands at CORNER, run in FOLDER, with the CPU seconds."""
    netlist = kit.cell_netlist(list(CELLS))
    header = kit.header(corner)
    folder = Path(folder)
    found = {}
    total = 0.0

    for band_name in ("hi", "lo"):
        period = 1.0 / line.BANDS[band_name][1]
        start, cpu = line.seeds(corner, band_name, netlist, header, folder)
        deck, walk, times, stop, _ = line.build_deck(corner, band_name, netlist, header, start,
                                                     walk=sweep_walk(**BAND_WALKS[band_name]))
        result = ngspice.run(deck, folder, f"line_sweep_{band_name}")
        cpu += result.cpu_s
        time_s, columns = result.wave("line")
        delays = hold_delays(time_s, columns[:, 0], walk, times, stop, period)
        found[band_name] = assemble(walk, delays, band_name)
        found[band_name]["cpu_s"] = cpu
        total += cpu

    found["cpu_s"] = total
    return found


# ---------------------------------------------------------------- report -----

def show(found):
    """Figures as name = value lines on stdout, and the fine tables on stderr."""
    for band_name in ("hi", "lo"):
        table = found[band_name]
        kinds = [kind for kind in ("odd", "even") if f"{kind}_cell" in table]
        steps = table["fine_steps"]
        print(f"{band_name}_frequency_hz = {table['frequency_hz']:.4g}")
        for kind in kinds:
            print(f"{band_name}_{kind}_cell = {table[f'{kind}_cell']}")
        for index, value in enumerate(table["coarse_ps"]):
            print(f"{band_name}_coarse_{index * FINE:03d}_ps = {value:.3f}")
        for kind in kinds:
            for fine, value in zip(steps, table[f"{kind}_fine_ps"]):
                print(f"{band_name}_{kind}_fine_{fine:02d}_ps = {value:.3f}")
        print(f"{band_name}_cpu_s = {table['cpu_s']:.1f}")

        line.note(f"{band_name} band, " + ", ".join(f"{kind} cell {table[f'{kind}_cell']}" for kind in kinds))
        line.note("   f" + "".join(f"  {kind:>5} ps   step" for kind in kinds))
        for index, fine in enumerate(steps):
            row = f"  {fine:2d}"
            for kind in kinds:
                values = table[f"{kind}_fine_ps"]
                step = values[index] - values[index - 1] if index else 0.0
                row += f"  {values[index]:8.2f}  {step:5.2f}"
            line.note(row)
    print(f"cpu_s = {found['cpu_s']:.1f}")


def main():
    corner = kit.corner_from_env()
    folder = kit.ROOT / "build" / "line_sweep" / corner.name
    show(sweep(corner, folder))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"line_sweep: {error}", file=sys.stderr)
        sys.exit(1)
