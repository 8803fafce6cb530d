# ---------------------------------------------------------------------------
# tests/test_loop_start.py  loop bench: start aid and temperature presets
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import loop
from weir import measure, ngspice

NETLIST = """\
.subckt pair inp inn outp outn vbn
xqa outn inp tail 0 npn13G2 Nx=1
xqb outp inn tail 0 npn13G2 Nx=1
xqt tail vbn e 0 npn13G2 Nx=1
xre e 0 0 rsil w=0.5u l=28u
xmn outp inp 0 0 sg13_lv_nmos w=1u l=0.13u
.ends pair
.subckt die inp inn out vbn
xone inp inn mp mn vbn pair
xtwo mp mn out outn vbn pair
.ends die
xdie  refp refn out vbn die
xlone refp refn lp ln vbn pair
xinv  li lp vdd 0 sg13g2_inv_1
"""


# bias operating point
NETS = ["vbg", "nq1", "nq2", "e2", "d1", "d2", "d3", "d4", "vref", "src", "da", "amp", "ve", "kn",
        "mgate", "mcas"]


def op_values():
    values = {f"xbias.{net}": 0.5 + 0.01 * index for index, net in enumerate(NETS)}
    values.update({"xbias.amp": 0.5198, "xbias.vbg": 1.1814, "xbias.src": 0.8571, "xbias.da": 0.5824,
                   "vbn": 1.0472, "xbias.xqr.t": 4.9009, "xbias.xq3.t": 1.1274})
    return values


def test_bias_nets_are_the_blocks_own():
    assert loop.bias_nets() == NETS


def test_bias_reading_takes_every_net_vbn_and_every_temperature():
    levels = loop.bias_reading(op_values())
    assert levels["amp"] == 0.5198
    assert levels["nets"]["vbn"] == 1.0472
    assert levels["nets"]["mgate"] == pytest.approx(0.5 + 0.01 * NETS.index("mgate"))
    assert sorted(levels["nets"]) == sorted(NETS + ["vbn"])
    assert levels["heat"] == {"xqr.t": 4.9009, "xq3.t": 1.1274}


def test_bias_reading_without_vbn_fails():
    values = op_values()
    del values["vbn"]
    with pytest.raises(measure.MeasureError, match="vbn"):
        loop.bias_reading(values)


def test_bias_reading_without_a_net_fails():
    values = op_values()
    del values["xbias.mgate"]
    with pytest.raises(measure.MeasureError, match="mgate"):
        loop.bias_reading(values)


def test_bias_reading_without_temperatures_fails():
    values = {name: value for name, value in op_values().items() if not name.endswith(".t")}
    with pytest.raises(measure.MeasureError, match="temperatures"):
        loop.bias_reading(values)


def test_bias_reading_of_a_nan_temperature_fails():
    values = op_values()
    values["xbias.xqr.t"] = float("nan")
    with pytest.raises(measure.MeasureError, match="finite"):
        loop.bias_reading(values)


# start aid
def pwl(line):
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return numbers[0::2], numbers[1::2]


def test_start_aid_pulls_each_die_to_its_own_levels():
    text = loop.start_aid([("xdll.xbase.xbias", "xdll.xbase.vbn", {"vbn": 1.0447, "amp": 0.533}),
                           ("xdll.xbias_top", "xdll.vbn_top", {"vbn": 1.0471, "amp": 0.522})],
                          {"xdll.xbase.xcell1.xqt1.t": 4.5})
    pulls = [line for line in text.splitlines() if line.startswith("baid")]
    assert [line.split()[1] for line in pulls] == ["xdll.xbase.vbn", "xdll.xbase.xbias.amp", "xdll.vbn_top",
                                                   "xdll.xbias_top.amp", "xdll.xbase.xcell1.xqt1.t"]
    # a node above its level draws current out of it
    assert pulls[3].endswith("(v(xdll.xbias_top.amp) - 0.522000 * v(aid_ramp))")
    assert pulls[0].endswith("(v(xdll.xbase.vbn) - 1.044700 * v(aid_ramp))")
    assert pulls[4].endswith("(v(xdll.xbase.xcell1.xqt1.t) - 4.5000)")
    assert len({line.split()[0] for line in pulls}) == len(pulls)


