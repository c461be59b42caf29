#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# meas_hyst.py   Rising and falling thresholds of the detectors
# ------------------------------------------------------------------------------
import numpy as np

import waveform

DETECTORS = {"lo": "det_lo", "st": "det_st"}


def thresholds(t, vin, out, vdda):
    """Input voltage at the output's rising and at its falling edge."""
    t_top = float(t[np.argmax(vin)])
    t_rise = waveform.cross(t, out, vdda / 2, "rise")
    if t_rise > t_top:
        raise waveform.MeasureError("output rose after the input had turned back")
    t_fall = waveform.cross(t, out, vdda / 2, "fall", after=t_rise)
    if t_fall < t_top:
        raise waveform.MeasureError("output fell while the input was still rising")
    return waveform.at(t, vin, t_rise), waveform.at(t, vin, t_fall)


def measure(waves):
    t = waves.time
    vdda = waves["vdda"][0]
    vin = waves["in"]
    figures = {}
    for net, name in DETECTORS.items():
        rise, fall = thresholds(t, vin, waves[net], vdda)
        figures[f"{name}_rise_v"] = rise
        figures[f"{name}_fall_v"] = fall
        figures[f"{name}_below_vdda_mv"] = (vdda - rise) * 1e3
        figures[f"{name}_hysteresis_mv"] = (rise - fall) * 1e3
    figures["rise_order_mv"] = (figures["det_st_rise_v"] - figures["det_lo_rise_v"]) * 1e3
    return figures


if __name__ == "__main__":
    waveform.main(measure)
