from dataclasses import dataclass
from math import factorial

import numpy as np
from scipy.special import erfcx

PELGROM_HV_PMOS = 4.5  # mV um, one device
PELGROM_HV_NMOS = 7.0  # mV um, one device

SQRT_PI = np.sqrt(np.pi)
SERIES_TERMS = 20


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    width: float
    length: float

    @property
    def x1(self):
        return self.x0 + self.width

    @property
    def y1(self):
        return self.y0 + self.length

    @property
    def area(self):
        return self.width * self.length


def peak(pelgrom, lc):
    """Peak a of R, so that a device much larger than lc^2 has sigma = pelgrom / sqrt(area).

    Its variance tends to a pi lc^2 / area, because R integrates to a pi lc^2 over the plane.
    """
    return pelgrom**2 / (np.pi * lc**2)


# ONE-DIMENSIONAL INTEGRALS

def _tail(z):
    """exp(-z^2) - sqrt(pi) |z| erfc(|z|), which decays like exp(-z^2) / (2 z^2)."""
    z = np.abs(z)
    return np.exp(-z * z) * (1.0 - SQRT_PI * z * erfcx(z))


def _excess(z):
    """sqrt(pi) z erf(z) + exp(-z^2) - 1 - z^2, the second antiderivative of g - 1 over lc^2 / 2.

    Below z = 1 the power series is summed, because the closed form cancels down to -z^4 / 6.
    """
    z = np.abs(z)
    small = np.minimum(z, 1.0)
    series = sum((-1) ** (n + 1) * small ** (2 * n) / (factorial(n) * (2 * n - 1))
                 for n in range(2, SERIES_TERMS))
    closed = SQRT_PI * z - 1.0 + _tail(z) - z * z
    return np.where(z < 1.0, series, closed)


def _corner_distances(a0, a1, b0, b1):
    """The four distances of the second difference, with their signs."""
    return (a1 - b0, +1.0), (a0 - b0, -1.0), (a1 - b1, -1.0), (a0 - b1, +1.0)


def gauss_integral(a0, a1, b0, b1, lc):
    """Integral of exp(-(x - y)^2 / lc^2) over x in [a0, a1] and y in [b0, b1].

    The integrand's second antiderivative is (lc^2 / 2) (sqrt(pi) |z| - 1 + tail(z)) with
    z = u / lc. Its linear part sums to sqrt(pi) lc times the overlap of the two intervals and
    its constant cancels, so only the tails are summed. When lc is much shorter than the intervals
    the tails are small and the plain erf form would subtract large numbers instead.
    """
    overlap = np.clip(np.minimum(a1, b1) - np.maximum(a0, b0), 0.0, None)
    tails = sum(sign * _tail(u / lc) for u, sign in _corner_distances(a0, a1, b0, b1))
    return SQRT_PI * lc * overlap + 0.5 * lc**2 * tails


def gauss_excess_integral(a0, a1, b0, b1, lc):
    """Integral of exp(-(x - y)^2 / lc^2) - 1 over the same intervals, accurate when lc is long."""
    return 0.5 * lc**2 * sum(sign * _excess(u / lc)
                             for u, sign in _corner_distances(a0, a1, b0, b1))


# DEVICES AND PAIRS

def _edges(device):
    x0 = np.array([r.x0 for r in device])
    x1 = np.array([r.x1 for r in device])
    y0 = np.array([r.y0 for r in device])
    y1 = np.array([r.y1 for r in device])
    return x0, x1, y0, y1


def _area(device):
    return sum(r.area for r in device)


def covariance(first, second, lc, a):
    """Covariance of two devices' thresholds, in mV^2 with lengths in um.

    The threshold is a stationary process with R(dx, dy) = a exp(-(dx^2 + dy^2) / lc^2), and a
    device's threshold is its average over the device's gate, after "A statistical mismatch
    analysis of MOS transistor pairs with a Gaussian autocorrelation of process parameters",
    sections II and III. A device is a list of unit rectangles, so the covariance is R
    integrated over both gates and divided by both areas. R is separable, so each pair of
    rectangles contributes a product of two 1-D integrals.
    """
    fx0, fx1, fy0, fy1 = (e[:, None] for e in _edges(first))
    sx0, sx1, sy0, sy1 = (e[None, :] for e in _edges(second))
    total = np.sum(gauss_integral(fx0, fx1, sx0, sx1, lc) * gauss_integral(fy0, fy1, sy0, sy1, lc))
    return a * total / (_area(first) * _area(second))


def variance(device, lc, a):
    return covariance(device, device, lc, a)


def _extent(rects):
    x0, x1, y0, y1 = _edges(rects)
    return max(x1.max() - x0.min(), y1.max() - y0.min())


def pair_variance(first, second, lc, a):
    """var(first - second) = var(first) + var(second) - 2 cov(first, second).

    When lc approaches the size of the layout every term is close to a and the difference is
    lost to rounding. There a constant is taken out of R, which leaves the pair's variance
    unchanged because the weights of the two devices sum to zero, and
    exp(-dx^2) exp(-dy^2) - 1 = (gx - 1)(gy - 1) + (gx - 1) + (gy - 1) keeps it separable.
    That form loses accuracy when lc is short instead, so it is used from a tenth of the layout's
    extent up, where both forms agree to about 1e-10 against 60-digit arithmetic.
    """
    if lc < 0.1 * _extent(first + second):
        return variance(first, lc, a) + variance(second, lc, a) - 2.0 * covariance(first, second, lc, a)

    rects = first + second
    weight = np.array([1.0 / _area(first)] * len(first) + [-1.0 / _area(second)] * len(second))
    x0, x1, y0, y1 = _edges(rects)
    width = (x1 - x0)[:, None] * (x1 - x0)[None, :]
    length = (y1 - y0)[:, None] * (y1 - y0)[None, :]
    excess_x = gauss_excess_integral(x0[:, None], x1[:, None], x0[None, :], x1[None, :], lc)
    excess_y = gauss_excess_integral(y0[:, None], y1[:, None], y0[None, :], y1[None, :], lc)
    kernel = excess_x * excess_y + excess_x * length + width * excess_y
    return a * weight @ kernel @ weight


def pair_sigma(first, second, lc, pelgrom=PELGROM_HV_PMOS):
    """Sigma of the pair's threshold difference, in mV."""
    var = pair_variance(first, second, lc, peak(pelgrom, lc))
    if not var >= 0.0:
        raise ArithmeticError(f"pair variance {var} at lc = {lc} um")
    return float(np.sqrt(var))


def pelgrom_pair_sigma(area, pelgrom=PELGROM_HV_PMOS):
    """Two independent devices of the given gate area each."""
    return np.sqrt(2.0) * pelgrom / np.sqrt(area)
