# -----------------------------------------------------------------------------
# bias.py  bias bench: start-up, vbn and unit-tail current
# -----------------------------------------------------------------------------
import numpy as np

from weir import kit, ngspice, stress
from benches import simulate

UNITS = 150
GROUP = 10
RAMP_S = 200e-9
STOP_S = 4e-6
SETTLE_BAND = 0.01


def load_lines():
    """The unit tails in groups, because npn13G2's substrate capacitance turns negative above Nx=15."""
    lines = []
    for index in range(UNITS // GROUP):
        lines.append(f"xload{index} tail_c vbn tail_e 0 npn13G2 Nx={GROUP}")
        lines.append(f"xload{index}_r tail_e 0 0 rsil w={0.5 * GROUP:g}u l=28u")
    return "\n".join(lines)


def deck(corner, nodes_lines):
    return f"""bias bench, {UNITS} unit tails on vbn
{kit.header(corner)}
{kit.cell_netlist(['bias'])}
.option method=trap rshunt=1e12

* supplies ramped from zero, vdd late
vcc vcc 0 pwl(0 0 {RAMP_S:g} {{vcml}})
vdd vdd 0 pwl(0 0 100n 0 {100e-9 + RAMP_S:g} {{vdd}})
xbias vbn vcc vdd 0 bias

* load: {UNITS} unit tails, collectors near the CML common mode
{load_lines()}
vtail tail_c 0 pwl(0 0 {RAMP_S:g} {{vcml - 1.2}})

.tran 1n {STOP_S:g}
.control
run
{chr(10).join(nodes_lines)}
wrdata bias_out.dat v(vbn) v(tail_e) i(vtail) i(vcc) i(vdd)
.endc
.end
"""


def settle_time(time_s, value, final):
    outside = np.nonzero(np.abs(value - final) > SETTLE_BAND * abs(final))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= time_s.size:
        return np.inf
    return time_s[outside[-1] + 1]


def main():
    corner = kit.corner_from_env()
    cells = kit.cell_netlist(["bias"])
    found = stress.flatten(cells, "xbias vbn vcc vdd 0 bias")
    nodes = stress.probe_nodes(found)
    lines, count = simulate.wrdata_lines("bias_nodes", nodes)
    result = ngspice.run(deck(corner, lines), simulate.folder("bias"), "bias")

    time_s, columns = ngspice.read_wrdata(result.folder / "bias_out.dat")
    vbn, tail_e, tail_i, vcc_i, vdd_i = (columns[:, k] for k in range(5))
    end = time_s >= STOP_S - 200e-9
    if not np.any(end):
        simulate.fail("bias: the run stopped early")
    vbn_v = float(np.mean(vbn[end]))
    tail_v = float(np.mean(tail_e[end]))
    unit_a = float(-np.mean(tail_i[end])) / UNITS
    supply_a = float(-np.mean(vcc_i[end]) - np.mean(vdd_i[end]))
    start_s = settle_time(time_s, vbn, vbn_v) - 100e-9

    print(f"vbn_v = {vbn_v:.4f}")
    print(f"tail_resistor_mv = {tail_v * 1e3:.2f}")
    print(f"unit_tail_ua = {unit_a * 1e6:.1f}")
    print(f"supply_ma = {supply_a * 1e3:.3f}")
    print(f"startup_ns = {start_s * 1e9:.0f}")

    _, table = simulate.read_groups(result, "bias_nodes", nodes, count)
    steady = simulate.stress_figures("", found, table, end)
    ramp = simulate.stress_figures("startup_", found, table, time_s >= 100e-9 + RAMP_S)

    if not np.isfinite(start_s) or abs(tail_v - 0.2) > 0.01 or steady:
        simulate.fail("bias: no start-up, tail voltage off 0.2 V, or stress over its limit")
    if ramp:
        simulate.fail("bias: stress over its limit during start-up")


if __name__ == "__main__":
    main()
