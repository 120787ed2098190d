import numpy as np

from . import _checks
from .errors import MeasureError


def _two_port(s):
    array = _checks.finite_array(getattr(s, "s", s), "s")
    if array.ndim == 2:
        array = array[np.newaxis]
    if array.ndim != 3 or array.shape[1:] != (2, 2):
        raise MeasureError(f"s has shape {array.shape}, expected (n, 2, 2)")
    return array.astype(complex)


def delta(s):
    s = _two_port(s)
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def delta_magnitude(s):
    return np.abs(delta(s))


def rollett_k(s):
    """Rollett stability factor K for S-matrices [n, 2, 2] (or one [2, 2] matrix, or a Network).

    A unilateral point (S12 S21 exactly zero) gives K = +inf, or -inf when the
    numerator (1 - |S11|^2)(1 - |S22|^2) is negative. That is the limit of K as
    S12 goes to zero.
    """
    s = _two_port(s)
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta(s)) ** 2
    loop = np.abs(s[:, 0, 1] * s[:, 1, 0])
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / (2 * loop)
    return np.where(loop == 0, np.copysign(np.inf, numerator), k)


def unconditionally_stable(s):
    """True where K > 1 and |delta| < 1."""
    return (rollett_k(s) > 1) & (delta_magnitude(s) < 1)
