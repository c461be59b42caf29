#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# meas_offset.py   Sense amplifier offset from a slow input ramp
# ------------------------------------------------------------------------------
import numpy as np

import waveform

AMPLIFIERS = 32
RAMP_START = 20e-9


def offset(waves, amplifier, fires):
    """Input difference at the sae rise that first latches q = 1.

    An amplifier that never flips inside the ramp reads as the ramp's end,
    so that an offset out of range fails on offset_max_mv.
    """
    t = waves.time
    supply = waves["vdd"][0]
    q = waves[f"q{amplifier}"]
    before = fires[fires <= RAMP_START + 2e-9]
    if len(before) == 0:
        raise waveform.MeasureError("no sae before the ramp")
    if waveform.at(t, q, RAMP_START) > supply / 2:
        return waveform.at(t, waves["vd"], RAMP_START), True
    try:
        t_flip = waveform.cross(t, q, supply / 2, "rise", after=RAMP_START)
    except waveform.MeasureError:
        return waveform.at(t, waves["vd"], t[-1]), True
    fired = fires[fires < t_flip]
    return waveform.at(t, waves["vd"], fired[-1]), False


def measure(waves):
    t = waves.time
    supply = waves["vdd"][0]
    fires = waveform.crossings(t, waves["sae"], supply / 2, "rise")
    if len(fires) < 100:
        raise waveform.MeasureError(f"{len(fires)} sae pulses only")

    offsets, outside = [], 0
    for amplifier in range(AMPLIFIERS):
        value, clipped = offset(waves, amplifier, fires)
        offsets.append(value)
        outside += clipped
    offsets = np.array(offsets) * 1e3
    return {
        "offset_sigma_mv": float(np.std(offsets, ddof=1)),
        "offset_mean_mv": float(np.mean(offsets)),
        "offset_max_mv": float(np.max(np.abs(offsets))),
        "offset_outside": float(outside),
    }


if __name__ == "__main__":
    waveform.main(measure)
