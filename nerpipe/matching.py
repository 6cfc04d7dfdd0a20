"""Offset and gain difference between capacitor sets A and B, from one mismatch sample."""

import argparse
import sys

from nerpipe import settling, waves

STAGE_GAIN = 2.0


def differences(fits):
    """Input-referred offset difference in mV and gain difference in percent, A minus B."""
    offset = (fits["A"].offset - fits["B"].offset) / STAGE_GAIN * 1e3
    gain = (fits["A"].gain - fits["B"].gain) / ((fits["A"].gain + fits["B"].gain) / 2) * 100
    return offset, gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of a settled run of the stage")
    args = parser.parse_args(argv)
    try:
        print(f"matching: reading {args.record}", flush=True)
        fits = settling.fit(settling.phases(waves.read(args.record, settling.COLUMNS)), with_hold=False)
    except waves.RecordError as error:
        print(f"matching: error: {error}", file=sys.stderr)
        return 1
    for name in ("A", "B"):
        print(f"matching: set {name} gain {fits[name].gain:.5f}  dac gain {fits[name].dac_gain:.5f}  "
              f"offset {fits[name].offset * 1e3:+.3f} mV at the output")
    offset, gain = differences(fits)
    print(f"offset_diff_mv = {offset:.4f}")
    print(f"gain_diff_pct = {gain:.5f}")
    print(f"offset_a_mv = {fits['A'].offset / STAGE_GAIN * 1e3:.4f}")
    print(f"offset_b_mv = {fits['B'].offset / STAGE_GAIN * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
