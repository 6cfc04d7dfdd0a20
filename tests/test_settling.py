import numpy as np
import pytest

import synthetic
from nerpipe import settling, waves

SLOW = [0.237, -0.1537, 0.3311]
FAST = [0.237, -0.1537, 0.05]
GAINS = (2.01, 1.995)
OFFSETS = (1e-3, -2e-3)


def measure(tmp_path, own_errors, settled_errors=None, **changes):
    synthetic.stage_record(tmp_path / "settle_slow.txt", SLOW, half=500e-9, gains=GAINS, offsets=OFFSETS,
                           settled_errors=settled_errors)
    synthetic.stage_record(tmp_path / "settle_fast.txt", FAST, gains=GAINS, offsets=OFFSETS, own_errors=own_errors, **changes)
    fits = settling.fit(settling.phases(waves.read(tmp_path / "settle_slow.txt", settling.COLUMNS)))
    found = settling.phases(waves.read(tmp_path / "settle_fast.txt", settling.COLUMNS))
    return fits, settling.errors(found, fits)


def test_fit_recovers_each_set(tmp_path):
    fits, _ = measure(tmp_path, [])
    assert fits["A"].gain == pytest.approx(2.01, abs=1e-6)
    assert fits["B"].gain == pytest.approx(1.995, abs=1e-6)
    assert fits["A"].offset == pytest.approx(1e-3, abs=1e-7)
    assert fits["B"].offset == pytest.approx(-2e-3, abs=1e-7)
    assert fits["hold"].gain == pytest.approx(1.0, abs=1e-6)


def test_own_error_does_not_compound(tmp_path):
    _, found = measure(tmp_path, [1e-4] * 30)
    assert len(found) == 29
    assert max(abs(value) for value in found) == pytest.approx(1e-4, rel=0.02)


def test_negative_error_keeps_its_sign(tmp_path):
    _, found = measure(tmp_path, [-1e-4] * 30)
    assert sum(found) / len(found) == pytest.approx(-1e-4, rel=0.02)


@pytest.mark.parametrize("order", [(0.5e-4, 1.2e-4), (1.2e-4, 0.5e-4), (-1.2e-4, 0.5e-4), (0.5e-4, -1.2e-4)])
def test_worst_phase_in_either_order(tmp_path, order):
    _, found = measure(tmp_path, list(order) * 15)
    assert max(abs(value) for value in found) == pytest.approx(1.2e-4, rel=0.02)


def test_single_late_phase_is_found(tmp_path):
    errors = [0.0] * 30
    errors[23] = 0.3e-3
    _, found = measure(tmp_path, errors)
    assert max(abs(value) for value in found) == pytest.approx(0.3e-3, rel=0.02)
    assert found.index(max(found)) == 22


def test_main_prints_figure(tmp_path, capsys):
    measure(tmp_path, [1e-4] * 30)
    assert settling.main([str(tmp_path)]) == 0
    assert "residue_error_mv = 0.100" in capsys.readouterr().out


def test_missing_column_fails(tmp_path):
    synthetic.stage_record(tmp_path / "settle_slow.txt", SLOW, half=500e-9, drop=["ph1e"])
    with pytest.raises(waves.RecordError):
        waves.read(tmp_path / "settle_slow.txt", settling.COLUMNS)


def test_garbled_value_fails(tmp_path):
    synthetic.stage_record(tmp_path / "settle_slow.txt", SLOW, half=500e-9, garble=400)
    with pytest.raises(waves.RecordError):
        waves.read(tmp_path / "settle_slow.txt", settling.COLUMNS)


def test_missing_file_fails(tmp_path):
    assert settling.main([str(tmp_path)]) == 1


def test_truncated_fast_record_fails(tmp_path):
    measure(tmp_path, [])
    text = (tmp_path / "settle_fast.txt").read_text().split("\n")
    (tmp_path / "settle_fast.txt").write_text("\n".join(text[:5]))
    assert settling.main([str(tmp_path)]) == 1


def test_slow_record_of_one_input_cannot_fit(tmp_path):
    synthetic.stage_record(tmp_path / "settle_slow.txt", [0.237], half=500e-9)
    with pytest.raises(waves.RecordError):
        settling.fit(settling.phases(waves.read(tmp_path / "settle_slow.txt", settling.COLUMNS)))


