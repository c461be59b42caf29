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
T = np.arange(0, 1200.01, 0.05) * NS
VDD = 1.8
VDDA = 1.62
PLATEAU = 1.3
SLOPE = 8e-3
RESETS = [150, 300]
STARTS = [25, 175, 325]
DIP = (450, 470, 500, 530, 1130)


def pwl(*points):
    times = np.array([p[0] for p in points]) * NS
    values = np.array([p[1] for p in points])
    return np.interp(T, times, values)


def pulses(edges, high):
    """High from each (rise, fall) pair to the next, a fall of None holds to the end."""
    out = np.zeros_like(T)
    for rise, fall in edges:
        if rise is None:
            continue
        on = T >= rise * NS
        if fall is not None:
            on &= T < fall * NS
        out[on] = high
    return out


def vrep_in(start, ns):
    """Replica supply in a power-up that starts at start: plateau, then a climb of 8 mV/ns."""
    if ns < start:
        return 0.0
    if ns < start + 10:
        return PLATEAU * (ns - start) / 10
    if ns < start + 35:
        return PLATEAU
    return min(VDDA, PLATEAU + (ns - start - 35) * SLOPE)


def vdda_rep():
    return pwl((0, VDDA), (DIP[0], VDDA), (DIP[1], 0), (DIP[2], 0), (DIP[3], VDDA - 0.3), (DIP[4], VDDA), (1200, VDDA))


def vrep():
    ns = T / NS
    supply = vdda_rep()
    values = np.zeros_like(T)
    for index, start in enumerate(STARTS):
        stop = RESETS[index] if index < len(RESETS) else 1200
        inside = (ns >= start) & (ns < stop)
        values[inside] = [min(vrep_in(start, x), s) for x, s in zip(ns[inside], supply[inside])]
    return values


def vrep_at(start, ns):
    return vrep_in(start, ns)


def ramp_time(volts):
    """Moment the slow ramp reaches volts."""
    return DIP[3] + (volts - (VDDA - 0.3)) / 0.3 * (DIP[4] - DIP[3])


def waves(lo=(62, 62, 62), ph2=(1, 1, 1), st=(70, 70, 70), splits=None, ramp_trip=1.50):
    """lo and st are trip times after each start, ph2 the delay after det_lo (None: never)."""
    supply = vrep()
    lo_edges, ph2_edges, st_edges = [], [], []
    for index, start in enumerate(STARTS):
        stop = RESETS[index] + 1 if index < len(RESETS) else DIP[0] + 10
        lo_edges.append((None if lo[index] is None else start + lo[index], stop))
        st_edges.append((start + st[index], stop))
        if ph2[index] is not None and lo[index] is not None:
            ph2_edges.append((start + lo[index] + ph2[index], RESETS[index] if index < len(RESETS) else None))
    if ramp_trip is not None:
        lo_edges.append((ramp_time(ramp_trip), None))
        st_edges.append((ramp_time(VDDA - 0.01), None))
    data = {
        "time": T,
        "vdd": np.full_like(T, VDD),
        "vdda": np.full_like(T, VDDA),
        "vdda_rep": vdda_rep(),
        "vrep": supply,
        "supn1_rep": VDD - pulses([(s, r) for s, r in zip(STARTS, RESETS + [None])], VDD),
        "det_lo": pulses(lo_edges, VDDA),
        "det_st": pulses(st_edges, VDDA),
        "ph2": pulses(ph2_edges, VDD),
    }
    splits = splits or [[30 - cell * 0.5 for cell in range(16)] for _ in STARTS]
    for cell in range(16):
        fraction = np.zeros_like(T)
        for index, start in enumerate(STARTS):
            stop = RESETS[index] if index < len(RESETS) else 1200
            split = splits[index][cell]
            if split is not None:
                fraction = np.maximum(fraction, pwl((0, 0), (start + split, 0), (start + split + 1, 1), (1200, 1)) * (T < stop * NS))
        data[f"data{cell}"] = supply * (0.5 + fraction / 2)
        data[f"datan{cell}"] = supply * (0.5 - fraction / 2)
    return waveform.Waves(data)


