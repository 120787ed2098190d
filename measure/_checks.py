import numpy as np

from .errors import MeasureError


def finite_array(values, name, allow_complex=True, error=MeasureError):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as reason:
        raise error(f"{name} is not an array of numbers ({reason})") from reason

    if array.dtype.kind not in "iufc":
        raise error(f"{name} must hold numbers, not {array.dtype}")
    if array.dtype.kind == "c" and not allow_complex:
        raise error(f"{name} must be real")
    if array.size == 0:
        raise error(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise error(f"{name} contains NaN or infinite values")

    return array.astype(complex if array.dtype.kind == "c" else float)


def positive_number(value, name, error=MeasureError):
    try:
        number = float(value)
    except (TypeError, ValueError) as reason:
        raise error(f"{name} must be a number, got {value!r}") from reason
    if not np.isfinite(number) or number <= 0:
        raise error(f"{name} must be positive and finite, got {value!r}")
    return number


def sweep(freq, name="freq", error=MeasureError):
    array = finite_array(freq, name, allow_complex=False, error=error)
    if array.ndim != 1:
        raise error(f"{name} must be one-dimensional, got shape {array.shape}")
    if np.any(np.diff(array) <= 0):
        raise error(f"{name} must be strictly increasing")
    return array


def trace(values, name, length, error=MeasureError):
    array = finite_array(values, name, error=error)
    if array.shape != (length,):
        raise error(f"{name} has shape {array.shape}, expected ({length},) to match the sweep")
    return array
