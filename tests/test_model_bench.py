import math

import numpy as np
import pytest

from nerpipe import model, model_bench, waves

NS = 1e-9
VDD = 1.2


def stage_record(gains=(2.002, 1.998), dac=(1.001, 0.999), offsets=(1e-3, -2e-3), hold=(0.999, 0.5e-3),
                 carry=0.0, taus=(2e-9, 3e-9, 2e-9), cut=None):
    """A record of the stage deck's sequence from a linear stage that settles with known time constants."""
    phases = model_bench.schedule()
    high = model_bench.controls(phases)
    stop = 50.0 * phases[-1].index + 21.0
    time = np.arange(0.0, stop, 0.05) * NS
    record = {"time": time}
    for name in ("ph1", "ph2", "ph1e", "ph2e"):
        signal = np.zeros_like(time)
        for start, end in high[name]:
            signal[(time >= (start + 0.1) * NS) & (time < (end + 0.1) * NS)] = VDD
        record[name] = signal

    vout = np.zeros_like(time)
    vin = np.zeros_like(time)
    level, previous_digit, sampled = 0.0, 0, 0.0
    for phase in phases:
        start = 0.0 if phase.index == 0 else (50 * (phase.index - 1) + 22) * NS
        end = (50 * phase.index + 22) * NS
        chosen = (time >= start) & (time < end)
        if phase.a == "pixel":
            vin[time >= start - 10 * NS] = phase.pixel
        if phase.a == "hold":
            target, tau = hold[0] * phase.pixel + hold[1], taus[2]
            previous_digit = 0
        elif phase.a == "amp" or phase.b == "amp":
            side = 0 if phase.a == "amp" else 1
            target = gains[side] * sampled - dac[side] * phase.digit * 0.4 + offsets[side] + carry * previous_digit
            tau = taus[side]
            previous_digit = phase.digit
        else:
            target, tau = 0.0, taus[1]
            previous_digit = 0
        vout[chosen] = target + (level - target) * np.exp(-(time[chosen] - start) / tau)
        level, sampled = target, target
    record["vout"], record["vin"] = vout, vin
    if cut is not None:
        record = {name: values[time < cut] for name, values in record.items()}
    return phases, record


def test_fit_recovers_a_known_stage():
    phases, record = stage_record()
    fitted = model_bench.fit_stage(record, phases)
    assert fitted.hold_gain == pytest.approx(0.999, abs=2e-5)
    assert fitted.hold_offset == pytest.approx(0.5e-3, abs=2e-6)
    assert fitted.sets["A"].gain == pytest.approx(2.002, abs=2e-5)
    assert fitted.sets["B"].gain == pytest.approx(1.998, abs=2e-5)
    assert fitted.sets["A"].offset == pytest.approx(1e-3, abs=2e-6)
    assert fitted.sets["B"].offset == pytest.approx(-2e-3, abs=2e-6)
    assert fitted.sets["B"].dac_gain == pytest.approx(0.999, abs=2e-5)
    assert len(fitted.first) == 16
    pixel, digit, transistor, held = fitted.first[0]
    assert pixel == pytest.approx(-0.3984) and digit == -1
    assert transistor == pytest.approx(1.998 * (0.999 * pixel + 0.5e-3) + 0.999 * 0.4 - 2e-3, abs=1e-6)


def test_fit_follows_the_sets_in_either_order():
    phases, record = stage_record(gains=(1.997, 2.003), offsets=(-1.5e-3, 2.5e-3))
    fitted = model_bench.fit_stage(record, phases)
    assert fitted.sets["A"].gain == pytest.approx(1.997, abs=2e-5)
    assert fitted.sets["B"].gain == pytest.approx(2.003, abs=2e-5)
    assert fitted.sets["A"].offset == pytest.approx(-1.5e-3, abs=2e-6)


@pytest.mark.parametrize("taus", [(6e-9, 7e-9, 3e-9), (7e-9, 6e-9, 3.5e-9)])
def test_time_constants_of_each_configuration(taus):
    phases, record = stage_record(taus=taus)
    fitted = model_bench.fit_stage(record, phases)
    for side, tau in zip(("A", "B", "hold"), taus):
        found, slope = model_bench.time_constant(record, fitted.steps[side])
        assert found == pytest.approx(tau, rel=0.02)
        assert slope > 0.1 / tau


def ringing_steps(tau, swing=0.3, frequency=None):
    """Steps that settle with a known envelope, ringing where a frequency is given."""
    time = np.arange(0.0, 200.0, 0.02) * NS
    vout = np.zeros_like(time)
    steps = []
    for number, start in enumerate((10 * NS, 110 * NS)):
        end = swing if number == 0 else -swing
        begin = 0.0 if number == 0 else swing
        after = time >= start
        shape = np.exp(-(time[after] - start) / tau)
        if frequency is not None:
            shape = shape * np.cos(2 * math.pi * frequency * (time[after] - start))
        vout[after] = end + (begin - end) * shape
        steps.append((start, begin, end))
    return {"time": time, "vout": vout}, steps


