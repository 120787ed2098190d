import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasureError

RESAMPLE_STEP = 1e-12


def phasors(time, values, frequencies, start, stop, least_points=1000):
    """Complex amplitudes over [start, stop), from a cubic spline through the simulator's own points."""
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, values = time[keep], values[keep]
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < least_points:
        raise MeasureError(f"only {np.count_nonzero(inside)} time points between {start:g} and {stop:g} s")

    count = int(round((stop - start) / RESAMPLE_STEP))
    grid = start + (stop - start) * np.arange(count) / count
    samples = CubicSpline(time, values)(grid)
    return [2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid)) for frequency in frequencies]
