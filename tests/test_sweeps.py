import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sadtrim import measure, stimulus
from test_measure import BITS, LSB, VBC, VBN, ZERO, bench, follower, ramp_points, write_table

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("sweeps", ROOT / "scripts" / "sweeps.py")
sweeps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweeps)

# the codes on the pins in each period of build/stimulus/ramp.vec
PINS = np.array([0] * stimulus.PREROLL + stimulus.ramp_codes())


def moved(code, lsb_share):
    errors = np.zeros(256)
    errors[code] = lsb_share
    return errors


def pin_errors(errors):
    """Errors of the ramp codes spread over the pin sequence, which holds code 0 for the preroll."""
    spread = np.zeros(len(PINS))
    spread[stimulus.PREROLL:stimulus.PREROLL + 256] = errors
    return spread


def stand_in_table(errors):
    table = follower(PINS, ZERO + LSB * (PINS + pin_errors(errors)), step=2e-9)
    table["vbn"], table["vbc"] = np.full(table["time"].shape, VBN), np.full(table["time"].shape, VBC)
    return table


def macro_table(errors, vbn=VBN):
    table = bench(PINS, ZERO + LSB * (PINS + pin_errors(errors)))
    table["vbn"], table["vbc"] = np.full(table["time"].shape, vbn), np.full(table["time"].shape, VBC)
    return table


# comparison arithmetic

