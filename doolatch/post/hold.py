import os
import sys
from pathlib import Path

from doolatch.measure import MeasureError
from doolatch.readout import supply_from_environment
from doolatch.snm import ButterflyError, butterfly
from doolatch.waves import WaveError, column, read_wrdata

# top of the clamp window, the deck's clamp_top
CLAMP_TOP = 0.6
HOLD_TOLERANCE = 1e-3


def figures(folder):
    waves = read_wrdata(Path(folder) / "hold_snm.txt")
    held = column(waves, "v(hold)")
    if abs(held - CLAMP_TOP).max() > HOLD_TOLERANCE:
        raise MeasureError(f"load sources at {held.min() * 1e3:.1f} to {held.max() * 1e3:.1f} mV, "
                           f"not at the top of the clamp window, {CLAMP_TOP * 1e3:.0f} mV")
    snm = butterfly(waves[next(iter(waves))], column(waves, "v(q)"), column(waves, "v(qb)"))[0]
    return {"hold_snm_mv": snm * 1e3, "load_source_mv": float(held[0]) * 1e3}


def main():
    try:
        supply_from_environment()
        values = figures(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, WaveError, ButterflyError, KeyError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
