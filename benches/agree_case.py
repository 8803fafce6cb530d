# ---------------------------------------------------------------------------
# benches/agree_case.py  the loop bench's settling run, on the loop model
# ---------------------------------------------------------------------------
import json
import os

import cocotb
from cocotb.triggers import FallingEdge, Timer

from weir import codes, model
from weir.loopbench import Bench, BenchError, now_ps, parameters, record


def deposit(dut, start):
    """The tracking state that the co-simulation wrapper deposits at the end of reset."""
    dut.u_reset_ctl.meta.value = 1
    dut.u_reset_ctl.rst_n_sync.value = 1
    dut.u_regs.preset_position.value = start["position"]
    dut.u_regs.preset_band.value = 0
    dut.u_regs.preset_speed.value = start["speed"]
    dut.u_regs.preset_mirror.value = start["coarse"] << 5 | start["trim"]
    dut.u_regs.track_votes.value = start["votes"]
    dut.u_regs.track_blank.value = start["blank"]
    dut.u_seq.position.value = start["position"]
    dut.u_seq.band.value = 0
    dut.u_seq.speed.value = start["speed"]
    dut.u_seq.mirror_code.value = start["coarse"] << 5 | start["trim"]
    dut.u_seq.launch_track.value = 1
    dut.u_seq.wait_left.value = int(dut.u_regs.corrector_wait.value)
    dut.u_seq.blank_left.value = start["first_blank"]
    dut.u_seq.tx_rep_en.value = 1
    dut.u_seq.state.value = 10


@cocotb.test()
async def settling(dut):
    """From the settling run's start, the line position at the middle of every controller cycle."""
    text = os.environ.get("DLL_AGREE_START")
    if not text:
        raise BenchError("DLL_AGREE_START is not set")
    start = json.loads(text)
    loop = model.Loop(parameters(), start["frequency_hz"], 0.0)
    bench = Bench(dut, loop)
    await bench.start()
    await FallingEdge(dut.clk_ctl)
    deposit(dut, start)
    await Timer(1, unit="ps")
    dut.even_sel.value = int(dut.even_target.value)
    dut.odd_sel.value = int(dut.odd_target.value)
    dut.pi_w.value = int(dut.weight_target.value)
    dut.mir_sel.value = (1 << (start["coarse"] + 1)) - 1
    dut.mir_trim.value = start["trim"]
    # the speed output follows the sequencer's register one clk_ctl edge later
    dut.speed.value = start["speed"]

    tracking = now_ps()
    samples, positions = [], []
    for _ in range(start["cycles"]):
        await FallingEdge(dut.clk_ctl)
        samples.append(now_ps() * 1e-12)
        # the position that the line's codes hold, as the transistor run reads it
        # from the line's delay, not the sequencer's register a cycle ahead of them
        _, held = bench.driver.state()
        positions.append(codes.line_position(held.even_tap, held.odd_tap, held.weight))
    record("agree", {"tracking_s": tracking * 1e-12, "samples_s": samples, "position": positions},
           "DLL_MODEL_REPORT")
    bench.finish()
