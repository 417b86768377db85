"""Waveform measurements for the tahr-kindle benches."""

import os
import sys

import numpy as np


class MeasureError(Exception):
    """A figure cannot be measured from the data given."""


def load_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header:
        raise MeasureError(f"{path} has no header line")
    if len(rows) < 10:
        raise MeasureError(f"{path} has only {len(rows)} data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of its header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = dict(zip(header, data.T))
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path} lacks the columns {missing}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, columns


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, what):
    """First of the sorted times at or after start."""
    later = times[times >= start]
    if later.size == 0:
        raise MeasureError(f"{what}: no crossing after {start * 1e9:.2f} ns")
    return float(later[0])


def window(time, start, stop, what):
    """Index mask of [start, stop], which must lie inside the data."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(
            f"{what}: window {start * 1e9:.2f}-{stop * 1e9:.2f} ns is outside the data")
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 3:
        raise MeasureError(f"{what}: too few points in the window")
    return mask


def amplitude(time, value, stop, period, what="amplitude"):
    """Peak amplitude, half of peak to peak, over the cycle that ends at stop."""
    mask = window(time, stop - period, stop, what)
    return float((value[mask].max() - value[mask].min()) / 2)


def envelope_ripple(time, value, start, stop, window_length, what="ripple"):
    """Spread of the amplitude over consecutive windows of [start, stop], as a share of its mean."""
    window(time, start, stop, what)
    count = int((stop - start) // window_length)
    if count < 4:
        raise MeasureError(f"{what}: fewer than four windows")
    amplitudes = []
    for index in range(count):
        begin = start + index * window_length
        mask = (time >= begin) & (time <= begin + window_length)
        amplitudes.append((value[mask].max() - value[mask].min()) / 2)
    amplitudes = np.array(amplitudes)
    if amplitudes.mean() <= 0:
        raise MeasureError(f"{what}: no swing")
    return float((amplitudes.max() - amplitudes.min()) / amplitudes.mean())


def first_reach(time, value, level, start, what="reach"):
    """First time at or after start at which |value| reaches level."""
    if level <= 0:
        raise MeasureError(f"{what}: level {level} is not positive")
    later = time >= start
    hit = np.nonzero(later & (np.abs(value) >= level))[0]
    if hit.size == 0:
        raise MeasureError(f"{what}: |value| never reaches {level:.4g} after {start * 1e9:.2f} ns")
    index = hit[0]
    if index == 0 or not later[index - 1]:
        return float(time[index])
    a0, a1 = abs(value[index - 1]), abs(value[index])
    t0, t1 = time[index - 1], time[index]
    return float(t0 + (level - a0) * (t1 - t0) / (a1 - a0))


def average(time, value, start, stop, what="average"):
    """Time average of value over [start, stop]."""
    mask = window(time, start, stop, what)
    return float(np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def post_main(argv, name, default_file, names, compute):
    """A post script's run: read the bench's wrdata file, print each figure as name = value.

    The file is argv[1], or default_file in $SIGNOFF_DIR; compute(time, columns) gives the figures.
    A missing or garbled file, or a MeasureError from compute, prints the reason and returns 1.
    """
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, default_file)
    try:
        time, columns = load_wrdata(path, names)
        result = compute(time, columns)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")
    return 0
