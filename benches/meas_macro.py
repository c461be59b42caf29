#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# meas_macro.py   Read errors and ones of raw reads of whole rows
# ------------------------------------------------------------------------------
import re

import waveform

COLUMNS = 16
KEY_DELAY = 15e-9
ROW_NAME = re.compile(r"^row(\d+)_split0$")


def rows_read(waves):
    """Row numbers in the order the host reads them (ascending)."""
    rows = sorted(int(match.group(1)) for match in map(ROW_NAME.match, waves) if match)
    if not rows:
        raise waveform.MeasureError("no row was written")
    return rows


def measure(waves, bitmap=None):
    t = waves.time
    half = waves["vdd"][0] / 2
    read_errors = ones = cells = missing = 0
    split_min = float("inf")
    resolve = []
    rows = rows_read(waves)
    evaluations = len(waveform.crossings(t, waves["p1"], half, "fall"))
    if evaluations > len(rows):
        raise waveform.MeasureError(f"{evaluations} evaluations but {len(rows)} rows written")

    # The cells' states are taken as p1 falls, while the row is still at full
    # supply, and the key bits 15 ns after the host saw ready.
    for number, row in enumerate(rows, start=1):
        try:
            t_rise = waveform.cross(t, waves["p1"], half, "rise", number)
            t_settled = waveform.cross(t, waves["p1"], half, "fall", number)
            t_key = waveform.cross(t, waves["ready"], half, "rise", number) + KEY_DELAY
            waveform.at(t, waves["p1"], t_key)
        except waveform.MeasureError:
            missing += 1
            read_errors += COLUMNS
            continue
        bits = ""
        for column in range(COLUMNS):
            trace = waves[f"row{row}_split{column}"]
            split = waveform.at(t, trace, t_settled)
            # the cell has resolved once its split passes half the supply
            t_resolved = waveform.cross(t, abs(trace) - half, 0.0, "rise", after=t_rise)
            if t_resolved > t_settled:
                raise waveform.MeasureError(f"row {row} cell {column} resolved only after p1 fell")
            resolve.append(t_resolved - t_rise)
            state = split > 0
            read = waveform.at(t, waves[f"key{column}"], t_key) > half
            read_errors += state != read
            ones += state
            cells += 1
            split_min = min(split_min, abs(split))
            bits += "1" if state else "0"
        if bitmap is not None:
            bitmap.append((row, bits))

    if cells == 0:
        raise waveform.MeasureError("no evaluation completed")
    return {
        "read_errors": float(read_errors),
        "ones_pct": 100.0 * ones / cells,
        "missing_reads": float(missing),
        "split_min_mv": split_min * 1e3,
        "t_run_us": t[-1] * 1e6,
        "resolve_mean_ns": 1e9 * sum(resolve) / len(resolve),
    }


def main():
    bitmap = []

    def measure_and_map(waves):
        figures = measure(waves, bitmap)
        with open(waveform.run_folder() / "bitmap.txt", "w") as stream:
            for row, bits in bitmap:
                print(f"bitmap row{row} {bits}", file=stream)
        return figures

    waveform.main(measure_and_map, load=waveform.read_run)

if __name__ == "__main__":
    main()
