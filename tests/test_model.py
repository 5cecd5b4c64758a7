import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sadtrim import model, modelbench

LSB = 2e-3


def ideal(conductance=0.0):
    weights = model.UNITS * LSB
    return model.Model(weights.copy(), weights.copy(), 0.0, 0.0, conductance)


def with_cell(base, cell, factor):
    factors = np.ones(model.CELLS)
    factors[cell] = factor
    return base.scaled(factors)


class Stub:
    """A transfer given code by code: y(c) = c + error(c)."""

    def __init__(self, errors):
        self.errors = errors

    def transfer(self, codes):
        return np.array([code + self.errors.get(code, 0.0) for code in codes], float)


# the transfer and its INL

def test_cells_follow_the_decoder():
    assert list(np.nonzero(model.cells_on(0x35))[0]) == [0, 2, 4, 5, 6]
    assert model.cells_on(255).all() and not model.cells_on(0).any()
    with pytest.raises(model.ModelError):
        model.cells_on(256)


def test_inl_of_one_heavy_unary_cell():
    # cell 4 (t0) carries 16 + 2.55 units, so the LSB of the endpoint line is 1.01 units
    heavy = with_cell(ideal(), 4, (16 + 2.55) / 16)
    codes = [15, 16, 100]
    expected = [15 / 1.01 - 15, 18.55 / 1.01 - 16, 102.55 / 1.01 - 100]
    assert model.model_inl(heavy, codes) == pytest.approx(expected, abs=1e-9)


def test_conductance_compresses_each_side():
    drop = model.settle(np.array([0.5]), 0.2)[0]
    assert drop == pytest.approx(0.5 / 1.1)
    assert model.unsettle(drop, 0.2) == pytest.approx(0.5)


def test_fit_recovers_known_cells():
    rng = np.random.default_rng(3)
    truth = replace(ideal(0.05).scaled(1 + rng.normal(0, 0.01, model.CELLS)), on_leak=1e-4, off_leak=2e-4)
    codes = list(model.FIT_CODES) + [0]
    on_drops, off_drops = truth.drops(codes)
    found = model.fit(codes, on_drops, off_drops, 0.05)
    assert found.on_weights == pytest.approx(truth.on_weights, rel=1e-9)
    assert found.off_weights == pytest.approx(truth.off_weights, rel=1e-9)
    assert found.on_leak == pytest.approx(1e-4, rel=1e-6)


def test_fit_needs_every_isolating_code():
    codes = [code for code in model.FIT_CODES if code != 4]
    on_drops, off_drops = ideal().drops(codes)
    with pytest.raises(model.ModelError, match=r"missing \[4\]"):
        model.fit(codes, on_drops, off_drops, 0.0)


def test_fit_refuses_a_drop_that_is_not_a_number():
    on_drops, off_drops = ideal().drops(model.FIT_CODES)
    on_drops[3] = np.nan
    with pytest.raises(model.ModelError, match="not finite"):
        model.fit(model.FIT_CODES, on_drops, off_drops, 0.0)


# agreement on codes the fit did not use

def test_agreement_of_the_right_model_is_near_zero():
    truth = with_cell(ideal(), 9, 1.02)
    measured = dict(zip(range(256), truth.transfer(range(256))))
    assert model.agreement_lsb(truth, measured) < 1e-9


def test_agreement_fails_with_two_binary_weights_swapped():
    # b1 and b2 swapped: 16k - 1 and 16k + 7 hold both bits and see nothing, the worst codes do
    truth = ideal()
    swapped = truth.scaled(np.where(np.arange(model.CELLS) == 1, 2.0, np.where(np.arange(model.CELLS) == 2, 0.5, 1)))
    measured = dict(zip(range(256), truth.transfer(range(256))))
    fixed = list(model.FIXED_CHECK_CODES)
    assert np.max(np.abs(model.model_inl(swapped, fixed) - model.model_inl(truth, fixed))) < 1e-9
    assert model.agreement_lsb(swapped, measured) == pytest.approx(2.0, abs=0.05)
    assert model.agreement_lsb(swapped, measured) > 0.25


def test_agreement_needs_every_check_code():
    truth = ideal()
    measured = dict(zip(range(256), truth.transfer(range(256))))
    del measured[127]
    with pytest.raises(model.ModelError, match="127"):
        model.agreement_lsb(truth, measured)


@pytest.mark.parametrize("first, second", [(0.3, -0.4), (-0.4, 0.3)])
def test_agreement_takes_the_larger_difference_in_either_order(first, second):
    truth = ideal()
    measured = dict(zip(range(256), truth.transfer(range(256))))
    measured[31] += first * LSB * 2
    measured[151] += second * LSB * 2
    assert model.agreement_lsb(truth, measured) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("errors, expected", [({100: 0.3, 200: -0.5}, [200, 100]),
                                              ({100: -0.5, 200: 0.3}, [100, 200])])
def test_worst_codes_by_size_in_either_order(errors, expected):
    assert model.worst_codes(Stub(errors), exclude=[0, 255], count=2) == expected


def test_worst_codes_on_a_tie_take_the_lower_code():
    assert model.worst_codes(Stub({100: 0.5, 200: -0.5}), exclude=[0, 255], count=1) == [100]
    assert model.worst_codes(Stub({100: -0.5, 200: 0.5}), exclude=[0, 255], count=1) == [100]


