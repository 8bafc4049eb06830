import math
from numbers import Integral

import numpy as np

from model import ModelError

MINIMUM_READS = 10**6
CHUNK = 100_000

# ln Q(x) switches from erfc to the asymptotic series here, where twelve terms leave an error
# below 1e-10 and erfc is still far from underflow.
SERIES_START = 8.0
SERIES_TERMS = 12


def total_sigma(cell_mean, cell_sigma, offset_mean, offset_sigma, noise_sigma):
    values = {"cell_mean": cell_mean, "cell_sigma": cell_sigma, "offset_mean": offset_mean,
              "offset_sigma": offset_sigma, "noise_sigma": noise_sigma}
    for name, value in values.items():
        try:
            finite = math.isfinite(value)
        except TypeError:
            raise ModelError(f"{name} is not a number: {value!r}") from None
        if not finite:
            raise ModelError(f"{name} is not finite: {value!r}")
    for name in ("cell_sigma", "offset_sigma", "noise_sigma"):
        if values[name] < 0:
            raise ModelError(f"{name} must not be negative, got {values[name]!r}")
    sigma = math.sqrt(cell_sigma**2 + offset_sigma**2 + noise_sigma**2)
    if not sigma > 0:
        raise ModelError("the total sigma of cell, offset and noise must be positive")
    return sigma


def tail(x):
    """Gaussian upper tail Q(x)."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def log_tail(x):
    """Natural log of Q(x), also where Q(x) underflows a float."""
    if x < SERIES_START:
        return math.log(tail(x))
    series, term = 1.0, 1.0
    for n in range(1, SERIES_TERMS + 1):
        term *= -(2 * n - 1) / x**2
        series += term
    return -x**2 / 2 - math.log(x) - 0.5 * math.log(2 * math.pi) + math.log(series)


def analytic_rate(cell_mean, cell_sigma, offset_mean, offset_sigma, noise_sigma):
    """Failure rate of a bit-read with data 0 and 1 equally likely.

    A 1 fails when dI + n < theta and a 0 when -dI + n > theta, with dI the cell's differential
    current, theta the amplifier offset and n the noise, all Gaussian and independent.
    """
    sigma = total_sigma(cell_mean, cell_sigma, offset_mean, offset_sigma, noise_sigma)
    return 0.5 * (tail((cell_mean - offset_mean) / sigma) + tail((cell_mean + offset_mean) / sigma))


def log10_rate(cell_mean, cell_sigma, offset_mean, offset_sigma, noise_sigma):
    """Base-10 log of analytic_rate(), valid far into the tail."""
    sigma = total_sigma(cell_mean, cell_sigma, offset_mean, offset_sigma, noise_sigma)
    one = log_tail((cell_mean - offset_mean) / sigma)
    zero = log_tail((cell_mean + offset_mean) / sigma)
    high, low = max(one, zero), min(one, zero)
    return (high + math.log1p(math.exp(low - high)) - math.log(2)) / math.log(10)


def draw(cell_mean, cell_sigma, offset_mean, offset_sigma, noise_sigma, reads=MINIMUM_READS, seed=1):
    """Failures counted over a long random pattern of bit-reads, as (failures, reads).

    Every read draws its own data bit, cell current, offset and noise. The offset is drawn anew
    for each read, so the rate is that over many macros, not that of the four fixed amplifiers
    of one macro.
    """
    total_sigma(cell_mean, cell_sigma, offset_mean, offset_sigma, noise_sigma)
    if isinstance(reads, bool) or not isinstance(reads, Integral) or reads < MINIMUM_READS:
        raise ModelError(f"a draw needs at least {MINIMUM_READS} reads, got {reads!r}")

    generator = np.random.default_rng(seed)
    failures, remaining = 0, reads
    while remaining:
        size = min(CHUNK, remaining)
        data = generator.integers(0, 2, size)
        current = generator.normal(cell_mean, cell_sigma, size)
        offset = generator.normal(offset_mean, offset_sigma, size)
        noise = generator.normal(0.0, noise_sigma, size)

        sensed = np.where(data == 1, current, -current) + noise
        decided = (sensed > offset).astype(data.dtype)
        failures += int(np.count_nonzero(decided != data))
        remaining -= size
    return failures, reads


def resolved_below(reads, confidence=0.95):
    """Smallest rate that a draw of this many reads can show: the bound for zero failures."""
    if isinstance(reads, bool) or not isinstance(reads, Integral) or reads < 1:
        raise ModelError(f"reads must be a positive whole number, got {reads!r}")
    if not 0 < confidence < 1:
        raise ModelError(f"confidence must lie between 0 and 1, got {confidence!r}")
    return -math.log(1 - confidence) / reads
