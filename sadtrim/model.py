"""Error model of the DAC: cell currents, output conductance, switch timing, noise and gradients.

Cell k carries c_k (1 - lambda D) into the load it is steered to, where D is that load's drop below
avdd. The on cells sink from outn and the off cells from outp, so with w_k = R c_k each side obeys

    D = A / (1 + lambda A),  A = a + sum of w_k over the cells on that side,

and the differential output is vdiff = D_on - D_off. The leak term a holds what reaches a load with
every cell away from it. Lambda comes from a block run, the weights from fitting this equation to the
settled outputs of a whole-circuit run at codes that isolate each cell.

Each cell's current also reaches the load late after it is switched: the switch delay and the load's
own settling hold back charge in proportion to the step. A cell that turns on late by t leaves
w_k t out of the period's mean, one that turns off late keeps it, and the delays are fitted to the
charge that the whole-circuit run's output lacks after each code change.
"""

from dataclasses import dataclass, replace

import numpy as np

UNITS = np.array([1, 2, 4, 8] + [16] * 15)
CELLS = len(UNITS)
FULL_CODE = 255
PERIOD = 100e-9

# 0, 1, 2, 4 and 8 isolate the binary cells, 16k the unary ones
FIT_CODES = (0, 1, 2, 4, 8) + tuple(16 * k for k in range(1, 16)) + (FULL_CODE,)
FIXED_CHECK_CODES = tuple(sorted({16 * k - 1 for k in range(1, 16)} | {16 * k + 7 for k in range(16)}))
WORST_COUNT = 4

# near-Nyquist tone, coherent in the record
TONE_CYCLES = 2003
RECORD = 4096
INSTANCES = 100
MET_BY = 90

# The transistor record: 15 cycles in 32 periods, at 0.47 of the sample rate. It is held against the
# model's record of the same codes, where the rounding cancels, so it needs no low floor of its own.
SHORT_CYCLES = 15
SHORT_RECORD = 32


class ModelError(ValueError):
    """The records cannot give the model or its figure."""


def cells_on(code):
    """Cells that code switches to outn: b[3:0] drive cells 0 to 3, t[k] (nibble above k) cell 4 + k."""
    if not (float(code).is_integer() and 0 <= code <= FULL_CODE):
        raise ModelError(f"code {code!r} is not a whole number from 0 to {FULL_CODE}")
    code = int(code)
    binary = [(code >> bit) & 1 for bit in range(4)]
    unary = [int(code >> 4 > k) for k in range(15)]
    return np.array(binary + unary, dtype=bool)


def on_matrix(codes):
    return np.array([cells_on(code) for code in codes]).reshape(len(codes), CELLS)


def settle(sums, conductance):
    """Load drop D from A = D / (1 - lambda D)."""
    return sums / (1 + conductance * sums)


def unsettle(drops, conductance):
    """A from the measured drop D."""
    return drops / (1 - conductance * drops)


@dataclass(frozen=True)
class Model:
    on_weights: np.ndarray      # w_k into outn, V
    off_weights: np.ndarray     # w_k into outp, V
    on_leak: float
    off_leak: float
    conductance: float          # lambda, 1/V
    delay_on: np.ndarray = None     # switch delay from the falling clk edge, s, per cell turning on
    delay_off: np.ndarray = None

    def drops(self, codes):
        on = on_matrix(codes)
        on_drop = settle(self.on_leak + on @ self.on_weights, self.conductance)
        off_drop = settle(self.off_leak + ~on @ self.off_weights, self.conductance)
        return on_drop, off_drop

    def transfer(self, codes):
        on_drop, off_drop = self.drops(codes)
        return on_drop - off_drop

    def scaled(self, factors):
        """The same model with every cell's current multiplied by its factor."""
        factors = np.asarray(factors, float)
        return replace(self, on_weights=self.on_weights * factors, off_weights=self.off_weights * factors)


