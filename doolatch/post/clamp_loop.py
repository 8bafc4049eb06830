import os
import sys
from pathlib import Path

import numpy as np

from doolatch.measure import MeasureError
from doolatch.post import footer
from doolatch.post import report
from doolatch.readout import supply_from_environment
from doolatch.waves import column, read_wrdata

NO_CROSSOVER_MARGIN = 180.0
PARTS = ("z11", "z21", "z12", "z22")


def loop_gain(z11, z21, z12, z22):
    """Loop gain around two nodes from their impedance matrix (node 1 VSSC, node 2 the inner node).

    With Y the nodes' admittance matrix, det Y = y11 y22 (1 - y12 y21 / (y11 y22)), and
    y12 y21 / (y11 y22) = z12 z21 / (z11 z22). Its negative is the loop gain, positive at DC
    for negative feedback.
    """
    z11, z21, z12, z22 = (np.asarray(value, dtype=complex) for value in (z11, z21, z12, z22))
    if np.any(z11 == 0) or np.any(z22 == 0):
        raise MeasureError("a node's own impedance is zero, so the test current did not reach it")
    return -(z12 * z21) / (z11 * z22)


def phase_margin(frequency, gain):
    """Least phase margin over the unity-gain crossings, in degrees; NO_CROSSOVER_MARGIN if the gain stays under 1.

    The phase is unwrapped from its value at the lowest frequency, 0 for negative feedback and
    180 for positive feedback, and the margin is its distance from 180 at the crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 10:
        raise MeasureError("loop gain needs at least 10 frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies are not positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain holds a zero or a value that is not finite")
    if abs(gain[0].imag) > 0.1 * abs(gain[0]):
        raise MeasureError(f"loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}, not real: the sweep starts too high")
    magnitude = np.abs(gain)
    if gain[0].real < 0 and magnitude[0] >= 1:
        raise MeasureError(f"loop gain at {frequency[0]:g} Hz is {gain[0].real:.3g}: positive feedback of at least 1 latches")
    if magnitude[-1] >= 1:
        raise MeasureError(f"loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz, the top of the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude >= 1
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size == 0:
        return NO_CROSSOVER_MARGIN, None
    margins = []
    for start in index:
        # phase at unity gain, interpolated on a log scale
        low, high = np.log(magnitude[start]), np.log(magnitude[start + 1])
        fraction = low / (low - high)
        crossing_phase = phase[start] + fraction * (phase[start + 1] - phase[start])
        crossing = np.exp(np.log(frequency[start]) + fraction * np.log(frequency[start + 1] / frequency[start]))
        margins.append((180.0 - abs(crossing_phase), float(crossing)))
    return min(margins)


def settled_sleep(folder, vdd):
    """The operating point's clamp level, after checking that every cell holds its stored state."""
    clamp = float(column(read_wrdata(Path(folder) / "clamp_loop_op.txt"), "clamp")[-1])
    spread = column(read_wrdata(Path(folder) / "clamp_loop_cells.txt"), "spread")
    wrong = footer.unheld_cells(spread, footer.stored_pattern(footer.DECK), vdd, clamp)
    if wrong:
        raise MeasureError(f"{len(wrong)} cells lost their stored state at the operating point: {' '.join(wrong[:8])}")
    return clamp


def figures(folder, vdd):
    clamp = settled_sleep(folder, vdd)
    waves = read_wrdata(Path(folder) / "clamp_loop.txt")
    frequency = column(waves, "frequency")
    parts = [column(waves, f"{name}_re") + 1j * column(waves, f"{name}_im") for name in PARTS]
    gain = loop_gain(*parts)
    margin, crossing = phase_margin(frequency, gain)
    values = {"clamp_mv": clamp * 1e3, "loop_gain_db": 20 * np.log10(abs(gain[0])), "phase_margin_deg": margin}
    if crossing is not None:
        values["crossover_khz"] = crossing / 1e3
    return values


def main():
    return report("clamp_loop", lambda: figures(Path(os.environ["SIGNOFF_DIR"]), supply_from_environment()))


if __name__ == "__main__":
    sys.exit(main())
