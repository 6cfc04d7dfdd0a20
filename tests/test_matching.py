import pytest

import digit_record
from nerpipe import matching


def run(tmp_path, capsys, **stage):
    path = tmp_path / "match.txt"
    digit_record.record(path, **stage)
    assert matching.main([str(path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def fails(tmp_path, capsys, **stage):
    path = tmp_path / "match.txt"
    digit_record.record(path, **stage)
    code = matching.main([str(path)])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    return code == 1 and " = " not in printed.out


def test_known_differences(tmp_path, capsys):
    figures = run(tmp_path, capsys, gains=(2.004, 2.0), dac=(1.001, 0.999), offsets=(3.0e-3, 1.0e-3))
    assert figures["offset_diff_mv"] == pytest.approx(1.0, abs=1e-4)
    assert figures["gain_diff_pct"] == pytest.approx(0.004 / 2.002 * 100, abs=1e-4)
    assert figures["fit_residual_mv"] < 1e-3


def test_differences_follow_the_sets(tmp_path, capsys):
    figures = run(tmp_path, capsys, gains=(1.998, 2.003), dac=(0.999, 1.002), offsets=(-2.0e-3, 1.5e-3))
    assert figures["offset_diff_mv"] == pytest.approx(-1.75, abs=1e-4)
    assert figures["gain_diff_pct"] == pytest.approx(-0.005 / 2.0005 * 100, abs=1e-4)


def test_kickback_is_not_read(tmp_path, capsys):
    figures = run(tmp_path, capsys, gains=(2.002, 2.001), offsets=(1.0e-3, 2.0e-3), kick=20e-3)
    assert figures["offset_diff_mv"] == pytest.approx(-0.5, abs=1e-4)
    assert figures["fit_residual_mv"] < 1e-3


def test_small_residual_passes(tmp_path, capsys):
    figures = run(tmp_path, capsys, errors={1: 0.04e-3})
    assert 0.005 < figures["fit_residual_mv"] < 0.1


# A listed miss: set B's amplification at index 2 is the only one after a digit of +1,
# so the shared carry takes most of an error there and the residual stays under 0.1 mV.
@pytest.mark.xfail(strict=True, reason="the carry absorbs an error on the lone phase after a +1 digit")
def test_residual_above_limit_fails(tmp_path, capsys):
    assert fails(tmp_path, capsys, errors={2: 0.5e-3})


# A listed miss: with nine amplifications for seven unknowns most phases carry a leverage
# near 0.9, so a fit moves to within a tenth of an error on one of them.
@pytest.mark.xfail(strict=True, reason="a lone error on a high-leverage phase is mostly fitted away")
def test_residual_after_a_zero_digit_fails(tmp_path, capsys):
    assert fails(tmp_path, capsys, errors={4: 0.3e-3})


def test_residual_on_a_low_leverage_phase_fails(tmp_path, capsys):
    assert fails(tmp_path, capsys, errors={8: 0.3e-3})


def test_residual_on_set_a_fails(tmp_path, capsys):
    assert fails(tmp_path, capsys, errors={5: -0.8e-3})


def test_record_lacking_a_digit_fails(tmp_path, capsys):
    sequence = list(digit_record.SEQUENCE)
    sequence[5] = ("ph2", +1, "sample")
    assert fails(tmp_path, capsys, sequence=sequence)


def test_record_with_too_few_amplifications_fails(tmp_path, capsys):
    sequence = list(digit_record.SEQUENCE)
    sequence[11] = ("ph2", "hold", "sample")
    assert fails(tmp_path, capsys, sequence=sequence)


def test_missing_record_fails(tmp_path):
    assert matching.main([str(tmp_path / "none.txt")]) == 1


def test_missing_column_fails(tmp_path, capsys):
    assert fails(tmp_path, capsys, drop=("b_clr",))


def test_garbled_record_fails(tmp_path, capsys):
    assert fails(tmp_path, capsys, garble=200)


@pytest.mark.parametrize("carry", [0.15e-3, -0.1e-3])
def test_carry_is_fitted_and_leaves_the_differences(tmp_path, capsys, carry):
    figures = run(tmp_path, capsys, gains=(2.003, 2.001), offsets=(1.0e-3, -0.5e-3), carry=carry)
    assert figures["offset_diff_mv"] == pytest.approx(0.75, abs=1e-4)
    assert figures["gain_diff_pct"] == pytest.approx(0.002 / 2.002 * 100, abs=1e-4)
    assert figures["fit_residual_mv"] < 1e-3
    printed = capsys.readouterr().out
    assert f"carry {carry * 1e3:+.4f} mV" in printed
