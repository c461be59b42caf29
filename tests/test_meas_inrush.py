# ------------------------------------------------------------------------------
# test_meas_inrush.py   In-rush figures on known waveforms
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import meas_inrush
import waveform
from pwl import grid, pwl, waves

NS = 1e-9
UA = 1e-6
VDD = 1.8
T = grid(40 * NS, step=1e-12)


def two_phase(edge_one=40, dc_one=20, edge_two=30, time=T):
    return waves(
        time, vdd=VDD,
        selb=pwl(time, [(0, VDD), (6 * NS, VDD), (6.05 * NS, 0)]),
        ph2g=pwl(time, [(0, 0), (30 * NS, 0), (30.05 * NS, VDD)]),
        supn1=pwl(time, [(0, VDD), (6.2 * NS, VDD), (6.3 * NS, 0)]),
        supn2=pwl(time, [(0, VDD), (30.2 * NS, VDD), (31.2 * NS, 0)]),
        vddv=pwl(time, [(0, 0), (6.2 * NS, 0), (20 * NS, 1.7), (30 * NS, 1.79), (40 * NS, 1.8)]),
        irow=pwl(time, [(0, 0), (6.2 * NS, 0), (6.25 * NS, edge_one * UA), (6.5 * NS, 10 * UA),
                        (10 * NS, dc_one * UA), (14 * NS, 2 * UA), (30.2 * NS, 2 * UA),
                        (30.6 * NS, edge_two * UA), (32 * NS, 1 * UA), (40 * NS, 1 * UA)]),
    )


def phase2(reference=100):
    return waves(
        T, vdd=VDD,
        selb=pwl(T, [(0, VDD), (6 * NS, VDD), (6.05 * NS, 0)]),
        ph2g=VDD,
        supn1=VDD,
        supn2=pwl(T, [(0, VDD), (6.2 * NS, VDD), (7.2 * NS, 0)]),
        vddv=pwl(T, [(0, 0), (6.2 * NS, 0), (9 * NS, 1.8), (40 * NS, 1.8)]),
        irow=pwl(T, [(0, 0), (6.2 * NS, 0), (7 * NS, reference * UA), (9 * NS, 1 * UA), (40 * NS, 1 * UA)]),
    )


def runs(**options):
    reference = options.pop("reference", 100)
    return {"two_phase": two_phase(**options), "phase2": phase2(reference)}


def test_nominal():
    figures = meas_inrush.measure(runs())
    assert figures["peak_ratio"] == pytest.approx(0.40, rel=1e-3)
    assert figures["edge_ratio"] == pytest.approx(0.40, rel=1e-3)
    assert figures["peak_two_phase_ua"] == pytest.approx(40, rel=1e-3)
    assert figures["peak_phase2_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["phase1_edge_ua"] == pytest.approx(40, rel=1e-3)
    assert figures["phase2_edge_ua"] == pytest.approx(30, rel=1e-3)
    assert figures["peak_after_ph2_ns"] == pytest.approx(6.25 - 30.025, abs=0.01)
    assert figures["vddv_ph2"] == pytest.approx(1.79 + 0.01 * 0.025 / 10, abs=1e-3)
    assert figures["supn1_fall_ns"] == pytest.approx(0.08, abs=0.002)
    assert figures["supn2_fall_ns"] == pytest.approx(0.8, abs=0.002)


def test_worst_edge_in_both_orders():
    first = meas_inrush.measure(runs(edge_one=45, edge_two=25))
    second = meas_inrush.measure(runs(edge_one=25, edge_two=45))
    assert first["edge_ratio"] == pytest.approx(0.45, rel=1e-3)
    assert second["edge_ratio"] == pytest.approx(0.45, rel=1e-3)
    assert second["peak_after_ph2_ns"] == pytest.approx(0.575, abs=0.01)


def test_peak_between_the_edges_counts_only_in_peak_ratio():
    figures = meas_inrush.measure(runs(edge_one=30, dc_one=60, edge_two=20))
    assert figures["peak_ratio"] == pytest.approx(0.60, rel=1e-3)
    assert figures["edge_ratio"] == pytest.approx(0.30, rel=1e-3)


def test_ratio_follows_the_reference():
    low = meas_inrush.measure(runs(reference=80))
    high = meas_inrush.measure(runs(reference=160))
    assert low["peak_ratio"] == pytest.approx(0.5, rel=1e-3)
    assert high["peak_ratio"] == pytest.approx(0.25, rel=1e-3)


def test_coarse_step_across_an_edge_raises():
    data = runs()
    data["two_phase"] = two_phase(time=grid(40 * NS, step=10e-12))
    with pytest.raises(waveform.MeasureError, match="time step"):
        meas_inrush.measure(data)


def test_missing_vector_raises():
    data = runs()
    del data["phase2"]["irow"]
    with pytest.raises(waveform.MeasureError):
        meas_inrush.measure(data)


def test_dead_reference_raises():
    data = runs()
    data["phase2"]["irow"] = -np.abs(data["phase2"]["irow"])
    with pytest.raises(waveform.MeasureError):
        meas_inrush.measure(data)


def test_gate_that_never_falls_raises():
    data = runs()
    data["two_phase"]["supn2"] = np.full_like(T, VDD)
    with pytest.raises(waveform.MeasureError):
        meas_inrush.measure(data)


def test_missing_run_file_raises(tmp_path):
    with pytest.raises(waveform.MeasureError, match="no waveform file"):
        meas_inrush.load(tmp_path)
