import copy
import dataclasses
import json
import math
import struct

import numpy as np
import pytest

from nerpipe import model

LSB = 0.8 / 256

EXAMPLE = {
    "corner": "ss_hot", "source": "schematic", "vref": 0.4,
    "hold": {"gain": 0.999, "offset": 0.0001},
    "sets": {"A": {"gain": 1.998, "dac_gain": 0.999, "offset": 0.0002, "tau_s": 3.9e-9, "slew_v_per_s": 1.0e8},
             "B": {"gain": 1.997, "dac_gain": 0.999, "offset": -0.0001, "tau_s": 3.9e-9, "slew_v_per_s": 1.0e8}},
    "hold_tau_s": 2.0e-9, "hold_slew_v_per_s": 1.0e8,
    "carry": 0.0, "window_s": 4.8e-8,
    "thresholds": {"hi": 0.101, "lo": -0.099, "last": 0.002},
    "noise_v": {"sample": 0.00019, "hold": 0.00046, "amplify": 0.00065},
    "noise_note": "estimate from .noise of the hold and amplify configurations",
}


def ideal(**changes):
    stage = model.Set(gain=2.0, dac_gain=1.0, offset=0.0, tau_s=1e-12, slew_v_per_s=1e12)
    params = model.Params(corner="tt", source="ideal", vref=0.4, hold=model.Hold(1.0, 0.0, 1e-12, 1e12),
                          sets={"A": stage, "B": stage}, carry=0.0, window_s=48e-9,
                          thresholds=model.Thresholds(0.1, -0.1, 0.0), noise=model.Noise(0.0, 0.0, 0.0))
    return dataclasses.replace(params, **changes)


def with_set(params, side, **changes):
    sets = dict(params.sets)
    sets[side] = dataclasses.replace(sets[side], **changes)
    return dataclasses.replace(params, sets=sets)


