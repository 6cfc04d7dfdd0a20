import pytest

import synthetic
from nerpipe import matching

INPUTS = [0.3311]


def run(tmp_path, capsys, gains, offsets):
    synthetic.stage_record(tmp_path / "match.txt", INPUTS, half=500e-9, gains=gains, offsets=offsets)
    assert matching.main([str(tmp_path / "match.txt")]) == 0
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_known_differences(tmp_path, capsys):
    figures = run(tmp_path, capsys, gains=(2.004, 2.0), offsets=(1.0e-3, -1.0e-3))
    assert figures["offset_diff_mv"] == pytest.approx(1.0, abs=1e-4)
    assert figures["gain_diff_pct"] == pytest.approx(0.4 / 2.002 * 100 / 100, rel=1e-3)


def test_sign_follows_the_sets(tmp_path, capsys):
    figures = run(tmp_path, capsys, gains=(2.0, 2.004), offsets=(-1.0e-3, 1.0e-3))
    assert figures["offset_diff_mv"] == pytest.approx(-1.0, abs=1e-4)
    assert figures["gain_diff_pct"] < -0.19


def test_record_without_every_digit_fails(tmp_path):
    synthetic.stage_record(tmp_path / "match.txt", [0.0], half=500e-9)
    assert matching.main([str(tmp_path / "match.txt")]) == 1


def test_missing_record_fails(tmp_path):
    assert matching.main([str(tmp_path / "none.txt")]) == 1
