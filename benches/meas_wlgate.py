#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# meas_wlgate.py   Wordline rise against ph2 with det_st first
# ------------------------------------------------------------------------------
import waveform


def measure(waves):
    t = waves.time
    half = waves["vdd"][0] / 2
    t_p1 = waveform.cross(t, waves["p1"], half, "rise")
    t_st = waveform.cross(t, waves["det_st"], half, "rise", after=t_p1)
    t_ph2 = waveform.cross(t, waves["ph2"], half, "rise", after=t_p1)

    # a wordline that never opens reads as a wait to the end of the run
    try:
        t_wl = waveform.cross(t, waves["wl0"], half, "rise", after=t_p1)
    except waveform.MeasureError:
        t_wl = float(t[-1])

    early, _ = waveform.maximum(t, waves["wl0"], t_p1, t_ph2)
    return {
        "wl_after_ph2_ns": (t_wl - t_ph2) * 1e9,
        "wl_early_mv": early * 1e3,
        "st_to_ph2_ns": (t_ph2 - t_st) * 1e9,
    }


if __name__ == "__main__":
    waveform.main(measure)
