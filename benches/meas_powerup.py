#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# meas_powerup.py   Detector trips against the replica's decision
# ------------------------------------------------------------------------------
import waveform

CELLS = 16
DECIDED = 0.1
POWERUPS = 3
LATER = (2, 3)


def split_time(t, data, datan, vrep, start):
    """First moment after start at which abs(data - datan) exceeds vrep/2, or None."""
    excess = abs(data - datan) - vrep / 2
    try:
        return waveform.cross(t, excess, 0.0, "rise", after=start)
    except waveform.MeasureError:
        return None


def trip(t, out, level, start, stop):
    """First rise of a detector output between start and stop, or None."""
    try:
        moment = waveform.cross(t, out, level, "rise", after=start)
    except waveform.MeasureError:
        return None
    return moment if moment < stop else None


def powerup(waves, start, stop):
    """Figures of the power-up whose phase I starts at start and that ends by stop."""
    t = waves.time
    half = waves["vdd"][0] / 2
    vdda = waves["vdda"][0]
    vrep = waves["vrep"]

    # a missing ph2 reads as a wait to the end of the power-up with no headroom
    t_ph2 = trip(t, waves["ph2"], half, start, stop)
    if t_ph2 is None:
        t_ph2, v_ph2 = stop, vdda
    else:
        v_ph2 = waveform.at(t, vrep, t_ph2)

    # decision: the last replica cell to split by more than vrep/2
    unsplit = 0
    split_min = float("inf")
    t_decision = start
    for cell in range(CELLS):
        data, datan = waves[f"data{cell}"], waves[f"datan{cell}"]
        split = abs(waveform.at(t, data, t_ph2) - waveform.at(t, datan, t_ph2))
        split_min = min(split_min, split)
        # a split under 0.1 V is undecided even while vrep is near 0 V
        if split < max(waveform.at(t, vrep, t_ph2) / 2, DECIDED):
            unsplit += 1
        t_split = split_time(t, data, datan, vrep, start)
        t_decision = max(t_decision, stop if t_split is None or t_split > stop else t_split)
    v_decision = waveform.at(t, vrep, t_decision)

    t_lo = trip(t, waves["det_lo"], vdda / 2, start, stop)
    t_st = trip(t, waves["det_st"], vdda / 2, start, stop)
    v_lo = vdda if t_lo is None else waveform.at(t, vrep, t_lo)
    v_st = vdda if t_st is None else waveform.at(t, vrep, t_st)

    return {
        "t_det_lo": t_lo,
        "headroom_mv": (vdda - v_ph2) * 1e3,
        "decision_to_ph2_ns": (t_ph2 - t_decision) * 1e9,
        "phase1_to_ph2_ns": (t_ph2 - start) * 1e9,
        "v_decision": v_decision,
        "v_det_lo": v_lo,
        "trip_margin_mv": (v_ph2 - v_decision) * 1e3,
        "v_det_st": v_st,
        "st_margin_mv": (v_st - v_lo) * 1e3,
        "replica_unsplit": unsplit,
        "replica_split_min_mv": split_min * 1e3,
    }


WORST = {
    "headroom_mv": min,
    "decision_to_ph2_ns": max,
    "phase1_to_ph2_ns": max,
    "v_decision": max,
    "v_det_lo": min,
    "trip_margin_mv": min,
    "v_det_st": min,
    "st_margin_mv": min,
    "replica_unsplit": max,
    "replica_split_min_mv": min,
}


def measure(waves):
    t = waves.time
    half = waves["vdd"][0] / 2
    vdda = waves["vdda"][0]

    # three power-ups, then the replica supply dips and climbs slowly
    starts = [waveform.cross(t, waves["supn1_rep"], half, "fall", number) for number in range(1, POWERUPS + 1)]
    t_dip = waveform.cross(t, waves["vdda_rep"], vdda / 2, "fall", after=starts[-1])
    t_ramp = waveform.cross(t, waves["vdda_rep"], vdda / 2, "rise", after=t_dip)
    stops = starts[1:] + [t_dip]
    runs = [powerup(waves, start, stop) for start, stop in zip(starts, stops)]

    # slow ramp through phase II, ph2 still latched
    t_lo = waveform.cross(t, waves["det_lo"], vdda / 2, "rise", after=t_ramp)
    v_lo_ramp = waveform.at(t, waves["vrep"], t_lo)

    later = [runs[number - 1] for number in LATER]
    figures = {name: pick(run[name] for run in later) for name, pick in WORST.items()}
    # the trip must lie within the bound of the slow-ramp trip on either side
    figures["trip_offset_mv"] = max(abs(run["v_det_lo"] - v_lo_ramp) for run in later) * 1e3

    # lag behind the static trip, and the replica's slope there
    lags, slopes = [], []
    for number in LATER:
        start, stop = starts[number - 1], stops[number - 1]
        t_static = waveform.cross(t, waves["vrep"], v_lo_ramp, "rise", after=start)
        if t_static > stop:
            raise waveform.MeasureError(f"vrep never reached the static trip in power-up {number}")
        t_trip = runs[number - 1]["t_det_lo"]
        lags.append(((stop if t_trip is None else t_trip) - t_static) * 1e9)
        step = 0.25e-9
        rise = waveform.at(t, waves["vrep"], t_static + step) - waveform.at(t, waves["vrep"], t_static - step)
        slopes.append(rise / (2 * step) * 1e-6)
    figures["trip_lag_ns"] = max(lags)
    figures["vrep_slope_mv_ns"] = max(slopes)
    figures["trip_repeat_mv"] = abs(later[1]["v_det_lo"] - later[0]["v_det_lo"]) * 1e3
    # the first power-up starts from the operating point, the state of a long
    # idle, and every evaluation must start both detectors from one state
    for name, key in (("trip_alike_mv", "v_det_lo"), ("st_alike_mv", "v_det_st")):
        trips = [run[key] for run in runs]
        figures[name] = (max(trips) - min(trips)) * 1e3
    figures["v_det_lo_ramp"] = v_lo_ramp
    figures["v_det_lo_first"] = runs[0]["v_det_lo"]
    figures["trip_margin_first_mv"] = runs[0]["trip_margin_mv"]
    return figures


if __name__ == "__main__":
    waveform.main(measure)
