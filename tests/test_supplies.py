"""Tests of supply current signs"""

import pytest

from mossplit import supplies


def test_a_delivering_supply_reads_negative_and_counts_positive():
    assert supplies.drawn_amps(-5e-6, "avdd") == pytest.approx(5e-6)
    assert supplies.drawn_amps(3e-10, "vref") == pytest.approx(-3e-10)


def test_a_supply_that_takes_in_current_fails():
    with pytest.raises(ValueError, match="avdd"):
        supplies.drawn_amps(5e-6, "avdd")


def test_power_is_each_current_times_its_own_voltage():
    watts = supplies.power_watts({"avdd": -10e-6, "vref": -2e-6}, {"avdd": 1.8, "vref": 1.2})
    assert watts["avdd"] == pytest.approx(18e-6)
    assert watts["vref"] == pytest.approx(2.4e-6)


def test_power_needs_a_voltage_for_every_reading():
    with pytest.raises(ValueError, match="dvdd"):
        supplies.power_watts({"avdd": -1e-6, "dvdd": -1e-6}, {"avdd": 1.8})
