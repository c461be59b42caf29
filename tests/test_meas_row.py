# ------------------------------------------------------------------------------
# test_meas_row.py   Known-answer tests of the row measurement
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import meas_row
import waveform
from pwl import grid, pulses, pwl, waves

SUPPLY = 1.8
NS = 1e-9

# Second evaluation: p1 falls at 200 ns and 360 ns, and sae falls for the
# fourth time in it at 345 ns. Each edge takes 0.1 ns, so a crossing at half
# swing lies 0.05 ns after the time named here.
TIMES = {"start": 200, "phase1": 236, "ph2": 262, "phase2": 263, "wl_en": 263.5, "wl": 264, "end": 360}
SAE_RISES = [80, 90, 100, 110, 310, 320, 330, 340]


def selects(t, overlap=0.0):
    """Active-low selects, one about each sae rise; overlap stretches select 2
    into select 3 by that many ns."""
    vectors = {f"sel{select}": SUPPLY + 0 * t for select in range(4)}
    for rise in SAE_RISES:
        select = (SAE_RISES.index(rise)) % 4
        on, off = (rise - 3) * NS, (rise + 3) * NS
        if select == 2:
            off += overlap * NS
        vectors[f"sel{select}"] = np.minimum(vectors[f"sel{select}"], pulses(t, SUPPLY, 0, [on, off]))
    return vectors


def row(times=TIMES, currents=(-10e-6, -5e-6, -20e-6, -30e-6), decided=250, dl_split=0.3, split_cell=None, overlap=0.0,
        row_decided=245, row_late_cell=None):
    t = grid(400 * NS, step=0.1 * NS)
    at = {name: value * NS for name, value in times.items()}
    vectors = {"vdd": SUPPLY, "vdda": SUPPLY}
    vectors["p1"] = pulses(t, 0, SUPPLY, [10 * NS, at["start"], 205 * NS, at["end"]])
    vectors["sae"] = pulses(t, 0, SUPPLY, [edge for rise in SAE_RISES for edge in (rise * NS, (rise + 5) * NS)])
    vectors["supn1"] = pulses(t, SUPPLY, 0, [20 * NS, 150 * NS, at["phase1"], at["end"]])
    vectors["supn2"] = pulses(t, SUPPLY, 0, [40 * NS, 150 * NS, at["phase2"], at["end"]])
    vectors["ph2"] = pulses(t, 0, SUPPLY, [39 * NS, 200 * NS, at["ph2"], at["end"]])
    vectors["wl_en"] = pulses(t, 0, SUPPLY, [41 * NS, 200 * NS, at["wl_en"], at["end"]])
    vectors["wl"] = pulses(t, 0, SUPPLY, [42 * NS, 200 * NS, at["wl"], at["end"]])
    vectors["vrep"] = pwl(t, [(0, 0), (at["start"], 0), (at["phase1"], 0), (at["ph2"], 1.7), (at["ph2"] + NS, SUPPLY)])

    def split_cells(prefix, supply, finishes):
        """Cells that split linearly from 5 ns into phase I and cross supply/2 at their finish (ns)."""
        for cell, finish in enumerate(finishes):
            half = np.interp(finish * NS, t, vectors[supply]) / 2
            vectors[f"{prefix}_data{cell}"] = pwl(t, [(0, 0), (at["phase1"] + 5 * NS, 0), (finish * NS, half),
                                                       ((finish + 1) * NS, SUPPLY)])
            vectors[f"{prefix}_datan{cell}"] = 0 * t

    # replica cells cross vrep/2 at 'decided' ns, or 8 ns later for split_cell
    split_cells("rep", "vrep", [decided + (8 if cell == split_cell else 0) for cell in range(16)])

    # row 0's supply reaches 1.79 V at ph2; its cells cross vddv0/2 at
    # 'row_decided' ns, or 20 ns later for row_late_cell
    vectors["vddv0"] = pwl(t, [(0, 0), (at["start"], 0), (at["phase1"], 0), (at["phase1"] + 10 * NS, 1.5),
                                (at["ph2"], 1.79), (at["ph2"] + NS, SUPPLY)])
    split_cells("row", "vddv0", [row_decided + (20 if cell == row_late_cell else 0) for cell in range(16)])

    for amplifier in range(4):
        vectors[f"dl{amplifier}"] = SUPPLY + 0 * t
        vectors[f"dlb{amplifier}"] = SUPPLY - dl_split * (1 + amplifier) + 0 * t
    vectors.update(selects(t, overlap))
    for block, current in zip(meas_row.BLOCKS, currents):
        vectors[f"i_{block}"] = current
    return waves(t, **vectors)


