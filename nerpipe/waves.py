"""Waveform records written by ngspice's wrdata."""

import numpy as np


class RecordError(ValueError):
    """A record that is missing, cut short or garbled."""


def read(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if not header or header[0] != "time":
        raise RecordError(f"{path}: the first column must be time, found {header[:1]}")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: no column for {', '.join(missing)}")
    if table.shape[0] < 10:
        raise RecordError(f"{path}: only {table.shape[0]} rows")
    if table.shape[1] != len(header):
        raise RecordError(f"{path}: {table.shape[1]} columns under a header of {len(header)}")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


def crossings(time, signal, level, direction):
    """Times where the signal crosses the level, rising (+1) or falling (-1), by linear interpolation."""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    left, right = signal[index], signal[index + 1]
    share = (level - left) / (right - left)
    return time[index] + share * (time[index + 1] - time[index])


def at(time, signal, instant):
    """The signal at an instant, by linear interpolation."""
    if instant < time[0] or instant > time[-1]:
        raise RecordError(f"instant {instant:.4g} s lies outside the record")
    return float(np.interp(instant, time, signal))


def logic_level(signal):
    """Half the high level of a logic signal, checked for a real swing."""
    high, low = float(np.max(signal)), float(np.min(signal))
    if high - low < 0.5:
        raise RecordError(f"a logic signal swings only {high - low:.3f} V")
    return low + (high - low) / 2
