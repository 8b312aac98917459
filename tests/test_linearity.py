"""Tests of the DC linearity measurement"""

import math

import pytest

from mossplit import linearity

VREF = 1.2
LSB = linearity.lsb_volts(VREF)


def converter(gain=1.0, offset=0.0, bow=None):
    """An ideal quantiser with gain, offset in LSB and an optional bump of (code, size)."""
    def convert(inputs):
        codes = []
        for value in inputs:
            exact = value / LSB * gain + 512 + offset
            if bow is not None and abs(exact - bow[0]) < 3:
                exact += bow[1]
            codes.append(min(max(math.floor(exact), 0), linearity.LAST_CODE))
        return codes
    return convert


def brackets(width_lsb=12):
    first, last = linearity.ideal_transitions(VREF)
    return {1: (first - width_lsb * LSB / 2, first + width_lsb * LSB / 2),
            linearity.LAST_CODE: (last - width_lsb * LSB / 2, last + width_lsb * LSB / 2)}


def test_lsb_and_ideal_transitions():
    assert LSB == pytest.approx(2.34375e-3)
    first, last = linearity.ideal_transitions(VREF)
    assert first == pytest.approx(-1.2 + LSB)
    assert last == pytest.approx(1.2 - LSB)


def test_search_finds_both_ends_to_an_eighth():
    found = linearity.search_transitions(converter(gain=0.99, offset=1.5), brackets(), LSB / 8)
    assert found[1] == pytest.approx((1 - 512 - 1.5) * LSB / 0.99, abs=LSB / 8)
    assert found[1023] == pytest.approx((1023 - 512 - 1.5) * LSB / 0.99, abs=LSB / 8)


def test_offset_and_gain_error_have_their_sign_and_size():
    gain, offset = 0.98, 2.5
    found = linearity.search_transitions(converter(gain, offset), brackets(60), LSB / 8)
    line = linearity.EndpointLine(found[1], found[1023], VREF)
    assert line.offset_lsb() == pytest.approx(-offset / gain, abs=0.15)
    assert line.gain_error_lsb() == pytest.approx(1022 / gain - 1022, abs=0.15)


def test_search_widens_a_bracket_that_misses():
    first, _ = linearity.ideal_transitions(VREF)
    found = linearity.search_transitions(converter(), {1: (first + 5 * LSB, first + 9 * LSB)}, LSB / 8)
    assert found[1] == pytest.approx(first, abs=LSB / 8)


def test_search_rejects_a_wrong_count_of_codes():
    with pytest.raises(ValueError):
        linearity.search_transitions(lambda inputs: [0], brackets(), LSB / 8)


def test_search_fails_when_it_cannot_converge():
    with pytest.raises(RuntimeError):
        linearity.search_transitions(lambda inputs: [0] * len(inputs), brackets(), LSB / 8, max_rounds=3)


def test_line_places_code_centres():
    line = linearity.EndpointLine(-1.0, 1.0, VREF)
    assert line.centre(1) == pytest.approx(-1.0 + 0.5 * 2.0 / 1022)
    assert line.centre(1022) == pytest.approx(1.0 - 0.5 * 2.0 / 1022)
    with pytest.raises(ValueError):
        linearity.EndpointLine(1.0, -1.0, VREF)


def test_spread_codes():
    codes = linearity.spread_codes(17)
    assert len(codes) == 17
    assert codes[0] == 8 and codes[-1] == 1015
    with pytest.raises(ValueError):
        linearity.spread_codes(1)


def measure(convert, spread=None):
    found = linearity.search_transitions(convert, brackets(), LSB / 8)
    line = linearity.EndpointLine(found[1], found[1023], VREF)
    codes = linearity.spread_codes(17)
    placed = linearity.placed_inputs(line, codes) if spread is None else linearity.placed_inputs(line, codes, spread)
    return linearity.inl_figure(placed, convert([v for _, v in placed]))


def test_inl_of_an_ideal_converter_is_zero():
    assert measure(converter(gain=0.98, offset=0.7)) == 0


@pytest.mark.parametrize("size, figure", [(0.9, 1), (1.4, 2), (-1.4, 2), (-0.9, 1)])
def test_inl_catches_a_bump_between_one_and_one_and_a_half(size, figure):
    code = linearity.spread_codes(17)[8]
    assert measure(converter(bow=(code, size))) == figure


def test_the_spread_of_three_eighths_tells_a_bump_of_1_2_lsb_from_one():
    code = linearity.spread_codes(17)[8]
    assert measure(converter(bow=(code, 1.2))) == 2
    assert measure(converter(bow=(code, 1.2)), spread=3 / 16) == 1


def test_inl_worst_is_found_in_either_order():
    placed = [(100, 0.0), (200, 0.0)]
    assert linearity.inl_figure(placed, [102, 200]) == 2
    assert linearity.inl_figure(placed, [100, 197]) == 3


def test_inl_rejects_missing_codes():
    with pytest.raises(ValueError):
        linearity.inl_figure([(100, 0.0), (200, 0.0)], [100])
    with pytest.raises(ValueError):
        linearity.inl_figure([(100, 0.0)], [None])
    with pytest.raises(ValueError):
        linearity.inl_figure([], [])


def flicker(band_lsb):
    """An ideal quantiser whose first transition flips codes over a narrow band."""
    ideal = converter()
    first, _ = linearity.ideal_transitions(VREF)

    def convert(inputs):
        codes = ideal(inputs)
        for index, value in enumerate(inputs):
            offset = (value - first) / LSB
            if 0 <= offset < band_lsb:
                codes[index] = 0 if int(offset * 1000) % 2 else 1
        return codes
    return convert


def test_search_accepts_a_crossover_finer_than_its_resolution():
    crossovers = {}
    found = linearity.search_transitions(flicker(0.2), brackets(), LSB / 8, probes_per_end=6,
                                         crossovers=crossovers)
    assert found[1] == pytest.approx(linearity.ideal_transitions(VREF)[0], abs=LSB / 8)
    assert 0 < crossovers[1] <= LSB / 4


def test_search_rejects_a_crossover_wider_than_its_resolution():
    ideal = converter()
    first, _ = linearity.ideal_transitions(VREF)

    # an island of code 1 from 3 to 1 LSB below the true transition
    def island(inputs):
        codes = ideal(inputs)
        return [1 if -3 <= (v - first) / LSB < -1 else c for v, c in zip(inputs, codes)]
    with pytest.raises(ValueError, match="not monotonic"):
        linearity.search_transitions(island, brackets(), LSB / 8, probes_per_end=6)
