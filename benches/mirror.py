# -----------------------------------------------------------------------------
# benches/mirror.py  replica channel code sweep with the copy attached
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import link, link_stress
from weir import kit, measure

ROOT = Path(__file__).resolve().parent.parent
COARSE = range(8)
TRIM_FULL = 31
EXTRA_TRIMS = {0: (1, 15, 16), 7: (1, 15, 16)}
STEP_AT = link.STEP_AFTER_S
END = STEP_AT + 7e-9


def codes():
    """(coarse, trim) pairs: both trim ends at every coarse code, a few more at the ends."""
    found = []
    for coarse in COARSE:
        found += [(coarse, 0), (coarse, TRIM_FULL)]
        found += [(coarse, trim) for trim in EXTRA_TRIMS.get(coarse, ())]
    return found


def control_nodes(coarse, trim):
    sel = " ".join("vdd" if k <= coarse else "0" for k in range(8))
    bits = " ".join("vdd" if (trim >> k) & 1 else "0" for k in range(5))
    return f"{sel} {bits}"


def copy(name, corner, coarse, trim):
    return (
        link.cml_drive(f"{name}in", corner, *link.disarmed_step(STEP_AT), END)
        + link.copy_bias(name)
        + f"x{name}tx {name}inp {name}inn 0 vdd {name}a vcc vdd 0 {name}vbn tx\n"
        + f"x{name}cr {name}a {name}b {control_nodes(coarse, trim)} vcc vdd 0 ch_rep\n"
        + link.far_end(name, f"{name}b", corner)
    )


def cover(delays):
    """Worst over coarse steps of (trim range + half a trim step) / coarse step."""
    worst = np.inf
    for coarse in list(COARSE)[:-1]:
        step = delays[(coarse + 1, 0)] - delays[(coarse, 0)]
        if step <= 0:
            raise measure.MeasureError(f"coarse step {coarse} to {coarse + 1} is not positive")
        span = delays[(coarse, TRIM_FULL)] - delays[(coarse, 0)]
        worst = min(worst, (span + span / TRIM_FULL / 2) / step)
    return worst


def main():
    corner = kit.corner_from_env()
    folder = ROOT / "build" / "mirror" / corner.name
    cells = link.netlist(["tx", "ch_rep"] + link.top_die_cells() + link.bias_cells(),
                         link.top_die_levels())

    # one deck a code: two top dies in one deck can stop the operating point converging
    delays, worst, cpu = {}, {}, 0.0
    for coarse, trim in codes():
        body = copy("m", corner, coarse, trim)
        stress_lines = (
            "xmtx minp minn 0 vdd ma vcc vdd 0 mvbn tx\n"
            f"xmcr ma mb {control_nodes(coarse, trim)} vcc vdd 0 ch_rep\n"
        )
        time_s, columns, result, found = link.run(
            corner, folder, f"code{coarse}_{trim}", "mirror code sweep", cells, body, END,
            ["minp", "minn", "mb"], [("m", "mb")], stress_lines)
        cpu += result.cpu_s
        drive = columns["minp"] - columns["minn"]
        delays[(coarse, trim)] = link.step_delay(time_s, drive, columns["mb"], STEP_AT,
                                                 END - 0.05e-9)
        for quantity, value in link_stress.worst(found, columns).items():
            worst[quantity] = max(worst.get(quantity, -np.inf), value)

    order = [delays[(0, t)] for t in (0, 1, 15, 16, TRIM_FULL)]
    if np.any(np.diff(order) <= 0):
        raise measure.MeasureError("trim is not monotonic at coarse code 0")

    figures = {
        "min_ps": delays[(0, 0)] * 1e12,
        "max_ps": delays[(7, TRIM_FULL)] * 1e12,
        "cover": cover(delays),
    }
    steps = [delays[(c + 1, 0)] - delays[(c, 0)] for c in list(COARSE)[:-1]]
    trims = [(delays[(c, TRIM_FULL)] - delays[(c, 0)]) / TRIM_FULL for c in COARSE]
    figures["coarse_step_min_ps"] = min(steps) * 1e12
    figures["coarse_step_max_ps"] = max(steps) * 1e12
    figures["trim_step_max_ps"] = max(trims) * 1e12
    figures["trim_msb_step_ps"] = (delays[(0, 16)] - delays[(0, 15)]) * 1e12
    figures["stress_vce_max_v"] = worst["vce"]
    figures["stress_vbc_max_v"] = worst["vbc"]
    figures["stress_mos_max_v"] = worst["mos"]
    figures["top_die_stand_in"] = 0.0 if link.top_die_ready() else 1.0
    figures["cpu_s"] = cpu

    for name, value in figures.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"mirror bench failed: {error}", file=sys.stderr)
        sys.exit(1)
