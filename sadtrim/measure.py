"""Static and dynamic figures of the DAC from sampled waveforms.

We take the settled differential output 95 ns after each falling clk edge, with the LSB and the straight
line through codes 0 and 255. The code shown after a falling edge is the one captured at the rising edge
before it.
"""

import numpy as np

SETTLED_AFTER = 95e-9
UNIT_NOMINAL = 500e-9
FULL_CODE = 255
LOAD_OHMS = 4e3

# bias working window over every corner and trim code
# A DC solve can also land on a state with VBN near 1.64 V, VBC below VBN and tens of mA in the array.
VBN_RANGE = (0.45, 1.2)
VBC_ABOVE_VBN = (0.2, 0.8)
FULL_SCALE_SHARE = (0.7, 1.35)


class MeasurementError(ValueError):
    """The input cannot give the figure: missing codes, no edges, a garbled table."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not header or not rows:
        raise MeasurementError(f"{path} holds no table")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path}: a row does not have the {len(header)} columns of its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"the table has no column {name}; it has {', '.join(table)}") from None


def crossings(time, value, level, rising):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("a waveform needs two or more points in time order")
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def at(time, value, moments):
    """Values at the given moments, which must lie inside the waveform."""
    moments = np.atleast_1d(np.asarray(moments, float))
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise MeasurementError("a sample time lies outside the simulated run")
    return np.interp(moments, time, value)


def codes_at(time, bits, moments, threshold):
    """The code on the input pins at each moment; bits lists the pin waveforms from d0 up."""
    code = np.zeros(len(np.atleast_1d(moments)), dtype=int)
    for weight, bit in enumerate(bits):
        code += (at(time, bit, moments) > threshold).astype(int) << weight
    return code


def static_samples(time, output, clock, bits, threshold):
    """(falling edge, code, settled output) for every falling clk edge whose code was captured before it."""
    rising = crossings(time, clock, threshold, True)
    falling = crossings(time, clock, threshold, False)
    points = []
    for edge in falling:
        before = rising[rising < edge]
        if not before.size or edge + SETTLED_AFTER > time[-1]:
            continue
        # the register samples just before its edge
        code = codes_at(time, bits, [before[-1] - 1e-9], threshold)[0]
        points.append((float(edge), int(code), float(at(time, output, [edge + SETTLED_AFTER])[0])))
    if not points:
        raise MeasurementError("no falling clk edge has a captured code and a settled sample")
    return points


def slot_samples(time, output, bits, threshold, period):
    """(code, settled output) of each whole period of a bench whose output follows its pins without a clock.

    The pins change at multiples of period; the code is read mid-period and the output SETTLED_AFTER its start.
    """
    time = np.asarray(time, float)
    if time.size < 2 or not period > SETTLED_AFTER:
        raise MeasurementError("the slot samples need a waveform and a period longer than the settling wait")
    starts = np.arange(int((time[-1] - time[0] - SETTLED_AFTER) // period) + 1) * period + time[0]
    if not starts.size or starts[-1] + SETTLED_AFTER > time[-1]:
        raise MeasurementError("the run holds no whole period with a settled sample")
    codes = codes_at(time, bits, starts + period / 2, threshold)
    values = at(time, output, starts + SETTLED_AFTER)
    return [(int(code), float(value)) for code, value in zip(codes, values)]


def static_points(time, output, clock, bits, threshold):
    """(code, settled output) of every static sample."""
    return [(code, value) for _, code, value in static_samples(time, output, clock, bits, threshold)]


def endpoint_line(points):
    """(value at code 0, LSB) of the line through the mean outputs at codes 0 and 255."""
    codes = np.array([code for code, _ in points])
    values = np.array([value for _, value in points])
    if not np.any(codes == 0) or not np.any(codes == FULL_CODE):
        raise MeasurementError("the endpoint line needs samples at codes 0 and 255")
    zero, full = values[codes == 0].mean(), values[codes == FULL_CODE].mean()
    lsb = (full - zero) / FULL_CODE
    if lsb <= 0:
        raise MeasurementError(f"the output falls from code 0 to code 255 (LSB {lsb:.3g}): a swapped output or code")
    return zero, lsb


def max_error_lsb(points):
    """Largest distance of any sample from the endpoint line, in LSB."""
    zero, lsb = endpoint_line(points)
    return max(abs(value - (zero + code * lsb)) / lsb for code, value in points)


def code_errors(points):
    """(DNL of each step, INL of each code, LSB), from exactly one sample at every code 0 to 255.

    DNL[k - 1] is the step from code k - 1 to code k, INL[k] the distance of code k from the endpoint line.
    """
    codes = [code for code, _ in points]
    if sorted(codes) != list(range(FULL_CODE + 1)):
        missing = sorted(set(range(FULL_CODE + 1)) - set(codes))
        raise MeasurementError(f"the ramp needs each code once; missing {missing[:8]}, {len(codes)} samples")
    values = np.array([value for _, value in sorted(points)])
    lsb = (values[-1] - values[0]) / FULL_CODE
    if lsb <= 0:
        raise MeasurementError("the ramp output does not rise from code 0 to code 255")
    dnl = np.diff(values) / lsb - 1
    inl = (values - (values[0] + lsb * np.arange(FULL_CODE + 1))) / lsb
    return dnl, inl, lsb


def linearity(points):
    """(largest |DNL|, largest |INL|) in LSB, from exactly one sample at every code 0 to 255."""
    dnl, inl, _ = code_errors(points)
    return float(np.abs(dnl).max()), float(np.abs(inl).max())


def settling_time(time, output, edge, band, final_at=SETTLED_AFTER):
    """Time from the edge to the last exit of the output from +/- band around its value final_at after it."""
    final = at(time, output, [edge + final_at])[0]
    window = (time >= edge) & (time <= edge + final_at)
    if window.sum() < 2:
        raise MeasurementError("no simulated points between the edge and the final value")
    outside = np.nonzero(np.abs(output[window] - final) > band)[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    times, values = time[window], output[window]
    if last + 1 >= times.size:
        raise MeasurementError("the output is still outside its band at the final sample")
    # interpolate the exit between the last point outside and the next one inside
    level = final + np.sign(values[last] - final) * band
    share = (level - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + share * (times[last + 1] - times[last]) - edge)


def unit_current_na(current_zero, current_one, current_full):
    """The unit step normalised to the sample's own mean unit: 500 nA x (I(1) - I(0)) / ((I(255) - I(0)) / 255)."""
    values = [current_zero, current_one, current_full]
    if any(value is None or not np.isfinite(value) for value in values):
        raise MeasurementError("the unit current needs finite currents at codes 0, 1 and 255")
    mean_unit = (current_full - current_zero) / FULL_CODE
    if mean_unit <= 0:
        raise MeasurementError("the current at code 255 is not above the current at code 0")
    return UNIT_NOMINAL * 1e9 * (current_one - current_zero) / mean_unit


