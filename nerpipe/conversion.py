"""Codes of the whole converter against the ideal code of each held input."""

import argparse
import dataclasses
import sys

import numpy as np

from nerpipe import waves

VREF = 0.4
LSB = 2 * VREF / 256
BITS = [f"code{bit}" for bit in range(7, -1, -1)]
COLUMNS = ["vin", "sample", "valid", *BITS]
NS = 1e-9


@dataclasses.dataclass
class Conversion:
    held: float
    code: int
    after_overrange: bool = False

    @property
    def ideal(self):
        return (self.held + VREF) / LSB - 0.5

    @property
    def error(self):
        return self.code - self.ideal

    @property
    def overrange(self):
        return abs(self.held) > VREF


def conversions(record):
    """Each valid code paired with the input that its conversion sampled."""
    time = record["time"]
    sample_level = waves.logic_level(record["sample"])
    valid_level = waves.logic_level(record["valid"])
    samples = waves.crossings(time, record["sample"], sample_level, -1)
    valids = waves.crossings(time, record["valid"], valid_level, +1)
    high = float(np.max(record["valid"]))
    found = []
    for valid in valids:
        earlier = samples[samples < valid]
        if not len(earlier) or not 300 * NS < valid - earlier[-1] < 700 * NS:
            raise waves.RecordError(f"the code valid at {valid / NS:.1f} ns has no sampling instant one conversion before it")
        # Take the sampled level where sample falls, because it gates set A's bootstrapped switches.
        held = waves.at(time, record["vin"], earlier[-1])
        code = 0
        for name in BITS:
            level = waves.at(time, record[name], valid + 20 * NS)
            if 0.2 * high < level < 0.8 * high:
                raise waves.RecordError(f"{name} sits at {level:.3f} V at {valid / NS + 20:.1f} ns")
            code = 2 * code + (level > 0.5 * high)
        found.append(Conversion(held, code))
    for before, after in zip(found, found[1:]):
        after.after_overrange = before.overrange
    return found


def figures(found, expect_codes, expect_overrange):
    judged = [item for item in found if not item.overrange and not item.after_overrange]
    recovered = [item for item in found if item.after_overrange and not item.overrange]
    if len(judged) != expect_codes or len(recovered) != expect_overrange:
        raise waves.RecordError(f"found {len(judged)} in-range and {len(recovered)} post-over-range codes, "
                                f"expected {expect_codes} and {expect_overrange}")
    result = {}
    if judged:
        result["code_error_lsb"] = max(abs(item.error) for item in judged)
    if recovered:
        result["overrange_error_lsb"] = max(abs(item.error) for item in recovered)
    if not result:
        raise waves.RecordError("no code to judge was asked for")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of the converter bench")
    parser.add_argument("--codes", type=int, required=True, help="number of in-range inputs expected")
    parser.add_argument("--overrange", type=int, default=0, help="number of inputs expected after an over-range one")
    args = parser.parse_args(argv)
    try:
        print(f"conversion: reading {args.record}", flush=True)
        found = conversions(waves.read(args.record, COLUMNS))
        result = figures(found, args.codes, args.overrange)
    except waves.RecordError as error:
        print(f"conversion: error: {error}", file=sys.stderr)
        return 1
    print("conversion:  input (V)   code   ideal    error (LSB)")
    for item in found:
        note = "  over range" if item.overrange else "  after over range" if item.after_overrange else ""
        print(f"conversion: {item.held:+9.5f}  {item.code:5d}  {item.ideal:7.2f}  {item.error:+7.3f}{note}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
