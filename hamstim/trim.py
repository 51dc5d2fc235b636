"""Production trim: the sign-and-magnitude code that nulls the zero-amplitude electrode current."""

import math
import re
import sys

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
    """Run the search of next_step() with measure(code), which returns the electrode current in amperes.

    Returns (code, current at that code, {code: current} of every code measured).
    """
    seen = {}
    while True:
        code, chosen = next_step(seen)
        if code is None:
            return chosen, seen[chosen], seen
        seen[code] = _checked(code, measure(code))


def next_step(measured):
    """(code to measure next, None) while the search goes on, then (None, chosen code).

    measured holds the current in amperes at every code measured so far. The search measures code 0 and a probe
    code, interpolates, and verifies the estimate. Only where the verified current exceeds half the interpolated
    step does it measure the neighbour towards the null, walking on for a bounded number of steps while the new
    code is better and still over half a step. A positive code sinks current from the amplifier's input, which
    raises the electrode current, so the probe goes against the sign of the offset. A code that the search has
    not asked for is refused, since a tester that measured it has left the procedure (a swapped sign, say).
    """
    if not isinstance(measured, dict):
        raise ValueError(f"trim search: measurements must be a dict of code to current, not {measured!r}")
    for code, value in measured.items():
        if isinstance(code, bool) or not isinstance(code, int) or abs(code) > FULL:
            raise ValueError(f"trim search: {code!r} is not a code within +-{FULL}")
        _checked(code, value)

    asked = {}

    def current(code):
        if code not in measured:
            raise _Unmeasured(code)
        asked[code] = measured[code]
        return asked[code]

    try:
        code, chosen = None, _search(current, asked)
    except _Unmeasured as missing:
        code, chosen = missing.code, None
    extra = sorted(set(measured) - set(asked))
    if extra:
        raise ValueError(f"trim search: codes {extra} were measured but not asked for")
    return code, chosen


class WrongWay(ValueError):
    """The electrode current does not rise with the code, so no code can null it."""


class _Unmeasured(Exception):
    def __init__(self, code):
        super().__init__(code)
        self.code = code


def _checked(code, value):
    if not isinstance(value, float) or not math.isfinite(value):
        raise ValueError(f"trim search: no current at code {code} ({value!r})")
    return value


def _search(current, seen):
    offset = current(0)
    probe = -PROBE if offset > 0 else PROBE
    slope = (current(probe) - offset) / probe
    if slope <= 0:
        raise WrongWay(f"trim search: the current moves the wrong way with the code ({offset:.3g} A at 0, "
                       f"{seen[probe]:.3g} A at {probe})")
    current(clamp(round(-offset / slope)))

    # a neighbour only while the best code is more than half a step off the null
    best = _best(seen)
    for _ in range(STEPS):
        if abs(seen[best]) <= slope / 2:
            break
        following = clamp(best - 1 if seen[best] > 0 else best + 1)
        if following in seen:
            break
        current(following)
        if _best(seen) == best:
            break
        best = _best(seen)
    return best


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


USAGE = "usage: python3 -m hamstim.trim CODE=CURRENT ... (currents in amperes, code 0 first)"
CODE = re.compile(r"[+-]?[0-9]+")
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")


def parse(arguments):
    """{code: current} from arguments such as 0=1.2e-7 and -16=-9.0e-7."""
    if not arguments:
        raise ValueError("no measurement given")
    measured = {}
    for argument in arguments:
        code_text, equals, current_text = argument.partition("=")
        if not equals or not CODE.fullmatch(code_text):
            raise ValueError(f"{argument!r} is not CODE=CURRENT")
        code = int(code_text)
        if abs(code) > FULL:
            raise ValueError(f"{argument!r}: the code lies outside +-{FULL}")
        try:
            current = float(current_text)
        except ValueError:
            raise ValueError(f"{argument!r}: no current in amperes after the code") from None
        if not math.isfinite(current):
            raise ValueError(f"{argument!r}: the current is not finite")
        if not NUMBER.fullmatch(current_text):
            raise ValueError(f"{argument!r}: no current in amperes after the code")
        if code in measured:
            raise ValueError(f"code {code} is given twice")
        measured[code] = current
    return measured


def main(argv=None):
    """Print the next code to measure, or the chosen code and its current. Exit status 2 for a malformed
    command line, 1 for a trim whose current moves the wrong way with the code."""
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        measured = parse(arguments)
        code, chosen = next_step(measured)
    except WrongWay as error:
        print(f"hamstim.trim: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"hamstim.trim: {error}; {USAGE}", file=sys.stderr)
        return 2
    if code is not None:
        print(f"measure {code}")
    else:
        print(f"trim {chosen} {measured[chosen]!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
