# -----------------------------------------------------------------------------
# minimum.py  Smaller of two correlated Gaussian lobes
# -----------------------------------------------------------------------------
#
# The read SNM is the smaller of the two butterfly lobes, and the lobes share
# all six devices, so they are correlated Gaussians. The mean and sigma of
# their minimum follow C. E. Clark, "The greatest of a finite set of random
# variables", Operations Research, 1961, from the exact first and second
# moments of max(x, y) for two jointly normal variables, applied to
# min(x, y) = -max(-x, -y).

import math

import numpy as np

from snm import MeasurementError

# one-sided tail beyond 4 sigma
FOUR_SIGMA_TAIL = 0.5 * math.erfc(4 / math.sqrt(2))

INTEGRATION_POINTS = 4001
INTEGRATION_SPAN = 12.0
BISECTIONS = 60


def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def normal_pdf(x):
    return math.exp(-0.5 * x * x) / math.sqrt(2 * math.pi)


def check_pair(mean_x, sigma_x, mean_y, sigma_y, rho):
    values = (mean_x, sigma_x, mean_y, sigma_y, rho)
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"non-finite lobe statistics {values}")
    if sigma_x < 0 or sigma_y < 0:
        raise MeasurementError(f"negative lobe sigma ({sigma_x:.6g}, {sigma_y:.6g})")
    if abs(rho) > 1 + 1e-12:
        raise MeasurementError(f"correlation {rho:.6g} outside -1 to 1")
    return max(-1.0, min(1.0, rho))


# -----------------------------------------------------------------------------
# Mean and sigma of the minimum
# -----------------------------------------------------------------------------

def smaller_of_two(mean_x, sigma_x, mean_y, sigma_y, rho):
    """Mean and sigma of min(x, y) for jointly Gaussian x and y.

    Clark's spread of the difference and standardised gap, taken for -x and
    -y, are

        a     = sqrt(sigma_x^2 + sigma_y^2 - 2 rho sigma_x sigma_y)
        alpha = (mean_y - mean_x) / a

    and his first two moments of max(-x, -y) give those of the minimum

        m1 = mean_x Phi(alpha) + mean_y Phi(-alpha) - a phi(alpha)
        m2 = (mean_x^2 + sigma_x^2) Phi(alpha) + (mean_y^2 + sigma_y^2) Phi(-alpha)
             - (mean_x + mean_y) a phi(alpha)

    and the sigma is sqrt(m2 - m1^2).
    """
    rho = check_pair(mean_x, sigma_x, mean_y, sigma_y, rho)

    spread_squared = sigma_x ** 2 + sigma_y ** 2 - 2 * rho * sigma_x * sigma_y
    scale = max(sigma_x, sigma_y)

    # The difference of the lobes does not vary, so the lobe with the lower
    # mean is always the smaller one.
    if spread_squared <= (1e-9 * scale) ** 2:
        return (mean_x, sigma_x) if mean_x <= mean_y else (mean_y, sigma_y)

    a = math.sqrt(spread_squared)
    alpha = (mean_y - mean_x) / a
    below, above, density = normal_cdf(alpha), normal_cdf(-alpha), normal_pdf(alpha)

    # Take the moments about the lower mean. About zero, the variance is the
    # small difference of two large second moments and loses its digits once
    # the means are far larger than the sigmas.
    base = min(mean_x, mean_y)
    x, y = mean_x - base, mean_y - base
    first = x * below + y * above - a * density
    second = (x ** 2 + sigma_x ** 2) * below + (y ** 2 + sigma_y ** 2) * above - (x + y) * a * density
    return base + first, math.sqrt(max(0.0, second - first ** 2))


# -----------------------------------------------------------------------------
# Tail of either lobe
# -----------------------------------------------------------------------------

def both_below(h_x, h_y, rho):
    """P(zx < h_x and zy < h_y) for unit normals with correlation rho."""
    if rho >= 1.0:
        return normal_cdf(min(h_x, h_y))
    if rho <= -1.0:
        return max(0.0, normal_cdf(h_x) - normal_cdf(-h_y))

    # integrate over zx the chance that zy lies below h_y
    top = min(h_x, INTEGRATION_SPAN)
    if top <= -INTEGRATION_SPAN:
        return 0.0
    z = np.linspace(-INTEGRATION_SPAN, top, INTEGRATION_POINTS)
    spread = math.sqrt(1 - rho * rho)
    inner = np.array([normal_cdf((h_y - rho * value) / spread) for value in z])
    density = np.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)
    step = z[1] - z[0]
    weights = np.ones_like(z)
    weights[1:-1:2], weights[2:-1:2] = 4.0, 2.0
    return float(step / 3 * np.sum(weights * density * inner))


def either_below(level, mean_x, sigma_x, mean_y, sigma_y, rho):
    """Probability that at least one lobe lies below level."""
    rho = check_pair(mean_x, sigma_x, mean_y, sigma_y, rho)
    if sigma_x == 0 or sigma_y == 0:
        raise MeasurementError("a lobe with zero sigma has no tail")
    h_x, h_y = (level - mean_x) / sigma_x, (level - mean_y) / sigma_y
    return normal_cdf(h_x) + normal_cdf(h_y) - both_below(h_x, h_y, rho)


def either_lobe_level(mean_x, sigma_x, mean_y, sigma_y, rho, tail=FOUR_SIGMA_TAIL):
    """SNM level below which either lobe falls with probability tail."""
    if not 0 < tail < 0.5:
        raise MeasurementError(f"tail probability {tail}")
    rho = check_pair(mean_x, sigma_x, mean_y, sigma_y, rho)

    # bisection between a level that holds and one that does not
    high = min(mean_x, mean_y)
    low = min(mean_x - 10 * sigma_x, mean_y - 10 * sigma_y)
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if either_below(middle, mean_x, sigma_x, mean_y, sigma_y, rho) > tail:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)
