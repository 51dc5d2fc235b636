import functools
import math

import numpy as np
import pytest

from hamstim import harmonics

QUIESCENT = 4e-6
BETA = 8.0
DBETA = 0.3

# the currents lie far below approx's default absolute tolerance of 1e-12, which would pass anything
approx = functools.partial(pytest.approx, abs=0)


def push_pull(dbeta=DBETA, beta=BETA):
    return lambda inputs: harmonics.push_pull(inputs, beta, dbeta, QUIESCENT)


def cosine_drive(amplitude, samples=1024, dbeta=DBETA):
    inputs = amplitude * np.cos(2 * np.pi * np.arange(samples) / samples)
    return push_pull(dbeta)(inputs)


# closed forms against the measurement

@pytest.mark.parametrize("dbeta", [DBETA, -DBETA])
@pytest.mark.parametrize("ratio", [0.01, 0.1, 1, 3, 100, 1e4])
def test_measurement_matches_the_closed_forms(ratio, dbeta):
    shift, second = harmonics.drive(push_pull(dbeta), ratio * QUIESCENT)
    expected = harmonics.closed_form(ratio * QUIESCENT, dbeta, QUIESCENT)
    assert shift == approx(expected[0], rel=1e-8)
    assert second == approx(expected[1], rel=1e-8)
    assert math.copysign(1, shift) == math.copysign(1, second) == math.copysign(1, dbeta)


def test_closed_forms_at_typed_values():
    # mean less 1 and cos(2*w*t) coefficient of sqrt(x^2*cos^2/4 + 1) at x = 3, by mpmath quadrature at 40 digits
    shift, second = harmonics.closed_form(3.0, 1.0, 1.0)
    assert shift == approx(0.43027985061113394, rel=1e-12)
    assert second == approx(0.397228387058787, rel=1e-12)


@pytest.mark.parametrize("ratio", [1e-3, 1e-2])
def test_small_drive_gives_the_square_law(ratio):
    amplitude = ratio * QUIESCENT
    square_law = DBETA * amplitude ** 2 / (16 * QUIESCENT)
    for value in harmonics.closed_form(amplitude, DBETA, QUIESCENT) + harmonics.drive(push_pull(), amplitude):
        assert value == approx(square_law, rel=10 * ratio ** 2)


def test_large_drive_gives_the_linear_law():
    amplitude = 1e6 * QUIESCENT
    for shift, second in [harmonics.closed_form(amplitude, DBETA, QUIESCENT), harmonics.drive(push_pull(), amplitude)]:
        assert shift == approx(DBETA * amplitude / math.pi, rel=1e-5)
        assert second == approx(2 * DBETA * amplitude / (3 * math.pi), rel=1e-5)


def test_closed_form_is_even_in_the_drive():
    assert harmonics.closed_form(-2e-6, DBETA, QUIESCENT) == harmonics.closed_form(2e-6, DBETA, QUIESCENT)
    assert harmonics.closed_form(0.0, DBETA, QUIESCENT) == (0.0, 0.0)


def test_the_odd_term_adds_nothing():
    plain = harmonics.drive(push_pull(beta=0.0), 5e-6)
    for beta in (BETA, -BETA):
        assert harmonics.drive(push_pull(beta=beta), 5e-6) == approx(plain, rel=1e-9, abs=1e-18)


def test_sampled_transfer_matches_the_closed_forms():
    inputs = np.linspace(-13e-6, 13e-6, 4001)
    shift, second = harmonics.drive_table(inputs, push_pull()(inputs), 12e-6)
    expected = harmonics.closed_form(12e-6, DBETA, QUIESCENT)
    assert shift == approx(expected[0], rel=1e-5)
    assert second == approx(expected[1], rel=1e-5)


# phase convention

def test_known_signal():
    phase = 2 * np.pi * np.arange(64) / 64
    values = 0.25 + 3 * np.cos(phase) - 0.5 * np.cos(2 * phase) + 0.7 * np.sin(2 * phase) + 0.1 * np.cos(5 * phase)
    mean, second = harmonics.measure(values)
    assert mean == approx(0.25, abs=1e-12)
    assert second == approx(-0.5, abs=1e-12)


def test_sine_drive_gives_the_opposite_sign():
    samples = 1024
    inputs = 5e-6 * np.sin(2 * np.pi * np.arange(samples) / samples)
    cosine = harmonics.measure(cosine_drive(5e-6, samples))
    sine = harmonics.measure(push_pull()(inputs))
    assert sine[0] == approx(cosine[0], rel=1e-12)
    assert sine[1] == approx(-cosine[1], rel=1e-12)


