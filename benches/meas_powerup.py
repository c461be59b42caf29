#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# meas_powerup.py   Detector trips against the replica's decision
# ------------------------------------------------------------------------------
import waveform

CELLS = 16
DECIDED = 0.1


def split_time(t, data, datan, vrep, start):
    """First moment after start at which abs(data - datan) exceeds vrep/2, or None."""
    excess = abs(data - datan) - vrep / 2
    try:
        return waveform.cross(t, excess, 0.0, "rise", after=start)
    except waveform.MeasureError:
        return None


def measure(waves):
    t = waves.time
    half = waves["vdd"][0] / 2
    vdda = waves["vdda"][0]
    vrep = waves["vrep"]
    t_end = float(t[-1])

    t_phase1 = waveform.cross(t, waves["supn1_rep"], half, "fall")
    t_lo = waveform.cross(t, waves["det_lo"], vdda / 2, "rise", after=t_phase1)

    # a missing ph2 reads as a wait to the end of the run with no headroom
    try:
        t_ph2 = waveform.cross(t, waves["ph2"], half, "rise", after=t_phase1)
        headroom = vdda - waveform.at(t, vrep, t_ph2)
    except waveform.MeasureError:
        t_ph2, headroom = t_end, 0.0

    # decision: the last replica cell to split by more than vrep/2
    unsplit = 0
    split_min = float("inf")
    t_decision = t_phase1
    for cell in range(CELLS):
        data, datan = waves[f"data{cell}"], waves[f"datan{cell}"]
        split = abs(waveform.at(t, data, t_ph2) - waveform.at(t, datan, t_ph2))
        split_min = min(split_min, split)
        # a split under 0.1 V is undecided even while vrep is near 0 V
        if split < max(waveform.at(t, vrep, t_ph2) / 2, DECIDED):
            unsplit += 1
        t_split = split_time(t, data, datan, vrep, t_phase1)
        t_decision = max(t_decision, t_end if t_split is None else t_split)

    v_decision = waveform.at(t, vrep, t_decision)
    v_lo = waveform.at(t, vrep, t_lo)
    t_st = waveform.cross(t, waves["det_st"], vdda / 2, "rise", after=t_phase1)
    v_st = waveform.at(t, vrep, t_st)

    return {
        "headroom_mv": headroom * 1e3,
        "decision_to_ph2_ns": (t_ph2 - t_decision) * 1e9,
        "phase1_to_ph2_ns": (t_ph2 - t_phase1) * 1e9,
        "v_decision": v_decision,
        "v_det_lo": v_lo,
        "trip_margin_mv": (v_lo - v_decision) * 1e3,
        "v_det_st": v_st,
        "st_margin_mv": (v_st - v_lo) * 1e3,
        "replica_unsplit": unsplit,
        "replica_split_min_mv": split_min * 1e3,
    }


if __name__ == "__main__":
    waveform.main(measure)
