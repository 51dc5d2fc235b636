import math
import subprocess
import sys
from pathlib import Path

import pytest

from hamstim import trim

ROOT = Path(__file__).resolve().parent.parent


def linear(offset, step=64.5e-9, bow=0.0):
    """Electrode current of a trim with a given offset, a step per code and a little curvature."""
    return lambda code: offset + step * code + bow * code * abs(code)


@pytest.mark.parametrize("offset", [-1.3e-6, -200e-9, -20e-9, 0.0, 31e-9, 450e-9, 1.7e-6])
def test_pick_nulls_offsets_of_both_signs(offset):
    code, current, seen = trim.pick(linear(offset))
    assert abs(current) <= 64.5e-9 / 2 + 1e-15
    assert code == round(-offset / 64.5e-9)
    assert len(seen) <= 3


def test_pick_finds_the_best_neighbour_of_a_bent_trim():
    measure = linear(-900e-9, bow=0.4e-9)
    code, current, seen = trim.pick(measure)
    assert abs(current) == min(abs(measure(c)) for c in range(-31, 32))
    assert code in seen


def test_pick_prefers_the_smaller_current_whichever_order_it_was_seen():
    currents = {0: 100e-9, -16: -900e-9, -2: 40e-9, -3: -35e-9}
    assert trim.pick(lambda code: currents[code])[0] == -3
    currents = {0: 100e-9, -16: -900e-9, -2: 35e-9, -3: -40e-9}
    assert trim.pick(lambda code: currents[code])[0] == -2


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


def replay(measure):
    """The codes asked for by next_step() when each is measured as asked, and the chosen code."""
    measured, asked = {}, []
    while True:
        code, chosen = trim.next_step(measured)
        if code is None:
            return asked, chosen
        asked.append(code)
        measured[code] = measure(code)


@pytest.mark.parametrize("offset", [-1.3e-6, -200e-9, 0.0, 31e-9, 1.7e-6])
def test_next_step_is_the_search_of_pick(offset):
    measure = linear(offset, bow=0.3e-9)
    asked, chosen = replay(measure)
    code, _, seen = trim.pick(measure)
    assert chosen == code
    assert asked == list(seen)


def test_next_step_starts_at_zero_and_probes_against_the_offset():
    assert trim.next_step({}) == (0, None)
    assert trim.next_step({0: 250e-9}) == (-16, None)
    assert trim.next_step({0: -250e-9}) == (16, None)
    assert trim.next_step({0: 250e-9, -16: -782e-9}) == (-4, None)
    assert trim.next_step({0: -250e-9, 16: 782e-9}) == (4, None)


def test_next_step_takes_the_verified_estimate_within_half_a_step():
    # 62.5 nA a code from the probe: the estimate -2 is verified at 10 nA, and no neighbour is measured
    assert trim.next_step({0: 100e-9, -16: -900e-9}) == (-2, None)
    assert trim.next_step({0: 100e-9, -16: -900e-9, -2: -10e-9}) == (None, -2)
    assert trim.next_step({0: 100e-9, -16: -900e-9, -2: 31e-9}) == (None, -2)


def test_next_step_prefers_the_smaller_current_whichever_order_it_was_seen():
    measured = {-3: -35e-9, -2: 40e-9, -16: -900e-9, 0: 100e-9}
    assert trim.next_step(measured) == (None, -3)
    measured = {-3: -40e-9, -2: 35e-9, -16: -900e-9, 0: 100e-9}
    assert trim.next_step(measured) == (None, -2)


def test_next_step_walks_on_while_a_neighbour_is_better():
    measured = {0: 100e-9, -16: -900e-9, -2: 90e-9}
    assert trim.next_step(measured) == (-3, None)
    measured[-3] = 60e-9
    assert trim.next_step(measured) == (-4, None)
    measured[-4] = 20e-9
    assert trim.next_step(measured) == (None, -4)
    # the null lies the other way when the estimate overshoots it
    measured = {0: 100e-9, -16: -900e-9, -2: -50e-9}
    assert trim.next_step(measured) == (-1, None)
    measured[-1] = 15e-9
    assert trim.next_step(measured) == (None, -1)


