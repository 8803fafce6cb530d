# -----------------------------------------------------------------------------
# run.py  build and run the controller's cocotb bench on Icarus
# -----------------------------------------------------------------------------
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
PARAMETERS = ROOT / "tests" / "cases" / "model_typ.json"

# This tree's weir and rtl come first, also for the simulator's Python, which
# inherits sys.path: a copy of the tree must not run the installed one's RTL.
sys.path.insert(0, str(ROOT))

from weir.loopbench import run_controller  # noqa: E402


def main(build=ROOT / "build" / "dll_ctrl" / "logic"):
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    report = build / "report.json"
    report.unlink(missing_ok=True)

    # the runner lets the caller's environment override its extra variables
    os.environ["DLL_LOGIC_REPORT"] = str(report)
    os.environ["DLL_MODEL_PARAMETERS"] = str(PARAMETERS)
    cases, failures = run_controller(build, "test_dll_ctrl", HERE, {})
    data = json.loads(report.read_text()) if report.exists() else {}

    # a reset case that never reported counts as unknown outputs
    unknown = data.get("reset_unknown", 1)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown = {unknown}")
    for name, value in sorted(data.items()):
        if name.startswith("relock_ns"):
            print(f"{name} = {value}")
    # failed cases are figures that the logic rows judge; only a bench that ran
    # no case or wrote no report has failed to run
    return 0 if cases > 0 and report.exists() else 1


if __name__ == "__main__":
    sys.exit(main())
