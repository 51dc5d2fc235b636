import math

import pytest

from hamstim import trim


def linear(offset, step=64.5e-9, bow=0.0):
    """Electrode current of a trim with a given offset, a step per code and a little curvature."""
    return lambda code: offset + step * code + bow * code * abs(code)


@pytest.mark.parametrize("offset", [-1.3e-6, -200e-9, -20e-9, 0.0, 31e-9, 450e-9, 1.7e-6])
def test_pick_nulls_offsets_of_both_signs(offset):
    code, current, _ = trim.pick(linear(offset))
    assert abs(current) <= 64.5e-9 / 2 + 1e-15
    assert code == round(-offset / 64.5e-9)


def test_pick_finds_the_best_neighbour_of_a_bent_trim():
    measure = linear(-900e-9, bow=0.4e-9)
    code, current, seen = trim.pick(measure)
    assert abs(current) == min(abs(measure(c)) for c in range(-31, 32))
    assert code in seen


def test_pick_prefers_the_smaller_current_whichever_order_it_was_seen():
    currents = {0: 100e-9, -16: -900e-9, -2: -10e-9, -1: 12e-9, -3: -60e-9}
    assert trim.pick(lambda code: currents[code])[0] == -2
    currents = {0: 100e-9, -16: -900e-9, -2: 12e-9, -1: -10e-9, -3: 60e-9}
    assert trim.pick(lambda code: currents[code])[0] == -1


def test_pick_stops_at_the_end_of_the_range():
    code, _, _ = trim.pick(linear(-5e-6))
    assert code == 31


def test_pick_refuses_a_trim_that_moves_the_wrong_way():
    with pytest.raises(ValueError):
        trim.pick(linear(300e-9, step=-64.5e-9))


@pytest.mark.parametrize("bad", [math.nan, None, "12 nA", math.inf])
def test_pick_fails_on_a_missing_or_garbled_current(bad):
    with pytest.raises(ValueError):
        trim.pick(lambda code: bad if code else 100e-9)


@pytest.mark.parametrize("code, expected", [(0, [0, 0, 0, 0, 0, 0]), (5, [0, 0, 0, 1, 0, 1]),
                                            (-5, [1, 0, 0, 1, 0, 1]), (31, [0, 1, 1, 1, 1, 1]), (-16, [1, 1, 0, 0, 0, 0])])
def test_bits_are_sign_and_magnitude(code, expected):
    assert trim.bits(code) == expected


@pytest.mark.parametrize("code", [32, -32, 1.5])
def test_bits_refuse_codes_out_of_range(code):
    with pytest.raises(ValueError):
        trim.bits(code)


def single_bits(step, zero=0.0, weights=None):
    weights = weights or {}
    currents = {0: zero}
    for code in trim.weight_codes():
        currents[code] = zero + weights.get(code, step * code)
    return currents


def test_steps_of_an_even_trim():
    near, least = trim.steps(single_bits(64.5e-9, zero=-300e-9))
    assert near == pytest.approx(64.5e-9)
    assert least == pytest.approx(64.5e-9)


def test_steps_see_a_bit_of_twice_its_weight():
    near, least = trim.steps(single_bits(64.5e-9, weights={4: 8 * 64.5e-9}))
    # 3 to 4 rises by 5 units, 7 to 8 falls back by 3
    assert near == pytest.approx(5 * 64.5e-9)
    assert least == pytest.approx(-3 * 64.5e-9)


def test_steps_see_a_swapped_sign_mirror():
    currents = single_bits(64.5e-9)
    for code in trim.weight_codes():
        if code < 0:
            currents[code] = -currents[code]
    near, least = trim.steps(currents)
    assert least == pytest.approx(-64.5e-9)
    assert near == pytest.approx(64.5e-9)


def test_steps_of_unequal_sides_in_both_orders():
    wide = single_bits(64.5e-9, weights={-1: -90e-9})
    assert trim.steps(wide)[0] == pytest.approx(90e-9)
    wide = single_bits(64.5e-9, weights={1: 90e-9})
    assert trim.steps(wide)[0] == pytest.approx(90e-9)


@pytest.mark.parametrize("bad", [math.nan, None, "64 nA"])
def test_steps_fail_on_a_garbled_current(bad):
    currents = single_bits(64.5e-9)
    currents[-4] = bad
    with pytest.raises(ValueError):
        trim.steps(currents)


def test_steps_fail_on_a_missing_bit():
    currents = single_bits(64.5e-9)
    del currents[16]
    with pytest.raises(ValueError):
        trim.steps(currents)
