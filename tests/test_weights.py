"""Tests of the array linearity from bit weights"""

import numpy as np
import pytest

from mossplit import weights

IDEAL = [2.0 ** bit for bit in range(10)]


def test_an_ideal_array_has_no_error():
    inl, dnl = weights.endpoint_linearity(IDEAL)
    assert np.abs(inl).max() < 1e-12
    assert np.abs(dnl).max() < 1e-12


def test_a_heavy_msb_gives_its_known_dnl_and_inl():
    heavy = list(IDEAL)
    heavy[9] += 0.5
    inl, dnl = weights.endpoint_linearity(heavy)
    lsb = 1023.5 / 1023
    assert dnl[511] == pytest.approx(1.5 / lsb - 1, abs=1e-9)
    assert inl[512] == pytest.approx(512.5 / lsb - 512, abs=1e-9)
    assert np.argmax(np.abs(dnl)) == 511


def test_the_worst_error_is_found_with_either_sign():
    light = list(IDEAL)
    light[9] -= 0.5
    heavy = list(IDEAL)
    heavy[9] += 0.5
    worst_light = np.abs(weights.endpoint_linearity(light)[1]).max()
    worst_heavy = np.abs(weights.endpoint_linearity(heavy)[1]).max()
    assert worst_light == pytest.approx(worst_heavy, rel=2e-3)
    assert worst_light > 0.49


def test_a_bridge_node_parasitic_shows_at_every_32_codes():
    parasitic = 0.25
    shrink = 32 / (32 + parasitic)
    array = [w * shrink for w in IDEAL[:5]] + IDEAL[5:]
    _, dnl = weights.endpoint_linearity(array)
    boundaries = np.abs(dnl[31::32])
    assert np.all(boundaries > 0.2)
    assert np.abs(np.delete(dnl, np.arange(31, 1023, 32))).max() < 0.01


def test_wrong_or_garbled_weights_fail():
    with pytest.raises(ValueError):
        weights.endpoint_linearity(IDEAL[:9])
    with pytest.raises(ValueError):
        weights.endpoint_linearity(IDEAL[:9] + [float("nan")])
    with pytest.raises(ValueError):
        weights.endpoint_linearity(IDEAL[:9] + [-512.0])


def test_unit_spread_is_zero_for_exact_units_and_scales():
    units = np.array(weights.UNITS, dtype=float)
    assert weights.unit_sigma(units) == pytest.approx(0.0, abs=1e-12)
    assert weights.unit_sigma(units * 3.7) == pytest.approx(0.0, abs=1e-12)


def test_unit_spread_recovers_the_drawn_sigma():
    rng = np.random.default_rng(7)
    sigma = 0.01
    estimates = []
    for _ in range(400):
        drawn = np.array([rng.normal(1.0, sigma, n).sum() for n in weights.UNITS])
        estimates.append(weights.unit_sigma(drawn) ** 2)
    assert np.sqrt(np.mean(estimates)) == pytest.approx(sigma, rel=0.1)
    assert np.sqrt(np.mean(estimates)) != pytest.approx(2 * sigma, rel=0.1)
