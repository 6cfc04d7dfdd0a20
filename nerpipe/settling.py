"""Own settling error of every amplification phase, against a fit from a slow run.

The stage gives y = G x - Gd d Vref + o + c p for each set, where x is what the
set sampled and p is the digit of the phase before. G, Gd, o and c are fitted for
set A and set B from a slow record read just before each comparator reset, where
the output is settled and free of kickback. A fit that misses any slow read by
more than 0.1 mV fails the run.

In the fast record each phase is judged against the value that its own set
sampled in that record, so an error never compounds from phase to phase.

The carry c is charge from the reference switches of the set that amplified
before, left on the summing node when that set lets go of it, so it follows that
set's digit. It moves every digit's weight alike, as a reference lower by c/2
would, so it costs gain and no linearity.
"""

import argparse
import dataclasses
import sys

import numpy as np

from nerpipe import waves

VREF = 0.4
RESIDUAL_LIMIT = 0.1e-3
LOGIC = ["ph1", "ph2", "ph1e", "ph2e", "rst", "sample", "hold", "a_rp", "a_rn", "a_rc", "b_rp", "b_rn", "b_rc"]
COLUMNS = ["vout", "vin", *LOGIC]
NS = 1e-9


@dataclasses.dataclass
class Phase:
    side: str       # set that amplifies: A or B
    kind: str       # amp, hold (set A, HP2) or zero (set B, HP1)
    start: float
    end: float
    edge: float     # the sampling set's top plate opens here
    read: float     # just before the comparators reset
    digit: int
    x: float        # what this set sampled
    y_edge: float
    y_read: float
    number: int = 0  # half-phase within its conversion, 1 to 10
    previous: int = 0  # digit of the phase before


@dataclasses.dataclass
class Fit:
    gain: float
    dac_gain: float
    offset: float
    carry: float = 0.0      # per digit of the phase before
    worst: Phase = None     # phase with the largest residual
    residual: float = 0.0   # its residual, in volts

    def predict(self, x, digit, previous=0):
        return self.gain * x - self.dac_gain * digit * VREF + self.offset + self.carry * previous


def _intervals(time, signal, level):
    rises = waves.crossings(time, signal, level, +1)
    falls = waves.crossings(time, signal, level, -1)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((rise, later[0]))
    return found


def _one(times, low, high, what):
    chosen = times[(times >= low) & (times <= high)]
    if len(chosen) != 1:
        raise waves.RecordError(f"expected one {what} between {low / NS:.1f} and {high / NS:.1f} ns, found {len(chosen)}")
    return float(chosen[0])


def phases(record):
    """Every complete amplification phase from the first HP2 on, in time order."""
    time = record["time"]
    # Judge every control against the phase's own swing, because a select may stay low for a whole run.
    level = dict.fromkeys(LOGIC, waves.logic_level(record["ph1"]))
    high = lambda name, instant: waves.at(time, record[name], instant) > level[name]
    early_falls = {name: waves.crossings(time, record[name], level[name], -1) for name in ("ph1e", "ph2e")}
    resets = waves.crossings(time, record["rst"], level["rst"], +1)
    holds = waves.crossings(time, record["hold"], level["hold"], +1)
    if not len(holds):
        raise waves.RecordError("the record holds no conversion (hold never rises)")
    # The first conversion begins with the ph1 phase just before the first hold; before it the logic is in reset.
    ph1_starts = waves.crossings(time, record["ph1"], level["ph1"], +1)
    earlier = ph1_starts[ph1_starts < holds[0]]
    if not len(earlier):
        raise waves.RecordError("no ph1 phase precedes the first hold")
    first = earlier[-1]

    found = []
    for side, main, partner, own in (("A", "ph2", "ph2e", "ph1e"), ("B", "ph1", "ph1e", "ph2e")):
        for start, end in _intervals(time, record[main], level[main]):
            if start < first - 1 * NS:
                continue
            edge = _one(early_falls[partner], end - 5 * NS, end, f"{partner} fall")
            reset = _one(resets, end - 25 * NS, end - 2 * NS, "comparator reset")
            middle = (start + end) / 2
            prefix = side.lower()
            selects = [high(f"{prefix}_{name}", middle) for name in ("rp", "rc", "rn")]
            if side == "A" and high("hold", middle):
                kind, digit = "hold", 0
                if any(selects):
                    raise waves.RecordError(f"a DAC select of set A is on during the hold at {middle / NS:.1f} ns")
            else:
                if sum(selects) != 1:
                    raise waves.RecordError(f"set {side} has {sum(selects)} DAC selects on at {middle / NS:.1f} ns")
                digit = (1, 0, -1)[selects.index(True)]
                kind = "zero" if side == "B" and high("sample", middle) else "amp"
                if kind == "zero" and digit != 0:
                    raise waves.RecordError(f"set B amplifies zero with a reference selected at {middle / NS:.1f} ns")
            if kind == "zero":
                x = 0.0
            else:
                sampled = _one(early_falls[own], start - 5 * NS, start, f"{own} fall")
                x = waves.at(time, record["vin" if kind == "hold" else "vout"], sampled)
            found.append(Phase(side, kind, start, end, edge, reset - 0.3 * NS, digit, x,
                               waves.at(time, record["vout"], edge), waves.at(time, record["vout"], reset - 0.3 * NS)))
    found.sort(key=lambda phase: phase.start)

    first = next((index for index, phase in enumerate(found) if phase.kind == "zero"), None)
    if first is None:
        raise waves.RecordError("the record holds no conversion start (set B amplifying zero)")
    found = found[first:]
    number = 0
    for phase in found:
        number = 1 if phase.kind == "zero" else number + 1
        phase.number = number
        if number > 10:
            raise waves.RecordError(f"a conversion runs past HP10 at {phase.start / NS:.1f} ns")
    for phase in found:
        expected = {1: "zero", 2: "hold"}.get(phase.number, "amp")
        if phase.kind != expected or phase.side != "AB"[phase.number % 2 == 1]:
            raise waves.RecordError(f"HP{phase.number} at {phase.start / NS:.1f} ns is set {phase.side} {phase.kind}")
    for before, phase in zip(found, found[1:]):
        phase.previous = before.digit
    # Leave out the first zero phase, because its summing node still holds the charge of the start-up,
    # which that phase absorbs by design, so it amplifies no known input.
    return found[1:]


