import pytest

from nerpipe import plates

HEADER = """* sccore, extracted by Magic
.subckt sccore ta_p ta_n tb_p tb_n sa_p fa_p sa_n fa_n
+ sb_p fb_p sb_n fb_n vss
X0 ta_p sa_p cap_cmim l=6u w=6u
X1 tb_n fb_n cap_cmim l=6u w=6u
"""


def write(tmp_path, body, header=HEADER):
    path = tmp_path / "sccore.spice"
    path.write_text(header + body + ".ends sccore\n")
    return path


def run(path, capsys):
    assert plates.main([str(path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def fails(path, capsys):
    code = plates.main([str(path)])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    return code == 1 and " = " not in printed.out and "error" in printed.err


def test_known_answer(tmp_path, capsys):
    # Count ta_p to ta_n once, and ta_p to tb_p in both sets
    body = """Cw0 ta_p ta_n 1.0e-15
Cw1 ta_p vss 2.5e-15
Cw2 sa_n ta_n 4e-16
Cw3 ta_p tb_p 3e-16
Cw4 tb_p vss 1.5e-15
Cw5 tb_n vss
+ 2e-15
Cw6 tb_n tb_p 0.7f
Cw7 sa_p vss 9e-15
"""
    figures = run(write(tmp_path, body), capsys)
    assert figures["top_a_ff"] == pytest.approx(4.2, abs=1e-6)
    assert figures["top_b_ff"] == pytest.approx(4.5, abs=1e-6)
    assert figures["top_diff_ff"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("load_a, load_b", [(3.0, 1.0), (1.0, 3.0)])
def test_difference_is_never_signed(tmp_path, capsys, load_a, load_b):
    body = f"""Cw0 ta_p vss {load_a}e-15
Cw1 ta_n vss 1e-15
Cw2 tb_p vss {load_b}e-15
Cw3 tb_n vss 1e-15
"""
    figures = run(write(tmp_path, body), capsys)
    assert figures["top_a_ff"] == pytest.approx(load_a + 1.0, abs=1e-6)
    assert figures["top_b_ff"] == pytest.approx(load_b + 1.0, abs=1e-6)
    assert figures["top_diff_ff"] == pytest.approx(2.0, abs=1e-6)


def test_missing_file_fails(tmp_path, capsys):
    assert fails(tmp_path / "absent.spice", capsys)


def test_garbled_value_fails(tmp_path, capsys):
    body = "Cw0 ta_p vss 2.5e-15\nCw1 tb_p vss 1.5x-15\n"
    assert fails(write(tmp_path, body), capsys)


def test_missing_plate_fails(tmp_path, capsys):
    header = ".subckt other a b vss\n"
    body = "Cw0 a vss 1e-15\nCw1 b vss 2e-15\n"
    assert fails(write(tmp_path, body, header), capsys)


def test_stray_line_fails(tmp_path, capsys):
    body = "Cw0 ta_p vss 2.5e-15\n1.5e-15 tb_p vss\n"
    assert fails(write(tmp_path, body), capsys)
