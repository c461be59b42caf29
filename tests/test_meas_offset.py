# ------------------------------------------------------------------------------
# test_meas_offset.py   Known-answer tests of the offset measurement
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import meas_offset
import waveform
from pwl import grid, pwl, waves

SUPPLY = 1.8
PERIOD = 4e-9
STOP = 1240e-9


def ramp(t):
    """Input difference, -250 mV until 20 ns, then up to +250 mV at 1220 ns."""
    return pwl(t, [(0, -0.25), (20e-9, -0.25), (1220e-9, 0.25)])


def latch(t, vd, sae, offset_v):
    """q of an ideal latch that compares vd with its offset at each sae rise."""
    q = np.zeros_like(t)
    fires = waveform.crossings(t, sae, SUPPLY / 2, "rise")
    level = 0.0
    start = 0
    for moment in fires:
        index = np.searchsorted(t, moment)
        q[start:index] = level
        level = SUPPLY if np.interp(moment, t, vd) > offset_v else 0.0
        start = index + 4
        q[index:start] = np.linspace(q[index - 1], level, 4)
    q[start:] = level
    return q


def bench(offsets_mv):
    t = grid(STOP, 0.05e-9)
    phase = np.mod(t - 1e-9, PERIOD)
    sae = np.where((t >= 1e-9) & (phase < PERIOD / 4), SUPPLY, 0.0)
    vd = ramp(t)
    vectors = {"vdd": SUPPLY, "vd": vd, "sae": sae}
    for amplifier in range(meas_offset.AMPLIFIERS):
        value = offsets_mv[amplifier % len(offsets_mv)] * 1e-3
        vectors[f"q{amplifier}"] = latch(t, vd, sae, value)
    return waves(t, **vectors)


def test_known_offsets():
    offsets = [-20.0, -10.0, 0.0, 10.0, 20.0, 5.0, -5.0, 30.0]
    figures = meas_offset.measure(bench(offsets))
    expected = np.array(offsets * 4)
    # one sae period of the ramp is 1.7 mV
    assert figures["offset_mean_mv"] == pytest.approx(np.mean(expected), abs=1.0)
    assert figures["offset_sigma_mv"] == pytest.approx(np.std(expected, ddof=1), abs=1.0)
    assert figures["offset_max_mv"] == pytest.approx(30.0, abs=1.0)
    assert figures["offset_outside"] == 0


def test_sign_and_scale():
    figures = meas_offset.measure(bench([12.0, 12.0, -12.0, -12.0]))
    assert figures["offset_sigma_mv"] == pytest.approx(12.0 * np.sqrt(32 / 31), abs=1.0)
    assert abs(figures["offset_mean_mv"]) < 1.0
    shifted = meas_offset.measure(bench([25.0]))
    assert shifted["offset_mean_mv"] == pytest.approx(25.0, abs=1.0)


def test_largest_offset_in_both_orders():
    assert meas_offset.measure(bench([-90.0, 3.0]))["offset_max_mv"] == pytest.approx(90.0, abs=1.0)
    assert meas_offset.measure(bench([3.0, -90.0]))["offset_max_mv"] == pytest.approx(90.0, abs=1.0)
    assert meas_offset.measure(bench([-3.0, 90.0]))["offset_max_mv"] == pytest.approx(90.0, abs=1.0)


def test_amplifier_that_never_flips_is_counted():
    figures = meas_offset.measure(bench([0.0, 300.0]))
    assert figures["offset_outside"] == 16
    assert figures["offset_max_mv"] == pytest.approx(250.0, abs=1.0)
    figures = meas_offset.measure(bench([0.0, -300.0]))
    assert figures["offset_outside"] == 16


def test_missing_vector_or_clock_fails():
    waves_ = bench([0.0])
    del waves_["q7"]
    with pytest.raises(waveform.MeasureError):
        meas_offset.measure(waves_)
    waves_ = bench([0.0])
    waves_["sae"] = waves_["sae"] * 0
    with pytest.raises(waveform.MeasureError):
        meas_offset.measure(waves_)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time vdd vd\n0 1.8\n1e-9 1.8 0.0\n")
    with pytest.raises(waveform.MeasureError):
        waveform.read(path)
