# ------------------------------------------------------------------------------
# model_fit.py    Model parameters fitted from block simulations
# ------------------------------------------------------------------------------

import math

import numpy as np
from scipy import optimize

NAMES = (
    "vref", "swing", "jitter",
    "s1_tau_rc", "s1_tau_m", "s1_tau_s", "s1_tau1", "s1_tau2",
    "s1_gain", "s1_dac", "s1_offset", "s1_slew", "s1_tau", "s1_noise", "s1_th_h", "s1_th_l",
    "s2_gain", "s2_dac", "s2_offset", "s2_slew", "s2_tau", "s2_noise", "s2_th_h", "s2_th_l",
)
RESIDUE_ITERATIONS = 8
SLOPE_WINDOW = 1 / 400
GRID_POINTS = 4001


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settling_error(step, duration, slew, tau):
    """Output minus target (V) after an amplify phase of `duration` (s) that
    starts `step` (target minus start, V) away from its target.

    The output slews at `slew` (V/s) until the distance left is slew*tau,
    then settles with the time constant `tau` (s). Same equation as the
    model's.
    """
    step = np.asarray(step, dtype=float)
    size = np.abs(step)
    direction = np.where(step < 0, -1.0, 1.0)
    slewing = np.maximum(size - slew * tau, 0.0) / slew
    linear = -step * np.exp(-duration / tau)
    tail = -direction * slew * tau * np.exp(-np.maximum(duration - slewing, 0.0) / tau)
    unsettled = -(step - direction * slew * duration)
    error = np.where(size > slew * tau, np.where(duration < slewing, unsettled, tail), linear)
    return error if error.ndim else float(error)


