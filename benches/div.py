# -----------------------------------------------------------------------------
# div.py  divider bench: clk_ctl frequency and stress at 1 and 2 GHz
# -----------------------------------------------------------------------------
import numpy as np

from weir import kit, measure, ngspice, stress
from benches import simulate

EDGE_S = 20e-12
SOURCE_OHM = 50
RESET_S = 2e-9
PERIODS_OUT = 5
STEPS_PER_CYCLE = 50
LOAD_F = 10e-15


def deck(corner, frequency, probes, name, options="", hints=""):
    period = 1 / frequency
    half = period / 2 - EDGE_S
    stop = RESET_S + (PERIODS_OUT + 1.5) * 16 * period
    return f"""divider bench, {frequency / 1e9:g} GHz
{kit.header(corner)}
.include {kit.stdcell_spice()}
{kit.cell_netlist(['bias', 'div2', 'div8'])}
.option method=trap rshunt=1e12 {options}

vcc vcc 0 dc {{vcml}}
vdd vdd 0 dc {{vdd}}
vccb vccb 0 dc {{vcml}}
vddb vddb 0 dc {{vdd}}
xbias vbn vccb vddb 0 bias
{hints}

* reference pair at CML levels from 50 ohm sources with 20 ps edges
vinp inp_src 0 pulse({{vcml}} {{vcml - 0.3}} 0.5n {EDGE_S:g} {EDGE_S:g} {half:g} {period:g})
vinn inn_src 0 pulse({{vcml - 0.3}} {{vcml}} 0.5n {EDGE_S:g} {EDGE_S:g} {half:g} {period:g})
rinp inp_src inp {SOURCE_OHM}
rinn inn_src inn {SOURCE_OHM}
vrst rst_n 0 pwl(0 0 {RESET_S:g} 0 {RESET_S + 50e-12:g} {{vdd}})

xdiv2 inp inn half vcc vdd 0 vbn div2
xdiv8 half rst_n clk_ctl vdd 0 div8
* controller clock input
cload clk_ctl 0 {LOAD_F:g}

.tran {period / STEPS_PER_CYCLE:g} {stop:g}
.control
run
wrdata {name}.dat v(clk_ctl) v(half) i(vcc) i(vdd)
{chr(10).join(probes)}
.endc
.end
"""


def main():
    corner = kit.corner_from_env()
    cells = kit.cell_netlist(["div2"])
    found = stress.flatten(cells, "xdiv2 inp inn half vcc vdd 0 vbn div2")
    nodes = stress.probe_nodes(found)
    folder = simulate.folder("div")
    failed = []

    for frequency in (1.0e9, 2.0e9):
        label = f"{frequency / 1e9:.0f}ghz"
        name = f"div_{label}"
        lines, count = simulate.wrdata_lines(f"{name}_nodes", nodes)
        result = simulate.run(lambda options, hints: deck(corner, frequency, lines, name, options, hints),
                              folder, name)

        time_s, columns = ngspice.read_wrdata(result.folder / f"{name}.dat")
        settled = time_s >= RESET_S + 16 / frequency
        rises = measure.after(measure.crossings(time_s, columns[:, 0], corner.vdd / 2, "rise"),
                              RESET_S + 16 / frequency)
        if rises.size < 3:
            simulate.fail(f"div: clk_ctl does not toggle at {label}")
        ctl_hz = 1 / np.mean(np.diff(rises))
        half_rises = measure.after(measure.crossings(time_s, columns[:, 1], corner.vdd / 2, "rise"),
                                   RESET_S)
        half_hz = 1 / np.mean(np.diff(half_rises))
        supply_a = -np.mean(columns[settled, 2]) - np.mean(columns[settled, 3])

        print(f"clk_ctl_{label}_mhz = {ctl_hz / 1e6:.3f}")
        print(f"half_{label}_mhz = {half_hz / 1e6:.3f}")
        print(f"supply_{label}_ma = {supply_a * 1e3:.3f}")
        if abs(ctl_hz * 16 / frequency - 1) > 1e-3:
            failed.append(f"ratio at {label}")

        _, table = simulate.read_groups(result, f"{name}_nodes", nodes, count)
        failed += simulate.stress_figures(f"{label}_", found, table, time_s >= 0.3e-9)

    if failed:
        simulate.fail(f"div: failed {', '.join(failed)}")


if __name__ == "__main__":
    main()
