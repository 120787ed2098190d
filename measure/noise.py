import numpy as np
from scipy.constants import k as BOLTZMANN

from . import _checks
from .errors import MeasureError

T0 = 290.0  # K, reference temperature of the noise figure


def noise_factor(inoise_spectrum, source_resistance=50.0):
    """Noise factor F from the input-referred noise density of an ngspice `.noise` run.

    The source and load resistors must be noiseless (`noisy=0`), so that
    `inoise_spectrum` (V/sqrt(Hz) at the unit-amplitude source) holds only the noise
    the circuit adds. The source noise 4 k T0 Rs is then added back here.
    """
    density = _checks.finite_array(inoise_spectrum, "inoise_spectrum", allow_complex=False)
    if np.any(density < 0):
        raise MeasureError("inoise_spectrum has negative values")
    resistance = _checks.positive_number(source_resistance, "source_resistance")
    return 1 + density**2 / (4 * BOLTZMANN * T0 * resistance)


def noise_figure_db(inoise_spectrum, source_resistance=50.0):
    return 10 * np.log10(noise_factor(inoise_spectrum, source_resistance))
