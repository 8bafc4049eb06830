import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be 1-D arrays of the same length, at least 2 points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds a value that is not finite")
    return time, signal


def crossings(time, signal, level, direction="either"):
    """Times at which the signal crosses level, linearly interpolated."""
    time, signal = _check(time, signal)
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[~above[index]]
    elif direction == "fall":
        index = index[above[index]]
    elif direction != "either":
        raise MeasureError(f"unknown direction {direction}")
    start, stop = signal[index], signal[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    time, signal = _check(time, signal)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} lies outside the waveform ({time[0]:g} to {time[-1]:g})")
    return float(np.interp(when, time, signal))


def clock_edge(time, clock, nominal, vdd, tolerance=0.45e-9):
    """The rising 50% crossing of the clock nearest a nominal edge time."""
    edges = crossings(time, clock, vdd / 2, "rise")
    near = edges[np.abs(edges - nominal) <= tolerance]
    if near.size != 1:
        raise MeasureError(f"expected one rising clock edge near {nominal * 1e9:.3f} ns, found {near.size}")
    return float(near[0])


def word_at(time, bits, when, vdd, band=0.2):
    """Sample a bus (bits in order of weight, LSB first); a bit inside the middle band is unknown (None)."""
    word = 0
    for weight, bit in enumerate(bits):
        level = value_at(time, bit, when)
        if abs(level - vdd / 2) < band * vdd:
            return None
        if level > vdd / 2:
            word |= 1 << weight
    return word


def access_time(time, clock_edge_time, bits, previous_word, expected_word, window, vdd):
    """Clock edge to the last 50% crossing of the output bits that must change.

    Every bit that differs between the previous and the expected word must cross
    inside the window; a read with no such edge has no access time and fails.
    """
    changing = [weight for weight in range(len(bits)) if ((previous_word ^ expected_word) >> weight) & 1]
    if not changing:
        raise MeasureError("read does not change the output, so it has no access time")
    last = None
    for weight in changing:
        edges = crossings(time, bits[weight], vdd / 2)
        edges = edges[(edges > clock_edge_time) & (edges <= clock_edge_time + window)]
        if edges.size == 0:
            raise MeasureError(f"output bit {weight} shows no edge within {window * 1e9:.2f} ns of the clock edge")
        last = edges[-1] if last is None else max(last, edges[-1])
    return float(last - clock_edge_time)


def peak(time, signal, start, stop, reference=0.0):
    """Largest distance from the reference level within [start, stop]."""
    time, signal = _check(time, signal)
    if stop <= start:
        raise MeasureError("window ends before it starts")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.max(np.abs(values - reference)))


def worst(values):
    """Name and value of the largest entry of a mapping; it refuses an empty one."""
    if not values:
        raise MeasureError("nothing to take the worst of")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def charge(time, current, start, stop):
    """Integral of current over [start, stop] by the trapezoid rule."""
    time, current = _check(time, current)
    if stop <= start:
        raise MeasureError("window ends before it starts")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def words_ok(reads, observed):
    """Count words whose every counted read returned the expected value.

    reads: schedule entries with 'word', 'expected' and 'counted'; observed: the
    sampled word of each entry (None where unknown).
    """
    if len(reads) != len(observed):
        raise MeasureError("one observed word is needed for each read")
    verdict = {}
    for read, word in zip(reads, observed):
        if not read["counted"]:
            continue
        right = word is not None and word == read["expected"]
        verdict[read["word"]] = verdict.get(read["word"], True) and right
    return sum(verdict.values()), len(verdict)


def decoded_rows(time, enable, address_bits, wordlines, vdd, high=0.9, low=0.1):
    """Addresses that the row decoder selects alone.

    An access runs from a rising 50% crossing of the wordline enable to the next
    rising crossing (or the end of the waveform). Its address is the word on the
    address bits (LSB first) at the enable's rise. The address counts as decoded
    when its own wordline passes high * vdd in the access and every other
    wordline stays below low * vdd. Returns the set of addresses decoded right
    and the number of accesses.
    """
    time, enable = _check(time, enable)
    starts = crossings(time, enable, vdd / 2, "rise")
    if starts.size == 0:
        raise MeasureError("the wordline enable never rises, so no access is decoded")
    ends = np.append(starts[1:], time[-1])
    right = set()
    for start, stop in zip(starts, ends):
        address = word_at(time, address_bits, start, vdd)
        if address is None:
            raise MeasureError(f"address unknown at the access starting {start * 1e9:.3f} ns")
        if address >= len(wordlines):
            raise MeasureError(f"address {address} has no wordline")
        own = peak(time, wordlines[address], start, stop)
        others = [peak(time, line, start, stop) for row, line in enumerate(wordlines) if row != address]
        if own > high * vdd and max(others, default=0.0) < low * vdd:
            right.add(address)
    return right, int(starts.size)