def test_nominal():
    figures = meas_powerup.measure(waves())
    start = STARTS[1]
    assert figures["headroom_mv"] == pytest.approx((VDDA - vrep_at(start, start + 63)) * 1e3, abs=0.2)
    assert figures["decision_to_ph2_ns"] == pytest.approx(63 - 30.5, abs=0.05)
    assert figures["v_decision"] == pytest.approx(PLATEAU, abs=1e-3)
    assert figures["trip_margin_mv"] == pytest.approx((vrep_at(start, start + 63) - PLATEAU) * 1e3, abs=0.2)
    assert figures["v_det_lo"] == pytest.approx(vrep_at(start, start + 62), abs=1e-3)
    assert figures["st_margin_mv"] == pytest.approx((vrep_at(start, start + 70) - vrep_at(start, start + 62)) * 1e3, abs=0.2)
    assert figures["replica_unsplit"] == 0
    assert figures["v_det_lo_ramp"] == pytest.approx(1.50, abs=1e-3)
    assert figures["trip_offset_mv"] == pytest.approx((vrep_at(start, start + 62) - 1.50) * 1e3, abs=0.5)
    assert figures["trip_repeat_mv"] == pytest.approx(0, abs=0.1)
    assert figures["vrep_slope_mv_ns"] == pytest.approx(SLOPE * 1e3, abs=0.1)
    static = start + 35 + (1.50 - PLATEAU) / SLOPE
    assert figures["trip_lag_ns"] == pytest.approx(start + 62 - static, abs=0.05)


def test_first_power_up_kept_apart():
    figures = meas_powerup.measure(waves(lo=(55, 62, 62)))
    assert figures["v_det_lo_first"] == pytest.approx(vrep_at(STARTS[0], STARTS[0] + 55), abs=1e-3)
    assert figures["v_det_lo"] == pytest.approx(vrep_at(STARTS[1], STARTS[1] + 62), abs=1e-3)
    assert figures["trip_margin_first_mv"] < figures["trip_margin_mv"]


def test_first_power_up_sets_alike():
    figures = meas_powerup.measure(waves(lo=(55, 62, 62)))
    first = vrep_at(STARTS[0], STARTS[0] + 55)
    later = vrep_at(STARTS[1], STARTS[1] + 62)
    assert figures["trip_alike_mv"] == pytest.approx(abs(later - first) * 1e3, abs=0.5)
    assert figures["st_alike_mv"] == pytest.approx(0, abs=0.5)


def test_later_trip_that_moves_is_repeatability():
    figures = meas_powerup.measure(waves(lo=(62, 60, 62)))
    assert figures["trip_repeat_mv"] == pytest.approx(2 * SLOPE * 1e3, abs=0.2)
    assert figures["v_det_lo"] == pytest.approx(vrep_at(STARTS[1], STARTS[1] + 60), abs=1e-3)
    assert figures["trip_offset_mv"] == pytest.approx((vrep_at(STARTS[2], STARTS[2] + 62) - 1.50) * 1e3, abs=0.5)


def test_ramp_trip_sets_offset():
    low = meas_powerup.measure(waves(ramp_trip=1.45))
    high = meas_powerup.measure(waves(ramp_trip=1.55))
    trip = vrep_at(STARTS[1], STARTS[1] + 62)
    assert 1.45 < trip < 1.55
    assert low["trip_offset_mv"] == pytest.approx((trip - 1.45) * 1e3, abs=0.5)
    assert high["trip_offset_mv"] == pytest.approx((1.55 - trip) * 1e3, abs=0.5)
    assert high["trip_lag_ns"] < low["trip_lag_ns"]


def test_trip_before_the_ramp_trip_counts_its_size():
    start = STARTS[1]
    trip = vrep_at(start, start + 62)
    early = meas_powerup.measure(waves(ramp_trip=trip + 0.030))
    assert early["trip_offset_mv"] == pytest.approx(30, abs=0.5)


def test_det_st_first_gives_negative_margin():
    figures = meas_powerup.measure(waves(st=(70, 50, 70)))
    assert figures["st_margin_mv"] < 0


def test_unsplit_cell_is_counted():
    splits = [[30 - cell * 0.5 for cell in range(16)] for _ in STARTS]
    splits[1][9] = None
    splits[2][9] = None
    figures = meas_powerup.measure(waves(splits=splits))
    assert figures["replica_unsplit"] == 1
    assert figures["decision_to_ph2_ns"] < 0


def test_missing_ph2_reads_as_long_wait():
    figures = meas_powerup.measure(waves(ph2=(1, None, 1)))
    assert figures["headroom_mv"] == 0
    assert figures["decision_to_ph2_ns"] == pytest.approx(STARTS[2] - STARTS[1] - 30.5, abs=0.05)


def test_later_power_up_without_trip_reads_as_vdda():
    figures = meas_powerup.measure(waves(lo=(62, None, 62)))
    assert figures["trip_offset_mv"] == pytest.approx((VDDA - 1.50) * 1e3, abs=0.5)


def test_no_trip_on_slow_ramp_raises():
    with pytest.raises(waveform.MeasureError):
        meas_powerup.measure(waves(ramp_trip=None))


def test_missing_vector_raises():
    data = waves()
    del data["datan7"]
    with pytest.raises(waveform.MeasureError):
        meas_powerup.measure(data)
