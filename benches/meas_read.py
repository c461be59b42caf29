#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# meas_read.py   Column select order, split at dl and reads of row 0
# ------------------------------------------------------------------------------
import numpy as np

import waveform

SELECTS = 4
AMPLIFIERS = 4
EVALUATIONS = 2
STEP = 1e-12
RESTORED = 0.05


def selected(waves, grid, name):
    """Where an active-low select or precharge is on, on a fine grid."""
    supply = waves["vdd"][0]
    return np.interp(grid, waves.time, waves[name]) < supply / 2


def overlap(waves):
    """Worst time two selects are on together."""
    t = waves.time
    grid = np.arange(t[0], t[-1], STEP)
    selects = [selected(waves, grid, f"sel{select}") for select in range(SELECTS)]
    return max(np.count_nonzero(selects[a] & selects[b]) * STEP
               for a in range(SELECTS) for b in range(a + 1, SELECTS))


def open_cell(waves):
    """Time any select is on while the wordline is still open."""
    t = waves.time
    grid = np.arange(t[0], t[-1], STEP)
    any_select = np.any([selected(waves, grid, f"sel{select}") for select in range(SELECTS)], axis=0)
    wordline = np.interp(grid, t, waves["wl"]) > waves["vdd"][0] / 2
    return np.count_nonzero(any_select & wordline) * STEP


def measure(waves):
    t = waves.time
    supply = waves["vdd"][0]
    pair_overlap = overlap(waves)
    wl_overlap = open_cell(waves)

    # time from the last deselect to each select; negative where another
    # select is still on
    others = [f"sel{select}" for select in range(SELECTS)]
    gap = float("inf")
    starts = 0
    for select in range(SELECTS):
        for start in waveform.crossings(t, waves[f"sel{select}"], supply / 2, "fall"):
            starts += 1
            for name in others:
                if name == f"sel{select}":
                    continue
                ends = waveform.crossings(t, waves[name], supply / 2, "rise")
                if waveform.at(t, waves[name], start) < supply / 2:
                    gap = min(gap, start - ends[ends > start].min(initial=t[-1]))
                elif np.any(ends < start):
                    gap = min(gap, start - ends[ends < start].max())
    if starts < SELECTS * EVALUATIONS or not np.isfinite(gap):
        raise waveform.MeasureError(f"{starts} selects seen")

    # split at each sae rise, and each q against the cell it reads
    split_dl = float("inf")
    errors = 0
    for evaluation in range(EVALUATIONS):
        for read in range(SELECTS):
            number = evaluation * SELECTS + read + 1
            t_sense = waveform.cross(t, waves["sae"], supply / 2, "rise", number)
            t_taken = waveform.cross(t, waves["sae"], supply / 2, "fall", number)
            for amplifier in range(AMPLIFIERS):
                dl = waveform.at(t, waves[f"dl{amplifier}"], t_sense)
                dlb = waveform.at(t, waves[f"dlb{amplifier}"], t_sense)
                split_dl = min(split_dl, abs(dl - dlb))
                cell = SELECTS * amplifier + read
                stored = waveform.at(t, waves[f"data{cell}"] - waves[f"datan{cell}"], t_sense) > 0
                read_one = waveform.at(t, waves[f"q{amplifier}"], t_taken) > supply / 2
                errors += stored != read_one

    # largest bit-line drop in the second evaluation, and its restore at the
    # start of that evaluation to within 50 mV of vdda
    t_start = waveform.cross(t, waves["p1"], supply / 2, "fall", 1)
    t_end = waveform.cross(t, waves["p1"], supply / 2, "fall", 2)
    drop = 0.0
    restored = t_start
    for cell in range(SELECTS * AMPLIFIERS):
        for line in (f"bl{cell}", f"blb{cell}"):
            high, _ = waveform.maximum(t, waves[line], t_start, t_end)
            low, _ = waveform.minimum(t, waves[line], t_start, t_end)
            drop = max(drop, high - low)
            level = waves["vdd"] - waves[line]
            if waveform.at(t, level, t_start) > RESTORED:
                try:
                    back = waveform.cross(t, level, RESTORED, "fall", after=t_start)
                except waveform.MeasureError:
                    back = t_end
                restored = max(restored, back)

    return {
        "select_overlap_ns": pair_overlap * 1e9,
        "wl_overlap_ns": wl_overlap * 1e9,
        "select_gap_ns": gap * 1e9,
        "split_dl_min_mv": split_dl * 1e3,
        "bl_drop_max_mv": drop * 1e3,
        "t_restore_ns": (restored - t_start) * 1e9,
        "read_errors": float(errors),
    }


if __name__ == "__main__":
    waveform.main(measure)