def test_start_aid_follows_the_ramp_and_lets_go_after_it():
    lines = loop.start_aid([("xbias", "vbn", {"vbn": 1.0})], {}).splitlines()
    times, values = pwl(next(line for line in lines if line.startswith("vaid_pull")))
    assert values[0] == 1.0 and values[-1] == 0.0
    assert times[-1] == pytest.approx(loop.AID_RELEASE_S)
    assert loop.RAMP_S < loop.AID_HOLD_S < loop.AID_RELEASE_S
    times, values = pwl(next(line for line in lines if line.startswith("vaid_ramp")))
    assert (times, values) == ([0.0, pytest.approx(loop.RAMP_S)], [0.0, 1.0])


# end readings
def test_thermal_nodes_follow_the_hierarchy_and_skip_other_devices():
    nodes = loop.thermal_nodes(NETLIST)
    assert nodes == ["xdie.xone.xqa.t", "xdie.xone.xqb.t", "xdie.xone.xqt.t",
                     "xdie.xtwo.xqa.t", "xdie.xtwo.xqb.t", "xdie.xtwo.xqt.t",
                     "xlone.xqa.t", "xlone.xqb.t", "xlone.xqt.t"]


def readings_log(values):
    return "\n".join(f"end{index}              =  {value:.6e} from=  4.25e-08 to=  4.35e-08"
                     for index, value in enumerate(values))


def test_end_readings_round_trip_through_the_log():
    nodes = ["xa.xq.t", "xb.xq.t", "xbias.amp"]
    lines = loop.end_readings(nodes, 43.5e-9).splitlines()
    assert lines[1] == "meas tran end1 avg v(xb.xq.t) from=4.250000e-08 to=4.350000e-08"
    levels = loop.end_levels(ngspice.parse_values(readings_log([4.83, 0.0, 0.533])), nodes)
    assert levels == {"xa.xq.t": 4.83, "xb.xq.t": 0.0, "xbias.amp": 0.533}
    # the device without self-heating reads zero and is left out
    assert loop.heated(levels) == {"xa.xq.t": 4.83}


def test_end_levels_with_a_reading_missing_fails():
    values = ngspice.parse_values(readings_log([4.83, 2.0]))
    with pytest.raises(measure.MeasureError, match="xc.xq.t"):
        loop.end_levels(values, ["xa.xq.t", "xb.xq.t", "xc.xq.t"])


def test_end_levels_of_a_garbled_reading_fails():
    log = readings_log([4.83]) + "\nend1 = failed\n"
    with pytest.raises(measure.MeasureError, match="xb.xq.t"):
        loop.end_levels(ngspice.parse_values(log), ["xa.xq.t", "xb.xq.t"])
    with pytest.raises(measure.MeasureError, match="xb.xq.t"):
        loop.end_levels({"end0": 1.0, "end1": np.nan}, ["xa.xq.t", "xb.xq.t"])


def test_heated_with_no_temperature_rise_fails():
    with pytest.raises(measure.MeasureError, match="temperature"):
        loop.heated({"xa.xq.t": 0.0, "vbn": 1.04})


def test_line_bias_takes_the_base_die_nets():
    ends = {f"xbias.{net}": float(index) for index, net in enumerate(NETS)}
    ends.update({"vbn": 1.0447, "xcell1.xqt1.t": 4.5})
    nets = loop.line_bias(ends)
    assert nets["vbn"] == 1.0447 and nets["amp"] == float(NETS.index("amp"))
    assert sorted(nets) == sorted(NETS + ["vbn"])
    del ends["xbias.kn"]
    with pytest.raises(measure.MeasureError, match="xbias.kn"):
        loop.line_bias(ends)


def test_renamed_by_the_first_matching_prefix():
    heat = {"xbias.xqr.t": 4.9, "xtop_rep.xconv.xq1.t": 3.25, "xcell1.xqt1.t": 4.5}
    assert loop.renamed(heat, loop.WINDOW_HEAT) == {"xdll.xbase.xtop_rep.xconv.xq1.t": 3.25,
                                                    "xdll.xtop.xconv.xq1.t": 3.25,
                                                    "xdll.xbase.xcell1.xqt1.t": 4.5}


def test_renamed_leaves_out_nodes_under_no_prefix():
    assert loop.renamed({"xpd.xq1.t": 2.0, "xrx.xq1.t": 1.0}, [("xpd.", ["xdll.xbase.xpd."])]) \
        == {"xdll.xbase.xpd.xq1.t": 2.0}
