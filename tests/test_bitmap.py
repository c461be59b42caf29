# ------------------------------------------------------------------------------
# test_bitmap.py   Known-answer tests of the bitmap printer
# ------------------------------------------------------------------------------
import pytest

from bitmap import read_run, render

FIGURES = "read_errors = 0\nones_pct = 50.78125\nmissing_reads = 0\nsplit_min_mv = 1612.5\nt_run_us = 3.21\n"


def log_with(rows, figures=FIGURES):
    return "".join(f"bitmap xmac.xarr.xr{index} {bits}\n" for index, bits in enumerate(rows)) + figures


def test_known_map():
    rows = ["1" * 16 if index % 2 else "0" * 16 for index in range(16)]
    rows[3] = "1000000000000001"
    read_rows, figures = read_run(log_with(rows))
    assert read_rows == rows
    assert figures["ones_pct"] == 50.78125
    text = render(read_rows, figures)
    assert "  3  #..............#" in text
    assert "ones 114 of 256" in text


def test_row_order_kept():
    rows = [format(1 << index, "016b") for index in range(16)]
    assert read_run(log_with(rows))[0] == rows
    assert read_run(log_with(rows[::-1]))[0] == rows[::-1]


def test_missing_row_fails():
    rows = ["0" * 16] * 15
    with pytest.raises(ValueError):
        read_run(log_with(rows))


def test_garbled_row_fails():
    rows = ["0" * 16] * 16
    rows[7] = "01x0000000000000"
    with pytest.raises(ValueError):
        read_run(log_with(rows))


def test_short_row_fails():
    rows = ["0" * 16] * 16
    rows[0] = "0" * 15
    with pytest.raises(ValueError):
        read_run(log_with(rows))


def test_missing_figure_fails():
    rows = ["0" * 16] * 16
    with pytest.raises(ValueError):
        read_run(log_with(rows, FIGURES.replace("read_errors = 0\n", "")))
