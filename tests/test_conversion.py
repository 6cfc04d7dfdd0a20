import pytest

import synthetic
from nerpipe import conversion, waves

INPUTS = [-0.3984, -0.0007, 0.399, 0.1, 0.42, -0.39]


def ideal_codes(values):
    return [min(255, max(0, round((value + 0.4) / conversion.LSB - 0.5))) for value in values]


def run(tmp_path, codes, **changes):
    synthetic.converter_record(tmp_path / "record.txt", INPUTS, codes, **changes)
    return conversion.conversions(waves.read(tmp_path / "record.txt", conversion.COLUMNS))


def test_ideal_codes_err_half_an_lsb_at_most(tmp_path):
    found = run(tmp_path, ideal_codes(INPUTS))
    assert [item.held for item in found] == pytest.approx(INPUTS)
    result = conversion.figures(found, expect_codes=4, expect_overrange=1)
    assert result["code_error_lsb"] <= 0.5
    assert found[0].code == 0 and found[2].code == 255


def test_known_error(tmp_path):
    codes = ideal_codes(INPUTS)
    codes[1] += 2
    found = run(tmp_path, codes)
    assert found[1].error == pytest.approx(128 - (0.3993 / conversion.LSB - 0.5) + 1, abs=1e-6)
    assert conversion.figures(found, 4, 1)["code_error_lsb"] == pytest.approx(abs(found[1].error))


@pytest.mark.parametrize("shift", [(2, -1), (-1, 2)])
def test_worst_in_either_order(tmp_path, shift):
    codes = ideal_codes(INPUTS)
    codes[1] += shift[0]
    codes[3] += shift[1]
    found = run(tmp_path, codes)
    worst = max(abs(found[1].error), abs(found[3].error))
    assert worst > 1.4
    assert conversion.figures(found, 4, 1)["code_error_lsb"] == pytest.approx(worst)


def test_code_after_overrange_is_judged_apart(tmp_path):
    codes = ideal_codes(INPUTS)
    codes[5] += 3
    found = run(tmp_path, codes)
    result = conversion.figures(found, 4, 1)
    assert result["overrange_error_lsb"] == pytest.approx(abs(found[5].error))
    assert result["code_error_lsb"] <= 0.5


def test_wrong_count_fails(tmp_path):
    found = run(tmp_path, ideal_codes(INPUTS))
    with pytest.raises(waves.RecordError):
        conversion.figures(found, 16, 2)


def test_half_level_bit_fails(tmp_path):
    with pytest.raises(waves.RecordError):
        run(tmp_path, ideal_codes(INPUTS), midlevel=1.5e-6)


def test_garbled_and_missing_fail(tmp_path):
    with pytest.raises(waves.RecordError):
        run(tmp_path, ideal_codes(INPUTS), garble=30)
    with pytest.raises(waves.RecordError):
        run(tmp_path, ideal_codes(INPUTS), drop=["valid"])
    assert conversion.main([str(tmp_path / "none.txt"), "--codes", "4"]) == 1


def test_overrange_pairs_alone(tmp_path):
    inputs = [0.42, -0.39, -0.42, 0.39]
    codes = ideal_codes(inputs)
    codes[1] += 2
    codes[3] -= 1
    synthetic.converter_record(tmp_path / "record.txt", inputs, codes)
    found = conversion.conversions(waves.read(tmp_path / "record.txt", conversion.COLUMNS))
    result = conversion.figures(found, expect_codes=0, expect_overrange=2)
    assert "code_error_lsb" not in result
    assert result["overrange_error_lsb"] == pytest.approx(abs(found[1].error))
    assert result["overrange_error_lsb"] > 1.4


def test_nothing_to_judge_fails():
    with pytest.raises(waves.RecordError):
        conversion.figures([], expect_codes=0, expect_overrange=0)
