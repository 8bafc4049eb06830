import numpy as np

from doolatch.measure import MeasureError, word_at
from doolatch.waves import column

SLICES = 4
COLUMNS = 16


def mean_over(time, signal, start, stop):
    """Time average of a signal over [start, stop], from the trapezoids of its samples."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if not stop > start:
        raise MeasureError("an average needs a window of positive length")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))


def block_currents(waves, start, stop):
    """Mean current of each block from its own supply branch over [start, stop], in amperes.

    Each block has its own supply source, whose branch current is negative while it
    delivers. The array draws through the column-supply branches between the slices'
    headers and the array, so each slice's own current is its supply less the four
    columns it feeds. The total is the sum of the supplies.
    """
    time = column(waves, "time")

    def drawn(name):
        return -mean_over(time, column(waves, f"i({name})"), start, stop)

    columns = [-drawn(f"vcolumn{index}") for index in range(COLUMNS)]
    blocks = {"array": sum(columns), "rowdec": drawn("vrowdec"), "footer": drawn("vfooter"),
              "sense_delay": drawn("vsensedelay")}
    supplies = [drawn(f"vslice{index}") for index in range(SLICES)]
    for index, supply in enumerate(supplies):
        blocks[f"slice{index}"] = supply - sum(columns[4 * index:4 * index + 4])
    total = blocks["rowdec"] + blocks["footer"] + blocks["sense_delay"] + sum(supplies)
    return blocks, total


def settled(time, signal, start, stop, tolerance):
    """Change of a signal between the two halves of [start, stop]; raises when it moved more than tolerance."""
    middle = 0.5 * (start + stop)
    first, second = mean_over(time, signal, start, middle), mean_over(time, signal, middle, stop)
    if abs(second - first) > tolerance:
        raise MeasureError(f"not settled: the mean moved by {second - first:.3g} between the halves of the window")
    return second - first


def asleep(waves, when, vdd):
    """Check the sequencer's sleep state at a time: SLEEP_N low and BUSY high."""
    time = column(waves, "time")
    sleep_n = float(np.interp(when, time, column(waves, "v(sleep_n)")))
    busy = float(np.interp(when, time, column(waves, "v(busy)")))
    if sleep_n > 0.2 * vdd or busy < 0.8 * vdd:
        raise MeasureError(f"not in sleep at {when * 1e9:.1f} ns: SLEEP_N {sleep_n:.3f} V, BUSY {busy:.3f} V")


def read_word(waves, when, vdd):
    time = column(waves, "time")
    bits = [column(waves, f"v(q{bit})") for bit in range(4)]
    return word_at(time, bits, when, vdd)
