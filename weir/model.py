# ---------------------------------------------------------------------------
# weir/model.py  edge-by-edge model of the deskew loop
# ---------------------------------------------------------------------------
import bisect
import json
import math
import random
from dataclasses import dataclass, field
from pathlib import Path

from weir import codes, trim

FINE = codes.FINE_STEPS
TAPS = codes.TAPS
FREQUENCIES = ("2.0e9", "1.0e9")
BANDS = ("hi", "lo")


class ModelError(ValueError):
    pass


class MissingTable(ModelError):
    """The controller asked for a line table that the parameter file does not hold."""

    def __init__(self, band, speed):
        super().__init__(f"no line table for band {band} at speed {speed}")
        self.band = band
        self.speed = speed


# ---------------------------------------------------------------------------
# parameters
# ---------------------------------------------------------------------------
def _number(data, path):
    node = data
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise ModelError(f"parameter {'.'.join(path)} is missing")
        node = node[key]
    if isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node):
        raise ModelError(f"parameter {'.'.join(path)} = {node!r} is not a finite number")
    return float(node)


def _numbers(data, path, length):
    node = data
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise ModelError(f"parameter {'.'.join(path)} is missing")
        node = node[key]
    if not isinstance(node, list) or len(node) != length:
        raise ModelError(f"parameter {'.'.join(path)} must hold {length} numbers")
    values = []
    for index, value in enumerate(node):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {'.'.join(path)}[{index}] = {value!r} is not a finite number")
        values.append(float(value))
    return values


def _interpolate(xs, ys, x):
    for k in range(1, len(xs)):
        if x <= xs[k]:
            return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])
    return ys[-1]


def _rising(values, name):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ModelError(f"{name} does not rise with its code")


@dataclass(frozen=True)
class Band:
    frequency_hz: float
    coarse_ps: tuple
    shapes: dict

    def tap_ps(self, tap):
        return self.coarse_ps[tap]

    def mix_ps(self, even_tap, odd_tap, weight):
        """Delay of the interpolator with WEIGHT of 31 units on the odd tap."""
        if weight == 0:
            return self.coarse_ps[even_tap]
        if weight == FINE:
            return self.coarse_ps[odd_tap]
        if abs(even_tap - odd_tap) != 1:
            raise ModelError(f"weight {weight} mixes taps {even_tap} and {odd_tap}, which are not adjacent")
        cell = min(even_tap, odd_tap)
        later = weight if odd_tap > even_tap else FINE - weight
        shape = self.shapes[cell % 2]
        early, late = self.coarse_ps[cell], self.coarse_ps[cell + 1]
        return early + shape[later] * (late - early)

    def position_ps(self, position):
        return self.mix_ps(*codes.line_taps(position))


@dataclass(frozen=True)
class Parameters:
    """A whole file, or a tracking file: one band's line and the copy path
    measured whole at one mirror code (copy_ps), with no calibration or search."""

    corner: str
    lines: dict
    offset_ps: float
    band_ps: float
    latency_ps: float
    ratio: int
    divider_ps: float
    base_ps: dict
    mirror_codes: tuple = ()
    pulse_ps: tuple = ()
    clock_ps: dict = field(default_factory=dict)
    edge_ok_delay_ps: float | None = None
    edge_ok_sense: int = 1
    sampler_ps: float | None = None
    copy_ps: float | None = None

    def line(self, band, speed):
        if (band, speed) not in self.lines:
            raise MissingTable(band, speed)
        return self.lines[(band, speed)]

    @property
    def bands(self):
        """Every line table, for a bound over all of them; line() picks one."""
        return iter(self.lines.values())

    # mirror: linear in trim inside a coarse cell, between the measured codes
    def _mirror_interp(self, table, codes_, coarse, trim):
        index = coarse * 32 + trim
        keys = [c * 32 + t for c, t in codes_]
        if index <= keys[0]:
            return table[0]
        for k in range(1, len(keys)):
            if index <= keys[k]:
                a, b = keys[k - 1], keys[k]
                return table[k - 1] + (table[k] - table[k - 1]) * (index - a) / (b - a)
        return table[-1]

    def mirror_pulse_ps(self, coarse, trim):
        if not self.mirror_codes:
            raise ModelError("a tracking file holds no mirror sweep")
        if not (0 <= coarse < TAPS and 0 <= trim < 32):
            raise ModelError(f"mirror code {coarse}/{trim} outside the replica's range")
        return self._mirror_interp(self.pulse_ps, self.mirror_codes, coarse, trim)

    def mirror_clock_ps(self, coarse, trim, frequency_hz):
        """tx_rep input to the copy's clk_top, at FREQUENCY_HZ.

        The share of a switched capacitor that the clock misses grows with the
        square of the frequency, so the shortfall against the pulse delay is
        scaled between the two measured frequencies by f squared.
        """
        pulse = self.mirror_pulse_ps(coarse, trim)
        short = {}
        for key, (clock_codes, clock) in self.clock_ps.items():
            pulses = [self.mirror_pulse_ps(c, t) for c, t in clock_codes]
            shortfall = [p - c for p, c in zip(pulses, clock)]
            short[float(key)] = self._mirror_interp(shortfall, clock_codes, coarse, trim)
        high, low = 2.0e9, 1.0e9
        scale = (frequency_hz ** 2 - low ** 2) / (high ** 2 - low ** 2)
        return pulse - (short[low] + scale * (short[high] - short[low]))

    def base_delay_ps(self, frequency_hz):
        high, low = self.base_ps[2.0e9], self.base_ps[1.0e9]
        return low + (high - low) * (frequency_hz - 1.0e9) / 1.0e9


