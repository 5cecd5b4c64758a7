import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sadtrim import model, modelbench
from test_placement import ROOT, array_netlist, old_plans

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
    values = modelbench.slot_values([5, 9], (3, 7))
    assert values[:4] == [3, 7, 5, 9] and set(values[4:]) == {9} and len(values) == modelbench.SLOTS
    values = modelbench.slot_values([5, 9])
    assert values[:2] == [5, 9] and set(values[2:]) == {9}


def test_first_code_follows_the_cleared_latches():
    edges = np.array([100e-9, 200e-9])
    table = {"time": np.linspace(0, 300e-9, 301)}
    table["v(outp)"], table["v(outn)"] = np.zeros(301), np.zeros(301)
    changes = modelbench.transitions([255, 3], (), table, edges, np.zeros(2))
    assert [(before, after) for before, after, _ in changes] == [(0, 255), (255, 3)]
    changes = modelbench.transitions([255, 3], (9, 17), table, edges, np.zeros(2))
    assert changes[0][:2] == (17, 255)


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


# block arithmetic

def test_output_conductance_from_two_drops():
    # 127.5 uA at 0.51 V, and what 25 ppm/V leaves of it at 0.61 V
    lam = 25e-6
    start = 127.5e-6 / (1 - lam * 0.51)
    far = start * (1 - lam * 0.61)
    assert model.output_conductance(127.5e-6, 0.51, far, 0.61) == pytest.approx(lam, rel=1e-6)


def test_output_conductance_refuses_swapped_drops():
    with pytest.raises(model.ModelError):
        model.output_conductance(127.5e-6, 0.61, 127.4e-6, 0.51)
    with pytest.raises(model.ModelError):
        model.output_conductance(0.0, 0.51, 127.4e-6, 0.61)


def test_unit_sigma_of_known_currents():
    assert model.unit_sigma([1e-6, 2e-6, 3e-6]) == pytest.approx(0.5)
    with pytest.raises(model.ModelError):
        model.unit_sigma([1e-6, float("nan")])
    with pytest.raises(model.ModelError):
        model.unit_sigma([1e-6])


# instances on the nominal die

def test_nominal_die_keeps_its_mean_unit_and_delays():
    rng = np.random.default_rng(7)
    die = replace(ideal(0.05).scaled(1 + rng.normal(0, 0.02, model.CELLS)), on_leak=1e-4,
                  delay_on=np.full(model.CELLS, 1e-9), delay_off=np.full(model.CELLS, 2e-9))
    centre = model.ideal_cells(die)
    assert centre.on_weights.sum() == pytest.approx(die.on_weights.sum())
    assert centre.on_weights / model.UNITS == pytest.approx(np.full(model.CELLS, die.on_weights.sum() / 255))
    assert centre.on_leak == 1e-4 and centre.conductance == 0.05
    assert centre.delay_off == pytest.approx(np.full(model.CELLS, 2e-9))


def test_instance_cells_spread_by_the_unit_sigma_over_root_units():
    rng = np.random.default_rng(11)
    factors = np.array([model.instance(ideal(), 0.01, rng).on_weights / ideal().on_weights for _ in range(4000)])
    spread = factors.std(axis=0)
    assert spread[0] == pytest.approx(0.01, rel=0.06)
    assert spread[3] == pytest.approx(0.01 / math.sqrt(8), rel=0.06)
    assert spread[10] == pytest.approx(0.0025, rel=0.06)


def late(die, delay=5.8e-9):
    return replace(die, delay_on=np.full(model.CELLS, delay), delay_off=np.full(model.CELLS, delay))


def crossed(die, first, second):
    order = np.arange(model.CELLS)
    order[[first, second]] = order[[second, first]]
    return replace(die, on_weights=die.on_weights[order], off_weights=die.off_weights[order])


SIGMA = 0.0047


def test_instances_see_two_binary_cells_crossed():
    # decoder bits b2 and b3 at each other's latches: the die's own INL is 4 LSB
    centre = crossed(late(ideal()), 2, 3)
    assert np.abs(model.model_inl(centre, range(256))).max() == pytest.approx(4.0)
    level, _ = model.sfdr_met_by(centre, SIGMA, 0.0, seed=1)
    assert level < 50
    assert model.sfdr_met_by(late(ideal()), SIGMA, 0.0, seed=1)[0] > 60


