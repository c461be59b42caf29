# ------------------------------------------------------------------------------
# test_model.py   Known answers of the error model
# ------------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import puf  # noqa: E402


def binomial(p, k):
    return math.comb(15, k) * p ** k * (1 - p) ** (15 - k)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def test_offset_sign_and_scale():
    assert puf.offset([2e-6, -1e-6], [1e-4, 1e-4]) == pytest.approx([20e-3, -10e-3])


def test_effective_offset_adds_the_carried_release_split():
    assert puf.effective_offset([10e-3, -4e-3], [-2e-3, 6e-3], 0.5) == pytest.approx([9e-3, -1e-3])
    with pytest.raises(ValueError):
        puf.effective_offset([10e-3], [1e-3, 2e-3], 1.0)
    with pytest.raises(ValueError):
        puf.effective_offset([10e-3], [1e-3], np.nan)


def test_offset_needs_regeneration():
    with pytest.raises(ValueError):
        puf.offset([1e-6], [0.0])
    with pytest.raises(ValueError):
        puf.offset([1e-6], [-1e-5])
    with pytest.raises(ValueError):
        puf.offset([1e-6], [np.nan])


def test_noise_of_flat_density():
    frequency = np.geomspace(1e3, 1e12, 50)
    density = np.full_like(frequency, 4e-24)
    assert puf.noise_current(frequency, density, 1e4, 1e9) == pytest.approx(math.sqrt(4e-24 * (1e9 - 1e4)), rel=1e-3)


def test_noise_of_falling_density():
    # 1/f: the integral is the log of the band's ratio
    frequency = np.geomspace(1e3, 1e12, 90)
    density = 1e-15 / frequency
    assert puf.noise_current(frequency, density, 1e4, 1e8) == pytest.approx(math.sqrt(1e-15 * math.log(1e4)), rel=1e-3)


def test_noise_rejects_bad_spectrum():
    frequency = np.geomspace(1e3, 1e12, 10)
    with pytest.raises(ValueError):
        puf.noise_current(frequency[::-1], np.ones(10), 1e4, 1e9)
    with pytest.raises(ValueError):
        puf.noise_current(frequency, -np.ones(10), 1e4, 1e9)
    with pytest.raises(ValueError):
        puf.noise_current(frequency, np.ones(9), 1e4, 1e9)
    with pytest.raises(ValueError):
        puf.noise_current(frequency, np.ones(10), 1e2, 1e9)


def test_bandwidth():
    assert puf.bandwidth(1e-9) == pytest.approx(5e8)
    with pytest.raises(ValueError):
        puf.bandwidth(0.0)


def test_p_one():
    assert puf.p_one([2e-3, -2e-3, 0.0], [2e-3, 2e-3, 1e-3]) == pytest.approx([0.841345, 0.158655, 0.5], abs=1e-6)
    with pytest.raises(ValueError):
        puf.p_one([1e-3], [0.0])


# ------------------------------------------------------------------------------
# Fifteen evaluations
# ------------------------------------------------------------------------------

def test_dark_thresholds():
    # one at 1 and 14 ones, dark at 2 and 13
    assert [puf.is_dark(k) for k in (0, 1, 2, 7, 13, 14, 15)] == [False, False, True, True, True, False, False]


def test_vote_threshold():
    assert [puf.vote(k) for k in (0, 7, 8, 15)] == [0, 0, 1, 1]


def test_dark_probability_by_hand():
    expected_half = 1 - 2 * (1 + 15) / 2 ** 15
    expected_90 = sum(binomial(0.9, k) for k in range(2, 14))
    assert puf.p_dark([0.5, 0.9, 0.0, 1.0]) == pytest.approx([expected_half, expected_90, 0.0, 0.0], abs=1e-12)
    assert expected_90 == pytest.approx(0.450957, abs=1e-6)


def test_vote_probability_by_hand():
    assert puf.p_vote_one([0.5, 0.6]) == pytest.approx([0.5, sum(binomial(0.6, k) for k in range(8, 16))])


def test_error_of_one_cell_by_hand():
    p = 0.9
    enrolled_one = binomial(p, 14) + binomial(p, 15)
    enrolled_zero = binomial(p, 0) + binomial(p, 1)
    vote_zero = sum(binomial(p, k) for k in range(0, 8))
    expected = (enrolled_one * vote_zero + enrolled_zero * (1 - vote_zero)) / (enrolled_one + enrolled_zero)
    assert puf.error_ppm([p]) == pytest.approx(1e6 * expected, rel=1e-9)


def test_error_in_both_orders_and_cross():
    assert puf.error_ppm([0.0, 1.0]) == 0
    assert puf.cross_error_pct([0.0, 1.0], [1.0, 0.0]) == pytest.approx(100.0)
    assert puf.cross_error_pct([0.0, 1.0], [0.0, 0.0]) == pytest.approx(50.0)
    assert puf.cross_error_pct([1.0, 0.0], [0.0, 0.0]) == pytest.approx(50.0)


def test_masked_pct():
    assert puf.masked_pct([0.5, 0.0, 1.0, 0.0]) == pytest.approx(25 * (1 - 32 / 2 ** 15))


def test_garbled_probabilities_fail():
    with pytest.raises(ValueError):
        puf.p_dark([0.5, 1.2])
    with pytest.raises(ValueError):
        puf.p_dark([np.nan])
    with pytest.raises(ValueError):
        puf.error_ppm([0.5, 0.5], [0.5])
