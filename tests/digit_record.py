"""Synthetic records of the matching bench, amplifications of known digits."""

import numpy as np

from synthetic import write

NS = 1e-9
VREF = 0.4
HIGH = 1.2
NAMES = ["vout", "ph1", "ph2", "ph1e", "ph2e", "rst", "a_cso", "b_cso", "b_clr",
         "a_rp", "a_rc", "a_rn", "b_rp", "b_rc", "b_rn"]
SELECT = {1: "rp", 0: "rc", -1: "rn"}

# The bench's own sequence: (phase, set A, set B) after the half-phase that starts the run
SEQUENCE = [("ph1", "track", 0), ("ph2", +1, "sample"), ("ph1", "sample", +1),
            ("ph2", "hold", "sample"), ("ph1", "track", -1), ("ph2", -1, "sample"), ("ph1", "sample", +1),
            ("ph2", "hold", "sample"), ("ph1", "track", 0), ("ph2", 0, "clear"), ("ph1", "track", 0),
            ("ph2", 0, "sample")]
PIXELS = [-0.255, 0.05]
START = 0.155


def record(path, gains=(2.0, 2.0), dac=(1.0, 1.0), offsets=(0.0, 0.0), sequence=SEQUENCE,
           errors=None, kick=5e-3, half=50 * NS, drop=(), garble=None, carry=0.0):
    """Write a record of an ideal stage running the sequence from a hold of START.

    gains, dac and offsets are for set A and set B. errors maps the index of an
    amplification in the sequence to an error added to its settled output. carry
    is added to every output per digit of the amplification before (a hold is 0).
    Each comparator reset kicks the output by kick, gone before the early edge.
    """
    first = 10 * NS
    total = first + len(sequence) * half + 1 * NS
    edges = first + half * np.arange(len(sequence) + 1)
    fine = (edges[:, None] + np.arange(-1 * NS, 13 * NS, 0.05 * NS)[None, :]).ravel()
    time = np.unique(np.round(np.concatenate([np.arange(0.0, total, 1 * NS), fine, [total]]) / (0.01 * NS)) * (0.01 * NS))
    time = time[time <= total]
    columns = {name: np.zeros_like(time) for name in NAMES}
    errors = errors or {}
    pixels = iter(PIXELS)

    def span(name, begin, end, value=HIGH):
        columns[name][(time >= begin) & (time < end)] = value

    # Hold START from the start, with set B sampling it
    for name in ("ph2", "ph2e", "a_cso", "b_cso"):
        span(name, 0.0, first + {"ph2e": 10.0}.get(name, 10.5) * NS)
    span("vout", 0.0, total, START)
    held_a = held_b = START
    output = START
    previous = 0
    for index, (phase, a_state, b_state) in enumerate(sequence):
        edge = edges[index]
        start, end = edge + 12 * NS, edge + half + 10.5 * NS
        span("rst", edge + 0.3 * NS, edge + 2.8 * NS)
        span("vout", edge + 0.3 * NS, edge + 6 * NS, output + kick)
        span(phase, start, end)
        span(phase + "e", start, end - 0.5 * NS)
        amplifier, digit = ("B", b_state) if phase == "ph1" else ("A", a_state)
        if phase == "ph1":
            if a_state == "track":
                span("a_cso", start, end)
            pixel = next(pixels) if a_state == "sample" else None
            span(f"b_{SELECT[b_state]}", start, end)
            x = held_b
        else:
            span({"clear": "b_clr", "sample": "b_cso"}[b_state], start, end)
            if a_state == "hold":
                span("a_cso", start, end)
                x, digit = held_a, None
            else:
                span(f"a_{SELECT[a_state]}", start, end)
                x = held_a
        side = "AB".index(amplifier)
        if digit is None:
            output = x
            digit = 0
        else:
            output = (gains[side] * x - dac[side] * digit * VREF + offsets[side] + carry * previous
                      + errors.get(index, 0.0))
        previous = digit
        span("vout", start, total, output)

        # The other set samples the settled output at its early edge
        if phase == "ph1":
            held_a = pixel if pixel is not None else output
        else:
            held_b = 0.0 if b_state == "clear" else output

    # Reset the comparators at the last edge, where the last phase is read
    span("rst", edges[-1] + 0.3 * NS, total)
    write(path, time, columns, drop, garble)

