#!/usr/bin/env python3
"""Runs the sweeps that are too long for CI and writes their sections of doc/crossings.md."""

import argparse
import json
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sadtrim import measure, post, stimulus  # noqa: E402

DOC = Path("doc/crossings.md")
SECTIONS = ("Crossings", "Mismatch", "Ramp stand-in")
CROSSINGS_CONFIG = "sweeps/crossings.toml"

# corner, what it crosses
CROSSINGS = [
    ("ss_cold_1v62_rc_low", "ss, -20 C, 1.62 V, res and cap low"),
    ("ff_hot_1v62", "ff, 85 C, 1.62 V, res and cap typical"),
    ("ff_cold_1v98_rc_high", "ff, -20 C, 1.98 V, res and cap high"),
    ("ss_hot_1v98", "ss, 85 C, 1.98 V, res and cap typical"),
    ("ss_hot_split_fast_logic", "ss, 85 C, avdd 1.62 V, dvdd 1.98 V, res and cap typical"),
    ("ff_cold_split_slow_logic", "ff, -20 C, avdd 1.98 V, dvdd 1.62 V, res and cap high"),
]
TEMPERATURES = {"ss_cold_1v62_rc_low": -20, "ff_hot_1v62": 85, "ff_cold_1v98_rc_high": -20, "ss_hot_1v98": 85,
                "ss_hot_split_fast_logic": 85, "ff_cold_split_slow_logic": -20}

# the shortest bench of each block, and whether the trim code bears on it
BENCHES = [
    ("loop", "V-I converter loop", False, []),
    ("trim_steps", "trim mirror output at every trim code", False, []),
    ("unit", "reference chain, bias and array at DC, two mismatch samples", True, ["--samples", "2"]),
    ("step", "latches, drivers, array and loads", False, []),
    ("startup", "whole macro from a supply ramp", True, []),
]

# Where the supplies are split, the code sequence runs too, for the latches' hold between the two.
SPLIT_BENCHES = [("function", "code sequence through the whole macro", False, [])]

SEEDS = 10

# both ramps on the nominal die at one corner: the sign-off's stand-in and the whole macro
RAMP_CONFIG = "sweeps/ramp_compare.toml"
RAMP_CORNER = "tt"
RAMP_OUT = Path("build/ramp_compare")
RAMP_BENCHES = [("ramp", "reference chain, bias, array and loads, switch gates driven from the pins"),
                ("ramp_macro", "whole macro: register, decoder, clock buffer and latch bank on transistors")]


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
             for corner, about in CROSSINGS
             for bench, block, trimmed, extra in BENCHES + (SPLIT_BENCHES if "split" in corner else [])]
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
            f"{time.strftime('%Y-%m-%d')}. Each block's shortest bench ran once at each crossing, and the code "
            f"sequence at the two split pairings, on the netlists "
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


def macro_ramp_points(table, dvdd):
    """(falling edge, code, settled output) of each ramp code through the whole macro.

    Each sample is 95 ns after the falling clk edge that follows the rising edge that captured the code. Code 0 is
    held for the preroll, so the samples of the ramp are the 256 after it."""
    found = measure.static_samples(measure.column(table, "time"), measure.column(table, "vdiff"),
                                   measure.column(table, "clk"), [measure.column(table, bit) for bit in post.BITS],
                                   dvdd / 2)
    return found[stimulus.PREROLL:stimulus.PREROLL + len(stimulus.ramp_codes())]


def ramp_macro_post():
    """The post of the ramp_macro bench: its DNL and INL, with the bias and full scale checked as the other posts do."""
    _, found = post.samples(post.folder() / "ramp.txt")
    points = [(code, value) for _, code, value in found[stimulus.PREROLL:stimulus.PREROLL + len(stimulus.ramp_codes())]]
    post.endpoint_line(points)
    dnl, inl = measure.linearity(points)
    print(f"dnl_lsb = {dnl:.6g}")
    print(f"inl_lsb = {inl:.6g}")
    return 0


