#!/usr/bin/env python3
"""Runs the sweeps that are too long for CI and writes their sections of doc/crossings.md."""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DOC = Path("doc/crossings.md")
CROSSINGS_CONFIG = "sweeps/crossings.toml"

# corner, what it crosses
CROSSINGS = [
    ("ss_cold_1v62_rc_low", "ss, -20 C, 1.62 V, res and cap low"),
    ("ff_hot_1v62", "ff, 85 C, 1.62 V, res and cap typical"),
    ("ff_cold_1v98_rc_high", "ff, -20 C, 1.98 V, res and cap high"),
    ("ss_hot_1v98", "ss, 85 C, 1.98 V, res and cap typical"),
]
TEMPERATURES = {"ss_cold_1v62_rc_low": -20, "ff_hot_1v62": 85, "ff_cold_1v98_rc_high": -20, "ss_hot_1v98": 85}

# the shortest bench of each block, and whether the trim code bears on it
BENCHES = [
    ("loop", "V-I converter loop", False, []),
    ("unit", "reference chain, bias and array at DC, two mismatch samples", True, ["--samples", "2"]),
    ("step", "latches, drivers, array and loads", False, []),
    ("startup", "whole macro from a supply ramp", True, []),
]

SEEDS = 10


def run(command, log):
    log.parent.mkdir(parents=True, exist_ok=True)
    started = time.time()
    done = subprocess.run(command, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n\n" + done.stdout + done.stderr)
    return done, time.time() - started


def figure_lines(output):
    """The bench's figure lines and the row verdicts that signoff sim prints."""
    figures = [line for line in output.splitlines() if re.match(r"^\S+ \S+ .*: \w+=", line)]
    rows = [line for line in output.splitlines() if line.startswith("row ")]
    return figures, rows


def verdict(done, rows):
    if done.returncode:
        return "failed to run"
    if not rows:
        return "no row judged"
    missed = [row for row in rows if ", met " not in row]
    return "missed: " + "; ".join(missed) if missed else "met"


def crossing_run(corner, bench, trims, extra):
    command = ["signoff", "sim", CROSSINGS_CONFIG, bench, "--corner", corner, "-j", "1",
               "--out", f"build/crossings/{corner}_{bench}", "--at", f"temp={TEMPERATURES[corner]}",
               "--at", f"trim={trims}"] + extra
    return run(command, Path(f"build/crossings/{corner}_{bench}.log"))


def crossings(jobs):
    cases = [(corner, about, bench, block, "0,31" if trimmed else "16", extra)
             for corner, about in CROSSINGS for bench, block, trimmed, extra in BENCHES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda case: crossing_run(case[0], case[2], case[4], case[5]), cases))
    lines = ["| Crossing | Bench | Trim | Figures | Rows |", "|---|---|---|---|---|"]
    failures = 0
    for (corner, about, bench, block, trims, _), (done, seconds) in zip(cases, results):
        figures, rows = figure_lines(done.stdout + done.stderr)
        result = verdict(done, rows)
        failures += result != "met"
        shown = "<br>".join(re.sub(r"^\S+ \S+ ", "", line) for line in figures) or "none"
        if done.returncode:
            error = [line for line in (done.stdout + done.stderr).splitlines() if "rror" in line][:2]
            shown += "<br>" + "<br>".join(error)
        lines.append(f"| {about} | {bench} ({block}) | {trims} | {shown} | {result} |")
        print(f"{corner} {bench}: {result} ({seconds:.0f} s)", flush=True)
    body = [f"Made by `python3 scripts/sweeps.py crossings -j {jobs}` (through `make crossings`) on "
            f"{time.strftime('%Y-%m-%d')}. Each block's shortest bench ran once at each crossing, on the netlists "
            f"that the configuration names (the extracted array); the logs are in build/crossings/. "
            f"{failures} of {len(cases)} bench runs did not meet every row.", ""] + lines
    write_section("Crossings", body)
    return 0


def mismatch(jobs, reuse=False):
    out = Path("build/mismatch")
    if not reuse:
        command = ["signoff", "sim", "signoff/sadtrim.toml", "ramp", "--corner", "tt", "--samples", str(SEEDS),
                   "-j", str(jobs), "--out", str(out)]
        _, seconds = run(command, Path("build/mismatch.log"))
        (out / "minutes.txt").write_text(f"{seconds / 60:.0f} {jobs}\n")
    minutes, cores = (out / "minutes.txt").read_text().split()
    lines = ["| Seed | DNL (LSB) | INL (LSB) |", "|---|---|---|"]
    found = 0
    for seed in range(1, SEEDS + 1):
        folder = out / "spec" / "ramp" / f"tt_sample_{seed}"
        text = (folder / "post.log").read_text() if (folder / "post.log").exists() else ""
        values = {name: re.search(rf"(?m)^{name} = (\S+)", text) for name in ("dnl_lsb", "inl_lsb")}
        if all(values.values()):
            found += 1
            lines.append(f"| {seed} | {float(values['dnl_lsb'][1]):.3f} | {float(values['inl_lsb'][1]):.3f} |")
        else:
            lines.append(f"| {seed} | no figure | no figure |")
    # the grounded couplings of scripts/lump_caps.py mark the extracted array
    cells = out / "spec" / "ramp" / "tt_sample_1" / "cells.spice"
    extracted = cells.exists() and "\nClump" in cells.read_text()
    body = [f"Made by `python3 scripts/sweeps.py mismatch -j {cores}` (through `make mismatch`): the ramp bench, "
            f"256 codes through the reference chain, bias, array and loads with the switch gates driven from the "
            f"pins, at tt with seeds 1 to {SEEDS}, on the {'extracted' if extracted else 'schematic'} array, "
            f"{time.strftime('%Y-%m-%d')}, {minutes} minutes with {cores} jobs. {found} of {SEEDS} runs gave figures; "
            f"the limits are 0.7 LSB of DNL and 0.8 LSB of INL."
            + (" The table was written again from those runs with --reuse." if reuse else ""), ""] + lines
    write_section("Mismatch", body)
    return 0 if found == SEEDS else 1


def write_section(title, body):
    """Replace one section of the document, keeping the other."""
    text = DOC.read_text() if DOC.exists() else ""
    sections = dict(re.findall(r"(?ms)^## (\w+)\n(.*?)(?=^## |\Z)", text))
    sections[title] = "\n".join(body) + "\n\n"
    head = ("# Crossings and mismatch\n\nGenerated by scripts/sweeps.py; rerun it rather than editing the "
            "tables.\n\n")
    DOC.write_text(head + "".join(f"## {name}\n{sections[name]}" for name in ("Crossings", "Mismatch")
                                  if name in sections).rstrip("\n") + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="sweeps.py")
    parser.add_argument("sweep", choices=["crossings", "mismatch"])
    parser.add_argument("-j", type=int, default=8, help="cores")
    parser.add_argument("--reuse", action="store_true", help="mismatch: rewrite the table from the runs in build/mismatch")
    arguments = parser.parse_args(argv)
    if arguments.sweep == "crossings":
        return crossings(arguments.j)
    return mismatch(arguments.j, arguments.reuse)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
