import numpy as np
import pytest

from measure import MeasureError, delta, delta_magnitude, rollett_k, unconditionally_stable

# S11, S12, S21, S22 worked by hand:
# S12 S21 = 0.3 + 0.6j, delta = -0.2 - (0.3 + 0.6j) = -0.5 - 0.6j, |delta|^2 = 0.61
# K = (1 - 0.25 - 0.16 + 0.61) / (2 sqrt(0.45)) = 2 / sqrt(5)
HAND = np.array([[0.5, 0.1 + 0.2j], [3.0, -0.4]])


def test_hand_worked_matrix():
    assert delta(HAND)[0] == pytest.approx(-0.5 - 0.6j, abs=1e-15)
    assert delta_magnitude(HAND)[0] == pytest.approx(np.sqrt(0.61), rel=1e-12)
    assert rollett_k(HAND)[0] == pytest.approx(2 / np.sqrt(5), rel=1e-12)
    assert not unconditionally_stable(HAND)[0]


def test_matched_pad_is_stable():
    through = 1 / np.sqrt(2)
    pad = np.array([[[0.0, through], [through, 0.0]]] * 3)

    np.testing.assert_allclose(rollett_k(pad), 1.25, rtol=1e-12)
    np.testing.assert_allclose(delta_magnitude(pad), 0.5, rtol=1e-12)
    assert unconditionally_stable(pad).all()


def test_unilateral_gives_signed_infinity():
    stable = [[0.5, 0.0], [4.0, 0.3j]]
    one_port_active = [[1.2, 0.0], [4.0, 0.3]]
    both_ports_active = [[1.5, 0.0], [4.0, -2.0]]  # K = +inf, but |delta| > 1
    s = np.array([stable, one_port_active, both_ports_active])

    np.testing.assert_array_equal(rollett_k(s), [np.inf, -np.inf, np.inf])
    np.testing.assert_allclose(delta_magnitude(s), [0.15, 0.36, 3.0], rtol=1e-12)
    np.testing.assert_array_equal(unconditionally_stable(s), [True, False, False])


@pytest.mark.parametrize("s", [np.zeros((3, 3)), np.zeros((2, 2, 3)), [[np.nan, 0], [0, 0]], []])
def test_bad_shapes_are_rejected(s):
    with pytest.raises(MeasureError):
        rollett_k(s)