def _largest(fitted, chosen):
    residuals = [p.y_read - fitted.predict(p.x, p.digit, p.previous) for p in chosen]
    index = int(np.argmax(np.abs(residuals)))
    fitted.worst, fitted.residual = chosen[index], float(residuals[index])
    return fitted


def fit(found, with_hold=True):
    """Least-squares fits for set A, set B and, where asked, the hold, from settled reads.

    Each fit keeps its largest residual, so it needs more reads than parameters.
    """
    fits = {}
    for name, chosen in (("A", [p for p in found if p.side == "A" and p.kind == "amp"]),
                         ("B", [p for p in found if p.side == "B"])):
        rows = np.array([[p.x, -p.digit * VREF, 1.0, p.previous] for p in chosen])
        if len(rows) < 5 or np.linalg.matrix_rank(rows, tol=1e-6) < 4:
            raise waves.RecordError(f"the slow record does not exercise set {name} enough to fit gain, DAC, offset and carry")
        solution = np.linalg.lstsq(rows, np.array([p.y_read for p in chosen]), rcond=None)[0]
        fits[name] = _largest(Fit(*map(float, solution)), chosen)
    if with_hold:
        held = [p for p in found if p.kind == "hold"]
        rows = np.array([[p.x, 1.0] for p in held])
        if len(rows) < 3 or np.linalg.matrix_rank(rows, tol=1e-6) < 2:
            raise waves.RecordError(f"the slow record holds {len(rows)} inputs, and a hold fit with a residual needs three")
        gain, offset = np.linalg.lstsq(rows, np.array([p.y_read for p in held]), rcond=None)[0]
        fits["hold"] = _largest(Fit(float(gain), 0.0, float(offset)), held)
    for name, expected in (("A", 2.0), ("B", 2.0), ("hold", 1.0)):
        if name not in fits:
            continue
        if abs(fits[name].gain - expected) > 0.1 * expected:
            raise waves.RecordError(f"set {name} has a fitted gain of {fits[name].gain:.4f}, far from {expected}")
    return fits


def model_of(phase, fits):
    return fits["hold" if phase.kind == "hold" else phase.side]


def errors(found, fits):
    """Each phase's own error at its early edge, in volts."""
    return [phase.y_edge - model_of(phase, fits).predict(phase.x, phase.digit, phase.previous) for phase in found]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="folder holding settle_slow.txt and settle_fast.txt")
    args = parser.parse_args(argv)
    try:
        print("settling: reading the slow record", flush=True)
        fits = fit(phases(waves.read(f"{args.folder}/settle_slow.txt", COLUMNS)))
        for name, value in fits.items():
            worst = value.worst
            print(f"settling: fit {name:4s} gain {value.gain:.5f}  dac gain {value.dac_gain:.5f}  offset {value.offset * 1e3:+.3f} mV  "
                  f"carry {value.carry * 1e3:+.3f} mV  "
                  f"largest residual {value.residual * 1e3:+.3f} mV (HP{worst.number} digit {worst.digit:+d} input {worst.x * 1e3:+.2f} mV)")
        print("settling: reading the fast record", flush=True)
        fast = phases(waves.read(f"{args.folder}/settle_fast.txt", COLUMNS))
        found = errors(fast, fits)
    except waves.RecordError as error:
        print(f"settling: error: {error}", file=sys.stderr)
        return 1
    for phase, error in zip(fast, found):
        print(f"settling: HP{phase.number:<2d} set {phase.side} {phase.kind:4s} digit {phase.digit:+d}  "
              f"input {phase.x * 1e3:+8.2f} mV  output {phase.y_edge * 1e3:+8.2f} mV  own error {error * 1e3:+.3f} mV")
    # Judge nothing against a model that the slow record does not follow
    misfit = [name for name, value in fits.items() if not abs(value.residual) <= RESIDUAL_LIMIT]
    if misfit:
        print(f"settling: error: the fit of {', '.join(misfit)} departs from the slow record by more than "
              f"{RESIDUAL_LIMIT * 1e3:.1f} mV", file=sys.stderr)
        return 1
    print(f"residue_error_mv = {max(abs(value) for value in found) * 1e3:.4f}")
    print(f"phases_judged = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
