# ------------------------------------------------------------------------------
# sine.py    Sine fits and the skew between two records
# ------------------------------------------------------------------------------

import numpy as np


def fit_sine(times, values, frequency):
    """Least-squares amplitude, phase (rad) and offset at a known frequency."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(offset)


def skew(times, first, second, frequency):
    """Delay of the second record behind the first, in seconds, within half a period."""
    _, phase_first, _ = fit_sine(times, first, frequency)
    _, phase_second, _ = fit_sine(times, second, frequency)
    lag = (phase_first - phase_second + np.pi) % (2 * np.pi) - np.pi
    return float(lag / (2 * np.pi * frequency))
