import numpy as np

from . import _checks
from .errors import BandError

EDGE_SLACK = 1e-9  # relative, absorbs rounding of the sweep points at the band edges


def value_at(freq, y, f0):
    """Linear interpolation of y (real or complex) at f0, which must lie within the sweep."""
    freq = _checks.sweep(freq, error=BandError)
    y = _checks.trace(y, "y", len(freq), error=BandError)
    f0 = _number(f0, "f0")
    slack = EDGE_SLACK * max(abs(freq[0]), abs(freq[-1]))
    if not freq[0] - slack <= f0 <= freq[-1] + slack:
        raise BandError(f"f0 = {f0:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")

    f0 = min(max(f0, freq[0]), freq[-1])
    if np.iscomplexobj(y):
        return complex(np.interp(f0, freq, y.real) + 1j * np.interp(f0, freq, y.imag))
    return float(np.interp(f0, freq, y))


def band_points(freq, f_low, f_high, min_points=21):
    """Mask of the sweep points inside [f_low, f_high]. The band must lie within the sweep."""
    freq = _checks.sweep(freq, error=BandError)
    if int(min_points) != min_points or min_points < 1:
        raise BandError(f"min_points must be a positive integer, got {min_points!r}")
    f_low = _number(f_low, "f_low")
    f_high = _number(f_high, "f_high")
    if f_low >= f_high:
        raise BandError(f"band {f_low:g} to {f_high:g} Hz is empty, f_low must be below f_high")

    slack = EDGE_SLACK * max(abs(f_low), abs(f_high))
    if f_low < freq[0] - slack or f_high > freq[-1] + slack:
        raise BandError(
            f"band {f_low:g} to {f_high:g} Hz is not covered by the sweep "
            f"{freq[0]:g} to {freq[-1]:g} Hz"
        )
    inside = (freq >= f_low - slack) & (freq <= f_high + slack)
    count = int(np.count_nonzero(inside))
    if count < min_points:
        raise BandError(
            f"only {count} sweep points in the band {f_low:g} to {f_high:g} Hz, "
            f"at least {min_points} are needed"
        )
    return inside


def worst_in_band(freq, y, f_low, f_high, worst="max", min_points=21):
    """Largest (worst="max") or smallest (worst="min") y in the band, as (value, frequency)."""
    if worst not in ("max", "min"):
        raise BandError(f'worst must be "max" or "min", got {worst!r}')
    inside = band_points(freq, f_low, f_high, min_points)
    freq = np.asarray(freq, dtype=float)[inside]
    y = _checks.trace(y, "y", len(inside), error=BandError)
    if np.iscomplexobj(y):
        raise BandError("y must be real, take the magnitude or dB first")

    y = y[inside]
    index = int(np.argmax(y) if worst == "max" else np.argmin(y))
    return float(y[index]), float(freq[index])


def ripple_db(freq, y_db, f_low, f_high, min_points=21):
    """Greatest less least y in the band, with the frequencies of both, as (ripple, f_max, f_min)."""
    greatest, at_greatest = worst_in_band(freq, y_db, f_low, f_high, "max", min_points)
    least, at_least = worst_in_band(freq, y_db, f_low, f_high, "min", min_points)
    return greatest - least, at_greatest, at_least


def rejection_db(freq, y_db, wanted, unwanted, min_points=21, unwanted_points=21):
    """Wanted gain less the greatest unwanted gain, as (rejection, f_wanted, f_unwanted).

    wanted is one frequency, or a band (low, high) whose least value counts. unwanted is a band
    (low, high) whose greatest value counts.
    """
    if np.ndim(wanted) == 0:
        at_wanted = _number(wanted, "wanted")
        wanted_db = value_at(freq, y_db, at_wanted)
        if isinstance(wanted_db, complex):
            raise BandError("y must be real, take the magnitude or dB first")
    else:
        low, high = _band(wanted, "wanted")
        wanted_db, at_wanted = worst_in_band(freq, y_db, low, high, "min", min_points)
    low, high = _band(unwanted, "unwanted")
    unwanted_db, at_unwanted = worst_in_band(freq, y_db, low, high, "max", unwanted_points)
    return wanted_db - unwanted_db, at_wanted, at_unwanted


def _band(edges, name):
    if np.ndim(edges) != 1 or len(edges) != 2:
        raise BandError(f"{name} must be a band (low, high), got {edges!r}")
    return _number(edges[0], f"{name} low edge"), _number(edges[1], f"{name} high edge")


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as reason:
        raise BandError(f"{name} must be a number, got {value!r}") from reason
    if not np.isfinite(number):
        raise BandError(f"{name} must be finite, got {value!r}")
    return number
