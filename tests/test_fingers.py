import pytest

from nerpipe import fingers

HEAD = "* cell, extracted by Magic\n.subckt cell a b vdd vss\n"
TAIL = "Cw0 a vss 1.5e-16\n.ends cell\n"


def join(tmp_path, body):
    source = tmp_path / "in.spice"
    source.write_text(HEAD + body + TAIL)
    output = tmp_path / "out.spice"
    status = fingers.main([str(source), str(output)])
    return status, output.read_text() if output.exists() else ""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_join_with_summed_sizes(tmp_path):
    body = ("X0 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u\n"
            "X1 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u\n"
            "X2 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=1u l=0.5u\n")
    status, text = join(tmp_path, body)
    assert status == 0
    [device] = devices(text)
    params = dict(word.split("=") for word in device[6:])
    assert device[1:5] == ["a", "b", "vss", "vss"]
    assert float(params["w"]) == pytest.approx(5e-6)
    assert float(params["ad"]) == pytest.approx(1.14e-12)
    assert float(params["as"]) == pytest.approx(1.74e-12)
    assert float(params["ps"]) == pytest.approx(11.74e-6)
    assert params["ng"] == "3"
    assert "Cw0 a vss 1.5e-16" in text


@pytest.mark.parametrize("first", ["X0 a b vss vss", "X0 vss b a vss"])
def test_junctions_follow_their_net_whichever_way_a_finger_faces(tmp_path, first):
    body = (f"{first} sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=1u\n"
            "X1 vss b a vss sg13_lv_nmos ad=4p pd=4u as=8p ps=8u w=1u l=1u\n")
    status, text = join(tmp_path, body)
    assert status == 0
    [device] = devices(text)
    params = dict(word.split("=") for word in device[6:])
    on_net = {device[1]: float(params["ad"]), device[3]: float(params["as"])}
    if first.startswith("X0 a"):
        assert on_net == pytest.approx({"a": 9e-12, "vss": 6e-12})
    else:
        assert on_net == pytest.approx({"a": 10e-12, "vss": 5e-12})


def test_different_gates_or_lengths_stay_apart(tmp_path):
    body = ("X0 a b vss vss sg13_lv_nmos w=1u l=1u\n"
            "X1 a vdd vss vss sg13_lv_nmos w=1u l=1u\n"
            "X2 a b vss vss sg13_lv_nmos w=1u l=0.5u\n"
            "X3 a b vdd vdd sg13_lv_pmos w=1u l=1u\n"
            "X4 a b vss rppd w=1u l=5u b=0\n")
    status, text = join(tmp_path, body)
    assert status == 0
    assert len(devices(text)) == 5


def test_garbled_width_fails(tmp_path):
    status, _ = join(tmp_path, "X0 a b vss vss sg13_lv_nmos w=1q l=1u\n")
    assert status == 1


def test_missing_netlist_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_netlist_without_devices_fails(tmp_path):
    status, _ = join(tmp_path, "")
    assert status == 1
