"""Production trim: the sign-and-magnitude code that nulls the zero-amplitude electrode current."""

import math

FULL = 31
PROBE = 16
STEPS = 6


def bits(code):
    """TRIM[5:0] as a list, TRIM[5] first: sign set for a negative code, magnitude below."""
    if not isinstance(code, int) or abs(code) > FULL:
        raise ValueError(f"trim code {code!r} is not an integer within +-{FULL}")
    magnitude = abs(code)
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]


def clamp(code):
    return max(-FULL, min(FULL, code))


def pick(measure):
    """Measure at zero and at a probe code, interpolate, then keep the best of the estimate and its two neighbours.

    measure(code) returns the electrode current in amperes. A positive code sinks current from the amplifier's
    input, which raises the electrode current, so the probe goes against the sign of the offset. Returns
    (code, current at that code, {code: current} of every code measured).
    """
    seen = {}

    def current(code):
        if code not in seen:
            value = measure(code)
            if not isinstance(value, float) or not math.isfinite(value):
                raise ValueError(f"trim search: no current at code {code} ({value!r})")
            seen[code] = value
        return seen[code]

    offset = current(0)
    probe = -PROBE if offset > 0 else PROBE
    slope = (current(probe) - offset) / probe
    if slope <= 0:
        raise ValueError(f"trim search: the current moves the wrong way with the code ({offset:.3g} A at 0, "
                         f"{seen[probe]:.3g} A at {probe})")
    estimate = clamp(round(-offset / slope))
    for code in (estimate - 1, estimate, estimate + 1):
        current(clamp(code))

    # walk on while a neighbour beats the estimate, for a bounded number of steps
    best = _best(seen)
    for _ in range(STEPS):
        step = (best > estimate) - (best < estimate)
        if step == 0 or clamp(best + step) in seen:
            break
        current(clamp(best + step))
        estimate, best = best, _best(seen)
    return best, seen[best], seen


def _best(seen):
    return min(sorted(seen), key=lambda code: (abs(seen[code]), abs(code)))
