# -----------------------------------------------------------------------------
# benches/replica.py  tx_rep and ch_rep with the copy, by mirror code
# -----------------------------------------------------------------------------
from benches import link

STEP_AT = link.STEP_AFTER_S
END = STEP_AT + 7e-9


def cells():
    return link.netlist(["tx", "ch_rep"] + link.top_die_cells() + link.bias_cells(),
                        link.top_die_levels())


def control_nodes(coarse, trim):
    sel = " ".join("vdd" if k <= coarse else "0" for k in range(8))
    bits = " ".join("vdd" if (trim >> k) & 1 else "0" for k in range(5))
    return f"{sel} {bits}"


def path(name, corner, coarse, trim, times, states, t_end):
    """tx_rep driven by TIMES and STATES, ch_rep at (COARSE, TRIM) and the copy at its B end."""
    return (
        link.cml_drive(f"{name}in", corner, times, states, t_end)
        + link.copy_bias(name)
        + f"x{name}tx {name}inp {name}inn 0 vdd {name}a vcc vdd 0 {name}vbn tx\n"
        + f"x{name}cr {name}a {name}b {control_nodes(coarse, trim)} vcc vdd 0 ch_rep\n"
        + link.far_end(name, f"{name}b", corner)
    )


def copy(name, corner, coarse, trim):
    """The step deck's path: the disarming pulse, then a step at STEP_AT."""
    return path(name, corner, coarse, trim, *link.disarmed_step(STEP_AT), END)


def step_delay(time_s, columns, name):
    """One-way step delay from copy NAME's tx input to its B end."""
    drive = columns[f"{name}inp"] - columns[f"{name}inn"]
    return link.step_delay(time_s, drive, columns[f"{name}b"], STEP_AT, END - 0.05e-9)
