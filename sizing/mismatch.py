#!/usr/bin/env python3
"""Monte Carlo of the array linearity against unit mismatch"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mossplit import weights  # noqa: E402

# The kit's MIM model draws each instance with sigma = sw_mm_cmim / sqrt(wc lc), wc and lc in um
# (models_capacitors.spice, models_global.spice): sw_mm_cmim = 4.7e-3, wc = w + 0.15 um at nominal.
KIT_MM = 4.7e-3
DRAWN_GROWTH_UM = 0.15
SAMPLES = 20000
SEED = 1
# unit side in um, bridge-node parasitic in units: the first cut, the array, and the array at its
# parasitic budget
CASES = [(6.0, 0.0), (12.0, 0.0), (12.0, 0.25)]
QUANTILES = (50, 90, 99, 99.9)


def unit_sigma(side_um):
    return KIT_MM / (side_um + DRAWN_GROWTH_UM)


def array_weights(rng, sigma, count, parasitic):
    """Bit weights of count arrays, bits 0 to 9, each unit and the bridge drawn alone, with a
    parasitic on the bridge node in units."""
    halves = {}
    for half in ("lsb", "msb"):
        halves[half] = [rng.normal(1.0, sigma, (count, units)).sum(axis=1) for units in weights.UNITS[:5]]
    bridge = rng.normal(1.0, sigma, count)
    total_lsb = sum(halves["lsb"]) + bridge + parasitic
    lsb = [units * bridge / total_lsb for units in halves["lsb"]]
    return np.column_stack(lsb + halves["msb"])


def main():
    rng = np.random.default_rng(SEED)
    for side_um, parasitic in CASES:
        sigma = unit_sigma(side_um)
        print(f"mismatch: {side_um:g} x {side_um:g} um units, sigma {100 * sigma:.4f} %, "
              f"bridge-node parasitic {parasitic:g} unit, {SAMPLES} pairs of arrays", flush=True)
        pairs = (array_weights(rng, sigma, SAMPLES, parasitic)
                 + array_weights(rng, sigma, SAMPLES, parasitic))
        inl = np.empty(SAMPLES)
        dnl = np.empty(SAMPLES)
        for k, pair in enumerate(pairs):
            code_inl, code_dnl = weights.endpoint_linearity(pair)
            inl[k] = np.abs(code_inl).max()
            dnl[k] = np.abs(code_dnl).max()
        for quantile in QUANTILES:
            print(f"mismatch:   {quantile:5g} % of pairs: INL {np.percentile(inl, quantile):.4f} LSB, "
                  f"DNL {np.percentile(dnl, quantile):.4f} LSB")
        if not math.isfinite(inl.max()):
            sys.exit("mismatch: non-finite INL")


if __name__ == "__main__":
    main()
