# ------------------------------------------------------------------------------
# test_meas_macro.py   Known-answer tests of the macro read measurement
# ------------------------------------------------------------------------------
import pytest

import meas_macro
import waveform
from pwl import grid, pwl, pulses, waves

PERIOD = 100e-9
SUPPLY = 1.8


def patterns(rows):
    return {row: format((0x1234 * (row + 1)) & 0xFFFF, "016b") for row in rows}


def run(rows, read=None, skip=(), late=None):
    """Raw reads of rows in order, one every 100 ns; read gives the bits the
    host captured for each row (default: the cells' states). An evaluation
    listed in skip never raises ready."""
    truth = patterns(rows)
    read = read or truth
    t = grid(PERIOD * (len(rows) + 1), step=0.5e-9)
    p1_edges, ready_edges = [], []
    keys = {bit: [(0.0, 0.0)] for bit in range(16)}
    vectors = {"vdd": SUPPLY}
    for number, row in enumerate(rows):
        start = number * PERIOD
        p1_edges += [start + 10e-9, start + 60e-9]
        if number not in skip:
            ready_edges += [start + 70e-9, start + 80e-9]
        for bit in range(16):
            level = SUPPLY * int(read[row][bit])
            keys[bit] += [(start + 64e-9, keys[bit][-1][1]), (start + 65e-9, level)]
            state = truth[row][bit] == "1"
            lag = (late or {}).get(row, 0.0)
            top = max(start + 62e-9, start + 26e-9 + lag)
            high = pwl(t, [(0, 0), (start + 20e-9 + lag, 0), (start + 25e-9 + lag, SUPPLY), (top, SUPPLY),
                           (top + 1e-9, 0)])
            low = 0 * t
            vectors[f"row{row}_split{bit}"] = high - low if state else low - high
    vectors["p1"] = pulses(t, 0, SUPPLY, p1_edges)
    vectors["ready"] = pulses(t, 0, SUPPLY, ready_edges)
    for bit in range(16):
        vectors[f"key{bit}"] = pwl(t, keys[bit])
    return waves(t, **vectors), truth


def test_clean_run_of_all_rows():
    waves_, truth = run(list(range(16)))
    bitmap = []
    figures = meas_macro.measure(waves_, bitmap)
    ones = sum(bits.count("1") for bits in truth.values())
    assert figures["read_errors"] == 0
    assert figures["missing_reads"] == 0
    assert figures["ones_pct"] == pytest.approx(100 * ones / 256)
    assert figures["split_min_mv"] == pytest.approx(1800, abs=1)
    assert bitmap == [(row, truth[row]) for row in range(16)]


def test_errors_counted_in_first_and_last_row():
    truth = patterns([0, 15])
    for row in (0, 15):
        wrong = dict(truth)
        wrong[row] = "".join("1" if bit == "0" else "0" for bit in truth[row][:3]) + truth[row][3:]
        waves_, _ = run([0, 15], read=wrong)
        assert meas_macro.measure(waves_)["read_errors"] == 3


def test_inverted_read_is_all_errors():
    truth = patterns([0, 15])
    inverted = {row: "".join("1" if bit == "0" else "0" for bit in bits) for row, bits in truth.items()}
    waves_, _ = run([0, 15], read=inverted)
    assert meas_macro.measure(waves_)["read_errors"] == 32


def test_missing_evaluation_counts_its_bits():
    waves_, _ = run([0, 15], skip=(1,))
    figures = meas_macro.measure(waves_)
    assert figures["missing_reads"] == 1
    assert figures["read_errors"] == 16


def test_missing_vector_fails():
    waves_, _ = run([0, 15])
    del waves_["key9"]
    with pytest.raises(waveform.MeasureError):
        meas_macro.measure(waves_)


def test_no_row_fails():
    waves_, _ = run([0])
    for name in [name for name in waves_ if name.startswith("row")]:
        del waves_[name]
    with pytest.raises(waveform.MeasureError):
        meas_macro.measure(waves_)


def test_main_reads_one_file_a_row(tmp_path, monkeypatch, capsys):
    from pwl import write

    waves_, truth = run([0, 15])
    common = {name: waves_[name] for name in ("time", "vdd", "p1", "ready")}
    common.update({f"key{bit}": waves_[f"key{bit}"] for bit in range(16)})
    write(tmp_path / "waves.txt", common)
    for row in (0, 15):
        part = {"time": waves_.time}
        part.update({f"row{row}_split{bit}": waves_[f"row{row}_split{bit}"] for bit in range(16)})
        write(tmp_path / f"row{row}.txt", part)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    meas_macro.main()
    assert "read_errors = 0" in capsys.readouterr().out
    assert (tmp_path / "bitmap.txt").read_text() == f"bitmap row0 {truth[0]}\nbitmap row15 {truth[15]}\n"
    (tmp_path / "row15.txt").unlink()
    with pytest.raises(SystemExit):
        meas_macro.main()


def test_resolve_time_is_the_mean_from_p1():
    # p1 passes half the supply 10.25 ns into each period and the splits pass
    # 0.9 V at 22.5 ns
    waves_, _ = run([0, 15])
    assert meas_macro.measure(waves_)["resolve_mean_ns"] == pytest.approx(12.25, abs=0.05)
    for late in ({0: 10e-9}, {15: 10e-9}):
        waves_, _ = run([0, 15], late=late)
        assert meas_macro.measure(waves_)["resolve_mean_ns"] == pytest.approx(17.25, abs=0.05)


def test_unresolved_cell_fails():
    waves_, _ = run([0, 15], late={15: 38e-9})
    with pytest.raises(waveform.MeasureError):
        meas_macro.measure(waves_)
