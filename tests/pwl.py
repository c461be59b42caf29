# ------------------------------------------------------------------------------
# pwl.py   Piecewise-linear waveforms with known answers for tests
# ------------------------------------------------------------------------------
import numpy as np

from waveform import Waves

STEP = 0.05e-9


def grid(stop, step=STEP):
    return np.arange(0.0, stop + step / 2, step)


def pwl(time, points):
    """Waveform through (t, v) points, held flat outside them."""
    times, values = zip(*sorted(points, key=lambda point: point[0]))
    return np.interp(time, times, values)


def pulses(time, low, high, edges, slope=0.1e-9):
    """Rises at edges[0], falls at edges[1], and so on, starting low."""
    points = [(0.0, low)]
    level = low
    for moment in edges:
        points.append((moment, level))
        level = high if level == low else low
        points.append((moment + slope, level))
    return pwl(time, points)


def waves(time, **vectors):
    result = Waves(time=time)
    for name, value in vectors.items():
        result[name] = np.broadcast_to(np.asarray(value, dtype=float), time.shape).copy()
    return result


def write(path, waves_):
    names = list(waves_)
    lines = [" ".join(names)]
    for row in zip(*(waves_[name] for name in names)):
        lines.append(" ".join(f"{value:.7e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
