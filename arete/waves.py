# ------------------------------------------------------------------------------
# waves.py    Reading ngspice wrdata tables
# ------------------------------------------------------------------------------

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file as {name: (time, value)}.

    wrdata writes a time and a value column for every vector. A short or
    garbled file raises WaveError, so that no figure comes from it.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from error
    if table.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    if table.shape[0] < 2:
        raise WaveError(f"{path}: {table.shape[0]} rows")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(names)}


def sample(wave, times, end_margin=0.0):
    """Values of a (time, value) wave at the given times, by linear interpolation."""
    time, value = wave
    times = np.asarray(times, dtype=float)
    if times.min() < time[0] or times.max() > time[-1] - end_margin:
        raise WaveError(f"record ends at {time[-1]:.4g} s, before the last sample at {times.max():.4g} s")
    return np.interp(times, time, value)