def write(tmp_path, data, name="params.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


# ENOB known answers

def test_ideal_quantizer_gives_eight_bits():
    value = model.enob(ideal(), seed=1)
    print(f"ideal quantizer: {value:.4f} bits")
    assert value == pytest.approx(8.0, abs=0.1)


def test_half_lsb_input_noise_costs_one_bit():
    # 0.25 LSB^2 of noise is three times the quantization noise of LSB^2/12, so the total doubles in rms
    params = ideal(noise=model.Noise(0.0, 0.0, 0.0, pixel=0.5 * LSB))
    value = model.enob(params, seed=1)
    print(f"half an LSB of input noise: {value:.4f} bits")
    assert value == pytest.approx(7.0, abs=0.1)


def test_sampling_noise_alone():
    # Input-referred: 0.19 mV x sqrt(1 + 1 + 1/4 + ... + 1/4^6) = 0.290 mV against 0.902 mV of quantization,
    # so log2(sqrt(0.902^2 + 0.290^2)/0.902) = 0.071 bits are lost
    value = model.enob(ideal(noise=model.Noise(0.19e-3, 0.0, 0.0)), seed=1)
    print(f"sampling noise alone: {value:.4f} bits")
    assert value == pytest.approx(7.93, abs=0.05)


def test_enob_repeats_with_its_seed():
    params = ideal(noise=model.Noise(0.19e-3, 0.46e-3, 0.65e-3))
    assert model.enob(params, seed=5) == model.enob(params, seed=5)
    assert model.enob(params, seed=5) != model.enob(params, seed=6)


def test_wide_comparator_references_ruin_enob():
    # A reference pair as wide as the input pair puts the thresholds at the full reference
    value = model.enob(ideal(thresholds=model.Thresholds(0.4, -0.4, 0.0)), seed=1)
    print(f"thresholds at +-0.4 V: {value:.4f} bits")
    assert value < 5.0


# Static figures

def test_ideal_codes_are_exact():
    centres = -0.4 + (np.arange(256) + 0.5) * LSB
    assert np.array_equal(model.convert(centres, ideal(), noise=False), np.arange(256))
    assert np.array_equal(model.convert([-0.5, 0.5], ideal(), noise=False), [0, 255])


def test_ideal_is_linear():
    found = model.dnl_inl(ideal())
    assert found.missing == []
    assert len(found.dnl) == 254 and len(found.inl) == 255
    assert np.max(np.abs(found.dnl)) < 1e-6
    assert np.max(np.abs(found.inl)) < 1e-6
    assert found.transitions[0] == pytest.approx(-0.4 + LSB, abs=LSB / 100)
    assert found.transitions[-1] == pytest.approx(0.4 - LSB, abs=LSB / 100)


@pytest.mark.parametrize("side", ["A", "B"])
def test_capacitor_ratio_of_one_set_misses_codes(side):
    # A ratio Cs/Cf of 1.2 gives G = 2.2 and Gd = 1.2
    found = model.dnl_inl(with_set(ideal(), side, gain=2.2, dac_gain=1.2))
    print(f"set {side} at a gain of 2.2: {len(found.missing)} missing codes")
    assert len(found.missing) > 0
    assert np.all(found.dnl[np.array(found.missing) - 1] == -1)


def test_thresholds_past_half_the_reference_miss_codes():
    found = model.dnl_inl(ideal(thresholds=model.Thresholds(0.25, -0.25, 0.0)))
    assert len(found.missing) > 0
    assert found.dnl.min() == -1


def test_missing_codes_are_printed_as_an_error(tmp_path, capsys):
    data = copy.deepcopy(EXAMPLE)
    data["thresholds"] = {"hi": 0.25, "lo": -0.25, "last": 0.0}
    assert model.main([str(write(tmp_path, data))]) == 0
    captured = capsys.readouterr()
    count = int(captured.out.split("missing_codes = ")[1].split()[0])
    assert count > 0
    assert "model: error: missing codes" in captured.err


@pytest.mark.parametrize("sign", [1, -1])
def test_last_threshold_shifts_every_transition(sign):
    # Every code transition is a b8 decision, and 0.1 V on r7 is a quarter LSB at the input
    found = model.dnl_inl(ideal(thresholds=model.Thresholds(0.1, -0.1, sign * 0.1)))
    shift = found.transitions - (-0.4 + np.arange(1, 256) * LSB)
    assert np.allclose(shift / LSB, sign * 0.25, atol=0.01)
    assert found.missing == []


# Settling

@pytest.mark.parametrize("sign", [1, -1])
def test_bandwidth_limited_error(sign):
    assert model.settling_error(sign * 0.2, 48e-9, 4e-9, 1e8) == pytest.approx(sign * 0.2 * math.exp(-12), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_slewing_then_linear_error(sign):
    # SR tau = 0.08 V, so the opamp slews for (0.2 - 0.08)/2e7 = 6 ns and settles linearly for 42 ns
    assert model.settling_error(sign * 0.2, 48e-9, 4e-9, 2e7) == pytest.approx(sign * 0.08 * math.exp(-10.5), rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_slew_limited_error(sign):
    # Slewing would take (0.4 - 0.02)/5e6 = 76 ns, longer than the window
    assert model.settling_error(sign * 0.4, 48e-9, 4e-9, 5e6) == pytest.approx(sign * 0.16, rel=1e-9)


def test_settling_regions_meet():
    below = model.settling_error(0.08 * (1 - 1e-9), 48e-9, 4e-9, 2e7)
    above = model.settling_error(0.08 * (1 + 1e-9), 48e-9, 4e-9, 2e7)
    assert above == pytest.approx(below, rel=1e-6)
    start = (48e-9 + 4e-9) * 2e7
    assert model.settling_error(start * (1 + 1e-9), 48e-9, 4e-9, 2e7) == pytest.approx(
        model.settling_error(start * (1 - 1e-9), 48e-9, 4e-9, 2e7), rel=1e-6)


def test_finite_gain_error():
    assert model.finite_gain_error(1000.0, 0.5) == pytest.approx(1 / 501, rel=1e-12)


@pytest.mark.parametrize("x, digit", [(0.15, 1), (-0.15, -1), (0.05, 0)])
def test_first_residue(tmp_path, x, digit):
    params = model.load(write(tmp_path, EXAMPLE))
    held = 0.999 * x + 0.0001
    target = 1.997 * held - 0.999 * digit * 0.4 - 0.0001
    # The step from the hold output stays below SR tau = 0.39 V, so it settles linearly for 48 ns
    expected = target - (target - held) * math.exp(-48 / 3.9)
    assert model.first_residue(x, digit, params) == pytest.approx(expected, abs=1e-10)
    assert abs(expected - target) > 1e-7


def test_first_residue_carries_the_settling_error():
    # The amplification starts from the hold output of 0.1 V and steps to -0.2 V
    params = with_set(ideal(), "B", tau_s=8e-9, slew_v_per_s=1e9)
    error = -0.3 * math.exp(-6)
    assert model.first_residue(0.1, 1, params) == pytest.approx(-0.2 - error, abs=1e-12)


def test_first_residue_matches_convert():
    params = ideal(sets={"A": ideal().sets["A"], "B": model.Set(1.99, 0.995, 1e-3, 6e-9, 5e7)})
    x = np.array([-0.3, -0.05, 0.12, 0.37])
    _, found = model.convert(x, params, noise=False, residues=True)
    digits = model.decide(x, params.thresholds)
    assert np.allclose(found[0], model.first_residue(x, digits, params), atol=1e-15)


@pytest.mark.parametrize("carry", [2e-3, -2e-3])
def test_carry_follows_the_digit_before(carry):
    x = np.array([0.15, -0.15])
    _, plain = model.convert(x, ideal(), noise=False, residues=True)
    _, carried = model.convert(x, ideal(carry=carry), noise=False, residues=True)
    assert np.allclose(carried[0], plain[0], atol=1e-15)
    assert np.allclose(carried[1] - plain[1], [carry, -carry], atol=1e-12)


# Mismatch of the sets

@pytest.mark.parametrize("sign", [1, -1])
def test_mismatch_pulls_the_sets_apart(sign):
    moved = model.with_mismatch(ideal(), sign * 1e-3, sign * 0.004)
    a, b = moved.sets["A"], moved.sets["B"]
    assert a.offset - b.offset == pytest.approx(sign * 2e-3, abs=1e-15)
    assert a.offset == pytest.approx(sign * 1e-3, abs=1e-15)
    assert a.gain == pytest.approx(2.0 + sign * 0.004, abs=1e-12)
    assert b.gain == pytest.approx(2.0 - sign * 0.004, abs=1e-12)
    assert a.dac_gain == pytest.approx(1.0 + sign * 0.004, abs=1e-12)
    assert (a.gain - b.gain) / ((a.gain + b.gain) / 2) == pytest.approx(sign * 0.004, rel=1e-9)


def test_mismatch_keeps_an_existing_difference():
    params = with_set(with_set(ideal(), "A", offset=0.5e-3), "B", offset=-0.2e-3, gain=1.99)
    moved = model.with_mismatch(params, -1e-3, 0.0)
    assert moved.sets["A"].offset == pytest.approx(-0.5e-3, abs=1e-15)
    assert moved.sets["B"].offset == pytest.approx(0.8e-3, abs=1e-15)
    assert moved.sets["B"].gain == 1.99
    assert params.sets["A"].offset == 0.5e-3


def test_mismatch_cases_cover_both_signs():
    cases = model.mismatch_cases(1.0, 0.2)
    pairs = sorted((offset, gain) for _, offset, gain in cases)
    assert np.allclose(pairs, [(-3e-3, -0.006), (-3e-3, 0.006), (3e-3, -0.006), (3e-3, 0.006)], atol=1e-15)
    assert len({name for name, _, _ in cases}) == 4


def test_cli_reports_the_worst_mismatch(tmp_path, capsys):
    assert model.main([str(write(tmp_path, EXAMPLE)), "--offset-sigma-mv", "3", "--gain-sigma-pct", "1"]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    cases = [value for name, value in figures.items() if name.startswith("enob_offset_")]
    print(f"ENOB {figures['enob_bits']:.3f}, with mismatch {', '.join(f'{value:.3f}' for value in cases)}")
    assert len(cases) == 4 and len(set(cases)) > 1
    assert figures["enob_mismatch_bits"] == pytest.approx(min(cases), abs=1e-4)
    assert figures["enob_mismatch_bits"] < figures["enob_bits"]
    assert figures["missing_codes"] == 0


@pytest.mark.parametrize("order", [[7.61, 7.42, 7.55, 7.58], [7.58, 7.55, 7.42, 7.61]])
def test_cli_picks_the_worst_in_either_order(tmp_path, capsys, monkeypatch, order):
    values = iter([7.7, *order])
    monkeypatch.setattr(model, "enob", lambda params, seed=0: next(values))
    assert model.main([str(write(tmp_path, EXAMPLE))]) == 0
    assert "enob_mismatch_bits = 7.4200" in capsys.readouterr().out


# Parameter file

def test_example_loads(tmp_path):
    params = model.load(write(tmp_path, EXAMPLE))
    assert params.corner == "ss_hot" and params.source == "schematic"
    assert params.sets["A"].gain == 1.998 and params.sets["B"].gain == 1.997
    assert params.sets["B"].offset == -0.0001
    assert params.hold.tau_s == 2.0e-9 and params.hold.gain == 0.999
    assert params.thresholds == model.Thresholds(0.101, -0.099, 0.002)
    assert params.noise.input == 0.00019 and params.noise.amplify == 0.00065


def test_garbled_file_fails(tmp_path):
    with pytest.raises(model.ParamsError):
        model.load(write(tmp_path, json.dumps(EXAMPLE).replace(":", ";", 3)))


def test_truncated_file_fails(tmp_path):
    text = json.dumps(EXAMPLE)
    with pytest.raises(model.ParamsError):
        model.load(write(tmp_path, text[: len(text) // 2]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ParamsError):
        model.load(tmp_path / "absent.json")


@pytest.mark.parametrize("path", [["vref"], ["window_s"], ["sets", "B"], ["sets", "A", "tau_s"],
                                  ["thresholds", "last"], ["noise_v", "amplify"], ["hold", "offset"]])
def test_missing_key_fails(tmp_path, path):
    data = copy.deepcopy(EXAMPLE)
    table = data
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    with pytest.raises(model.ParamsError, match=path[-1]):
        model.load(write(tmp_path, data))


def test_nan_fails(tmp_path):
    text = json.dumps(EXAMPLE).replace('"gain": 1.997', '"gain": NaN')
    assert "NaN" in text
    with pytest.raises(model.ParamsError):
        model.load(write(tmp_path, text))


@pytest.mark.parametrize("value", ["0.1", None, True, [0.1]])
def test_value_that_is_not_a_number_fails(tmp_path, value):
    data = copy.deepcopy(EXAMPLE)
    data["thresholds"]["hi"] = value
    with pytest.raises(model.ParamsError, match="hi"):
        model.load(write(tmp_path, data))


def test_unknown_key_fails(tmp_path):
    data = copy.deepcopy(EXAMPLE)
    data["sets"]["A"]["gian"] = 2.0
    with pytest.raises(model.ParamsError, match="gian"):
        model.load(write(tmp_path, data))


@pytest.mark.parametrize("text", ["{\"corner\": ", json.dumps(EXAMPLE).replace('"vref": 0.4', '"vref": NaN'),
                                  json.dumps(EXAMPLE).replace('"carry"', '"cary"'), ""])
def test_cli_fails_on_a_bad_file(tmp_path, capsys, text):
    assert model.main([str(write(tmp_path, text))]) == 1
    assert "model: error:" in capsys.readouterr().err


def test_cli_fails_on_a_missing_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "absent.json")]) == 1
    assert "model: error:" in capsys.readouterr().err


# Plots

def test_plots_are_small_pngs(tmp_path):
    written = model.plots(model.load(write(tmp_path, EXAMPLE)), tmp_path / "plots")
    assert len(written) == 3
    for path in written:
        header = path.read_bytes()[:24]
        assert header[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", header[16:24]) == (640, 400)
