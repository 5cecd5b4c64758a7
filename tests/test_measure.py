import math

import numpy as np
import pytest

from sadtrim import measure
from sadtrim.measure import MeasurementError

PERIOD = 100e-9
EDGE = 1e-9
DVDD = 1.8
DELAY = 2e-9
ZERO = -0.51
LSB = 4e-3
BITS = [f"d{bit}" for bit in range(8)]
VBN = 0.78
VBC = 1.18


def ramped(time, starts, levels):
    """levels[k] from starts[k] on, each reached over a 1 ns edge"""
    starts = np.asarray(starts, float)
    levels = np.asarray(levels, float)
    before = np.concatenate([levels[:1], levels[:-1]])
    corners = np.ravel(np.column_stack([starts, starts + EDGE]))
    values = np.ravel(np.column_stack([before, levels]))
    return np.interp(time, corners, values)


def bench(codes, values=None, step=1e-9, taus=(3e-9, 3e-9), pins_at=0.0):
    """Bench whose pins take codes[k] at k*100 ns + pins_at, its output values[k] after the next falling edge"""
    codes = np.asarray(codes)
    values = ZERO + LSB * codes if values is None else np.asarray(values, float)
    time = np.arange(round((len(codes) + 1.95) * PERIOD / step)) * step

    # clock and pins
    periods = np.arange(len(codes) + 2)
    clock_starts = np.ravel(np.column_stack([PERIOD / 2 + periods * PERIOD, (periods + 1) * PERIOD]))
    clock = ramped(time, [0.0, *clock_starts], [0.0, *np.tile([DVDD, 0.0], len(periods))])
    table = {"time": time, "clk": clock}
    for weight, name in enumerate(BITS):
        table[name] = ramped(time, np.arange(len(codes)) * PERIOD + pins_at, DVDD * ((codes >> weight) & 1))

    # output after each falling edge
    output = np.full(time.shape, values[0])
    level = values[0]
    for index, target in enumerate(values):
        start = (index + 1) * PERIOD + EDGE / 2 + DELAY
        tau = taus[0] if target >= level else taus[1]
        after = time >= start
        output[after] = target + (level - target) * np.exp(-(time[after] - start) / tau)
        level = target
    table["vdiff"] = output
    table["vbn"] = np.full(time.shape, VBN)
    table["vbc"] = np.full(time.shape, VBC)
    return table


def write_table(path, table, names=("time", "vdiff", "clk", *BITS, "vbn", "vbc")):
    columns = np.column_stack([table[name] for name in names])
    np.savetxt(path, columns, fmt="%.9e", header=" ".join(names), comments="")
    return path


def samples(table):
    bits = [table[name] for name in BITS]
    return measure.static_samples(table["time"], table["vdiff"], table["clk"], bits, DVDD / 2)


def ramp_points(errors):
    codes = np.arange(256)
    values = ZERO + LSB * (codes + np.asarray(errors))
    return [(int(code), float(value)) for code, value in zip(codes, values)]


# table reading

def test_read_table(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time VDIFF clk\n0 1.5 0\n1e-9 -2.5e-3 1.8\n\n")
    table = measure.read_table(path)
    assert list(table) == ["time", "vdiff", "clk"]
    assert table["vdiff"].tolist() == [1.5, -2.5e-3]
    assert measure.column(table, "VDIFF") is table["vdiff"]


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "no table"),
    ("time vdiff\n", "no table"),
    ("time vdiff\n0 1\n1e-9\n", "columns"),
    ("time vdiff\n0 1\n1e-9 x\n", "not a number"),
    ("time vdiff\n0 1\n1e-9 nan\n", "not finite"),
])
def test_read_table_garbled(tmp_path, text, message):
    path = tmp_path / "run.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        measure.read_table(path)


def test_missing_column():
    with pytest.raises(MeasurementError, match="no column d7"):
        measure.column({"time": np.zeros(2)}, "d7")


# edges and samples

