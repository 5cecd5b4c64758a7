#!/usr/bin/env python3
"""Generates the datasheet's curves (doc/transfer.png, doc/settling.png, doc/spectrum.png, doc/tone.png) from a sign-off run.

Usage: scripts/datasheet_plots.py SPEC_FOLDER OUT_FOLDER LABEL, where SPEC_FOLDER is the spec folder of a
`signoff run` of signoff/sadtrim.toml and LABEL names that run in the plot titles.
"""

import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sadtrim import measure, model  # noqa: E402
from sadtrim.post import BITS, ramp_points  # noqa: E402

DVDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def static(path, dvdd):
    table = measure.read_table(path)
    time, output = measure.column(table, "time"), measure.column(table, "vdiff")
    found = measure.static_samples(time, output, measure.column(table, "clk"),
                                   [measure.column(table, bit) for bit in BITS], dvdd / 2)
    return table, found


def transfer(spec, pyplot, label):
    """Ramp at tt, first seed: output against code, and DNL and INL."""
    points = ramp_points(measure.read_table(spec / "ramp" / "tt_sample_1" / "ramp.txt"), DVDD["tt"])
    values = np.array([value for _, value in sorted(points)])
    lsb = (values[-1] - values[0]) / 255
    inl = (values - values[0]) / lsb - np.arange(256)
    dnl = np.diff(values) / lsb - 1
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[1, 1])
    upper.plot(np.arange(256), values * 1e3, linewidth=1)
    upper.set_ylabel("settled vdiff (mV)")
    upper.grid(alpha=0.3)
    lower.plot(np.arange(256), inl, label=f"INL, largest {np.abs(inl).max():.3f} LSB", linewidth=1)
    lower.plot(np.arange(1, 256), dnl, label=f"DNL, largest {np.abs(dnl).max():.3f} LSB", linewidth=0.8)
    lower.set_xlabel("code")
    lower.set_ylabel("LSB")
    lower.legend(fontsize=8)
    lower.grid(alpha=0.3)
    upper.set_title(f"Ramp at tt, extracted array ({label})", fontsize=10)
    return figure


def settling(spec, pyplot, label):
    """Full-scale steps at ss_cold and 85 C, the slowest case."""
    table, found = static(spec / "step" / "ss_cold_temp_85" / "step.txt", DVDD["ss_cold"])
    time, output = measure.column(table, "time"), measure.column(table, "vdiff")
    zero, lsb = measure.endpoint_line([(code, value) for _, code, value in found])
    figure, axes = pyplot.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    steps = [(edge, code) for (_, before, _), (edge, code, _) in zip(found, found[1:]) if {before, code} == {0, 255}]
    for axis, (edge, code) in zip(axes, steps):
        window = (time >= edge - 5e-9) & (time <= edge + 100e-9)
        final = measure.at(time, output, [edge + measure.SETTLED_AFTER])[0]
        axis.plot((time[window] - edge) * 1e9, (output[window] - final) / lsb, linewidth=1)
        axis.axhspan(-0.5, 0.5, color="green", alpha=0.2)
        axis.set_ylim(-4, 4)
        axis.set_xlabel("time from the falling clk edge (ns)")
        axis.set_title("rising step" if code == 255 else "falling step", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("distance from final value (LSB)")
    figure.suptitle(f"Full-scale steps at ss_cold, 85 C, 0.5 LSB band ({label})", fontsize=10)
    return figure


def spectrum(spec, pyplot, label):
    """The model of the tt die: its spectrum for the near-Nyquist tone, and its INL against the transistors."""
    record = json.loads((spec / "model" / "tt_sample_1" / "model.json").read_text())
    die = model.Model(np.array(record["on_weights"]), np.array(record["off_weights"]), record["on_leak"],
                      record["off_leak"], record["conductance"], np.array(record["delay_on"]),
                      np.array(record["delay_off"]))
    random = np.random.default_rng([record["seed"], 0])
    centre = replace(die, on_weights=np.array(record["centre_on_weights"]),
                     off_weights=np.array(record["centre_off_weights"]))
    values = model.record(model.instance(centre, record["unit_sigma"], random), model.sine_codes(), record["noise_v"],
                          random)
    power = np.abs(np.fft.rfft(values)) ** 2
    power_db = 10 * np.log10(power / power[model.TONE_CYCLES] + 1e-30)
    frequency = np.arange(power.size) / model.RECORD * 10
    measured = {int(code): value for code, value in record["measured"].items()}
    codes = sorted(code for code in measured if code not in (0, 255))
    seen = model.inl_lsb(codes, [measured[code] for code in codes], measured[0], measured[255])
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.4), width_ratios=[3, 2])
    left.plot(frequency[1:], power_db[1:], linewidth=0.6)
    left.set_ylim(-110, 5)
    left.set_xlabel("frequency (MHz)")
    left.set_ylabel("dB below the tone")
    left.set_title(f"Model instance 0: SFDR {model.sfdr_db(values):.1f} dB", fontsize=9)
    left.grid(alpha=0.3)
    right.plot(codes, seen, "o", markersize=3, label="transistors")
    right.plot(codes, model.model_inl(die, codes), "x", markersize=4, label="model")
    right.set_xlabel("code")
    right.set_ylabel("INL (LSB)")
    right.set_title("INL at codes the fit did not use", fontsize=9)
    right.legend(fontsize=8)
    right.grid(alpha=0.3)
    figure.suptitle(f"Error model at tt ({label})", fontsize=10)
    return figure


