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


# ------------------------------------------------------------------------------
# Reset release
# ------------------------------------------------------------------------------
# As rst falls, each reset device pulls its node below ground by the charge it
# gives up, and the two devices of a cell differ by their own mismatch, so a
# cell leaves reset with a split of a few millivolts. Both nodes then float
# until the pull-ups charge them, and the split waits for the race unchanged.

RST_START = 0.95    # of vdd: rst starts to fall
RST_OFF = 0.01      # of vdd: the reset devices are off
SETTLE = 0.5e-9     # s after RST_OFF before the release split is read, at most
LEAD = 0.2e-9       # s of waveform kept before RST_START


@dataclasses.dataclass
class Release:
    time: np.ndarray      # s, rst and vddv of the row over the release
    rst: np.ndarray       # V
    vddv: np.ndarray      # V
    carry: float          # share of the release split still there when the race starts


def release(time, rst, vddv, data, datan, vdd, race_vddv):
    """Reset release of a row: its rst and vddv waveforms, and how much split it carries.

    The split is read SETTLE after the reset devices are off, or halfway from
    then to the race where vddv rises sooner, as it does at fs.
    The carry is the least-squares slope, over the row's cells, of the split at
    the moment vddv reaches race_vddv on the split at the end of the release.
    Both are taken about their means over the row, so a drift that every cell
    shares (an unequal load on every DataN, say) is not counted as carry.
    """
    time = np.asarray(time, dtype=float)
    rst = np.asarray(rst, dtype=float)
    vddv = np.asarray(vddv, dtype=float)
    data = np.atleast_2d(np.asarray(data, dtype=float))
    datan = np.atleast_2d(np.asarray(datan, dtype=float))
    if len(rst) != len(time) or len(vddv) != len(time) or data.shape != datan.shape or data.shape[1] != len(time):
        raise DecisionError("waveforms of unequal length")
    if np.any(np.diff(time) <= 0):
        raise DecisionError("time does not rise")
    falling = first_above(time, -rst, -RST_START * vdd)
    off = first_above(time, -rst, -RST_OFF * vdd)
    if falling is None or off is None:
        raise DecisionError("rst never falls")
    race = first_above(time, vddv, race_vddv)
    if race is None or race <= off:
        raise DecisionError("vddv reaches the race before the reset devices are off")
    end = off + min(SETTLE, (race - off) / 2)
    kept = (time >= falling - LEAD) & (time <= end)
    window = np.concatenate(([falling - LEAD], time[kept], [end]))
    split = data - datan
    released = np.array([np.interp(end, time, s) for s in split])
    raced = np.array([np.interp(race, time, s) for s in split])
    released_c, raced_c = released - released.mean(), raced - raced.mean()
    if not np.any(released_c != 0):
        raise DecisionError("the cells leave reset with no spread of split")
    carry = float(np.dot(released_c, raced_c) / np.dot(released_c, released_c))   # w = cov(s_r, s_0) / var(s_0)
    window = np.unique(window)
    return Release(window - window[0], np.interp(window, time, rst), np.interp(window, time, vddv), carry)
