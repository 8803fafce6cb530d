# ---------------------------------------------------------------------------
# benches/model.py  block sweeps, model fit and lock times on the model
# ---------------------------------------------------------------------------
import argparse
import json
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from functools import partial
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import line_sweep, mirror_sweep, small_sweep  # noqa: E402
from weir import kit, measure, model, ngspice  # noqa: E402
from weir.loopbench import run_controller  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# The line is swept at the slowest trim, where the search scans, and then at each
# trim that the controller on the model asks for, rather than at every trim that
# the taps a period predict: the controller reads its period through the fine
# law, so the prediction both missed its pick at slow (design failure 83) and
# named tables that a case may never read.
SWEEPS = {"line": partial(line_sweep.sweep, picked=False), "mirror": mirror_sweep.sweep,
          "small": small_sweep.sweep}
# rounds of sweeping what the cases asked for: a trim picked on a swept table can
# lead a case to one more
MISSING_ROUNDS = 3
GENERATOR = ("written by benches/model.py (the model bench) from its transistor sweeps at the "
             "{corner} corner; rewrite with: SIGNOFF_CORNER={corner} python3 benches/model.py "
             "--write PATH")


def sweep_one(name, corner, folder):
    return name, SWEEPS[name](corner, folder / name)


def sweeps(corner, folder):
    """Every block sweep at CORNER, side by side: name to returned table."""
    found = {}
    with ProcessPoolExecutor(max_workers=len(SWEEPS)) as pool:
        jobs = [pool.submit(sweep_one, name, corner, folder) for name in SWEEPS]
        for job in jobs:
            name, table = job.result()
            found[name] = table
    return found


def assemble(corner, found):
    """The model's parameter file from the sweeps' tables."""
    small = found["small"]
    mirror = found["mirror"]
    data = {
        "generator": GENERATOR.format(corner=corner.name),
        "corner": corner.name,
        "line": {name: {key: value for key, value in found["line"][name].items()
                        if key not in ("cpu_s", "speed", "extrapolated_taps")}
                 for name in line_sweep.tables(found["line"])},
        "mirror": {key: mirror[key] for key in ("codes", "pulse_ps", "clock_ps", "clock_codes")
                   if key in mirror},
        "detector": small["detector"],
        "sampler": small["sampler"],
        "divider": small["divider"],
        "base": small["base"],
    }
    model.parse(data)
    return data


def write_parameters(corner, found, path, copy=None):
    """The model's parameter file from the sweeps, written to PATH and to COPY if given."""
    data = assemble(corner, found)
    path.write_text(json.dumps(data, indent=1) + "\n")
    if copy:
        copy.write_text(path.read_text())
    return data


def run_cases(parameters, folder):
    report = folder / "cases.json"
    report.unlink(missing_ok=True)
    cases, failures = run_controller(folder / "cocotb", "model_cases", ROOT / "benches",
                                     {"DLL_MODEL_PARAMETERS": str(parameters),
                                      "DLL_MODEL_REPORT": str(report)})
    if not report.exists():
        raise measure.MeasureError("the model's cocotb cases wrote no report")
    return json.loads(report.read_text()), cases, failures


def missing_tables(report):
    """(band, speed) of every line table a case asked for and the file did not hold."""
    return sorted({tuple(pair) for entry in report.values() if isinstance(entry, dict)
                   for pair in entry.get("missing", [])})


def cpu_seconds():
    """CPU of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def worst(entries, key, limit_us):
    """The entry with the largest KEY, a case that never got there counting as LIMIT_US."""
    def value(entry):
        found = entry.get(key)
        return limit_us if found is None else found
    chosen = max(entries, key=value)
    return value(chosen), chosen


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", type=Path, help="also copy the parameter file here")
    options = parser.parse_args()
    corner = kit.corner_from_env()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / corner.name))
    folder.mkdir(parents=True, exist_ok=True)

    found = sweeps(corner, folder)
    cpu = {name: table["cpu_s"] for name, table in found.items()}
    parameters = folder / "parameters.json"
    data = write_parameters(corner, found, parameters, options.write)

    swept = cpu_seconds()
    report, cases, failures = run_cases(parameters, folder)
    # Each trim that the controller on the model picks and no sweep holds yet is
    # swept, and the cases run again on the fuller file.
    swept_late = []
    for _ in range(MISSING_ROUNDS):
        missing = missing_tables(report)
        if not missing:
            break
        print(f"  tables asked for and not held: {missing}; sweeping them", file=sys.stderr)
        swept_late += missing
        more = line_sweep.sweep_missing(corner, folder / "line", missing)
        cpu["line"] += more.pop("cpu_s")
        found["line"].update(more)
        data = write_parameters(corner, found, parameters, options.write)
        report, cases, failures = run_cases(parameters, folder)
    if missing_tables(report):
        raise measure.MeasureError(f"tables still missing after {MISSING_ROUNDS} sweeps: "
                                   f"{missing_tables(report)}")
    from benches import model_cases
    locks = [report.get(f"lock_{f / 1e9:g}_{c}") for f, c in model_cases.LOCK_CASES]
    relocks = [report.get(f"relock_{f / 1e9:g}_{'high' if level else 'low'}_{gap}")
               for f, level, gap in model_cases.RELOCK_CASES]
    if any(entry is None for entry in locks + relocks):
        raise measure.MeasureError("the model's cocotb cases did not report every case")

    lock_limit = model_cases.LOCK_LIMIT_PS / 1e6
    relock_limit = model_cases.RELOCK_LIMIT_PS / 1e6
    lock_us, lock_case = worst(locks, "lock_us", lock_limit)
    relock_us, relock_case = worst(relocks, "relock_us", relock_limit)
    for entry in locks:
        print(f"  lock {entry['ghz']:g} GHz {entry['chan_ps']} ps: {entry['lock_us']} us, held "
              f"{entry['held']}, skew {entry['skew_ps']} ps, band {entry['band']}", file=sys.stderr)
    for entry in relocks:
        print(f"  relock {entry['ghz']:g} GHz stopped {entry['stop']} {entry['gap_us']} us: "
              f"{entry.get('relock_us')} us, codes kept {entry.get('codes_kept')}", file=sys.stderr)

    figures = {
        "lock_us": lock_us,
        "lock_worst_ghz": lock_case["ghz"],
        "lock_worst_chan_ps": lock_case["chan_ps"],
        "unlocked_cases": sum(entry["lock_us"] is None or not entry["held"] for entry in locks),
        "relock_us": relock_us,
        "relock_worst_ghz": relock_case["ghz"],
        "relock_worst_stop_high": int(relock_case["stop"] == "high"),
        "relock_worst_gap_us": relock_case["gap_us"],
        "relock_failed_cases": sum(entry.get("relock_us") is None or not entry.get("codes_kept")
                                   for entry in relocks),
        "bench_errors": sum(len(entry["errors"]) for entry in locks + relocks),
        "cocotb_failures": failures,
        "detector_offset_ps": data["detector"]["offset_ps"],
        "line_tables": len(line_sweep.tables(found["line"])),
        "line_tables_swept_late": len(swept_late),
        "cpu_cases_s": cpu_seconds() - swept,
        "cpu_s": cpu_seconds(),
    }
    figures.update({f"cpu_{name}_s": value for name, value in cpu.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
