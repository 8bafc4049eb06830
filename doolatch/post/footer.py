import os
import re
import sys
from pathlib import Path

import numpy as np

from doolatch.measure import MeasureError, crossings
from doolatch.post import report
from doolatch.readout import supply_from_environment
from doolatch.waves import column, read_wrdata

DECK = Path("benches/sleep_pattern.inc")
ROWS = 16
COLUMNS = 16
WAKE_LIMIT = 0.05
SETTLED_TOLERANCE = 2e-3
LOW_GUESSES = ("0", "vssc_guess")

NODESET = re.compile(r"\.nodeset\s+v\((\S+?)\.xr(\d+)c(\d+)\.q\)=\{(\w+)\}\s+v\(\S+?\.qb\)=\{(\w+)\}", re.IGNORECASE)


def stored_pattern(deck):
    """Whether Q of each cell (row-major index) is stored high, from the deck's .nodeset lines."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such deck")
    pattern = {}
    for match in NODESET.finditer(deck.read_text()):
        row, col, q, qb = int(match[2]), int(match[3]), match[4].lower(), match[5].lower()
        if {q, qb} not in ({"vdd", low} for low in LOW_GUESSES):
            raise MeasureError(f"{deck}: cell r{row}c{col} is not stored as one high and one low node")
        pattern[ROWS * row + col] = q == "vdd"
    if sorted(pattern) != list(range(ROWS * COLUMNS)):
        raise MeasureError(f"{deck}: stored pattern covers {len(pattern)} of {ROWS * COLUMNS} cells")
    return pattern


def unheld_cells(spread, pattern, vdd, clamp):
    """Cells whose Q - QB has the wrong sign or less than half the sleep swing (metastable)."""
    spread = np.asarray(spread, dtype=float)
    if spread.shape != (len(pattern),):
        raise MeasureError(f"expected {len(pattern)} cells, got {spread.size}")
    half = (vdd - clamp) / 2
    wrong = []
    for index, high in pattern.items():
        value = spread[index] if high else -spread[index]
        if not value > half:
            wrong.append(f"r{index // COLUMNS}c{index % COLUMNS}")
    return wrong


def wake_time(time, sleep_n, vssc, limit=WAKE_LIMIT):
    """SLEEP_N's rising 50 % point to the last time VSSC comes down through limit."""
    time = np.asarray(time, dtype=float)
    sleep_n = np.asarray(sleep_n, dtype=float)
    vssc = np.asarray(vssc, dtype=float)
    swing = sleep_n[-1] - sleep_n[0]
    if swing <= 0.5:
        raise MeasureError(f"SLEEP_N does not rise (from {sleep_n[0]:.3f} to {sleep_n[-1]:.3f} V)")
    rises = crossings(time, sleep_n, (sleep_n[0] + sleep_n[-1]) / 2, "rise")
    if rises.size != 1:
        raise MeasureError(f"expected one rise of SLEEP_N, found {rises.size}")
    edge = float(rises[0])
    if np.interp(edge, time, vssc) < limit:
        raise MeasureError(f"VSSC is already under {limit * 1e3:.0f} mV when SLEEP_N rises")
    if vssc[-1] >= limit:
        raise MeasureError(f"VSSC is still at {vssc[-1] * 1e3:.1f} mV at the end of the run")
    falls = crossings(time, vssc, limit, "fall")
    falls = falls[falls > edge]
    if falls.size == 0:
        raise MeasureError("VSSC never falls through the limit after SLEEP_N rises")
    return float(falls[-1] - edge)


def level_before(time, signal, edge):
    """Value of the signal at the last sample before the edge."""
    time = np.asarray(time, dtype=float)
    before = np.nonzero(time < edge)[0]
    if before.size == 0:
        raise MeasureError("no sample before the edge")
    return float(np.asarray(signal, dtype=float)[before[-1]])


def settled_sleep(folder, deck, vdd):
    """Clamp level, VDDA current and the footer's own current of the settled sleep, after checking every cell."""
    folder = Path(folder)
    point = read_wrdata(folder / "footer_op.txt")
    clamp = float(column(point, "clamp")[-1])
    supply = float(column(point, "supply")[-1])
    footer = float(column(point, "footer")[-1])
    cells = read_wrdata(folder / "footer_cells.txt")
    wrong = unheld_cells(column(cells, "spread"), stored_pattern(deck), vdd, clamp)
    if wrong:
        raise MeasureError(f"{len(wrong)} cells lost their stored state in sleep: {' '.join(wrong[:8])}")
    return clamp, supply, footer


def figures(folder, deck, vdd):
    clamp, supply, footer = settled_sleep(folder, deck, vdd)
    waves = read_wrdata(Path(folder) / "footer_wake.txt")
    time, sleep_n, vssc = column(waves, "time"), column(waves, "v(sleep_n)"), column(waves, "v(vssc)")
    wake = wake_time(time, sleep_n, vssc)
    edge = float(crossings(time, sleep_n, (sleep_n[0] + sleep_n[-1]) / 2, "rise")[0])
    held = level_before(time, vssc, edge)
    if abs(held - clamp) > SETTLED_TOLERANCE:
        raise MeasureError(f"VSSC moved from {clamp * 1e3:.1f} to {held * 1e3:.1f} mV in the transient's sleep")
    return {"clamp_mv": clamp * 1e3, "wake_ns": wake * 1e9, "sleep_na": supply * 1e9, "footer_na": footer * 1e9}


def main():
    return report("footer", lambda: figures(Path(os.environ["SIGNOFF_DIR"]), DECK, supply_from_environment()))


if __name__ == "__main__":
    sys.exit(main())
