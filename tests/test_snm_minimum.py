# -----------------------------------------------------------------------------
# test_snm_minimum.py  Smaller of two correlated lobes, known answers
# -----------------------------------------------------------------------------

import math
from statistics import NormalDist

import numpy as np
import pytest

from snm import MeasurementError
from snm import minimum

MEAN = 0.3457
SIGMA = 0.0181
UNIT = NormalDist()


def integrated_minimum(mean_x, sigma_x, mean_y, sigma_y, rho, points=801):
    """Mean and sigma of min(x, y) by direct quadrature over the joint density."""
    z = np.linspace(-9.0, 9.0, points)
    weights = np.exp(-0.5 * z * z) * (z[1] - z[0]) / math.sqrt(2 * math.pi)
    first, second = np.meshgrid(z, z, indexing="ij")
    x = mean_x + sigma_x * first
    y = mean_y + sigma_y * (rho * first + math.sqrt(1 - rho * rho) * second)
    low = np.minimum(x, y)
    joint = np.outer(weights, weights)
    mean = float(np.sum(joint * low))
    return mean, math.sqrt(float(np.sum(joint * (low - mean) ** 2)))


# -----------------------------------------------------------------------------
# Equal lobes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("rho", [-0.68, 0.0, 0.5])
def test_equal_lobes_closed_form(rho):
    # mean mu - s sqrt((1 - rho) / pi), variance s^2 (1 - (1 - rho) / pi)
    mean, sigma = minimum.smaller_of_two(MEAN, SIGMA, MEAN, SIGMA, rho)
    assert mean == pytest.approx(MEAN - SIGMA * math.sqrt((1 - rho) / math.pi), rel=1e-12)
    assert sigma == pytest.approx(SIGMA * math.sqrt(1 - (1 - rho) / math.pi), rel=1e-9)


def test_opposed_lobes():
    # rho = -1: the smaller lobe is mu - s |z|
    mean, sigma = minimum.smaller_of_two(MEAN, SIGMA, MEAN, SIGMA, -1.0)
    assert mean == pytest.approx(MEAN - SIGMA * math.sqrt(2 / math.pi), rel=1e-12)
    assert sigma == pytest.approx(SIGMA * math.sqrt(1 - 2 / math.pi), rel=1e-9)
    assert sigma / SIGMA == pytest.approx(0.6028, abs=1e-4)


def test_minimum_lies_below_and_narrows():
    # The maximum would lie above the lobes by the same amount.
    mean, sigma = minimum.smaller_of_two(MEAN, SIGMA, MEAN, SIGMA, -0.68)
    assert MEAN - mean == pytest.approx(0.01324, abs=2e-5)
    assert sigma == pytest.approx(0.01234, abs=2e-5)


def test_locked_lobes_keep_their_statistics():
    assert minimum.smaller_of_two(MEAN, SIGMA, MEAN, SIGMA, 1.0) == (MEAN, SIGMA)


def test_large_common_offset_keeps_the_sigma():
    _, near = minimum.smaller_of_two(0.0, 1e-3, 0.0, 1e-3, 0.0)
    _, far = minimum.smaller_of_two(1e6, 1e-3, 1e6, 1e-3, 0.0)
    assert far == pytest.approx(near, rel=1e-6)


# -----------------------------------------------------------------------------
# Unequal lobes in both orders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("rho", [-0.68, 0.3])
def test_unequal_lobes_against_quadrature(rho):
    upper, lower = (0.360, 0.0150), (0.340, 0.0210)
    expected = integrated_minimum(*upper, *lower, rho)
    for pair in ((*upper, *lower), (*lower, *upper)):
        mean, sigma = minimum.smaller_of_two(*pair, rho)
        assert mean == pytest.approx(expected[0], abs=1e-7)
        assert sigma == pytest.approx(expected[1], rel=1e-5)


def test_distant_lobes_give_the_lower_one():
    for pair in ((0.50, 0.010, 0.30, 0.020), (0.30, 0.020, 0.50, 0.010)):
        mean, sigma = minimum.smaller_of_two(*pair, -0.5)
        assert mean == pytest.approx(0.30, abs=1e-9)
        assert sigma == pytest.approx(0.020, rel=1e-6)


def test_locked_lobes_with_unequal_means_give_the_lower_one():
    assert minimum.smaller_of_two(0.35, SIGMA, 0.33, SIGMA, 1.0) == (0.33, SIGMA)
    assert minimum.smaller_of_two(0.33, SIGMA, 0.35, SIGMA, 1.0) == (0.33, SIGMA)


