# ---------------------------------------------------------------------------
# tests/test_mirror_cases.py  mirror bench top-die cases: copies and delays
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import mirror
from weir import measure

NETLIST = """* cells
.subckt leaf a b gnd
xr1 a b gnd rsil w=0.5u l=28u $ unit resistor
xq1 a b gnd gnd npn13G2 Nx=1
.ends leaf
.subckt dll_top b clk vcc vdd gnd vbn
xleaf b clk gnd leaf
xm1 clk b gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends dll_top
.subckt tx a gnd
xr2 a gnd gnd rsil w=4u l=85u
.ends tx
"""

MODEL = """.subckt rsil 1 2 bn
.model rmod_rsil r3_cmc
+rsh=rsh_rsil
+tc1=3100e-6
+tc2=0.3e-6
+tc1rc=3100e-6
.ends rsil
"""


def resistance(rise, temp_c, tc1=3100e-6, tc2=0.3e-6):
    delta = temp_c + rise - mirror.TNOM_C
    return 1 + tc1 * delta + tc2 * delta**2


# ---------------------------------------------------------------- rsil scale
def test_rsil_rise_of_a_linear_resistor():
    assert mirror.rsil_rise(1.14, mirror.TNOM_C, 3100e-6, 0.0) == pytest.approx(45.16, abs=0.01)
    assert mirror.rsil_rise(0.86, mirror.TNOM_C, 3100e-6, 0.0) == pytest.approx(-45.16, abs=0.01)


def test_rsil_rise_scales_the_kit_resistor_at_25_c():
    for scale in (0.86, 1.14):
        rise = mirror.rsil_rise(scale, 25.0, 3100e-6, 0.3e-6)
        assert resistance(rise, 25.0) / resistance(0.0, 25.0) == pytest.approx(scale, rel=1e-9)


def test_rsil_rise_refuses_a_negative_scale():
    with pytest.raises(ValueError):
        mirror.rsil_rise(-0.5, 25.0, 3100e-6, 0.3e-6)


def test_rsil_coefficients_from_the_model():
    assert mirror.rsil_coefficients(MODEL) == pytest.approx((3100e-6, 0.3e-6))


def test_rsil_coefficients_without_tc2_fail():
    with pytest.raises(measure.MeasureError):
        mirror.rsil_coefficients(MODEL.replace("+tc2=0.3e-6\n", ""))


# ---------------------------------------------------------------- netlist copies
def test_top_die_copy_renames_and_offsets_only_the_top_die():
    warm = {"rsil": ("trise", 10.0), "npn13g2": ("dtemp", 10.0)}
    text = mirror.top_die_copy(NETLIST, warm, "_hot")
    found = mirror.subcircuits(text)
    assert set(found) == {"leaf", "dll_top", "tx", "leaf_hot", "dll_top_hot"}
    assert "xleaf b clk gnd leaf_hot" in found["dll_top_hot"]
    assert "xr1 a b gnd rsil w=0.5u l=28u trise=10 $ unit resistor" in found["leaf_hot"]
    assert "npn13G2 Nx=1 dtemp=10" in found["leaf_hot"]
    assert "sg13_lv_nmos w=1u l=0.13u\n" in found["dll_top_hot"]
    assert found["leaf"] == mirror.subcircuits(NETLIST)["leaf"]
    assert "trise" not in found["tx"]


def test_top_die_copy_in_place_keeps_the_names():
    text = mirror.top_die_copy(NETLIST, {"rsil": ("trise", -46.5)})
    found = mirror.subcircuits(text)
    assert set(found) == {"leaf", "dll_top", "tx"}
    assert "rsil w=0.5u l=28u trise=-46.5" in found["leaf"]
    assert "trise" not in found["tx"]


def test_top_die_copy_of_an_unterminated_block_fails():
    with pytest.raises(measure.MeasureError):
        mirror.top_die_copy(NETLIST.replace(".ends tx\n", ""), {}, "_hot")


def test_top_die_copy_refuses_a_parameter_already_set():
    text = NETLIST.replace("l=28u $", "l=28u trise=5 $")
    with pytest.raises(measure.MeasureError):
        mirror.top_die_copy(text, {"rsil": ("trise", 10.0)})


def test_retarget_moves_one_instance_to_the_copy():
    deck = "xmtop    bm clkm vcc vdd 0 mvbn dll_top\nxrtop br clkr vcc vdd 0 rvbn dll_top\n"
    text = mirror.retarget(deck, "xmtop", "_hot")
    assert text.splitlines() == ["xmtop bm clkm vcc vdd 0 mvbn dll_top_hot",
                                 "xrtop br clkr vcc vdd 0 rvbn dll_top"]
    with pytest.raises(measure.MeasureError):
        mirror.retarget(deck, "xqtop", "_hot")


# ---------------------------------------------------------------- search
def test_successive_ends_on_the_last_late_code():
    for last in (0, 1, 37, 128, 200, 255):
        assert mirror.successive(lambda code, last=last: code <= last) == last


def test_successive_never_late_ends_at_zero():
    assert mirror.successive(lambda code: False) == 0


# ---------------------------------------------------------------- clock delay
def clock_pair(rise_s, fall_s, period=500e-12, step=0.5e-12, stop=20e-9, vdd=1.2):
    """A sine drive and a clk_top whose rising and falling edges lag the drive's by
    RISE_S and FALL_S."""
    time_s = np.arange(0.0, stop, step)
    drive = 0.3 * np.tanh(np.sin(2 * np.pi * time_s / period) / 0.1)
    phase = (time_s - rise_s) % period
    high = phase < (period / 2 + fall_s - rise_s) % period
    return time_s, drive, np.where(high, vdd, 0.0)


def test_top_clock_delay_of_a_delayed_clock():
    for delay in (120e-12, 310e-12):
        time_s, drive, clock = clock_pair(delay, delay)
        found = mirror.top_clock_delay(time_s, drive, clock, 10e-9, 19e-9, 500e-12, 0.6)
        assert found == pytest.approx(delay, abs=0.5e-12)


def test_top_clock_delay_across_a_period_is_taken_modulo():
    # rising edges 508 ps late, falling 469 ps: 488.5 ps, not the 238.5 of a plain mean
    time_s, drive, clock = clock_pair(508e-12, 469e-12)
    found = mirror.top_clock_delay(time_s, drive, clock, 10e-9, 19e-9, 500e-12, 0.6)
    assert found == pytest.approx(488.5e-12, abs=0.5e-12)


def test_top_clock_delay_of_a_flat_clock_fails():
    time_s, drive, _ = clock_pair(120e-12, 120e-12)
    with pytest.raises(measure.MeasureError):
        mirror.top_clock_delay(time_s, drive, np.full_like(time_s, 1.2), 10e-9, 19e-9,
                               500e-12, 0.6)


def test_wrapped_difference():
    assert mirror.wrapped(20e-12, 500e-12) == pytest.approx(20e-12)
    assert mirror.wrapped(-30e-12, 500e-12) == pytest.approx(-30e-12)
    assert mirror.wrapped(480e-12, 500e-12) == pytest.approx(-20e-12)
    assert mirror.wrapped(-470e-12, 500e-12) == pytest.approx(30e-12)
