import pytest

from sadtrim import trim

STEP = 127.5e-6 / 77.5


def linear(offset_pct):
    """A part whose full scale is off by offset_pct at every code, in steps of 1/77.5 of nominal."""
    return lambda code: 127.5e-6 * (1 + offset_pct / 100) * (62 + code) / 77.5


class Part:
    """Full scale of a part with a given measure function, counting the measurements."""

    def __init__(self, full_scale):
        self.full_scale = full_scale
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.full_scale(code)


@pytest.mark.parametrize("offset, expected", [(0, 16), (-12, 26), (14, 6)])
def test_solve_linear(offset, expected):
    part = linear(offset)
    assert trim.solve(8, part(8), 24, part(24)) == expected


def test_trim_linear_part_needs_no_neighbour():
    part = Part(linear(-12))
    code, value = trim.trim(part)
    assert code == 26 and part.codes == [8, 24, 26]
    assert abs(value - 127.5e-6) <= STEP / 2


def bent(centre, errors):
    """A part with the target at code centre on its line, plus errors in steps at some codes."""
    return lambda code: trim.TARGET + (code - centre + errors.get(code, 0)) * STEP


@pytest.mark.parametrize("errors, expected", [({16: 0.3}, 15), ({16: -1.0, 17: -1.2}, 17)])
def test_trim_takes_the_closer_neighbour(errors, expected):
    part = Part(bent(15.6, errors))
    code, value = trim.trim(part)
    assert part.codes == [8, 24, 16, expected]
    assert code == expected
    assert abs(value - trim.TARGET) < abs(part.full_scale(16) - trim.TARGET)


def test_trim_keeps_its_code_when_the_neighbour_is_worse():
    part = Part(bent(15.6, {16: 0.3, 15: -0.5}))
    code, _ = trim.trim(part)
    assert part.codes == [8, 24, 16, 15] and code == 16


def test_trim_within_half_a_step_measures_no_neighbour():
    part = Part(bent(15.6, {16: 0.05}))
    assert trim.trim(part)[0] == 16 and part.codes == [8, 24, 16]


def test_trim_stays_in_range():
    # code 31 lands 0.6 of a step low, and there is no code 32 to try
    part = Part(bent(30.6, {31: -1.0}))
    assert trim.trim(part)[0] == 31 and part.codes == [8, 24, 31]


@pytest.mark.parametrize("first, second, message", [
    (60e-6, 50e-6, "swapped trim bus"),
    (0.0, 50e-6, "not a positive current"),
    (float("nan"), 50e-6, "not a positive current"),
])
def test_solve_bad(first, second, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.solve(8, first, 24, second)


def test_out_of_range_names_the_closest_code():
    part = linear(-30)
    with pytest.raises(trim.OutOfRange) as error:
        trim.solve(8, part(8), 24, part(24))
    assert error.value.closest == 31
