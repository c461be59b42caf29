#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# meas_inrush.py   Row power-up peak current, two-phase against phase II alone
# ------------------------------------------------------------------------------
import numpy as np

import waveform

# Each gate edge runs from the gate leaving 90 % of vdd to EDGE_TAIL after it
# passes 10 %, and must be resolved to MAX_STEP at least.
EDGE_TAIL = 1e-9
MAX_STEP = 5e-12


def edge(t, gate, supply, after):
    """Start and end of a gate's fall, with its tail, and its 90 to 10 % fall time."""
    start = waveform.cross(t, gate, 0.9 * supply, "fall", after=after)
    fall = waveform.cross(t, gate, 0.1 * supply, "fall", after=start) - start
    stop = start + fall + EDGE_TAIL
    if stop > t[-1]:
        raise waveform.MeasureError("run ends inside a gate edge")
    inside = (t >= start) & (t <= stop)
    step = np.max(np.diff(t[inside])) if np.count_nonzero(inside) > 1 else np.inf
    if step > MAX_STEP:
        raise waveform.MeasureError(f"time step {step * 1e12:.1f} ps across a gate edge")
    return start, stop, fall


def measure(runs):
    two, alone = runs["two_phase"], runs["phase2"]
    t = two.time
    supply = two["vdd"][0]
    half = supply / 2

    # reference: phase II alone, from selb falling to the end
    t_alone = waveform.cross(alone.time, alone["selb"], half, "fall")
    reference, _ = waveform.maximum(alone.time, alone["irow"], t_alone, alone.time[-1])
    if reference <= 0:
        raise waveform.MeasureError("no phase II current")

    # the reference's own gate edge must be resolved too
    edge(alone.time, alone["supn2"], supply, t_alone)

    # two-phase run, whole and by gate edge
    t_sel = waveform.cross(t, two["selb"], half, "fall")
    t_ph2 = waveform.cross(t, two["ph2g"], half, "rise", after=t_sel)
    peak, t_peak = waveform.maximum(t, two["irow"], t_sel, t[-1])
    start1, stop1, fall1 = edge(t, two["supn1"], supply, t_sel)
    start2, stop2, fall2 = edge(t, two["supn2"], supply, t_ph2)
    if stop1 > start2:
        raise waveform.MeasureError("phase II edge starts inside the phase I edge")
    phase1_edge, _ = waveform.maximum(t, two["irow"], start1, stop1)
    phase2_edge, _ = waveform.maximum(t, two["irow"], start2, stop2)

    return {
        "peak_ratio": peak / reference,
        "edge_ratio": max(phase1_edge, phase2_edge) / reference,
        "peak_two_phase_ua": peak * 1e6,
        "peak_phase2_ua": reference * 1e6,
        "phase1_edge_ua": phase1_edge * 1e6,
        "phase2_edge_ua": phase2_edge * 1e6,
        "peak_after_ph2_ns": (t_peak - t_ph2) * 1e9,
        "vddv_ph2": waveform.at(t, two["vddv"], t_ph2),
        "supn1_fall_ns": fall1 * 1e9,
        "supn2_fall_ns": fall2 * 1e9,
    }


def load(folder):
    return {run: waveform.read(folder / f"waves_{run}.txt") for run in ("two_phase", "phase2")}


if __name__ == "__main__":
    waveform.main(measure, load)
