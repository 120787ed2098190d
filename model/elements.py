import numpy as np
from scipy.optimize import least_squares

from .noisy import Circuit, ModelError

DEVICE_PARAMETERS = ("rg", "cgs", "cgd", "cgb", "gm", "gmb", "gds", "cdb", "csb")
FIT_TOLERANCE = 0.02  # largest misfit of a Y entry, relative to the largest entry


def admittance_matrix(deck, runs, name, ports):
    """Y over the sweep of one piece, from the runs that drove each of its ports with 1 V."""
    columns = []
    for driven in ports:
        group = next(group for group, sources in deck.groups.items() if f"v{name}_{driven}" in sources)
        columns.append([runs[group][deck.current(name, port)] for port in ports])
    return np.transpose(np.array(columns), (2, 1, 0))


def series(y):
    """Impedance of the series branch of a two-port."""
    return -1 / y[..., 0, 1]


# MOS DEVICE

def add_device(circuit, gate, drain, source, p, prefix):
    """Small-signal MOS with its gate resistance at the terminal and the bulk at ground.

    The gate resistance is noisy; the channel noise is the caller's, since it is measured.
    """
    inner = prefix + "_gi"
    circuit.resistor(gate, inner, p["rg"])
    circuit.capacitor(inner, source, p["cgs"])
    circuit.capacitor(inner, drain, p["cgd"])
    circuit.capacitor(inner, "0", p["cgb"])
    circuit.transconductance(drain, source, inner, source, p["gm"])
    circuit.transconductance(drain, source, "0", source, p["gmb"])
    circuit.resistor(drain, source, 1 / p["gds"], noisy=False)
    circuit.capacitor(drain, "0", p["cdb"])
    circuit.capacitor(source, "0", p["csb"])
    return inner


def device_y(p, omega):
    circuit = Circuit(300.0)
    circuit.node("g"), circuit.node("d"), circuit.node("s")
    add_device(circuit, "g", "d", "s", p, "m")
    return circuit.reduce(["g", "d", "s"], omega)[0]


def fit_device(y, omega):
    """Lumped MOS values from the measured Y of gate, drain and source at one frequency.

    The first guesses come from the usual read-offs, then a least-squares fit of all nine values
    to the nine complex entries.
    """
    y_gg, y_dg, y_sg = y[0, 0], y[1, 0], y[2, 0]
    z_gg = 1 / y_gg
    guess = {
        "rg": max(z_gg.real, 0.1),
        "gm": y_dg.real,
        "cgs": -y_sg.imag / omega,
        "cgd": max(-y[0, 1].imag / omega, 1e-16),
        "gds": max(y[1, 1].real, 1e-6),
    }
    guess["cgb"] = -1 / (omega * z_gg.imag) - guess["cgs"] - guess["cgd"]
    guess["cdb"] = y[1, 1].imag / omega - guess["cgd"]
    guess["gmb"] = y[2, 2].real - guess["gm"] - guess["gds"]
    guess["csb"] = y[2, 2].imag / omega - guess["cgs"]
    scale = np.array([abs(guess[name]) or 1e-15 for name in DEVICE_PARAMETERS])
    size = np.max(np.abs(y))

    def misfit(x):
        error = (device_y(dict(zip(DEVICE_PARAMETERS, x * scale)), omega) - y) / size
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    start = np.array([guess[name] for name in DEVICE_PARAMETERS]) / scale
    solution = least_squares(misfit, start, xtol=1e-12, ftol=1e-12)
    values = dict(zip(DEVICE_PARAMETERS, solution.x * scale))
    worst = float(np.max(np.abs(misfit(solution.x))))
    if worst > FIT_TOLERANCE or values["rg"] <= 0 or values["gm"] <= 0 or values["gds"] <= 0:
        raise ModelError(f"the lumped MOS does not fit its Y (misfit {worst:.3f}): {values}")
    values["misfit"] = worst
    return values


def monomials(degree):
    """Exponents (gate, drain, source) of every term up to a total degree."""
    return [(a, b, c) for total in range(degree + 1) for a in range(total + 1) for b in range(total + 1 - a)
            for c in [total - a - b]]


def taylor_coefficients(points, current, degree=4):
    """Taylor coefficients of a drain current about the bias point, from a sweep of terminal voltages.

    points holds the (gate, drain, source) deviations in volts. The fit goes to the fourth degree,
    so that the terms up to the third, which the distortion uses, are not bent by the ones above.
    """
    points = np.asarray(points, dtype=float)
    terms = monomials(degree)
    if points.shape[0] < 2 * len(terms) or not np.all(points.min(axis=0) < 0) or not np.all(points.max(axis=0) > 0):
        raise ModelError("the DC sweep does not surround the bias point")
    matrix = np.column_stack([np.prod(points ** np.array(term), axis=1) for term in terms])
    solution, *_ = np.linalg.lstsq(matrix, np.asarray(current, dtype=float), rcond=None)
    misfit = np.max(np.abs(matrix @ solution - current)) / np.ptp(current)
    if misfit > 1e-3:
        raise ModelError(f"the polynomial misses the swept current by {misfit:.2e} of its span")
    return {term: float(value) for term, value in zip(terms, solution) if 1 <= sum(term) <= 3}
