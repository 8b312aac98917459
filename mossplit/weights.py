"""Bit weights of the capacitor arrays"""

import math

import numpy as np

BITS = 10
UNITS = [1, 2, 4, 8, 16, 1, 2, 4, 8, 16]


def transfer(weights):
    """Output of the array at every code, from the weights of bits 0 to 9."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (BITS,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise ValueError(f"need {BITS} positive weights, got {weights!r}")
    codes = np.arange(1 << BITS)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return bits @ weights


def endpoint_linearity(weights):
    """Endpoint INL and DNL of every code, in LSB of the line through codes 0 and 1023."""
    levels = transfer(weights)
    lsb = (levels[-1] - levels[0]) / ((1 << BITS) - 1)
    inl = (levels - levels[0]) / lsb - np.arange(1 << BITS)
    dnl = np.diff(levels) / lsb - 1.0
    return inl, dnl


def unit_sigma(weights):
    """Spread of the unit capacitors that the weights of one array show.

    Within each half the bit weights are n units of one size, so each bit's mean unit against
    the half's mean unit scatters with a variance of sigma^2 (1/n - 1/31). The bridge factor,
    common to the LSB half, cancels.
    """
    weights = np.asarray(weights, dtype=float)
    units = np.asarray(UNITS, dtype=float)
    squares = 0.0
    expected = 0.0
    for half in (slice(0, 5), slice(5, 10)):
        per_unit = weights[half] / units[half]
        mean_unit = weights[half].sum() / units[half].sum()
        squares += float(np.sum((per_unit / mean_unit - 1.0) ** 2))
        expected += float(np.sum(1.0 / units[half] - 1.0 / units[half].sum()))
    return math.sqrt(squares / expected)
