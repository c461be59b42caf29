# ------------------------------------------------------------------------------
# test_meas_read.py   Known-answer tests of the read measurement
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import meas_read
import waveform
from pwl import grid, pulses, pwl, waves

SUPPLY = 1.8
STOP = 400e-9
# two evaluations; read r of evaluation e selects at READ0 + e * EVAL + 20 r ns
READ0 = 100e-9
EVAL = 160e-9
CELL_ONES = [1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 1, 0]


def select_times(evaluation, read):
    start = READ0 + evaluation * EVAL + read * 20e-9
    return start, start + 10e-9


def bench(overlap=0.0, wl_late=0.0, weak=None, wrong=None, order=(0, 1, 2, 3), restore=1.0):
    """Selects of 10 ns each 20 ns, sae in the second half of each select, the
    wordline closed 10 ns before the first select of an evaluation or wl_late
    after that; every split at dl is 200 mV unless weak gives (amplifier,
    read, mV); wrong gives (evaluation, amplifier, read) of a q read wrongly."""
    t = grid(STOP, 0.02e-9)
    vectors = {"vdd": SUPPLY}
    vectors["p1"] = pulses(t, 0, SUPPLY, [50e-9, 190e-9, 210e-9, 350e-9])
    sae_edges = []
    select_edges = {select: [] for select in range(4)}
    for evaluation in range(2):
        for read in range(4):
            start, stop = select_times(evaluation, read)
            select = order[read]
            extra = overlap if read == 2 else 0.0
            select_edges[select] += [start - extra, stop]
            sae_edges += [start + 5e-9, stop]
    vectors["sae"] = pulses(t, 0, SUPPLY, sae_edges)
    wordline = []
    for evaluation in range(2):
        first, _ = select_times(evaluation, 0)
        wordline += [first - 40e-9, first - 10e-9 + (wl_late if evaluation == 1 else 0.0)]
    vectors["wl"] = pulses(t, 0, SUPPLY, wordline)
    for select in range(4):
        vectors[f"sel{select}"] = SUPPLY - pulses(t, 0, SUPPLY, sorted(select_edges[select]))

    for amplifier in range(4):
        dl = np.full_like(t, SUPPLY)
        dlb = np.full_like(t, SUPPLY)
        q = np.zeros_like(t)
        for evaluation in range(2):
            for read in range(4):
                start, stop = select_times(evaluation, read)
                cell = 4 * amplifier + read
                split = 0.2
                if weak and weak[:2] == (amplifier, read):
                    split = weak[2] * 1e-3
                inside = (t >= start) & (t < stop)
                low = dl if CELL_ONES[cell] == 0 else dlb
                low[inside] = SUPPLY - split
                bit = CELL_ONES[cell]
                if wrong == (evaluation, amplifier, read):
                    bit = 1 - bit
                q[t >= start + 5.5e-9] = bit * SUPPLY
        vectors[f"dl{amplifier}"] = dl
        vectors[f"dlb{amplifier}"] = dlb
        vectors[f"q{amplifier}"] = q
    for cell in range(16):
        one = CELL_ONES[cell] * SUPPLY
        vectors[f"data{cell}"] = pwl(t, [(0, 0), (60e-9, one)])
        vectors[f"datan{cell}"] = pwl(t, [(0, 0), (60e-9, SUPPLY - one)])
        # lines fall at 170 and 240 ns and are restored linearly from the p1 fall,
        # back within 50 mV in 1 ns (column 9 in restore ns)
        drop = 0.3 if cell == 6 else 0.25
        back = 190.05e-9 + (restore * 1e-9 if cell == 9 else 1e-9) * drop / (drop - 0.05)
        for name, low in (("bl", 1 - CELL_ONES[cell]), ("blb", CELL_ONES[cell])):
            vectors[f"{name}{cell}"] = pwl(t, [(0, SUPPLY), (170e-9, SUPPLY), (171e-9, SUPPLY - drop * low),
                                               (190.05e-9, SUPPLY - drop * low), (back, SUPPLY), (240e-9, SUPPLY),
                                               (242e-9, SUPPLY - drop * low)])
    return waves(t, **vectors)


def test_clean_reads():
    figures = meas_read.measure(bench())
    assert figures["select_overlap_ns"] == 0
    assert figures["wl_overlap_ns"] == 0
    assert figures["select_gap_ns"] == pytest.approx(10.0, abs=0.05)
    assert figures["split_dl_min_mv"] == pytest.approx(200, abs=1)
    assert figures["bl_drop_max_mv"] == pytest.approx(300, abs=1)
    assert figures["t_restore_ns"] == pytest.approx(1.0, abs=0.02)
    assert figures["read_errors"] == 0


def test_slowest_restore_counts():
    assert meas_read.measure(bench(restore=2.5))["t_restore_ns"] == pytest.approx(2.5, abs=0.02)


def test_two_selects_overlap():
    figures = meas_read.measure(bench(overlap=10.4e-9))
    # the third select starts 0.4 ns before the second ends, in both evaluations
    assert figures["select_overlap_ns"] == pytest.approx(0.8, abs=0.05)
    assert figures["select_gap_ns"] == pytest.approx(-0.4, abs=0.05)


def test_select_with_the_wordline_open():
    # the second evaluation's wordline closes 1.5 ns after its first select
    figures = meas_read.measure(bench(wl_late=11.5e-9))
    assert figures["wl_overlap_ns"] == pytest.approx(1.5, abs=0.05)
    assert figures["select_overlap_ns"] == 0
    assert meas_read.measure(bench(wl_late=9.0e-9))["wl_overlap_ns"] == 0


def test_smallest_split_in_both_orders():
    assert meas_read.measure(bench(weak=(2, 3, 120)))["split_dl_min_mv"] == pytest.approx(120, abs=1)
    assert meas_read.measure(bench(weak=(0, 0, 90)))["split_dl_min_mv"] == pytest.approx(90, abs=1)


def test_wrong_q_is_an_error_either_way():
    assert meas_read.measure(bench(wrong=(1, 1, 2)))["read_errors"] == 1
    assert meas_read.measure(bench(wrong=(0, 3, 0)))["read_errors"] == 1


def test_gray_order_reads_the_same_cells():
    # the measure follows sae, not the select names
    assert meas_read.measure(bench(order=(0, 1, 3, 2)))["read_errors"] == 0


def test_missing_vector_or_edge_fails():
    waves_ = bench()
    del waves_["dlb2"]
    with pytest.raises(waveform.MeasureError):
        meas_read.measure(waves_)
    waves_ = bench()
    del waves_["wl"]
    with pytest.raises(waveform.MeasureError):
        meas_read.measure(waves_)
    waves_ = bench()
    waves_["sae"] = waves_["sae"] * 0
    with pytest.raises(waveform.MeasureError):
        meas_read.measure(waves_)
    waves_ = bench()
    waves_["p1"] = waves_["p1"] * 0 + SUPPLY
    with pytest.raises(waveform.MeasureError):
        meas_read.measure(waves_)