def test_crossings():
    table = bench([0, 0, 0])
    rising = measure.crossings(table["time"], table["clk"], DVDD / 2, True)
    falling = measure.crossings(table["time"], table["clk"], DVDD / 2, False)
    assert rising[:4] == pytest.approx([50.5e-9, 150.5e-9, 250.5e-9, 350.5e-9], abs=1e-15)
    assert falling[:4] == pytest.approx([100.5e-9, 200.5e-9, 300.5e-9, 400.5e-9], abs=1e-15)


def test_crossings_out_of_order():
    with pytest.raises(MeasurementError, match="time order"):
        measure.crossings([0, 2e-9, 1e-9], [0, 1, 0], 0.5, True)


def test_static_samples():
    codes = [1, 128, 77, 254]
    found = samples(bench(codes, values=[0.1, -0.2, 0.3, -0.4]))
    assert [code for _, code, _ in found] == codes
    assert [edge for edge, _, _ in found] == pytest.approx([100.5e-9, 200.5e-9, 300.5e-9, 400.5e-9], abs=1e-15)
    assert [value for _, _, value in found] == pytest.approx([0.1, -0.2, 0.3, -0.4], abs=1e-12)


def test_static_samples_late_pins():
    # pins that change between the edges are taken at the rising edge, not the falling one
    codes = [1, 128, 77, 254]
    found = samples(bench(codes, pins_at=75e-9))
    assert [code for _, code, _ in found] == [1, 1, 128, 77]


def test_static_points_without_edges():
    table = bench([0, 255])
    with pytest.raises(MeasurementError, match="no falling clk edge"):
        measure.static_points(table["time"], table["vdiff"], np.zeros_like(table["time"]),
                              [table[name] for name in BITS], DVDD / 2)


def follower(codes, values=None, step=0.5e-9, tau=3e-9):
    """Unclocked bench: pins take codes[k] at k*100 ns, and the output values[k] DELAY after their edge"""
    codes = np.asarray(codes)
    values = ZERO + LSB * codes if values is None else np.asarray(values, float)
    time = np.arange(round(len(codes) * PERIOD / step) + 1) * step
    table = {"time": time}
    for weight, name in enumerate(BITS):
        table[name] = ramped(time, np.arange(len(codes)) * PERIOD, DVDD * ((codes >> weight) & 1))
    output = np.full(time.shape, values[0])
    for index in range(1, len(values)):
        after = time >= index * PERIOD + EDGE / 2 + DELAY
        output[after] = values[index] + (values[index - 1] - values[index]) * np.exp(
            -(time[after] - index * PERIOD - EDGE / 2 - DELAY) / tau)
    table["vdiff"] = output
    return table


def slots(table):
    return measure.slot_samples(table["time"], table["vdiff"], [table[name] for name in BITS], DVDD / 2, PERIOD)


def test_slot_samples():
    codes = [1, 128, 77, 254]
    assert slots(follower(codes, values=[0.1, -0.2, 0.3, -0.4])) == [
        (1, pytest.approx(0.1, abs=1e-12)), (128, pytest.approx(-0.2, abs=1e-12)),
        (77, pytest.approx(0.3, abs=1e-12)), (254, pytest.approx(-0.4, abs=1e-12))]


def test_slot_samples_taken_at_the_settling_wait():
    # 95 ns after the pins change, 92.5 ns after the output starts to move
    found = slots(follower([0, 200], values=[0.0, 1.0], step=0.1e-9, tau=40e-9))
    assert found[1] == (200, pytest.approx(1 - math.exp(-92.5 / 40), abs=1e-4))


def test_slot_samples_short_run():
    table = follower([3])
    with pytest.raises(MeasurementError, match="no whole period"):
        measure.slot_samples(table["time"][:100], table["vdiff"][:100], [table[name][:100] for name in BITS],
                             DVDD / 2, PERIOD)


# endpoint line and static error

