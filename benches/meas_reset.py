#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# meas_reset.py   Reset time of one row from resolved cells
# ------------------------------------------------------------------------------
import waveform

CELLS = 16
LEVEL = 0.05


def measure(waves):
    t = waves.time
    supply = waves["vdd"][0]
    t_rst = waveform.cross(t, waves["rst"], supply / 2, "rise")
    t_resolved = t_rst - 1e-9

    # last moment any storage node is above 50 mV
    t_last = t_rst
    split_min = float("inf")
    for cell in range(CELLS):
        data, datan = waves[f"data{cell}"], waves[f"datan{cell}"]
        for node in (data, datan):
            t_last = max(t_last, waveform.last_above(t, node, LEVEL, t_rst, open_end=True))
        split = abs(waveform.at(t, data, t_resolved) - waveform.at(t, datan, t_resolved))
        split_min = min(split_min, split)

    return {
        "t_reset_ns": (t_last - t_rst) * 1e9,
        "vddv_resolved": waveform.at(t, waves["vddv"], t_resolved),
        "split_min_mv": split_min * 1e3,
    }


if __name__ == "__main__":
    waveform.main(measure)