# -----------------------------------------------------------------------------
# Tail of either lobe
# -----------------------------------------------------------------------------

def test_both_below_known_orthant():
    # P(zx < 0, zy < 0) = 1/4 + asin(rho) / (2 pi)
    assert minimum.both_below(0.0, 0.0, 0.5) == pytest.approx(1 / 3, abs=1e-9)
    assert minimum.both_below(0.0, 0.0, -0.5) == pytest.approx(1 / 6, abs=1e-9)
    assert minimum.both_below(-1.0, 0.5, 0.0) == pytest.approx(UNIT.cdf(-1.0) * UNIT.cdf(0.5), abs=1e-9)


def test_both_below_of_locked_and_opposed_pairs():
    assert minimum.both_below(0.3, -0.2, 1.0) == pytest.approx(UNIT.cdf(-0.2), abs=1e-12)
    assert minimum.both_below(0.5, 0.5, -1.0) == pytest.approx(UNIT.cdf(0.5) - UNIT.cdf(-0.5), abs=1e-12)
    assert minimum.both_below(-0.5, -0.5, -1.0) == 0.0


def test_either_lobe_level_of_locked_lobes():
    level = minimum.either_lobe_level(MEAN, SIGMA, MEAN, SIGMA, 1.0)
    assert level == pytest.approx(MEAN - 4 * SIGMA, abs=1e-7)


def test_either_lobe_level_of_independent_lobes():
    share = 1 - math.sqrt(1 - minimum.FOUR_SIGMA_TAIL)
    level = minimum.either_lobe_level(MEAN, SIGMA, MEAN, SIGMA, 0.0)
    assert level == pytest.approx(MEAN + SIGMA * UNIT.inv_cdf(share), abs=1e-7)


def test_either_lobe_level_of_opposed_lobes():
    # never both below, so each lobe takes half the tail
    level = minimum.either_lobe_level(MEAN, SIGMA, MEAN, SIGMA, -1.0)
    assert level == pytest.approx(MEAN + SIGMA * UNIT.inv_cdf(minimum.FOUR_SIGMA_TAIL / 2), abs=1e-7)
    assert level < MEAN - 4 * SIGMA


def test_either_lobe_level_in_both_orders():
    forward = minimum.either_lobe_level(0.36, 0.015, 0.30, 0.020, -0.68)
    backward = minimum.either_lobe_level(0.30, 0.020, 0.36, 0.015, -0.68)
    assert forward == pytest.approx(backward, abs=1e-9)
    assert forward == pytest.approx(0.30 - 4 * 0.020, abs=2e-4)


def test_tail_of_minimum_is_lower_than_its_gaussian_fit():
    mean, sigma = minimum.smaller_of_two(MEAN, SIGMA, MEAN, SIGMA, -0.68)
    level = minimum.either_lobe_level(MEAN, SIGMA, MEAN, SIGMA, -0.68)
    assert level < MEAN - 4 * SIGMA < mean - 4 * sigma


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("pair", [
    (MEAN, -SIGMA, MEAN, SIGMA, 0.0),
    (MEAN, SIGMA, MEAN, -SIGMA, 0.0),
    (MEAN, SIGMA, MEAN, SIGMA, 1.5),
    (MEAN, SIGMA, MEAN, SIGMA, -1.01),
    (MEAN, SIGMA, MEAN, SIGMA, math.nan),
    (math.nan, SIGMA, MEAN, SIGMA, 0.0),
    (MEAN, math.inf, MEAN, SIGMA, 0.0),
])
def test_garbled_lobes_fail(pair):
    with pytest.raises(MeasurementError):
        minimum.smaller_of_two(*pair)
    with pytest.raises(MeasurementError):
        minimum.either_lobe_level(*pair)


@pytest.mark.parametrize("tail", [0.0, 0.5, -1e-5])
def test_bad_tail_fails(tail):
    with pytest.raises(MeasurementError, match="tail"):
        minimum.either_lobe_level(MEAN, SIGMA, MEAN, SIGMA, 0.0, tail=tail)


def test_lobe_without_spread_has_no_tail():
    with pytest.raises(MeasurementError, match="zero sigma"):
        minimum.either_lobe_level(MEAN, 0.0, MEAN, SIGMA, 0.0)