def test_shifted_and_reversed_waveforms():
    values = cosine_drive(5e-6)
    mean, second = harmonics.measure(values)
    assert harmonics.measure(np.roll(values, 256))[1] == approx(-second, rel=1e-12)
    assert harmonics.measure(np.roll(values, 512))[1] == approx(second, rel=1e-12)
    assert harmonics.measure(np.roll(values[::-1], 1))[1] == approx(second, rel=1e-12)
    assert harmonics.measure(np.roll(values, 512))[0] == approx(mean, rel=1e-12)


def test_several_periods():
    values = cosine_drive(5e-6)
    assert harmonics.measure(np.tile(values, 3), periods=3) == approx(harmonics.measure(values), rel=1e-12)


def test_timed_waveform_takes_its_phase_from_the_time_axis():
    period = 1e-3
    times = 2.25 * period + period / 512 * np.arange(1025)
    values = harmonics.push_pull(5e-6 * np.cos(2 * np.pi * times / period), BETA, DBETA, QUIESCENT)
    reference = harmonics.measure(cosine_drive(5e-6))
    # the last sample repeats the first one's phase and is dropped
    assert harmonics.measure_timed(times, values, period) == approx(reference, rel=1e-9)
    assert harmonics.measure_timed(times[:-1], values[:-1], period) == approx(reference, rel=1e-9)
    # the first sample lies a quarter period after a multiple of the period
    _, second = harmonics.measure(values[:-1], periods=2)
    assert second == approx(-reference[1], rel=1e-9)


# refusals

@pytest.mark.parametrize("values", [None, [], [math.nan] * 16, [1.0] * 15 + [math.inf], ["a"] * 16, [None] * 16,
                                    np.ones((2, 16)), [1.0] * 7])
def test_measure_refuses_a_missing_or_garbled_waveform(values):
    with pytest.raises(ValueError):
        harmonics.measure(values)


@pytest.mark.parametrize("periods", [0, -1, 1.5, True, None, 3])
def test_measure_refuses_a_bad_period_count(periods):
    with pytest.raises(ValueError):
        harmonics.measure(np.ones(16), periods=periods)


def timed(count=64, period=1.0):
    times = period / count * np.arange(count)
    return times, np.cos(2 * np.pi * times / period) ** 2


@pytest.mark.parametrize("change", ["nudged", "partial", "short", "length", "falling", "period", "nan", "none"])
def test_measure_timed_refuses_a_bad_time_axis(change):
    times, values, period = *timed(), 1.0
    if change == "nudged":
        times[20] += 0.1 * (times[1] - times[0])
    elif change == "partial":
        times, values = times[:50], values[:50]
    elif change == "short":
        times, values, period = times[:7], values[:7], 7 / 64
    elif change == "length":
        values = values[:-1]
    elif change == "falling":
        times = times[::-1]
    elif change == "period":
        period = 0.0
    elif change == "nan":
        period = math.nan
    elif change == "none":
        times = None
    with pytest.raises(ValueError):
        harmonics.measure_timed(times, values, period)


@pytest.mark.parametrize("transfer", [lambda inputs: inputs * math.nan, lambda inputs: inputs[:-1],
                                      lambda inputs: None, lambda inputs: np.ones(4)])
def test_drive_refuses_a_bad_transfer(transfer):
    with pytest.raises(ValueError):
        harmonics.drive(transfer, 1e-6)


@pytest.mark.parametrize("amplitude", [math.nan, math.inf, None, "1e-6"])
def test_drive_refuses_a_bad_amplitude(amplitude):
    with pytest.raises(ValueError):
        harmonics.drive(push_pull(), amplitude)
    with pytest.raises(ValueError):
        harmonics.closed_form(amplitude, DBETA, QUIESCENT)


@pytest.mark.parametrize("change", ["narrow", "unsorted", "nan", "length"])
def test_drive_table_refuses_a_bad_table(change):
    inputs = np.linspace(-2e-6, 2e-6, 101)
    outputs = push_pull()(inputs)
    if change == "narrow":
        inputs = inputs / 2
    elif change == "unsorted":
        inputs = inputs[::-1]
    elif change == "nan":
        outputs[50] = math.nan
    elif change == "length":
        outputs = outputs[:-1]
    with pytest.raises(ValueError):
        harmonics.drive_table(inputs, outputs, 1.5e-6)


@pytest.mark.parametrize("quiescent", [0.0, -1e-6, math.nan])
def test_closed_form_refuses_a_bad_quiescent_current(quiescent):
    with pytest.raises(ValueError):
        harmonics.closed_form(1e-6, DBETA, quiescent)
