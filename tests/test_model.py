# -----------------------------------------------------------------------------
# test_model.py  loop model: parameters, paths, detector and sampler
# -----------------------------------------------------------------------------
import copy
import json

import pytest

from weir import model


def table():
    def band(frequency, cell):
        return {"frequency_hz": frequency, "coarse_ps": [100.0 + cell * k for k in range(9)],
                "even_cell": 2, "odd_cell": 3,
                "even_fine_ps": [0.0 + cell * f / 31 for f in range(32)],
                "odd_fine_ps": [0.0 + cell * (f / 31) ** 2 for f in range(32)]}
    codes = [[c, t] for c in range(8) for t in (0, 31)]
    pulse = [50.0 + 60 * c + 70 * t / 31 for c, t in codes]
    return {
        "corner": "typ",
        "line": {"hi": band(2.0e9, 124.0), "lo": band(1.0e9, 248.0)},
        "mirror": {"codes": codes, "pulse_ps": pulse,
                   "clock_ps": {"2.0e9": [p - 8.0 for p in pulse], "1.0e9": [p - 2.0 for p in pulse]}},
        "detector": {"offset_ps": 2.0, "band_ps": 0.5, "edge_ok_delay_ps": 80.0, "edge_ok_sense": 1,
                     "latency_ps": 400.0},
        "sampler": {"offset_ps": 3.0},
        "divider": {"ratio": 16, "delay_ps": 150.0},
        "base": {"2.0e9": 200.0, "1.0e9": 220.0},
    }


def state(position=0, coarse=0, trim=0, band=0, speed=3):
    even, odd, weight = model.codes.line_taps(position)
    return model.Codes(band=band, even_tap=even, odd_tap=odd, weight=weight, coarse=coarse, trim=trim,
                       speed=speed)


def test_line_known_answers():
    params = model.parse(table())
    hi = params.line(0, 3)
    assert hi.position_ps(0) == pytest.approx(100.0)
    assert hi.position_ps(31 * 5) == pytest.approx(100.0 + 124 * 5)
    # even cell: linear shape, half way at f = 15.5 -> 15/31 of the cell
    assert hi.position_ps(62 + 15) == pytest.approx(100 + 124 * 2 + 124 * 15 / 31)
    # odd cell: square shape, the later tap's share is (f / 31) squared
    assert hi.position_ps(93 + 10) == pytest.approx(100 + 124 * 3 + 124 * (10 / 31) ** 2)
    assert params.line(1, 3).position_ps(31) == pytest.approx(100.0 + 248)


def test_weight_on_taps_not_adjacent_fails():
    hi = model.parse(table()).line(0, 3)
    with pytest.raises(model.ModelError, match="not adjacent"):
        hi.mix_ps(2, 5, 10)
    assert hi.mix_ps(2, 5, 0) == pytest.approx(hi.tap_ps(2))


def test_mirror_pulse_and_clock_scaling():
    params = model.parse(table())
    assert params.mirror_pulse_ps(3, 0) == pytest.approx(230.0)
    assert params.mirror_pulse_ps(3, 31) == pytest.approx(300.0)
    assert params.mirror_pulse_ps(3, 10) == pytest.approx(230.0 + 70 * 10 / 31)
    assert params.mirror_clock_ps(3, 10, 2.0e9) == pytest.approx(params.mirror_pulse_ps(3, 10) - 8.0)
    assert params.mirror_clock_ps(3, 10, 1.0e9) == pytest.approx(params.mirror_pulse_ps(3, 10) - 2.0)
    # shortfall grows with f squared: 2 + 6 (2.25 - 1) / 3 at 1.5 GHz
    assert params.mirror_clock_ps(3, 10, 1.5e9) == pytest.approx(params.mirror_pulse_ps(3, 10) - 4.5)


