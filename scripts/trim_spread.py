#!/usr/bin/env python3
"""Generates doc/trim_spread.md and doc/trim_spread.png: the production trim on model dies from a Monte Carlo."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sadtrim import spread, trimbench  # noqa: E402

CONFIG = "sweeps/trim_spread.toml"
DOC = Path("doc/trim_spread.md")
CORNERS = ["tt", "ss_cold", "ff_hot"]
DIE_SEEDS = {"tt": 1, "ss_cold": 2, "ff_hot": 3}
SAMPLES = 30
# production trims at room temperature, whatever the corner's own
TEMPERATURE = 27


def simulate(out, jobs, count):
    command = ["signoff", "sim", CONFIG, "trim_spread", "--corner", ",".join(CORNERS),
               "--at", f"vdd={trimbench.TRIM_SUPPLY}", "--at", f"temp={TEMPERATURE}", "--samples", str(count),
               "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    started = time.time()
    done = subprocess.run(command, capture_output=True, text=True)
    seconds = time.time() - started
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(" ".join(command) + "\n\n" + done.stdout + done.stderr)
    (out / "wall.txt").write_text(f"{seconds:.0f} {jobs}\n")
    print(done.stdout + done.stderr, end="", flush=True)
    if done.returncode:
        raise spread.SpreadError(f"signoff sim exited with {done.returncode}; see {out / 'sim.log'}")


def samples(out, corner, count):
    """(seeds, full scales of each sample, conditions) of one corner's runs."""
    seeds, records, conditions = [], [], ""
    for sample in range(1, count + 1):
        folders = list((out / "spec" / "trim_spread").glob(f"{corner}_*sample_{sample}"))
        if len(folders) != 1:
            raise spread.SpreadError(f"{out}: {len(folders)} run folders for {corner} sample {sample}, not one")
        deck = (folders[0] / "run.sp").read_text()
        seed = re.search(r"(?m)^\.option seed=(\d+)", deck)
        if not seed:
            raise spread.SpreadError(f"{folders[0] / 'run.sp'} sets no seed")
        seeds.append(int(seed[1]))
        records.append(spread.read_record(folders[0] / "spread.txt"))
        conditions = deck.splitlines()[0].removeprefix("* run at ").strip()
        temperature = re.search(r"(?m)^\.temp\s+(\S+)", deck)
        if not temperature or float(temperature[1]) != TEMPERATURE:
            raise spread.SpreadError(f"{folders[0] / 'run.sp'} does not run at {TEMPERATURE} C")
    if len(set(seeds)) != len(seeds):
        raise spread.SpreadError(f"{corner}: the runs repeat a seed ({seeds})")
    return seeds, records, conditions


def seed_list(seeds):
    ordered = sorted(seeds)
    if ordered == list(range(ordered[0], ordered[-1] + 1)):
        return f"{ordered[0]} to {ordered[-1]}"
    return ", ".join(map(str, ordered))


def codes_used(codes):
    return ", ".join(f"{code} ({count})" for code, count in codes.items())


def missed(figures):
    if not figures["missed"]:
        return "0"
    return f"{figures['missed']} (by up to {figures['missed_by_pct']:.2f}%)"


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout.strip()
    return f"commit {commit or 'unknown'}" + (" with uncommitted changes in the tree" if changed else "")


