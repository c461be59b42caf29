# ------------------------------------------------------------------------------
# test_decision.py   Known answers of the decision point
# ------------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import decision  # noqa: E402

TIME = np.linspace(0, 40e-9, 4001)


def cell(onset, sign=1, rate=0.1e9):
    """Nodes at 0.2 V, splitting linearly from onset at rate V/s."""
    split = np.clip((TIME - onset) * rate, 0, None) * sign
    return 0.2 + split / 2, 0.2 - split / 2


def test_point_of_known_cells():
    vddv = TIME / 40e-9 * 1.6
    cells = [cell(20e-9), cell(22e-9, -1), cell(24e-9)]
    point = decision.point(TIME, vddv, [c[0] for c in cells], [c[1] for c in cells], start=10e-9)
    # median cell starts at 22 ns, reaches 20 mV 0.2 ns later and 100 mV 1 ns after onset
    assert point.vddv == pytest.approx(1.6 * 22.2 / 40, abs=2e-3)
    assert point.common == pytest.approx(0.2, abs=1e-6)
    assert point.window == pytest.approx(0.8e-9, rel=1e-2)


def test_window_scales_with_rate():
    vddv = np.full_like(TIME, 1.0)
    slow = decision.point(TIME, vddv, *[[c] for c in cell(20e-9, rate=0.05e9)], start=0)
    fast = decision.point(TIME, vddv, *[[c] for c in cell(20e-9, rate=0.1e9)], start=0)
    assert slow.window == pytest.approx(2 * fast.window, rel=1e-2)


def test_undecided_cell_fails():
    vddv = np.full_like(TIME, 1.0)
    flat = np.full_like(TIME, 0.3)
    with pytest.raises(decision.DecisionError):
        decision.point(TIME, vddv, [flat], [flat], start=0)


def test_garbled_waveforms_fail():
    vddv = np.full_like(TIME, 1.0)
    data, datan = cell(20e-9)
    with pytest.raises(decision.DecisionError):
        decision.point(TIME, vddv[:-1], [data], [datan], start=0)
    with pytest.raises(decision.DecisionError):
        decision.point(TIME[::-1], vddv, [data], [datan], start=0)
    with pytest.raises(decision.DecisionError):
        decision.point(TIME, vddv, [data], [datan], start=50e-9)


def test_saddle_interpolates_each_cell():
    import agree_bench
    import spice
    levels = [0.6, 0.8, 1.0]
    forced = [("decision", 0.8, 0.2, 0.2)] + [(f"saddle_{v:.2f}", 1.8, v, v) for v in levels]
    common = np.zeros((4, 256))
    delta = np.zeros((4, 256))
    common[1:, :] = np.array([[2e-6], [1e-6], [-1e-6]])       # crosses zero at 0.9 V
    delta[1:, :] = np.array([[0.0], [1e-6], [3e-6]])           # 2e-6 A at 0.9 V
    assert agree_bench.saddle_delta(forced, delta, common) == pytest.approx(np.full(256, 2e-6))
    common[1:, 5] = 1e-6
    with pytest.raises(spice.SimulationError):
        agree_bench.saddle_delta(forced, delta, common)


def release_row(carried=(2e-3, -3e-3, 2e-3), grown=(0.5e-3, 0.5e-3, 0.5e-3)):
    """rst falls from 1.8 V between 10 and 10.4 ns; each cell keeps its split, plus a drift by 15 ns."""
    rst = np.interp(TIME, [0, 10e-9, 10.4e-9, 40e-9], [1.8, 1.8, 0.0, 0.0])
    vddv = np.interp(TIME, [0, 11e-9, 20e-9, 40e-9], [0.0, 0.0, 0.9, 1.2])
    data, datan = [], []
    for split, drift in zip(carried, grown):
        s = split * (TIME > 10.2e-9) + drift * np.clip((TIME - 12e-9) / 3e-9, 0, 1)
        data.append(0.1 + s / 2)
        datan.append(0.1 - s / 2)
    return rst, vddv, data, datan


def test_release_window_and_carry():
    rst, vddv, data, datan = release_row(grown=(0, 0, 0))
    found = decision.release(TIME, rst, vddv, data, datan, vdd=1.8, race_vddv=0.45)
    # window from 0.2 ns before rst passes 95 % to 0.5 ns after it passes 1 %
    start, off = 10e-9 + 0.4e-9 * 0.05 - 0.2e-9, 10e-9 + 0.4e-9 * 0.99
    assert found.time[0] == 0
    assert found.time[-1] == pytest.approx(off + 0.5e-9 - start, abs=1e-13)
    assert found.rst[0] == pytest.approx(1.8) and found.rst[-1] == pytest.approx(0)
    assert found.carry == pytest.approx(1.0)


def test_release_carry_by_hand():
    # vddv reaches 0.45 V at 15.5 ns. Splits of 2, -3 and 2 mV have grown to
    # 2.5, -3 and 3 mV. About their means (1/3 and 5/6 mV) the products sum to
    # 172.5/9 mV^2 against 150/9 mV^2 for the release splits alone.
    rst, vddv, data, datan = release_row(grown=(0.5e-3, 0.0, 1e-3))
    found = decision.release(TIME, rst, vddv, data, datan, vdd=1.8, race_vddv=0.45)
    assert found.carry == pytest.approx(1.15, rel=1e-6)


def test_release_carry_ignores_a_shared_drift():
    rst, vddv, data, datan = release_row(grown=(5e-3, 5e-3, 5e-3))
    found = decision.release(TIME, rst, vddv, data, datan, vdd=1.8, race_vddv=0.45)
    assert found.carry == pytest.approx(1.0, rel=1e-6)


def test_release_read_halfway_to_an_early_race():
    rst, vddv, data, datan = release_row()
    vddv = np.interp(TIME, [0, 10.4e-9, 11e-9, 40e-9], [0.0, 0.0, 0.6, 1.2])
    found = decision.release(TIME, rst, vddv, data, datan, vdd=1.8, race_vddv=0.3)
    # rst is off at 10.396 ns and vddv passes 0.3 V at 10.7 ns
    start, off, race = 10e-9 + 0.4e-9 * 0.05 - 0.2e-9, 10e-9 + 0.4e-9 * 0.99, 10.7e-9
    assert found.time[-1] == pytest.approx(off + (race - off) / 2 - start, abs=2e-13)


def test_release_needs_a_falling_rst_and_a_later_race():
    rst, vddv, data, datan = release_row()
    with pytest.raises(decision.DecisionError):
        decision.release(TIME, np.full_like(TIME, 1.8), vddv, data, datan, vdd=1.8, race_vddv=0.45)
    with pytest.raises(decision.DecisionError):
        decision.release(TIME, rst, vddv, data, datan, vdd=1.8, race_vddv=-0.1)
    with pytest.raises(decision.DecisionError):
        decision.release(TIME, rst[:-1], vddv, data, datan, vdd=1.8, race_vddv=0.45)
