"""Offset and gain difference between capacitor sets A and B, from amplifications of known digits.

Each set gives y = G x - Gd d Vref + o + c p, where x is what the set sampled,
d its digit and p the digit of the amplification before, by either set. The
carry c is charge that the reference switches of the set that amplified before
leave on the shared summing node, so one c serves both sets.
"""

import argparse
import dataclasses
import sys

import numpy as np

from nerpipe import waves

VREF = 0.4
STAGE_GAIN = 2.0
RESIDUAL_LIMIT = 0.1e-3
LEAST_PHASES = 4
NS = 1e-9
SELECTS = {"rp": 1, "rc": 0, "rn": -1}
LOGIC = ["ph1", "ph2", "ph1e", "ph2e", "rst", "a_cso", "b_cso", "b_clr",
         *[f"{prefix}_{name}" for prefix in "ab" for name in SELECTS]]
COLUMNS = ["vout", *LOGIC]

# Each set amplifies in its own main phase, and its early phase ends its sampling.
SETS = {"A": ("ph2", "ph1e"), "B": ("ph1", "ph2e")}


@dataclasses.dataclass
class Phase:
    side: str
    start: float
    sampled: float  # the set's top plates open here
    read: float     # just before the comparators reset
    digit: int
    x: float
    y: float
    judged: bool = True  # a hold of set A and the amplification after a clear only set the carry
    previous: int = 0    # digit of the amplification before, by either set


@dataclasses.dataclass
class Fit:
    gain: float
    dac_gain: float
    offset: float
    carry: float
    residuals: np.ndarray

    @property
    def worst(self):
        return float(np.max(np.abs(self.residuals)))


def _last_before(times, instant, window, what):
    chosen = times[(times <= instant) & (times >= instant - window)]
    if len(chosen) != 1:
        raise waves.RecordError(f"expected one {what} within {window / NS:.1f} ns before "
                                f"{instant / NS:.1f} ns, found {len(chosen)}")
    return float(chosen[0])


def phases(record):
    """Every amplification of a known digit of a value taken from the output, in time order."""
    time = record["time"]
    level = waves.logic_level(record["ph1"])
    high = lambda name, instant: waves.at(time, record[name], instant) > level
    rises = {name: waves.crossings(time, record[name], level, +1) for name in ("ph1", "ph2")}
    early_falls = {name: waves.crossings(time, record[name], level, -1) for name in ("ph1e", "ph2e")}
    resets = waves.crossings(time, record["rst"], level, +1)

    found = []
    for side, (main, own_early) in SETS.items():
        prefix = side.lower()
        for start in rises[main]:
            # Read just before the reset that ends the phase, if the record reaches it
            later = resets[resets > start]
            if not len(later):
                continue
            read = float(later[0]) - 0.3 * NS
            middle = (start + read) / 2

            # Find the digit; a hold of set A selects no reference and counts as digit 0
            selects = [name for name in SELECTS if high(f"{prefix}_{name}", middle)]
            sampled = _last_before(early_falls[own_early], start, 5 * NS, f"{own_early} fall")
            x, y = waves.at(time, record["vout"], sampled), waves.at(time, record["vout"], read)
            if not selects and side == "A" and high("a_cso", middle):
                found.append(Phase(side, start, sampled, read, 0, x, y, judged=False))
                continue
            if len(selects) != 1:
                raise waves.RecordError(f"set {side} has {len(selects)} references selected at {middle / NS:.1f} ns")

            # Take x where the set's top plates opened, and leave out a set B that was cleared
            cleared = side == "B" and high("b_clr", sampled - 1 * NS)
            if not cleared and not high(f"{prefix}_cso", sampled - 1 * NS):
                raise waves.RecordError(f"set {side} amplifies at {start / NS:.1f} ns what it did not take from the output")
            found.append(Phase(side, start, sampled, read, SELECTS[selects[0]], x, y, judged=not cleared))
    found.sort(key=lambda phase: phase.start)
    # The record starts from a hold, which leaves no carry for the first phase
    for before, phase in zip(found, found[1:]):
        phase.previous = before.digit
    return [phase for phase in found if phase.judged]


