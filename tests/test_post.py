import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sadtrim import model, stimulus
from test_measure import BITS, DELAY, LSB, VBC, VBN, ZERO, bench, follower, ramp_errors, write_table

ROOT = Path(__file__).resolve().parents[1]


def post(name, folder, **changes):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_DVDD": "1.8", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_TRIM": "16"}
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run([sys.executable, "-m", "sadtrim.post", name], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def failed(result, message):
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.startswith("Error:")
    assert message in result.stdout


def pin_codes(vectors):
    """Codes of a d_source vector file, d7 first"""
    rows = [line.split()[1:] for line in vectors.splitlines() if not line.startswith("*")]
    return [int("".join(state[0] for state in row), 2) for row in rows]


def unit_file(folder, currents, vbn=0.78, vbc=1.18):
    (folder / "unit.txt").write_text("".join(f"{code} {current:.9e} {vbn} {vbc}\n"
                                             for code, current in currents.items()))


# function bench

LATCH_INPUTS = [f"latch_b{bit}" for bit in range(4)] + [f"latch_t{bit}" for bit in range(15)]
GATES = [f"v(xdut.on{cell})" for cell in range(model.CELLS)] + [f"v(xdut.onb{cell})" for cell in range(model.CELLS)]
FUNCTION_COLUMNS = ("time", "vdiff", "clk", *BITS, "vbn", "vbc", "ck", "ckb", *LATCH_INPUTS, "v(xdut.vl)", *GATES)
VL = 0.45


def with_gates(table, pins, cell=5, offset=0.0):
    """Switch gates at 1.8 V or VL for the code shown after each falling edge, onb of one cell moved by offset"""
    time = table["time"]
    shown = np.asarray(pins)[np.clip((time // stimulus.PERIOD).astype(int) - 1, 0, len(pins) - 1)]
    states = np.array([model.cells_on(code) for code in range(256)])[shown]
    table["v(xdut.vl)"] = np.full(time.shape, VL)
    for index in range(model.CELLS):
        table[f"v(xdut.on{index})"] = np.where(states[:, index], 1.8, VL)
        table[f"v(xdut.onb{index})"] = np.where(states[:, index], VL, 1.8) + (offset if index == cell else 0.0)
    return table


def with_latches(table, toggling, delay):
    """Latch clocks that follow clk, and latch input `toggling` rising and falling delay after each rising clk edge"""
    time, clock = table["time"], table["clk"]
    table["ck"], table["ckb"] = clock, 1.8 - clock
    for name in LATCH_INPUTS:
        table[name] = np.zeros(time.shape)
    level, starts, levels = 0.0, [0.0], [0.0]
    for index in np.nonzero((clock[1:] > 1e-6) & (clock[:-1] <= 1e-6))[0]:
        level = 1.8 - level
        starts.append(time[index] + delay)
        levels.append(level)
    corners = np.ravel(np.column_stack([starts, np.array(starts) + 1e-9]))
    table[toggling] = np.interp(time, corners, np.ravel(np.column_stack([[0.0, *levels[:-1]], levels])))
    return table


@pytest.mark.parametrize("early, late, toggling", [(0.4, -0.25, "latch_b0"), (0.25, -0.4, "latch_t14")])
def test_function(tmp_path, early, late, toggling):
    pins = np.array(pin_codes(stimulus.vectors(stimulus.function_codes(), stimulus.PREROLLS["function"])))
    errors = np.zeros(len(pins))
    errors[3], errors[-1] = early, late
    assert pins[3] == 16 and 0 < pins[-1] < 255
    # clk rises over 1 ns and crosses mid-rail 0.5 ns in; the input leaves its rail 0.1 ns into its 1 ns edge
    table = with_latches(bench(pins, ZERO + LSB * (pins + errors), step=0.5e-9), toggling, 3e-9)
    write_table(tmp_path / "function.txt", with_gates(table, pins), FUNCTION_COLUMNS)
    # the latch clocks follow clk, so the slaves close as the pin crosses mid-rail
    assert figures(post("function", tmp_path)) == {"max_error_lsb": pytest.approx(0.4, abs=1e-6),
                                                   "hold_margin_ns": pytest.approx(2.6, abs=1e-3),
                                                   "slave_close_ns": pytest.approx(0.0, abs=1e-3),
                                                   "gate_level_mv": pytest.approx(0.0, abs=1e-6)}


@pytest.mark.parametrize("cell, offset", [(0, 3e-3), (18, -5e-3)])
def test_function_gate_off_its_level(tmp_path, cell, offset):
    pins = np.array(pin_codes(stimulus.vectors(stimulus.function_codes(), stimulus.PREROLLS["function"])))
    table = with_latches(bench(pins, step=0.5e-9), "latch_b0", 3e-9)
    write_table(tmp_path / "function.txt", with_gates(table, pins, cell, offset), FUNCTION_COLUMNS)
    assert figures(post("function", tmp_path))["gate_level_mv"] == pytest.approx(abs(offset) * 1e3, abs=1e-6)


def test_function_gate_of_the_wrong_state(tmp_path):
    # gates that follow the pins one period early are at the wrong rail after every code change
    pins = np.array(pin_codes(stimulus.vectors(stimulus.function_codes(), stimulus.PREROLLS["function"])))
    table = with_latches(bench(pins, step=0.5e-9), "latch_b0", 3e-9)
    write_table(tmp_path / "function.txt", with_gates(table, list(pins[1:]) + [pins[-1]]), FUNCTION_COLUMNS)
    assert figures(post("function", tmp_path))["gate_level_mv"] == pytest.approx((1.8 - VL) * 1e3, abs=1e-6)


def test_function_without_latch_clocks(tmp_path):
    pins = np.array(pin_codes(stimulus.vectors(stimulus.function_codes(), stimulus.PREROLLS["function"])))
    table = with_gates(with_latches(bench(pins, step=0.5e-9), "latch_b0", 3e-9), pins)
    write_table(tmp_path / "function.txt", table, tuple(name for name in FUNCTION_COLUMNS if name != "ckb"))
    failed(post("function", tmp_path), "no column ckb")


# ramp bench

def ramp_table(path, pins, vbn=VBN):
    pins = np.array(pins)
    errors = np.zeros(len(pins))
    errors[-256:] = ramp_errors(252, -0.3, 0.2) + ramp_errors(1, 0.1, -0.15)
    table = follower(pins, ZERO + LSB * (pins + errors), step=2e-9)
    table["vbn"], table["vbc"] = np.full(table["time"].shape, vbn), np.full(table["time"].shape, VBC)
    write_table(path, table, ("time", "vdiff", *BITS, "vbn", "vbc"))


def test_ramp(tmp_path):
    ramp_table(tmp_path / "ramp.txt", pin_codes(stimulus.vectors(stimulus.ramp_codes())))
    assert figures(post("ramp", tmp_path)) == {"dnl_lsb": pytest.approx(0.5, abs=1e-6),
                                               "inl_lsb": pytest.approx(0.3, abs=1e-6)}


def test_ramp_missing_code(tmp_path):
    pins = pin_codes(stimulus.vectors(stimulus.ramp_codes()))
    pins.remove(100)
    ramp_table(tmp_path / "ramp.txt", pins)
    failed(post("ramp", tmp_path), "missing [100]")


def test_ramp_bias_off(tmp_path):
    ramp_table(tmp_path / "ramp.txt", pin_codes(stimulus.vectors(stimulus.ramp_codes())), vbn=1.64)
    failed(post("ramp", tmp_path), "VBN 1.640 V")


# step bench

@pytest.mark.parametrize("taus", [(4e-9, 7e-9), (7e-9, 4e-9)])
def test_step(tmp_path, taus):
    pins = pin_codes(stimulus.vectors(stimulus.step_codes()))
    write_table(tmp_path / "step.txt", bench(pins, step=0.1e-9, taus=taus))
    expected = (DELAY + max(taus) * math.log(255 / 0.5)) * 1e9
    assert figures(post("step", tmp_path)) == {"settle_ns": pytest.approx(expected, abs=0.02)}


def test_step_rising_only(tmp_path):
    write_table(tmp_path / "step.txt", bench([0, 0, 0, 255, 255, 255], step=0.1e-9))
    failed(post("step", tmp_path), "a rising and a falling full-scale step")


# start-up bench

STARTUP_COLUMNS = ("time", "vdiff", "avdd", "vbn", "vbc", "outn", "rst_n")


def startup_file(folder, final):
    time = np.arange(15001) * 2e-9
    supply = np.interp(time, [1e-6, 2e-6], [0.0, 1.8])
    output = final * (1 - np.exp(-np.maximum(time - 2e-6, 0) / 1e-6))
    bias = np.full(time.shape, 0.78)
    write_table(folder / "startup.txt", {"time": time, "vdiff": output, "avdd": supply, "vbn": bias,
                                         "vbc": bias + 0.4, "outn": supply - output, "rst_n": supply},
                STARTUP_COLUMNS)


# full scale at trim 16 is 127.5 uA x 78 / 77.5, all of it through one 4 kOhm load at code 255
@pytest.mark.parametrize("share, error", [(1.015, 1.5), (0.985, 1.5), (0.87, 13.0)])
def test_startup(tmp_path, share, error):
    startup_file(tmp_path, share * 127.5e-6 * 78 / 77.5 * 4e3)
    expected = 2 + math.log(100) - 1.9
    assert figures(post("startup", tmp_path)) == {"time_us": pytest.approx(expected, abs=0.005),
                                                  "final_error_pct": pytest.approx(error, abs=0.01)}


def test_startup_trim_code(tmp_path):
    startup_file(tmp_path, 127.5e-6 * 93 / 77.5 * 4e3)
    assert figures(post("startup", tmp_path, SIGNOFF_TRIM="31"))["final_error_pct"] == pytest.approx(0, abs=0.01)
    assert figures(post("startup", tmp_path, SIGNOFF_TRIM="0"))["final_error_pct"] == pytest.approx(50, abs=0.01)


# Reset with the clock stopped: code 255 until rst_n falls at 0.2 us, then the code that the clear leaves,
# rst_n released at 1.5 us. The run is 3 us at 2 ns, with code the output's code after the fall.
RESET_COLUMNS = ("time", "vdiff", "avdd", "vbn", "vbc", "outn", "clk", "rst_n")
FULL_SCALE_16 = 127.5e-6 * 78 / 77.5


def reset_file(folder, codes, start=255, scale=1.0, clock=None, pulse=(0.2e-6, 1.5e-6), columns=RESET_COLUMNS):
    time = np.arange(1501) * 2e-9
    level = np.where(time < pulse[0] + 20e-9, start, codes)
    full = scale * FULL_SCALE_16 * 4e3
    outn = 1.8 - full * level / 255
    outp = 1.8 - full * (1 - level / 255)
    reset = np.where((time > pulse[0]) & (time < pulse[1]), 0.0, 1.8)
    bias = np.full(time.shape, 0.78)
    write_table(folder / "reset.txt", {"time": time, "vdiff": outp - outn, "avdd": np.full(time.shape, 1.8),
                                       "vbn": bias, "vbc": bias + 0.4, "outn": outn,
                                       "clk": np.zeros(time.shape) if clock is None else clock(time), "rst_n": reset},
                columns)


@pytest.mark.parametrize("codes, scale", [(0, 1.0), (1, 1.0), (16, 1.2), (3.5, 0.8), (255, 1.0)])
def test_reset(tmp_path, codes, scale):
    reset_file(tmp_path, codes, scale=scale)
    assert figures(post("reset", tmp_path)) == {"error_lsb": pytest.approx(codes, abs=0.002)}


def test_reset_clock_stopped_high(tmp_path):
    reset_file(tmp_path, 0, clock=lambda time: np.full(time.shape, 1.8))
    assert figures(post("reset", tmp_path)) == {"error_lsb": pytest.approx(0, abs=0.002)}


def test_reset_late_code_after_release(tmp_path):
    # the output leaves code 0 after rst_n rises, which the row must see
    reset_file(tmp_path, 0)
    table = np.loadtxt(tmp_path / "reset.txt", skiprows=1)
    late = table[:, 0] > 2e-6
    table[late, 5] = 1.8 - FULL_SCALE_16 * 4e3 * 2 / 255
    table[late, 1] = (1.8 - FULL_SCALE_16 * 4e3 * 253 / 255) - table[late, 5]
    np.savetxt(tmp_path / "reset.txt", table, fmt="%.9e", header=" ".join(RESET_COLUMNS), comments="")
    assert figures(post("reset", tmp_path)) == {"error_lsb": pytest.approx(2, abs=0.002)}


def test_reset_latches_not_at_full_scale(tmp_path):
    reset_file(tmp_path, 0, start=120)
    failed(post("reset", tmp_path), "not at full scale")


def test_reset_clock_moved(tmp_path):
    reset_file(tmp_path, 0, clock=lambda time: np.where(time > 1e-6, 1.8, 0.0))
    failed(post("reset", tmp_path), "the clock moved")


def test_reset_never_released(tmp_path):
    reset_file(tmp_path, 0, pulse=(0.2e-6, 4e-6))
    failed(post("reset", tmp_path), "fall once and rise once")


def test_reset_dead_bias(tmp_path):
    reset_file(tmp_path, 0, scale=0.05)
    failed(post("reset", tmp_path), "not in its working state")


def test_reset_without_outn(tmp_path):
    reset_file(tmp_path, 0, columns=("time", "vdiff", "avdd", "vbn", "vbc", "clk", "rst_n"))
    failed(post("reset", tmp_path), "no column outn")


# unit current

@pytest.mark.parametrize("gain", [1.0, 1.3])
def test_unit(tmp_path, gain):
    unit_file(tmp_path, {code: gain * (3e-9 + 500e-9 * (code + 0.02)) for code in (1, 255)} | {0: gain * 3e-9})
    assert figures(post("unit", tmp_path)) == {"i_unit_na": pytest.approx(500 * 1.02 * 255 / 255.02, abs=1e-4)}


def test_unit_missing_code(tmp_path):
    unit_file(tmp_path, {0: 3e-9, 255: 127.5e-6})
    failed(post("unit", tmp_path), "codes 0, 1 and 255")


# power bench

def test_power(tmp_path):
    # 0.4 mW of analog power with 0.1 us spikes to 1.4 mW once a period, and 12 uW of logic power
    pins = pin_codes(stimulus.vectors(stimulus.power_codes(), stimulus.PREROLLS["power"]))
    table = bench(pins, step=2e-9)
    phase = np.mod(np.round(table["time"] / 2e-9), 50)
    table["avdd_power"] = np.where(phase == 10, 0.4e-3 + 1e-3 * 50, 0.4e-3)
    table["dvdd_power"] = np.full(table["time"].shape, 12e-6)
    write_table(tmp_path / "power.txt", table, ("time", "vdiff", "clk", *BITS, "vbn", "vbc", "avdd_power",
                                                "dvdd_power"))
    assert figures(post("power", tmp_path)) == {"analog_mw": pytest.approx(1.4, rel=0.02),
                                                "logic_uw": pytest.approx(12, rel=1e-6)}


# bias working window

def false_state(table):
    """The second DC state of the reference chain: VBN near 1.64 V, VBC at 0.90 V"""
    table["vbn"] = np.full(table["time"].shape, 1.64)
    table["vbc"] = np.full(table["time"].shape, 0.90)
    return table


def test_function_false_state(tmp_path):
    pins = pin_codes(stimulus.vectors(stimulus.function_codes(), stimulus.PREROLLS["function"]))
    write_table(tmp_path / "function.txt", false_state(bench(pins, step=2e-9)))
    failed(post("function", tmp_path), "VBN 1.640 V")


def test_function_low_full_scale(tmp_path):
    pins = np.array(pin_codes(stimulus.vectors(stimulus.function_codes(), stimulus.PREROLLS["function"])))
    write_table(tmp_path / "function.txt", bench(pins, ZERO / 2 + LSB / 2 * pins, step=2e-9))
    failed(post("function", tmp_path), "not in its working state")


def test_unit_false_state(tmp_path):
    unit_file(tmp_path, {0: 3e-9, 1: 503e-9, 255: 127.5e-6}, vbn=1.64, vbc=0.90)
    failed(post("unit", tmp_path), "VBN 1.640 V")


def test_unit_false_current(tmp_path):
    # the false state draws tens of mA through the array
    unit_file(tmp_path, {0: 1e-3, 1: 1.2e-3, 255: 30e-3})
    failed(post("unit", tmp_path), "not in its working state")


@pytest.mark.parametrize("text, message", [("0.78 1.18\n", None), ("1.64 0.90\n", "VBN 1.640 V"),
                                           ("0.78\n", "is not 2 numbers"), (None, "cannot read")])
def test_loop_bias(tmp_path, text, message):
    (tmp_path / "loop.txt").write_text("-0.07 85.8\n")
    if text is not None:
        (tmp_path / "bias.txt").write_text(text)
    result = post("loop", tmp_path)
    if message is None:
        assert figures(result) == {}
    else:
        failed(result, message)


def test_startup_false_state(tmp_path):
    time = np.arange(15001) * 2e-9
    supply = np.interp(time, [1e-6, 2e-6], [0.0, 1.8])
    table = false_state({"time": time, "vdiff": np.full(time.shape, 0.2), "avdd": supply})
    write_table(tmp_path / "startup.txt", table, ("time", "vdiff", "avdd", "vbn", "vbc"))
    failed(post("startup", tmp_path), "VBN 1.640 V")


# missing and garbled input

def garbled_row(folder):
    path = write_table(folder / "function.txt", bench([0, 255]))
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def no_d7(folder):
    table = bench([0, 255])
    write_table(folder / "function.txt", table, ("time", "vdiff", "clk", *(f"d{bit}" for bit in range(7))))


@pytest.mark.parametrize("prepare, changes, message", [
    (lambda folder: None, {}, "cannot read"),
    (garbled_row, {}, "does not have the 13 columns"),
    (no_d7, {}, "no column d7"),
    (lambda folder: write_table(folder / "function.txt", bench([0, 255])), {"SIGNOFF_DVDD": "high"},
     "SIGNOFF_DVDD"),
    (lambda folder: None, {"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
])
def test_function_bad_input(tmp_path, prepare, changes, message):
    prepare(tmp_path)
    failed(post("function", tmp_path, **changes), message)


def test_unit_garbled(tmp_path):
    (tmp_path / "unit.txt").write_text("0 3e-9 0.78 1.18\n1 5.13e-7 x 0.78 1.18\n255 1.275e-4 0.78 1.18\n")
    failed(post("unit", tmp_path), "is not 4 numbers")


def test_unknown_bench(tmp_path):
    result = post("noise", tmp_path)
    assert result.returncode == 2 and "usage" in result.stderr


# power and loop sign checks

def power_file(folder, analog, logic):
    pins = pin_codes(stimulus.vectors(stimulus.power_codes(), stimulus.PREROLLS["power"]))
    table = bench(pins, step=2e-9)
    table["avdd_power"] = np.full(table["time"].shape, analog)
    table["dvdd_power"] = np.full(table["time"].shape, logic)
    write_table(folder / "power.txt", table, ("time", "vdiff", "clk", *BITS, "vbn", "vbc", "avdd_power",
                                              "dvdd_power"))


# the floor is 127.5 uA from avdd, 0.2295 mW at 1.8 V and 0.3825 mW at 3 V
@pytest.mark.parametrize("analog, logic, changes, message", [
    (0.3e-3, 12e-6, {}, None),
    (0.3e-3, 0.0, {}, None),
    (-0.4e-3, 12e-6, {}, "analog power -0.4 mW is not above the 0.2295 mW"),
    (0.2e-3, 12e-6, {}, "analog power 0.2 mW"),
    (0.3e-3, 12e-6, {"SIGNOFF_VDD": "3.0"}, "not above the 0.3825 mW"),
    (0.3e-3, 12e-6, {"SIGNOFF_VDD": None}, "SIGNOFF_VDD"),
    (0.3e-3, -12e-6, {}, "logic power -12 uW is negative"),
])
def test_power_sign(tmp_path, analog, logic, changes, message):
    power_file(tmp_path, analog, logic)
    result = post("power", tmp_path, **changes)
    if message is None:
        assert figures(result) == {"analog_mw": pytest.approx(analog * 1e3, rel=1e-6),
                                   "logic_uw": pytest.approx(logic * 1e6, rel=1e-6, abs=1e-9)}
    else:
        failed(result, message)


@pytest.mark.parametrize("text, message", [
    ("-0.07 85.8\n", None),
    ("44 85\n", None),
    ("-44 179\n", None),
    ("179.9 265.4\n", "loop phase at 1 Hz is 179.9 deg"),
    ("-179.9 85\n", "loop phase at 1 Hz is -179.9 deg"),
    ("46 85\n", "loop phase at 1 Hz is 46.0 deg"),
    ("-0.07 265.4\n", "phase margin of 265.4 deg is not below 180"),
    ("-0.07 180\n", "phase margin of 180.0 deg"),
    ("-0.07\n", "is not 2 numbers"),
    ("nan 85\n", "loop phase at 1 Hz is nan deg"),
    (None, "cannot read"),
])
def test_loop_sign(tmp_path, text, message):
    (tmp_path / "bias.txt").write_text("0.78 1.18\n")
    if text is not None:
        (tmp_path / "loop.txt").write_text(text)
    result = post("loop", tmp_path)
    if message is None:
        assert figures(result) == {}
    else:
        failed(result, message)


# trim steps

def trim_steps_file(folder, currents, codes=range(32), vbn=VBN):
    rows = [f"{code} {current:.6e} {vbn} {VBC}" for code, current in zip(codes, currents)]
    (folder / "trim_steps.txt").write_text("\n" + "\n".join(rows) + "\n")


def test_trim_steps(tmp_path):
    # code 16 one unit heavy: the step into it is 2 units and the one out of it none
    currents = [100e-9 * (62 + code + (code == 16)) for code in range(32)]
    trim_steps_file(tmp_path, currents)
    assert figures(post("trim_steps", tmp_path)) == {"step_min": pytest.approx(0, abs=1e-6),
                                                     "step_max": pytest.approx(2, abs=1e-6)}


@pytest.mark.parametrize("case, message", [
    (dict(codes=[code for code in range(32) if code != 7] + [32]), "one row for each trim code"),
    (dict(vbn=1.64), "working window"),
])
def test_trim_steps_refused(tmp_path, case, message):
    trim_steps_file(tmp_path, [100e-9 * (62 + code) for code in range(32)], **case)
    failed(post("trim_steps", tmp_path), message)
