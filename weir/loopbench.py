# ---------------------------------------------------------------------------
# weir/loopbench.py  cocotb drive of dll_ctrl from the loop model
# ---------------------------------------------------------------------------
import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from weir import model

OUTPUTS = ("band", "speed", "even_sel", "odd_sel", "pi_w", "mir_sel", "mir_trim", "tx_en",
           "tx_rep_en", "fire", "cal_en", "lock", "lol", "lor", "cal_err", "reg_rdata")
AON_PS = 50_000


class BenchError(AssertionError):
    pass


def read(handle):
    text = str(handle.value)
    if any(char not in "01" for char in text):
        raise BenchError(f"{handle._name} is unknown: {text}")
    return int(text, 2)


def unknown_bits(handle):
    return sum(1 for char in str(handle.value) if char not in "01")


def now_ps():
    return get_sim_time("ps")


def record(name, value, variable="DLL_LOGIC_REPORT"):
    """Adds NAME to the JSON report that the runner reads back."""
    path = os.environ.get(variable)
    if not path:
        return
    report = Path(path)
    data = json.loads(report.read_text()) if report.exists() else {}
    data[name] = value
    report.write_text(json.dumps(data, indent=1))


def parameters(variable="DLL_MODEL_PARAMETERS"):
    path = os.environ.get(variable)
    if not path:
        raise BenchError(f"{variable} names no parameter file")
    return model.load(path)


