import numpy as np
import skrf

from . import _checks
from .errors import MeasureError


def s_from_two_runs(freq, v1_fwd, v2_fwd, v1_rev, v2_rev, source_amplitude=2.0):
    """Two-port S-matrices [n, 2, 2] from the port voltages of a forward and a reverse AC run.

    The driven port sees a source of AC amplitude `source_amplitude` behind a resistor
    equal to the reference impedance, and the other port is terminated in that same
    resistance. The incident wave is then half the source amplitude.
    """
    freq = _checks.sweep(freq)
    amplitude = _checks.positive_number(source_amplitude, "source_amplitude")
    incident = amplitude / 2
    fwd1, fwd2, rev1, rev2 = (
        _checks.trace(values, name, len(freq))
        for values, name in (
            (v1_fwd, "v1_fwd"),
            (v2_fwd, "v2_fwd"),
            (v1_rev, "v1_rev"),
            (v2_rev, "v2_rev"),
        )
    )

    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = fwd1 / incident - 1
    s[:, 1, 0] = fwd2 / incident
    s[:, 0, 1] = rev1 / incident
    s[:, 1, 1] = rev2 / incident - 1
    return s


def as_network(freq, s, z0=50.0, name=None) -> skrf.Network:
    freq = _checks.sweep(freq)
    s = _checks.finite_array(s, "s")
    if s.ndim != 3 or s.shape[0] != len(freq) or s.shape[1] != s.shape[2]:
        raise MeasureError(f"s has shape {s.shape}, expected ({len(freq)}, ports, ports)")
    z0 = _checks.positive_number(z0, "z0")
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0, name=name)


def from_two_runs(
    freq, v1_fwd, v2_fwd, v1_rev, v2_rev, source_amplitude=2.0, z0=50.0
) -> skrf.Network:
    s = s_from_two_runs(freq, v1_fwd, v2_fwd, v1_rev, v2_rev, source_amplitude)
    return as_network(freq, s, z0)