def _band(data, name):
    coarse = _numbers(data, ("line", name, "coarse_ps"), TAPS + 1)
    if not isinstance(data["line"][name], dict):
        raise ModelError(f"parameter line.{name} is garbled")
    _rising(coarse, f"line.{name}.coarse_ps")
    steps = data["line"][name].get("fine_steps", list(range(FINE + 1)))
    if (not isinstance(steps, list) or not steps or steps[0] != 0 or steps[-1] != FINE
            or any(not isinstance(f, int) or isinstance(f, bool) for f in steps)
            or any(b <= a for a, b in zip(steps, steps[1:]))):
        raise ModelError(f"line.{name}.fine_steps must rise from 0 to {FINE}")
    shapes = {}
    for kind, parity in (("even", 0), ("odd", 1)):
        # a band swept in one cell alone uses that cell's law in both
        if kind == "odd" and "odd_cell" not in data["line"][name]:
            shapes[parity] = shapes[0]
            continue
        cell = _number(data, ("line", name, f"{kind}_cell"))
        if cell != int(cell) or int(cell) % 2 != parity or not 0 <= cell < TAPS:
            raise ModelError(f"line.{name}.{kind}_cell = {cell:g} is not an {kind} cell")
        fine = _numbers(data, ("line", name, f"{kind}_fine_ps"), len(steps))
        span = fine[-1] - fine[0]
        if span <= 0:
            raise ModelError(f"line.{name}.{kind}_fine_ps does not rise across its cell")
        measured = [(value - fine[0]) / span for value in fine]
        shapes[parity] = tuple(_interpolate(steps, measured, f) for f in range(FINE + 1))
    return Band(_number(data, ("line", name, "frequency_hz")), tuple(coarse), shapes)