def slow_fits(tmp_path, departures):
    synthetic.stage_record(tmp_path / "settle_slow.txt", SLOW, half=500e-9, gains=GAINS, offsets=OFFSETS,
                           settled_errors=departures)
    found = settling.phases(waves.read(tmp_path / "settle_slow.txt", settling.COLUMNS))
    return found, settling.fit(found)


def expected_residuals(found, departures, name):
    """Least-squares residuals that the departures alone leave in one fit, (I - H) e."""
    # The record's first zero phase is left out, so the departures start one phase later
    chosen = [(phase, departure) for phase, departure in zip(found, departures[1:])
              if ("hold" if phase.kind == "hold" else phase.side) == name]
    if name == "hold":
        rows = np.array([[phase.x, 1.0] for phase, _ in chosen])
    else:
        rows = np.array([[phase.x, -phase.digit * settling.VREF, 1.0, phase.previous] for phase, _ in chosen])
    values = np.array([departure for _, departure in chosen])
    return values - rows @ np.linalg.lstsq(rows, values, rcond=None)[0]


def departures_at(pairs):
    values = [0.0] * 30
    for index, value in pairs:
        values[index] = value
    return values


@pytest.mark.parametrize("size", [0.3e-3, -0.3e-3])
def test_largest_residual_keeps_size_and_sign(tmp_path, size):
    # HP4 of the second input, set A amplifying
    departures = departures_at([(13, size)])
    found, fits = slow_fits(tmp_path, departures)
    expected = expected_residuals(found, departures, "A")
    assert fits["A"].residual == pytest.approx(expected[np.argmax(np.abs(expected))], abs=1e-7)
    assert fits["A"].worst is found[12]
    assert np.sign(fits["A"].residual) == np.sign(size)
    assert 0.1e-3 < abs(fits["A"].residual) < abs(size)
    assert abs(fits["B"].residual) < 1e-7


@pytest.mark.parametrize("order", [((14, 0.15e-3), (24, 0.4e-3)), ((14, 0.4e-3), (24, 0.15e-3))])
def test_largest_residual_in_either_order(tmp_path, order):
    departures = departures_at(order)
    found, fits = slow_fits(tmp_path, departures)
    larger = max(order, key=lambda pair: pair[1])[0]
    assert fits["B"].worst is found[larger - 1]
    expected = expected_residuals(found, departures, "B")
    assert fits["B"].residual == pytest.approx(expected[np.argmax(np.abs(expected))], abs=1e-7)


def test_hold_residual_is_found(tmp_path):
    # HP2 of the third input
    departures = departures_at([(21, -0.5e-3)])
    found, fits = slow_fits(tmp_path, departures)
    expected = expected_residuals(found, departures, "hold")
    held = [phase for phase in found if phase.kind == "hold"]
    assert fits["hold"].worst is held[np.argmax(np.abs(expected))]
    assert fits["hold"].residual == pytest.approx(expected[np.argmax(np.abs(expected))], abs=1e-7)
    assert abs(fits["hold"].residual) > 0.1e-3


def test_first_zero_phase_stays_out_of_fit(tmp_path):
    _, fits = slow_fits(tmp_path, departures_at([(0, 0.5e-3)]))
    assert abs(fits["B"].residual) < 1e-7
    found, fits = slow_fits(tmp_path, departures_at([(10, 0.5e-3)]))
    assert fits["B"].worst is found[9]
    assert fits["B"].residual > 0.1e-3


def test_two_holds_cannot_show_a_residual(tmp_path):
    synthetic.stage_record(tmp_path / "settle_slow.txt", SLOW[:2], half=500e-9)
    with pytest.raises(waves.RecordError):
        settling.fit(settling.phases(waves.read(tmp_path / "settle_slow.txt", settling.COLUMNS)))


def shown_residual(tmp_path, departures, name):
    found = settling.phases(waves.read(tmp_path / "settle_slow.txt", settling.COLUMNS))
    expected = expected_residuals(found, departures, name)
    return f"largest residual {expected[np.argmax(np.abs(expected))] * 1e3:+.3f} mV"


@pytest.mark.parametrize("size", [0.3e-3, -0.3e-3])
def test_residual_above_limit_fails_run(tmp_path, capsys, size):
    departures = departures_at([(13, size)])
    measure(tmp_path, [], settled_errors=departures)
    assert settling.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "residue_error_mv" not in captured.out
    assert shown_residual(tmp_path, departures, "A") in captured.out
    assert "fit of A" in captured.err