def last_exit(time, value, band_fraction, reference_time):
    """Last time the value leaves a band of band_fraction around its value at reference_time."""
    reference = at(time, value, [reference_time])[0]
    if reference == 0:
        raise MeasurementError("the reference value is zero, so a relative band has no width")
    outside = np.nonzero(np.abs(value - reference) > band_fraction * abs(reference))[0]
    outside = outside[time[outside] <= reference_time]
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


def trim_ratio(trim):
    """Mirror ratio of a trim code: a fixed leg of 62 units and binary legs, nominal at 77.5 units."""
    if not (float(trim).is_integer() and 0 <= trim <= 31):
        raise MeasurementError(f"trim code {trim!r} is not a whole number from 0 to 31")
    return (62 + int(trim)) / 77.5


def nominal_full_scale(trim):
    """Full-scale current in A that the trim code gives a part with nominal resistors."""
    return UNIT_NOMINAL * FULL_CODE * trim_ratio(trim)


def trim_steps(currents):
    """Each trim step over the mean step from code 0 to 31, for the trim mirror's output at codes 0 to 31."""
    currents = np.asarray(currents, float)
    if currents.shape != (32,) or not np.all(np.isfinite(currents)):
        raise MeasurementError("the trim steps need 32 finite currents, codes 0 to 31")
    mean = (currents[-1] - currents[0]) / 31
    if not mean > 0:
        raise MeasurementError(f"the trim output falls from code 0 to 31 ({mean:.3g} A a step)")
    return np.diff(currents) / mean


def check_bias(vbn, vbc):
    """Fail unless every VBN and VBC sample lies in the working window."""
    vbn, vbc = np.atleast_1d(np.asarray(vbn, float)), np.atleast_1d(np.asarray(vbc, float))
    if not vbn.size or vbn.shape != vbc.shape or not np.all(np.isfinite(vbn) & np.isfinite(vbc)):
        raise MeasurementError("the bias check needs finite VBN and VBC samples in pairs")
    low, high = VBN_RANGE
    worst = int(np.argmax(np.maximum(low - vbn, vbn - high)))
    if not low <= vbn[worst] <= high:
        raise MeasurementError(f"the bias left its working window: VBN {vbn[worst]:.3f} V, "
                               f"outside {low} to {high} V")
    margin = vbc - vbn
    low, high = VBC_ABOVE_VBN
    worst = int(np.argmax(np.maximum(low - margin, margin - high)))
    if not low <= margin[worst] <= high:
        raise MeasurementError(f"the bias left its working window: VBC {vbc[worst]:.3f} V with VBN "
                               f"{vbn[worst]:.3f} V, not {low} to {high} V above it")