def plot(results, figure_path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (codes_axis, error_axis) = pyplot.subplots(1, 2, figsize=(8, 3), dpi=100)
    bins = np.linspace(-spread.LIMIT_PCT, spread.LIMIT_PCT, 41)
    for corner, figures in results.items():
        codes_axis.bar(list(figures["codes"]), list(figures["codes"].values()), 0.8, label=corner)
        error_axis.hist(figures["errors"], bins=bins, histtype="step", label=corner)
    codes_axis.set_xlim(-0.5, 31.5)
    codes_axis.set_ylim(0, 1.4 * max(max(figures["codes"].values()) for figures in results.values()))
    codes_axis.set_xlabel("trim code")
    codes_axis.set_ylabel("dies")
    codes_axis.legend(fontsize=8, loc="upper center", ncol=3)
    for limit in (-spread.LIMIT_PCT, spread.LIMIT_PCT):
        error_axis.axvline(limit, color="grey", linestyle="--", linewidth=1)
    error_axis.set_xlim(-1.1 * spread.LIMIT_PCT, 1.1 * spread.LIMIT_PCT)
    error_axis.set_xlabel("full-scale error after trim (%)")
    error_axis.set_ylabel("dies")
    error_axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(figure_path)
    pyplot.close(figure)


def report(out, command, count, page):
    rows = ["| Corner | Conditions | Codes used (dies) | Mean | Sigma | Worst | Within 2% | Closer code missed "
            "| Rejected |", "|---|---|---|---|---|---|---|---|---|"]
    sampled = ["| Corner | Seeds | Full scale at trim 16 | Sigma | Trim step | Legs 0 to 4 (steps) | Leg sum error "
               "| Samples' own codes |", "|---|---|---|---|---|---|---|---|"]
    results, worst_sum = {}, 0.0
    for corner in CORNERS:
        seeds, records, conditions = samples(out, corner, count)
        laws = [spread.trim_law(record) for record in records]
        dies = spread.model_dies(laws, spread.DIES, DIE_SEEDS[corner])
        figures = results[corner] = spread.summary([spread.trim_die(die) for die in dies], dies)
        own = spread.summary([spread.trim_die(law) for law in laws])
        untrimmed = np.array([record[16] for record in records]) * 1e6
        step = np.mean([sum(law[1:]) for law in laws]) / 31
        shares = np.mean([law[1:] / (sum(law[1:]) / 31) for law in laws], axis=0)
        legs = max(spread.superposition_pct(record) for record in records)
        worst_sum = max(worst_sum, legs)
        rows.append(f"| {corner} | {conditions} | {codes_used(figures['codes'])} | {figures['mean_pct']:+.3f}% | "
                    f"{figures['sigma_pct']:.3f}% | {figures['worst_pct']:+.3f}% | {figures['within']} of "
                    f"{spread.DIES} | {missed(figures)} | {figures['rejected']} |")
        sampled.append(f"| {corner} | {seed_list(seeds)} | {untrimmed.mean():.2f} uA | {untrimmed.std(ddof=1):.3f} uA | "
                       f"{step * 1e6:.3f} uA | {', '.join(f'{share:.2f}' for share in shares)} | {legs:.3f}% | "
                       f"{codes_used(own['codes'])} |")
    figure_path = page.with_suffix(".png")
    plot(results, figure_path)
    wall = (out / "wall.txt").read_text().split() if (out / "wall.txt").exists() else None
    timing = (f" The {count * len(CORNERS)} simulations took {float(wall[0]) / 60:.1f} min on {wall[1]} cores."
              if wall else "")
    text = f"""# Trim spread

Generated by scripts/trim_spread.py, which also writes {figure_path.name}. Rerun it rather than editing this page.

The full scale of sadtrim is set by the reference chain (OTA, lvt follower and its resistor) and the 5-bit trim
mirror, and the production tester trims it to 127.5 uA through trim[4:0] with sadtrim/trim.py. Here that
procedure runs unchanged on {spread.DIES} model dies at each corner, which carry the mismatch of the reference
chain, the trim mirror, the bias generator and the array.

## Results

The table gives the codes that the trim chose and the full-scale error after trim from 127.5 uA, over all
{spread.DIES} dies of a corner. A die whose best measured code misses the target by more than {spread.LIMIT_PCT}% is
rejected by the trim (trim.Rejected). It is counted in the last column and enters the error figures at that
best code. A closer code is missed where another trim code, tried on the die's law, would have landed nearer the
target than the one that the trim chose, and the loss is given in % of the target.

Errors beyond half a trim step come from uneven steps at the carries of the binary legs. The legs' sizes, in
mean steps, are given with the samples below.

{chr(10).join(rows)}

![Trim codes and full-scale error after trim]({figure_path.name})

## Model dies

benches/trim_spread.sp holds the reference chain, the trim mirror, the bias generator, the array and the loads
at DC, with the switch gates held by static sources. The array is the one that the configuration names (the
extracted array). outn is held at avdd through an ammeter, as on the tester, and full scale is the ammeter
current at code 255 less that at code 0. Every operating point starts from the nodesets of
benches/reference_chain.spice and must pass the bias window and the full-scale window of sadtrim/measure.py, so a
false DC state fails the run instead of giving a full scale.

`signoff sim` runs the deck with the kit's mismatch models (MC_MM_SWITCH=1, no process Monte Carlo) for
{count} samples at each corner, at the trim supply of {trimbench.TRIM_SUPPLY} V and {TEMPERATURE} C, where production
trims, with the corner's process, resistor and capacitor corners. One run keeps its mismatch over all its operating points, which are
trim codes {", ".join(map(str, spread.TRIM_CODES))}, each at codes 0 and 255.

Each sample gives a trim law, which is its full scale at trim 0 plus one step for each binary leg that is on. In
every sample the check codes 24 and 31 lie within {worst_sum:.3f}% of that law, so the legs add up. We fit the
mean and covariance of the six terms over the samples of a corner and draw {spread.DIES} laws from that normal
distribution (numpy default_rng with seed {DIE_SEEDS["tt"]} for tt, {DIE_SEEDS["ss_cold"]} for ss_cold and
{DIE_SEEDS["ff_hot"]} for ff_hot). Each die is then trimmed by sadtrim.trim.trim with its law as the measurement.

The samples are listed below. Full scale at trim 16 is the untrimmed part, the trim step is the mean step from
trim 0 to 31, and the legs are given in such steps (1, 2, 4, 8 and 16 would be exact). The leg sum error is the
worst distance of codes 24 and 31 from the trim law, and the last column trims the samples themselves.

{chr(10).join(sampled)}

## What the model dies leave out

- Supply and temperature drift after the trim. The trim bench holds the trimmed code over 1.62 to 1.98 V at
  27 C, and at 1.8 V alone from -20 to 85 C, on the die without mismatch (rows full_scale_trimmed and
  full_scale_trimmed_temperature).
- Process spread inside a corner. The process Monte Carlo is off, so the three corners stand for it.
- The array's mismatch beyond its sum. It enters the full scale only as the mean of 255 units, and its effect
  on linearity is judged by the dnl and inl rows.
- Tails beyond the normal fit. The dies come from a fit to {count} samples a corner, so their extremes are
  extrapolated.
- The tester's own error. The ammeter is ideal, and the trim pins and switch gates are static sources.

## Run

`make trim-spread` runs the simulations and writes this page. This page was made by `{command}` at
{revision()}, on {time.strftime("%Y-%m-%d")}.{timing} The run folders are in {out}/spec/trim_spread.
"""
    page.write_text(text)
    return results


def main(argv):
    parser = argparse.ArgumentParser(prog="trim_spread.py")
    parser.add_argument("--out", type=Path, default=Path("build/trim_spread/main"), help="run folder")
    parser.add_argument("-j", type=int, default=3, help="cores")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples a corner")
    parser.add_argument("--page", type=Path, default=DOC, help="page to write, with its figure beside it")
    parser.add_argument("--reuse", action="store_true", help="write the page again from the runs in --out")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3", "scripts/trim_spread.py"] + argv)
    try:
        if not arguments.reuse:
            simulate(arguments.out, arguments.j, arguments.samples)
        results = report(arguments.out, command, arguments.samples, arguments.page)
    except (spread.SpreadError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for corner, figures in results.items():
        print(f"{corner}: codes {codes_used(figures['codes'])}, error {figures['mean_pct']:+.3f}% mean, "
              f"{figures['sigma_pct']:.3f}% sigma, {figures['worst_pct']:+.3f}% worst, "
              f"{figures['rejected']} rejected")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
