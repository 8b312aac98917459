"""Tests of the ramp linearity by code density"""

import numpy as np
import pytest

from mossplit import ramp

STEPS_PER_LSB = 32
START = -8.0


def ramp_codes(levels):
    """Codes of a ramp of 1/32 LSB steps through a quantiser with the given transitions."""
    inputs = START + np.arange(int((1032 - START) * STEPS_PER_LSB)) / STEPS_PER_LSB
    return np.searchsorted(levels, inputs, side="right"), inputs


def ideal_levels():
    return np.arange(1, 1024, dtype=float)


def figures(levels):
    codes, inputs = ramp_codes(levels)
    return ramp.endpoint_linearity(ramp.transitions(codes, inputs[0], inputs[1] - inputs[0]))


def test_an_ideal_quantiser_reads_no_error():
    inl, dnl = figures(ideal_levels())
    print(f"ideal: INL {np.abs(inl).max():.4f}, DNL {np.abs(dnl).max():.4f}")
    assert np.abs(inl).max() < 1 / STEPS_PER_LSB
    assert np.abs(dnl).max() < 1 / STEPS_PER_LSB


def test_a_bump_of_half_an_lsb_reads_as_such():
    levels = ideal_levels()
    levels[299:310] += 0.5
    inl, dnl = figures(levels)
    print(f"bump: INL {inl[299]:.3f}, DNL {dnl[298]:.3f} and {dnl[309]:.3f}")
    assert inl[299:310] == pytest.approx(np.full(11, 0.5), abs=0.05)
    assert dnl[298] == pytest.approx(0.5, abs=0.05)
    assert dnl[309] == pytest.approx(-0.5, abs=0.05)
    assert np.abs(inl).max() == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("first, second", [(-0.7, 0.4), (0.4, -0.7)])
def test_the_worst_transition_is_found_in_either_order(first, second):
    levels = ideal_levels()
    levels[200] += first
    levels[800] += second
    inl, _ = figures(levels)
    print(f"errors {first} and {second}: INL {np.abs(inl).max():.3f}")
    assert np.abs(inl).max() == pytest.approx(0.7, abs=0.05)


def test_a_gain_error_drops_out_of_the_endpoint_fit():
    inl, dnl = figures(ideal_levels() * 0.99 + 3.0)
    assert np.abs(inl).max() < 1 / STEPS_PER_LSB
    assert np.abs(dnl).max() < 1.5 / STEPS_PER_LSB


def test_a_missing_code_fails():
    levels = ideal_levels()
    levels[500] = levels[501]
    codes, inputs = ramp_codes(levels)
    with pytest.raises(ValueError, match="missing"):
        ramp.transitions(codes, inputs[0], inputs[1] - inputs[0])


@pytest.mark.parametrize("damage", ["short", "range", "ends", "floats", "step"])
def test_a_garbled_ramp_fails(damage):
    codes, inputs = ramp_codes(ideal_levels())
    step = inputs[1] - inputs[0]
    if damage == "short":
        codes = codes[:1000]
    elif damage == "range":
        codes = codes.copy()
        codes[5] = 1024
    elif damage == "ends":
        codes = codes[codes < 1023]
    elif damage == "floats":
        codes = codes.astype(float)
    else:
        step = 0.0
    print(f"garbled ramp: {damage}")
    with pytest.raises(ValueError):
        ramp.transitions(codes, inputs[0], step)


def test_unreached_codes_counts_the_ends_that_fall_outside_the_range():
    # a gain of 0.3 % and an offset of -1.25 LSB, read over 0.5 to 1023.5
    levels = ideal_levels() * 1.003 - 1.25
    codes, inputs = ramp_codes(levels)
    lost = ramp.unreached_codes(codes, inputs, 0.5, 1023.5)
    print(f"unreached: {lost.tolist()}")
    assert lost.tolist() == [0, 1022, 1023]


def test_unreached_codes_sees_a_missing_code_inside():
    levels = ideal_levels()
    levels[500] = levels[499]
    codes, inputs = ramp_codes(levels)
    assert ramp.unreached_codes(codes, inputs, START, 1031.0).tolist() == [500]


def test_unreached_codes_refuses_a_ramp_short_of_the_range():
    codes, inputs = ramp_codes(ideal_levels())
    with pytest.raises(ValueError):
        ramp.unreached_codes(codes, inputs, START - 1.0, 1023.5)
    with pytest.raises(ValueError):
        ramp.unreached_codes(codes[:-1], inputs, 0.0, 1023.5)
