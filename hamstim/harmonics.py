"""DC shift and second harmonic of a periodic waveform, and their closed forms for the push-pull transfer."""

import math
import numbers

import numpy as np
from scipy.special import ellipe, ellipk, hyp2f1

SAMPLES = 1 << 14
LEAST = 8
STEP_TOLERANCE = 1e-6
SERIES_BELOW = 1e-3


def _samples(values, name="waveform"):
    if values is None:
        raise ValueError(f"no {name}")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty row of samples, not of shape {array.shape}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} holds {bad.size} non-finite samples, the first at index {bad[0]}")
    return array


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def measure(values, periods=1):
    """(mean, second) of samples taken uniformly over exactly `periods` whole periods, the end point left out.

    second is the coefficient of cos(2*w*t), with t = 0 at the first sample. A drive x*cos(w*t) into a transfer
    that curves upwards gives a positive second harmonic, and a drive x*sin(w*t) a negative one of the same size.
    """
    array = _samples(values)
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods must be a positive whole number, not {periods!r}")
    if array.size < LEAST * periods:
        raise ValueError(f"{array.size} samples over {periods} periods, fewer than {LEAST} a period")
    phase = 2 * np.pi * periods * np.arange(array.size) / array.size
    return float(array.mean()), float(2 * np.mean(array * np.cos(2 * phase)))


def measure_timed(times, values, period):
    """(mean, second) of a uniformly sampled waveform over whole periods, as measure() gives them, but with the
    phase taken from the time axis: second is the coefficient of cos(2*w*t) at the times given.

    The last sample may repeat the phase of the first (a transient's end point), in which case it is dropped.
    """
    times = _samples(times, "time axis")
    values = _samples(values)
    period = _real(period, "period")
    if times.size != values.size:
        raise ValueError(f"{times.size} times for {values.size} samples")
    if period <= 0:
        raise ValueError(f"period must be positive, not {period!r}")
    if times.size < 2:
        raise ValueError("one sample holds no period")

    step = (times[-1] - times[0]) / (times.size - 1)
    if step <= 0 or np.any(np.abs(np.diff(times) - step) > STEP_TOLERANCE * step):
        raise ValueError("the time axis is not uniform and rising")

    for kept in (times.size, times.size - 1):
        cycles = kept * step / period
        if round(cycles) >= 1 and abs(cycles - round(cycles)) <= STEP_TOLERANCE * cycles:
            count = kept
            break
    else:
        raise ValueError(f"the samples span {times.size * step / period:.6g} periods, not a whole number")
    times, values = times[:count], values[:count]
    periods = round(count * step / period)
    if count < LEAST * periods:
        raise ValueError(f"{count} samples over {periods} periods, fewer than {LEAST} a period")

    phase = 2 * np.pi * times / period
    return float(values.mean()), float(2 * np.mean(values * np.cos(2 * phase)))


def drive(transfer, amplitude, samples=SAMPLES):
    """(shift, second) of transfer(amplitude*cos(w*t)) over one period of `samples` points.

    shift is the mean output less transfer(0), and second the coefficient of cos(2*w*t). transfer takes a numpy
    array of inputs and returns the outputs.
    """
    amplitude = _real(amplitude, "amplitude")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < LEAST:
        raise ValueError(f"samples must be a whole number of at least {LEAST}, not {samples!r}")
    inputs = amplitude * np.cos(2 * np.pi * np.arange(samples) / samples)
    outputs = _samples(transfer(inputs), "transfer output")
    zero = _samples(transfer(np.zeros(1)), "transfer output at zero")
    if outputs.shape != inputs.shape or zero.shape != (1,):
        raise ValueError(f"the transfer returned {outputs.size} outputs for {inputs.size} inputs")
    mean, second = measure(outputs)
    return mean - float(zero[0]), second


def drive_table(inputs, outputs, amplitude, samples=SAMPLES):
    """drive() on a transfer sampled as (inputs, outputs), interpolated linearly, so its accuracy is the table's."""
    inputs = _samples(inputs, "transfer inputs")
    outputs = _samples(outputs, "transfer outputs")
    amplitude = _real(amplitude, "amplitude")
    if inputs.size != outputs.size or inputs.size < 2:
        raise ValueError(f"{inputs.size} transfer inputs for {outputs.size} outputs")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the transfer inputs do not rise strictly")
    if inputs[0] > -abs(amplitude) or inputs[-1] < abs(amplitude):
        raise ValueError(f"the transfer spans {inputs[0]:.4g} to {inputs[-1]:.4g}, "
                         f"short of the drive of +-{abs(amplitude):.4g}")
    return drive(lambda values: np.interp(values, inputs, outputs), amplitude, samples)


def push_pull(inputs, beta, dbeta, quiescent):
    """Output of the push-pull transfer beta*in + dbeta*sqrt(in^2/4 + I^2), I being the quiescent current."""
    inputs = np.asarray(inputs, dtype=float)
    return beta * inputs + dbeta * np.sqrt(inputs * inputs / 4 + quiescent * quiescent)


def closed_form(amplitude, dbeta, quiescent):
    """(shift, second) of push_pull() driven by amplitude*cos(w*t), as drive() defines them.

    With S = x^2 + 4*I^2 and the parameter m = x^2/S (not the modulus), sqrt(x^2*cos^2/4 + I^2) equals
    sqrt(S)/2 * sqrt(1 - m*sin^2), whose mean is sqrt(S)*E(m)/pi and whose cos(2*w*t) coefficient is
    2*sqrt(S)*((2 - m)*E(m) - 2*(1 - m)*K(m))/(3*pi*m). The beta term is odd and adds to neither.
    """
    amplitude = _real(amplitude, "amplitude")
    dbeta = _real(dbeta, "dbeta")
    quiescent = _real(quiescent, "quiescent current")
    if quiescent <= 0:
        raise ValueError(f"quiescent current must be positive, not {quiescent!r}")
    if amplitude == 0:
        return 0.0, 0.0

    square = amplitude * amplitude
    total = square + 4 * quiescent * quiescent
    m = square / total
    mean = math.sqrt(total) * ellipe(m) / math.pi
    if m < SERIES_BELOW:
        # the elliptic bracket is of order m^2 and cancels to a few digits here, so the same function is
        # taken as its hypergeometric series
        curve = hyp2f1(0.5, 1.5, 3, m)
    else:
        curve = 16 * ((2 - m) * ellipe(m) - 2 * (1 - m) * ellipk(m)) / (3 * math.pi * m * m)
    second = square / (8 * math.sqrt(total)) * curve
    return dbeta * (float(mean) - quiescent), dbeta * float(second)
