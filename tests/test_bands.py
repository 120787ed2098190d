import numpy as np
import pytest

from measure import BandError, band_points, value_at, worst_in_band

FREQ = np.linspace(1e9, 3e9, 41)  # 50 MHz steps


def test_value_at_interpolates():
    y = 2.0 * FREQ / 1e9

    assert value_at(FREQ, y, 1.525e9) == pytest.approx(3.05, rel=1e-12)
    assert value_at(FREQ, y, 3e9) == pytest.approx(6.0, rel=1e-12)
    assert value_at(FREQ, (1 - 1j) * y, 2.01e9) == pytest.approx(4.02 - 4.02j, rel=1e-12)


@pytest.mark.parametrize("f0", [0.99e9, 3.01e9])
def test_value_at_outside_sweep_fails(f0):
    with pytest.raises(BandError, match="outside the sweep"):
        value_at(FREQ, FREQ, f0)


@pytest.mark.parametrize(
    "y, worst, expected",
    [
        ([1.0, 3.0], "max", (3.0, 2e9)),
        ([3.0, 1.0], "max", (3.0, 1e9)),
        ([1.0, 3.0], "min", (1.0, 1e9)),
        ([3.0, 1.0], "min", (1.0, 2e9)),
    ],
)
def test_worst_of_two_points_in_both_orders(y, worst, expected):
    assert worst_in_band([1e9, 2e9], y, 1e9, 2e9, worst=worst, min_points=2) == expected


def test_worst_ignores_points_outside_band():
    y = np.zeros_like(FREQ)
    y[FREQ < 1.5e9] = 9.0  # out of band, above and below everything inside
    y[FREQ > 2.5e9] = -9.0
    y[20] = 1.0
    y[25] = -1.0

    assert worst_in_band(FREQ, y, 1.5e9, 2.5e9, worst="max") == pytest.approx((1.0, 2e9))
    assert worst_in_band(FREQ, y, 1.5e9, 2.5e9, worst="min") == pytest.approx((-1.0, 2.25e9))


def test_band_edges_are_inclusive():
    assert np.count_nonzero(band_points(FREQ, 1.5e9, 2.5e9)) == 21


def test_too_few_points_fails():
    with pytest.raises(BandError, match="only 20 sweep points"):
        worst_in_band(FREQ, FREQ, 1.5e9, 2.45e9)


@pytest.mark.parametrize("band", [(0.9e9, 2e9), (2e9, 3.1e9), (2e9, 2e9), (2.5e9, 1.5e9)])
def test_band_outside_sweep_or_empty_fails(band):
    with pytest.raises(BandError):
        worst_in_band(FREQ, FREQ, *band, min_points=1)


@pytest.mark.parametrize(
    "y, worst",
    [(np.ones(41, dtype=complex), "max"), (np.ones(40), "max"), (np.ones(41), "mean")],
)
def test_bad_trace_or_choice_fails(y, worst):
    with pytest.raises(BandError):
        worst_in_band(FREQ, y, 1e9, 3e9, worst=worst)
