import numpy as np
import pytest

from sadtrim import spread, trim

STEP = trim.TARGET / 77.5


def law(offset_pct=0.0):
    """A die whose full scale is 62 + code steps of 1/77.5 of nominal, off by offset_pct at every code."""
    scale = 1 + offset_pct / 100
    return np.array([62 * STEP * scale] + [(1 << leg) * STEP * scale for leg in range(spread.LEGS)])


def write_record(path, die, vbn=0.85, vbc=1.15, skip=None):
    lines = ["trim code current vbn vbc"]
    for setting in spread.TRIM_CODES:
        for code in spread.INPUT_CODES:
            if (setting, code) == skip:
                continue
            current = 3e-11 + (spread.law_full_scale(die, setting) if code else 0)
            lines.append(f"{setting} {code} {current:.9g} {vbn} {vbc}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_record_gives_its_trim_law(tmp_path):
    die = law(-3)
    full_scales = spread.read_record(write_record(tmp_path / "spread.txt", die))
    assert np.allclose(spread.trim_law(full_scales), die, rtol=1e-6)
    assert spread.superposition_pct(full_scales) < 1e-4


@pytest.mark.parametrize("offset, expected", [(1, 15), (-12, 26), (14, 6)])
def test_known_die_gives_its_code_and_error(offset, expected):
    code, value, inside = spread.trim_die(law(offset))
    assert (code, inside) == (expected, True)
    assert trim.error_pct(value) == pytest.approx(100 * ((1 + offset / 100) * (62 + expected) / 77.5 - 1))


def test_bent_leg_is_caught_by_the_neighbour():
    # leg 4 is one and a half steps short, so code 16 lands a step low and 17 hits the target
    die = law(0)
    die[5] -= 1.5 * STEP
    code, value, inside = spread.trim_die(die)
    assert (code, inside) == (17, True)
    assert trim.error_pct(value) == pytest.approx(0.0, abs=1e-9)
    assert spread.summary([(code, value, inside)], [die])["missed"] == 0


def test_missed_closer_code_is_counted():
    # leg 0 is three steps long, so the odd codes jump and code 13 beats the 14 that the trim settles on
    die = law(1)
    die[1] += 2 * STEP
    chosen = spread.trim_die(die)
    assert (chosen[0], spread.closest_code(die)) == (14, 13)
    figures = spread.summary([chosen], [die])
    assert figures["missed"] == 1
    assert figures["missed_by_pct"] == pytest.approx(abs(trim.error_pct(chosen[1]))
                                                     - abs(trim.error_pct(spread.law_full_scale(die, 13))))


@pytest.mark.parametrize("offset, closest", [(30, 0), (-25, 31)])
def test_die_outside_the_range_is_rejected(offset, closest):
    code, value, accepted = spread.trim_die(law(offset))
    assert (code, accepted) == (closest, False)
    assert value == pytest.approx(spread.law_full_scale(law(offset), closest))
    figures = spread.summary([spread.trim_die(law(1)), (code, value, accepted)])
    assert figures["rejected"] == 1 and figures["within"] == 1
    assert figures["codes"] == {min(15, closest): 1, max(15, closest): 1}


# Steps of 1% of the target: a die with base b reads b + code - 100 % at each code.
KNOWN_DIES = [
    # base, chosen code, accepted
    (84.3, 16, True),   # +0.3, closest 16
    (86.6, 12, True),   # -1.4, closest 13 at -0.4
    (70.8, 31, True),   # +1.8, closest 29 at -0.2
    (66.0, 31, False),  # -3.0, closest 31
    (82.2, 16, True),   # -1.8, closest 18 at +0.2
    (72.0, 31, False),  # +3.0, closest 28 at 0.0
]


def percent_law(base):
    unit = trim.TARGET / 100
    return np.array([base * unit] + [(1 << leg) * unit for leg in range(spread.LEGS)])


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_summary_known_answer(order):
    laws = [percent_law(base) for base, _, _ in KNOWN_DIES]
    results = [(code, spread.law_full_scale(die, code), accepted) for die, (_, code, accepted) in zip(laws, KNOWN_DIES)]
    if order == "reversed":
        laws, results = laws[::-1], results[::-1]
    figures = spread.summary(results, laws)
    assert figures["codes"] == {12: 1, 16: 2, 31: 3}
    assert sorted(figures["errors"]) == pytest.approx([-3.0, -1.8, -1.4, 0.3, 1.8, 3.0])
    assert figures["mean_pct"] == pytest.approx(-1.1 / 6)
    assert figures["sigma_pct"] == pytest.approx(2.294704, abs=1e-6)
    # -3.0 and +3.0 tie, and the positive one is reported in either order
    assert figures["worst_pct"] == pytest.approx(3.0)
    assert figures["within"] == 4 and figures["rejected"] == 2
    assert figures["missed"] == 4
    assert figures["missed_by_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_summary_worst_keeps_its_sign(order):
    results = [(16, trim.TARGET * 0.975, False), (15, trim.TARGET * 1.01, True), (17, trim.TARGET * 1.015, True)]
    figures = spread.summary(results if order == "forward" else results[::-1])
    assert figures["worst_pct"] == pytest.approx(-2.5)
    assert figures["within"] == 2 and figures["rejected"] == 1


def test_summary_needs_a_law_for_each_die():
    with pytest.raises(spread.SpreadError, match="6 dies need as many trim laws, not 1"):
        spread.summary([(16, trim.TARGET, True)] * 6, [percent_law(84)])


def test_model_dies_repeat_with_their_seed():
    laws = [law(offset) for offset in np.linspace(-2, 2, 10)]
    first, second = spread.model_dies(laws, 50, seed=4), spread.model_dies(laws, 50, seed=4)
    assert first.shape == (50, spread.LEGS + 1) and np.array_equal(first, second)
    with pytest.raises(spread.SpreadError, match="cannot give the covariance"):
        spread.model_dies(laws[:5])


def test_missing_record_fails(tmp_path):
    with pytest.raises(spread.SpreadError, match="cannot read"):
        spread.read_record(tmp_path / "spread.txt")


def test_missing_operating_point_fails(tmp_path):
    path = write_record(tmp_path / "spread.txt", law(), skip=(24, 255))
    with pytest.raises(spread.SpreadError, match="no operating point at trim/code 24/255"):
        spread.read_record(path)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("trim code", "code trim"), "header"),
    (lambda text: text.replace(" 0.85 ", " 0.85v ", 1), "not a number"),
    (lambda text: text + "31 0\n", "fields"),
    (lambda text: text + "8 0 3e-11 0.85 1.15\n", "appears twice"),
    (lambda text: text.replace("0 0 3e-11", "0 0 nan"), "not finite"),
])
def test_garbled_record_fails(tmp_path, damage, message):
    path = write_record(tmp_path / "spread.txt", law())
    path.write_text(damage(path.read_text()))
    with pytest.raises(spread.SpreadError, match=message):
        spread.read_record(path)


def test_false_dc_state_fails(tmp_path):
    path = write_record(tmp_path / "spread.txt", law(), vbn=1.64, vbc=1.2)
    with pytest.raises(spread.SpreadError, match="working window"):
        spread.read_record(path)


def test_full_scale_far_from_its_trim_code_fails(tmp_path):
    path = write_record(tmp_path / "spread.txt", law(60))
    with pytest.raises(spread.SpreadError, match="working state"):
        spread.read_record(path)