def fit(codes, on_drops, off_drops, conductance):
    """Least-squares weights and leaks of both sides from settled drops; every fit code must be present."""
    codes = [int(code) for code in codes]
    missing = sorted(set(FIT_CODES) - set(codes))
    if missing:
        raise ModelError(f"the fit needs the codes that isolate each cell; missing {missing}")
    on_drops, off_drops = (np.asarray(values, float) for values in (on_drops, off_drops))
    if on_drops.shape != (len(codes),) or off_drops.shape != (len(codes),):
        raise ModelError("the fit needs one drop on each side for every code")
    if not (np.all(np.isfinite(on_drops)) and np.all(np.isfinite(off_drops))):
        raise ModelError("a load drop is not finite")
    on = on_matrix(codes)
    ones = np.ones((len(codes), 1))
    on_solution = np.linalg.lstsq(np.hstack([on, ones]), unsettle(on_drops, conductance), rcond=None)[0]
    off_solution = np.linalg.lstsq(np.hstack([~on, ones]), unsettle(off_drops, conductance), rcond=None)[0]
    model = Model(on_solution[:-1], off_solution[:-1], on_solution[-1], off_solution[-1], conductance)
    if np.any(model.on_weights <= 0) or np.any(model.off_weights <= 0):
        raise ModelError("a fitted cell sinks no current: a cell or a code bit is missing")
    return model


def inl_lsb(codes, values, zero, full):
    """INL at each code against the straight line from the value at code 0 to the one at 255."""
    lsb = (full - zero) / FULL_CODE
    if not lsb > 0:
        raise ModelError(f"the output does not rise from code 0 to code {FULL_CODE} (LSB {lsb:.3g})")
    return (np.asarray(values, float) - zero) / lsb - np.asarray(codes, float)


def model_inl(model, codes):
    zero, full = model.transfer([0, FULL_CODE])
    return inl_lsb(codes, model.transfer(codes), zero, full)


def worst_codes(model, exclude, count=WORST_COUNT):
    """The count codes outside exclude where the model's |INL| is largest, the lower code first on a tie."""
    candidates = [code for code in range(FULL_CODE + 1) if code not in set(exclude)]
    size = np.abs(model_inl(model, candidates))
    order = sorted(range(len(candidates)), key=lambda index: (-size[index], candidates[index]))
    return [candidates[index] for index in order[:count]]


def check_codes(model):
    """Codes the fit did not use: 16k - 1, 16k + 7 and the model's four worst."""
    return list(FIXED_CHECK_CODES) + worst_codes(model, set(FIT_CODES) | set(FIXED_CHECK_CODES))


def agreement_lsb(model, measured, codes=None):
    """Largest |INL difference| between model and transistors over the check codes, or over codes.

    measured maps code to settled vdiff and must hold codes 0, 255 and every code compared.
    """
    codes = check_codes(model) if codes is None else list(codes)
    missing = sorted(set(codes + [0, FULL_CODE]) - set(measured))
    if missing:
        raise ModelError(f"the comparison has no transistor output at codes {missing}")
    seen = inl_lsb(codes, [measured[code] for code in codes], measured[0], measured[FULL_CODE])
    return float(np.max(np.abs(model_inl(model, codes) - seen)))


def sine_codes(cycles=TONE_CYCLES, length=RECORD, phase=0.0):
    """Full-scale sine of cycles periods in length samples, as codes."""
    angle = 2 * np.pi * cycles * np.arange(length) / length + phase
    return np.round(FULL_CODE / 2 + FULL_CODE / 2 * np.sin(angle)).astype(int)


def short_codes():
    """The transistor record's codes, sampled half a sample after the sine's zero crossings.

    With an odd cycle count in an even length no sample then falls on a crossing, where the code would
    round from exactly half a step.
    """
    return sine_codes(SHORT_CYCLES, SHORT_RECORD, np.pi * SHORT_CYCLES / SHORT_RECORD)


