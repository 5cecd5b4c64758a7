"""Production trim of the full scale: two measurements, a straight-line solve, then a check of the code.

The tester can only reach the pins, so full scale is taken there: outn is held at avdd through an
ammeter, which then carries all the array current into outn, and full scale is the ammeter current at
code 255 less that at code 0. The on-macro load sees no voltage and drops out of the result.
"""

import sys

TARGET = 127.5e-6
CODES = range(32)
FIRST, SECOND = 8, 24


class TrimError(ValueError):
    """The measurements cannot give a trim code."""


class OutOfRange(TrimError):
    """The target lies outside the trim range; closest names the nearest code."""

    def __init__(self, message, closest):
        super().__init__(message)
        self.closest = closest


def step(first_code, first_fs, second_code, second_fs):
    """Full-scale change of one trim step, from two measurements."""
    if first_code == second_code:
        raise TrimError("the two measurements need two different trim codes")
    for value in (first_fs, second_fs):
        if not value > 0:
            raise TrimError(f"a full-scale measurement of {value!r} A is not a positive current")
    slope = (second_fs - first_fs) / (second_code - first_code)
    if slope <= 0:
        raise TrimError(f"full scale falls as the trim code rises ({slope:.3g} A a step): a swapped trim bus")
    return slope


def solve(first_code, first_fs, second_code, second_fs, target=TARGET):
    """The code whose full scale lies nearest the target on the line through two measurements."""
    slope = step(first_code, first_fs, second_code, second_fs)
    exact = first_code + (target - first_fs) / slope
    code = round(exact)
    if code not in CODES:
        closest = min(max(code, CODES[0]), CODES[-1])
        reach = first_fs + slope * (closest - first_code)
        raise OutOfRange(f"the target {target * 1e6:.2f} uA needs trim code {exact:.1f}, outside 0 to 31; "
                         f"the closest code is {closest}, at about {reach * 1e6:.2f} uA", closest)
    return code


def error_pct(full_scale, target=TARGET):
    return 100 * (full_scale - target) / target


def trim(measure, target=TARGET):
    """Run the procedure with measure(code) -> full scale in A. Returns (code, its measured full scale).

    The line through two codes misses the bends of the binary legs, so where the chosen code lands more
    than half a step from the target we also measure its neighbour towards the target and keep the closer.
    """
    first, second = measure(FIRST), measure(SECOND)
    half_step = step(FIRST, first, SECOND, second) / 2
    code = solve(FIRST, first, SECOND, second, target)
    value = measure(code)
    neighbour = code + (1 if value < target else -1)
    if abs(value - target) > half_step and neighbour in CODES:
        other = measure(neighbour)
        if abs(other - target) < abs(value - target):
            return neighbour, other
    return code, value


def main(argv):
    """python3 -m sadtrim.trim FIRST_FS SECOND_FS: the code for full scales measured at codes 8 and 24, in uA."""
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
