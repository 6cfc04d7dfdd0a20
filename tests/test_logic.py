import pathlib
import shutil
import subprocess

import pytest

from nerpipe import logic

CASES = pathlib.Path(__file__).parent / "cases"

BENCH_OUTPUT = """logic bench: 24576 conversions, 4096 inputs in each of 6 offset cases, seed 1
logic bench: random offsets, 4096 codes, 3 failures
codes = 24576
failures = 7
"""

RESET_OUTPUT = """reset test: 3 conversions after release, 40 checks
unknown_after_reset = 2
"""


def patched_logic(tmp_path, patch):
    """A copy of the logic source with a test case's patch applied."""
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.RTL, copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(patch)], check=True)
    return copy / "rtl" / "nerpipe_logic.sv"


def test_known_figures():
    assert logic.bench_figures(BENCH_OUTPUT) == {"failures": 7}
    assert logic.reset_figures(RESET_OUTPUT) == {"unknown_after_reset": 2}


@pytest.mark.parametrize("text", [
    "",
    BENCH_OUTPUT.replace("failures = 7", "failures = seven"),
    BENCH_OUTPUT.replace("failures = 7", "failures = -7"),
    BENCH_OUTPUT.replace("failures = 7\n", ""),
    BENCH_OUTPUT + "failures = 0\n",
    BENCH_OUTPUT.replace("codes = 24576", "codes = 12288"),
    BENCH_OUTPUT.replace("codes = 24576\n", ""),
])
def test_garbled_bench_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.bench_figures(text)


@pytest.mark.parametrize("text", [
    "",
    RESET_OUTPUT.replace("= 2", "= x"),
    RESET_OUTPUT.replace("= 2", "= 14"),
    RESET_OUTPUT[:-4],
])
def test_garbled_reset_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.reset_figures(text)


def test_unreset_register_is_counted(tmp_path):
    # The case leaves hold without a reset, so exactly one output bit stays unknown
    rtl = patched_logic(tmp_path, CASES / "logic_unreset.patch")
    assert logic.reset_test(tmp_path, rtl) == {"unknown_after_reset": 1}


def test_code_one_high_fails_every_code(tmp_path):
    rtl = patched_logic(tmp_path, CASES / "logic_code_plus_one.patch")
    assert logic.logic_bench(tmp_path, rtl) == {"failures": logic.CODES}


def test_missing_source_and_tool_fail(tmp_path, monkeypatch):
    assert logic.main([str(tmp_path), "--rtl", str(tmp_path / "none.sv")]) == 1
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.reset_test(tmp_path)


def test_crashed_simulation_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run(["false"], 10)
