import pytest

import synthetic
from nerpipe import settling, waves

SLOW = [0.237, -0.1537]
FAST = [0.237, -0.1537, 0.05]
GAINS = (2.01, 1.995)
OFFSETS = (1e-3, -2e-3)


def measure(tmp_path, own_errors, **changes):
    synthetic.stage_record(tmp_path / "settle_slow.txt", SLOW, half=500e-9, gains=GAINS, offsets=OFFSETS)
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
    assert len(found) == 30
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
    assert found.index(max(found)) == 23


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
