# -----------------------------------------------------------------------------
# line_support.py  code walk, delays and pulses for the line bench
# -----------------------------------------------------------------------------
import re

import numpy as np

from weir import codes, measure, ngspice

FINE = 31
TOP = 8 * FINE


# ---------------------------------------------------------------- codes ------

def line_state(position):
    """Even tap, odd tap and weight on b for line position P."""
    if not 0 <= position <= TOP:
        raise ValueError(f"position {position} outside 0..{TOP}")
    coarse, fine = divmod(position, FINE)
    if coarse % 2 == 0:
        return coarse, min(coarse + 1, 7), fine
    return coarse + 1, coarse, FINE - fine


def controller_walk():
    """Line states in the controller's order around every coarse boundary.

    Each entry is (label, position, even tap, odd tap, w, jump). Between boundaries
    the weight jumps from P = 31k + 1 to 31k + 29 in one go; those entries are
    flagged so that the pulse check can leave them out.
    """
    walk = []

    def add(label, position, jump=False, taps=None):
        even, odd, weight = line_state(position)
        if taps is not None:
            even, odd = taps
        walk.append((label, position, even, odd, weight, jump))

    add("settled", 0)
    add("settled", 1)
    for coarse in range(8):
        base = coarse * FINE
        add("jump", base + 29, jump=True)
        add("settled", base + 30)
        if coarse < 7:
            old_even, old_odd, _ = line_state(base + 30)
            add("weight_only", base + FINE, taps=(old_even, old_odd))
            add("settled", base + FINE)
            add("settled", base + FINE + 1)
        else:
            add("settled", TOP)
    return walk


def pwl(points, edge_s):
    """PWL text for a CMOS level that steps at each (time, level), with EDGE_S edges."""
    text = [f"0 {points[0][1]:g}"]
    level = points[0][1]
    for time_s, new in points[1:]:
        if new == level:
            continue
        text.append(f"{time_s:.5e} {level:g} {time_s + edge_s:.5e} {new:g}")
        level = new
    return " ".join(text)


# ---------------------------------------------------------------- delays -----

def unwrap_delays(delays_s, period_s):
    """Delays taken modulo a period, unwrapped along the walk."""
    delays = np.asarray(delays_s, dtype=float) % period_s
    steps = np.diff(delays)
    steps -= period_s * np.round(steps / period_s)
    return np.concatenate([[delays[0]], delays[0] + np.cumsum(steps)])


def last_rise_delay(time_s, value, start_s, end_s, source_edges_s, period_s):
    """Output rise in [start, end) behind the latest source rise, modulo a period."""
    rises = measure.crossings(time_s, value, 0.0, "rise")
    rises = rises[(rises >= start_s) & (rises < end_s)]
    if rises.size == 0:
        raise measure.MeasureError(f"no output rise between {start_s:.3e} and {end_s:.3e}")
    edge = rises[-1]
    before = source_edges_s[source_edges_s <= edge]
    if before.size == 0:
        raise measure.MeasureError("output rise before the first source edge")
    return (edge - before[-1]) % period_s


