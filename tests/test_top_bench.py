# ---------------------------------------------------------------------------
# tests/test_top_bench.py  top-die bench stimulus and its blocks' netlists
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import top
from weir import stress
from weir import kit

UNIT_A = 0.5e-3


def current(frequency, plan):
    text, marks = top.tx_current(frequency, plan, UNIT_A)
    values = np.array(text.split(), dtype=float)
    return values[0::2], values[1::2], marks


@pytest.mark.parametrize("plan", ["stop30", "stop100"])
def test_stop_high_sinks_through_the_gap(plan):
    time_s, amps, marks = current(2e9, plan)
    gap = top.STOP_HIGH_S[plan]
    assert marks["restart"] - marks["gap"] == pytest.approx(gap)
    inside = np.interp(np.linspace(marks["gap"] + 0.1e-9, marks["restart"] - 0.1e-9, 200),
                       time_s, amps)
    assert np.all(inside == pytest.approx(top.TX_UNITS * UNIT_A))


@pytest.mark.parametrize("plan", ["stop30", "stop100"])
def test_stop_high_restarts_without_a_start_pulse(plan):
    time_s, amps, marks = current(2e9, plan)
    period = 0.5e-9
    after = time_s > marks["restart"] + period / 4
    high = amps[after] > 0
    rises = time_s[after][1:][high[1:] & ~high[:-1]]
    falls = time_s[after][1:][~high[1:] & high[:-1]]
    widths = falls[:rises.size] - rises[:falls.size]
    assert widths.size > 50
    assert np.max(widths) < period / 2 + 2 * top.EDGE_S


def test_long_gap_stays_off_and_restarts_with_a_pulse():
    time_s, amps, marks = current(1e9, "long")
    inside = np.interp(np.linspace(marks["gap"] + 1e-9, marks["restart"] - 1e-9, 200),
                       time_s, amps)
    assert np.all(inside == 0.0)
    assert np.interp(marks["restart"] + top.PULSE_S, time_s, amps) > 0


def test_top_die_flattens_with_every_block():
    netlist = kit.level_netlist(top.BLOCKS)
    devices = stress.flatten(netlist, "xtop b clk_top vcc vdd 0 vbn dll_top")
    names = {device.path for device in devices}
    assert "xtop.xecho.xqa" in names
    assert "xtop.xidle.xm1" in names
    assert "xtop.xecho.xrn.xmna" in names


def test_stop_runs_hold_the_start_quiet():
    time_s, amps, marks = current(2e9, "stop30")
    pulse_end = marks["pulse"] + top.PULSE_S + 0.25e-9 + top.EDGE_S
    quiet = np.linspace(pulse_end + 0.01e-9, pulse_end + top.START_QUIET_S - 0.05e-9, 100)
    assert np.all(np.interp(quiet, time_s, amps) == 0.0)


@pytest.mark.parametrize("frequency", [1e9, 2e9])
@pytest.mark.parametrize("plan", ["long", "short", "stop30", "stop100"])
def test_time_points_never_fall(frequency, plan):
    time_s, _, _ = current(frequency, plan)
    assert np.all(np.diff(time_s) > 0)


def instances(block):
    """Instance lines of BLOCK's own subcircuit, as word lists without parameters."""
    subcircuits = stress.subcircuits(kit.level_netlist([block]))
    return {words[0].lower(): words for words in subcircuits[block][1]}


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_idle_detector_puts_only_a_follower_base_on_the_b_end():
    on_b = [words for words in instances("idle_det").values()
            if "b" in [w for w in words[1:] if "=" not in w]]
    assert len(on_b) == 1
    name, collector, base, emitter, _, model = on_b[0][:6]
    assert model.lower() == "npn13g2" and base == "b" and collector == "vcc"


def test_replica_keepers_copy_the_b_end_keeper():
    keeper = instances("bterm")["xmkeep"]
    copies = [words for name, words in instances("idle_det").items() if name.startswith("xmk")]
    assert len(copies) == 4
    chain = ["vcc"] + [words[3] for words in copies]
    assert [words[1] for words in copies] == chain[:-1]
    assert chain[-1] == "rep"
    for words in copies:
        assert words[5] == keeper[5]
        assert parameters(words) == parameters(keeper)


@pytest.mark.parametrize("cell", ["echo_drv_nor", "echo_drv_aoi"])
def test_every_stack_node_of_the_echo_logic_holds_a_capacitor(cell):
    subcircuits = stress.subcircuits(kit.level_netlist(["echo_drv"]))
    ports, lines = subcircuits[cell]
    plain = [[w for w in words if "=" not in w] for words in lines]
    internal = {net for words in plain if words[-1].lower().startswith("sg13_lv")
                for net in (words[1], words[3]) if net not in ports}
    assert internal
    held = {words[1] for words in plain if words[-1].lower() == "cap_cmim"}
    assert internal <= held
