# -----------------------------------------------------------------------------
# simulate.py  bench decks, waveforms and stress figures
# -----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from weir import kit, ngspice, stress

ROOT = Path(__file__).resolve().parent.parent


def folder(block):
    given = os.environ.get("SIGNOFF_DIR")
    if given:
        return Path(given) / block
    return ROOT / "build" / block


def waves(result, name, nodes):
    """Map node name to samples, from a wrdata file holding v(node) in order."""
    time_s, columns = ngspice.read_wrdata(result.folder / f"{name}.dat")
    if columns.shape[1] != len(nodes):
        raise ngspice.SimulationError(f"{name}.dat holds {columns.shape[1]} columns, not {len(nodes)}")
    table = {node: columns[:, index] for index, node in enumerate(nodes)}
    return time_s, table


def wrdata_lines(name, nodes, per_line=40):
    """wrdata commands for many nodes, split so no line grows too long."""
    groups = [nodes[i:i + per_line] for i in range(0, len(nodes), per_line)]
    return [f"wrdata {name}{index}.dat " + " ".join(f"v({n})" for n in group)
            for index, group in enumerate(groups)], len(groups)


def read_groups(result, name, nodes, count, per_line=40):
    table = {}
    time_s = None
    for index in range(count):
        group = nodes[index * per_line:(index + 1) * per_line]
        time_s, part = waves(result, f"{name}{index}", group)
        table.update(part)
    return time_s, table


STRESS_NAMES = {"vce": "stress_vce_max_v", "vbc": "stress_vbc_fwd_max_v",
                "mos": "stress_mos_max_v", "vgb": "stress_mos_vgb_max_v"}


def stress_figures(prefix, found, table, mask=None):
    """Print the worst stress of one state; returns the list of limits broken."""
    figures = stress.fold(stress.worst(found, table, mask))
    for key, name in STRESS_NAMES.items():
        print(f"{prefix}{name} = {figures[key][0]:.3f}")
    broken = stress.broken(figures)
    for key in broken:
        print(f"stress over its limit: {key} at {figures[key][1]}", file=sys.stderr)
    return broken


# Operating-point fallbacks, tried in order: the kit's rsil and npn models
# make the cold operating point of a whole block fail now and then, and each
# corner converges with at least one of these.
SOLVER_TRIES = (
    ("", False),
    ("klu", False),
    ("", True),
    ("gmin=1e-13", False),
)


def run(make_deck, folder, name):
    """Run MAKE_DECK(options, hints) with the first solver setting that converges."""
    problems = []
    for options, hints in SOLVER_TRIES:
        try:
            return ngspice.run(make_deck(options, bias_hints() if hints else ""), folder, name)
        except ngspice.SimulationError as error:
            text = str(error).lower()
            if not any(word in text for word in ("operating point", "timestep too small", "singular matrix")):
                raise
            problems.append(str(error).splitlines()[0])
    raise ngspice.SimulationError(f"{name}: no solver setting converged\n" + "\n".join(problems))


def bias_hints(instance="xbias", vbn="vbn"):
    """Operating-point hints for the bias block; its loop does not always converge cold."""
    return (f".nodeset v({vbn})=1.0 v({instance}.vbg)=1.18 v({instance}.vref)=0.197 "
            f"v({instance}.ve)=0.197 v({instance}.amp)=0.55 "
            f"v({instance}.mgate)={{vcml-0.7}} v({instance}.mcas)={{vcml-0.6}}")


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)