def test_endpoint_line():
    zero, lsb = measure.endpoint_line([(0, -0.5), (0, -0.502), (100, 0.0), (255, 0.519)])
    assert zero == pytest.approx(-0.501)
    assert lsb == pytest.approx(1.02 / 255)


@pytest.mark.parametrize("points, message", [
    ([(1, 0.0), (255, 1.0)], "codes 0 and 255"),
    ([(0, 0.0), (254, 1.0)], "codes 0 and 255"),
    ([(0, 1.0), (255, 0.0)], "falls"),
])
def test_endpoint_line_bad(points, message):
    with pytest.raises(MeasurementError, match=message):
        measure.endpoint_line(points)


@pytest.mark.parametrize("first, second, expected", [
    ((15, 0.4), (240, -0.25), 0.4),
    ((15, 0.25), (240, -0.4), 0.4),
    ((15, -0.4), (240, 0.25), 0.4),
    ((15, -0.25), (240, 0.4), 0.4),
])
def test_max_error_lsb(first, second, expected):
    points = [(0, ZERO), (255, ZERO + 255 * LSB)]
    points += [(code, ZERO + LSB * (code + error)) for code, error in (first, second)]
    assert measure.max_error_lsb(points) == pytest.approx(expected, abs=1e-9)


# linearity

def ramp_errors(code, first, second):
    errors = np.zeros(256)
    errors[code], errors[code + 1] = first, second
    return errors


@pytest.mark.parametrize("worst_at", [1, 252])
@pytest.mark.parametrize("sign", [1, -1])
def test_linearity(worst_at, sign):
    # the worst pair gives |DNL| 0.5 and |INL| 0.3, a milder pair sits at the other end
    errors = ramp_errors(worst_at, 0.3 * sign, -0.2 * sign)
    errors += ramp_errors(253 - worst_at, -0.1 * sign, 0.15 * sign)
    dnl, inl = measure.linearity(ramp_points(errors))
    assert dnl == pytest.approx(0.5, abs=1e-9)
    assert inl == pytest.approx(0.3, abs=1e-9)


def test_linearity_ideal():
    assert measure.linearity(ramp_points(np.zeros(256))) == pytest.approx((0.0, 0.0), abs=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda points: points[:100] + points[101:], r"missing \[100\]"),
    (lambda points: points + [points[7]], "each code once"),
    (lambda points: [(code, -value) for code, value in points], "does not rise"),
])
def test_linearity_bad(change, message):
    with pytest.raises(MeasurementError, match=message):
        measure.linearity(change(ramp_points(np.zeros(256))))


# settling

@pytest.mark.parametrize("rising", [True, False])
def test_settling_time(rising):
    time = np.arange(0, 200e-9, 0.05e-9)
    edge, tau, start = 20e-9, 5e-9, 23e-9
    swing = 1.0 if rising else -1.0
    output = swing * (1 - np.exp(-np.maximum(time - start, 0) / tau))
    settled = measure.settling_time(time, output, edge, 0.002)
    assert settled == pytest.approx(3e-9 + tau * math.log(500), abs=1e-11)


def test_settling_time_inside_band():
    time = np.linspace(0, 200e-9, 201)
    assert measure.settling_time(time, np.full(201, 0.3), 10e-9, 1e-3) == 0.0


def test_settling_time_bad():
    time = np.arange(11.0)
    with pytest.raises(MeasurementError, match="still outside"):
        measure.settling_time(time, time, 0.0, 0.1, final_at=9.5)
    with pytest.raises(MeasurementError, match="outside the simulated run"):
        measure.settling_time(time, time, 5.0, 0.1, final_at=9.5)
    with pytest.raises(MeasurementError, match="no simulated points"):
        measure.settling_time(time, time, 2.2, 0.1, final_at=0.5)


# unit current

def transfer(unit_error=0.0, gain=1.0, offset=3e-9):
    """Currents at codes 0, 1 and 255 with the code-1 unit cell off by unit_error"""
    currents = offset + 500e-9 * np.array([0, 1 + unit_error, 255 + unit_error])
    return [gain * current for current in currents]


