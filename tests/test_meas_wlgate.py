# ------------------------------------------------------------------------------
# test_meas_wlgate.py   Wordline gating figures on known waveforms
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import meas_wlgate  # noqa: E402
import waveform  # noqa: E402

NS = 1e-9
T = np.arange(0, 100.01, 0.05) * NS
VDD = 1.8


def step(at, rising=True):
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    return np.interp(T, np.array([0, at, at + 0.2, 100]) * NS, [start, start, end, end])


def waves(wl=63.0, ph2=60.2, st=40.0):
    return waveform.Waves({
        "time": T,
        "vdd": np.full_like(T, VDD),
        "p1": step(20),
        "det_st": step(st),
        "det_lo": step(60),
        "supn2_rep": step(61, rising=False),
        "wl0": np.zeros_like(T) if wl is None else step(wl),
        "ph2": step(ph2),
        "wl_en": step(wl - 0.5) if wl is not None else np.zeros_like(T),
    })


def test_nominal():
    figures = meas_wlgate.measure(waves())
    assert figures["wl_after_ph2_ns"] == pytest.approx(2.8, abs=0.01)
    assert figures["wl_early_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["st_to_ph2_ns"] == pytest.approx(20.2, abs=0.01)


def test_wordline_before_ph2():
    figures = meas_wlgate.measure(waves(wl=45))
    assert figures["wl_after_ph2_ns"] == pytest.approx(45 - 60.2, abs=0.01)
    assert figures["wl_early_mv"] == pytest.approx(VDD * 1e3, rel=1e-3)


def test_wordline_that_never_opens_reads_long():
    figures = meas_wlgate.measure(waves(wl=None))
    assert figures["wl_after_ph2_ns"] == pytest.approx(100 - 60.3, abs=0.01)


def test_missing_vector_raises():
    data = waves()
    del data["ph2"]
    with pytest.raises(waveform.MeasureError):
        meas_wlgate.measure(data)


def test_ph2_that_never_rises_raises():
    data = waves()
    data["ph2"] = np.zeros_like(T)
    with pytest.raises(waveform.MeasureError):
        meas_wlgate.measure(data)
