import numpy as np

from .errors import MeasureError


def transducer_gain_db(source_emf, output):
    """Gain from the available power of a 50 ohm source to a 50 ohm load, from peak phasors."""
    if source_emf == 0:
        raise MeasureError("the source phasor is zero")
    return float(20 * np.log10(2 * abs(output) / abs(source_emf)))


def settling_error_db(early_db, final_db):
    """How far a gain read early after a mode change stands from the gain read once settled."""
    values = np.array([early_db, final_db], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"a gain is not finite: {early_db}, {final_db}")
    return float(abs(early_db - final_db))


def worst_change(errors):
    """The mode change whose gain stands farthest from its final value, as (name, dB)."""
    if not errors:
        raise MeasureError("no mode change was read")
    name = max(errors, key=lambda key: errors[key])
    return name, float(errors[name])


def time_average(time, values, start, stop):
    """Mean over [start, stop) of a waveform on the simulator's own uneven steps, by the trapezoid rule."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform does not cover {start:g} to {stop:g} s")
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))
