# ---------------------------------------------------------------------------
# tests/test_stress.py  device stress walker on a made-up netlist
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from weir import ngspice, stress

CELL = """
* made-up cell: one npn, one PMOS in a well on vcc with its gate on vdd
.subckt cell out in vcc vdd gnd
xq1  out in e gnd npn13G2 Nx=1          $ follower
xre  e   gnd gnd rsil w=0.5u l=28u
xmc  out vdd mid
+    vcc sg13_lv_pmos w=10u l=0.3u      ; cascode
xcm  mid gnd cap_cmim w=5u l=5u
.ends cell
"""
TOP = "x1 o i vcc vdd 0 cell"
FAST = {"vcc": 2.625, "vdd": 1.26}


def devices(instances=TOP):
    return {device.path: device for device in stress.flatten(CELL, instances)}


def waves(**nodes):
    """Node voltages, one sample each unless given as a sequence."""
    base = {"o": 1.8, "i": 1.0, "x1.e": 0.2, "x1.mid": 2.0, **FAST}
    base.update({name.replace("__", "."): value for name, value in nodes.items()})
    return base


# ---------------------------------------------------------------- netlist
def test_flatten_names_every_pin_as_ngspice_does():
    found = devices()
    assert set(found) == {"x1.xq1", "x1.xmc"}
    assert found["x1.xq1"].nodes == {"c": "o", "b": "i", "e": "x1.e", "s": "0"}
    assert found["x1.xmc"].nodes == {"d": "o", "g": "vdd", "s": "x1.mid", "b": "vcc"}
    assert stress.probe_nodes(found.values()) == ["i", "o", "vcc", "vdd", "x1.e", "x1.mid"]


def test_nested_instances_carry_their_path():
    outer = CELL + ".subckt pair a b vcc vdd gnd\nxl a b vcc vdd gnd cell\nxr b a vcc vdd gnd cell\n.ends\n"
    paths = {device.path: device.nodes for device in stress.flatten(outer, "xp n1 n2 vcc vdd 0 pair")}
    assert paths["xp.xl.xq1"]["e"] == "xp.xl.e"
    assert paths["xp.xr.xmc"]["d"] == "n2"


@pytest.mark.parametrize("netlist, instance, words", [
    (CELL, "x1 o i vcc vdd cell", "4 nodes for 5 ports"),
    (CELL, "x1 o i vcc vdd 0 other", "no subcircuit other"),
    (CELL.replace(".ends cell", ""), TOP, "has no .ends"),
    ("+ a b\n" + CELL, TOP, "continuation line"),
    (CELL.replace("xcm", "m1 mid vdd 0 0 nch\nxcm"), TOP, "outside the kit's cells"),
    (CELL.replace("xmc  out vdd mid", "xmc  out vdd"), TOP, "3 nodes for the 4 pins"),
    (CELL, "r1 o i 1k", "not an instance line"),
])
def test_a_garbled_netlist_fails_clearly(netlist, instance, words):
    with pytest.raises(stress.StressError, match=words):
        stress.flatten(netlist, instance)


# ---------------------------------------------------------------- worst
def test_pmos_gate_counts_against_its_well_on_vcc():
    result = stress.worst(devices().values(), waves())
    assert result["vgb"] == (pytest.approx(1.365), "x1.xmc")
    assert result["vgs"][0] == pytest.approx(0.74)
    assert result["vds"][0] == pytest.approx(0.2)
    figures = stress.fold(result)
    assert stress.broken(figures) == ["vgb"]


def test_npn_collector_emitter_and_forward_base_collector_keep_their_sign():
    result = stress.worst(devices().values(), waves(o=1.8, i=1.0, x1__e=0.2))
    assert result["vce"] == (pytest.approx(1.6), "x1.xq1")
    assert result["vbc"][0] == pytest.approx(-0.8)

    # emitter above collector and base above collector: a swapped pin would read 1.6
    result = stress.worst(devices().values(), waves(o=0.2, i=0.75, x1__e=1.8))
    assert result["vce"][0] == pytest.approx(-1.6)
    assert result["vbc"][0] == pytest.approx(0.55)
    assert "vbc" in stress.broken(stress.fold(result))


@pytest.mark.parametrize("first, second, worse", [(1.7, 1.5, "x1.xq1"), (1.5, 1.7, "x2.xq1")])
def test_the_worse_device_wins_in_either_order(first, second, worse):
    found = devices(["x1 o1 i vcc vdd 0 cell", "x2 o2 i vcc vdd 0 cell"]).values()
    nodes = waves(o1=first, o2=second, x2__e=0.2, x2__mid=2.0)
    assert stress.worst(found, nodes)["vce"] == (pytest.approx(max(first, second) - 0.2), worse)