def record(model, codes, noise_rms=0.0, random=None, period=PERIOD):
    """Output of each period averaged over the period, with each switch late by its own delay.

    A cell that turns on late leaves its weight out for its delay, one that turns off late keeps it.
    """
    codes = np.asarray(codes)
    values = model.transfer(codes)
    if model.delay_on is not None:
        on = on_matrix(codes)
        # the record repeats, so the first period follows the last
        change = on.astype(int) - np.roll(on, 1, axis=0).astype(int)
        swing = model.on_weights + model.off_weights
        late = np.where(change > 0, model.delay_on, 0) - np.where(change < 0, model.delay_off, 0)
        values = values - (late * swing).sum(axis=1) / period
    if noise_rms:
        values = values + random.normal(0, noise_rms, values.shape)
    return values


def spectrum(values, tone_bin):
    spectrum = np.abs(np.fft.rfft(np.asarray(values, float)))
    if not 0 < tone_bin < spectrum.size:
        raise ModelError(f"the tone bin {tone_bin} lies outside the spectrum")
    if not spectrum[tone_bin] > 0:
        raise ModelError("the record holds no tone")
    return spectrum


def sfdr_db(values, tone_bin=TONE_CYCLES):
    """Fundamental over the largest other bin of a coherent record, DC left out."""
    bins = spectrum(values, tone_bin)
    return float(20 * np.log10(bins[tone_bin] / np.delete(bins, [0, tone_bin]).max()))


def difference_dbc(values, reference, tone_bin):
    """(largest bin, tone bin) of values less reference, each in dB against the tone of values, DC left out.

    Two records of the same codes share their rounding, so it cancels here however short the record.
    """
    values, reference = np.asarray(values, float), np.asarray(reference, float)
    if values.shape != reference.shape:
        raise ModelError("the two records differ in length")
    tone = spectrum(values, tone_bin)[tone_bin]
    error = np.abs(np.fft.rfft(values - reference))
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(error[1:].max() / tone)), float(20 * np.log10(error[tone_bin] / tone))


def spur_dbc(values, codes, tone_bin=TONE_CYCLES):
    """Largest bin of the record's distortion, against its tone: what no linear response to its codes holds.

    The fit takes a gain, an offset and a share of each code change, so a settling delay that is the
    same for every code reads as linear, however long. A period mean that settles late by tau holds
    tau / period of the previous code, and the record repeats, so the first change is from the last
    code. The tone bin is left out as well, because the change term also turns the tone.
    """
    values, codes = np.asarray(values, float), np.asarray(codes, float)
    if values.shape != codes.shape:
        raise ModelError("the record and its codes differ in length")
    basis = np.column_stack([codes, codes - np.roll(codes, 1), np.ones_like(codes)])
    line = basis @ np.linalg.lstsq(basis, values, rcond=None)[0]
    tone = spectrum(values, tone_bin)[tone_bin]
    error = np.delete(np.abs(np.fft.rfft(values - line)), [0, tone_bin])
    return float(20 * np.log10(error.max() / tone))


def ideal_cells(die):
    """The die with ideal cells: every cell at its nominal share of the fitted mean unit, side by side.

    Its leaks, output conductance and delays stay as fitted.
    """
    on_unit = die.on_weights.sum() / FULL_CODE
    off_unit = die.off_weights.sum() / FULL_CODE
    return replace(die, on_weights=UNITS * on_unit, off_weights=UNITS * off_unit)


def instance(model, unit_sigma, random):
    """The model with a fresh mismatch draw: cell k of n_k units moves by unit_sigma / sqrt(n_k)."""
    return model.scaled(1 + random.normal(0, 1, CELLS) * unit_sigma / np.sqrt(UNITS))


def level_met_by(figures, met_by=MET_BY):
    """The level that met_by of the figures reach or exceed."""
    figures = np.sort(np.asarray(figures, float))
    if figures.size < met_by or not np.all(np.isfinite(figures)):
        raise ModelError(f"{met_by} finite figures are needed, not {figures.size}")
    return float(figures[figures.size - met_by])