def compare_ramps(stand_in, macro):
    """DNL, INL and LSB of each ramp and their largest code-by-code differences, whole macro minus stand-in.

    Both take (code, settled output) at every code 0 to 255. The differences are signed, at the code of the largest
    magnitude; a DNL difference sits at the upper code of its step."""
    result = {}
    errors = {}
    for name, points in (("stand_in", stand_in), ("macro", macro)):
        dnl, inl, lsb = measure.code_errors(points)
        errors[name] = dnl, inl
        result[name] = {"dnl_lsb": float(np.abs(dnl).max()), "inl_lsb": float(np.abs(inl).max()), "lsb_v": float(lsb)}
    for index, kind in enumerate(("dnl", "inl")):
        difference = errors["macro"][index] - errors["stand_in"][index]
        worst = int(np.argmax(np.abs(difference)))
        result[f"{kind}_difference"] = {"lsb": float(difference[worst]), "code": worst + (kind == "dnl")}
    return result


def run_figures(output, bench, corner):
    """The line of figures that signoff sim printed for one run, or None: its name=number pairs and nothing else."""
    for line in output.splitlines():
        if re.match(rf"^{re.escape(bench)} {re.escape(corner)}: \w+=[^\s,]+(, \w+=[^\s,]+)*$", line):
            return line
    return None


def run_parameter(folder, name):
    """A .param that signoff wrote into a run's deck."""
    deck = folder / "run.sp"
    found = re.search(rf"(?mi)^\.param {name}=(\S+)$", deck.read_text()) if deck.exists() else None
    if not found:
        raise measure.MeasurementError(f"{deck} sets no .param {name}")
    return float(found[1])


def run_minutes(folder):
    """Minutes from a run's deck being written to its post's log, from the file times."""
    paths = [folder / "run.sp", folder / "post.log"]
    if not all(path.exists() for path in paths):
        raise measure.MeasurementError(f"{folder} lacks run.sp or post.log, so the run has no time")
    return (paths[1].stat().st_mtime - paths[0].stat().st_mtime) / 60


