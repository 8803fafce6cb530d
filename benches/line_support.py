# -----------------------------------------------------------------------------
# line_support.py  code walk, delays and pulses for the line bench
# -----------------------------------------------------------------------------
import re

import numpy as np

from weir import measure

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

