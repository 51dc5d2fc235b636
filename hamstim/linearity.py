"""Static amplitude transfer from a Gray-coded walk of the codes, and its DNL."""

import math

# one code a step, one amplitude bit changing a step; steps 0 to 63 cathodic, 64 to 127 anodic
STEPS = 128
STEP = 2e-6
EDGE = 10e-9
WINDOW = (1.4e-6, 1.9e-6)   # settled part of each step, from its start
CATH_OFF = 0.1e-6            # before step 64: cathodic off, then anodic on after the dead time
DEAD = 0.05e-6


def gray(step):
    return step ^ (step >> 1)


def code(step):
    """Amplitude code applied at a step."""
    if not 0 <= step < STEPS:
        raise ValueError(f"step {step} is outside 0 to {STEPS - 1}")
    return gray(step) & 63


def anodic(step):
    return step >= 64


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def sources(first, vddd, lead=0.0):
    """Bench sources for steps first to 127, as deck lines: AMP5..AMP0, CATH and ANOD with 10 ns edges, and an
    instance of the bench's time-step pacing subcircuits at every edge: walkpacephase at the two phase edges,
    walkpacelong at the other late edges, walkpace at the rest.

    With a lead, the run holds the amplitude code at 0 for that long before step first begins, so that it starts
    from the operating point at code 0 in the cathodic phase, and an anodic run changes phase within the lead.
    """
    lines = []
    for bit in range(5, -1, -1):
        level = (code(first) >> bit) & 1
        points = [(0.0, level * vddd)]
        if lead:
            points = [(0.0, 0.0), (lead, 0.0), (lead + EDGE, level * vddd)]
        for step in range(first + 1, STEPS):
            new = (code(step) >> bit) & 1
            if new != level:
                t = lead + (step - first) * STEP
                points += [(t, level * vddd), (t + EDGE, new * vddd)]
                level = new
        lines.append(f"VAMP{bit} s_amp{bit} 0 {_pwl(points)}")
    if anodic(first) and lead:
        # an anodic run with a lead starts cathodic at code 0, whose operating point converges from the walk's own
        # starting values, and changes phase within the lead as the walk does before step 64
        lines.append(f"VCATH s_cath 0 {_pwl([(0.0, vddd), (lead - CATH_OFF, vddd), (lead - CATH_OFF + EDGE, 0.0)])}")
        lines.append(f"VANOD s_anod 0 {_pwl([(0.0, 0.0), (lead - DEAD, 0.0), (lead - DEAD + EDGE, vddd)])}")
    elif anodic(first):
        lines.append(f"VCATH s_cath 0 0")
        lines.append(f"VANOD s_anod 0 {vddd:.6g}")
    else:
        t64 = lead + (64 - first) * STEP
        lines.append(f"VCATH s_cath 0 {_pwl([(0.0, vddd), (t64 - CATH_OFF, vddd), (t64 - CATH_OFF + EDGE, 0.0)])}")
        lines.append(f"VANOD s_anod 0 {_pwl([(0.0, 0.0), (t64 - DEAD, 0.0), (t64 - DEAD + EDGE, vddd)])}")
    late = late_edges(first, lead)
    for number, t in enumerate(edges(first, lead), 1):
        phase = t in phase_edges(first, lead)
        pace = "walkpacephase" if phase else "walkpacelong" if t in late else "walkpace"
        lines.append(f"XPACE{number} {pace} t0={t:.6g}")
    return lines


def phase_edges(first, lead=0.0):
    """Start times of the phase edges of a run from step `first`: before step 64, or within the lead of an anodic
    run, which starts cathodic."""
    if not anodic(first):
        t64 = lead + (64 - first) * STEP
        return [t64 - CATH_OFF, t64 - DEAD]
    return [lead - CATH_OFF, lead - DEAD] if lead else []


def edges(first, lead=0.0):
    """Start times of every control edge of a run from step `first`, the lead's edge included."""
    times = [lead] if lead else []
    times += [lead + (step - first) * STEP for step in range(first + 1, STEPS) if code(step) != code(step - 1)]
    return sorted(times + phase_edges(first, lead))


def late_edges(first, lead=0.0):
    """Start times of the edges of a run from step `first` after which gates still switch 15 ns in: an amplitude
    bit cleared, whose shifter flips late, and both phase edges, where the guard opens the dump switch after the
    phase switch has closed."""
    times = {lead + (step - first) * STEP for step in range(first + 1, STEPS) if code(step) < code(step - 1)}
    return times | set(phase_edges(first, lead))


def window_mean(times, values, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal with interpolated ends."""
    if not times or len(times) != len(values):
        raise ValueError("no waveform to average")
    if start < times[0] or stop > times[-1] or stop <= start:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")

    def at(t):
        for i in range(1, len(times)):
            if times[i] >= t:
                t0, t1 = times[i - 1], times[i]
                if t1 == t0:
                    return values[i]
                return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)
        return values[-1]

    inner = [(t, v) for t, v in zip(times, values) if start < t < stop]
    points = [(start, at(start))] + inner + [(stop, at(stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def measured_steps(first, times, values, lead=0.0):
    """{step: signed electrode current} for every step of a run from `first` whose window the waveform covers."""
    result = {}
    for step in range(first, STEPS):
        start = lead + (step - first) * STEP
        if not times or start + WINDOW[1] > times[-1]:
            break
        result[step] = window_mean(times, values, start + WINDOW[0], start + WINDOW[1])
    return result


def dnl(currents):
    """Worst |DNL| in LSB of a transfer of 64 currents indexed by code, with the LSB from its end points."""
    if len(currents) != 64 or not all(isinstance(i, float) and math.isfinite(i) for i in currents):
        raise ValueError("the transfer needs 64 finite currents")
    lsb = (currents[63] - currents[0]) / 63
    if lsb <= 0:
        raise ValueError(f"the transfer does not rise with the code (LSB {lsb:.3g} A)")
    return max(abs((currents[k] - currents[k - 1]) / lsb - 1) for k in range(1, 64)), lsb


def transfers(steps):
    """Cathodic and anodic current magnitudes by code from {step: signed current} over all 128 steps."""
    missing = [step for step in range(STEPS) if step not in steps]
    if missing:
        raise ValueError(f"steps not measured: {missing[:8]}")
    cathodic, anodic_ = [None] * 64, [None] * 64
    for step, current in steps.items():
        if anodic(step):
            anodic_[code(step)] = current
        else:
            cathodic[code(step)] = -current
    return cathodic, anodic_


def read_waveform(text):
    """Time and value columns of an ngspice wrdata file with a single scale."""
    times, values = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"line {number}: expected time and value, read {line!r}")
        time, value = float(fields[0]), float(fields[1])
        if not (math.isfinite(time) and math.isfinite(value)) or (times and time < times[-1]):
            raise ValueError(f"line {number}: {line!r} is no point of a waveform")
        times.append(time)
        values.append(value)
    if not times:
        raise ValueError("the waveform is empty")
    return times, values