def fit_settling(time, vout):
    """Slew rate (V/s) and time constant (s) of one amplify phase with a
    large step, from the differential opamp output.

    The slew rate is the steepest slope over a window of 1/400 of the phase.
    The time constant comes from an exponential with its own asymptote,
    fitted to the tail that starts where the slope has fallen to half the
    slew rate.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.shape != vout.shape or len(time) < 10:
        raise FitError("settling record is shorter than 10 points or its columns differ")
    if np.any(np.diff(time) <= 0):
        raise FitError("settling record's time does not increase")

    grid = np.linspace(time[0], time[-1], GRID_POINTS)
    wave = np.interp(grid, time, vout)
    direction = 1.0 if wave[-1] >= wave[0] else -1.0
    window = max(1, int(round(SLOPE_WINDOW * (GRID_POINTS - 1))))
    slopes = direction * (wave[window:] - wave[:-window]) / (grid[window:] - grid[:-window])
    steepest = int(np.argmax(slopes))
    slew = float(slopes[steepest])
    if slew <= 0:
        raise FitError("output does not move towards its final value")

    below = np.nonzero(slopes[steepest:] < slew / 2)[0]
    if len(below) == 0:
        raise FitError("output is still slewing at the end of the phase")
    start = steepest + int(below[0])
    tail_time = grid[start:] - grid[start]
    tail = wave[start:]
    if len(tail) < 10:
        raise FitError("settling tail is shorter than 10 points")

    def residual(log_tau):
        basis = np.column_stack([np.ones_like(tail_time), np.exp(-tail_time / math.exp(log_tau))])
        coefficients, *_ = np.linalg.lstsq(basis, tail, rcond=None)
        return float(np.sum((basis @ coefficients - tail) ** 2))

    spacing = grid[1] - grid[0]
    result = optimize.minimize_scalar(residual, bounds=(math.log(spacing), math.log(tail_time[-1])),
                                      method="bounded", options={"xatol": 1e-6})
    tau = math.exp(result.x)
    if not spacing * 1.01 < tau < tail_time[-1] * 0.99:
        raise FitError(f"time constant {tau:.3g} s is at the edge of the record")
    return slew, tau


# ------------------------------------------------------------------------------
# Residue and tracking
# ------------------------------------------------------------------------------

def fit_residue(vin, d, residue, vstart, duration, slew, tau, vref=0.8):
    """Gain, DAC step (share of vref) and offset (V) of an MDAC.

    The residue, less its settling error, is fitted by least squares to
    gain*vin - dac*d*vref + offset. The settling error depends on the step
    to the target, so the fit is repeated with the target of the previous
    pass (the first pass takes the residue itself).
    """
    vin, d, residue, vstart = (np.asarray(value, dtype=float) for value in (vin, d, residue, vstart))
    if not vin.shape == d.shape == residue.shape or vin.ndim != 1:
        raise FitError("residue columns differ in length")
    basis = np.column_stack([vin, -d * vref, np.ones_like(vin)])
    if len(vin) < 4 or np.linalg.matrix_rank(basis) < 3:
        raise FitError("residue points do not set gain, DAC step and offset apart")

    target = residue
    for _ in range(RESIDUE_ITERATIONS):
        settled = residue - settling_error(target - vstart, duration, slew, tau)
        (gain, dac, offset), *_ = np.linalg.lstsq(basis, settled, rcond=None)
        target = basis @ np.array([gain, dac, offset])
    return float(gain), float(dac), float(offset)


def fit_tracking(level, slope, sampled):
    """Path delay terms of a sampler: tau_m (s), tau1 (s/V), tau2 (s/V^2),
    a gain error and an offset (V).

    sampled - level is fitted by least squares to
    -slope*(tau_m + tau1*level + tau2*level^2) + gain_error*level + offset,
    with level the input (V) and slope its rate (V/s) at the sampling
    instant.
    """
    level, slope, sampled = (np.asarray(value, dtype=float) for value in (level, slope, sampled))
    if not level.shape == slope.shape == sampled.shape or level.ndim != 1:
        raise FitError("tracking columns differ in length")
    basis = np.column_stack([-slope, -slope * level, -slope * level ** 2, level, np.ones_like(level)])
    if len(level) < basis.shape[1]:
        raise FitError(f"{len(level)} points for {basis.shape[1]} unknowns")
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise FitError("tracking points do not set the five terms apart")
    terms, *_ = np.linalg.lstsq(basis, sampled - level, rcond=None)
    return tuple(float(term) for term in terms)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def integrate_noise(freq, density, f_low, f_high):
    """RMS noise (V) between f_low and f_high, by the trapezoid rule on the
    squared density (V/sqrt(Hz), as ngspice's onoise_spectrum). The band
    edges are interpolated in the squared density."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.shape != power.shape or len(freq) < 2:
        raise FitError("noise spectrum is shorter than 2 points or its columns differ")
    if np.any(np.diff(freq) <= 0):
        raise FitError("noise frequencies do not increase")
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise FitError(f"band {f_low:.3g} to {f_high:.3g} Hz is outside the spectrum "
                       f"({freq[0]:.3g} to {freq[-1]:.3g} Hz)")
    inside = (freq > f_low) & (freq < f_high)
    band = np.concatenate([[f_low], freq[inside], [f_high]])
    band_power = np.interp(band, freq, power)
    return math.sqrt(float(np.trapezoid(band_power, band)))


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def check_names(names, where):
    missing = [name for name in NAMES if name not in names]
    unknown = [name for name in names if name not in NAMES]
    if missing:
        raise FitError(f"{where}: no value for {', '.join(missing)}")
    if unknown:
        raise FitError(f"{where}: unknown parameter {', '.join(unknown)}")


def write_params(path, values):
    """Write every model parameter as a `name value` line (SI units)."""
    check_names(list(values), path)
    with open(path, "w") as stream:
        stream.write("# frontend_model parameters, written by arete.model_fit\n")
        for name in NAMES:
            value = float(values[name])
            if not math.isfinite(value):
                raise FitError(f"{path}: {name} is {value}")
            stream.write(f"{name:<10} {value:.10g}\n")


def read_params(path):
    """Model parameters of a `name value` file as a dict; `#` starts a
    comment. A missing, unknown, repeated or unreadable name raises FitError."""
    values = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) != 2:
                raise FitError(f"{path}:{number}: expected `name value`")
            name, text = words
            try:
                value = float(text)
            except ValueError as error:
                raise FitError(f"{path}:{number}: {text} is not a number") from error
            if not math.isfinite(value):
                raise FitError(f"{path}:{number}: {name} is {text}")
            if name in values:
                raise FitError(f"{path}:{number}: {name} given twice")
            values[name] = value
    check_names(list(values), path)
    return values
