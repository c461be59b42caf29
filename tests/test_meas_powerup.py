# ------------------------------------------------------------------------------
# test_meas_powerup.py   Detector figures on known waveforms
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import meas_powerup  # noqa: E402
import waveform  # noqa: E402

NS = 1e-9
T = np.arange(0, 200.01, 0.05) * NS
VDD = 1.8
VDDA = 1.62


def pwl(*points):
    times = np.array([p[0] for p in points]) * NS
    values = np.array([p[1] for p in points])
    return np.interp(T, times, values)


def edge(at, high, rising=True):
    low_high = (0.0, high) if rising else (high, 0.0)
    return pwl((0, low_high[0]), (at, low_high[0]), (at + 0.2, low_high[1]), (200, low_high[1]))


def vrep():
    # plateau at 1.3 V, then a climb of 8 mV/ns from 60 ns
    return pwl((0, 0), (25, 0), (35, 1.3), (60, 1.3), (100, 1.62), (200, 1.62))


def waves(splits, lo=80, ph2=81, st=90):
    supply = vrep()
    data = {
        "time": T,
        "vdd": np.full_like(T, VDD),
        "vdda": np.full_like(T, VDDA),
        "vrep": supply,
        "supn1_rep": edge(25, VDD, rising=False),
        "det_lo": edge(lo, VDDA),
        "det_st": edge(st, VDDA),
        "ph2": edge(ph2, VDD) if ph2 is not None else np.zeros_like(T),
    }
    for cell, split in enumerate(splits):
        fraction = np.zeros_like(T) if split is None else pwl((0, 0), (split, 0), (split + 1, 1), (200, 1))
        data[f"data{cell}"] = supply * (0.5 + fraction / 2)
        data[f"datan{cell}"] = supply * (0.5 - fraction / 2)
    return waveform.Waves(data)


def splits(last=55, other=45, last_cell=3):
    times = [other - cell * 0.5 for cell in range(16)]
    times[last_cell] = last
    return times


def vrep_at(ns):
    return 1.3 + (ns - 60) / 40 * 0.32 if ns > 60 else 1.3


def test_nominal():
    figures = meas_powerup.measure(waves(splits()))
    assert figures["headroom_mv"] == pytest.approx((VDDA - vrep_at(81.1)) * 1e3, abs=0.2)
    assert figures["decision_to_ph2_ns"] == pytest.approx(81.1 - 55.5, abs=0.05)
    assert figures["v_decision"] == pytest.approx(1.3, abs=1e-3)
    assert figures["trip_margin_mv"] == pytest.approx((vrep_at(80.1) - 1.3) * 1e3, abs=0.2)
    assert figures["v_det_st"] == pytest.approx(vrep_at(90.1), abs=1e-3)
    assert figures["st_margin_mv"] == pytest.approx((vrep_at(90.1) - vrep_at(80.1)) * 1e3, abs=0.2)
    assert figures["replica_unsplit"] == 0
    assert figures["replica_split_min_mv"] == pytest.approx(vrep_at(81.1) * 1e3, abs=0.5)


@pytest.mark.parametrize("last_cell", [0, 15])
def test_last_split_is_the_decision(last_cell):
    early = meas_powerup.measure(waves(splits(last=55, other=45, last_cell=last_cell)))
    late = meas_powerup.measure(waves(splits(last=70, other=45, last_cell=last_cell)))
    assert early["decision_to_ph2_ns"] == pytest.approx(25.6, abs=0.05)
    assert late["decision_to_ph2_ns"] == pytest.approx(81.1 - 70.5, abs=0.05)


def test_det_st_first_gives_negative_margin():
    figures = meas_powerup.measure(waves(splits(), st=70))
    assert figures["st_margin_mv"] < 0


def test_unsplit_cell_is_counted():
    times = splits()
    times[9] = None
    figures = meas_powerup.measure(waves(times))
    assert figures["replica_unsplit"] == 1
    assert figures["decision_to_ph2_ns"] < 0


def test_cell_split_after_ph2_is_counted():
    figures = meas_powerup.measure(waves(splits(last=85)))
    assert figures["replica_unsplit"] == 1
    assert figures["decision_to_ph2_ns"] < 0


def test_missing_ph2_reads_as_long_wait():
    figures = meas_powerup.measure(waves(splits(), ph2=None))
    assert figures["headroom_mv"] == 0
    assert figures["decision_to_ph2_ns"] == pytest.approx(200 - 55.5, abs=0.05)


def test_missing_vector_raises():
    data = waves(splits())
    del data["datan7"]
    with pytest.raises(waveform.MeasureError):
        meas_powerup.measure(data)


def test_detector_that_never_trips_raises():
    data = waves(splits())
    data["det_lo"] = np.zeros_like(T)
    with pytest.raises(waveform.MeasureError):
        meas_powerup.measure(data)
