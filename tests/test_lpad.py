import numpy as np
import pytest
from scipy.constants import k

from measure import from_two_runs, noise_figure_db, read_wrdata

SERIES = 100.0  # ohm, at port 1
SHUNT = 50.0  # ohm, at port 2
Z0 = 50.0


def parallel(a, b):
    return a * b / (a + b)


def analytic_s():
    z_in = SERIES + parallel(SHUNT, Z0)
    z_out = parallel(SHUNT, SERIES + Z0)
    v1 = 2 * z_in / (z_in + Z0)  # 2 V source behind Z0, so the incident wave is 1 V
    s21 = v1 * parallel(SHUNT, Z0) / z_in
    return np.array([[(z_in - Z0) / (z_in + Z0), s21], [s21, (z_out - Z0) / (z_out + Z0)]])


def analytic_nf_db():
    # Referred to the source, the series resistor adds its own 4kTR and the noise current
    # of the shunt resistor appears as a voltage across Z0 + SERIES.
    added = 4 * k * 290.0 * (SERIES + (Z0 + SERIES) ** 2 / SHUNT)
    return 10 * np.log10(1 + added / (4 * k * 290.0 * Z0))


@pytest.fixture(scope="module")
def lpad(ngspice, tmp_path_factory):
    return ngspice("lpad.sp", tmp_path_factory.mktemp("lpad"))


@pytest.fixture(scope="module")
def network(lpad):
    fwd = read_wrdata(lpad / "fwd.txt")
    rev = read_wrdata(lpad / "rev.txt")
    return from_two_runs(
        fwd["frequency"], fwd["v(p1)"], fwd["v(p2)"], rev["v(p1)"], rev["v(p2)"]
    )


def test_analytic_reference():
    np.testing.assert_allclose(analytic_s(), [[3 / 7, 2 / 7], [2 / 7, -1 / 7]], atol=1e-15)
    assert analytic_nf_db() == pytest.approx(10 * np.log10(12), abs=1e-12)


def test_s_matrix_matches(network):
    assert len(network.f) == 5
    np.testing.assert_allclose(network.s, np.broadcast_to(analytic_s(), (5, 2, 2)), atol=1e-7)


def test_swapped_ports_do_not_match(network):
    swapped = network.s[:, ::-1, ::-1]

    assert not np.allclose(swapped, analytic_s(), atol=0.1)


def test_noise_figure_matches(lpad):
    nf = noise_figure_db(read_wrdata(lpad / "noise_fwd.txt")["inoise_spectrum"])

    np.testing.assert_allclose(nf, analytic_nf_db(), atol=1e-4)


def test_reverse_noise_figure_does_not_match(lpad):
    # driven from port 2 the pad has 1/G_A = (1 - |S11|^2) / |S12|^2 = 10
    nf = noise_figure_db(read_wrdata(lpad / "noise_rev.txt")["inoise_spectrum"])

    np.testing.assert_allclose(nf, 10.0, atol=1e-4)
    assert np.all(np.abs(nf - analytic_nf_db()) > 0.5)
