# ------------------------------------------------------------------------------
# waveform.py   Waveform reading and measurement primitives
# ------------------------------------------------------------------------------
"""Measurement primitives shared by the benches' post scripts.

A deck writes the vectors it needs with wrdata (wr_singlescale and
wr_vecnames set) into its run folder. Every primitive raises MeasureError
rather than return a default, so a post script that cannot measure exits
non-zero and the run fails.
"""
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def clean_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read(path):
    """Columns of a wrdata file by vector name, with 'time' first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = [clean_name(word) for word in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return Waves({name: data[:, index] for index, name in enumerate(names)})


def merge(parts):
    """One Waves from files written at the same time points."""
    merged = Waves(parts[0])
    for part in parts[1:]:
        if len(part.time) != len(merged.time) or not np.array_equal(part.time, merged.time):
            raise MeasureError("waveform files differ in their time points")
        for name, value in part.items():
            if name != "time" and name in merged:
                raise MeasureError(f"vector {name} written twice")
            merged[name] = value
    return merged


class Waves(dict):
    """Vectors by name; a missing one raises MeasureError."""

    def __missing__(self, name):
        raise MeasureError(f"vector {name} was not written")

    @property
    def time(self):
        return self["time"]


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, interpolated."""
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cross(time, value, level, edge, number=1, after=None):
    """Time of the number-th crossing (from 1), optionally after a time."""
    times = crossings(time, value, level, edge)
    if after is not None:
        times = times[times > after]
    if number < 1 or len(times) < number:
        raise MeasureError(f"{edge} {number} through {level:g} not found ({len(times)} seen)")
    return float(times[number - 1])


def at(time, value, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"time {moment:g} outside the run")
    return float(np.interp(moment, time, value))


def window(time, value, start, stop):
    """Samples from start to stop, with interpolated end points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the run or empty")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([at(time, value, start)], value[inside], [at(time, value, stop)]))
    return t, v


def integral(time, value, start, stop):
    t, v = window(time, value, start, stop)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def average(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def maximum(time, value, start, stop):
    """Largest value in the window and the time at which it falls."""
    t, v = window(time, value, start, stop)
    index = int(np.argmax(v))
    return float(v[index]), float(t[index])


def minimum(time, value, start, stop):
    t, v = window(time, value, start, stop)
    index = int(np.argmin(v))
    return float(v[index]), float(t[index])


def last_above(time, value, level, after, open_end=False):
    """Last time after 'after' at which value is above level, or 'after' itself.

    A value still above level at the end of the run raises, or with open_end
    gives the run's last time, so that a slow node reads as a long time.
    """
    late = time >= after
    high = late & (value > level)
    if not np.any(late):
        raise MeasureError(f"nothing after {after:g}")
    if not np.any(high):
        return float(after)
    index = int(np.nonzero(high)[0][-1])
    if index + 1 >= len(time):
        if open_end:
            return float(time[-1])
        raise MeasureError(f"still above {level:g} at the end of the run")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def report(figures, stream=None):
    stream = stream or sys.stdout
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", file=stream)


def read_run(folder, extra="row*.txt"):
    """waves.txt of a run, merged with any further files written beside it."""
    return merge([read(folder / "waves.txt")] + [read(path) for path in sorted(folder.glob(extra))])


def main(measure, load=None):
    """Reads the run's waveforms, measures and prints; exits 1 on any failure."""
    try:
        waves = load(run_folder()) if load else read(run_folder() / "waves.txt")
        report(measure(waves))
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