def test_known_timing_and_order():
    figures = meas_row.measure(row())
    assert figures["t_cycle_ns"] == pytest.approx(145.0, abs=0.01)
    assert figures["in_order"] == 1
    assert figures["ph1_to_ph2_ns"] == pytest.approx(26, abs=0.01)
    assert figures["ph2_to_wl_ns"] == pytest.approx(2, abs=0.01)
    assert figures["vddv_rep_ph2"] == pytest.approx(1.705, abs=1e-3)
    assert figures["headroom_mv"] == pytest.approx(95, abs=1)
    assert figures["decision_to_ph2_ns"] == pytest.approx(12.05, abs=0.01)
    assert figures["replica_unsplit"] == 0
    assert figures["select_overlap_ns"] == 0


def test_swapped_phases_are_out_of_order():
    swapped = dict(TIMES, phase1=263, phase2=236)
    assert meas_row.measure(row(swapped))["in_order"] == 0
    early_wl = dict(TIMES, wl=262.5, ph2=262, phase2=263)
    assert meas_row.measure(row(early_wl))["in_order"] == 0


def test_last_replica_cell_sets_the_decision():
    assert meas_row.measure(row(split_cell=3))["decision_to_ph2_ns"] == pytest.approx(4.05, abs=0.01)
    assert meas_row.measure(row(split_cell=14))["decision_to_ph2_ns"] == pytest.approx(4.05, abs=0.01)


def test_unsplit_cells_counted():
    figures = meas_row.measure(row(decided=270, split_cell=None))
    assert figures["replica_unsplit"] == 16
    assert figures["decision_to_ph2_ns"] == pytest.approx(-7.95, abs=0.01)


def test_smallest_split_at_dl():
    assert meas_row.measure(row(dl_split=0.2))["split_dl_min_mv"] == pytest.approx(200, abs=0.5)


def test_energy_by_block():
    figures = meas_row.measure(row())
    span = 160 * NS
    for block, current in zip(meas_row.BLOCKS, (10e-6, 5e-6, 20e-6, 30e-6)):
        assert figures[f"e_{block}_fj"] == pytest.approx(current * span * SUPPLY * 1e15 / 16, rel=1e-3)
    assert figures["fj_per_bit"] == pytest.approx(65e-6 * span * SUPPLY * 1e15 / 16, rel=1e-3)
    returned = meas_row.measure(row(currents=(10e-6, 5e-6, 20e-6, 30e-6)))
    assert returned["fj_per_bit"] == pytest.approx(-figures["fj_per_bit"], rel=1e-6)


def test_missing_vector_or_read_fails():
    waves_ = row()
    del waves_["i_read"]
    with pytest.raises(waveform.MeasureError):
        meas_row.measure(waves_)
    waves_ = row()
    waves_["sae"] = pulses(waves_.time, 0, SUPPLY, [80 * NS, 85 * NS])
    with pytest.raises(waveform.MeasureError):
        meas_row.measure(waves_)


def test_select_overlap():
    # select 2 held 7 ns longer overlaps select 3 by 3 ns in each evaluation
    assert meas_row.measure(row(overlap=7.0))["select_overlap_ns"] == pytest.approx(6.0, abs=0.02)
    # 4 ns longer ends as select 3 starts; 5 ns longer overlaps it by 1 ns in
    # each evaluation
    assert meas_row.measure(row(overlap=4.0))["select_overlap_ns"] == pytest.approx(0.0, abs=0.02)
    assert meas_row.measure(row(overlap=5.0))["select_overlap_ns"] == pytest.approx(2.0, abs=0.02)


def test_ph2_at_phase1_start_is_out_of_order_and_unsplit():
    # ph2 latched 1 ns before phase I, with the replica still at 0 V
    early = dict(TIMES, ph2=235, phase2=237, wl_en=237.5, wl=238)
    figures = meas_row.measure(row(early))
    assert figures["in_order"] == 0
    assert figures["replica_unsplit"] == 16


def vddv0_at(ns):
    return float(np.interp(ns, [0, 236, 246, 262, 263], [0, 0, 1.5, 1.79, SUPPLY]))


def vrep_at(ns):
    return float(np.interp(ns, [0, 236, 262, 263], [0, 0, 1.7, SUPPLY]))


def test_row_and_replica_margins():
    figures = meas_row.measure(row())
    assert figures["vddv_row0_ph2"] == pytest.approx(vddv0_at(262.05), abs=2e-3)
    assert figures["v_decision_row0"] == pytest.approx(vddv0_at(245), abs=2e-3)
    assert figures["row_margin_mv"] == pytest.approx((vddv0_at(262.05) - vddv0_at(245)) * 1e3, abs=2)
    assert figures["v_decision_rep"] == pytest.approx(vrep_at(250), abs=2e-3)
    assert figures["trip_margin_mv"] == pytest.approx((vrep_at(262.05) - vrep_at(250)) * 1e3, abs=2)


def test_row_cell_split_after_ph2_gives_negative_margin():
    figures = meas_row.measure(row(row_late_cell=7))
    assert figures["v_decision_row0"] > figures["vddv_row0_ph2"]
    assert figures["row_margin_mv"] < 0
