# ---------------------------------------------------------------------------
# weir/stress.py  device stress of the kit's transistors
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

# ---------------------------------------------------------------- limits
VCE_MAX_V = 1.6
VBC_FORWARD_MAX_V = 0.4
MOS_MAX_V = 1.32

LIMITS = {
    "vce": VCE_MAX_V,
    "vbc": VBC_FORWARD_MAX_V,
    "vgs": MOS_MAX_V,
    "vgd": MOS_MAX_V,
    "vds": MOS_MAX_V,
    "vgb": MOS_MAX_V,
}

PINS = {
    "npn13g2": ("c", "b", "e", "s"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}

# Each quantity is (first pin, second pin, absolute): the first pin's voltage
# less the second's. VCE and the base-collector forward bias keep their sign.
QUANTITIES = {
    "npn": {"vce": ("c", "e", False), "vbc": ("b", "c", False)},
    "mos": {"vgs": ("g", "s", True), "vgd": ("g", "d", True), "vds": ("d", "s", True),
            "vgb": ("g", "b", True)},
}
PASSIVES = {"rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna",
            "dpantenna"}
GROUND = {"0", "gnd", "gnd!"}

# the usual MOS figure leaves the gate against the drain and the bulk out
FIGURES = {"vce": ("vce",), "vbc": ("vbc",), "mos": ("vgs", "vds"), "vgb": ("vgb",)}


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nodes: dict

    @property
    def kind(self):
        return "npn" if self.model == "npn13g2" else "mos"

    def terms(self):
        """(quantity, first node, second node, absolute) for each quantity of the device."""
        return [(quantity, self.nodes[first], self.nodes[second], absolute)
                for quantity, (first, second, absolute) in QUANTITIES[self.kind].items()]


# ---------------------------------------------------------------- netlist
def logical_lines(text):
    """Lines of TEXT with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every .subckt in TEXT as name -> (ports, instance lines as word lists), lower case."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            current = (words[1], ports, [])
        elif head == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is None:
            continue
        elif head.startswith("x"):
            current[2].append(words)
        elif head[0] in "mq":
            raise StressError(f"{current[0]}: {words[0]} is a transistor outside the kit's cells")
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no .ends")
    return found


def _instance(words):
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise StressError(f"short instance line: {' '.join(words)}")
    return plain[0], plain[1:-1], plain[-1]


def flatten(netlist, instances):
    """Every npn13G2 and sg13_lv MOS under INSTANCES (top-level X lines, text or list)
    of the subcircuits in NETLIST, with their nodes as ngspice names them."""
    library = subcircuits(netlist)
    if isinstance(instances, str):
        instances = [instances]
    top = [line.lower().split() for text in instances for line in logical_lines(text)]
    found = []

    def walk(words, prefix, mapping):
        name, nodes, model = _instance(words)
        path = prefix + name

        def net(node):
            if node in mapping:
                return mapping[node]
            if node in GROUND:
                return "0"
            return prefix + node

        nodes = [net(node) for node in nodes]
        if model in PINS:
            if len(nodes) != len(PINS[model]):
                raise StressError(f"{path}: {len(nodes)} nodes for the {len(PINS[model])} pins "
                                  f"of {model}")
            found.append(Device(path, model, dict(zip(PINS[model], nodes))))
        elif model in PASSIVES:
            return
        elif model in library:
            ports, lines = library[model]
            if len(ports) != len(nodes):
                raise StressError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {model}")
            inner = dict(zip(ports, nodes))
            for child in lines:
                walk(child, path + ".", inner)
        else:
            raise StressError(f"{path}: no subcircuit {model} in the netlist")

    for words in top:
        if not words[0].startswith("x"):
            raise StressError(f"not an instance line: {' '.join(words)}")
        walk(words, "", {})
    if not found:
        raise StressError("no transistor under " + ", ".join(words[0] for words in top))
    return found


def probe_nodes(devices):
    """Nodes that a deck must write out for DEVICES, ground left out."""
    return sorted({node for device in devices for node in device.nodes.values() if node != "0"})


# ---------------------------------------------------------------- worst
def _blank():
    return {quantity: (-np.inf, "") for quantity in LIMITS}


def worst(devices, waves, keep=None):
    """Worst of each quantity over DEVICES as (value, device path), from WAVES (node ->
    samples, or one value for an operating point) at the samples that KEEP selects.
    A kind with no device gives (-inf, "")."""
    cache = {}

    def volts(node, path):
        if node == "0":
            return 0.0
        if node not in cache:
            if node not in waves:
                raise StressError(f"no waveform for node {node} of {path}")
            value = np.asarray(waves[node], dtype=float)
            if keep is not None and value.ndim:
                value = value[keep]
            if value.size == 0:
                raise StressError(f"no sample of node {node} in the window")
            if not np.all(np.isfinite(value)):
                raise StressError(f"node {node} holds a non-finite sample")
            cache[node] = value
        return cache[node]

    result = _blank()
    for device in devices:
        for quantity, first, second, absolute in device.terms():
            difference = volts(first, device.path) - volts(second, device.path)
            value = float(np.max(np.abs(difference) if absolute else difference))
            if value > result[quantity][0]:
                result[quantity] = (value, device.path)
    return result


def probe_lines(devices, windows=None):
    """ngspice control lines, after the run, that print every device's largest stress over
    the whole run, or in each of WINDOWS (name -> (start, stop) in seconds)."""
    spans = {"run": None} if windows is None else windows
    lines = []
    for index, device in enumerate(devices):
        for quantity, first, second, absolute in device.terms():
            if first == second:
                continue
            vector = f"sx_{index}_{quantity}"
            difference = f"{_volts(first)}-{_volts(second)}"
            lines.append(f"let {vector} = " + (f"abs({difference})" if absolute else difference))
            for state, span in spans.items():
                limits = "" if span is None else f" from={span[0]:.6g} to={span[1]:.6g}"
                lines.append(f"meas tran sx_{state}_{index}_{quantity} max {vector}{limits}")
            # one waveform held at a time, however many devices
            lines.append(f"unlet {vector}")
    return lines


def _volts(node):
    return "0" if node == "0" else f"v({node})"


def measured(values, devices, windows=None):
    """Worst of each quantity in each window (name -> result as from worst), read from the
    run's printed VALUES that probe_lines asked for."""
    states = ["run"] if windows is None else list(windows)
    report = {}
    for state in states:
        result = _blank()
        for index, device in enumerate(devices):
            for quantity, first, second, _ in device.terms():
                if first == second:
                    value = 0.0
                else:
                    key = f"sx_{state}_{index}_{quantity}"
                    if key not in values:
                        raise StressError(f"stress measure {key} ({device.path}) missing from "
                                          "the run")
                    value = float(values[key])
                    if not np.isfinite(value):
                        raise StressError(f"stress measure {key} ({device.path}) is not finite")
                if value > result[quantity][0]:
                    result[quantity] = (value, device.path)
        report[state] = result
    return report


# ---------------------------------------------------------------- figures
def fold(result, groups=None):
    """Figures from RESULT: name -> worst (value, path) over the quantities in GROUPS."""
    groups = FIGURES if groups is None else groups
    return {name: max(result[quantity] for quantity in quantities)
            for name, quantities in groups.items()}


def broken(figures, groups=None):
    """Names of the folded FIGURES over the tightest limit of their quantities."""
    groups = FIGURES if groups is None else groups
    return [name for name, (value, _) in figures.items()
            if value > min(LIMITS[quantity] for quantity in groups[name])]
