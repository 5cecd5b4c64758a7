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


@pytest.mark.parametrize("centre, errors, solved, expected", [(23.4, {23: -0.5}, 23, 24), (8.6, {9: 0.5}, 9, 8)])
def test_trim_compares_a_code_of_the_line(centre, errors, solved, expected):
    # the solved code reads half a step off, and its better neighbour is 8 or 24, read for the line
    part = Part(bent(centre, errors))
    code, value = trim.trim(part)
    assert part.codes == [8, 24, solved]
    assert code == expected and value == part.full_scale(expected)
    assert abs(trim.error_pct(part.full_scale(solved))) > 1.1 and abs(trim.error_pct(value)) < 0.8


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


def test_solve_clamps_to_the_trim_range():
    part = linear(-30)
    assert trim.solve(8, part(8), 24, part(24)) == 31
    assert trim.solve(8, linear(30)(8), 24, linear(30)(24)) == 0


def test_die_beyond_the_range_is_rejected_at_its_best_code():
    part = Part(linear(-30))
    with pytest.raises(trim.Rejected, match="trim code 31 gives") as error:
        trim.trim(part)
    assert error.value.code == 31 and part.codes == [8, 24, 31]
    assert trim.error_pct(error.value.full_scale) == pytest.approx(100 * (0.7 * 93 / 77.5 - 1))


# bad readings at a line point and at the verify step of a part solved to code 16
def reading_at(code, bad):
    return lambda measured: bad if measured == code else bent(15.6, {})(measured)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, float("inf"), -1e-6], ids=["nan", "dead", "inf", "negative"])
@pytest.mark.parametrize("code", [8, 24, 16])
def test_bad_reading_rejects_the_die(code, bad):
    with pytest.raises(trim.TrimError, match=f"at trim code {code} is not a positive current"):
        trim.trim(Part(reading_at(code, bad)))


@pytest.mark.parametrize("bad", [float("nan"), float("inf")], ids=["nan", "inf"])
def test_bad_reading_on_a_step_rejects_the_die(bad):
    # code 16 lands 0.7 of a step high, so the trim measures 15
    part = bent(15.6, {16: 0.3})
    with pytest.raises(trim.TrimError, match="at trim code 15 is not a positive current"):
        trim.trim(Part(lambda code: bad if code == 15 else part(code)))


def test_half_weight_leg_is_walked_to_a_code_within_the_limit():
    # leg 4 gives 8 steps, not 16, so the line through codes 8 and 24 solves to 16 at -5.2%; codes 12 and 20
    # both read 0.0%, and the walk up from 16 reaches 20
    part = Part(lambda code: STEP * (65.5 + code - 8 * (code >> 4 & 1)))
    assert trim.error_pct(part.full_scale(12)) == pytest.approx(0, abs=1e-9)
    code, value = trim.trim(part)
    assert abs(trim.error_pct(value)) <= trim.LIMIT_PCT
    assert (code, part.codes) == (20, [8, 24, 16, 17, 18, 19, 20])
    assert trim.error_pct(value) == pytest.approx(0, abs=1e-9)


def test_target_just_beyond_code_31_keeps_31():
    # the line puts the target at 31.6, and code 31 reads -0.8%
    part = Part(lambda code: trim.TARGET * (1 + (code - 31.6) * 0.008 / 0.6))
    assert trim.error_pct(part.full_scale(31)) == pytest.approx(-0.8)
    code, value = trim.trim(part)
    assert code == 31 and part.codes == [8, 24, 31]
    assert value == part.full_scale(31)


def test_best_code_beyond_the_limit_is_rejected():
    # leg 4 gives 22 steps, so codes 15 and 16 straddle the target 3.5 steps either side
    part = Part(lambda code: trim.TARGET + STEP * (code - 18.5 + 6 * (code >> 4 & 1)))
    with pytest.raises(trim.Rejected, match=r"trim code 16 gives .* \+4\.52% from the target") as error:
        trim.trim(part)
    assert error.value.code == 16 and part.codes == [8, 24, 16, 15]
    assert error.value.full_scale == part.full_scale(16)


def test_line_point_reused_as_the_solved_code():
    part = Part(bent(24.2, {}))
    assert trim.trim(part)[0] == 24 and part.codes == [8, 24]


def test_main_prints_the_clamped_code(capsys):
    part = linear(-30)
    assert trim.main([str(part(8) * 1e6), str(part(24) * 1e6)]) == 0
    assert capsys.readouterr().out == "trim_code = 31\n"
    assert trim.main(["nan", "50"]) == 1
    assert "not a positive current" in capsys.readouterr().out
