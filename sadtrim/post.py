"""Figures of the transistor benches, from what each deck wrote in its run folder.

Run as `python3 -m sadtrim.post BENCH` after the deck, with SIGNOFF_DIR and SIGNOFF_DVDD set as the
sign-off tool sets them. It prints `name = number` lines and exits non-zero when a figure cannot be made.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, model, stimulus

BITS = [f"d{bit}" for bit in range(8)]
LATCH_INPUTS = [f"latch_b{bit}" for bit in range(4)] + [f"latch_t{bit}" for bit in range(15)]
FINAL = 30e-6
# rst_n is held low below this share of dvdd, and released above one less it
RESET_LOW = 0.1
# the reset run reads the output from this long after rst_n falls, and its starting code this long before
RESET_CLEARED = 0.5e-6
RESET_START_READ = 50e-9

# avdd feeds the whole full scale at every code, through one load or the other
ANALOG_FLOOR_AMPS = measure.UNIT_NOMINAL * measure.FULL_CODE

# loop sign window, in deg
LOOP_PHASE_AT_DC = 45
LOOP_MARGIN_CEILING = 180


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
    """The table and its static samples (falling edge, code, settled output), with the bias checked at each."""
    table = measure.read_table(path)
    time = measure.column(table, "time")
    bits = [measure.column(table, bit) for bit in BITS]
    found = measure.static_samples(time, measure.column(table, "vdiff"), measure.column(table, "clk"), bits,
                                   level("dvdd") / 2)
    moments = [edge + measure.SETTLED_AFTER for edge, _, _ in found]
    measure.check_bias(measure.at(time, measure.column(table, "vbn"), moments),
                       measure.at(time, measure.column(table, "vbc"), moments))
    return table, found


def endpoint_line(points):
    """(value at code 0, LSB) of the settled samples, once their full scale is checked against the trim code."""
    zero, lsb = measure.endpoint_line(points)
    measure.check_full_scale(lsb * measure.FULL_CODE, level("trim"), 2 * measure.LOAD_OHMS)
    return zero, lsb


def function():
    table, found = samples(folder() / "function.txt")
    points = [(code, value) for _, code, value in found]
    endpoint_line(points)
    time = measure.column(table, "time")
    margin = measure.hold_margin(time, measure.column(table, "ck"), measure.column(table, "ckb"),
                                 [measure.column(table, name) for name in LATCH_INPUTS], level("vdd"), level("dvdd"))
    moments = [edge + measure.SETTLED_AFTER for edge, _, _ in found]
    gates = [measure.column(table, f"v(xdut.on{cell})") for cell in range(model.CELLS)]
    complements = [measure.column(table, f"v(xdut.onb{cell})") for cell in range(model.CELLS)]
    states = [model.cells_on(code) for _, code, _ in found]
    gate_error = measure.gate_level_error(time, gates, complements, measure.column(table, "v(xdut.vl)"),
                                          level("vdd"), moments, states)
    close = measure.slave_close(time, measure.column(table, "clk"), measure.column(table, "ck"),
                                measure.column(table, "ckb"), level("vdd"), level("dvdd"))
    return {"max_error_lsb": measure.max_error_lsb(points), "hold_margin_ns": margin * 1e9,
            "slave_close_ns": close * 1e9, "gate_level_mv": gate_error * 1e3}


def ramp_points(table, dvdd):
    """(code, settled output) of each ramp code. The ramp drives the array's switch gates from its pins, so
    each code settles within its own period. Code 0 is held for the preroll, and the last code stays after it."""
    found = measure.slot_samples(measure.column(table, "time"), measure.column(table, "vdiff"),
                                 [measure.column(table, bit) for bit in BITS], dvdd / 2, stimulus.PERIOD)
    return found[stimulus.PREROLL:stimulus.PREROLL + len(stimulus.ramp_codes())]


def ramp():
    table = measure.read_table(folder() / "ramp.txt")
    measure.check_bias(measure.column(table, "vbn"), measure.column(table, "vbc"))
    points = ramp_points(table, level("dvdd"))
    endpoint_line(points)
    dnl, inl = measure.linearity(points)
    return {"dnl_lsb": dnl, "inl_lsb": inl}


def step():
    table, found = samples(folder() / "step.txt")
    _, lsb = endpoint_line([(code, value) for _, code, value in found])
    time, output = measure.column(table, "time"), measure.column(table, "vdiff")
    worst, seen = 0.0, set()
    for (_, before, _), (edge, code, _) in zip(found, found[1:]):
        if {before, code} == {0, measure.FULL_CODE}:
            worst = max(worst, measure.settling_time(time, output, edge, lsb / 2))
            seen.add(code)
    if seen != {0, measure.FULL_CODE}:
        raise measure.MeasurementError("the step bench needs a rising and a falling full-scale step")
    return {"settle_ns": worst * 1e9}


def power():
    table, _ = samples(folder() / "power.txt")
    time = measure.column(table, "time")
    # the sine's first code shows from the first falling edge after the preroll
    start = (stimulus.PREROLLS["power"] + 1) * stimulus.PERIOD
    stop = start + len(stimulus.power_codes()) * stimulus.PERIOD
    analog_mw = measure.average(time, measure.column(table, "avdd_power"), start, stop) * 1e3
    logic_uw = measure.average(time, measure.column(table, "dvdd_power"), start, stop) * 1e6

    floor_mw = ANALOG_FLOOR_AMPS * level("vdd") * 1e3
    if not analog_mw > floor_mw:
        raise measure.MeasurementError(f"analog power {analog_mw:.4g} mW is not above the {floor_mw:.4g} mW "
                                       f"that the full scale alone draws from avdd")
    if not logic_uw >= 0:
        raise measure.MeasurementError(f"logic power {logic_uw:.4g} uW is negative")
    return {"analog_mw": analog_mw, "logic_uw": logic_uw}


def startup():
    table = measure.read_table(folder() / "startup.txt")
    time, supply, output = (measure.column(table, name) for name in ("time", "avdd", "vdiff"))
    measure.check_bias(measure.column(table, "vbn")[-1], measure.column(table, "vbc")[-1])
    ready = measure.crossings(time, supply, 0.9 * level("vdd"), True)
    if not ready.size:
        raise measure.MeasurementError("avdd never reaches 90% of its value")
    if not measure.column(table, "rst_n")[-1] > (1 - RESET_LOW) * level("dvdd"):
        raise measure.MeasurementError("rst_n is not released at the end of the run")
    settled = measure.last_exit(time, output, 0.01, FINAL)
    # at code 255 all of the full scale flows through the outn load
    final = measure.at(time, output, [FINAL])[0]
    return {"time_us": max(settled - ready[0], 0.0) * 1e6,
            "final_error_pct": measure.trim_error_pct(final, level("trim"), measure.LOAD_OHMS)}


def reset():
    """Largest distance from code 0 once the clear has acted, through the release of rst_n, clock stopped.

    The run starts with every latch at full scale and rst_n high, and must show that state before rst_n
    falls, or it says nothing of the clear. Code 0 steers every cell to outp, so outn sits at avdd, and the
    share of the full scale that reaches outn is the distance in LSB. The full scale is checked against the
    trim code first, because a dead bias would also leave outn at avdd.
    """
    table = measure.read_table(folder() / "reset.txt")
    time, supply, output, outn, clock, reset_pin = (measure.column(table, name) for name in
                                                     ("time", "avdd", "vdiff", "outn", "clk", "rst_n"))
    measure.check_bias(measure.column(table, "vbn")[-1], measure.column(table, "vbc")[-1])
    dvdd = level("dvdd")
    if any(measure.crossings(time, clock, dvdd / 2, rising).size for rising in (True, False)):
        raise measure.MeasurementError("the clock moved, so the run does not show the clear alone")
    falls, rises = (measure.crossings(time, reset_pin, dvdd / 2, rising) for rising in (False, True))
    if falls.size != 1 or rises.size != 1 or not falls[0] + RESET_CLEARED < rises[0] < time[-1] - RESET_CLEARED:
        raise measure.MeasurementError(f"rst_n must fall once and rise once, each {RESET_CLEARED * 1e6:g} us "
                                       f"apart from the other and from the end of the run")

    into_outn = supply - outn
    total = 2 * into_outn - output
    measure.check_full_scale(total[-1], level("trim"), measure.LOAD_OHMS)
    codes = into_outn / total * measure.FULL_CODE
    start = measure.at(time, codes, [falls[0] - RESET_START_READ])[0]
    if not abs(start - measure.FULL_CODE) < 0.5:
        raise measure.MeasurementError(f"the latches start at code {start:.2f}, not at full scale")
    window = time >= falls[0] + RESET_CLEARED
    return {"error_lsb": float(np.max(np.abs(codes[window])))}


def loop():
    """No figure, as the deck prints the phase margin. This fails the run on a false operating point or loop sign."""
    vbn, vbc = numbers(folder() / "bias.txt", 2)[0]
    measure.check_bias(vbn, vbc)

    phase, margin = numbers(folder() / "loop.txt", 2)[0]
    if not abs(phase) <= LOOP_PHASE_AT_DC:
        raise measure.MeasurementError(f"the loop phase at 1 Hz is {phase:.1f} deg, not within "
                                       f"{LOOP_PHASE_AT_DC} deg of zero: the loop has the wrong sign")
    if not margin < LOOP_MARGIN_CEILING:
        raise measure.MeasurementError(f"a phase margin of {margin:.1f} deg is not below {LOOP_MARGIN_CEILING} "
                                       f"deg: the loop has the wrong sign")
    return {}


def numbers(path, width):
    """Rows of a whitespace table of numbers with width columns and no header."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for line in filter(str.strip, lines):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != width:
            raise measure.MeasurementError(f"{path}: '{line}' is not {width} numbers")
        rows.append(row)
    if not rows:
        raise measure.MeasurementError(f"{path} holds no rows")
    return rows


def unit():
    path = folder() / "unit.txt"
    rows = numbers(path, 4)
    currents = {int(code): current for code, current, _, _ in rows}
    if not {0, 1, measure.FULL_CODE} <= set(currents):
        raise measure.MeasurementError(f"{path} needs the currents at codes 0, 1 and 255")
    measure.check_bias([row[2] for row in rows], [row[3] for row in rows])
    measure.check_full_scale(currents[measure.FULL_CODE] - currents[0], level("trim"))
    return {"i_unit_na": measure.unit_current_na(currents[0], currents[1], currents[measure.FULL_CODE])}



def trim_steps():
    path = folder() / "trim_steps.txt"
    rows = numbers(path, 4)
    if [int(row[0]) for row in rows] != list(range(32)):
        raise measure.MeasurementError(f"{path} needs one row for each trim code from 0 to 31, in order")
    measure.check_bias([row[2] for row in rows], [row[3] for row in rows])
    steps = measure.trim_steps([row[1] for row in rows])
    return {"step_min": float(steps.min()), "step_max": float(steps.max())}

BENCHES = {"function": function, "ramp": ramp, "step": step, "power": power, "startup": startup, "reset": reset, "loop": loop,
           "unit": unit, "trim_steps": trim_steps}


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