def test_instances_see_a_weak_cell():
    # Cell 3 (8 units) weak by 10% is 0.78 LSB of INL and 55.0 dB on its own, which meets 50 dB, and
    # the instances follow it down from the correct die's 66.7 dB. Weak by 20%, it fails the row.
    right = model.sfdr_met_by(late(ideal()), SIGMA, 0.0, seed=1)[0]
    weak = late(with_cell(ideal(), 3, 0.9))
    own = model.sfdr_db(model.record(weak, model.sine_codes()))
    level, _ = model.sfdr_met_by(weak, SIGMA, 0.0, seed=1)
    assert own == pytest.approx(55.0, abs=0.1)
    assert level == pytest.approx(own, abs=0.5) and right - level > 10
    assert model.sfdr_met_by(late(with_cell(ideal(), 3, 0.8)), SIGMA, 0.0, seed=1)[0] < 50


@pytest.mark.xfail(strict=True, reason="listed miss: cell 3 weak by 10% gives 55.0 dB on its own die, so the "
                   "instances centred on it meet the 50 dB row, as they should")
def test_a_weak_cell_fails_the_row():
    weak = late(with_cell(ideal(), 3, 0.9))
    assert model.sfdr_met_by(weak, SIGMA, 0.0, seed=1)[0] < 50


def test_ideal_cells_agree_worse_than_the_fitted_die():
    truth = with_cell(with_cell(ideal(), 9, 1.02), 2, 0.97)
    measured = dict(zip(range(256), truth.transfer(range(256))))
    codes = [15, 31, 100, 151, 200]
    assert model.agreement_lsb(truth, measured, codes) < 1e-9
    assert model.agreement_lsb(model.ideal_cells(truth), measured, codes) > 0.1


# the spectrum of the effects

def test_spur_of_the_effects_ignores_gain_and_offset():
    codes = model.sine_codes()
    index = np.arange(model.RECORD)
    spur = 0.05 * np.cos(2 * np.pi * 5 * index / model.RECORD)
    values = 2 * codes + 3 + spur
    tone = np.abs(np.fft.rfft(values))[model.TONE_CYCLES]
    expected = 20 * np.log10(0.05 * model.RECORD / 2 / tone)
    assert model.spur_dbc(values, codes) == pytest.approx(expected, abs=0.05)


def test_spur_of_the_effects_needs_matching_lengths():
    with pytest.raises(model.ModelError):
        model.spur_dbc(np.ones(10), np.ones(11))


def test_short_record_has_no_sample_on_a_crossing():
    angles = 2 * np.pi * model.SHORT_CYCLES * (np.arange(model.SHORT_RECORD) + 0.5) / model.SHORT_RECORD
    assert list(model.short_codes()) == list(np.round(127.5 + 127.5 * np.sin(angles)).astype(int))
    assert np.abs((127.5 + 127.5 * np.sin(angles)) % 1 - 0.5).min() > 0.005


# the transistor tone against the model of the same codes and die

# the limit of the project's row tone_model_error, in dBc
TONE_LIMIT = -65


def tone_die():
    rng = np.random.default_rng(5)
    die = with_cell(ideal(25e-6), 3, 1.01).scaled(1 + rng.normal(0, 0.003, model.CELLS))
    return replace(die, delay_on=np.linspace(6.8e-9, 5.9e-9, model.CELLS), delay_off=np.linspace(6.7e-9, 5.9e-9, model.CELLS))


def third_harmonic(record, dbc):
    """The record with a third harmonic of its tone at dbc"""
    angles = 2 * np.pi * model.SHORT_CYCLES * (np.arange(model.SHORT_RECORD) + 0.5) / model.SHORT_RECORD
    amplitude = 2 * np.abs(np.fft.rfft(record))[model.SHORT_CYCLES] / model.SHORT_RECORD
    return record + amplitude * 10 ** (dbc / 20) * np.sin(3 * angles)


