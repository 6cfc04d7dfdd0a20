"""Settling waveform of the stage for the datasheet."""

import argparse
import pathlib
import sys

import numpy as np

from nerpipe import waves

NS = 1e-9


def draw(record, path, first, last, title):
    """Differential output and the pixel over half-phases first to last of the stage deck."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = record["time"]
    start, stop = (50 * (first - 1) + 20) * NS, (50 * last + 22) * NS
    if start < time[0] or stop > time[-1]:
        raise waves.RecordError(f"the record does not reach half-phases {first} to {last}")
    chosen = (time >= start) & (time <= stop)
    level = waves.logic_level(record["ph1"])

    # Mark where each next set's top plates open, where the residue is taken
    reads = [instant for name in ("ph1e", "ph2e")
             for instant in waves.crossings(time, record[name], level, -1) if start < instant < stop]

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    axes.plot(time[chosen] / NS, record["vout"][chosen] * 1e3, linewidth=1.0, label="output, differential")
    axes.plot(time[chosen] / NS, record["vin"][chosen] * 1e3, linewidth=0.8, linestyle="--", label="held pixel")
    for instant in reads:
        axes.axvline(instant / NS, color="grey", linewidth=0.5)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("mV")
    axes.set_title(title)
    axes.legend(loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="stage.txt of the model's stage deck")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Stage output")
    parser.add_argument("--first", type=int, default=29, help="first half-phase shown")
    parser.add_argument("--last", type=int, default=36, help="last half-phase shown")
    args = parser.parse_args(argv)
    try:
        record = waves.read(args.record, ["vout", "vin", "ph1", "ph2", "ph1e", "ph2e"])
        draw(record, pathlib.Path(args.output), args.first, args.last, args.title)
    except waves.RecordError as error:
        print(f"figures: error: {error}", file=sys.stderr)
        return 1
    print(f"figures: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
