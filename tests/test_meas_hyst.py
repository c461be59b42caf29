# ------------------------------------------------------------------------------
# test_meas_hyst.py   Detector thresholds on known waveforms
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import meas_hyst
import waveform

NS = 1e-9
VDDA = 1.62
T = np.arange(0, 7000.01, 1.0) * NS


def pwl(*points):
    times = np.array([p[0] for p in points]) * NS
    values = np.array([p[1] for p in points])
    return np.interp(T, times, values)


def ramp():
    # 0 V to VDDA from 50 ns to 3290 ns, back to 0 V from 3490 ns to 6730 ns
    return pwl((0, 0), (50, 0), (3290, VDDA), (3490, VDDA), (6730, 0), (7000, 0))


def output(vin, rise, fall):
    """High from the moment vin passes rise going up until it passes fall going down."""
    top = int(np.argmax(vin))
    on = np.zeros_like(T)
    up = np.nonzero(vin[:top] >= rise)[0]
    down = np.nonzero(vin[top:] <= fall)[0]
    if len(up):
        on[up[0]:top + (down[0] if len(down) else len(vin) - top)] = VDDA
    return on


def waves(lo=(1.52, 0.80), st=(1.58, 0.85), missing=()):
    vin = ramp()
    data = {"time": T, "vdda": np.full_like(T, VDDA), "in": vin,
            "lo": output(vin, *lo), "st": output(vin, *st)}
    for name in missing:
        del data[name]
    return waveform.Waves(data)


def test_thresholds_read_back():
    figures = meas_hyst.measure(waves())
    assert figures["det_lo_rise_v"] == pytest.approx(1.52, abs=2e-3)
    assert figures["det_lo_fall_v"] == pytest.approx(0.80, abs=2e-3)
    assert figures["det_st_rise_v"] == pytest.approx(1.58, abs=2e-3)
    assert figures["det_st_fall_v"] == pytest.approx(0.85, abs=2e-3)
    assert figures["det_lo_below_vdda_mv"] == pytest.approx(100, abs=2)
    assert figures["det_lo_hysteresis_mv"] == pytest.approx(720, abs=3)
    assert figures["rise_order_mv"] == pytest.approx(60, abs=3)


def test_detectors_not_swapped():
    figures = meas_hyst.measure(waves(lo=(1.40, 0.70), st=(1.60, 0.90)))
    assert figures["det_lo_rise_v"] == pytest.approx(1.40, abs=2e-3)
    assert figures["det_st_fall_v"] == pytest.approx(0.90, abs=2e-3)


def test_order_sign():
    figures = meas_hyst.measure(waves(lo=(1.58, 0.8), st=(1.50, 0.8)))
    assert figures["rise_order_mv"] == pytest.approx(-80, abs=3)


def test_never_tripped_fails():
    with pytest.raises(waveform.MeasureError):
        meas_hyst.measure(waves(lo=(1.7, 0.8)))


def test_never_released_fails():
    with pytest.raises(waveform.MeasureError):
        meas_hyst.measure(waves(st=(1.58, -0.1)))


def test_missing_vector_fails():
    with pytest.raises(waveform.MeasureError):
        meas_hyst.measure(waves(missing=("st",)))
