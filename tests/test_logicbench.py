import sys

import pytest

from sadtrim import logicbench

OUTPUT = "checks = 2262\nfailures = 0\n$finish called at 226190 (1s)\n"


def test_figures_read():
    assert logicbench.figures(OUTPUT, ("checks", "failures"), "tb") == {"checks": 2262, "failures": 0}


def test_missing_line():
    with pytest.raises(logicbench.LogicBenchError, match="no 'reset_unknowns =' line"):
        logicbench.figures(OUTPUT, ("checks", "reset_unknowns"), "tb")


def test_cycle_limit_named():
    with pytest.raises(logicbench.LogicBenchError, match="no end after 2400 cycles"):
        logicbench.figures("error: no end after 2400 cycles\n", ("failures",), "tb")


@pytest.mark.parametrize("value", ["", " x", " 1.5", " -1", " 3 4", " 0x10"])
def test_garbled_count(value):
    with pytest.raises(logicbench.LogicBenchError, match="not a count"):
        logicbench.figures(f"failures ={value}\n", ("failures",), "tb")


def test_repeated_line():
    with pytest.raises(logicbench.LogicBenchError, match="2 'failures =' lines"):
        logicbench.figures("failures = 0\nfailures = 3\n", ("failures",), "tb")


def test_failure_lines_not_read_as_count():
    text = "fail at sweep, code 00: expected t 0000 b 0, seen t 0001 b 0\nfailures = 1\n"
    assert logicbench.figures(text, ("failures",), "tb") == {"failures": 1}


def test_nonzero_exit(tmp_path):
    command = [sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(3)"]
    with pytest.raises(logicbench.LogicBenchError, match="exited with 3"):
        logicbench.run(command, tmp_path, "run.log")
    assert "failures = 0" in (tmp_path / "run.log").read_text()


def test_missing_program(tmp_path):
    with pytest.raises(logicbench.LogicBenchError, match="can't be started"):
        logicbench.run([str(tmp_path / "iverilog")], tmp_path, "run.log")