def test_tone_model_of_the_same_die_agrees():
    codes = model.short_codes()
    transistors = third_harmonic(model.record(tone_die(), codes), -80)
    error, _ = model.difference_dbc(transistors, model.record(tone_die(), codes), model.SHORT_CYCLES)
    assert error == pytest.approx(-80, abs=0.3)
    assert error < TONE_LIMIT


def test_tone_model_without_its_delays_fails():
    codes = model.short_codes()
    transistors = model.record(tone_die(), codes)
    without = replace(tone_die(), delay_on=None, delay_off=None)
    error, at_tone = model.difference_dbc(transistors, model.record(without, codes), model.SHORT_CYCLES)
    assert error == at_tone and error > TONE_LIMIT + 30


def test_tone_model_without_a_third_harmonic_fails():
    codes = model.short_codes()
    transistors = third_harmonic(model.record(tone_die(), codes), -62)
    error, at_tone = model.difference_dbc(transistors, model.record(tone_die(), codes), model.SHORT_CYCLES)
    assert error == pytest.approx(-62, abs=0.3) and at_tone < -100
    assert error > TONE_LIMIT


def test_tone_difference_needs_matching_lengths():
    with pytest.raises(model.ModelError):
        model.difference_dbc(np.ones(10), np.ones(11), 3)


def test_added_spur_of_a_linear_delay_is_small():
    # A delay that is the same for every cell is linear in the codes and their changes, however long.
    codes = model.short_codes()
    for delay in (5.8e-9, 0.09 * model.PERIOD):
        record = model.record(late(ideal(), delay), codes)
        assert model.spur_dbc(record, codes, model.SHORT_CYCLES) < -90


def test_added_spur_reads_a_third_harmonic_behind_a_delay():
    codes = model.short_codes()
    record = model.record(late(ideal(), 0.09 * model.PERIOD), codes)
    assert model.spur_dbc(third_harmonic(record, -65), codes, model.SHORT_CYCLES) == pytest.approx(-65, abs=2)
    assert model.spur_dbc(third_harmonic(record, -62), codes, model.SHORT_CYCLES) == pytest.approx(-62, abs=2)
    assert model.spur_dbc(third_harmonic(record, -65), codes, model.SHORT_CYCLES) > -70


def test_added_spur_reads_a_mismatched_cell():
    codes = model.short_codes()
    record = model.record(late(with_cell(ideal(), 18, 1.02)), codes)
    assert model.spur_dbc(record, codes, model.SHORT_CYCLES) > -70


# delays from the missing charge

def test_transfer_delays_recover_known_delays():
    delays = np.linspace(5e-9, 7e-9, model.CELLS)
    late = replace(ideal(), delay_on=delays + 0.3e-9, delay_off=delays - 0.3e-9)
    codes = list(modelbench.FIT_SEQUENCE) + [0, 255] + list(model.FIXED_CHECK_CODES)
    charges = (model.record(late, codes) - late.transfer(codes)) * model.PERIOD
    changes = list(zip(np.roll(codes, 1), codes, charges))
    delay_on, delay_off = model.transfer_delays(late, changes)
    assert delay_on == pytest.approx(delays + 0.3e-9, rel=1e-6)
    assert delay_off == pytest.approx(delays - 0.3e-9, rel=1e-6)


def test_transfer_delays_need_every_cell_to_move():
    codes = [0, 1, 0, 1, 0, 255, 0] * 4
    charges = np.zeros(len(codes))
    with pytest.raises(model.ModelError, match="every cell"):
        model.transfer_delays(ideal(), list(zip(np.roll(codes, 1), codes, charges)))


def test_period_means_and_the_missing_charge_of_a_settling_step():
    # a 10 mV step at 100 ns that settles with 5 ns: 50 mV ns short of the settled value
    time = np.linspace(0, 300e-9, 300001)
    step = np.where(time > 100e-9, 10e-3 * (1 - np.exp(-(time - 100e-9) / 5e-9)), 0.0)
    table = {"time": time, "v(outp)": step, "v(outn)": np.zeros_like(time)}
    edges = np.array([100e-9])
    (before, after, charge), = modelbench.transitions([1], [0], table, edges, np.array([10e-3]))
    assert (before, after) == (0, 1)
    assert charge == pytest.approx(-10e-3 * 5e-9, rel=1e-3)


