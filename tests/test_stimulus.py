import pytest

from sadtrim import stimulus
from test_measure import bench, samples
from test_post import pin_codes


def test_vector_lines():
    lines = stimulus.vectors([1, 128], preroll=1).splitlines()
    assert lines == [
        "* time d7 d6 d5 d4 d3 d2 d1 d0",
        "0.000000e+00 0s 0s 0s 0s 0s 0s 0s 0s",
        "1.000000e-07 0s 0s 0s 0s 0s 0s 0s 1s",
        "2.000000e-07 1s 0s 0s 0s 0s 0s 0s 0s",
    ]


@pytest.mark.parametrize("code", [-1, 256])
def test_vector_code_out_of_range(code):
    with pytest.raises(ValueError, match=f"code {code} is outside"):
        stimulus.vectors([0, code])


def test_sequences():
    assert stimulus.ramp_codes() == list(range(256))
    assert stimulus.step_codes() == [0] * 3 + [255] * 3 + [0] * 3
    function = stimulus.function_codes()
    assert function[:4] == [0, 255, 15, 16] and function[30:32] == [239, 240] and len(function) == 48
    power = stimulus.power_codes()
    assert len(power) == 32 and min(power) <= 2 and max(power) >= 253
    for codes in (function, power):
        assert all(0 <= code <= 255 for code in codes)


@pytest.mark.parametrize("preroll", [0, stimulus.PREROLL])
def test_captured_codes(preroll):
    # every listed code reaches the output one falling edge after it is on the pins
    codes = stimulus.function_codes()
    found = samples(bench(pin_codes(stimulus.vectors(codes, preroll)), step=2e-9))
    assert [code for _, code, _ in found] == [0] * preroll + codes


def test_only_the_ramp_keeps_a_preroll():
    assert stimulus.PREROLLS == {"function": 0, "ramp": stimulus.PREROLL, "step": 0, "power": 0}


def test_main(tmp_path):
    path = tmp_path / "stimulus" / "step.vec"
    stimulus.main(["step", str(path)])
    assert path.read_text() == stimulus.vectors(stimulus.step_codes(), preroll=0)
    with pytest.raises(SystemExit, match="usage"):
        stimulus.main(["sweep", str(path)])