@pytest.mark.parametrize("peak_at", [0, -1])
def test_the_peak_sample_is_found_at_either_end(peak_at):
    vdd = np.full(5, 1.26)
    vdd[peak_at] = 1.2
    result = stress.worst(devices().values(), waves(vdd=vdd))
    assert result["vgb"][0] == pytest.approx(1.425)


def test_a_window_leaves_out_samples_beyond_it():
    vdd = np.array([1.0, 1.26, 1.26])
    keep = np.array([False, True, True])
    assert stress.worst(devices().values(), waves(vdd=vdd), keep)["vgb"][0] == pytest.approx(1.365)
    with pytest.raises(stress.StressError, match="no sample"):
        stress.worst(devices().values(), waves(vdd=vdd), np.zeros(3, bool))


def test_a_node_missing_from_the_probed_values_fails():
    nodes = waves()
    del nodes["vcc"]
    with pytest.raises(stress.StressError, match="no waveform for node vcc of x1.xmc"):
        stress.worst(devices().values(), nodes)


def test_a_non_finite_sample_fails():
    with pytest.raises(stress.StressError, match="non-finite"):
        stress.worst(devices().values(), waves(x1__mid=np.array([2.0, np.nan])))


def test_a_kind_with_no_device_stays_at_minus_infinity():
    result = stress.worst([devices()["x1.xmc"]], waves())
    assert result["vce"] == (-np.inf, "")
    assert stress.broken(stress.fold(result)) == ["vgb"]


# ---------------------------------------------------------------- in-simulator measures
def test_measured_reads_each_window_and_picks_the_worst():
    found = list(devices().values())
    values = {}
    for state, (vce, vgb) in {"idle": (1.1, 1.4), "clock": (1.7, 1.2)}.items():
        for index, device in enumerate(found):
            for quantity, *_ in device.terms():
                values[f"sx_{state}_{index}_{quantity}"] = 0.1
        values[f"sx_{state}_0_vce"] = vce
        values[f"sx_{state}_1_vgb"] = vgb
    windows = {"idle": (0, 1e-9), "clock": (1e-9, 2e-9)}
    report = stress.measured(values, found, windows)
    assert report["idle"]["vgb"] == (1.4, "x1.xmc")
    assert report["clock"]["vce"] == (1.7, "x1.xq1")
    assert report["clock"]["vgb"][0] == 1.2

    del values["sx_clock_1_vgs"]
    with pytest.raises(stress.StressError, match="sx_clock_1_vgs"):
        stress.measured(values, found, windows)


# Stand-ins named as the kit's devices let ngspice run the probe lines without the kit.
STAND_INS = """
.subckt npn13G2 c b e s nx=1
rce c e 10k
rbe b e 10k
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u
rds d s 10k
.ends
.subckt rsil a b s w=1u l=1u
r1 a b 1k
.ends
.subckt cap_cmim a b w=1u l=1u
c1 a b 1f
.ends
"""


def test_probe_lines_measure_in_ngspice_as_from_waveforms(tmp_path):
    found = list(stress.flatten(CELL, TOP))
    windows = {"early": (0, 2e-9), "late": (2.5e-9, 3.5e-9)}
    deck = "\n".join([
        "* stress probe lines",
        STAND_INS, CELL, TOP,
        "vcc vcc 0 2.625",
        "vdd vdd 0 pwl(0 1.26 2n 1.26 3n 1.0 4n 1.26)",
        "vo o 0 1.8",
        "vi i 0 1.0",
        ".tran 10p 5n",
        ".control",
        "run",
        *stress.probe_lines(found, windows),
        "wrdata nodes.dat " + " ".join(f"v({node})" for node in stress.probe_nodes(found)),
        ".endc",
        ".end",
    ])
    result = ngspice.run(deck, tmp_path, "probe")
    report = stress.measured(result.values, found, windows)
    assert report["early"]["vgb"] == (pytest.approx(1.365, abs=1e-6), "x1.xmc")
    assert report["late"]["vgb"][0] == pytest.approx(1.625, abs=1e-3)

    time_s, columns = result.wave("nodes")
    table = dict(zip(stress.probe_nodes(found), columns.T))
    late = (time_s >= 2.5e-9) & (time_s <= 3.5e-9)
    from_waves = stress.worst(found, table, late)
    for quantity in ("vce", "vbc", "vgs", "vds", "vgb"):
        assert report["late"][quantity][0] == pytest.approx(from_waves[quantity][0], abs=1e-4)
