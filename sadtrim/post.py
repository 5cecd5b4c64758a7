"""Figures of the transistor benches, from what each deck wrote in its run folder.

Run as `python3 -m sadtrim.post BENCH` after the deck, with SIGNOFF_DIR and SIGNOFF_DVDD set as the
sign-off tool sets them. It prints `name = number` lines and exits non-zero when a figure cannot be made.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure

BITS = [f"d{bit}" for bit in range(8)]


def folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise measure.MeasurementError("SIGNOFF_DIR is not set") from None


def level(name):
    try:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError):
        raise measure.MeasurementError(f"SIGNOFF_{name.upper()} is not set to a number") from None


def samples(path):
    """The table and its static samples (falling edge, code, settled output)."""
    table = measure.read_table(path)
    bits = [measure.column(table, bit) for bit in BITS]
    found = measure.static_samples(measure.column(table, "time"), measure.column(table, "vdiff"),
                                   measure.column(table, "clk"), bits, level("dvdd") / 2)
    return table, found


def waveform_points(path):
    return [(code, value) for _, code, value in samples(path)[1]]


def function():
    points = waveform_points(folder() / "function.txt")
    return {"max_error_lsb": measure.max_error_lsb(points)}


def ramp():
    points = waveform_points(folder() / "ramp.txt")
    dnl, inl = measure.linearity(points)
    return {"dnl_lsb": dnl, "inl_lsb": inl}


def step():
    table, found = samples(folder() / "step.txt")
    _, lsb = measure.endpoint_line([(code, value) for _, code, value in found])
    time, output = measure.column(table, "time"), measure.column(table, "vdiff")
    worst, seen = 0.0, set()
    for (_, before, _), (edge, code, _) in zip(found, found[1:]):
        if {before, code} == {0, measure.FULL_CODE}:
            worst = max(worst, measure.settling_time(time, output, edge, lsb / 2))
            seen.add(code)
    if seen != {0, measure.FULL_CODE}:
        raise measure.MeasurementError("the step bench needs a rising and a falling full-scale step")
    return {"settle_ns": worst * 1e9}


def startup():
    table = measure.read_table(folder() / "startup.txt")
    time, supply, output = (measure.column(table, name) for name in ("time", "avdd", "vdiff"))
    ready = measure.crossings(time, supply, 0.9 * level("vdd"), True)
    if not ready.size:
        raise measure.MeasurementError("avdd never reaches 90% of its value")
    settled = measure.last_exit(time, output, 0.01, 30e-6)
    return {"time_us": max(settled - ready[0], 0.0) * 1e6}


def unit():
    path = folder() / "unit.txt"
    currents = {}
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error.strerror}") from None
    for line in filter(str.strip, lines):
        words = line.split()
        if len(words) != 2:
            raise measure.MeasurementError(f"{path}: '{line}' is not 'code current'")
        try:
            currents[int(words[0])] = float(words[1])
        except ValueError:
            raise measure.MeasurementError(f"{path}: '{line}' is not 'code current'") from None
    if not {0, 1, measure.FULL_CODE} <= set(currents):
        raise measure.MeasurementError(f"{path} needs the currents at codes 0, 1 and 255")
    return {"i_unit_na": measure.unit_current_na(currents[0], currents[1], currents[measure.FULL_CODE])}


BENCHES = {"function": function, "ramp": ramp, "step": step, "startup": startup, "unit": unit}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m sadtrim.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]]()
    except measure.MeasurementError as error:
        print(f"Error: {argv[0]}: {error}")
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"Error: {argv[0]}: {name} is not finite")
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