def test_unit_current_high_cell():
    value = measure.unit_current_na(*transfer(0.02))
    assert value == pytest.approx(500 * 1.02 * 255 / 255.02, rel=1e-9)
    assert abs(value - 510) < 0.05


@pytest.mark.parametrize("gain", [0.7, 1.3])
def test_unit_current_gain(gain):
    nominal = measure.unit_current_na(*transfer(0.02))
    assert measure.unit_current_na(*transfer(0.02, gain)) == pytest.approx(nominal, rel=1e-12)


@pytest.mark.parametrize("currents, message", [
    ((0.0, None, 127.5e-6), "codes 0, 1 and 255"),
    ((0.0, 0.5e-6, float("nan")), "codes 0, 1 and 255"),
    ((127.5e-6, 0.5e-6, 0.0), "not above"),
])
def test_unit_current_bad(currents, message):
    with pytest.raises(MeasurementError, match=message):
        measure.unit_current_na(*currents)


# start-up

def test_last_exit():
    time = np.arange(0, 30e-6 + 1e-9, 1e-9)
    tau = 1e-6
    value = np.where(time < 2e-6, 0.0, 0.4 * (1 - np.exp(-(time - 2e-6) / tau)))
    expected = 2e-6 + tau * math.log(1 / 0.01)
    # the first sample back inside the band
    assert expected <= measure.last_exit(time, value, 0.01, 30e-6) <= expected + 1e-9


def test_last_exit_zero_reference():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="zero"):
        measure.last_exit(time, np.zeros(11), 0.01, 1e-6)


# bias working window

def test_check_bias_working():
    measure.check_bias([0.62, 0.78, 1.05], [0.95, 1.18, 1.4])


@pytest.mark.parametrize("vbn, vbc, message", [
    # the false state of the reference chain
    ([0.78, 1.64], [1.18, 0.90], "VBN 1.640 V"),
    ([0.30, 0.78], [0.70, 1.18], "VBN 0.300 V"),
    ([0.78, 0.80], [1.18, 0.85], "VBC 0.850 V with VBN 0.800 V"),
    ([0.78, 0.70], [1.18, 1.60], "VBC 1.600 V with VBN 0.700 V"),
])
def test_check_bias_outside(vbn, vbc, message):
    with pytest.raises(MeasurementError, match=message):
        measure.check_bias(vbn, vbc)
    with pytest.raises(MeasurementError, match=message):
        measure.check_bias(vbn[::-1], vbc[::-1])


@pytest.mark.parametrize("vbn, vbc", [([], []), ([0.78], [1.18, 1.18]), ([float("nan")], [1.18])])
def test_check_bias_garbled(vbn, vbc):
    with pytest.raises(MeasurementError, match="finite VBN and VBC"):
        measure.check_bias(vbn, vbc)


def test_nominal_full_scale():
    assert measure.trim_ratio(0) == pytest.approx(0.8, abs=0.001)
    assert measure.trim_ratio(31) == pytest.approx(1.2, abs=0.001)
    assert measure.nominal_full_scale(16) == pytest.approx(127.5e-6 * 78 / 77.5)
    with pytest.raises(MeasurementError, match="trim code"):
        measure.trim_ratio(32)
    with pytest.raises(MeasurementError, match="trim code"):
        measure.trim_ratio(3.5)


@pytest.mark.parametrize("measured, trim", [(128e-6, 16), (102e-6, 0), (153e-6, 31), (100e-6, 16), (170e-6, 16)])
def test_check_full_scale_working(measured, trim):
    measure.check_full_scale(measured, trim)


@pytest.mark.parametrize("measured, trim", [(30e-3, 16), (85e-6, 16), (180e-6, 16), (150e-6, 0), (-128e-6, 16)])
def test_check_full_scale_outside(measured, trim):
    with pytest.raises(MeasurementError, match="not in its working state"):
        measure.check_full_scale(measured, trim)


