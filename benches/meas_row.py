#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# meas_row.py   Cycle, order, replica split and energy of one row
# ------------------------------------------------------------------------------
import meas_read
import waveform

CELLS = 16
AMPLIFIERS = 4
READS = 4
DECIDED = 0.1
BLOCKS = ("array", "replica", "read", "drivers")


def edge(waves, name, kind, number):
    supply = waves["vdd"][0]
    return waveform.cross(waves.time, waves[name], supply / 2, kind, number)


def last_split(waves, prefix, supply, start, end):
    """Moment the last of sixteen cells splits by more than half its supply, or end."""
    t = waves.time
    latest = start
    for cell in range(CELLS):
        split = abs(waves[f"{prefix}_data{cell}"] - waves[f"{prefix}_datan{cell}"])
        try:
            moment = waveform.cross(t, split - waves[supply] / 2, 0.0, "rise", after=start)
        except waveform.MeasureError:
            moment = end
        latest = max(latest, moment)
    return latest


def measure(waves):
    t = waves.time
    supply = waves["vdd"][0]
    analog = waves["vdda"][0]

    # the second evaluation runs from the first fall of p1 to the second
    t_start = edge(waves, "p1", "fall", 1)
    t_end = edge(waves, "p1", "fall", 2)
    t_read4 = edge(waves, "sae", "fall", 2 * READS)
    t_phase1 = waveform.cross(t, waves["supn1"], supply / 2, "fall", after=t_start)
    t_phase2 = waveform.cross(t, waves["supn2"], supply / 2, "fall", after=t_start)
    t_ph2 = waveform.cross(t, waves["ph2"], supply / 2, "rise", after=t_start)
    t_wl_en = waveform.cross(t, waves["wl_en"], supply / 2, "rise", after=t_start)
    t_wl = waveform.cross(t, waves["wl"], supply / 2, "rise", after=t_start)
    in_order = t_start < t_phase1 < t_ph2 and t_phase1 < t_phase2 < t_wl and t_ph2 < t_wl_en
    vrep_ph2 = waveform.at(t, waves["vrep"], t_ph2)

    # Replica cells at ph2, and the moment the last of them split. A split
    # under 0.1 V counts as undecided even while vrep is still near 0 V.
    unsplit = 0
    split_min = float("inf")
    for cell in range(CELLS):
        split = abs(waves[f"rep_data{cell}"] - waves[f"rep_datan{cell}"])
        split_ph2 = waveform.at(t, split, t_ph2)
        unsplit += split_ph2 < max(vrep_ph2 / 2, DECIDED)
        split_min = min(split_min, split_ph2)
    t_decided = last_split(waves, "rep", "vrep", t_phase1, t_end)

    # row 0's own cells split on row 0's supply, which runs ahead of vrep
    vddv0_ph2 = waveform.at(t, waves["vddv0"], t_ph2)
    t_row_decided = last_split(waves, "row", "vddv0", t_phase1, t_end)

    # split at the sense amplifiers' inputs when sae rises, second evaluation
    split_dl = float("inf")
    for read in range(READS):
        t_sense = edge(waves, "sae", "rise", READS + read + 1)
        for amplifier in range(AMPLIFIERS):
            dl = waveform.at(t, waves[f"dl{amplifier}"], t_sense)
            dlb = waveform.at(t, waves[f"dlb{amplifier}"], t_sense)
            split_dl = min(split_dl, abs(dl - dlb))


    figures = {
        "t_cycle_ns": (t_read4 - t_start) * 1e9,
        "in_order": float(in_order),
        "ph1_to_ph2_ns": (t_ph2 - t_phase1) * 1e9,
        "ph2_to_wl_ns": (t_wl - t_ph2) * 1e9,
        "decision_to_ph2_ns": (t_ph2 - t_decided) * 1e9,
        "vddv_rep_ph2": vrep_ph2,
        "headroom_mv": (analog - vrep_ph2) * 1e3,
        "vddv_rep_wl_en": waveform.at(t, waves["vrep"], t_wl_en),
        "v_decision_rep": waveform.at(t, waves["vrep"], t_decided),
        "trip_margin_mv": (vrep_ph2 - waveform.at(t, waves["vrep"], t_decided)) * 1e3,
        "vddv_row0_ph2": vddv0_ph2,
        "v_decision_row0": waveform.at(t, waves["vddv0"], t_row_decided),
        "row_margin_mv": (vddv0_ph2 - waveform.at(t, waves["vddv0"], t_row_decided)) * 1e3,
        "replica_unsplit": float(unsplit),
        "replica_split_min_mv": split_min * 1e3,
        "split_dl_min_mv": split_dl * 1e3,
        "select_overlap_ns": meas_read.overlap(waves) * 1e9,
    }

    # energy by block over the second evaluation, fJ a bit
    total = 0.0
    for block in BLOCKS:
        rail = supply if block == "drivers" else analog
        energy = -waveform.integral(t, waves[f"i_{block}"], t_start, t_end) * rail * 1e15 / CELLS
        figures[f"e_{block}_fj"] = energy
        total += energy
    figures["fj_per_bit"] = total
    return figures


if __name__ == "__main__":
    waveform.main(measure, load=waveform.read_run)
