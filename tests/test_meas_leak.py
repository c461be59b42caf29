# ------------------------------------------------------------------------------
# test_meas_leak.py   Known-answer tests of the leakage measurement
# ------------------------------------------------------------------------------
import pytest

import meas_leak
import waveform
from pwl import grid, pwl, waves


def idle(array=-4e-9, replica=-0.5e-9, read=-1.2e-9, logic=-30e-9):
    t = grid(2e-6, step=1e-9)
    # a start-up transient in the first microsecond must not count
    settle = pwl(t, [(0, -1e-6), (0.5e-6, 0)])
    return waves(t, vdd=1.98, i_array=array + settle, i_replica=replica, i_read=read, i_logic=logic)


def test_known_currents():
    figures = meas_leak.measure(idle())
    assert figures["i_array_na"] == pytest.approx(4.0, rel=1e-6)
    assert figures["i_replica_na"] == pytest.approx(0.5, rel=1e-6)
    assert figures["i_read_na"] == pytest.approx(1.2, rel=1e-6)
    assert figures["i_leak_na"] == pytest.approx(5.7, rel=1e-6)
    assert figures["i_logic_na"] == pytest.approx(30, rel=1e-6)


def test_sign_and_logic_excluded():
    figures = meas_leak.measure(idle(array=4e-9, logic=-1e-6))
    assert figures["i_array_na"] == pytest.approx(-4.0, rel=1e-6)
    assert figures["i_leak_na"] == pytest.approx(-2.3, rel=1e-6)


def test_missing_path_fails():
    waves_ = idle()
    del waves_["i_read"]
    with pytest.raises(waveform.MeasureError):
        meas_leak.measure(waves_)


def test_short_run_fails():
    waves_ = idle()
    short = waves(waves_.time[:1500], **{name: value[:1500] for name, value in waves_.items() if name != "time"})
    with pytest.raises(waveform.MeasureError):
        meas_leak.measure(short)