def test_check_full_scale_volts():
    measure.check_full_scale(1.02, 16, 2 * measure.LOAD_OHMS)
    with pytest.raises(MeasurementError, match="not in its working state"):
        measure.check_full_scale(0.51, 16, 2 * measure.LOAD_OHMS)


# average power

def test_average():
    # 1 mW with a 1 ns step to 11 mW in every 10 ns period, on uneven time points: 2 mW
    edges = np.arange(10) * 10e-9
    time = np.unique(np.concatenate([np.linspace(0, 100e-9, 37), edges + 2e-9, edges + 2.001e-9,
                                     edges + 3e-9, edges + 3.001e-9]))
    phase = np.round(np.mod(time, 10e-9) * 1e12)
    power = np.where((phase > 2000) & (phase <= 3000), 11e-3, 1e-3)
    assert measure.average(time, power, 0.0, 100e-9) == pytest.approx(2e-3, rel=2e-3)


def test_average_window():
    # a triangle cut off mid-slope: the window ends are interpolated
    assert measure.average([0, 1, 2, 3], [0, 2, 0, 2], 0.5, 2) == pytest.approx(1.75 / 1.5)


def test_average_outside():
    with pytest.raises(MeasurementError, match="outside the simulated run"):
        measure.average([0, 1, 2], [1, 1, 1], 0.5, 3)


# latch hold margin

HOLD_STEP = 5e-12
AVDD = 1.62


def edges(time, starts, levels, width):
    """levels[k] from starts[k] on, each reached over an edge of the given width"""
    starts, levels = np.asarray(starts, float), np.asarray(levels, float)
    before = np.concatenate([levels[:1], levels[:-1]])
    corners = np.ravel(np.column_stack([starts, starts + width]))
    return np.interp(time, corners, np.ravel(np.column_stack([before, levels])))


def latch_clocks(time, ckb_late=20e-12):
    """ck rising at 50 ns and 150 ns and falling at 100 ns, over 100 ps edges; ckb lags ck by ckb_late"""
    starts, levels = [0.0, 50e-9, 100e-9, 150e-9], [0.0, AVDD, 0.0, AVDD]
    ck = edges(time, starts, levels, 100e-12)
    ckb = edges(time, np.array(starts) + ckb_late, AVDD - np.array(levels), 100e-12)
    return ck, ckb


def latch_input(time, changes, start_high=False):
    levels = [DVDD * start_high] + [DVDD * ((index + 1 + start_high) % 2) for index in range(len(changes))]
    return edges(time, [0.0, *changes], levels, 200e-12)


def hold_time():
    return np.arange(round(200e-9 / HOLD_STEP)) * HOLD_STEP


def test_hold_margin_from_the_later_clock():
    time = hold_time()
    ck, ckb = latch_clocks(time)
    inputs = [latch_input(time, [50.9e-9]), latch_input(time, [150.7e-9], start_high=True)]
    # ckb crosses mid-rail at 150.07 ns, after ck at 150.05 ns; the input leaves its rail 20 ps into its edge
    margin = measure.hold_margin(time, ck, ckb, inputs, AVDD, DVDD)
    assert margin == pytest.approx(150.72e-9 - 150.07e-9, abs=2e-12)
    assert measure.hold_margin(time, ck, ckb, inputs[::-1], AVDD, DVDD) == pytest.approx(margin, abs=1e-15)


def test_hold_margin_ck_later_than_ckb():
    time = hold_time()
    ck, ckb = latch_clocks(time, ckb_late=-30e-12)
    margin = measure.hold_margin(time, ck, ckb, [latch_input(time, [50.5e-9])], AVDD, DVDD)
    assert margin == pytest.approx(50.52e-9 - 50.05e-9, abs=2e-12)