def sfdr_met_by(centre, unit_sigma, noise_rms, seed, instances=INSTANCES, met_by=MET_BY):
    """SFDR that met_by of the instances reach, each a mismatch draw on centre with its own fixed seed.

    The centre is the corner's die without mismatch, fitted on transistors, so that every systematic
    error of the cells reaches every instance.
    """
    codes = sine_codes()
    figures = []
    for index in range(instances):
        random = np.random.default_rng([seed, index])
        figures.append(sfdr_db(record(instance(centre, unit_sigma, random), codes, noise_rms, random)))
    return level_met_by(figures, met_by), figures


# gradients across the array, with x and y in half-widths of the matrix from its centre

def linear(x, y):
    return x


def bow(x, y):
    return x ** 2 + y ** 2


def gradient_factors(positions, slope, shape):
    """Each cell's current factor under a gradient: 1 + slope * shape(x, y) averaged over its sites.

    positions maps cells 0 to 18 to their site centres, one for each unit.
    """
    factors = []
    for cell in range(CELLS):
        sites = np.asarray(positions.get(cell, ()), float).reshape(-1, 2)
        if len(sites) != UNITS[cell]:
            raise ModelError(f"cell {cell} has {len(sites)} sites, not {UNITS[cell]}")
        factors.append(np.mean(1 + slope * shape(sites[:, 0], sites[:, 1])))
    return np.array(factors)


def gradient_inl(positions, slope, shape):
    """(largest |INL| in LSB, its code) of ideal cells under the gradient, with the endpoints as the line."""
    units = UNITS.astype(float)
    cells = Model(units, units, 0.0, 0.0, 0.0).scaled(gradient_factors(positions, slope, shape))
    size = np.abs(model_inl(cells, range(FULL_CODE + 1)))
    return float(size.max()), int(size.argmax())


# block and record arithmetic of the model bench

def output_conductance(near_current, near_drop, far_current, far_drop):
    """lambda from the current I = I0 (1 - lambda D) at two load drops D."""
    if not (near_current > 0 and far_current > 0 and far_drop > near_drop >= 0):
        raise ModelError(f"currents {near_current:.4g} and {far_current:.4g} A at drops {near_drop:.3f} and "
                         f"{far_drop:.3f} V do not give an output conductance")
    return (near_current - far_current) / (near_current * far_drop - far_current * near_drop)


def unit_sigma(currents):
    """sigma / mean of the unit currents of one block run."""
    currents = np.asarray(currents, float)
    if currents.size < 2 or not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise ModelError("the unit sigma needs two or more finite, positive unit currents")
    return float(currents.std(ddof=1) / currents.mean())


def transfer_delays(die, transitions):
    """Each cell's delay and the on/off difference, from the charge missing after each code change.

    transitions holds (code before, code after, charge) with charge the integral over the period of
    the output less its settled value, in V s. A cell that turns on is late by its delay plus the
    difference and one that turns off by its delay less it; the least-squares fit must determine
    every unknown.
    """
    swing = die.on_weights + die.off_weights
    rows, charges = [], []
    for before, after, charge in transitions:
        change = cells_on(after).astype(int) - cells_on(before).astype(int)
        if change.any():
            rows.append(np.append(-change * swing, -np.abs(change) @ swing))
            charges.append(charge)
    rows, charges = np.array(rows), np.array(charges, float)
    if rows.shape[0] <= CELLS + 1 or np.linalg.matrix_rank(rows) < CELLS + 1:
        raise ModelError("the code changes do not determine every cell's delay")
    if not np.all(np.isfinite(charges)):
        raise ModelError("a missing charge is not finite")
    solution = np.linalg.lstsq(rows, charges, rcond=None)[0]
    delays, difference = solution[:CELLS], solution[CELLS]
    return delays + difference, delays - difference
