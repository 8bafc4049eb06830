import os
import sys
from pathlib import Path

import numpy as np

from doolatch.measure import MeasureError
from doolatch.post.sleep_entry import settled_level
from doolatch.post import report
from doolatch.readout import supply_from_environment
from doolatch.waves import column, read_wrdata

RAMP_START = 0.05
RAMP_END = 0.95
OPERATING_POINT_TOLERANCE = 2e-3
ARRIVAL_BAND = 5e-3
NODES = {"vssc": "v(vssc)", "mirror": "v(xfooter.mirror)", "r1": "v(xfooter.r1)", "shifted": "v(xfooter.shifted)"}


def ramp_end(time, supply, vdd):
    """When the footer's supply, which must start near 0, first reaches RAMP_END of vdd."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if supply[0] > RAMP_START * vdd:
        raise MeasureError(f"the footer's supply starts at {supply[0]:.3f} V, not from 0")
    reached = np.nonzero(supply >= RAMP_END * vdd)[0]
    if reached.size == 0:
        raise MeasureError(f"the footer's supply never reaches {RAMP_END:.0%} of {vdd} V")
    return float(time[reached[0]])


def arrival(time, signal, final, after, band=ARRIVAL_BAND):
    """Time from after until the signal last enters, and then stays within, band of final."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    outside = np.nonzero(np.abs(signal - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"the signal ends {(signal[-1] - final) * 1e3:.1f} mV from its final level")
    return max(0.0, float(time[last + 1] - after))


def reaches_operating_point(waves, point, tolerance=OPERATING_POINT_TOLERANCE):
    """Every node's last transient value within tolerance of the operating point."""
    for node, wave in NODES.items():
        end = float(column(waves, wave)[-1])
        target = float(column(point, node)[-1])
        if abs(end - target) > tolerance:
            raise MeasureError(f"start-up ends with {node} at {end * 1e3:.1f} mV, the operating point has {target * 1e3:.1f} mV")


def figures(folder, vdd):
    folder = Path(folder)
    waves = read_wrdata(folder / "clamp_startup.txt")
    point = read_wrdata(folder / "clamp_startup_op.txt")
    time, supply, vssc = column(waves, "time"), column(waves, "v(vfooter)"), column(waves, "v(vssc)")
    ramp = ramp_end(time, supply, vdd)
    level = settled_level(time, vssc, ramp)
    reaches_operating_point(waves, point)
    return {"startup_mv": level * 1e3, "startup_us": arrival(time, vssc, level, ramp) * 1e6}


def main():
    return report("clamp_startup", lambda: figures(Path(os.environ["SIGNOFF_DIR"]), supply_from_environment()))


if __name__ == "__main__":
    sys.exit(main())
