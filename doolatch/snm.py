import numpy as np


class ButterflyError(ValueError):
    pass


def _check(name, values, length):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) != length:
        raise ButterflyError(f"{name}: expected {length} points, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ButterflyError(f"{name}: value not finite")
    return values


def _falling(name, vin, vout):
    # up to 0.1 mV of solver noise on the flat parts is allowed
    if np.max(np.diff(vout)) > 1e-4:
        raise ButterflyError(f"{name}: transfer curve rises with its input")
    if vout[0] - vout[-1] < 0.1 * (vin[-1] - vin[0]):
        raise ButterflyError(f"{name}: transfer curve swings less than a tenth of its input range")


def _lobes(vin, q_out, qb_out, points):
    """The two curves turned by 45 degrees and split at the metastable point.

    Returns the position across the diagonal c = Q - QB, the half gap between
    the curves along it, the position along the diagonal of each curve, and the
    masks of the Q-low and Q-high lobes.
    """
    # each curve becomes a function of c = Q - QB, the position across the diagonal,
    # and p = Q + QB, the position along it
    c_a = q_out - vin
    p_a = q_out + vin
    c_b = vin - qb_out
    p_b = vin + qb_out
    low = max(c_a.min(), c_b.min())
    high = min(c_a.max(), c_b.max())
    if not high > low:
        raise ButterflyError("the two curves do not overlap")
    c = np.linspace(low, high, points)
    along_a = np.interp(c[::-1], c_a[::-1], p_a[::-1])[::-1]
    along_b = np.interp(c, c_b, p_b)
    gap = (along_b - along_a) / 2

    # split at the metastable crossing nearest the diagonal, or at the diagonal if the cell has one state
    falling = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    if len(falling):
        index = falling[np.argmin(np.abs(c[falling]))]
        split = c[index] - gap[index] * (c[index + 1] - c[index]) / (gap[index + 1] - gap[index])
    else:
        split = 0.0
    left = c < split
    right = ~left
    if not left.any() or not right.any():
        raise ButterflyError("no room on one side of the metastable point")
    return c, gap, along_a, along_b, left, right


def square(vin, q_out, qb_out, points=4001):
    """Side and lower-left corner (Q, QB) of the smaller lobe's largest square."""
    c, gap, along_a, along_b, left, right = _lobes(np.asarray(vin, dtype=float), np.asarray(q_out, dtype=float),
                                                   np.asarray(qb_out, dtype=float), points)
    low_index = np.nonzero(left)[0][np.argmax(gap[left])]
    high_index = np.nonzero(right)[0][np.argmax(-gap[right])]
    if gap[low_index] <= -gap[high_index]:
        index, base = low_index, along_a[low_index]
    else:
        index, base = high_index, along_b[high_index]
    side = abs(float(gap[index]))
    return side, (float(base + c[index]) / 2, float(base - c[index]) / 2)


def butterfly(vin, q_out, qb_out, points=4001):
    """Static noise margin of a cell from the transfer curves of its two halves.

    vin is the common input sweep (ascending). q_out is the output of the half
    that drives Q, with QB as its input; qb_out is the output of the half that
    drives QB, with Q as its input. Returns (snm, lobe_q_high, lobe_q_low) in
    the unit of the inputs, each lobe being the side of its largest square.
    A lobe that has closed comes out negative.
    """
    if vin is None or q_out is None or qb_out is None:
        raise ButterflyError("missing transfer curve")
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or len(vin) < 20:
        raise ButterflyError(f"input sweep: need at least 20 points, got shape {vin.shape}")
    vin = _check("input sweep", vin, len(vin))
    q_out = _check("Q curve", q_out, len(vin))
    qb_out = _check("QB curve", qb_out, len(vin))
    if np.any(np.diff(vin) <= 0):
        raise ButterflyError("input sweep is not ascending")
    _falling("Q curve", vin, q_out)
    _falling("QB curve", vin, qb_out)

    c, gap, _, _, left, right = _lobes(vin, q_out, qb_out, points)
    lobe_q_low = float(gap[left].max())
    lobe_q_high = float((-gap[right]).max())
    return min(lobe_q_high, lobe_q_low), lobe_q_high, lobe_q_low