def test_residual_below_limit_passes(tmp_path, capsys):
    departures = departures_at([(13, 0.05e-3)])
    measure(tmp_path, [1e-4] * 30, settled_errors=departures)
    assert settling.main([str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert shown_residual(tmp_path, departures, "A") in output
    assert "residue_error_mv = " in output


@pytest.mark.parametrize("carry", [(0.2e-3, -0.15e-3), (-0.2e-3, 0.15e-3)])
def test_carry_is_recovered(tmp_path, carry):
    synthetic.stage_record(tmp_path / "settle_slow.txt", SLOW, half=500e-9, gains=GAINS, offsets=OFFSETS, carry=carry)
    synthetic.stage_record(tmp_path / "settle_fast.txt", FAST, gains=GAINS, offsets=OFFSETS, carry=carry,
                           own_errors=[1e-4] * 30)
    fits = settling.fit(settling.phases(waves.read(tmp_path / "settle_slow.txt", settling.COLUMNS)))
    assert fits["A"].carry == pytest.approx(carry[0], abs=1e-8)
    assert fits["B"].carry == pytest.approx(carry[1], abs=1e-8)
    assert fits["A"].gain == pytest.approx(2.01, abs=1e-6)
    assert fits["B"].offset == pytest.approx(-2e-3, abs=1e-7)
    assert max(abs(fits[name].residual) for name in fits) < 1e-7
    found = settling.errors(settling.phases(waves.read(tmp_path / "settle_fast.txt", settling.COLUMNS)), fits)
    assert max(abs(value) for value in found) == pytest.approx(1e-4, rel=0.02)
    assert min(found) == pytest.approx(1e-4, rel=0.02)


def test_carry_follows_the_digit_before(tmp_path):
    synthetic.stage_record(tmp_path / "settle_slow.txt", SLOW, half=500e-9)
    found = settling.phases(waves.read(tmp_path / "settle_slow.txt", settling.COLUMNS))
    assert all(phase.previous == before.digit for before, phase in zip(found, found[1:]))
    assert {phase.previous for phase in found} == {-1, 0, 1}
    # HP1 of the second input follows HP10 of the first
    assert found[9].kind == "zero" and found[9].previous == found[8].digit


def test_largest_steps_are_judged_against_the_slow_fit(tmp_path):
    # The deck's own held inputs: the fit inputs slow, the largest steps at speed only
    slow = [0.3311, -0.1537, 0.237]
    fast = [0.3311, -0.1537, 0.399, 0.10015]
    own = [0.0] * 40
    own[21], own[32], own[39] = 0.2e-3, 0.3e-3, -0.25e-3
    # Gains and offsets near the stage's own, so that r7 of the last input stays above zero
    gains, offsets = (2.0004, 1.9996), (10e-6, -20e-6)
    synthetic.stage_record(tmp_path / "settle_slow.txt", slow, half=500e-9, gains=gains, offsets=offsets)
    synthetic.stage_record(tmp_path / "settle_fast.txt", fast, gains=gains, offsets=offsets, own_errors=own)
    fits = settling.fit(settling.phases(waves.read(tmp_path / "settle_slow.txt", settling.COLUMNS)))
    found = settling.phases(waves.read(tmp_path / "settle_fast.txt", settling.COLUMNS))
    values = settling.errors(found, fits)
    assert len(found) == 39

    # The hold step of +0.399 V, the amplification just past +Vref/4, the HP10 step after r7 just above zero
    hold, past, last = found[20], found[31], found[38]
    assert (hold.kind, hold.number) == ("hold", 2) and hold.x == pytest.approx(0.399, abs=1e-6)
    assert (past.number, past.side, past.digit) == (3, "B", 1) and past.x == pytest.approx(0.10015, abs=1e-6)
    assert (last.number, last.side, last.digit) == (10, "A", 1) and 0 < last.x < 0.05
    assert values[20] == pytest.approx(0.2e-3, abs=1e-6)
    assert values[31] == pytest.approx(0.3e-3, abs=1e-6)
    assert values[38] == pytest.approx(-0.25e-3, abs=1e-6)
    assert max(abs(value) for index, value in enumerate(values) if index not in (20, 31, 38)) < 1e-6
