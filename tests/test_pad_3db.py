import numpy as np
import pytest

from measure import from_two_runs, noise_figure_db, read_wrdata


@pytest.fixture(scope="module")
def pad(ngspice, tmp_path_factory):
    return ngspice("pad_3db.sp", tmp_path_factory.mktemp("pad_3db"))


def test_s_parameters(pad):
    fwd = read_wrdata(pad / "fwd.txt")
    rev = read_wrdata(pad / "rev.txt")
    network = from_two_runs(
        fwd["frequency"], fwd["v(p1)"], fwd["v(p2)"], rev["v(p1)"], rev["v(p2)"]
    )

    s21_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
    s12_db = 20 * np.log10(np.abs(network.s[:, 0, 1]))
    assert len(network.f) == 5
    np.testing.assert_allclose(s21_db, -10 * np.log10(2), atol=0.01)
    np.testing.assert_allclose(s12_db, -10 * np.log10(2), atol=0.01)
    assert np.all(np.abs(network.s[:, 0, 0]) < 10 ** (-30 / 20))
    assert np.all(np.abs(network.s[:, 1, 1]) < 10 ** (-30 / 20))


@pytest.mark.parametrize(
    "name, celsius", [("noise_290k.txt", 16.85), ("noise_85c.txt", 85.0)]
)
def test_noise_figure(pad, name, celsius):
    # a matched attenuator of loss L at temperature T has F = 1 + (L - 1) T / T0
    expected = 10 * np.log10(1 + (2 - 1) * (celsius + 273.15) / 290.0)
    nf = noise_figure_db(read_wrdata(pad / name)["inoise_spectrum"])

    assert len(nf) == 5
    np.testing.assert_allclose(nf, expected, atol=0.01)