TONE_CORNERS = ("tt", "ss_cold")


def tone(spec, pyplot, label):
    """The short tone on transistors, in the model of the same die and their difference, at tt and ss_cold."""
    figure, axes = pyplot.subplots(1, len(TONE_CORNERS), figsize=(8, 3.2), sharey=True)
    for axis, corner in zip(axes, TONE_CORNERS):
        path = spec / "model" / f"{corner}_tone_samples_{model.SHORT_RECORD}" / "model.json"
        record = json.loads(path.read_text())["tone"]
        cycles = record["cycles"]
        means, modelled = np.array(record["period_means"]), np.array(record["model"])
        tone_power = np.abs(np.fft.rfft(means))[cycles] ** 2
        error, _ = model.difference_dbc(means, modelled, cycles)
        for name, values, style in (("transistors", means, "o"), ("model", modelled, "x"),
                                    (f"difference, {error:.1f} dBc", means - modelled, "s")):
            power_db = 10 * np.log10(np.abs(np.fft.rfft(values)) ** 2 / tone_power + 1e-30)
            frequency = np.arange(power_db.size) / len(values) * 10
            axis.plot(frequency[1:], power_db[1:], style, markersize=4, fillstyle="none", label=name)
        axis.set_ylim(-100, 5)
        axis.set_xlabel("frequency (MHz)")
        axis.set_title(f"{corner}, transistor SFDR {model.sfdr_db(means, cycles):.1f} dB", fontsize=9)
        axis.legend(fontsize=7, loc="upper left")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dB below the tone")
    frequency = model.SHORT_CYCLES / model.SHORT_RECORD * 10
    figure.suptitle(f"Period means of a {model.SHORT_RECORD}-sample tone at {frequency:.2f} MHz, nominal die ({label})",
                    fontsize=10)
    return figure


def main(argv):
    if len(argv) != 3:
        print("usage: scripts/datasheet_plots.py SPEC_FOLDER OUT_FOLDER LABEL", file=sys.stderr)
        return 2
    spec, out, label = Path(argv[0]), Path(argv[1]), argv[2]

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out.mkdir(parents=True, exist_ok=True)
    for name, plot in (("transfer", transfer), ("settling", settling), ("spectrum", spectrum), ("tone", tone)):
        try:
            figure = plot(spec, pyplot, label)
        except (OSError, KeyError, ValueError, measure.MeasurementError, model.ModelError) as error:
            print(f"Error: {name}: {error}")
            return 1
        figure.tight_layout()
        figure.savefig(out / f"{name}.png", dpi=80)
        pyplot.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
