"""Command bench of the error model: block runs, one whole-circuit run in two parts, the model's figures."""

import importlib.util
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import measure, model, pipe

PERIOD = model.PERIOD
# Each part starts from an operating point with rst_n low, which clears the latches to code 0, so the fit
# and check parts start at once. The tone is preceded by its own last two codes.
TONE_PREROLL = 2
FIT_SEQUENCE = list(model.FIT_CODES) + [0]
CHECK_LENGTH = 2 + len(model.FIXED_CHECK_CODES) + model.WORST_COUNT
# one more slot than the longest part, so that its last code holds for a whole period
SLOTS = max(len(FIT_SEQUENCE), CHECK_LENGTH, TONE_PREROLL + model.SHORT_RECORD) + 1
UNIT_SAMPLES = 30
SHIFT = 0.1
HELD_DROP = 0.26
SAME_DIE_LSB = 0.05
NOISE_BAND = (1e3, 5e6)
# current change of a gradient at the matrix's side edge, against its centre
GRADIENT = 0.01

SAVED = ["v(outp)", "v(outn)", "v(clk)"] + [f"v(d{bit})" for bit in range(8)] + ["v(xdut.vbn)", "v(xdut.vbc)"] \
    + [f"v(xdut.on{cell})" for cell in range(model.CELLS)] + [f"v(xdut.onb{cell})" for cell in range(model.CELLS)]
ERROR = re.compile(r"(?im)^\s*error|aborted|timestep too small|failed")
MISMATCH_SWITCH = re.compile(r"(?m)^\.param MC_MM_SWITCH=(\S+)")


class BenchError(RuntimeError):
    """A simulation failed or its record cannot give a figure."""


class Environment:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.dvdd = float(os.environ["SIGNOFF_DVDD"])
            self.trim = float(os.environ["SIGNOFF_TRIM"])
            # a run without mismatch has no seed; its instances are then drawn from seed 0
            self.seed = int(os.environ["SIGNOFF_SEED"] or 0)
            # rows that hold the model to a transistor spectrum ask for the record by its length
            self.tone = float(os.environ.get("SIGNOFF_TONE_SAMPLES", "0"))
        except (KeyError, OSError, ValueError) as error:
            raise BenchError(f"the sign-off environment is incomplete: {error}") from None
        if self.tone not in (0, model.SHORT_RECORD):
            raise BenchError(f"the bench has a transistor record of {model.SHORT_RECORD} samples, not {self.tone:g}")
        switch = MISMATCH_SWITCH.search(self.header)
        if not switch:
            raise BenchError("the header has no MC_MM_SWITCH line, so the bench cannot tell a mismatch run")
        self.mismatch = float(switch[1]) != 0
        self.root = Path.cwd()

    def head(self, mismatch=True, klu=True):
        """The sign-off header, with mismatch or KLU turned off where asked."""
        text = self.header
        if not mismatch:
            text, count = MISMATCH_SWITCH.subn(".param MC_MM_SWITCH=0", text)
            if count != 1:
                raise BenchError("the header has no MC_MM_SWITCH line to turn mismatch off")
        if not klu:
            # KLU breaks .noise
            text, count = re.subn(r"(?m)^(\.option.*?)\s+klu\b", r"\1", text)
            if count != 1:
                raise BenchError("the header has no KLU option to turn off")
        return text

    def includes(self, *files):
        return "\n".join([f'.include "{self.netlist}"'] + [f'.include "{self.root / name}"' for name in files])


def batch(env, name, text):
    """Run a deck in batch mode in the run folder and return its output."""
    path = env.folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=env.folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (env.folder / f"{name}.log").write_text(output)
    if done.returncode or ERROR.search(output):
        raise BenchError(f"ngspice failed in {name}; see {path.with_suffix('.log')}")
    return output


