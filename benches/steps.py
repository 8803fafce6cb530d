# -----------------------------------------------------------------------------
# steps.py  fine-step bench: every fine step over two adjacent coarse cells
# -----------------------------------------------------------------------------
# The line bench's probe picks each band's speed trim; its decks are the same
# here, so they come from the deck cache when the line bench has run at the
# corner. Then one deck a band walks every position from 62 to 124 (cells 2 and
# 3, an even and an odd cell) behind a 20 ns lead, and the bench prints the
# largest, smallest and mean fine step and the smallest pi_buf swing.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from weir import measure, ngspice  # noqa: E402
import line  # noqa: E402

if __name__ == "__main__":
    try:
        line.steps_main()
    except (ngspice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"steps: {error}", file=sys.stderr)
        sys.exit(1)