def test_a_record_length_the_bench_lacks_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param MC_MM_SWITCH=0\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_DVDD": "1.8", "SIGNOFF_TRIM": "16", "SIGNOFF_SEED": "",
                        "SIGNOFF_TONE_SAMPLES": "128"}.items():
        monkeypatch.setenv(name, str(value))
    with pytest.raises(modelbench.BenchError, match="128"):
        modelbench.Environment()
    monkeypatch.setenv("SIGNOFF_TONE_SAMPLES", "32.0")
    assert modelbench.Environment().tone == 32 and modelbench.Environment().seed == 0


def test_centre_die_takes_the_fitted_delays():
    die = late(with_cell(ideal(), 9, 1.02), 6e-9)
    centre = modelbench.centre_die(die, ideal())
    assert centre.on_weights == pytest.approx(ideal().on_weights)
    assert centre.delay_on == pytest.approx(np.full(model.CELLS, 6e-9))


def test_centre_die_refuses_a_die_that_the_switch_left_alone():
    die = late(with_cell(ideal(), 9, 1.02))
    with pytest.raises(modelbench.BenchError, match="mismatch switch"):
        modelbench.centre_die(die, replace(die, delay_on=None, delay_off=None))


def test_header_without_a_mismatch_switch_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_DVDD": "1.8", "SIGNOFF_TRIM": "16", "SIGNOFF_SEED": "2"}.items():
        monkeypatch.setenv(name, str(value))
    with pytest.raises(modelbench.BenchError, match="MC_MM_SWITCH"):
        modelbench.Environment()
    header.write_text("* header\n.param MC_MM_SWITCH=1\n")
    assert modelbench.Environment().mismatch


# known answers for the delay, sigma and noise terms

def test_a_late_turn_off_keeps_its_share_of_the_period():
    # the record wraps, so cell 0 turns on in the first period and off, 10 ns late, in the second
    late = replace(ideal(), delay_on=np.zeros(model.CELLS), delay_off=np.full(model.CELLS, 10e-9))
    values = model.record(late, [1, 0])
    swing = 2 * LSB
    assert values[0] == pytest.approx(late.transfer([1])[0])
    assert values[1] - late.transfer([0])[0] == pytest.approx(0.1 * swing)


def test_late_turn_on_and_turn_off_of_one_cell_cancel_over_a_record():
    late = replace(ideal(), delay_on=np.full(model.CELLS, 4e-9), delay_off=np.full(model.CELLS, 4e-9))
    codes = [0, 16, 0, 16]
    assert model.record(late, codes).sum() == pytest.approx(late.transfer(codes).sum(), abs=1e-12)


def test_instances_of_the_sfdr_spread_by_the_unit_sigma(monkeypatch):
    drawn, record = [], model.record

    def kept(die, *args, **options):
        drawn.append(die.on_weights / ideal().on_weights)
        return record(die, *args, **options)

    monkeypatch.setattr(model, "record", kept)
    model.sfdr_met_by(ideal(), 0.01, 0.0, seed=3)
    unary = np.array(drawn)[:, 4:]
    assert unary.shape == (model.INSTANCES, 15)
    assert unary.std(ddof=1) == pytest.approx(0.01 / 4, rel=0.08)
    assert abs(unary.mean() - 1) < 3e-4


def test_record_noise_has_its_rms():
    codes = model.sine_codes()
    noisy = model.record(ideal(), codes, 0.5 * LSB, np.random.default_rng(4))
    assert np.std(noisy - model.record(ideal(), codes)) == pytest.approx(0.5 * LSB, rel=0.05)


def test_noise_sets_the_sfdr_of_ideal_cells():
    # Each bin's power of white noise of rms s is N s^2 times a unit exponential, so the largest of M
    # bins stays below x N s^2 in 90% of records where (1 - exp(-x))^M = 0.9. The tone bin holds
    # A N / 2 for an amplitude A, here 127.5 code steps, with noise of 4 code steps.
    bins = model.RECORD // 2 - 1
    largest = -math.log(1 - 0.9 ** (1 / bins))
    expected = 20 * math.log10(127.5 * math.sqrt(model.RECORD) / (2 * 4 * math.sqrt(largest)))
    level, _ = model.sfdr_met_by(ideal(), 0.0, 4 * 2 * LSB, seed=2)
    assert expected == pytest.approx(50.23, abs=0.01)
    assert level == pytest.approx(expected, abs=0.5)