def printed(output, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
        try:
            values[name] = float(found[-1])
        except (IndexError, ValueError):
            raise BenchError(f"the run printed no number for {name}") from None
        if not np.isfinite(values[name]):
            raise BenchError(f"the run printed {name} = {found[-1]}, which is not finite")
    return values


# block runs

ARRAY_DC = """* sadtrim model bench: reference chain, array and loads at DC, devices at their mean
{header}
{includes}
.param code=0 shift=0
xarray outparray outn vbn vbc 0 {gates} sadtrim_array
* the shift source also serves as the noise input, whose gain we do not use
vshift outp outparray dc {{shift}} ac 1
xload avdd 0 outp outn sadtrim_load

.control
set num_threads=1
op
let near = i(vshift)
let near_drop = {vdd} - v(outparray)
let vbn0 = v(vbn)
let vbc0 = v(vbc)
print near near_drop vbn0 vbc0
alterparam shift={shift}
reset
op
let far = i(vshift)
let far_drop = {vdd} - v(outparray)
print far far_drop
alterparam code=255
alterparam shift=0
reset
op
noise v(outp,outn) vshift dec 10 {start} {stop}
print onoise_total
.endc
.end
"""


def gates():
    return " ".join([f"on{cell}" for cell in range(model.CELLS)] + [f"onb{cell}" for cell in range(model.CELLS)])


def array_block(env):
    """Lambda from two load drops at code 0, and the output noise at code 255 to NOISE_BAND[1], in V rms."""
    text = ARRAY_DC.format(header=env.head(mismatch=False, klu=False),
                           includes=env.includes("benches/reference_chain.spice", "benches/code_gates.spice"),
                           gates=gates(), vdd=env.vdd, shift=SHIFT, start=NOISE_BAND[0], stop=NOISE_BAND[1])
    values = printed(batch(env, "array_block", text),
                     ["near", "near_drop", "far", "far_drop", "vbn0", "vbc0", "onoise_total"])
    try:
        measure.check_bias(values["vbn0"], values["vbc0"])
    except measure.MeasurementError as error:
        raise BenchError(f"array block: {error}") from None
    try:
        conductance = model.output_conductance(values["near"], values["near_drop"], values["far"], values["far_drop"])
    except model.ModelError as error:
        raise BenchError(f"array block: {error}") from None
    return conductance, values["onoise_total"]


UNIT_MC = """* sadtrim model bench: {count} unit sources and their switches, one mismatch draw each
{header}
{includes}
vheld held 0 {{vdd-{drop}}}
{cells}

.control
set num_threads=1
op
print {currents} v(vbn) v(vbc)
.endc
.end
"""


def unit_block(env):
    """sigma / mean of the unit current over UNIT_SAMPLES sources drawn in one run."""
    cells = "\n".join(f"xu{index} src{index} vbn 0 sadtrim_unit\n"
                      f"xs{index} held sink{index} avdd vl vbc src{index} 0 sadtrim_steer weight=1\n"
                      f"vsense{index} held sink{index} 0" for index in range(UNIT_SAMPLES))
    currents = [f"i(vsense{index})" for index in range(UNIT_SAMPLES)]
    text = UNIT_MC.format(count=UNIT_SAMPLES, header=env.head(), includes=env.includes("benches/reference_chain.spice"),
                          drop=HELD_DROP, cells=cells, currents=" ".join(currents))
    values = printed(batch(env, "unit_block", text), currents + ["v(vbn)", "v(vbc)"])
    try:
        measure.check_bias(values["v(vbn)"], values["v(vbc)"])
    except measure.MeasurementError as error:
        raise BenchError(f"unit block: {error}") from None
    try:
        return model.unit_sigma([values[name] for name in currents])
    except model.ModelError as error:
        raise BenchError(f"unit block: {error}") from None


# whole circuit

WHOLE = """* sadtrim model bench: the macro, codes from slot parameters
{header}
{includes}
.param period={period}
.param {slots}
* With the configuration's gear steps and default trtol, latches whose bit changes next flipped at
* the rising clk edge before their inputs moved, at ff_hot. Trapezoidal steps under trtol=1 keep them.
.option method=trap trtol=1
{sources}
.end
"""


def bit_source(bit, dvdd):
    """PWL of code bit from the slot parameters, 1 ns edges at each slot boundary."""
    def level(slot):
        return f"{{{dvdd}*(floor(c{slot}/{1 << bit})-2*floor(c{slot}/{2 << bit}))}}"
    points = [f"0 {level(0)}"]
    for slot in range(1, SLOTS):
        points.append(f"{slot * PERIOD:.4e} {level(slot - 1)} {slot * PERIOD + 1e-9:.4e} {level(slot)}")
    return f"vs{bit} s{bit} 0 pwl(" + "\n+ ".join(points) + ")"


def slot_values(sequence, preroll=()):
    codes = list(preroll) + list(sequence)
    return codes + [codes[-1]] * (SLOTS - len(codes))


def part(env, session, name, sequence, preroll=(), first=()):
    """One part of the whole-circuit run: first commands, slots set, reset, transient, table written.

    The run goes on to the end of the last code's period, so that every period can be averaged. A
    10 ns step limit in place of the 2 ns of tstep takes an eighth off a trapezoidal run, and the period
    means of a 128-sample tone stayed within 0.0084 LSB of a run at 1 ns and reltol 1e-4.
    """
    stop = (len(preroll) + len(sequence) + 1) * PERIOD + 5e-9
    commands = list(first) + [f"alterparam c{slot}={code}" for slot, code in enumerate(slot_values(sequence, preroll))]
    commands += ["reset", "set num_threads=1", "save " + " ".join(SAVED), f"tran 2n {stop:.4e} 0 10n",
                 "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt " + " ".join(SAVED)]
    session.run(commands, f"@@{name}")
    return settled(env, name, sequence, len(preroll))


def settled(env, name, sequence, skipped=0):
    """(table, falling edges, settled vdiff, on-side drop, off-side drop) of each code of the sequence."""
    try:
        table = measure.read_table(env.folder / f"{name}.txt")
        time = measure.column(table, "time")
        outp, outn = measure.column(table, "v(outp)"), measure.column(table, "v(outn)")
        bits = [measure.column(table, f"v(d{bit})") for bit in range(8)]
        found = measure.static_samples(time, outp - outn, measure.column(table, "v(clk)"), bits, env.dvdd / 2)
        found = found[skipped:skipped + len(sequence)]
        codes = [code for _, code, _ in found]
        if codes != list(sequence):
            raise BenchError(f"{name}: the settled samples show codes {codes}, not {list(sequence)}")
        edges = np.array([edge for edge, _, _ in found])
        moments = edges + measure.SETTLED_AFTER
        measure.check_bias(measure.at(time, measure.column(table, "v(xdut.vbn)"), moments),
                           measure.at(time, measure.column(table, "v(xdut.vbc)"), moments))
        vdiff = np.array([value for _, _, value in found])
        on_drop = env.vdd - measure.at(time, outn, moments)
        off_drop = env.vdd - measure.at(time, outp, moments)
    except measure.MeasurementError as error:
        raise BenchError(f"{name}: {error}") from None
    return table, edges, vdiff, on_drop, off_drop


def period_means(table, edges):
    """Mean differential output over each period from its falling clk edge."""
    time = measure.column(table, "time")
    output = measure.column(table, "v(outp)") - measure.column(table, "v(outn)")
    try:
        return np.array([measure.average(time, output, edge, edge + PERIOD) for edge in edges])
    except measure.MeasurementError as error:
        raise BenchError(f"period means: {error}") from None


def transitions(sequence, preroll, table, edges, vdiff):
    """(code before, code after, charge) of every period: its output less its settled value, integrated.

    Without a preroll the first code follows the cleared latches' code 0.
    """
    before = [preroll[-1] if preroll else 0] + list(sequence[:-1])
    charges = (period_means(table, edges) - vdiff) * PERIOD
    return list(zip(before, sequence, charges))


def switch_delays(table, edges):
    """Mean delay from each falling clk edge to the crossing of on and onb, per latch turning on and off.

    The crossings are taken as they come, so a latch that switches at an edge where its bit did not
    change is timed too, and the settled outputs then show the wrong cell.
    """
    time = measure.column(table, "time")
    found = {True: [[] for _ in range(model.CELLS)], False: [[] for _ in range(model.CELLS)]}
    for cell in range(model.CELLS):
        swing = measure.column(table, f"v(xdut.on{cell})") - measure.column(table, f"v(xdut.onb{cell})")
        for edge in edges:
            window = (time >= edge) & (time <= edge + PERIOD / 2)
            for rising in (True, False):
                crossed = measure.crossings(time[window], swing[window], 0.0, rising)
                if crossed.size:
                    found[rising][cell].append(crossed[0] - edge)
    if any(not delays for side in found.values() for delays in side):
        raise BenchError("the fit sequence left a latch without an edge in each direction")
    return (np.array([np.mean(delays) for delays in found[True]]),
            np.array([np.mean(delays) for delays in found[False]]))


@dataclass
class WholeRun:
    """The fitted die, the die without mismatch that centres the instances, the check outputs and the tone."""

    model: model.Model
    centre: model.Model
    measured: dict
    crossings: tuple
    tone: tuple = None


def whole_circuit(env, conductance):
    """The die's model from the first part, its agreement from the second, and the tone if asked for.

    The cells' weights come from the fit part, their delays from the charge of every code change in
    both parts. The tone's preroll is the tone's own end, so that its first period follows its last
    sample as in a tone that repeats.
    """
    includes = env.includes("benches/macro_bench.spice")
    slots = " ".join(f"c{slot}={code}" for slot, code in enumerate(slot_values(FIT_SEQUENCE)))
    sources = "\n".join(bit_source(bit, env.dvdd) for bit in range(8))
    text = WHOLE.format(header=env.head(), includes=includes, period=PERIOD, slots=slots, sources=sources)
    session = pipe.Session(env.folder, "whole", text, ERROR, BenchError)
    try:
        table, edges, vdiff, on_drop, off_drop = part(env, session, "fit", FIT_SEQUENCE)
        die = model.fit(FIT_SEQUENCE, on_drop, off_drop, conductance)
        crossings = switch_delays(table, edges)
        changes = transitions(FIT_SEQUENCE, (), table, edges, vdiff)
        fitted = dict(zip(FIT_SEQUENCE, vdiff))
        sequence = [0, model.FULL_CODE] + model.check_codes(die)
        table, edges, seen, _, _ = part(env, session, "check", sequence)
        changes += transitions(sequence, (), table, edges, seen)
        delay_on, delay_off = model.transfer_delays(die, changes)
        die = replace(die, delay_on=delay_on, delay_off=delay_off)
        tone = None
        if env.tone:
            codes = list(model.short_codes())
            table, edges, settled_tone, _, _ = part(env, session, "tone", codes, codes[-TONE_PREROLL:])
            tone = (np.array(codes), period_means(table, edges), settled_tone)
        centre = die
        if env.mismatch:
            _, _, _, on_drop, off_drop = part(env, session, "centre", FIT_SEQUENCE, first=["alterparam mc_mm_switch=0"])
            centre = centre_die(die, model.fit(FIT_SEQUENCE, on_drop, off_drop, conductance))
    finally:
        session.close()
    measured = dict(zip(sequence, seen))
    lsb = (fitted[model.FULL_CODE] - fitted[0]) / model.FULL_CODE
    try:
        measure.check_full_scale(lsb * model.FULL_CODE, env.trim, 2 * measure.LOAD_OHMS)
    except measure.MeasurementError as error:
        raise BenchError(f"whole circuit: {error}") from None
    moved = max(abs(measured[code] - fitted[code]) for code in (0, model.FULL_CODE)) / lsb
    if moved > SAME_DIE_LSB:
        raise BenchError(f"codes 0 and 255 moved by {moved:.3f} LSB across the reset: not the same die")
    return WholeRun(die, centre, measured, crossings, tone), lsb, moved


def centre_die(die, fitted):
    """The corner's die without mismatch, with the delays of the die that the same session fitted.

    Its own fit part would give most delays from a single code change each, so they come from both
    parts of the fitted die, whose switches are the same circuit's.
    """
    if np.array_equal(fitted.on_weights, die.on_weights):
        raise BenchError("the die without mismatch has the fitted die's weights: the mismatch switch did not act")
    return replace(fitted, delay_on=die.delay_on, delay_off=die.delay_off)


def array_positions(root):
    """Each cell's site centres from the array's own netlist script, in half-widths of the matrix."""
    path = Path(root) / "scripts" / "array_netlist.py"
    try:
        spec = importlib.util.spec_from_file_location("array_netlist", path)
        script = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(script)
        return script.positions()
    except (OSError, SystemExit) as error:
        raise BenchError(f"no placement from {path}: {error}") from None


def gradient_figures(positions):
    """Largest INL of ideal cells under a linear gradient along the matrix's width and under a radial bow."""
    found = {}
    for name, shape in (("linear", model.linear), ("bow", model.bow)):
        found[name] = model.gradient_inl(positions, GRADIENT, shape)
    return found


def log_cells(die, centre, crossings, lsb):
    units = (die.on_weights + die.off_weights) / lsb
    centred = (centre.on_weights + centre.off_weights) / lsb
    for cell in range(model.CELLS):
        print(f"* cell {cell}: {units[cell]:.4f} LSB ({model.UNITS[cell]} units, {centred[cell]:.4f} without "
              f"mismatch), gates cross "
              f"{crossings[0][cell] * 1e12:.0f} ps (on) and {crossings[1][cell] * 1e12:.0f} ps (off) after the clk "
              f"edge, current late by {die.delay_on[cell] * 1e9:.3f} ns (on) and {die.delay_off[cell] * 1e9:.3f} ns (off)")


def tone_figures(tone, modelled):
    """The transistors' period means against the model's record of the same codes, and against their codes.

    The model error is the largest bin of the difference of the two records, the tone bin's share printed
    apart. The added spur is the largest bin of the period means less the straight line through their
    codes, tone bin left out. The SFDR of the record and of its ideal codes are printed beside them.
    """
    codes, means, settled_tone = tone
    bin_ = model.SHORT_CYCLES
    error, error_at_tone = model.difference_dbc(means, modelled, bin_)
    return {"tone_model_error_dbc": error, "tone_model_error_at_tone_dbc": error_at_tone,
            "tone_added_spur_dbc": model.spur_dbc(means, codes, bin_),
            "tone_transistor_sfdr_db": model.sfdr_db(means, bin_), "tone_settled_sfdr_db": model.sfdr_db(settled_tone, bin_),
            "tone_floor_sfdr_db": model.sfdr_db(codes, bin_)}


def keep(env, run, lsb, sigma, noise, figures, tone_model):
    """The fitted model, the comparison and the transistor record, for the datasheet's plots."""
    die = run.model
    record = {"seed": env.seed, "lsb_v": lsb, "unit_sigma": sigma, "noise_v": noise, "conductance": die.conductance,
              "on_weights": die.on_weights.tolist(), "off_weights": die.off_weights.tolist(),
              "on_leak": die.on_leak, "off_leak": die.off_leak,
              "delay_on": die.delay_on.tolist(), "delay_off": die.delay_off.tolist(),
              "crossing_on": run.crossings[0].tolist(), "crossing_off": run.crossings[1].tolist(),
              "centre_on_weights": run.centre.on_weights.tolist(), "centre_off_weights": run.centre.off_weights.tolist(),
              "measured": {str(code): value for code, value in run.measured.items()}, "sfdr_db": figures}
    if run.tone is not None:
        codes, means, settled_tone = run.tone
        record["tone"] = {"codes": codes.tolist(), "period_means": means.tolist(), "settled": settled_tone.tolist(),
                          "model": tone_model.tolist(), "cycles": model.SHORT_CYCLES}
    (env.folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")


def main():
    try:
        env = Environment()
        gradients = gradient_figures(array_positions(env.root))
        conductance, noise = array_block(env)
        sigma = unit_block(env)
        run, lsb, moved = whole_circuit(env, conductance)
        die = run.model
        log_cells(die, run.centre, run.crossings, lsb)
        compared = sorted(code for code in run.measured if code not in (0, model.FULL_CODE))
        agreement = model.agreement_lsb(die, run.measured, compared)
        ideal_agreement = model.agreement_lsb(model.ideal_cells(die), run.measured, compared)
        if not ideal_agreement > 0:
            raise BenchError("the transistors agree exactly with ideal cells, so the agreement has no scale")
        sfdr, figures = model.sfdr_met_by(run.centre, sigma, noise, env.seed)
        codes = model.sine_codes()
        own = model.record(die, codes)
        spectra = {"die_sfdr_db": model.sfdr_db(own), "centre_sfdr_db": model.sfdr_db(model.record(run.centre, codes)),
                   "floor_sfdr_db": model.sfdr_db(codes), "effects_spur_dbc": model.spur_dbc(own, codes)}
        tone, tone_model = {}, None
        if run.tone is not None:
            tone_model = model.record(die, run.tone[0])
            tone = tone_figures(run.tone, tone_model)
        keep(env, run, lsb, sigma, noise, figures, tone_model)
    except (BenchError, model.ModelError) as error:
        print(f"Error: {error}")
        return 1
    print(f"* same die across the reset: codes 0 and 255 within {moved:.4f} LSB")
    print(f"* compared at codes {compared}")
    print(f"inl_agreement_lsb = {agreement:.4g}")
    print(f"ideal_agreement_lsb = {ideal_agreement:.4g}")
    print(f"agreement_ratio = {agreement / ideal_agreement:.4g}")
    print(f"sfdr_db = {sfdr:.4g}")
    for name, value in spectra.items():
        print(f"{name} = {value:.4g}")
    for name, value in tone.items():
        print(f"{name} = {value:.4g}")
    print(f"unit_sigma_pct = {100 * sigma:.4g}")
    print(f"conductance_ppm_per_v = {1e6 * conductance:.4g}")
    print(f"noise_lsb = {noise / lsb:.4g}")
    for name, (inl, code) in gradients.items():
        print(f"* {name} gradient of {100 * GRADIENT:g}% on ideal cells in the drawn placement: worst at code {code}")
        print(f"gradient_{name}_inl_lsb = {inl:.4g}")
    skew = np.concatenate(run.crossings)
    print(f"skew_ps = {(skew.max() - skew.min()) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
