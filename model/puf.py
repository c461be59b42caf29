# ------------------------------------------------------------------------------
# puf.py   Error model of the PUF array
# ------------------------------------------------------------------------------
import numpy as np
from scipy.integrate import trapezoid
from scipy.special import comb
from scipy.stats import norm

EVALUATIONS = 15
DARK_LOW = 2
DARK_HIGH = 13
VOTE = 8


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def offset(delta_current, transconductance):
    """Decision offset of each cell in volts, positive towards a one."""
    transconductance = np.asarray(transconductance, dtype=float)
    if np.any(~np.isfinite(transconductance)) or np.any(transconductance <= 0):
        raise ValueError("the node transconductance must be positive: the point does not regenerate")
    return np.asarray(delta_current, dtype=float) / transconductance        # V_os = dI / g_m


def effective_offset(offset_volts, release_split, carry):
    """Offset that decides the power-up: the DC offset plus the split carried out of reset."""
    if not np.isfinite(carry) or carry < 0:
        raise ValueError("the release carry must be a non-negative number")
    if np.shape(offset_volts) != np.shape(release_split):
        raise ValueError("offsets and release splits hold different cells")
    return np.asarray(offset_volts, dtype=float) + carry * np.asarray(release_split, dtype=float)   # V_eff = V_os + w dV_rel


def noise_current(frequency, density, low, high):
    """RMS current noise: density (A^2/Hz) integrated from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("noise spectrum needs matching frequency and density vectors")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not low < high:
        raise ValueError("noise spectrum must rise in frequency and hold no negative density")
    if low < frequency[0] or high > frequency[-1]:
        raise ValueError("the band lies outside the simulated spectrum")
    grid = np.geomspace(low, high, 400)
    in_band = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return np.sqrt(trapezoid(in_band, grid))                                # i_n = sqrt(int S_i df)


def bandwidth(window):
    """Noise bandwidth of a decision taken over a window of that many seconds."""
    if not window > 0:
        raise ValueError("the decision window must be positive")
    return 1.0 / (2.0 * window)                                            # B = 1 / (2 T_w)


def p_one(offset_volts, noise_volts):
    """Probability that a cell powers up to one."""
    noise_volts = np.asarray(noise_volts, dtype=float)
    if np.any(noise_volts <= 0):
        raise ValueError("the noise must be positive")
    return norm.cdf(np.asarray(offset_volts, dtype=float) / noise_volts)   # P(1) = Phi(V_os / v_n)


# ------------------------------------------------------------------------------
# Fifteen evaluations
# ------------------------------------------------------------------------------

def is_dark(ones):
    """Enrolment marks a cell dark that gave 2 to 13 ones of 15."""
    return DARK_LOW <= ones <= DARK_HIGH


def vote(ones):
    """Majority vote of 15 evaluations."""
    return int(ones >= VOTE)


def ones_distribution(p):
    """P(K = k) for k = 0 .. 15 ones, one row a cell."""
    p = np.atleast_1d(np.asarray(p, dtype=float))
    if np.any((p < 0) | (p > 1)) or np.any(~np.isfinite(p)):
        raise ValueError("a probability lies outside 0 to 1")
    k = np.arange(EVALUATIONS + 1)
    return comb(EVALUATIONS, k) * p[:, None] ** k * (1 - p[:, None]) ** (EVALUATIONS - k)   # binomial


def p_dark(p):
    """Probability that enrolment marks each cell dark."""
    dist = ones_distribution(p)
    return dist[:, DARK_LOW:DARK_HIGH + 1].sum(axis=1)                     # P(2 <= K <= 13)


def p_vote_one(p):
    """Probability that a boot votes each cell a one."""
    return ones_distribution(p)[:, VOTE:].sum(axis=1)                      # P(K >= 8)


def error_terms(p_enrol, p_boot):
    """Per cell: P(unmasked at enrolment), P(unmasked and the boot vote differs)."""
    if np.shape(p_enrol) != np.shape(p_boot):
        raise ValueError("enrolment and boot hold different cells")
    enrol = ones_distribution(p_enrol)
    enrolled_zero = enrol[:, :DARK_LOW].sum(axis=1)                        # K_e in {0, 1}
    enrolled_one = enrol[:, DARK_HIGH + 1:].sum(axis=1)                    # K_e in {14, 15}
    vote_one = p_vote_one(p_boot)
    wrong = enrolled_zero * vote_one + enrolled_one * (1 - vote_one)
    return enrolled_zero + enrolled_one, wrong


def masked_pct(p):
    """Expected share of cells marked dark, in percent."""
    return 100.0 * float(np.mean(p_dark(p)))


def error_ppm(p_enrol, p_boot=None):
    """Expected share of unmasked voted bits that differ from their enrolled value, in ppm."""
    unmasked, wrong = error_terms(p_enrol, p_enrol if p_boot is None else p_boot)
    if unmasked.sum() <= 0:
        raise ValueError("enrolment masks every cell")
    return 1e6 * float(wrong.sum() / unmasked.sum())


def cross_error_pct(p_enrol, p_boot):
    """As error_ppm, with enrolment and boot at different conditions, in percent."""
    return error_ppm(p_enrol, p_boot) / 1e4