def check_full_scale(measured, trim, scale=1.0):
    """Fail unless a full scale (A, or V with scale in ohms) lies in the window about its trim code's nominal."""
    expected = nominal_full_scale(trim) * scale
    low, high = FULL_SCALE_SHARE
    if not (np.isfinite(measured) and low <= measured / expected <= high):
        raise MeasurementError(f"the full scale of {measured:.4g} is {measured / expected:.2f} times the "
                               f"{expected:.4g} of trim code {trim:g}, outside {low} to {high}: the bias "
                               f"is not in its working state")


def trim_error_pct(measured, trim, scale=1.0):
    """Distance in % of a full scale (A, or V with scale in ohms) from the nominal of its trim code."""
    if not np.isfinite(measured):
        raise MeasurementError("the full scale is not a finite number")
    return 100 * abs(measured / (nominal_full_scale(trim) * scale) - 1)


def average(time, value, start, stop):
    """Mean of a waveform from start to stop, by the trapezoid rule on its own time points."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s lies outside the simulated run")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([at(time, value, [start]), value[inside], at(time, value, [stop])])
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def hold_margin(time, ck, ckb, inputs, avdd, dvdd):
    """Least time from a latch slave closing to the next departure of a latch input from its rail.

    A slave closes when ck has risen and ckb has fallen through mid-rail of avdd, whichever is later. An
    input departs when it leaves the lower or upper tenth of dvdd. A departure while ck is low (slave open,
    master closed) counts against the next close, as a negative margin, because the master hands the new
    bit to the slave as it opens.
    """
    time = np.asarray(time, float)
    rises, falls = crossings(time, ck, avdd / 2, True), crossings(time, ck, avdd / 2, False)
    ckb_falls = crossings(time, ckb, avdd / 2, False)
    if not rises.size or not ckb_falls.size:
        raise MeasurementError("the latch clocks have no rising edge")
    closes = np.array([max(rise, ckb_falls[np.argmin(np.abs(ckb_falls - rise))]) for rise in rises])

    worst, departures = np.inf, 0
    for signal in inputs:
        for moment in np.concatenate([crossings(time, signal, 0.1 * dvdd, True),
                                      crossings(time, signal, 0.9 * dvdd, False)]):
            departures += 1
            before = closes[closes <= moment]
            fallen = falls[(falls > before[-1]) & (falls < moment)] if before.size else falls[falls < moment]
            if before.size and not fallen.size:
                margin = moment - before[-1]
            else:
                after = closes[closes > moment]
                margin = moment - after[0] if after.size else -np.inf
            worst = min(worst, margin)
    if not departures:
        raise MeasurementError("no latch input changed, so the hold margin cannot be measured")
    return worst


def gate_level_error(time, gates, complements, low, high, moments, on):
    """Largest distance in V of a settled switch gate from the level that its cell's state sets.

    gates and complements hold the on and onb waveform of each cell, on[k][n] whether cell n is on at
    moments[k]. An on gate belongs at high and its complement at low, and the other way round.
    """
    on = np.asarray(on, bool)
    if on.shape != (len(np.atleast_1d(moments)), len(gates)) or len(gates) != len(complements):
        raise MeasurementError("the gate levels need one state for every cell at every moment")
    lows, highs = at(time, low, moments), np.full(on.shape[0], float(high))
    worst = 0.0
    for cell, (gate, complement) in enumerate(zip(gates, complements)):
        want = np.where(on[:, cell], highs, lows)
        want_complement = np.where(on[:, cell], lows, highs)
        worst = max(worst, np.abs(at(time, gate, moments) - want).max(),
                    np.abs(at(time, complement, moments) - want_complement).max())
    return float(worst)


def slave_close(time, clock, ck, ckb, avdd, dvdd):
    """Latest time from a rising clk pin edge to its latches' slaves closing, in s.

    The pin edge is taken at mid-rail of dvdd and the close, as in hold_margin, at the later of ck rising
    and ckb falling through mid-rail of avdd, each the first after the pin edge.
    """
    edges = crossings(time, clock, dvdd / 2, True)
    rises, falls = crossings(time, ck, avdd / 2, True), crossings(time, ckb, avdd / 2, False)
    latest = -np.inf
    for edge in edges:
        rise, fall = rises[rises >= edge], falls[falls >= edge]
        if not rise.size or not fall.size:
            continue
        latest = max(latest, max(rise[0], fall[0]) - edge)
    if not np.isfinite(latest):
        raise MeasurementError("no rising clk edge is followed by a latch clock edge")
    return float(latest)
