# ------------------------------------------------------------------------------
# test_meas_reset.py   Known-answer tests of the reset measurement
# ------------------------------------------------------------------------------
import pytest

import meas_reset
import waveform
from pwl import grid, pwl, pulses, waves

T_RST = 150e-9


def row(slow_cell=None, slow_node="data", fall_ns=2.0, supply=1.8):
    """Cells resolved to alternate states; each high node falls linearly from
    rst (crossing vdd/2 at 150 ns) to 0 V, crossing 50 mV at 1 ns, the slow one
    at fall_ns."""
    t = grid(200e-9)
    vectors = {"vdd": supply, "rst": pulses(t, 0, supply, [T_RST - 0.05e-9])}
    vectors["vddv"] = pwl(t, [(0, 0), (40e-9, supply), (T_RST, supply), (T_RST + 2e-9, 0)])
    for cell in range(16):
        crossing = fall_ns if cell == slow_cell else 1.0
        # 1.8 V falling to 0 V, crossing 50 mV at 'crossing' ns after rst
        stop = T_RST + crossing * 1e-9 * supply / (supply - 0.05)
        high = pwl(t, [(0, 0), (40e-9, supply), (T_RST, supply), (stop, 0)])
        low = pwl(t, [(0, 0), (T_RST, 0)])
        one = cell % 2 == 0
        data, datan = (high, low) if one else (low, high)
        if cell == slow_cell and slow_node == "datan":
            data, datan = datan, data
        vectors[f"data{cell}"] = data
        vectors[f"datan{cell}"] = datan
    return waves(t, **vectors)


def test_known_reset_time():
    figures = meas_reset.measure(row())
    assert figures["t_reset_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["split_min_mv"] == pytest.approx(1800, abs=1)
    assert figures["vddv_resolved"] == pytest.approx(1.8, abs=1e-3)


def test_slowest_node_sets_the_time_in_both_orders():
    assert meas_reset.measure(row(slow_cell=3, fall_ns=2.0))["t_reset_ns"] == pytest.approx(2.0, abs=0.01)
    assert meas_reset.measure(row(slow_cell=12, slow_node="datan", fall_ns=4.0))["t_reset_ns"] == pytest.approx(4.0, abs=0.01)


def test_node_that_never_clears_fails_the_row():
    waves_ = row()
    waves_["datan5"] = waves_["datan5"] * 0 + 0.3
    assert meas_reset.measure(waves_)["t_reset_ns"] > 40


def test_unresolved_cell_shows_in_the_split():
    waves_ = row()
    waves_["datan2"] = waves_["data2"] - 0.2
    assert meas_reset.measure(waves_)["split_min_mv"] == pytest.approx(200, abs=1)


def test_missing_vector_or_edge_fails():
    waves_ = row()
    del waves_["data7"]
    with pytest.raises(waveform.MeasureError):
        meas_reset.measure(waves_)
    waves_ = row()
    waves_["rst"] = waves_["rst"] * 0
    with pytest.raises(waveform.MeasureError):
        meas_reset.measure(waves_)
