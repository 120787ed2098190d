import numpy as np
import pytest

from measure import TouchstoneError, as_network, read_s2p, write_s2p


def test_round_trip(tmp_path):
    rng = np.random.default_rng(7)
    freq = np.linspace(1e9, 3e9, 11)
    s = rng.normal(size=(11, 2, 2)) + 1j * rng.normal(size=(11, 2, 2))
    path = write_s2p(tmp_path / "dut.s2p", as_network(freq, s))

    network = read_s2p(path)
    np.testing.assert_array_equal(network.f, freq)
    np.testing.assert_array_equal(network.s, s)
    np.testing.assert_array_equal(network.z0, 50.0)


def test_reads_reference_file(cases):
    network = read_s2p(cases / "lpad.s2p")

    np.testing.assert_array_equal(network.f, [1e9, 2e9, 3e9])
    np.testing.assert_allclose(network.s[0], [[3 / 7, 2 / 7], [2 / 7, -1 / 7]], atol=1e-9)


def test_reads_noise_parameters(cases):
    network = read_s2p(cases / "lpad_noise.s2p")

    assert len(network.f) == 3
    np.testing.assert_allclose(network.nfmin_db, [1.5, 1.8, 2.1], atol=1e-9)


@pytest.mark.parametrize(
    "name, message",
    [
        ("lpad_missing.s2p", "no such file"),
        ("lpad_half_line.s2p", "line 5: 4 numbers where 9"),
        ("lpad_short_point.s2p", "line 5: 8 numbers where 9"),
        ("lpad_empty_body.s2p", "no data points"),
        ("lpad_noise_half_line.s2p", "line 9: 3 numbers where 5"),
    ],
)
def test_missing_or_truncated_file_fails(cases, name, message):
    with pytest.raises(TouchstoneError, match=message):
        read_s2p(cases / name)


def test_write_rejects_wrong_suffix(tmp_path):
    network = as_network([1e9], np.zeros((1, 2, 2)))

    with pytest.raises(TouchstoneError, match="s2p"):
        write_s2p(tmp_path / "dut.s1p", network)
