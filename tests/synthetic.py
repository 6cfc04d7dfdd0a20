"""Synthetic stage records with a known answer, for the measurement tests."""

import numpy as np

NS = 1e-9
VREF = 0.4
HIGH = 1.2


def decide(value, last=False):
    if value > (0 if last else VREF / 4):
        return 1
    return 0 if value > -VREF / 4 else -1


def stage_record(path, inputs, half=50 * NS, gains=(2.0, 2.0), dac=(1.0, 1.0), offsets=(0.0, 0.0),
                 hold=(1.0, 0.0), carry=(0.0, 0.0), own_errors=None, settled_errors=None, drop=(), garble=None):
    """Write a wrdata-style record of an ideal stage converting each held input once.

    gains, dac, offsets and carry are for set A and set B. carry multiplies the digit
    of the phase before, in the amplifying and zero phases. own_errors gives, in order, the
    error each amplification phase shows at its early edge (after the comparators
    have decided), which the next set then samples. settled_errors gives, in order,
    a departure of each phase's settled output from the model, seen all through
    the phase, so the comparators and the next set see it too.
    """
    lead = 2 * half
    total = lead + len(inputs) * 10 * half + 2 * half
    # Sample finely around each clock edge only, to keep slow records small.
    edges = lead + half * np.arange(len(inputs) * 10 + 1)
    fine = (edges[:, None] + np.arange(-2 * NS, 16 * NS, 0.1 * NS)[None, :]).ravel()
    time = np.unique(np.round(np.concatenate([np.arange(0.0, total, 2 * NS), fine]) / (0.01 * NS)) * (0.01 * NS))
    columns = {name: np.zeros_like(time) for name in
               ["vout", "vin", "ph1", "ph2", "ph1e", "ph2e", "rst", "sample", "hold",
                "a_rp", "a_rn", "a_rc", "b_rp", "b_rn", "b_rc"]}
    errors = iter(own_errors if own_errors is not None else [])
    departures = iter(settled_errors if settled_errors is not None else [])

    def span(name, begin, end, value=HIGH):
        columns[name][(time >= begin) & (time < end)] = value

    vout_edge = 0.0
    previous = 0.0
    last_digit = 0
    for number, value in enumerate(inputs):
        begin = lead + number * 10 * half
        span("vin", begin - 4 * half, total, value)
        for hp in range(1, 11):
            edge = begin + (hp - 1) * half
            span("rst", edge, edge + 3 * NS)
            main, early = ("ph1", "ph1e") if hp % 2 else ("ph2", "ph2e")
            start, stop = edge + 12 * NS, edge + half + 10.5 * NS
            span(main, start, stop)
            span(early, start, stop - 0.5 * NS)
            if hp == 1:
                span("sample", edge + 7 * NS, edge + 2 * half + 7 * NS)
                target, digit, kind = offsets[1] + carry[1] * last_digit, 0, "zero"
                span("b_rc", start, stop)
            elif hp == 2:
                span("hold", edge + 7 * NS, edge + 2 * half + 7 * NS)
                target, digit, kind = hold[0] * value + hold[1], 0, "hold"
            else:
                side = 0 if hp % 2 == 0 else 1
                digit = decide(previous, last=(hp == 10))
                target = gains[side] * vout_edge - dac[side] * digit * VREF + offsets[side] + carry[side] * last_digit
                prefix = "ab"[side]
                span(f"{prefix}_{ {1: 'rp', 0: 'rc', -1: 'rn'}[digit] }", start, stop)
            target += next(departures, 0.0)
            error = next(errors, 0.0)
            span("vout", start - 1.5 * NS, stop, target)
            span("vout", edge + half + 5 * NS, stop, target + error)
            previous = target
            vout_edge = target + error
            last_digit = digit
    span("rst", lead + len(inputs) * 10 * half, lead + len(inputs) * 10 * half + 3 * NS)
    write(path, time, columns, drop, garble)


def converter_record(path, inputs, codes, period=500 * NS, drop=(), garble=None, midlevel=None):
    """Write a record of conversions: input k is sampled in conversion k, its code valid in conversion k + 1."""
    step = 0.5 * NS
    total = (len(inputs) + 2) * period
    time = np.arange(0.0, total, step)
    columns = {name: np.zeros_like(time) for name in ["vin", "sample", "valid", *[f"code{bit}" for bit in range(7, -1, -1)]]}
    for index, value in enumerate(inputs):
        begin = (index + 1) * period
        columns["vin"][time >= begin - 0.6 * period] = value
        columns["sample"][(time >= begin + 7 * NS) & (time < begin + 60 * NS)] = HIGH
        shown = (time >= begin + period + 7 * NS) & (time < begin + 2 * period + 7 * NS)
        columns["valid"][(time >= begin + period + 7 * NS) & (time < begin + period + 107 * NS)] = HIGH
        for bit in range(8):
            columns[f"code{bit}"][shown] = HIGH * ((codes[index] >> bit) & 1)
    if midlevel is not None:
        columns["code3"][time > midlevel] = HIGH / 2
    write(path, time, columns, drop, garble)


def write(path, time, columns, drop=(), garble=None):
    """Write the columns as wrdata does, less those dropped, with one value garbled where asked."""
    names = [name for name in columns if name not in drop]
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(["time", *names]), comments="")
    if garble:
        text = open(path).read().split("\n")
        text[garble] = text[garble].replace("e", "x", 1)
        open(path, "w").write("\n".join(text))