def fit(found):
    """Least-squares gain, DAC gain and offset of each set and their shared carry, with every residual."""
    sides = list(SETS)
    for side in sides:
        chosen = [phase for phase in found if phase.side == side]
        missing = sorted({-1, 0, 1} - {phase.digit for phase in chosen})
        if missing:
            raise waves.RecordError(f"set {side} never amplifies with digit {', '.join(f'{d:+d}' for d in missing)}")
        if len(chosen) < LEAST_PHASES:
            raise waves.RecordError(f"set {side} has {len(chosen)} amplifications, too few to fit gain, DAC and offset "
                                    f"and check the fit")

    # Solve both sets at once, because they share the carry
    unknowns = 3 * len(sides) + 1
    rows = np.zeros((len(found), unknowns))
    for row, phase in zip(rows, found):
        column = 3 * sides.index(phase.side)
        row[column:column + 3] = [phase.x, -phase.digit * VREF, 1.0]
        row[-1] = phase.previous
    if len(found) <= unknowns or np.linalg.matrix_rank(rows, tol=1e-6) < unknowns:
        raise waves.RecordError(f"{len(found)} amplifications cannot fit gain, DAC and offset of both sets and their "
                                f"carry with a residual to spare")
    y = np.array([phase.y for phase in found])
    solution = np.linalg.lstsq(rows, y, rcond=None)[0]
    residuals = y - rows @ solution

    fits = {}
    for index, side in enumerate(sides):
        mine = np.array([phase.side == side for phase in found])
        fits[side] = Fit(*map(float, solution[3 * index:3 * index + 3]), float(solution[-1]), residuals[mine])
        if abs(fits[side].gain - STAGE_GAIN) > 0.1 * STAGE_GAIN:
            raise waves.RecordError(f"set {side} has a fitted gain of {fits[side].gain:.4f}, far from {STAGE_GAIN}")
    return fits


def differences(fits):
    """Input-referred offset difference in mV and gain difference in percent, A minus B."""
    offset = (fits["A"].offset - fits["B"].offset) / STAGE_GAIN * 1e3
    gain = (fits["A"].gain - fits["B"].gain) / ((fits["A"].gain + fits["B"].gain) / 2) * 100
    return offset, gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of the matching bench")
    args = parser.parse_args(argv)
    try:
        print(f"matching: reading {args.record}", flush=True)
        found = phases(waves.read(args.record, COLUMNS))
        fits = fit(found)
    except waves.RecordError as error:
        print(f"matching: error: {error}", file=sys.stderr)
        return 1

    # Show every phase against its set's fit
    for side, model in fits.items():
        chosen = [phase for phase in found if phase.side == side]
        for phase, residual in zip(chosen, model.residuals):
            print(f"matching: set {side} at {phase.start / NS:7.1f} ns  digit {phase.digit:+d}  before {phase.previous:+d}  "
                  f"x {phase.x * 1e3:+8.2f} mV  y {phase.y * 1e3:+8.2f} mV  residual {residual * 1e3:+.4f} mV")
        print(f"matching: set {side} gain {model.gain:.5f}  dac gain {model.dac_gain:.5f}  "
              f"offset {model.offset * 1e3:+.3f} mV at the output  largest residual {model.worst * 1e3:.4f} mV")
    print(f"matching: carry {fits['A'].carry * 1e3:+.4f} mV per digit of the amplification before")

    worst = max(model.worst for model in fits.values())
    if worst > RESIDUAL_LIMIT:
        print(f"matching: error: a fit residual of {worst * 1e3:.4f} mV exceeds {RESIDUAL_LIMIT * 1e3:.1f} mV, "
              f"so the three-parameter model does not hold", file=sys.stderr)
        return 1
    offset, gain = differences(fits)
    print(f"offset_diff_mv = {offset:.4f}")
    print(f"gain_diff_pct = {gain:.5f}")
    print(f"fit_residual_mv = {worst * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