def test_input_changing_while_the_slave_is_open_is_negative():
    time = hold_time()
    ck, ckb = latch_clocks(time)
    # a change at 140 ns reaches the slave when the master opens at 150 ns
    margin = measure.hold_margin(time, ck, ckb, [latch_input(time, [50.9e-9, 140e-9])], AVDD, DVDD)
    assert margin == pytest.approx(140.02e-9 - 150.07e-9, abs=2e-12)


def test_input_racing_the_closing_slave_is_negative():
    time = hold_time()
    ck, ckb = latch_clocks(time)
    margin = measure.hold_margin(time, ck, ckb, [latch_input(time, [49.9e-9])], AVDD, DVDD)
    assert margin == pytest.approx(49.92e-9 - 50.07e-9, abs=2e-12)


def test_a_glitch_counts_as_a_change():
    time = hold_time()
    ck, ckb = latch_clocks(time)
    # a pulse to 30% of dvdd, 0.3 ns after the close, and a clean change later
    glitch = edges(time, [0.0, 50.3e-9, 50.6e-9], [0.0, 0.3 * DVDD, 0.0], 100e-12)
    inputs = [latch_input(time, [51e-9]), glitch]
    assert measure.hold_margin(time, ck, ckb, inputs, AVDD, DVDD) == pytest.approx(
        50.3e-9 + 100e-12 / 3 - 50.07e-9, abs=2e-12)


@pytest.mark.parametrize("case, message", [("still inputs", "no latch input changed"),
                                           ("no clock", "no rising edge")])
def test_hold_margin_cannot_be_measured(case, message):
    time = hold_time()
    ck, ckb = latch_clocks(time)
    inputs = [latch_input(time, [50.9e-9])]
    if case == "still inputs":
        inputs = [np.zeros_like(time)]
    else:
        ck = np.zeros_like(time)
    with pytest.raises(MeasurementError, match=message):
        measure.hold_margin(time, ck, ckb, inputs, AVDD, DVDD)


def test_slave_close_takes_the_latest_edge():
    time = hold_time()
    # the pin rises at 49.8 ns and 149.9 ns; ckb's crossings at 50.07 and 150.07 ns close the slaves
    clock = edges(time, [0.0, 49.75e-9, 100e-9, 149.85e-9], [0.0, DVDD, 0.0, DVDD], 100e-12)
    ck, ckb = latch_clocks(time)
    assert measure.slave_close(time, clock, ck, ckb, AVDD, DVDD) == pytest.approx(50.07e-9 - 49.8e-9, abs=2e-12)


def test_slave_close_needs_a_latch_clock():
    time = hold_time()
    clock = edges(time, [0.0, 49.75e-9], [0.0, DVDD], 100e-12)
    ck, ckb = latch_clocks(time)
    with pytest.raises(measure.MeasurementError, match="no rising clk edge"):
        measure.slave_close(time, clock, np.zeros_like(time), ckb, AVDD, DVDD)


def test_trim_steps_of_a_uniform_mirror_are_one():
    currents = 8e-6 + 0.1e-6 * np.arange(32)
    assert np.allclose(measure.trim_steps(currents), 1)


def test_trim_steps_show_a_leaking_off_leg():
    # every off leg still passes 0.128 of a unit, as an L 0.15 switch did at ff and 85 C
    codes = np.arange(32)
    off_legs = sum(1 - ((codes >> bit) & 1) for bit in range(5))
    steps = measure.trim_steps(62 + codes + 0.128 * off_legs)
    mean = (31 - 0.128 * 5) / 31
    assert steps[15] == pytest.approx((1 + 3 * 0.128) / mean)
    assert steps[0] == pytest.approx((1 - 0.128) / mean)
    assert steps.max() > 1.4


@pytest.mark.parametrize("currents", [np.arange(31.0), np.r_[np.arange(31.0), np.nan], -np.arange(32.0)])
def test_trim_steps_refuse_a_short_a_broken_or_a_falling_sweep(currents):
    with pytest.raises(measure.MeasurementError):
        measure.trim_steps(currents)
