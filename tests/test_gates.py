import numpy as np
import pytest

from nerpipe import gates, waves

NS = 1e-9
VDD = 1.2
RAMP = 0.1 * NS


def ramp(time, begin, kind, on=True):
    """A gate that turns its switch off over RAMP from begin, or stays off."""
    share = np.clip((time - begin) / RAMP, 0, 1)
    if kind == "n":
        return VDD * (1 - share) if on else np.zeros_like(time)
    return VDD * share if on else np.full_like(time, VDD)


def write(path, ends, columns=None):
    """A record of phase ends, each a dict of when each group of gates starts to turn off, in ns after its edge."""
    time = np.arange(0, 100, 0.01) * NS
    record = {name: np.zeros_like(time) for name in ["vdd", "ph1e", "ph2e", *gates.GATES]}
    record["vdd"][:] = VDD
    for number, (phase, delays) in enumerate(ends):
        table = gates.PHASE1 if phase == 1 else gates.PHASE2
        edge = (20 + 40 * number) * NS
        record[table["early"]] = np.where(time < edge, VDD, 0.0)
        for key in ("top", "summing", "sampling_bottoms", "amplifying_bottoms"):
            for name, kind in table[key]:
                on = delays.get(key) is not None
                begin = edge + (delays.get(key) or 0) * NS
                record[name] = ramp(time, begin, kind, on)
    names = columns or ["vdd", "ph1e", "ph2e", *gates.GATES]
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        np.savetxt(handle, np.column_stack([time, *(record[name] for name in names)]))


BENIGN = {"top": 0.0, "summing": 2.0, "sampling_bottoms": 3.0, "amplifying_bottoms": 3.0}


def measure(tmp_path, ends):
    """Edges of a record that ends with a phase end of the other phase with wide margins."""
    ends = ends + [(3 - ends[-1][0], BENIGN)]
    write(tmp_path / "gates.txt", ends)
    return gates.edges(waves.read(tmp_path / "gates.txt", ["vdd", "ph1e", "ph2e", *gates.GATES]))


def test_lead_is_summing_start_less_top_off(tmp_path):
    found = measure(tmp_path, [(1, {"top": 0.2, "summing": 0.8, "sampling_bottoms": 1.5, "amplifying_bottoms": 1.5})])
    # Top off at 0.2 + 0.09 ns, summing starts at 0.8 + 0.01 ns
    assert found[0].top_lead == pytest.approx(0.52 * NS, abs=0.005 * NS)
    # Sampling bottoms start 1.22 ns after the top is off, amplifying ones 0.62 ns after the summing switch
    assert found[0].bottom_lag == pytest.approx(0.62 * NS, abs=0.005 * NS)


def test_late_top_plate_gives_a_negative_lead(tmp_path):
    found = measure(tmp_path, [(2, {"top": 0.8, "summing": 0.2, "sampling_bottoms": 1.5, "amplifying_bottoms": 1.5})])
    assert found[0].top_lead == pytest.approx(-0.68 * NS, abs=0.005 * NS)


@pytest.mark.parametrize("order", [(0.9, 0.5), (0.5, 0.9)])
def test_worst_edge_is_found_in_either_order(tmp_path, order, capsys):
    ends = [(1, {"top": 0.0, "summing": order[0], "sampling_bottoms": 2.0, "amplifying_bottoms": 2.0}),
            (2, {"top": 0.0, "summing": order[1], "sampling_bottoms": 2.0, "amplifying_bottoms": 2.0})]
    write(tmp_path / "gates.txt", ends)
    assert gates.main([str(tmp_path / "gates.txt")]) == 0
    printed = capsys.readouterr().out
    assert "top_plate_lead_ns = 0.4200" in printed


def test_bottom_plate_before_summing_switch_is_negative(tmp_path):
    found = measure(tmp_path, [(1, {"top": 0.0, "summing": 0.5, "sampling_bottoms": 1.0, "amplifying_bottoms": 0.3})])
    assert found[0].bottom_lag == pytest.approx(-0.28 * NS, abs=0.005 * NS)


def test_bottom_plates_that_were_off_are_left_out(tmp_path):
    found = measure(tmp_path, [(1, {"top": 0.0, "summing": 0.5, "sampling_bottoms": None, "amplifying_bottoms": 1.0})])
    assert found[0].bottom_lag == pytest.approx(0.42 * NS, abs=0.005 * NS)


def test_missing_gate_fails(tmp_path):
    write(tmp_path / "gates.txt", [(1, {"top": 0.0, "summing": 0.5}), (2, BENIGN)],
          columns=["vdd", "ph1e", "ph2e", *gates.GATES[1:]])
    assert gates.main([str(tmp_path / "gates.txt")]) == 1


def test_top_plate_that_never_opens_fails(tmp_path):
    with pytest.raises(waves.RecordError):
        measure(tmp_path, [(1, {"top": None, "summing": 0.5, "amplifying_bottoms": 1.0})])


def test_garbled_record_fails(tmp_path):
    (tmp_path / "gates.txt").write_text("time vdd ph1e\n0 1.2 oops\n")
    assert gates.main([str(tmp_path / "gates.txt")]) == 1
