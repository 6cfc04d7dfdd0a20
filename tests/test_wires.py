from nerpipe import wires

CELL = (".subckt cell a b vdd vss\n"
        "XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch\n"
        "* Estimated wire loads\n"
        "*wire Cwa a vss 4f $ about 20 um\n"
        ".ends cell\n")


def write(tmp_path, text):
    source = tmp_path / "cell.spice"
    source.write_text(text)
    target = tmp_path / "out" / "cell.spice"
    return wires.main([str(source), str(target)]), target


def test_wire_lines_become_elements_and_the_rest_stays(tmp_path):
    status, target = write(tmp_path, CELL)
    assert status == 0
    lines = target.read_text().split("\n")
    assert "Cwa a vss 4f $ about 20 um" in lines
    assert not any(line.startswith("*wire") for line in lines)
    assert target.read_text() == CELL.replace("*wire ", "")


def test_a_cell_without_wire_lines_is_copied_unchanged(tmp_path):
    text = CELL.replace("*wire Cwa a vss 4f $ about 20 um\n", "")
    status, target = write(tmp_path, text)
    assert status == 0
    assert target.read_text() == text


def test_a_wire_line_that_is_no_capacitor_fails(tmp_path):
    status, target = write(tmp_path, CELL.replace("*wire Cwa a vss 4f", "*wire Rwa a vss 4"))
    assert status == 1
    assert not target.exists()


def test_a_wire_line_without_its_value_fails(tmp_path):
    status, _ = write(tmp_path, CELL.replace("*wire Cwa a vss 4f $ about 20 um", "*wire Cwa a vss"))
    assert status == 1


def test_a_misspelt_mark_fails(tmp_path):
    status, _ = write(tmp_path, CELL.replace("*wire Cwa", "*wireCwa"))
    assert status == 1


def test_a_missing_cell_fails(tmp_path):
    status = wires.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert status == 1