def parse(data):
    """Parameters from the model bench's dictionary; a missing or garbled entry stops here."""
    if not isinstance(data, dict):
        raise ModelError("the parameter file does not hold a table")
    line = data.get("line")
    if not isinstance(line, dict):
        raise ModelError("parameter line is missing")
    # A table named after its band alone holds speed 3, the reset code. A file
    # holds the tables that its runs need, and a lookup outside them fails.
    names = {}
    for band, label in enumerate(BANDS):
        names[label] = (band, trim.SLOWEST)
        for speed in range(trim.SLOWEST):
            names[f"{label}_speed{speed}"] = (band, speed)
    for name in line:
        if name not in names:
            raise ModelError(f"line.{name} names no band and speed")
    lines = {}
    for name, key in names.items():
        if name in line:
            lines[key] = _band(data, name)
    if not lines:
        raise ModelError("parameter line holds no table")
    common = {
        "corner": str(data.get("corner", "")),
        "lines": lines,
        "offset_ps": _number(data, ("detector", "offset_ps")),
        "band_ps": _number(data, ("detector", "band_ps")),
        "latency_ps": _number(data, ("detector", "latency_ps")),
        "ratio": _number(data, ("divider", "ratio")),
        "divider_ps": _number(data, ("divider", "delay_ps")),
        "base_ps": {float(key): _number(data, ("base", key)) for key in FREQUENCIES},
    }
    if common["ratio"] != int(common["ratio"]) or common["ratio"] < 2:
        raise ModelError(f"divider.ratio = {common['ratio']:g} is not a whole division")
    common["ratio"] = int(common["ratio"])
    if common["band_ps"] < 0:
        raise ModelError("detector.band_ps is negative")
    if "copy_ps" in data:
        # a tracking file: the copy path measured whole at one mirror code
        return Parameters(**common, copy_ps=_number(data, ("copy_ps",)))

    mirror = data.get("mirror")
    if not isinstance(mirror, dict) or not isinstance(mirror.get("codes"), list) or not mirror["codes"]:
        raise ModelError("parameter mirror.codes is missing")
    mirror_codes = []
    for entry in mirror["codes"]:
        if (not isinstance(entry, list) or len(entry) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) for v in entry)):
            raise ModelError(f"mirror code {entry!r} is not a [coarse, trim] pair")
        mirror_codes.append(tuple(entry))
    if [c * 32 + t for c, t in mirror_codes] != sorted({c * 32 + t for c, t in mirror_codes}):
        raise ModelError("mirror.codes are not in rising order")
    pulse = _numbers(data, ("mirror", "pulse_ps"), len(mirror_codes))
    # trim overlaps the next coarse cell, so the delay rises within a cell and
    # from cell to cell at trim 0
    for coarse in range(TAPS):
        inside = [p for (c, _), p in zip(mirror_codes, pulse) if c == coarse]
        _rising(inside, f"mirror.pulse_ps in coarse cell {coarse}")
    _rising([p for (c, t), p in zip(mirror_codes, pulse) if t == 0], "mirror.pulse_ps at trim 0")
    clock = {}
    clock_codes = mirror.get("clock_codes", mirror["codes"])
    if not isinstance(clock_codes, list) or not clock_codes:
        raise ModelError("parameter mirror.clock_codes is garbled")
    clock_codes = tuple(tuple(entry) for entry in clock_codes)
    for key in FREQUENCIES:
        clock[key] = (clock_codes, tuple(_numbers(data, ("mirror", "clock_ps", key), len(clock_codes))))

    sense = _number(data, ("detector", "edge_ok_sense"))
    if sense not in (1.0, -1.0):
        raise ModelError(f"detector.edge_ok_sense = {sense:g} is neither 1 nor -1")
    return Parameters(
        **common,
        mirror_codes=tuple(mirror_codes),
        pulse_ps=tuple(pulse),
        clock_ps=clock,
        edge_ok_delay_ps=_number(data, ("detector", "edge_ok_delay_ps")),
        edge_ok_sense=int(sense),
        sampler_ps=_number(data, ("sampler", "offset_ps")),
    )


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"no parameter file {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path} is not JSON: {error}") from None
    return parse(data)


# ---------------------------------------------------------------------------
# controller outputs to analog state
# ---------------------------------------------------------------------------
def one_hot(value, width, name):
    if value <= 0 or value & (value - 1) or value >> width:
        raise ModelError(f"{name} = {value:#x} is not one-hot")
    return value.bit_length() - 1


def thermometer(value, width, name):
    count = value.bit_length()
    if value != (1 << count) - 1 or count > width:
        raise ModelError(f"{name} = {value:#x} is not a thermometer code")
    return count


@dataclass(frozen=True)
class Codes:
    band: int
    even_tap: int
    odd_tap: int
    weight: int
    coarse: int
    trim: int
    speed: int

    @classmethod
    def from_outputs(cls, band, even_sel, odd_sel, pi_w, mir_sel, mir_trim, speed):
        coarse = thermometer(mir_sel, TAPS, "mir_sel") - 1
        if coarse < 0:
            raise ModelError("mir_sel has no bit set")
        if not 0 <= speed < trim.SPEEDS:
            raise ModelError(f"speed = {speed} outside 0..{trim.SLOWEST}")
        return cls(band=band, even_tap=2 * one_hot(even_sel, 5, "even_sel"),
                   odd_tap=2 * one_hot(odd_sel, 4, "odd_sel") + 1,
                   weight=thermometer(pi_w, FINE, "pi_w"), coarse=coarse, trim=mir_trim, speed=speed)


