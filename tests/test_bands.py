import numpy as np
import pytest

from measure import BandError, band_points, rejection_db, ripple_db, value_at, worst_in_band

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


# SELECTIVITY
SPAN = np.linspace(1e9, 8e9, 281)  # 25 MHz steps, as the band benches' full sweep


def test_ripple_known_answer():
    y = np.zeros_like(SPAN)
    y[(SPAN >= 3e9) & (SPAN <= 5e9)] = 14.0
    y[SPAN == 3.5e9] = 16.5
    y[SPAN == 5e9] = 13.0
    y[SPAN == 2e9] = 30.0  # out of band

    assert ripple_db(SPAN, y, 3e9, 5e9) == pytest.approx((3.5, 3.5e9, 5e9))


@pytest.mark.parametrize("y, expected", [([1.0, 4.0], (3.0, 2e9, 1e9)), ([4.0, 1.0], (3.0, 1e9, 2e9))])
def test_ripple_in_both_orders(y, expected):
    assert ripple_db([1e9, 2e9], y, 1e9, 2e9, min_points=2) == expected


def test_rejection_at_one_frequency_known_answer():
    y = np.where(SPAN < 3e9, 15.0, 5.0)
    y[SPAN == 4e9] = 8.0  # the greatest unwanted gain

    assert rejection_db(SPAN, y, 2.44e9, (3.3e9, 5e9)) == pytest.approx((7.0, 2.44e9, 4e9))


def test_rejection_of_a_band_takes_its_least():
    y = np.full_like(SPAN, 10.0)
    y[SPAN == 4.5e9] = 9.0  # least wanted
    y[SPAN == 2.45e9] = 11.5  # greatest unwanted

    rejection = rejection_db(SPAN, y, (3e9, 5e9), (2.4e9, 2.5e9), unwanted_points=5)
    assert rejection == pytest.approx((-2.5, 4.5e9, 2.45e9))


@pytest.mark.parametrize(
    "y, expected",
    [([9.0, 2.0, 5.0, 3.0], (4.0, 1e9, 3e9)), ([9.0, 2.0, 3.0, 5.0], (4.0, 1e9, 4e9))],
)
def test_rejection_picks_the_greatest_unwanted_in_both_orders(y, expected):
    freq = [1e9, 2e9, 3e9, 4e9]
    assert rejection_db(freq, y, 1e9, (2e9, 4e9), unwanted_points=3) == expected


@pytest.mark.parametrize(
    "y, expected",
    [([3.0, 6.0, 1.0], (2.0, 1e9, 3e9)), ([6.0, 3.0, 1.0], (2.0, 2e9, 3e9))],
)
def test_rejection_picks_the_least_wanted_in_both_orders(y, expected):
    freq = [1e9, 2e9, 3e9]
    assert rejection_db(freq, y, (1e9, 2e9), (3e9, 3e9 + 1), min_points=2, unwanted_points=1) == expected


@pytest.mark.parametrize(
    "wanted, unwanted",
    [(9e9, (3.3e9, 5e9)), (2.44e9, (3.3e9, 9e9)), (2.44e9, (5e9, 3.3e9)), (2.44e9, 3.3e9),
     ((3e9,), (2.4e9, 2.5e9)), ("2.44 GHz", (3.3e9, 5e9)), (float("nan"), (3.3e9, 5e9))],
)
def test_rejection_with_a_bad_band_fails(wanted, unwanted):
    with pytest.raises(BandError):
        rejection_db(SPAN, np.ones_like(SPAN), wanted, unwanted, unwanted_points=5)


@pytest.mark.parametrize("y", [np.ones(280), np.full(281, np.nan), np.ones(281, dtype=complex)])
def test_selectivity_of_a_garbled_trace_fails(y):
    with pytest.raises(BandError):
        rejection_db(SPAN, y, 2.44e9, (3.3e9, 5e9))
    with pytest.raises(BandError):
        ripple_db(SPAN, y, 3e9, 5e9)