@pytest.mark.parametrize("measured", [{0: 100e-9, 16: -900e-9}, {0: 100e-9, -16: -900e-9, 5: 1e-9},
                                      {0: -100e-9, -16: 900e-9}])
def test_next_step_refuses_a_code_it_did_not_ask_for(measured):
    with pytest.raises(ValueError, match="not asked for"):
        trim.next_step(measured)


@pytest.mark.parametrize("measured", [{0: math.nan}, {0: None}, {0: "100 nA"}, {0: 1e-7, -16: math.inf},
                                      {"0": 1e-7}, {32: 1e-7}, {True: 1e-7}, [(0, 1e-7)], None])
def test_next_step_refuses_garbled_measurements(measured):
    with pytest.raises(ValueError):
        trim.next_step(measured)


def test_next_step_refuses_a_trim_that_moves_the_wrong_way():
    with pytest.raises(trim.WrongWay):
        trim.next_step({0: 300e-9, -16: 400e-9})
    with pytest.raises(trim.WrongWay):
        trim.next_step({0: -300e-9, 16: -300e-9})


def run(capsys, *arguments):
    status = trim.main(list(arguments))
    out, err = capsys.readouterr()
    return status, out, err


def test_command_line_asks_for_the_next_code(capsys):
    assert run(capsys, "0=1.2e-7") == (0, "measure -16\n", "")
    assert run(capsys, "0=-1.2e-7") == (0, "measure 16\n", "")
    assert run(capsys, "0=1.2e-7", "-16=-9.0e-7") == (0, "measure -2\n", "")


def test_command_line_prints_the_trim_code_and_its_current(capsys):
    arguments = ["0=100e-9", "-16=-900e-9", "-2=-10e-9"]
    assert run(capsys, *arguments) == (0, "trim -2 -1e-08\n", "")
    assert run(capsys, *reversed(arguments)) == (0, "trim -2 -1e-08\n", "")
    arguments = ["0=-100e-9", "+16=900e-9", "2=10e-9"]
    assert run(capsys, *arguments) == (0, "trim 2 1e-08\n", "")


@pytest.mark.parametrize("arguments", [[], ["0"], ["0="], ["=1e-7"], ["0=12nA"], ["zero=1e-7"], ["0=1e-7", "1.5=2e-7"],
                                       ["0=nan"], ["0=inf"], ["0=-inf"], ["0=1e-7", "0=2e-7"], ["0=1e-7", "-0=2e-7"],
                                       ["0=1e-7", "32=2e-7"], ["0=1e-7", "16=2e-7"], ["0=1_0"], ["0=0x10"]])
def test_command_line_refuses_a_missing_or_garbled_argument(capsys, arguments):
    status, out, err = run(capsys, *arguments)
    assert status == 2
    assert out == ""
    assert len(err.strip().splitlines()) == 1


def test_command_line_refuses_a_trim_that_moves_the_wrong_way(capsys):
    status, out, err = run(capsys, "0=3e-7", "-16=4e-7")
    assert (status, out) == (1, "")
    assert "wrong way" in err and len(err.strip().splitlines()) == 1


def test_command_line_as_a_module():
    result = subprocess.run([sys.executable, "-m", "hamstim.trim", "0=1.2e-7", "-16=-9.0e-7"], capture_output=True,
                            text=True, cwd=ROOT)
    assert (result.returncode, result.stdout, result.stderr) == (0, "measure -2\n", "")
    result = subprocess.run([sys.executable, "-m", "hamstim.trim", "0=1.2e-7", "-16"], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 2 and result.stdout == "" and len(result.stderr.strip().splitlines()) == 1


def test_the_walk_stops_after_six_codes():
    # a probe far steeper than the codes near zero puts the estimate well short of the null
    measure = lambda code: -900e-9 if code == -16 else 100e-9 + 5e-9 * code  # noqa: E731
    asked, chosen = replay(measure)
    assert asked == [0, -16, -2, -3, -4, -5, -6, -7, -8]
    assert chosen == -8
