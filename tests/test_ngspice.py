# ---------------------------------------------------------------------------
# tests/test_ngspice.py  batch runner: values, waveforms, failures
# ---------------------------------------------------------------------------
import pytest

from weir import kit, ngspice

DIVIDER = """divider
v1 in 0 dc 2
r1 in mid 3k
r2 mid 0 1k
.control
op
let mid = v(mid)
print mid
tran 1n 10n
wrdata wave.dat v(in) v(mid)
.endc
.end
"""


def test_divider_value_and_waveform(tmp_path):
    result = ngspice.run(DIVIDER, tmp_path, "divider")
    assert result.values["mid"] == pytest.approx(0.5)
    time_s, columns = result.wave("wave")
    assert columns.shape[1] == 2
    assert columns[-1, 1] == pytest.approx(0.5)
    assert time_s[-1] == pytest.approx(10e-9)


def test_a_broken_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DIVIDER.replace("r2 mid 0 1k", "r2 mid 0 nomodel_xyz w=1"), tmp_path, "broken")


def test_a_controller_that_d_cosim_cannot_load_voids_the_run():
    # as ngspice logs it when the Icarus image is missing; the run goes on
    # with the controller's outputs stuck, so the line itself must fail it
    log = ("Warning: redefinition of .subckt sg13g2_dfrbp_1, ignored\n"
           "/work/build/settle/dll_ctrl.vvp: Unable to open input file.\n"
           "Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 6/0.\n")
    assert len(ngspice.problems(log)) == 2
    assert ngspice.problems("Note: Simulation executed from .control section\n") == []


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "absent.dat")


def test_values_parse_only_name_number_lines():
    values = ngspice.parse_values("delay = 1.5e-10\nnot a figure\nv(mid) = 0.5\nswing = 0.3 V\n")
    assert values == {"delay": 1.5e-10, "swing": 0.3}


def test_spiceinit_is_written_whole_and_left_when_equal(tmp_path):
    path = ngspice.write_spiceinit(tmp_path)
    assert path.read_text() == kit.spiceinit()
    stamp = path.stat().st_mtime_ns
    ngspice.write_spiceinit(tmp_path)
    assert path.stat().st_mtime_ns == stamp
    assert [p.name for p in tmp_path.iterdir()] == [".spiceinit"]


def test_spiceinit_of_another_content_is_replaced(tmp_path):
    (tmp_path / ".spiceinit").write_text("")
    assert ngspice.write_spiceinit(tmp_path).read_text() == kit.spiceinit()


def test_a_missing_wave_keeps_the_run_cpu_seconds(tmp_path):
    result = ngspice.Result(log="", cpu_s=12.5, folder=tmp_path)
    with pytest.raises(ngspice.SimulationError) as caught:
        result.wave("absent")
    assert caught.value.cpu_s == 12.5


def test_a_time_out_reports_the_cpu_spent_not_the_time_out(tmp_path, monkeypatch):
    def over(*args, **kwargs):
        raise ngspice.subprocess.TimeoutExpired(args[0], kwargs["timeout"])
    monkeypatch.setattr(ngspice.subprocess, "run", over)
    with pytest.raises(ngspice.SimulationError) as caught:
        ngspice.run("* deck\n.end\n", tmp_path, "slow", timeout_s=3600)
    assert "ran over 3600 s" in str(caught.value)
    assert 0.0 <= caught.value.cpu_s < 1.0


def rsil_chain(options):
    typical = kit.corners()["typ"]
    return (f"* rsil chain\n{kit.header(typical)}\nv1 a 0 1\n"
            "x1 a m 0 rsil w=0.5u l=560u\nx2 m n 0 rsil w=0.5u l=560u\nx3 n 0 0 rsil w=0.5u l=560u\n"
            f"c1 n 0 1p\n.nodeset v(m)=0.6 v(n)=0.3\n.option {options}\n"
            ".control\nop\nlet tap = v(n)\nprint tap\n.endc\n.end\n")


def test_a_klu_deck_loses_its_node_set_on_a_resistor_only_node(tmp_path):
    result = ngspice.run(rsil_chain("klu"), tmp_path, "chain")
    assert result.values["tap"] == pytest.approx(1 / 3, rel=0.02)
    assert "v(m)" not in (tmp_path / "chain.sp").read_text()
    assert "v(n)=0.3" in (tmp_path / "chain.sp").read_text()


def test_a_sparse_deck_keeps_every_node_set(tmp_path):
    result = ngspice.run(rsil_chain("method=trap"), tmp_path, "chain")
    assert result.values["tap"] == pytest.approx(1 / 3, rel=0.02)
    assert "v(m)=0.6" in (tmp_path / "chain.sp").read_text()
