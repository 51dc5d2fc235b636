import math

import numpy
import pytest

from hamstim import model


def test_window_mean_of_a_ramp_and_a_step():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    assert model.window_mean(times, [0.0, 1.0, 2.0, 3.0], 0.5e-6, 2.5e-6) == pytest.approx(1.5)
    assert model.window_mean(times, [0.0, 0.0, 4.0, 4.0], 2e-6, 3e-6) == pytest.approx(4.0)
    assert model.window_mean(times, [0.0, 0.0, 4.0, 4.0], 0.0, 2e-6) == pytest.approx(1.0)


@pytest.mark.parametrize("times, values, window", [
    ([], [], (0, 1)),
    ([0.0, 1.0], [1.0, math.nan], (0, 1)),
    ([0.0, 1.0, 2.0], [1.0, 2.0], (0, 1)),
    ([0.0, 2.0, 1.0], [1.0, 2.0, 3.0], (0, 1)),
    ([0.0, 1.0], [1.0, 2.0], (0.5, 1.5)),
])
def test_window_mean_refuses_a_bad_waveform(times, values, window):
    with pytest.raises(ValueError):
        model.window_mean(times, values, *window)


@pytest.mark.parametrize("offset, step, bow", [(-1.2e-6, 64e-9, 0.0), (0.4e-6, 70e-9, 2e-12), (30e-9, 60e-9, -3e-12)])
def test_offset_recovers_step_and_curvature(offset, step, bow):
    currents = {code: offset + step * code + bow * code * code for code in (-16, 0, 16)}
    fit = model.offset(currents)
    assert fit["offset"] == pytest.approx(offset)
    assert fit["trim_step"] == pytest.approx(step)
    assert fit["trim_bow"] == pytest.approx(bow, abs=1e-18)


def test_offset_refuses_a_missing_or_garbled_current():
    with pytest.raises(KeyError):
        model.offset({0: 1e-9, 16: 2e-9})
    with pytest.raises(ValueError):
        model.offset({-16: 1e-9, 0: math.inf, 16: 2e-9})


def shape(volts, slope, edge, knee):
    volts = numpy.asarray(volts)
    return (1 + slope * volts) * (1 - numpy.exp(-numpy.maximum(volts - edge, 0) / knee))


@pytest.mark.parametrize("side", ["cath", "anod"])
def test_compliance_shape_recovers_a_knee_on_either_side(side):
    sign = 1 if side == "cath" else -1
    volts = numpy.array([0.0, -0.4, -0.7, -0.85, -0.95, -1.05]) * sign
    truth = shape(sign * volts, 0.002, -1.15, 0.06) / shape(0.0, 0.002, -1.15, 0.06)
    fit = model.compliance_shape(volts, truth, side)
    assert fit[f"slope_{side}"] == pytest.approx(0.002, abs=2e-5)
    assert fit[f"edge_{side}"] == pytest.approx(-1.15 * sign, abs=2e-3)
    assert fit[f"knee_{side}"] == pytest.approx(0.06, rel=2e-2)
    assert fit[f"fit_error_{side}"] < 1e-6


def test_compliance_shape_refuses_too_few_points_or_a_wrong_side():
    with pytest.raises(ValueError):
        model.compliance_shape([0.0, -0.5, -1.0], [1.0, 0.99, 0.9], "cath")
    with pytest.raises(ValueError):
        model.compliance_shape([0.0, 0.4, 0.7, 0.9], [1.0, 1.0, 0.99, 0.9], "both")


def test_gain_and_droop_from_three_codes():
    gain, droop, at_ret = 1.004, 0.01, 0.9995
    currents = {code: gain * model.LSB * code * (1 + droop * (63 - code) / 63) * at_ret for code in (63, 32, 16)}
    fit = model.gain(currents, at_ret, "cath")
    assert fit["gain_cath"] == pytest.approx(gain)
    assert fit["droop_cath"] == pytest.approx(droop)


def test_gain_refuses_a_missing_full_scale_or_a_wrong_sign():
    with pytest.raises(ValueError):
        model.gain({32: 1e-3, 16: 0.5e-3}, 1.0, "anod")
    with pytest.raises(ValueError):
        model.gain({63: -2e-3, 32: -1e-3}, 1.0, "anod")


def test_card_lists_every_parameter():
    line = model.card({"gain_cath": 1.001, "offset": -5e-8})
    assert line.startswith(".model hamstim_fit hamstim_model ")
    assert "gain_cath=1.001" in line and "offset=-5e-08" in line


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_edge_lag_of_first_order_edges_in_either_phase(sign):
    times = numpy.linspace(0, 3e-6, 30001)
    offset, level = 40e-9, sign * 2e-3
    rising = numpy.where(times < 1e-6, 0.0, level * (1 - numpy.exp(-(times - 1e-6) / 60e-9))) - offset
    falling = numpy.where(times < 1e-6, level, level * numpy.exp(-(times - 1e-6) / 20e-9)) - offset
    assert model.edge_lag(times, rising, offset, level, 1e-6, 1.5e-6, rising=True) == pytest.approx(60e-9, rel=1e-3)
    assert model.edge_lag(times, falling, offset, level, 1e-6, 1.5e-6, rising=False) == pytest.approx(20e-9, rel=1e-3)


def test_edge_lag_refuses_an_edge_the_wrong_way():
    times = numpy.linspace(0, 2e-6, 201)
    with pytest.raises(ValueError):
        model.edge_lag(times, numpy.full(201, 2.1e-3), 0.0, 2e-3, 0.5e-6, 1e-6, rising=True)
