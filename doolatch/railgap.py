import numpy as np

from doolatch.measure import MeasureError, crossings, peak, value_at


def wordline_fall(time, wordline, supply, start, stop):
    """Time at which the wordline falls through half the supply, the only such fall within [start, stop]."""
    falls = crossings(time, wordline, supply / 2, "fall")
    inside = falls[(falls >= start) & (falls <= stop)]
    if inside.size != 1:
        raise MeasureError(f"expected one wordline fall between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                           f"found {inside.size}")
    return float(inside[0])


def rail_gap_pct(high, low, supply):
    """Larger shortfall of the high node below the supply and of the low node above ground, in percent of the supply.

    A node driven past its rail (the wordline edge couples the low node below ground)
    has no shortfall, so the gap is never negative.
    """
    if not supply > 0:
        raise MeasureError(f"supply must be positive, got {supply}")
    return 100.0 * max(supply - high, low, 0.0) / supply


def write_gap(time, wordline, high_node, low_node, supply, start, stop):
    """Rail gap of a written cell at the 50% point of its falling wordline, and that time."""
    when = wordline_fall(time, wordline, supply, start, stop)
    high = value_at(time, high_node, when)
    low = value_at(time, low_node, when)
    return rail_gap_pct(high, low, supply), when


def worst_gap(gaps):
    """Label and value of the largest gap from (label, gap) pairs; it refuses an empty list or a gap that is not finite."""
    gaps = list(gaps)
    if not gaps:
        raise MeasureError("no write to take the worst of")
    for label, gap in gaps:
        if not np.isfinite(gap):
            raise MeasureError(f"gap of {label} is not finite")
    return max(gaps, key=lambda pair: pair[1])


def logic_level(value, supply, band=0.2):
    """1 or 0 for a node near a rail; a level within band * supply of half supply raises."""
    if abs(value - supply / 2) < band * supply:
        raise MeasureError(f"level {value:.3f} V is neither 0 nor 1 at a {supply:.2f} V supply")
    return int(value > supply / 2)


def flip_time(time, high_node, low_node, start, stop):
    """Time at which a written cell's new high node last rises through its new low node within [start, stop].

    The last crossing is taken, because both nodes sit close together while the column is clamped
    and may cross back and forth there before the cell resolves.
    """
    time = np.asarray(time, dtype=float)
    rising = crossings(time, np.asarray(high_node, dtype=float) - np.asarray(low_node, dtype=float), 0.0, "rise")
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size == 0:
        raise MeasureError(f"the cell did not flip between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(inside[-1])


def node_split(time, one_node, other_node, when):
    """Distance between the two nodes of a cell at a given time, in volts."""
    return abs(value_at(time, one_node, when) - value_at(time, other_node, when))


def lowest(time, signal, start, stop):
    """Lowest level of a signal within [start, stop]."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if stop <= start:
        raise MeasureError("window ends before it starts")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    values = np.concatenate(([value_at(time, signal, start)], signal[inside], [value_at(time, signal, stop)]))
    return float(values.min())


def peak_swing(time, lines, start, stop):
    """Name and peak level above ground of the highest of several lines within [start, stop].

    lines maps a name to its waveform; an empty mapping raises.
    """
    if not lines:
        raise MeasureError("no line to take the peak of")
    swings = {name: peak(time, signal, start, stop) for name, signal in lines.items()}
    name = max(swings, key=lambda key: swings[key])
    return name, swings[name]


def supply_shortfall(time, node, supply, when):
    """How far a column supply stands below the supply at a given time, in volts (never negative)."""
    return max(supply - value_at(time, node, when), 0.0)
