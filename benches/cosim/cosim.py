# -----------------------------------------------------------------------------
# cosim.py  dll_ctrl in ngspice through d_cosim and Icarus
# -----------------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WRAPPER = Path(__file__).resolve().parent / "dll_ctrl_cosim.sv"
SOURCES = (ROOT / "rtl" / "sources.f").read_text().split()

# wrapper ports in declaration order, with widths
INPUTS = [
    ("clk_ctl", 1),
    ("clk_aon", 1),
    ("rst_n", 1),
    ("early", 1),
    ("edge_ok", 1),
    ("cal_late", 1),
]
OUTPUTS = [
    ("band", 1),
    ("speed", 2),
    ("even_sel", 5),
    ("odd_sel", 4),
    ("pi_w", 31),
    ("mir_sel", 8),
    ("mir_trim", 5),
    ("tx_en", 1),
    ("tx_rep_en", 1),
    ("fire", 1),
    ("cal_en", 1),
    ("lock", 1),
    ("lol", 1),
    ("lor", 1),
    ("cal_err", 1),
]
PRESETS = ("PRESET_POSITION", "PRESET_BAND", "PRESET_SPEED", "PRESET_COARSE", "PRESET_TRIM",
           "PRESET_WAIT", "PRESET_FIRST_BLANK", "TRACK_VOTES", "TRACK_BLANK", "SEARCH_SETTLE")


class CosimError(RuntimeError):
    pass


def build(folder, presets=None, name="dll_ctrl", deposit=False):
    """Compile the wrapper and the RTL into FOLDER/NAME.vvp; PRESETS maps PRESET_* to values.

    The presets reach the controller through its registers after reset, or
    with DEPOSIT as its state, tracking from the first controller cycle.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    defines = []
    if presets:
        unknown = set(presets) - set(PRESETS)
        if unknown:
            raise CosimError(f"unknown presets {sorted(unknown)}")
        defines.append("-DPRESET_STATE=1" if deposit else "-DPRESET_ENABLE=1")
        defines += [f"-D{key}={int(value)}" for key, value in presets.items()]
    target = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "dll_ctrl_cosim", "-o", str(target), *defines,
               *[str(ROOT / "rtl" / source) for source in SOURCES], str(WRAPPER)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise CosimError(f"iverilog failed\n{done.stdout}{done.stderr}")
    return target


def node_names(port, width, nodes):
    """Analog node names of PORT, highest bit first: NAME for a bit, NAME<k> for a vector."""
    given = nodes.get(port)
    if width == 1:
        return [given or port]
    names = given or [f"{port}{k}" for k in range(width)]
    if len(names) != width:
        raise CosimError(f"{port} needs {width} node names")
    return list(reversed(names))


def instance(vvp, vdd, nodes=None, name="ctrl", gnd="0"):
    """SPICE lines for the controller: adc_bridges in, d_cosim, dac_bridges out.

    NODES maps a port to its analog node (a list, bit 0 first, for a vector);
    other ports keep their own names (even_sel0 .. even_sel4 etc.).
    """
    nodes = nodes or {}
    analog_in = [n for port, width in INPUTS for n in node_names(port, width, nodes)]
    analog_out = [n for port, width in OUTPUTS for n in node_names(port, width, nodes)]
    digital_in = [f"{name}_d_{n}" for n in analog_in]
    digital_out = [f"{name}_d_{n}" for n in analog_out]
    threshold = vdd / 2

    def bracket(items):
        return "[ " + " ".join(items) + " ]"

    return "\n".join([
        f"* {name}: dll_ctrl in d_cosim",
        f"a{name}_in {bracket(analog_in)} {bracket(digital_in)} {name}_adc",
        f"a{name} {bracket(digital_in)} {bracket(digital_out)} {name}_logic",
        f"a{name}_out {bracket(digital_out)} {bracket(analog_out)} {name}_dac",
        f".model {name}_adc adc_bridge (in_low={threshold:g} in_high={threshold:g}"
        f" rise_delay=1e-12 fall_delay=1e-12)",
        f'.model {name}_logic d_cosim (simulation="ivlng" sim_args=["{Path(vvp).resolve()}"]'
        f" delay=1e-12)",
        f".model {name}_dac dac_bridge (out_low=0 out_high={vdd:g} out_undef={threshold:g}"
        f" t_rise=50e-12 t_fall=50e-12)",
        "",
    ])