def wrap(value, period):
    """VALUE folded into [-period / 2, period / 2)."""
    return (value + period / 2) % period - period / 2


# ---------------------------------------------------------------------------
# the loop, one reference edge at a time
# ---------------------------------------------------------------------------
@dataclass
class Loop:
    """Reference edge n rises at t[n] = start + n T while the reference runs.

    The forward edge leaves the interpolator at t[n] + D(band, state); the
    feedback arrives after the replica's clock delay at the mirror code and
    the copy's converter (one measured path); clk_base rises at t[n] plus the
    base path. The detector samples clk_base at each feedback edge: early when
    the feedback leads clk_base's rise by more than its offset, a coin toss
    inside its metastable band, and edge_ok from the second sample's level.
    Both answers appear one detector latency after the feedback edge.

    base_shift_ps adds to the base path, as a converter mismatch would; the
    logic bench uses it to put the crossing where a case needs it. It is zero
    for a fitted corner.
    """

    params: Parameters
    frequency_hz: float
    channel_ps: float
    seed: int = 1
    base_shift_ps: float = 0.0
    period_ps: float = field(init=False)
    rng: random.Random = field(init=False, repr=False)

    def __post_init__(self):
        self.period_ps = 1e12 / self.frequency_hz
        self.rng = random.Random(self.seed)
        self.pending = []
        self.paths = {}
        self.early = 0
        self.edge_ok = 0
        self.last_error_ps = None

    # paths
    def line_ps(self, state):
        line = self.params.line(state.band, state.speed)
        return line.mix_ps(state.even_tap, state.odd_tap, state.weight)

    def feedback_ps(self, state):
        if state not in self.paths:
            copy = self.params.copy_ps
            if copy is None:
                copy = self.params.mirror_clock_ps(state.coarse, state.trim, self.frequency_hz)
            self.paths[state] = self.line_ps(state) + copy
        return self.paths[state]

    def error_ps(self, state):
        """Feedback behind clk_base's rise, wrapped to a period."""
        base = self.params.base_delay_ps(self.frequency_hz) + self.base_shift_ps
        return wrap(self.feedback_ps(state) - base, self.period_ps)

    # detector
    def decide(self, error_ps):
        offset = error_ps - self.params.offset_ps
        if abs(offset) < self.params.band_ps / 2:
            early = self.rng.getrandbits(1)
        else:
            early = int(offset < 0)
        if self.params.edge_ok_delay_ps is None:
            # a tracking file: the search, the only reader of edge_ok, is not run
            return early, 0
        phase = (error_ps + self.params.edge_ok_delay_ps) % self.period_ps
        edge_ok = int(phase < self.period_ps / 2)
        if self.params.edge_ok_sense < 0:
            edge_ok = 1 - edge_ok
        return early, edge_ok

    def launch(self, edge_ps, state):
        """Reference edge at EDGE_PS through the copy path with the codes of STATE."""
        error = self.error_ps(state)
        self.last_error_ps = error
        arrival = edge_ps + self.feedback_ps(state)
        bisect.insort(self.pending, (arrival + self.params.latency_ps, *self.decide(error)))

    def outputs(self, now_ps):
        """early and edge_ok as the detector shows them at NOW_PS."""
        while self.pending and self.pending[0][0] <= now_ps:
            _, self.early, self.edge_ok = self.pending.pop(0)
        return self.early, self.edge_ok

    # calibration
    def cal_late(self, state):
        """The sampler's answer to one pulse: the channel's echo later than the replica's.

        Both round trips hold copies of the same blocks, so they differ by twice the
        one-way pulse delay of channel and replica; the sampler adds its offset.
        """
        if self.params.sampler_ps is None:
            raise ModelError("a tracking file holds no calibration sampler")
        difference = 2 * (self.channel_ps - self.params.mirror_pulse_ps(state.coarse, state.trim))
        return int(difference > self.params.sampler_ps)

    def skew_ps(self, state):
        """Detector error less its offset: where the loop holds the feedback."""
        return self.error_ps(state) - self.params.offset_ps
