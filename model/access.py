import math
from dataclasses import dataclass
from numbers import Integral

import numpy as np

from model import ModelError

REFERENCE_CURRENT = 1e-6


def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


@dataclass(frozen=True)
class Regeneration:
    """Latch regeneration delay t0 + tau * ln(REFERENCE_CURRENT / current), in seconds."""

    t0: float
    tau: float

    def delay(self, current):
        current = finite("current", current)
        if current <= 0:
            raise ModelError(f"differential current must be positive, got {current!r}")
        return self.t0 + self.tau * math.log(REFERENCE_CURRENT / current)


def fit_regeneration(currents, delays):
    """Least-squares line of delay against ln(current) through the latch's simulated points."""
    try:
        currents = np.asarray(currents, dtype=float)
        delays = np.asarray(delays, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("currents and delays must be numbers") from None
    if currents.ndim != 1 or delays.ndim != 1:
        raise ModelError("currents and delays must be flat lists")
    if currents.size != delays.size:
        raise ModelError(f"{currents.size} currents for {delays.size} delays")
    if currents.size < 2:
        raise ModelError("a fit needs at least two points")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(delays))):
        raise ModelError("currents and delays must be finite")
    if np.any(currents <= 0):
        raise ModelError("currents must be positive")

    x = np.log(REFERENCE_CURRENT / currents)
    spread = np.sum((x - x.mean()) ** 2)
    if not spread > 0:
        raise ModelError("a fit needs at least two distinct currents")
    tau = float(np.sum((x - x.mean()) * (delays - delays.mean())) / spread)
    if not tau > 0:
        raise ModelError(f"delay must fall as current grows, got tau = {tau:.4g} s")
    return Regeneration(t0=float(delays.mean() - tau * x.mean()), tau=tau)


@dataclass(frozen=True)
class ReadPath:
    period: float
    sae_cycles: int
    clock_to_sae: float
    sae_buffer: float
    regeneration: Regeneration
    latch_rise: float
    latch_fall: float
    driver_rise: float
    driver_fall: float


def bit_access(path, current, rising):
    """Clock edge to valid Q for one bit, term by term, in seconds."""
    period = finite("period", path.period)
    if period <= 0:
        raise ModelError(f"period must be positive, got {period!r}")
    if isinstance(path.sae_cycles, bool) or not isinstance(path.sae_cycles, Integral):
        raise ModelError(f"sae_cycles must be a whole number, got {path.sae_cycles!r}")

    terms = {
        "clock": path.sae_cycles * period,
        "clock_to_sae": finite("clock_to_sae", path.clock_to_sae),
        "sae_buffer": finite("sae_buffer", path.sae_buffer),
        "regeneration": path.regeneration.delay(current),
        "latch": finite("latch", path.latch_rise if rising else path.latch_fall),
        "driver": finite("driver", path.driver_rise if rising else path.driver_fall),
    }
    negative = [name for name, value in terms.items() if value < 0]
    if negative:
        raise ModelError(f"negative terms: {', '.join(negative)}")
    terms["total"] = sum(terms.values())
    return terms


def word_access(path, bits):
    """The slowest of the bits whose Q changes, from (current, rising) pairs."""
    if not bits:
        raise ModelError("a word access needs at least one bit that changes")
    per_bit = [bit_access(path, current, rising) for current, rising in bits]
    return max(terms["total"] for terms in per_bit), per_bit


def error_pct(model, measured):
    model = finite("model", model)
    measured = finite("measured", measured)
    if measured <= 0:
        raise ModelError(f"measured value must be positive, got {measured!r}")
    return 100 * abs(model - measured) / measured