def test_identical_ramps_differ_by_nothing():
    points = ramp_points(moved(40, 0.2) + moved(200, -0.3))
    result = sweeps.compare_ramps(points, points)
    assert result["stand_in"] == result["macro"]
    assert result["macro"]["inl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert result["macro"]["dnl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert result["inl_difference"]["lsb"] == 0 and result["dnl_difference"]["lsb"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_one_code_moved_by_a_tenth(sign):
    result = sweeps.compare_ramps(ramp_points(np.zeros(256)), ramp_points(moved(100, 0.1 * sign)))
    assert result["inl_difference"] == {"lsb": pytest.approx(0.1 * sign, abs=1e-9), "code": 100}
    # the step to code 100 grows and the step from it shrinks by as much; the first is named
    assert result["dnl_difference"] == {"lsb": pytest.approx(0.1 * sign, abs=1e-9), "code": 100}
    assert result["stand_in"]["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["macro"]["inl_lsb"] == pytest.approx(0.1, abs=1e-9)


def test_each_ramp_in_its_own_lsb():
    # a full scale 2% larger with the same shape gives no difference in LSB
    points = ramp_points(moved(100, 0.1))
    larger = [(code, 1.02 * value) for code, value in points]
    result = sweeps.compare_ramps(points, larger)
    assert result["macro"]["lsb_v"] == pytest.approx(1.02 * result["stand_in"]["lsb_v"], rel=1e-12)
    assert result["inl_difference"]["lsb"] == pytest.approx(0, abs=1e-9)


def test_missing_code_is_refused():
    points = [point for point in ramp_points(np.zeros(256)) if point[0] != 17]
    with pytest.raises(measure.MeasurementError, match="missing \\[17\\]"):
        sweeps.compare_ramps(ramp_points(np.zeros(256)), points)


def test_both_benches_sampled_from_their_tables():
    # the stand-in samples each period after its pins; the macro samples after the falling clk edge
    stand_in = sweeps.post.ramp_points(stand_in_table(np.zeros(256)), 1.8)
    macro = [(code, value) for _, code, value in sweeps.macro_ramp_points(macro_table(moved(130, -0.1)), 1.8)]
    result = sweeps.compare_ramps(stand_in, macro)
    assert result["inl_difference"]["code"] == 130
    assert result["inl_difference"]["lsb"] == pytest.approx(-0.1, abs=1e-4)
    assert result["dnl_difference"]["lsb"] == pytest.approx(-0.1, abs=1e-4)


# the post of the whole-macro ramp

def macro_post(folder):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_DVDD": "1.8", "SIGNOFF_TRIM": "16"}
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "sweeps.py"), "ramp-macro-post"], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def test_macro_post(tmp_path):
    write_table(tmp_path / "ramp.txt", macro_table(moved(100, 0.1)))
    done = macro_post(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert figures == {"dnl_lsb": pytest.approx(0.1, abs=1e-4), "inl_lsb": pytest.approx(0.1, abs=1e-4)}


def test_macro_post_bias_off(tmp_path):
    write_table(tmp_path / "ramp.txt", macro_table(np.zeros(256), vbn=1.64))
    done = macro_post(tmp_path)
    assert done.returncode == 1 and "VBN 1.640 V" in done.stderr


def test_macro_post_without_table(tmp_path):
    done = macro_post(tmp_path)
    assert done.returncode == 1 and "cannot read" in done.stderr


# the run and its record

def failed_run(returncode, output):
    def run(command, log):
        return subprocess.CompletedProcess(command, returncode, output, ""), 1.0
    return run


@pytest.mark.parametrize("returncode, output", [
    (1, "ramp tt: dnl_lsb=0.004, inl_lsb=0.004\nramp_macro tt: the post of bench ramp_macro exited with 1\n"),
    (0, "ramp tt: dnl_lsb=0.004, inl_lsb=0.004\nramp_macro tt: no line 'name = number' was printed\n"),
])
def test_failed_run_fails(tmp_path, monkeypatch, returncode, output):
    monkeypatch.setattr(sweeps, "run", failed_run(returncode, output))
    monkeypatch.setattr(sweeps, "tree", lambda: ("abc1234", []))
    monkeypatch.setattr(sweeps, "RAMP_OUT", tmp_path / "ramp_compare")
    monkeypatch.setattr(sweeps, "DOC", tmp_path / "crossings.md")
    assert sweeps.ramp_compare(2) == 1
    assert not (tmp_path / "crossings.md").exists()
    assert not (tmp_path / "ramp_compare.json").exists()


def test_run_figures():
    output = ("ramp tt: dnl_lsb=0.004217, inl_lsb=0.0043183\n"
              "ramp_macro tt: the post of bench ramp_macro exited with 1: Error: x=1\n"
              "ramp_macro tt: no line 'name = number' was printed\n")
    assert sweeps.run_figures(output, "ramp", "tt") == "ramp tt: dnl_lsb=0.004217, inl_lsb=0.0043183"
    assert sweeps.run_figures(output, "ramp_macro", "tt") is None
    assert sweeps.run_figures(output, "ramp", "ss_cold") is None


def finished_run(out, macro_errors):
    """A run of both benches that wrote their folders as signoff sim does."""
    def run(command, log):
        benches = [("ramp", stand_in_table(np.zeros(256)), ("time", "vdiff", *BITS, "vbn", "vbc")),
                   ("ramp_macro", macro_table(macro_errors), ("time", "vdiff", "clk", *BITS, "vbn", "vbc"))]
        for bench, table, names in benches:
            folder = out / "spec" / bench / "tt"
            folder.mkdir(parents=True)
            (folder / "run.sp").write_text("title\n.param vdd=1.8\n.param dvdd=1.8\n")
            write_table(folder / "ramp.txt", table, names)
            (folder / "post.log").write_text("dnl_lsb = 0.1\ninl_lsb = 0.1\n")
        output = "ramp tt: dnl_lsb=0, inl_lsb=0\nramp_macro tt: dnl_lsb=0.1, inl_lsb=0.1\nNot a sign-off.\n"
        return subprocess.CompletedProcess(command, 0, output, ""), 90.0
    return run


def test_run_writes_its_section(tmp_path, monkeypatch, capsys):
    out = tmp_path / "ramp_compare"
    monkeypatch.setattr(sweeps, "run", finished_run(out, moved(77, 0.1)))
    monkeypatch.setattr(sweeps, "tree", lambda: ("abc1234", ["scripts/sweeps.py"]))
    monkeypatch.setattr(sweeps, "RAMP_OUT", out)
    monkeypatch.setattr(sweeps, "DOC", tmp_path / "crossings.md")
    assert sweeps.main(["ramp-compare", "-j", "8"]) == 0
    printed = capsys.readouterr().out
    assert "INL +0.1000 LSB at code 77, DNL +0.1000 LSB at the step to code 77" in printed
    assert "corner tt" in printed
    section = (tmp_path / "crossings.md").read_text()
    assert "## Ramp stand-in\n" in section and "--samples 0 -j 2" in section
    assert "commit abc1234 with uncommitted changes to scripts/sweeps.py" in section
    assert "| ramp_macro | whole macro" in section
    # a rewrite from the same runs gives the same figures
    assert sweeps.main(["ramp-compare", "--reuse"]) == 0
    assert "INL +0.1000 LSB at code 77" in capsys.readouterr().out


def test_reuse_without_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "RAMP_OUT", tmp_path / "ramp_compare")
    assert sweeps.main(["ramp-compare", "--reuse"]) == 1


def test_section_added_beside_the_others(tmp_path, monkeypatch):
    document = tmp_path / "crossings.md"
    monkeypatch.setattr(sweeps, "DOC", document)
    old = ("# Crossings and mismatch\n\nGenerated by scripts/sweeps.py; rerun it rather than editing the tables.\n\n"
           "## Crossings\nMade by a.\n\n| a |\n|---|\n| 1 |\n## Mismatch\nMade by b.\n\n| b |\n|---|\n| 2 |\n")
    document.write_text(old)
    sweeps.write_section("Ramp stand-in", ["Made by c.", "", "| c |"])
    assert document.read_text() == old + "## Ramp stand-in\nMade by c.\n\n| c |\n"
    sweeps.write_section("Mismatch", ["Made by b.", "", "| b |", "|---|", "| 2 |"])
    sweeps.write_section("Ramp stand-in", ["Made by d."])
    assert document.read_text() == old.replace("| 2 |\n", "| 2 |\n\n") + "## Ramp stand-in\nMade by d.\n"
