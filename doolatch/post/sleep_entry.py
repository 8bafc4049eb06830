import os
import sys
from pathlib import Path

import numpy as np

from doolatch.measure import MeasureError, crossings
from doolatch.post import report
from doolatch.waves import column, read_wrdata

AWAKE_LIMIT = 0.05
SETTLED_SHARE = 0.1
SETTLED_TOLERANCE = 1e-3


def entry_edge(time, sleep_n):
    """SLEEP_N's one falling 50 % point, after which it stays low."""
    time = np.asarray(time, dtype=float)
    sleep_n = np.asarray(sleep_n, dtype=float)
    high, low = float(np.max(sleep_n)), float(sleep_n[-1])
    if high - low <= 0.5:
        raise MeasureError(f"SLEEP_N never falls (from {high:.3f} to {low:.3f} V): no sleep entry")
    falls = crossings(time, sleep_n, (high + low) / 2, "fall")
    if falls.size != 1:
        raise MeasureError(f"expected one fall of SLEEP_N, found {falls.size}")
    return float(falls[0])


def entry_peak(time, vssc, edge):
    """Highest VSSC after the entry edge, and when it is reached, from a rail that was awake."""
    time = np.asarray(time, dtype=float)
    vssc = np.asarray(vssc, dtype=float)
    start = float(np.interp(edge, time, vssc))
    if start >= AWAKE_LIMIT:
        raise MeasureError(f"VSSC is at {start * 1e3:.1f} mV when SLEEP_N falls, so the entry is not from the awake state")
    after = np.nonzero(time > edge)[0]
    if after.size < 2:
        raise MeasureError("the run ends at the entry edge")
    index = after[np.argmax(vssc[after])]
    return float(vssc[index]), float(time[index] - edge)


def settled_level(time, vssc, edge, share=SETTLED_SHARE, tolerance=SETTLED_TOLERANCE):
    """Mean VSSC over the last share of the time after the edge, which must stay within tolerance."""
    time = np.asarray(time, dtype=float)
    vssc = np.asarray(vssc, dtype=float)
    window = time >= time[-1] - share * (time[-1] - edge)
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"fewer than 3 samples in the last {share:.0%} of the run")
    spread = float(np.ptp(vssc[window]))
    if spread > tolerance:
        raise MeasureError(f"not settled: VSSC moves by {spread * 1e3:.2f} mV over the last {share:.0%} of the run")
    return float(np.mean(vssc[window]))


def figures(folder):
    waves = read_wrdata(Path(folder) / "sleep_entry.txt")
    time, sleep_n, vssc = column(waves, "time"), column(waves, "v(sleep_n)"), column(waves, "v(vssc)")
    edge = entry_edge(time, sleep_n)
    peak, when = entry_peak(time, vssc, edge)
    settled = settled_level(time, vssc, edge)
    return {
        "entry_peak_mv": peak * 1e3,
        "entry_peak_us": when * 1e6,
        "entry_settled_mv": settled * 1e3,
        "entry_overshoot_mv": (peak - settled) * 1e3,
    }


def main():
    return report("sleep_entry", lambda: figures(Path(os.environ["SIGNOFF_DIR"])))


if __name__ == "__main__":
    sys.exit(main())
