"""Command bench of the logic, which runs the self-checking testbench and the reset test of sadtrim_logic in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

SEED = 7
TESTBENCHES = (("sadtrim_logic_tb", ("checks", "failures")),
               ("sadtrim_logic_reset_tb", ("checks", "reset_unknowns")))


class LogicBenchError(Exception):
    pass


def figures(text, names, source):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=(.*)$", text)
        if not found:
            stopped = re.search(r"(?m)^error: no end after .*$", text)
            reason = stopped[0] if stopped else "the simulation did not finish or printed something else"
            raise LogicBenchError(f"{source} printed no '{name} =' line ({reason})")
        if len(found) > 1:
            raise LogicBenchError(f"{source} printed {len(found)} '{name} =' lines")
        if not re.fullmatch(r"\s*\d+\s*", found[0]):
            raise LogicBenchError(f"{source} printed '{name} ={found[0]}', which is not a count")
        values[name] = int(found[0])
    return values


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LogicBenchError(f"{command[0]} can't be started: {error}") from None
    (Path(folder) / log).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LogicBenchError(f"{command[0]} exited with {done.returncode}; see {Path(folder) / log}")
    return done.stdout


def simulate(top, names, root, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on PATH; the logic bench needs Icarus Verilog")
    sources = [str(root / "tb" / f"{top}.sv"), str(root / "rtl" / "sadtrim_logic.sv")]
    run(["iverilog", "-g2012", "-s", top, "-o", f"{top}.vvp", *sources], folder, f"{top}.compile.log")
    output = run(["vvp", "-n", f"{top}.vvp", f"+seed={SEED}"], folder, f"{top}.log")
    values = figures(output, names, top)
    if values["checks"] == 0:
        raise LogicBenchError(f"{top} made no checks")
    for line in output.splitlines():
        if line.startswith(("fail at ", "unknown at ")):
            print(f"* {line}")
    return values


def main():
    root = Path.cwd()
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logicbench-")
    try:
        results = [simulate(top, names, root, folder) for top, names in TESTBENCHES]
    except LogicBenchError as error:
        print(f"Error: {error}")
        return 1
    print(f"* run in {folder}, {results[0]['checks']} and {results[1]['checks']} checks")
    print(f"failures = {results[0]['failures']}")
    print(f"reset_unknowns = {results[1]['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
