# ---------------------------------------------------------------------------
# benches/model_cases.py  lock and relock of dll_ctrl on the loop model
# ---------------------------------------------------------------------------
import cocotb
from cocotb.triggers import Timer

from weir import model
from weir.loopbench import Bench, locked, now_ps, parameters, record

LOCK_CASES = [(frequency, channel) for frequency in (1.0e9, 1.5e9, 2.0e9) for channel in (100, 200, 300)]
RELOCK_CASES = [(frequency, level, gap_us) for frequency in (1.0e9, 2.0e9)
                for level in (1, 0) for gap_us in (1, 100)]
RELOCK_CHANNEL_PS = 300
# A case waits one and a half times the lock_time row's 10 us for lock and two
# and a half times the relock_time row's 2 us for relock; a case that never
# gets there counts as the wait, over its row either way.
LOCK_LIMIT_PS = 15_000_000
RELOCK_LIMIT_PS = 5_000_000
HOLD_PS = 2_000_000
REPORT = "DLL_MODEL_REPORT"


def retained(bench):
    return tuple(bench.value(name) for name in ("band", "even_sel", "odd_sel", "pi_w", "mir_sel", "mir_trim"))


def missing(bench):
    """Line tables that the case asked for and the parameter file lacks, as [band, speed] pairs."""
    return sorted([band, speed] for band, speed in bench.driver.missing)


def close(bench):
    """End a case; one stopped by a missing table is reported, not raised, so that every
    case runs and the model bench can sweep every missing table at once."""
    if bench.driver.missing:
        bench.driver.errors.clear()
    bench.finish()


async def lock_from_reset(dut, frequency, channel):
    """Lock time from reset release in ps, or None, and the bench after HOLD_PS more."""
    loop = model.Loop(parameters(), frequency, channel)
    bench = Bench(dut, loop)
    await bench.start()
    is_locked = locked(bench)
    waited = await bench.wait_for(lambda: is_locked() or bench.driver.missing, LOCK_LIMIT_PS)
    lock_ps = None
    if waited is not None and not bench.driver.missing:
        lock_ps = bench.driver.lock_rises[0] - bench.reset_ps if bench.driver.lock_rises else waited
        await Timer(HOLD_PS, unit="ps")
    return lock_ps, bench


@cocotb.test()
async def lock_cases(dut):
    """Reset, calibration, search and tracking to lock over frequency and channel."""
    for frequency, channel in LOCK_CASES:
        lock_ps, bench = await lock_from_reset(dut, frequency, channel)
        name = f"{frequency / 1e9:g}_{channel}"
        held = lock_ps is not None and bench.value("lock") == 1 and bench.driver.lock_drops == 0
        skew = bench.loop.skew_ps(bench.driver.state()[1]) if lock_ps is not None else None
        record(f"lock_{name}", {"ghz": frequency / 1e9, "chan_ps": channel,
                                "lock_us": None if lock_ps is None else lock_ps / 1e6,
                                "held": held, "skew_ps": skew, "cal_err": bench.value("cal_err"),
                                "band": bench.value("band"), "fires": bench.driver.fires,
                                "errors": list(bench.driver.errors), "missing": missing(bench)}, REPORT)
        dut._log.info(f"{name}: lock {lock_ps} ps, held {held}, skew {skew}")
        close(bench)


@cocotb.test()
async def relock_cases(dut):
    """Lock, stop the reference high or low, return, relock from retained codes."""
    for frequency, level, gap_us in RELOCK_CASES:
        name = f"{frequency / 1e9:g}_{'high' if level else 'low'}_{gap_us}"
        lock_ps, bench = await lock_from_reset(dut, frequency, RELOCK_CHANNEL_PS)
        entry = {"ghz": frequency / 1e9, "stop": "high" if level else "low", "gap_us": gap_us,
                 "locked_before": lock_ps is not None}
        if lock_ps is not None:
            kept = retained(bench)
            drops = bench.driver.lock_drops
            bench.driver.stop_reference(level, gap_us * 1_000_000)
            await bench.wait_for(lambda: bench.driver.returned_ps is not None, 2 * RELOCK_LIMIT_PS)
            returned = bench.driver.returned_ps
            if returned > now_ps():
                await Timer(int(returned - now_ps()) + 1, unit="ps")
            entry["codes_kept"] = retained(bench) == kept
            rise = await bench.wait_for(
                lambda: bench.value("lock") == 1 and bench.value("lor") == 0
                and any(t > returned for t in bench.driver.lock_rises), RELOCK_LIMIT_PS, step_ps=2_000)
            relock = [t for t in bench.driver.lock_rises if t > returned]
            entry["relock_us"] = (relock[0] - returned) / 1e6 if rise is not None and relock else None
            entry["lock_dropped"] = bench.driver.lock_drops > drops
            entry["fires_after"] = bench.driver.fires
        entry["errors"] = list(bench.driver.errors)
        entry["missing"] = missing(bench)
        record(f"relock_{name}", entry, REPORT)
        dut._log.info(f"{name}: {entry}")
        close(bench)
