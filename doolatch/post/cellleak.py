import os
import sys
from pathlib import Path

import numpy as np

from doolatch.measure import MeasureError
from doolatch.post import report
from doolatch.readout import supply_from_environment
from doolatch.waves import column, read_wrdata

ROWS = 16
# the deck's vssc_sleep
SLEEP_RAIL = 0.6


def unheld_rows(spread, vdd, rail=SLEEP_RAIL):
    """Rows whose Q - QB has the wrong sign for the checkerboard, or less than half the sleep swing."""
    spread = np.asarray(spread, dtype=float)
    if spread.shape != (ROWS,):
        raise MeasureError(f"expected {ROWS} cells, got {spread.size}")
    half = (vdd - rail) / 2
    signs = np.where(np.arange(ROWS) % 2 == 0, 1.0, -1.0)
    return [int(row) for row in np.nonzero(signs * spread <= half)[0]]


def figures(folder, vdd):
    folder = Path(folder)
    point = read_wrdata(folder / "cell_leak_op.txt")
    wrong = unheld_rows(column(read_wrdata(folder / "cell_leak.txt"), "spread"), vdd)
    if wrong:
        raise MeasureError(f"{len(wrong)} cells lost their state at the operating point: rows {wrong}")
    current = float(column(point, "column_current")[-1])
    if not current > 0:
        raise MeasureError(f"the column draws {current * 1e9:.3g} nA from its supply")
    return {"column_na": current * 1e9, "cell_na": current * 1e9 / ROWS,
            "bitline_mv": float(column(point, "bitline")[-1]) * 1e3,
            "complement_mv": float(column(point, "complement")[-1]) * 1e3}


def main():
    return report("cellleak", lambda: figures(Path(os.environ["SIGNOFF_DIR"]), supply_from_environment()))


if __name__ == "__main__":
    sys.exit(main())
