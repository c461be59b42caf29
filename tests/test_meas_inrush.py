# ------------------------------------------------------------------------------
# test_meas_inrush.py   In-rush figures on known waveforms
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import meas_inrush  # noqa: E402
import waveform  # noqa: E402

NS = 1e-9
UA = 1e-6
T = np.arange(0, 230.01, 0.05) * NS
VDD = 1.8


def pwl(*points):
    times = np.array([p[0] for p in points]) * NS
    values = np.array([p[1] for p in points])
    return np.interp(T, times, values)


def step(at, high, rising=True, width=0.2):
    start, end = (0.0, high) if rising else (high, 0.0)
    return pwl((0, start), (at, start), (at + width, end), (230, end))


def waves(phase1=40, step_two=15, reference=150):
    return waveform.Waves({
        "time": T,
        "vdd": np.full_like(T, VDD),
        "p1": step(20, VDD) - step(200, VDD),
        "ia": pwl((0, 0), (20, 0), (22, phase1), (30, 5), (50, 5), (52, step_two), (56, 2), (230, 2)) * UA,
        "ib": pwl((0, 0), (20, 0), (24, reference), (28, 3), (230, 3)) * UA,
        "ph2_a": step(50, VDD),
        "ph2_b": step(21, VDD),
        "supn2_0_a": step(50.5, VDD, rising=False, width=2.0) + step(200, VDD, width=0.1),
        "wl0_a": step(60, VDD),
        "wl0_b": step(30, VDD),
        "vddv_a": pwl((0, 0), (20, 0), (40, 1.7), (52, 1.8), (230, 1.8)),
        "vrep_a": pwl((0, 0), (20, 0), (45, 1.65), (52, 1.8), (230, 1.8)),
    })


def test_nominal():
    figures = meas_inrush.measure(waves())
    assert figures["peak_ratio"] == pytest.approx(40 / 150, rel=1e-3)
    assert figures["peak_two_phase_ua"] == pytest.approx(40, rel=1e-3)
    assert figures["peak_phase2_ua"] == pytest.approx(150, rel=1e-3)
    assert figures["phase1_peak_ua"] == pytest.approx(40, rel=1e-3)
    assert figures["phase2_step_ua"] == pytest.approx(15, rel=1e-3)
    assert figures["peak_after_ph2_ns"] == pytest.approx(22 - 50.1, abs=0.05)
    assert figures["vddv_ph2"] == pytest.approx(1.7 + 0.1 * 10.1 / 12, abs=1e-3)
    assert figures["vrep_ph2"] == pytest.approx(1.65 + 0.15 * 5.1 / 7, abs=1e-3)
    assert figures["supn2_fall_ns"] == pytest.approx(1.6, abs=0.01)
    assert figures["supn2_rise_ns"] == pytest.approx(0.08, abs=0.005)


def test_peak_in_phase_two():
    figures = meas_inrush.measure(waves(phase1=15, step_two=40))
    assert figures["peak_two_phase_ua"] == pytest.approx(40, rel=1e-3)
    assert figures["peak_after_ph2_ns"] == pytest.approx(52 - 50.1, abs=0.05)
    assert figures["phase1_peak_ua"] == pytest.approx(15, rel=1e-3)


def test_ratio_follows_the_reference():
    low = meas_inrush.measure(waves(reference=80))
    high = meas_inrush.measure(waves(reference=160))
    assert low["peak_ratio"] == pytest.approx(0.5, rel=1e-3)
    assert high["peak_ratio"] == pytest.approx(0.25, rel=1e-3)


def test_missing_vector_raises():
    data = waves()
    del data["ib"]
    with pytest.raises(waveform.MeasureError):
        meas_inrush.measure(data)


def test_dead_reference_raises():
    data = waves()
    data["ib"] = -np.abs(data["ib"])
    with pytest.raises(waveform.MeasureError):
        meas_inrush.measure(data)


def test_wordline_that_never_opens_raises():
    data = waves()
    data["wl0_a"] = np.zeros_like(T)
    with pytest.raises(waveform.MeasureError):
        meas_inrush.measure(data)