def test_time_constant_of_a_ringing_step_follows_its_envelope():
    # At 10 ns the cosine of a 100 MHz ring is at a peak, so the envelope is read there
    record, steps = ringing_steps(3e-9, frequency=100e6)
    found, _ = model_bench.time_constant(record, steps)
    assert found == pytest.approx(3e-9, rel=0.05)


def test_time_constant_below_the_resolution_is_bounded_from_above():
    # The first step's error falls below 0.2 mV within the envelope's span, the second's does not
    record, steps = ringing_steps(2e-9)
    found, _ = model_bench.time_constant(record, steps)
    assert 2e-9 <= found < 2.3e-9


def test_model_follows_a_slow_stage():
    # A stage that leaves 0.1 % of each step: the model with the settled parameters and
    # its own settling error must give back the record's first residues.
    phases, record = stage_record(taus=(6e-9, 7e-9, 3e-9))
    fitted = model_bench.fit_stage(record, phases)
    timing = {side: model_bench.time_constant(record, fitted.steps[side]) for side in fitted.steps}
    found = {"hi": 0.1, "lo": -0.1, "last": 0.0}
    totals = {"sample": 1e-4, "hold": 1e-4, "amplify": 1e-4}
    params = model.parse(model_bench.parameters(fitted, timing, found, totals, "tt", "schematic"))
    assert params.sets["B"].gain == pytest.approx(1.998, abs=2e-4)
    for pixel, digit, transistor, _ in fitted.first:
        assert float(model.first_residue(pixel, digit, params)) == pytest.approx(transistor, abs=0.05e-3)
    # Taking the at-speed gain as settled would count the settling twice
    assert 1.998 - fitted.sets["B"].gain > 5 * abs(params.sets["B"].gain - 1.998)


def test_record_cut_short_fails():
    phases, record = stage_record(cut=1500 * NS)
    with pytest.raises(waves.RecordError):
        model_bench.fit_stage(record, phases)


def test_hold_far_from_unity_fails():
    phases, record = stage_record(hold=(0.5, 0.0))
    with pytest.raises(waves.RecordError, match="hold"):
        model_bench.fit_stage(record, phases)


def test_chain_gives_each_set_every_digit():
    phases = model_bench.schedule()
    for side in ("A", "B"):
        digits = {phase.digit for phase in phases
                  if (phase.a if side == "A" else phase.b) == "amp"}
        assert digits == {-1, 0, 1}


@pytest.mark.parametrize("decisions,expected", [([0, 0, 0, 1, 1], 0.005), ([0, 1, 1, 1, 1], -0.015)])
def test_threshold_of_a_comb(decisions, expected):
    assert model_bench.threshold([-0.02, -0.01, 0.0, 0.01, 0.02], decisions) == pytest.approx(expected)


@pytest.mark.parametrize("decisions", [[0, 0, 0], [1, 1, 1]])
def test_comb_that_never_turns_fails(decisions):
    with pytest.raises(model_bench.BenchError):
        model_bench.threshold([0.0, 0.1, 0.2], decisions)


def test_decisions_read_from_the_log():
    levels = {"hi": [0.0, 0.1, 0.2]}
    log = "decision_hi0        =  3.9e-06\ndecision_hi1 = 1.19e+00\ndecision_hi2 = 1.199993e+00\n"
    assert model_bench.comparator_decisions(log, levels, VDD) == {"hi": [0, 1, 1]}


@pytest.mark.parametrize("log", ["decision_hi0 = 0\ndecision_hi1 = 1.2\n",
                                 "decision_hi0 = 0\ndecision_hi1 = 0.61\ndecision_hi2 = 1.2\n",
                                 "decision_hi0 = 0\ndecision_hi1 = garbled\ndecision_hi2 = 1.2\n"])
def test_missing_or_undecided_decisions_fail(log):
    with pytest.raises((model_bench.BenchError, ValueError)):
        model_bench.comparator_decisions(log, {"hi": [0.0, 0.1, 0.2]}, VDD)


def test_noise_totals_in_order():
    log = "onoise_total = 6.685e-04\nsomething\nonoise_total = 8.695e-04\n"
    assert model_bench.noise_totals(log) == {"hold": 6.685e-4, "amplify": 8.695e-4}


@pytest.mark.parametrize("log", ["onoise_total = 6.685e-04\n", "onoise_total = nan\nonoise_total = 1e-3\n", ""])
def test_noise_totals_missing_fail(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_totals(log)


def netlist(tmp_path, units):
    lines = [".subckt sccore a b vdd vss"] + [f"XC{n} t{n} b{n} cap_cmim w=6u l=6u" for n in range(units)] + [".ends"]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sampling_capacitance_of_one_side(tmp_path):
    capacitance = model_bench.sampling_capacitance(netlist(tmp_path, 16))
    assert capacitance == pytest.approx(4 * (1.5e-3 * 36e-12 + 40e-12 * 24e-6))
    assert math.sqrt(2 * model_bench.BOLTZMANN * 300 / capacitance) == pytest.approx(0.194e-3, rel=0.01)


def test_sampling_capacitance_with_a_unit_missing_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.sampling_capacitance(netlist(tmp_path, 15))