def test_detector_sign_band_and_edge_ok():
    params = model.parse(table())
    loop = model.Loop(params, 2.0e9, 200.0)
    assert loop.decide(-10.0)[0] == 1
    assert loop.decide(10.0)[0] == 0
    assert loop.decide(1.0)[0] == 1      # below the 2 ps offset
    assert loop.decide(3.0)[0] == 0
    assert loop.decide(-40.0)[1] == 1    # clk_base high 80 ps after the feedback edge
    assert loop.decide(-120.0)[1] == 0   # still low 80 ps later
    inside = {loop.decide(2.1)[0] for _ in range(64)}
    assert inside == {0, 1}
    swapped = copy.deepcopy(table())
    swapped["detector"]["edge_ok_sense"] = -1
    loop = model.Loop(model.parse(swapped), 2.0e9, 200.0)
    assert loop.decide(-40.0)[1] == 0 and loop.decide(-120.0)[1] == 1


def test_detector_answers_after_its_latency():
    params = model.parse(table())
    loop = model.Loop(params, 2.0e9, 200.0)
    here = state(position=100, coarse=2)
    loop.launch(1000.0, here)
    arrival = 1000.0 + loop.feedback_ps(here) + 400.0
    assert loop.outputs(arrival - 1.0) == (0, 0)
    early, _ = loop.decide(loop.error_ps(here))
    assert loop.outputs(arrival)[0] == early


def test_calibration_sampler():
    params = model.parse(table())
    short = model.Loop(params, 2.0e9, 100.0)
    # the mirror at 2/0 is 170 ps: longer than a 100 ps channel, shorter than a 250 ps one
    assert short.cal_late(state(coarse=2)) == 0
    assert model.Loop(params, 2.0e9, 250.0).cal_late(state(coarse=2)) == 1
    # 1 ps over the match is 2 ps of round trip, under the 3 ps offset
    assert model.Loop(params, 2.0e9, 171.0).cal_late(state(coarse=2)) == 0
    assert model.Loop(params, 2.0e9, 172.0).cal_late(state(coarse=2)) == 1


def test_codes_from_outputs():
    found = model.Codes.from_outputs(1, 0b00100, 0b0100, (1 << 7) - 1, 0b00001111, 9, 2)
    assert (found.band, found.even_tap, found.odd_tap, found.weight, found.coarse, found.trim,
            found.speed) == (1, 4, 5, 7, 3, 9, 2)
    with pytest.raises(model.ModelError, match="one-hot"):
        model.Codes.from_outputs(0, 0b00110, 0b0100, 0, 1, 0, 3)
    with pytest.raises(model.ModelError, match="thermometer"):
        model.Codes.from_outputs(0, 0b00100, 0b0100, 0b101, 1, 0, 3)
    with pytest.raises(model.ModelError, match="speed"):
        model.Codes.from_outputs(0, 0b00100, 0b0100, 0, 1, 0, 4)


# -----------------------------------------------------------------------------
# Speed trim
# -----------------------------------------------------------------------------
def faster(data, band, speed, scale):
    """A copy of BAND's speed 3 table with every delay past tap 0 shortened by SCALE."""
    table_ = copy.deepcopy(data["line"][band])
    start = table_["coarse_ps"][0]
    for key in ("coarse_ps", "even_fine_ps", "odd_fine_ps"):
        table_[key] = [start + (value - start) / scale for value in table_[key]]
    data["line"][f"{band}_speed{speed}"] = table_


def test_line_tables_by_band_and_speed():
    data = table()
    faster(data, "hi", 1, 1.44)
    params = model.parse(data)
    assert params.line(0, 1).position_ps(31 * 5) == pytest.approx(100.0 + 124 * 5 / 1.44)
    assert params.line(0, 3).position_ps(31 * 5) == pytest.approx(100.0 + 124 * 5)
    loop = model.Loop(params, 2.0e9, 200.0)
    slow, fast = state(position=62, speed=3), state(position=62, speed=1)
    assert loop.feedback_ps(slow) - loop.feedback_ps(fast) == pytest.approx(248 - 248 / 1.44)


def test_missing_trim_fails():
    data = table()
    faster(data, "hi", 1, 1.44)
    params = model.parse(data)
    loop = model.Loop(params, 2.0e9, 200.0)
    for band, speed in ((0, 2), (1, 1), (0, 0), (0, 4)):
        with pytest.raises(model.MissingTable, match=f"no line table for band {band} at speed {speed}") as error:
            loop.line_ps(state(band=band, speed=speed))
        assert (error.value.band, error.value.speed) == (band, speed)
    with pytest.raises(TypeError):
        params.bands[0]


