import os
import sys
from pathlib import Path

import numpy as np

from doolatch.measure import MeasureError
from doolatch.readout import supply_from_environment
from doolatch.snm import ButterflyError, butterfly
from doolatch.waves import WaveError, column, read_wrdata

# top of the clamp window, the deck's clamp_top
CLAMP_TOP = 0.6
HOLD_TOLERANCE = 1e-3
# the deck passes the floating levels to the sweeps with six digits
LEVEL_TOLERANCE = 1e-4


def float_level(level, current, top):
    """Where a swept bitline's net current first falls to zero, or the top of the sweep if it never does.

    The current runs from the line into the sweep source: positive while the cells lift the line.
    """
    level, current = np.asarray(level, dtype=float), np.asarray(current, dtype=float)
    if level.size < 2 or level.shape != current.shape or np.any(np.diff(level) <= 0):
        raise MeasureError("the bitline sweep is not an ascending sweep with one current a point")
    if current[0] <= 0:
        raise MeasureError("no current lifts the bitline from ground, so it has no floating level above it")
    down = np.nonzero(current <= 0)[0]
    if down.size == 0:
        return float(top)
    index = down[0]
    return float(level[index - 1] + (level[index] - level[index - 1]) * current[index - 1]
                 / (current[index - 1] - current[index]))


def floating_levels(folder, vdd):
    """Floating levels (V) of the sleeping column's 1-side and 0-side bitlines, after checking the column."""
    waves = read_wrdata(Path(folder) / "hold_float.txt")
    level = waves[next(iter(waves))]
    if abs(level[-1] - CLAMP_TOP) > HOLD_TOLERANCE:
        raise MeasureError(f"the bitline sweep ends at {level[-1] * 1e3:.1f} mV, not at the top of the window")
    spread = column(waves, "v(q0)") - column(waves, "v(qb0)")
    if spread.min() < 0.5 * (vdd - CLAMP_TOP):
        raise MeasureError(f"the column's cell 0 lost its 1 in the sweep (Q - QB down to {spread.min() * 1e3:.0f} mV)")
    return (float_level(level, column(waves, "i(vcolbl)"), CLAMP_TOP),
            float_level(level, column(waves, "i(vcolblb)"), CLAMP_TOP))


def sweep(folder, name, bitline, complement):
    """Butterfly of one sweep, after checking its load sources and bitline sources."""
    waves = read_wrdata(Path(folder) / name)
    held = column(waves, "v(hold)")
    if abs(held - CLAMP_TOP).max() > HOLD_TOLERANCE:
        raise MeasureError(f"{name}: load sources at {held.min() * 1e3:.1f} to {held.max() * 1e3:.1f} mV, "
                           f"not at the top of the clamp window, {CLAMP_TOP * 1e3:.0f} mV")
    for node, level in (("v(blq)", bitline), ("v(blqb)", complement)):
        if abs(column(waves, node) - level).max() > LEVEL_TOLERANCE:
            raise MeasureError(f"{name}: {node} is not at the floating level of {level * 1e3:.1f} mV")
    return butterfly(waves[next(iter(waves))], column(waves, "v(q)"), column(waves, "v(qb)"))


def figures(folder, vdd):
    """Hold margin of each state with its own floating bitline levels, and the worse of the two.

    The first sweep puts the 1-side level on Q's bitline, which is the Q-high state; the swapped
    sweep is the Q-low state, and each state is judged by its own lobe.
    """
    one, zero = floating_levels(folder, vdd)
    _, q_high, _ = sweep(folder, "hold_snm.txt", one, zero)
    _, _, q_low = sweep(folder, "hold_snm_swapped.txt", zero, one)
    return {"hold_snm_mv": min(q_high, q_low) * 1e3, "load_source_mv": CLAMP_TOP * 1e3,
            "bitline_one_mv": one * 1e3, "bitline_zero_mv": zero * 1e3}


def main():
    try:
        vdd = supply_from_environment()
        values = figures(Path(os.environ["SIGNOFF_DIR"]), vdd)
    except (MeasureError, WaveError, ButterflyError, KeyError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
