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


MAGNITUDE_BITS = 5
NEAR = 8


def weight_codes():
    """The single-bit codes whose currents give the trim's transfer: +1, +2, ... +16, then -1 ... -16."""
    return [sign * (1 << bit) for sign in (1, -1) for bit in range(MAGNITUDE_BITS)]


def transfer(currents):
    """Electrode current at every code from -31 to 31, from the currents at code 0 and at each single-bit code.

    The magnitude units are separate current sources, so a code's change from code 0 is the sum of its bits'
    changes, taken on the side of its sign.
    """
    needed = [0] + weight_codes()
    missing = [code for code in needed if code not in currents]
    if missing:
        raise ValueError(f"trim transfer: no current at codes {missing}")
    for code in needed:
        value = currents[code]
        if not isinstance(value, float) or not math.isfinite(value):
            raise ValueError(f"trim transfer: no current at code {code} ({value!r})")
    zero = currents[0]
    result = {}
    for code in range(-FULL, FULL + 1):
        sign = 1 if code >= 0 else -1
        magnitude = abs(code)
        result[code] = zero + sum(currents[sign * (1 << bit)] - zero
                                  for bit in range(MAGNITUDE_BITS) if magnitude >> bit & 1)
    return result


def steps(currents):
    """(largest step within NEAR codes of zero, smallest step over all codes), each as the change from a code
    to the next one up, so a falling step is negative."""
    transfer_ = transfer(currents)
    rises = {code: transfer_[code + 1] - transfer_[code] for code in range(-FULL, FULL)}
    near = [abs(rises[code]) for code in range(-NEAR, NEAR)]
    return max(near), min(rises.values())