def test_noise_band_is_that_of_a_period_mean():
    # the mean over a period T passes white noise as a brick-wall band to 1 / (2 T)
    assert modelbench.NOISE_BAND[1] == pytest.approx(1 / (2 * model.PERIOD))


def test_array_block_returns_the_printed_noise(monkeypatch, tmp_path):
    printed = "near = 1.275e-4\nnear_drop = 0.51\nvbn0 = 0.7\nvbc0 = 1.2\nfar = 1.27497e-4\nfar_drop = 0.61\n" \
              "onoise_total = 3.2e-5\n"
    monkeypatch.setattr(modelbench, "batch", lambda env, name, text: printed)
    env = SimpleNamespace(folder=tmp_path, vdd=1.8, head=lambda **options: "", includes=lambda *files: "")
    conductance, noise = modelbench.array_block(env)
    assert noise == 3.2e-5
    assert conductance == pytest.approx(model.output_conductance(1.275e-4, 0.51, 1.27497e-4, 0.61))


# gradients across the array

def one_cell_at(cell, site):
    """Every unit at the matrix centre except the cell's, which all sit at site."""
    return {index: [site if index == cell else (0.0, 0.0)] * int(units) for index, units in enumerate(model.UNITS)}


@pytest.mark.parametrize("shape, site", [(model.linear, (1.0, 0.3)), (model.bow, (0.6, 0.8))])
def test_a_gradient_on_one_displaced_cell(shape, site):
    # cell 4 (t0) carries 16.16 units, so the INL is largest where it first turns on
    positions = one_cell_at(4, site)
    expected = np.ones(model.CELLS)
    expected[4] = 1.01
    assert model.gradient_factors(positions, 0.01, shape) == pytest.approx(expected)
    inl, code = model.gradient_inl(positions, 0.01, shape)
    assert code == 16 and inl == pytest.approx(0.16 * 239 / 255.16, rel=1e-9)


def test_a_gradient_on_cells_that_share_one_site_moves_only_the_gain():
    positions = {cell: [(0.9, -0.2)] * int(units) for cell, units in enumerate(model.UNITS)}
    assert model.gradient_factors(positions, 0.05, model.bow) == pytest.approx(np.full(model.CELLS, 1.0425))
    assert model.gradient_inl(positions, 0.05, model.bow)[0] < 1e-12


def test_a_gradient_needs_every_unit_of_every_cell():
    positions = one_cell_at(4, (1.0, 0.0))
    positions[7] = positions[7][:-1]
    with pytest.raises(model.ModelError, match="cell 7 has 15 sites"):
        model.gradient_factors(positions, 0.01, model.linear)
    del positions[0]
    with pytest.raises(model.ModelError, match="cell 0"):
        model.gradient_factors(positions, 0.01, model.linear)


def test_the_placement_cancels_a_bow_that_the_old_order_did_not():
    # The old order gave cell 17 the most distant sites: a 1% bow is 0.098 LSB at code 156.
    old = array_netlist.positions(array_netlist.matrix(old_plans()))
    new = modelbench.array_positions(ROOT)
    before, code = model.gradient_inl(old, 0.01, model.bow)
    after, _ = model.gradient_inl(new, 0.01, model.bow)
    assert code == 156 and before == pytest.approx(0.098, abs=0.001)
    assert after < 0.01 and before > 10 * after
    assert model.gradient_inl(new, 0.01, model.linear)[0] < 0.005


def test_the_bench_reads_the_placement_from_its_script(tmp_path):
    assert modelbench.array_positions(ROOT) == array_netlist.positions()
    figures = modelbench.gradient_figures(array_netlist.positions())
    assert set(figures) == {"linear", "bow"} and figures["bow"][0] < 0.01
    with pytest.raises(modelbench.BenchError, match="no placement"):
        modelbench.array_positions(tmp_path)
