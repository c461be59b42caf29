#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# meas_leak.py   Idle leakage of the analog macro by path
# ------------------------------------------------------------------------------
import waveform

ANALOG = ("array", "replica", "read")
START = 1e-6
STOP = 2e-6


def measure(waves):
    t = waves.time
    figures = {}
    for path in ANALOG + ("logic",):
        figures[f"i_{path}_na"] = -waveform.average(t, waves[f"i_{path}"], START, STOP) * 1e9
    figures["i_leak_na"] = sum(figures[f"i_{path}_na"] for path in ANALOG)
    return figures


if __name__ == "__main__":
    waveform.main(measure)