def tree():
    """The commit that the work tree stands on, and the files that differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], capture_output=True, text=True)
    if head.returncode or status.returncode:
        raise RuntimeError("git cannot name the tree of this run: " + (head.stderr + status.stderr).strip())
    return head.stdout.strip(), [line[3:] for line in status.stdout.splitlines() if line.strip()]


def ramp_compare(jobs, reuse=False):
    record = Path(f"{RAMP_OUT}.json")
    jobs = min(jobs, len(RAMP_BENCHES))
    command = ["signoff", "sim", RAMP_CONFIG, *(bench for bench, _ in RAMP_BENCHES), "--corner", RAMP_CORNER,
               "--samples", "0", "-j", str(jobs), "--out", str(RAMP_OUT)]
    if not reuse:
        commit, changed = tree()
        started = resource.getrusage(resource.RUSAGE_CHILDREN)
        done, seconds = run(command, Path(f"{RAMP_OUT}.log"))
        ended = resource.getrusage(resource.RUSAGE_CHILDREN)
        output = done.stdout + done.stderr
        figures = {bench: run_figures(output, bench, RAMP_CORNER) for bench, _ in RAMP_BENCHES}
        missing = [bench for bench, line in figures.items() if line is None]
        if done.returncode or missing:
            print(output, file=sys.stderr)
            print(f"ramp-compare: signoff sim exited with {done.returncode}"
                  + (f" and gave no figures for {', '.join(missing)}" if missing else "")
                  + f"; the log is {RAMP_OUT}.log", file=sys.stderr)
            return 1
        cpu = (ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime) / 60
        record.write_text(json.dumps({"command": " ".join(command), "jobs": jobs, "wall_minutes": seconds / 60,
                                      "cpu_minutes": cpu, "date": time.strftime("%Y-%m-%d"), "commit": commit,
                                      "changed": changed, "figures": figures}, indent=1) + "\n")
    if not record.exists():
        raise measure.MeasurementError(f"{record} does not exist: run ramp-compare without --reuse first")
    run_record = json.loads(record.read_text())

    points, minutes = {}, {}
    for bench, _ in RAMP_BENCHES:
        folder = RAMP_OUT / "spec" / bench / RAMP_CORNER
        table = measure.read_table(folder / "ramp.txt")
        dvdd = run_parameter(folder, "dvdd")
        if bench == "ramp":
            points[bench] = post.ramp_points(table, dvdd)
        else:
            points[bench] = [(code, value) for _, code, value in macro_ramp_points(table, dvdd)]
        minutes[bench] = run_minutes(folder)
    result = compare_ramps(points["ramp"], points["ramp_macro"])

    lines = ["| Bench | What it simulates | DNL (LSB) | INL (LSB) | LSB (mV) | Run (min) |",
             "|---|---|---|---|---|---|"]
    for (bench, about), key in zip(RAMP_BENCHES, ("stand_in", "macro")):
        figures = result[key]
        lines.append(f"| {bench} | {about} | {figures['dnl_lsb']:.4f} | {figures['inl_lsb']:.4f} | "
                     f"{figures['lsb_v'] * 1e3:.4f} | {minutes[bench]:.1f} |")
        print(f"{bench} {RAMP_CORNER}: DNL {figures['dnl_lsb']:.4f} LSB, INL {figures['inl_lsb']:.4f} LSB, "
              f"LSB {figures['lsb_v'] * 1e3:.4f} mV, run {minutes[bench]:.1f} min")
    inl_worst, dnl_worst = result["inl_difference"], result["dnl_difference"]
    difference = (f"Largest code-by-code difference, whole macro minus stand-in: INL {inl_worst['lsb']:+.4f} LSB at "
                  f"code {inl_worst['code']}, DNL {dnl_worst['lsb']:+.4f} LSB at the step to code {dnl_worst['code']}")
    print(difference)
    print(f"corner {RAMP_CORNER}, nominal die (--samples 0); {run_record['wall_minutes']:.1f} min wall and "
          f"{run_record['cpu_minutes']:.1f} CPU min with {run_record['jobs']} jobs; log {RAMP_OUT}.log")

    changed = run_record["changed"]
    tree_words = f"the tree of commit {run_record['commit']}" + (
        f" with uncommitted changes to {', '.join(changed)}" if changed else "")
    body = [f"Made by `python3 scripts/sweeps.py ramp-compare -j {run_record['jobs']}` (through `make ramp-compare`), "
            f"which ran `{run_record['command']}` on {run_record['date']}, on {tree_words}. Both ramps step the "
            f"256 codes at 10 MS/s at {RAMP_CORNER} on the nominal die (no mismatch), with the same simulator "
            f"options and time steps; the ramp bench of the DNL and INL rows is the stand-in for the whole macro. "
            f"The run took {run_record['wall_minutes']:.1f} minutes wall and {run_record['cpu_minutes']:.1f} CPU "
            f"minutes with {run_record['jobs']} jobs; each bench's time below is from its run folder's file times."
            + (" The figures were computed again from those runs with --reuse." if reuse else ""), ""] + lines + [
            "", f"{difference}. Each ramp is measured in its own LSB, on its line through codes 0 and 255."]
    write_section("Ramp stand-in", body)
    return 0


def write_section(title, body):
    """Replace one section of the document, keeping the others."""
    text = DOC.read_text() if DOC.exists() else ""
    sections = dict(re.findall(r"(?ms)^## ([^\n]+)\n(.*?)(?=^## |\Z)", text))
    sections[title] = "\n".join(body) + "\n\n"
    head = ("# Crossings and mismatch\n\nGenerated by scripts/sweeps.py; rerun it rather than editing the "
            "tables.\n\n")
    DOC.write_text(head + "".join(f"## {name}\n{sections[name]}" for name in SECTIONS
                                  if name in sections).rstrip("\n") + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="sweeps.py")
    parser.add_argument("sweep", choices=["crossings", "mismatch", "ramp-compare", "ramp-macro-post"],
                        help="ramp-macro-post is the post of the ramp_macro bench, which signoff runs")
    parser.add_argument("-j", type=int, default=8, help="cores (ramp-compare uses two at most)")
    parser.add_argument("--reuse", action="store_true",
                        help="mismatch, ramp-compare: rewrite the section from the runs in build/ without rerunning")
    arguments = parser.parse_args(argv)
    if arguments.sweep == "crossings":
        return crossings(arguments.j)
    try:
        if arguments.sweep == "ramp-compare":
            return ramp_compare(arguments.j, arguments.reuse)
        if arguments.sweep == "ramp-macro-post":
            return ramp_macro_post()
    except measure.MeasurementError as error:
        print(f"Error: {arguments.sweep}: {error}", file=sys.stderr)
        return 1
    return mismatch(arguments.j, arguments.reuse)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
