# -----------------------------------------------------------------------------
# benches/line_sweep.py  forward line delay table for the loop model
# -----------------------------------------------------------------------------
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import line, line_support as support  # noqa: E402
from weir import kit, measure, ngspice, trim  # noqa: E402

CELLS = line.CELLS
FINE = support.FINE
COARSE_POSITIONS = tuple(range(0, support.TOP + 1, FINE))
# Fine steps in the high band get the line bench's long hold because, held
# short, they read up to 2.3 ps (0.6 ps rms) off the long-hold table at typ
# (and up to 1.2 ps off in the line bench's steps at typ, scratch decks on
# the trimmed line, schematic). They take every other step and step 30, before
# the last step where a multiplexer changes its tap and the law turns; the
# model interpolates between them. The low band keeps one cell at every other
# fine step, held short (within 0.7 ps of long holds at typ, where a period is
# twice as long).
HI_FINE_STEPS = tuple(range(1, FINE - 1, 2)) + (FINE - 1,)
BAND_WALKS = {
    "hi": {"cells": (3, 4), "fine_steps": HI_FINE_STEPS,             "short_fine": False, "passing": True},
    "lo": {"cells": (4,),   "fine_steps": tuple(range(1, FINE, 2)), "short_fine": True,  "passing": False},
}
# The slowest trim's tables are swept first and at each band's own walk: the
# search scans there, the high band's is the one picked at 1.0 GHz whenever a
# period spans two cells at 2.0 GHz, and the low band's walk is short anyway.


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
    raw = []
    for start, end in zip(times, ends):
        try:
            raw.append(support.last_rise_delay(time_s, out, start, end, source_edges, period))
        except measure.MeasureError as error:
            raw.append(error)
    # At the slowest trim at slow the clock dies out before the last taps, so
    # the states past the swept cells at the end of the walk may have no edge.
    # Past the first of them the clock is taken as dead: a later state may still
    # show an edge where a lone weak tap crosses zero and a mix of two does not
    # (high band at 2.0 GHz at slow, the passing state between taps 7 and 8 with
    # no edge and tap 8 with one; model bench, schematic), and that edge is not read.
    dead = next((index for index, value in enumerate(raw) if isinstance(value, Exception)), len(raw))
    if any(entry[0] == "fine" for entry in walk[dead:]):
        raise raw[dead]
    if dead < 2:
        raise measure.MeasureError(f"the walk has {dead} states with an output edge")
    delays = np.concatenate([support.unwrap_delays(raw[:dead], period),
                             np.full(len(raw) - dead, np.nan)])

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
    finite = np.isfinite(np.asarray(delays_s, dtype=float))
    dead = len(walk) - int(np.argmax(finite[::-1])) if finite.any() else 0
    at = {}
    for index, ((label, position, *_), value) in enumerate(zip(walk, delays_s)):
        if not finite[index] and (index < dead or label == "fine"):
            raise measure.MeasureError(f"{label} P = {position}: delay is not finite")
        at[(label, position)] = float(value) * 1e12

    def pick(label, position):
        if (label, position) not in at:
            raise measure.MeasureError(f"the walk holds no {label} state at P = {position}")
        return at[(label, position)]

    coarse = [pick("coarse", position) for position in COARSE_POSITIONS]
    # coarse positions past the last edge are extrapolated at the mean coarse step
    carried = int(np.sum(np.isfinite(coarse)))
    if carried < 3:
        raise measure.MeasureError(f"only {carried} coarse positions carry the clock")
    step = (coarse[carried - 1] - coarse[0]) / (carried - 1)
    coarse = [value if index < carried else coarse[carried - 1] + (index - carried + 1) * step
              for index, value in enumerate(coarse)]
    if np.any(np.diff(coarse) <= 0):
        raise measure.MeasureError(f"coarse delays do not rise with P: {np.round(coarse, 1).tolist()}")

    cells = sorted({(position - 1) // FINE for label, position in at if label == "fine"})
    if not cells or len({cell % 2 for cell in cells}) != len(cells):
        raise measure.MeasureError(f"the walk sweeps cells {cells}, not one cell or an odd and an even")
    steps = sorted({position % FINE for label, position in at if label == "fine"})
    steps = [0] + steps + [FINE]
    found = {"frequency_hz": line.BANDS[band_name][1], "coarse_ps": coarse, "fine_steps": steps,
             "extrapolated_taps": len(COARSE_POSITIONS) - carried}
    for cell in cells:
        kind = "even" if cell % 2 == 0 else "odd"
        base = cell * FINE
        found[f"{kind}_cell"] = cell
        found[f"{kind}_fine_ps"] = ([pick("coarse", base)]
                                    + [pick("fine", base + fine) for fine in steps[1:-1]]
                                    + [pick("coarse", base + FINE)])
    return found


# ---------------------------------------------------------------- sweep ------

def table_name(band_name, speed):
    """The model's name of a line table: the band alone at the slowest trim."""
    return band_name if speed == trim.SLOWEST else f"{band_name}_speed{speed}"


def picked_tables(taps_hi, taps_lo):
    """(band, speed) of each band at the trim that the search picks from TAPS_HI and TAPS_LO,
    the taps a period at the slowest trim at the band's own frequency: the high band at 2.0
    and 1.0 GHz (twice the taps a period), the low band at 1.0 GHz.

    The controller reads a period between two refined crossings, through the
    fine law, and at slow it picked the next slower trim in the high band at
    2.0 GHz than the coarse steps give (design failure 83), so that one is
    swept too.
    """
    high = trim.pick_speed(taps_hi)
    return {("hi", high), ("hi", min(high + 1, trim.SLOWEST)), ("hi", trim.pick_speed(2 * taps_hi)),
            ("lo", trim.pick_speed(taps_lo))}


def carried_taps(table, frequency_hz):
    """Taps a period from a table's mean coarse step over the taps that carry the clock."""
    carried = len(table["coarse_ps"]) - table["extrapolated_taps"]
    if carried < 3:
        raise measure.MeasureError(f"only {carried} coarse positions carry the clock")
    coarse = np.asarray(table["coarse_ps"][:carried], dtype=float)
    step_ps = (coarse[-1] - coarse[0]) / (carried - 1)
    if not np.isfinite(step_ps) or step_ps <= 0:
        raise measure.MeasureError(f"mean coarse step {step_ps} ps is not a positive delay")
    return 1e12 / frequency_hz / step_ps


def table(corner, band_name, speed, walk_options, folder):
    """The delay table of BAND_NAME at trim SPEED, with the CPU seconds."""
    netlist = kit.cell_netlist(list(CELLS))
    header = kit.header(corner)
    period = 1.0 / line.BANDS[band_name][1]
    start, cpu = line.seeds(corner, band_name, netlist, header, folder, speed)
    deck, walk, times, stop, _ = line.build_deck(corner, band_name, netlist, header, start,
                                                 walk=sweep_walk(**walk_options), speed=speed)
    result = ngspice.run(deck, folder, f"line_sweep_{band_name}")
    cpu += result.cpu_s
    time_s, columns = result.wave("line")
    delays = hold_delays(time_s, columns[:, 0], walk, times, stop, period)
    found = assemble(walk, delays, band_name)
    found["speed"] = speed
    found["cpu_s"] = cpu
    return found


def run_tables(corner, folder, wanted, workers):
    """Tables of WANTED, (band, speed, walk options) each, side by side: name to table."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = {table_name(band_name, speed): pool.submit(table, corner, band_name, speed, options,
                                                          folder / table_name(band_name, speed))
                for band_name, speed, options in wanted}
        return {name: job.result() for name, job in jobs.items()}


def sweep(corner, folder, workers=4, picked=True):
    """Delay tables at CORNER, run side by side in FOLDER: table name to table, and cpu_s.

    The slowest trim's tables come first: the search scans there, and their
    coarse steps give the taps a period from which the trims are picked. With
    PICKED, each band then gets its own walk at each other trim picked; without
    it the caller sweeps the tables that its runs ask for (sweep_missing).
    """
    folder = Path(folder)
    found = run_tables(corner, folder, [(band_name, trim.SLOWEST, BAND_WALKS[band_name])
                                        for band_name in ("hi", "lo")], workers)
    taps = {band_name: carried_taps(found[table_name(band_name, trim.SLOWEST)], line.BANDS[band_name][1])
            for band_name in ("hi", "lo")}
    wanted = [(band_name, speed, BAND_WALKS[band_name])
              for band_name, speed in sorted(picked_tables(taps["hi"], taps["lo"]))
              if speed != trim.SLOWEST and picked]
    cpu = sum(entry["cpu_s"] for entry in found.values())
    again = run_tables(corner, folder, wanted, workers) if wanted else {}
    cpu += sum(entry["cpu_s"] for entry in again.values())
    found.update(again)
    found["taps_hi"], found["taps_lo"] = taps["hi"], taps["lo"]
    found["cpu_s"] = cpu
    return found


def sweep_missing(corner, folder, missing, workers=4):
    """Tables that the controller on the model asked for and the sweep did not hold, each at
    its band's own walk: MISSING holds (band index, speed) pairs. Name to table, and cpu_s."""
    names = {band: band_name for band_name, (band, _) in line.BANDS.items()}
    wanted = [(names[band], speed, BAND_WALKS[names[band]]) for band, speed in sorted(set(missing))]
    found = run_tables(corner, Path(folder), wanted, workers)
    found["cpu_s"] = sum(entry["cpu_s"] for entry in found.values())
    return found


def tables(found):
    """The table names of a sweep's result, in its order."""
    return [name for name, entry in found.items() if isinstance(entry, dict)]


# ---------------------------------------------------------------- report -----

def show(found):
    """Figures as name = value lines on stdout, and the fine tables on stderr."""
    print(f"taps_hi = {found['taps_hi']:.4g}")
    print(f"taps_lo = {found['taps_lo']:.4g}")
    for name in tables(found):
        table = found[name]
        kinds = [kind for kind in ("odd", "even") if f"{kind}_cell" in table]
        steps = table["fine_steps"]
        print(f"{name}_frequency_hz = {table['frequency_hz']:.4g}")
        for kind in kinds:
            print(f"{name}_{kind}_cell = {table[f'{kind}_cell']}")
        for index, value in enumerate(table["coarse_ps"]):
            print(f"{name}_coarse_{index * FINE:03d}_ps = {value:.3f}")
        for kind in kinds:
            for fine, value in zip(steps, table[f"{kind}_fine_ps"]):
                print(f"{name}_{kind}_fine_{fine:02d}_ps = {value:.3f}")
        print(f"{name}_cpu_s = {table['cpu_s']:.1f}")
        print(f"{name}_extrapolated_taps = {table['extrapolated_taps']}")

        line.note(f"{name}: " + ", ".join(f"{kind} cell {table[f'{kind}_cell']}" for kind in kinds))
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