@pytest.mark.parametrize("name, message", [("hi_speed3", "names no band"), ("mid", "names no band")])
def test_unknown_line_table_fails(name, message):
    data = table()
    data["line"][name] = copy.deepcopy(data["line"]["hi"])
    with pytest.raises(model.ModelError, match=message):
        model.parse(data)


def test_tables_are_those_of_the_file():
    data = table()
    data["line"]["lo_speed2"] = data["line"].pop("lo")
    params = model.parse(data)
    loop = model.Loop(params, 2.0e9, 200.0)
    loop.line_ps(state(band=1, speed=2))
    with pytest.raises(model.ModelError, match="no line table for band 1 at speed 3"):
        loop.line_ps(state(band=1, speed=3))
    data["line"] = {}
    with pytest.raises(model.ModelError, match="holds no table"):
        model.parse(data)


@pytest.mark.parametrize("path, value, message", [
    (("detector", "offset_ps"), None, "missing"),
    (("detector", "offset_ps"), "2", "finite"),
    (("divider", "ratio"), 15.5, "whole"),
    (("detector", "edge_ok_sense"), 0, "neither"),
    (("line", "hi", "coarse_ps"), [1.0] * 8, "9 numbers"),
    (("line", "lo", "odd_cell"), 2, "odd cell"),
    (("mirror", "pulse_ps"), [float("nan")] * 16, "finite"),
    (("base", "1.0e9"), None, "missing"),
])
def test_missing_or_garbled_parameter_fails(path, value, message):
    data = table()
    node = data
    for key in path[:-1]:
        node = node[key]
    if value is None:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    with pytest.raises(model.ModelError, match=message):
        model.parse(data)


def test_line_that_does_not_rise_fails():
    data = table()
    data["line"]["hi"]["coarse_ps"][4] = data["line"]["hi"]["coarse_ps"][3]
    with pytest.raises(model.ModelError, match="does not rise"):
        model.parse(data)


def test_load_missing_and_garbled_files(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{ corner: typ")
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load(bad)
    good = tmp_path / "good.json"
    good.write_text(json.dumps(table()))
    assert model.load(good).ratio == 16


def test_tracking_file_has_no_calibration():
    data = table()
    del data["mirror"], data["sampler"]
    data["copy_ps"] = 300.0
    params = model.parse(data)
    loop = model.Loop(params, 2.0e9, 0.0)
    here = state(position=40, coarse=5)
    assert loop.feedback_ps(here) == pytest.approx(params.line(0, 3).position_ps(40) + 300.0)
    with pytest.raises(model.ModelError, match="no calibration"):
        loop.cal_late(here)


def test_band_swept_at_some_steps_in_one_cell():
    data = table()
    low = data["line"]["lo"]
    low["fine_steps"] = [0, 1] + list(range(3, 32, 2))
    low["even_fine_ps"] = [248.0 * f / 31 for f in low["fine_steps"]]
    del low["odd_cell"], low["odd_fine_ps"]
    lo = model.parse(data).line(1, 3)
    # steps between those measured come from a straight line, the odd cells use the even law
    assert lo.position_ps(62 + 2) == pytest.approx(100 + 248 * 2 + 248 * 2 / 31)
    assert lo.position_ps(93 + 10) == pytest.approx(100 + 248 * 3 + 248 * 10 / 31)
    low["fine_steps"] = [0, 5, 3, 31]
    with pytest.raises(model.ModelError, match="fine_steps"):
        model.parse(data)


def test_missing_tables_of_a_report():
    from benches import model as bench
    report = {"lock_1_100": {"missing": [[0, 1]]}, "lock_2_300": {"missing": []},
              "relock_2_high_1": {"missing": [[1, 0], [0, 1]]}, "generator": "text"}
    assert bench.missing_tables(report) == [(0, 1), (1, 0)]
    assert bench.missing_tables({"lock_1_100": {"errors": []}}) == []
