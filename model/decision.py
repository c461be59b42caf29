# ------------------------------------------------------------------------------
# decision.py   Decision point of a power-up from reset
# ------------------------------------------------------------------------------
import dataclasses

import numpy as np

ONSET = 0.02      # V of split at which a cell starts to decide
RESOLVED = 0.1    # V of split by which it has decided


class DecisionError(Exception):
    pass


@dataclasses.dataclass
class Point:
    vddv: float           # supply of the row when its cells start to split (V)
    common: float         # mean of Data and DataN at that moment (V)
    window: float         # time from onset to a resolved split (s)


def first_above(time, value, level):
    """First time at which value exceeds level, interpolated, or None."""
    above = np.flatnonzero(value > level)
    if len(above) == 0:
        return None
    i = above[0]
    if i == 0:
        return float(time[0])
    fraction = (level - value[i - 1]) / (value[i] - value[i - 1])
    return float(time[i - 1] + fraction * (time[i] - time[i - 1]))


def point(time, vddv, data, datan, start):
    """Median decision point of a row's cells; data and datan hold one row a cell."""
    time = np.asarray(time, dtype=float)
    vddv = np.asarray(vddv, dtype=float)
    data = np.atleast_2d(np.asarray(data, dtype=float))
    datan = np.atleast_2d(np.asarray(datan, dtype=float))
    if data.shape != datan.shape or data.shape[1] != len(time) or len(vddv) != len(time):
        raise DecisionError("waveforms of unequal length")
    if np.any(np.diff(time) <= 0):
        raise DecisionError("time does not rise")
    kept = time >= start
    if kept.sum() < 2:
        raise DecisionError("no waveform after the start")
    time, vddv, data, datan = time[kept], vddv[kept], data[:, kept], datan[:, kept]

    supplies, commons, windows = [], [], []
    for cell_data, cell_datan in zip(data, datan):
        split = np.abs(cell_data - cell_datan)
        onset = first_above(time, split, ONSET)
        resolved = first_above(time, split, RESOLVED)
        if onset is None or resolved is None:
            raise DecisionError("a cell never splits by %.0f mV" % (RESOLVED * 1e3))
        supplies.append(np.interp(onset, time, vddv))
        commons.append(np.interp(onset, time, (cell_data + cell_datan) / 2))
        windows.append(resolved - onset)
    return Point(float(np.median(supplies)), float(np.median(commons)), float(np.median(windows)))
