import numpy as np
import pytest
from scipy.constants import k

from measure import MeasureError, noise_factor, noise_figure_db, read_wrdata


def test_source_noise_doubles_factor():
    density = np.sqrt(4 * k * 290.0 * 50.0)

    assert noise_factor(density) == pytest.approx(2.0, rel=1e-12)
    assert noise_figure_db([0.0, density]) == pytest.approx([0.0, 10 * np.log10(2)], abs=1e-12)


def test_source_resistance_scales_factor():
    density = np.sqrt(4 * k * 290.0 * 50.0)

    assert noise_factor(density, source_resistance=100.0) == pytest.approx(1.5, rel=1e-12)


@pytest.mark.parametrize(
    "values", [[], [1e-9, -1e-9], [1e-9, np.nan], [np.inf], [1e-9 + 1e-10j], ["1e-9"]]
)
def test_bad_density_is_rejected(values):
    with pytest.raises(MeasureError):
        noise_figure_db(values)


@pytest.mark.parametrize("resistance", [0.0, -50.0, np.nan])
def test_bad_source_resistance_is_rejected(resistance):
    with pytest.raises(MeasureError):
        noise_figure_db([1e-9], source_resistance=resistance)


def test_noiseless_resistors_are_silent(ngspice, tmp_path):
    ngspice("noiseless.sp", tmp_path)
    data = read_wrdata(tmp_path / "noise.txt")

    assert len(data["frequency"]) == 5
    np.testing.assert_array_equal(data["onoise_spectrum"], 0.0)
    np.testing.assert_array_equal(data["inoise_spectrum"], 0.0)
