import numpy as np
import pytest

from measure import MeasureError, from_two_runs, s_from_two_runs

FREQ = [1e9, 2e9]


def test_port_voltages_map_to_each_term():
    # distinct values per term, so a swapped port or index shows up
    s = s_from_two_runs(FREQ, [1.2, 1.2], [0.4j, 0.4j], [0.1, 0.1], [0.8 - 0.2j, 0.8 - 0.2j])

    expected = np.array([[0.2, 0.1], [0.4j, -0.2 - 0.2j]])
    np.testing.assert_allclose(s, [expected, expected], atol=1e-15)


def test_source_amplitude_sets_incident_wave():
    s = s_from_two_runs(FREQ, [0.5, 0.5], [0.25, 0.25], [0.25, 0.25], [0.5, 0.5], 1.0)

    np.testing.assert_allclose(s[0], [[0.0, 0.5], [0.5, 0.0]], atol=1e-15)


def test_network_carries_sweep_and_reference():
    network = from_two_runs(FREQ, [1.0, 1.0], [1.0, 1.0], [1.0, 1.0], [1.0, 1.0], z0=75.0)

    np.testing.assert_array_equal(network.f, FREQ)
    np.testing.assert_array_equal(network.z0, 75.0)
    np.testing.assert_allclose(network.s[:, 1, 0], 1.0)


@pytest.mark.parametrize(
    "freq, v1_fwd",
    [
        ([], []),
        (FREQ, [1.0]),
        (FREQ, [1.0, np.nan]),
        ([2e9, 1e9], [1.0, 1.0]),
        ([1e9, np.inf], [1.0, 1.0]),
    ],
)
def test_bad_arrays_are_rejected(freq, v1_fwd):
    ones = np.ones(len(freq))
    with pytest.raises(MeasureError):
        s_from_two_runs(freq, v1_fwd, ones, ones, ones)


@pytest.mark.parametrize("amplitude", [0.0, -2.0, np.nan])
def test_bad_source_amplitude_is_rejected(amplitude):
    with pytest.raises(MeasureError):
        s_from_two_runs(FREQ, [1, 1], [1, 1], [1, 1], [1, 1], source_amplitude=amplitude)
