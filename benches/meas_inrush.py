#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# meas_inrush.py   Power-up peak current, two-phase against phase II alone
# ------------------------------------------------------------------------------
import waveform


def fall_time(t, value, supply, after):
    start = waveform.cross(t, value, 0.9 * supply, "fall", after=after)
    return waveform.cross(t, value, 0.1 * supply, "fall", after=start) - start


def rise_time(t, value, supply, after):
    start = waveform.cross(t, value, 0.1 * supply, "rise", after=after)
    return waveform.cross(t, value, 0.9 * supply, "rise", after=start) - start


def measure(waves):
    t = waves.time
    supply = waves["vdd"][0]
    half = supply / 2
    t_p1 = waveform.cross(t, waves["p1"], half, "rise")

    # peaks from p1 rising to the end of the power-up (the wordline rising)
    t_wl_a = waveform.cross(t, waves["wl0_a"], half, "rise", after=t_p1)
    t_wl_b = waveform.cross(t, waves["wl0_b"], half, "rise", after=t_p1)
    peak_a, t_peak_a = waveform.maximum(t, waves["ia"], t_p1, t_wl_a)
    peak_b, _ = waveform.maximum(t, waves["ib"], t_p1, t_wl_b)
    if peak_b <= 0:
        raise waveform.MeasureError("no phase II current")

    # each phase of the two-phase run on its own
    t_ph2 = waveform.cross(t, waves["ph2_a"], half, "rise", after=t_p1)
    phase1, _ = waveform.maximum(t, waves["ia"], t_p1, t_ph2)
    phase2, _ = waveform.maximum(t, waves["ia"], t_ph2, t_wl_a)

    return {
        "peak_ratio": peak_a / peak_b,
        "peak_two_phase_ua": peak_a * 1e6,
        "peak_phase2_ua": peak_b * 1e6,
        "peak_after_ph2_ns": (t_peak_a - t_ph2) * 1e9,
        "phase1_peak_ua": phase1 * 1e6,
        "phase2_step_ua": phase2 * 1e6,
        "vddv_ph2": waveform.at(t, waves["vddv_a"], t_ph2),
        "vrep_ph2": waveform.at(t, waves["vrep_a"], t_ph2),
        "supn2_fall_ns": fall_time(t, waves["supn2_0_a"], supply, t_ph2) * 1e9,
        "supn2_rise_ns": rise_time(t, waves["supn2_0_a"], supply, t_wl_a) * 1e9,
    }


if __name__ == "__main__":
    waveform.main(measure)