def narrowest_outside(time_s, value, start_s, excluded):
    """Narrowest pulse after START whose edges lie outside every excluded window."""
    rises = measure.crossings(time_s, value, 0.0, "rise")
    falls = measure.crossings(time_s, value, 0.0, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    edges = edges[edges >= start_s]
    widths = measure.pulse_widths(rises[rises >= edges[0]], falls[falls >= edges[0]])
    keep = []
    for first, second, width in zip(edges[:-1], edges[1:], widths):
        if any(low <= second and first <= high for low, high in excluded):
            continue
        keep.append(width)
    if not keep:
        raise measure.MeasureError("no pulse left to check")
    return float(min(keep))



# ---------------------------------------------------------------- fine steps -

def step_walk(first, last):
    """Every line position from FIRST to LAST as walk entries, taps and weight from line_taps."""
    if not 0 <= first < last <= codes.LAST:
        raise ValueError(f"positions {first}..{last} are not a rising range of the line")
    return [("fine", position, *codes.line_taps(position), False)
            for position in range(first, last + 1)]


def lead_walk(walk):
    """WALK behind a lead state, a copy of its first, that settles the line after the
    jump from the operating point and is not measured."""
    if not walk:
        raise ValueError("an empty walk has no first state to lead with")
    return [("lead", *walk[0][1:])] + list(walk)


def hold_edges(time_s, out, reference, starts_s, stop_s, period_s):
    """Rise delay, fall delay and peak-to-peak swing of OUT at the end of every hold.

    A delay is the last mid crossing of OUT in the hold against the latest
    crossing of REFERENCE in the same direction, taken modulo a period. The
    swing is read over the hold's last period.
    """
    time_s = np.asarray(time_s, dtype=float)
    out = np.asarray(out, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if reference.shape != out.shape:
        raise measure.MeasureError("output and reference differ in length")
    ends = list(starts_s[1:]) + [stop_s]
    found = {"rise": [], "fall": [], "swing": []}

    for start, end in zip(starts_s, ends):
        if end - start < 1.5 * period_s:
            raise measure.MeasureError(f"hold from {start:.3e} s is shorter than 1.5 periods")
        for edge in ("rise", "fall"):
            edges = measure.crossings(time_s, out, 0.0, edge)
            edges = edges[(edges >= start) & (edges < end)]
            if edges.size == 0:
                raise measure.MeasureError(f"no output {edge} between {start:.3e} and {end:.3e} s")
            sources = measure.crossings(time_s, reference, 0.0, edge)
            sources = sources[sources <= edges[-1]]
            if sources.size == 0:
                raise measure.MeasureError(f"no reference {edge} before {edges[-1]:.3e} s")
            found[edge].append((edges[-1] - sources[-1]) % period_s)
        last = (time_s >= end - period_s) & (time_s < end)
        if np.count_nonzero(last) < 20:
            raise measure.MeasureError(f"fewer than 20 samples in the last period before {end:.3e} s")
        found["swing"].append(np.ptp(out[last]))
    return {name: np.array(values) for name, values in found.items()}


def run_steps(steps_s):
    """Largest, smallest and mean step over every run, each run's delay steps as one array."""
    steps_s = [np.asarray(steps, dtype=float) for steps in steps_s]
    if not steps_s or any(steps.size == 0 for steps in steps_s):
        raise measure.MeasureError("a run holds no step")
    every = np.concatenate(steps_s)
    if not np.all(np.isfinite(every)):
        raise measure.MeasureError("a step is not finite")
    return float(every.max()), float(every.min()), float(every.mean())


def delay_steps(delays_s, period_s):
    """Steps between adjacent states of one run, from delays taken modulo a period."""
    return np.diff(unwrap_delays(delays_s, period_s))


def fine_holds(time_s, out, reference, walk, times_s, stop_s, period_s):
    """Positions, rise and fall delays and swings of the walk's states labelled fine.

    The fine states must close the walk: each hold ends where the next begins,
    and the last at STOP_S.
    """
    first = next((index for index, entry in enumerate(walk) if entry[0] == "fine"), None)
    if first is None:
        raise measure.MeasureError("the walk holds no fine state")
    if any(entry[0] != "fine" for entry in walk[first:]):
        raise measure.MeasureError("the fine states do not close the walk")
    found = hold_edges(time_s, out, reference, list(times_s[first:]), stop_s, period_s)
    return {"positions": [entry[1] for entry in walk[first:]], **found}


def taps_per_period(time_s, taps, period_s, start_s, least_cells=3):
    """Period over the mean delay cell, from the rises of taps 0 to 8 (columns of TAPS) after START.

    At the slowest trim at slow the clock dies out before the last taps, so the
    cells are counted from tap 0 up to the last tap that still swings through
    half of tap 0's swing either side of zero; fewer than LEAST_CELLS fails.
    """
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 2 or taps.shape[1] != 9:
        raise measure.MeasureError(f"taps 0 to 8 wanted, the waves hold {taps.shape}")
    late = np.asarray(time_s) >= start_s
    if not np.any(late):
        raise measure.MeasureError("no samples after the start of the reading")
    half = 0.5 * min(np.max(taps[late, 0]), -np.min(taps[late, 0]))
    cells = []
    for tap in range(8):
        wave = taps[late, tap + 1]
        if half <= 0 or np.max(wave) < half or np.min(wave) > -half:
            break
        early = measure.crossings(time_s, taps[:, tap], 0.0, "rise")
        later = measure.after(measure.crossings(time_s, taps[:, tap + 1], 0.0, "rise"), start_s)
        cells.append(np.mean(measure.edge_delays(early, later, period_s)))
    if len(cells) < least_cells:
        raise measure.MeasureError(f"the clock swings through {len(cells)} cells only, {least_cells} wanted")
    return period_s / float(np.mean(cells))