# ---------------------------------------------------------------------------
# reference with gaps, divider and detector
# ---------------------------------------------------------------------------
class Driver:
    """Runs the reference edge by edge, divides it into clk_ctl and answers the
    controller's codes with the model's detector and sampler.

    It wakes only where clk_ctl moves. At each wake the reference edges since
    the last one go through the model with the codes that the controller held
    over that time (they change only on clk_ctl's rising edge), then the
    detector's outputs at that moment are driven and clk_ctl moves.
    """

    def __init__(self, dut, loop, start_ps=1_000.0):
        self.dut = dut
        self.loop = loop
        self.params = loop.params
        self.period_ps = loop.period_ps
        self.start_ps = start_ps
        self.next_rise_ps = start_ps
        self.count = 0
        self.gap = None
        self.returned_ps = None
        self.errors = []
        self.fires = 0
        self.cal_fires = 0
        self.lock_drops = 0
        self.lock_rises = []
        self.previous = None
        self.cal_late_fixed = None
        # calibration pulses, counted from 1, whose answer is inverted
        self.cal_upsets = set()
        self.early_stuck = None
        self.task = None
        # (band, speed) of every line table asked for and not held
        self.missing = set()
        self.step_limit_ps = max(
            max(abs(b.position_ps(p + 1) - b.position_ps(p)) for p in range(model.codes.LAST))
            for b in self.params.bands)

    def check(self, condition, message):
        if not condition and len(self.errors) < 20:
            self.errors.append(f"{now_ps() / 1000:.1f} ns: {message}")

    def start(self):
        # The first edge is placed after the present time: a driver started late in
        # a simulation would otherwise replay every edge since time zero at once.
        self.next_rise_ps = now_ps() + self.start_ps
        self.dut.clk_ctl.value = 0
        self.dut.early.value = 0
        self.dut.edge_ok.value = 0
        self.dut.cal_late.value = 0
        self.task = cocotb.start_soon(self.run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    def stop_reference(self, level, gap_ps):
        """The reference stops at LEVEL after its next edge of that sense, for GAP_PS."""
        self.gap = (level, gap_ps)

    # one wake: launch the edges since the last, drive the detector, move clk_ctl
    def state(self):
        now = {name: read(getattr(self.dut, name)) for name in OUTPUTS}
        codes = model.Codes.from_outputs(now["band"], now["even_sel"], now["odd_sel"], now["pi_w"],
                                         now["mir_sel"], now["mir_trim"], now["speed"])
        return now, codes

    def wake(self, edges):
        try:
            now, codes = self.state()
        except (BenchError, model.ModelError) as error:
            self.check(False, str(error))
            return
        if now["tx_rep_en"]:
            try:
                for edge in edges:
                    self.loop.launch(edge, codes)
            except model.MissingTable as error:
                # the case cannot go on without the table; the bench sweeps it and runs again
                self.missing.add((error.band, error.speed))
                self.check(False, str(error))
                return
        early, edge_ok = self.loop.outputs(now_ps())
        if self.early_stuck is not None:
            early = self.early_stuck
        self.dut.early.value = early
        self.dut.edge_ok.value = edge_ok
        if now["fire"] and not (self.previous and self.previous[0]["fire"]):
            self.fires += 1
            self.cal_fires += now["cal_en"]
            late = self.loop.cal_late(codes) if self.cal_late_fixed is None else self.cal_late_fixed
            if now["cal_en"] and self.cal_fires in self.cal_upsets:
                late = 1 - late
            self.dut.cal_late.value = late
        self.watch(now, codes)

    def watch(self, now, codes):
        self.check(not (now["cal_en"] and (now["tx_en"] or now["tx_rep_en"])),
                   "tx enabled during calibration")
        if self.previous is not None:
            before, codes_before = self.previous
            # a drop counts once the loop has locked: a reset from an earlier case
            # may still show that case's lock
            if before["lock"] and not now["lock"] and self.lock_rises:
                self.lock_drops += 1
            if now["lock"] and not before["lock"]:
                self.lock_rises.append(now_ps())
            if before["tx_en"] and now["tx_en"]:
                if codes_before.even_tap != codes.even_tap:
                    self.check(codes_before.weight == codes.weight == model.FINE,
                               "even tap moved while it had weight")
                if codes_before.odd_tap != codes.odd_tap:
                    self.check(codes_before.weight == codes.weight == 0,
                               "odd tap moved while it had weight")
                jump = abs(self.loop.line_ps(codes) - self.loop.line_ps(codes_before))
                self.check(jump <= 1.01 * self.step_limit_ps, f"line jumped {jump:.1f} ps in tracking")
        self.previous = (now, codes)

    async def until(self, time_ps):
        wait = int(round(time_ps)) - now_ps()
        if wait > 0:
            await Timer(wait, unit="ps")

    async def run(self):
        half = self.params.ratio // 2
        edges = []
        while True:
            rise = self.next_rise_ps
            edges.append(rise)
            self.next_rise_ps += self.period_ps
            if self.count % half == 0:
                await self.until(rise + self.params.divider_ps)
                self.wake(edges)
                edges = []
                self.dut.clk_ctl.value = int((self.count // half) % 2 == 0)
            self.count += 1
            if self.gap is not None:
                level, gap_ps = self.gap
                self.gap = None
                stopped = rise + (0.0 if level else self.period_ps / 2)
                await self.until(stopped)
                self.wake(edges)
                edges = []
                self.returned_ps = stopped + gap_ps
                # back with the other edge first: after a stop high the next rise
                # comes half a period after the return
                self.next_rise_ps = self.returned_ps + (self.period_ps / 2 if level else 0.0)


# ---------------------------------------------------------------------------
# output history
# ---------------------------------------------------------------------------
class Trace:
    """Every change of the named outputs as (time in ps, value), None for unknown."""

    def __init__(self, dut, names):
        self.changes = {name: [] for name in names}
        self.tasks = [cocotb.start_soon(self.follow(getattr(dut, name), name)) for name in names]

    async def follow(self, handle, name):
        while True:
            await handle.value_change
            text = str(handle.value)
            value = int(text, 2) if all(char in "01" for char in text) else None
            self.changes[name].append((now_ps(), value))

    def times(self, name, value, after_ps=0):
        """Times after AFTER_PS at which NAME took VALUE."""
        return [time for time, found in self.changes[name] if found == value and time > after_ps]

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []


# ---------------------------------------------------------------------------
# register access and waits
# ---------------------------------------------------------------------------
class Bench:
    def __init__(self, dut, loop, aon_ps=AON_PS, trace=()):
        self.dut = dut
        self.loop = loop
        self.aon_ps = aon_ps
        self.driver = Driver(dut, loop)
        self.aon = None
        self.trace_names = tuple(trace)
        self.trace = None

    def clocks(self):
        """clk_aon and the driver's reference start; reset is left as it is."""
        if self.trace_names:
            self.trace = Trace(self.dut, self.trace_names)
        # an odd period in ps (clk_aon off by some ppm) needs its high time given
        self.aon = Clock(self.dut.clk_aon, self.aon_ps, unit="ps", period_high=self.aon_ps // 2)
        self.aon.start()
        self.driver.start()

    async def start(self, reset_ps=200_000):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self.clocks()
        await Timer(reset_ps, unit="ps")
        dut.rst_n.value = 1
        self.reset_ps = now_ps()
        for _ in range(3):
            await RisingEdge(dut.clk_aon)

    def value(self, name):
        return read(getattr(self.dut, name))

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_aon)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.clk_aon)
        dut.reg_we.value = 0

    async def read_register(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_aon)
        dut.reg_addr.value = address
        await RisingEdge(dut.clk_aon)
        await FallingEdge(dut.clk_aon)
        return read(dut.reg_rdata)

    async def wait_for(self, condition, timeout_ps, step_ps=10_000):
        """Time waited until CONDITION holds, or None after TIMEOUT_PS."""
        start = now_ps()
        while now_ps() - start < timeout_ps:
            if condition():
                return now_ps() - start
            await Timer(step_ps, unit="ps")
        return None

    def finish(self):
        self.driver.stop()
        if self.trace:
            self.trace.stop()
        if self.aon:
            self.aon.stop()
        if self.driver.errors:
            raise BenchError("\n".join(self.driver.errors))


def locked(bench):
    return lambda: bench.value("lock") == 1


# ---------------------------------------------------------------------------
# build and run
# ---------------------------------------------------------------------------
def run_controller(build, test_module, test_dir, extra_env):
    """Builds dll_ctrl in Icarus and runs TEST_MODULE's cocotb cases: (cases, failures)."""
    from cocotb_tools.runner import get_results, get_runner

    root = Path(__file__).resolve().parent.parent
    sources = (root / "rtl" / "sources.f").read_text().split()
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[root / "rtl" / name for name in sources], hdl_toplevel="dll_ctrl",
                 build_dir=build, build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=build / "build.log")
    results = runner.test(test_module=test_module, hdl_toplevel="dll_ctrl", build_dir=build,
                          test_dir=test_dir, extra_env=extra_env,
                          results_xml=str(build / "results.xml"), log_file=build / "test.log")
    return get_results(results)
