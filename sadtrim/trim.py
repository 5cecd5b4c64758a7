"""Production trim of the full scale: two measurements, a straight-line solve, then measured steps to the best code.

The tester can only reach the pins, so full scale is taken there: outn is held at avdd through an
ammeter, which then carries all the array current into outn, and full scale is the ammeter current at
code 255 less that at code 0. The on-macro load sees no voltage and drops out of the result.
"""

import math
import numbers
import sys

TARGET = 127.5e-6
CODES = range(32)
FIRST, SECOND = 8, 24
LIMIT_PCT = 2


class TrimError(ValueError):
    """The measurements cannot give a trim code."""


class Rejected(TrimError):
    """No measured code lands within LIMIT_PCT of the target; code and full_scale name the best one."""

    def __init__(self, message, code, full_scale):
        super().__init__(message)
        self.code = code
        self.full_scale = full_scale


def check(code, value):
    """A reading must be a finite, positive current: NaN, a dead ammeter or an overload rejects the die."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not (math.isfinite(value) and value > 0):
        raise TrimError(f"the full-scale reading of {value!r} A at trim code {code} is not a positive current")
    return value


def step(first_code, first_fs, second_code, second_fs):
    """Full-scale change of one trim step, from two measurements."""
    if first_code == second_code:
        raise TrimError("the two measurements need two different trim codes")
    check(first_code, first_fs)
    check(second_code, second_fs)
    slope = (second_fs - first_fs) / (second_code - first_code)
    if slope <= 0:
        raise TrimError(f"full scale falls as the trim code rises ({slope:.3g} A a step): a swapped trim bus")
    return slope


def solve(first_code, first_fs, second_code, second_fs, target=TARGET):
    """The code nearest the target on the line through two measurements, clamped to the trim range."""
    slope = step(first_code, first_fs, second_code, second_fs)
    exact = first_code + (target - first_fs) / slope
    return min(max(round(exact), CODES[0]), CODES[-1])


def error_pct(full_scale, target=TARGET):
    return 100 * (full_scale - target) / target


def trim(measure, target=TARGET):
    """Run the procedure with measure(code) -> full scale in A. Returns (code, its measured full scale).

    The line misses the bends of the binary legs, so from the solved code we step one code at a time
    towards the target while the measured error falls, and stop once a code lies within half a step of
    the line or a step crosses the target. A neighbour may be one of the two codes of the line, read
    already, so the walk compares it like any other, and the code kept is the best of every reading.
    """
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = check(code, measure(code))
        return readings[code]

    first, second = read(FIRST), read(SECOND)
    half_step = step(FIRST, first, SECOND, second) / 2
    code = solve(FIRST, first, SECOND, second, target)
    value = read(code)

    # walk towards the target
    while abs(value - target) > half_step:
        towards = 1 if value < target else -1
        neighbour = code + towards
        if neighbour not in CODES:
            break
        other = read(neighbour)
        if abs(other - target) >= abs(value - target):
            break
        code, value = neighbour, other
        if (other < target) != (towards > 0):
            break

    code = min(readings, key=lambda read_code: abs(readings[read_code] - target))
    value = readings[code]
    if abs(error_pct(value, target)) > LIMIT_PCT:
        raise Rejected(f"the best measured trim code {code} gives {value * 1e6:.3f} uA, "
                       f"{error_pct(value, target):+.2f}% from the target, beyond {LIMIT_PCT}%", code, value)
    return code, value


def main(argv):
    """python3 -m sadtrim.trim FIRST_FS SECOND_FS: the code to verify for full scales at codes 8 and 24, in uA."""
    if len(argv) != 2:
        print("usage: python3 -m sadtrim.trim FS_AT_CODE_8_UA FS_AT_CODE_24_UA", file=sys.stderr)
        return 2
    try:
        code = solve(FIRST, float(argv[0]) * 1e-6, SECOND, float(argv[1]) * 1e-6)
    except (TrimError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