def test_check_codes_leave_out_the_fit():
    codes = model.check_codes(with_cell(ideal(), 1, 1.1))
    assert len(codes) == len(set(codes)) == 35
    assert not set(codes) & set(model.FIT_CODES)


# the spectrum

def test_sfdr_of_a_known_third_harmonic():
    phase = 2 * np.pi * model.TONE_CYCLES * np.arange(model.RECORD) / model.RECORD
    values = np.sin(phase) + 0.01 * np.sin(3 * phase)
    assert model.sfdr_db(values) == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("low, high", [(1e-2, 1e-3), (1e-3, 1e-2)])
def test_sfdr_takes_the_larger_spur_in_either_order(low, high):
    index = np.arange(model.RECORD)
    values = np.sin(2 * np.pi * model.TONE_CYCLES * index / model.RECORD) \
        + low * np.sin(2 * np.pi * 5 * index / model.RECORD) + high * np.sin(2 * np.pi * 1000 * index / model.RECORD)
    assert model.sfdr_db(values) == pytest.approx(40.0, abs=1e-6)


def test_sfdr_of_an_ideal_quadratic_transfer():
    # y = x + b x^2 with x the centred code: a second harmonic of b A^2 / 2 against A
    amplitude, curve = 127.5, 2e-3
    codes = model.sine_codes()
    centred = codes - 127.5
    values = centred + curve * centred ** 2
    assert model.sfdr_db(values) == pytest.approx(20 * math.log10(2 / (curve * amplitude)), abs=0.5)


def test_a_late_switch_loses_its_share_of_the_period():
    late = replace(ideal(), delay_on=np.full(model.CELLS, 10e-9), delay_off=np.zeros(model.CELLS))
    values = model.record(late, [0, 1])
    swing = 2 * LSB
    assert values[1] - values[0] == pytest.approx(swing * (1 - 0.1))


def test_level_met_by_ninety_in_either_order():
    figures = np.arange(100.0)
    assert model.level_met_by(figures) == 10.0
    assert model.level_met_by(figures[::-1]) == 10.0
    with pytest.raises(model.ModelError):
        model.level_met_by(figures[:50])


def test_instances_are_repeatable():
    first, _ = model.sfdr_met_by(ideal(), 0.01, 0.0, seed=5, instances=10, met_by=9)
    second, _ = model.sfdr_met_by(ideal(), 0.01, 0.0, seed=5, instances=10, met_by=9)
    assert first == second


# records of the bench

def test_a_garbled_table_fails(tmp_path):
    (tmp_path / "fit.txt").write_text("time v(outp)\n0 1\n1e-9 x\n")
    env = SimpleNamespace(folder=tmp_path, vdd=1.8, dvdd=1.8)
    with pytest.raises(modelbench.BenchError, match="not a number"):
        modelbench.settled(env, "fit", modelbench.FIT_SEQUENCE)


def test_a_missing_table_fails(tmp_path):
    env = SimpleNamespace(folder=tmp_path, vdd=1.8, dvdd=1.8)
    with pytest.raises(modelbench.BenchError, match="cannot read"):
        modelbench.settled(env, "check", [0, 255])


def test_a_missing_printed_number_fails():
    with pytest.raises(modelbench.BenchError, match="onoise_total"):
        modelbench.printed("near = 1.0e-4\nonoise_total = nan?\n", ["near", "onoise_total"])
    with pytest.raises(modelbench.BenchError, match="not finite"):
        modelbench.printed("near = nan\n", ["near"])
    assert modelbench.printed("near = 1.0e-4\n", ["near"]) == {"near": 1e-4}


def test_slots_hold_the_preroll_and_the_last_code():
    values = modelbench.slot_values([5, 9])
    assert values[:4] == [0, 0, 5, 9] and set(values[4:]) == {9} and len(values) == modelbench.SLOTS


def test_switch_delays_follow_the_latches_that_switch():
    # every latch turns on 300 ps after the first edge and off 500 ps after the second, whatever its bit
    time = np.linspace(0, 300e-9, 30001)
    edges = np.array([100e-9, 200e-9])
    table = {"time": time}
    for cell in range(model.CELLS):
        on = ((time > edges[0] + 300e-12) & (time < edges[1] + 500e-12)).astype(float)
        table[f"v(xdut.on{cell})"] = on
        table[f"v(xdut.onb{cell})"] = 1 - on
    delay_on, delay_off = modelbench.switch_delays(table, edges)
    assert delay_on == pytest.approx(np.full(model.CELLS, 300e-12), abs=2e-11)
    assert delay_off == pytest.approx(np.full(model.CELLS, 500e-12), abs=2e-11)


def test_switch_delays_need_both_directions():
    time = np.linspace(0, 300e-9, 3001)
    table = {"time": time}
    for cell in range(model.CELLS):
        table[f"v(xdut.on{cell})"] = (time > 100.5e-9).astype(float)
        table[f"v(xdut.onb{cell})"] = (time <= 100.5e-9).astype(float)
    with pytest.raises(modelbench.BenchError, match="each direction"):
        modelbench.switch_delays(table, np.array([100e-9, 200e-9]))
