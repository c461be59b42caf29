# ------------------------------------------------------------------------------
# test_waveform.py   Known-answer tests of the measurement primitives
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import waveform
from pwl import grid, pwl, waves, write


def ramp():
    t = grid(10e-9)
    return t, pwl(t, [(0, 0), (2e-9, 0), (4e-9, 2.0), (6e-9, 2.0), (8e-9, 0)])


def test_cross_rise_and_fall():
    t, v = ramp()
    assert waveform.cross(t, v, 1.0, "rise") == pytest.approx(3e-9, abs=1e-13)
    assert waveform.cross(t, v, 1.0, "fall") == pytest.approx(7e-9, abs=1e-13)
    assert waveform.cross(t, v, 0.5, "rise") == pytest.approx(2.5e-9, abs=1e-13)


def test_cross_counts_and_after():
    t = grid(10e-9)
    v = pwl(t, [(0, 0), (1e-9, 0), (1.1e-9, 1), (2e-9, 1), (2.1e-9, 0), (5e-9, 0), (5.1e-9, 1)])
    assert waveform.cross(t, v, 0.5, "rise", 2) == pytest.approx(5.05e-9, abs=1e-12)
    assert waveform.cross(t, v, 0.5, "rise", after=3e-9) == pytest.approx(5.05e-9, abs=1e-12)
    with pytest.raises(waveform.MeasureError):
        waveform.cross(t, v, 0.5, "rise", 3)
    with pytest.raises(waveform.MeasureError):
        waveform.cross(t, v, 0.5, "sideways")


def test_integral_and_average():
    t, v = ramp()
    # trapezoid 2 V high: 1 ns rise, 2 ns flat, 2 ns fall, over 0 to 10 ns
    assert waveform.integral(t, v, 0, 10e-9) == pytest.approx(8e-9, rel=1e-9)
    assert waveform.integral(t, v, 4e-9, 6e-9) == pytest.approx(4e-9, rel=1e-9)
    assert waveform.average(t, v, 4e-9, 6e-9) == pytest.approx(2.0)
    assert waveform.integral(t, -v, 0, 10e-9) == pytest.approx(-8e-9, rel=1e-9)
    with pytest.raises(waveform.MeasureError):
        waveform.integral(t, v, 5e-9, 20e-9)


def test_extremes_in_both_orders():
    t = grid(10e-9)
    first = pwl(t, [(0, 0), (2e-9, 0), (3e-9, 5), (4e-9, 0), (6e-9, 0), (7e-9, 3), (8e-9, 0)])
    second = pwl(t, [(0, 0), (2e-9, 0), (3e-9, 3), (4e-9, 0), (6e-9, 0), (7e-9, 5), (8e-9, 0)])
    assert waveform.maximum(t, first, 0, 10e-9) == pytest.approx((5, 3e-9))
    assert waveform.maximum(t, second, 0, 10e-9) == pytest.approx((5, 7e-9))
    assert waveform.minimum(t, -first, 0, 10e-9) == pytest.approx((-5, 3e-9))


def test_last_above():
    t, v = ramp()
    assert waveform.last_above(t, v, 1.0, 0) == pytest.approx(7e-9, abs=1e-13)
    assert waveform.last_above(t, v, 3.0, 1e-9) == pytest.approx(1e-9)
    held = np.ones_like(t)
    assert waveform.last_above(t, held, 0.5, 0, open_end=True) == pytest.approx(t[-1])
    with pytest.raises(waveform.MeasureError):
        waveform.last_above(t, held, 0.5, 0)


def test_read_round_trip(tmp_path):
    t, v = ramp()
    write(tmp_path / "waves.txt", waves(t, **{"v(node)": v, "i(vsupply)": -v}))
    read = waveform.read(tmp_path / "waves.txt")
    assert np.allclose(read["node"], v)
    assert np.allclose(read["i(vsupply)"], -v)
    with pytest.raises(waveform.MeasureError):
        read["absent"]


def test_read_missing_and_garbled(tmp_path):
    with pytest.raises(waveform.MeasureError):
        waveform.read(tmp_path / "none.txt")
    (tmp_path / "short.txt").write_text("time a\n0 1\n1e-9\n")
    with pytest.raises(waveform.MeasureError):
        waveform.read(tmp_path / "short.txt")
    (tmp_path / "text.txt").write_text("time a\n0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(waveform.MeasureError):
        waveform.read(tmp_path / "text.txt")
    (tmp_path / "nan.txt").write_text("time a\n0 1\n1e-9 nan\n2e-9 1\n")
    with pytest.raises(waveform.MeasureError):
        waveform.read(tmp_path / "nan.txt")
    (tmp_path / "notime.txt").write_text("a b\n0 1\n1 2\n2 3\n")
    with pytest.raises(waveform.MeasureError):
        waveform.read(tmp_path / "notime.txt")


def test_report_refuses_non_finite(capsys):
    waveform.report({"a": 1.5})
    assert capsys.readouterr().out == "a = 1.5\n"
    with pytest.raises(waveform.MeasureError):
        waveform.report({"a": float("nan")})


def test_merge_checks_time_points():
    t, v = ramp()
    first = waves(t, a=v)
    second = waves(t, b=-v)
    merged = waveform.merge([first, second])
    assert np.allclose(merged["b"], -v)
    with pytest.raises(waveform.MeasureError):
        waveform.merge([first, waves(t[:-1], b=-v[:-1])])
    with pytest.raises(waveform.MeasureError):
        waveform.merge([first, waves(t, a=v)])
