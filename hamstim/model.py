"""Parameters of the Verilog-A model (model/hamstim.va) from block runs of the transistor netlist."""

import math

import numpy
from scipy.optimize import least_squares

LSB = 2e-3 / 63
FULL = 63
TRIM_PROBE = 16


def finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"model fit: {name} is not a finite number ({value!r})")
    return float(value)


def window_mean(times, values, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal, with both ends interpolated."""
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    if times.size < 2 or times.shape != values.shape or not numpy.all(numpy.isfinite(values)):
        raise ValueError("model fit: the waveform is empty, ragged or not finite")
    if numpy.any(numpy.diff(times) < 0):
        raise ValueError("model fit: the time axis runs backwards")
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"model fit: window {start:g} to {stop:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    inside = (times > start) & (times < stop)
    grid = numpy.concatenate(([start], times[inside], [stop]))
    level = numpy.interp(grid, times, values)
    return float(numpy.sum((level[1:] + level[:-1]) * numpy.diff(grid)) / 2 / (stop - start))


def edge_lag(times, values, offset, settled, edge, span, rising):
    """Charge an edge takes from (rising) or adds to (falling) a phase, as a time at the settled current.

    values + offset is the phase current, settled + offset its settled level, edge the time from which the span
    is integrated."""
    if not math.isfinite(settled) or settled == 0:
        raise ValueError("model fit: no settled phase current to scale an edge by")
    fraction = window_mean(times, (numpy.asarray(values, float) + offset) / settled, edge, edge + span)
    lag = span * (1 - fraction) if rising else span * fraction
    if lag <= 0:
        raise ValueError(f"model fit: an edge lag of {lag * 1e9:.2f} ns cannot be a first-order lag")
    return float(lag)


def offset(currents):
    """offset, trim_step and trim_bow from the zero-amplitude current at trim codes -16, 0 and +16:
    I(t) = offset + trim_step * t + trim_bow * t^2."""
    low, zero, high = (finite(f"current at trim {code}", currents[code]) for code in (-TRIM_PROBE, 0, TRIM_PROBE))
    return {"offset": zero,
            "trim_step": (high - low) / (2 * TRIM_PROBE),
            "trim_bow": (high + low - 2 * zero) / (2 * TRIM_PROBE ** 2)}


def compliance_shape(volts, ratios, side):
    """slope, edge and knee of r(v) = (1 + s v) (1 - exp(-(v - edge) / knee)) for the cathodic side (v below RET),
    mirrored for the anodic side, fitted to the current at ELEC - RET = v over the current at v = 0."""
    volts = numpy.asarray([finite("compliance voltage", v) for v in volts])
    ratios = numpy.asarray([finite("compliance ratio", r) for r in ratios])
    if volts.size < 4 or volts.size != ratios.size:
        raise ValueError("model fit: at least four compliance points are needed")
    if side not in ("cath", "anod"):
        raise ValueError(f"model fit: no side {side!r}")
    sign = 1.0 if side == "cath" else -1.0
    headroom = sign * volts

    def shape(p, x):
        slope, edge, knee = p
        return (1 + slope * x) * (1 - numpy.exp(-numpy.maximum(x - edge, 0) / knee))

    def residual(p):
        return shape(p, headroom) / shape(p, 0.0) - ratios

    fit = least_squares(residual, [0.0, -1.3, 0.05], bounds=([-0.5, -3.0, 0.003], [0.5, -0.3, 0.5]),
                        x_scale=[0.01, 0.1, 0.01])
    if not fit.success:
        raise ValueError(f"model fit: compliance fit of the {side} side failed ({fit.message})")
    slope, edge, knee = fit.x
    error = float(numpy.max(numpy.abs(fit.fun)))
    # the model writes the anodic side with the sign of v turned, so its slope and edge come back mirrored
    return {f"slope_{side}": float(slope), f"edge_{side}": float(sign * edge), f"knee_{side}": float(knee),
            f"fit_error_{side}": error, f"at_ret_{side}": float(shape(fit.x, 0.0))}


def gain(codes_currents, at_ret, side):
    """gain at full scale and its droop towards code 0 from the phase current magnitude at a few codes:
    I(c) = gain * LSB * c * (1 + droop * (63 - c) / 63) * at_ret."""
    if FULL not in codes_currents or len(codes_currents) < 2:
        raise ValueError("model fit: the gain needs full scale and at least one more code")
    full = finite("full-scale current", codes_currents[FULL]) / (LSB * FULL * at_ret)
    if full <= 0:
        raise ValueError(f"model fit: {side} full-scale current has the wrong sign")
    lower = [code for code in codes_currents if code != FULL]
    excess = numpy.array([finite(f"current at code {code}", codes_currents[code]) / (full * LSB * code * at_ret) - 1
                          for code in lower])
    weight = numpy.array([(FULL - code) / FULL for code in lower])
    droop = float(numpy.dot(weight, excess) / numpy.dot(weight, weight))
    return {f"gain_{side}": full, f"droop_{side}": droop}


def card(parameters, name="hamstim_fit"):
    """A .model line of the Verilog-A model."""
    values = " ".join(f"{key}={parameters[key]:.9g}" for key in sorted(parameters))
    return f".model {name} hamstim_model {values}\n"
