# ==============================================================================
# probability.py : failure integral and closed form
# ==============================================================================
# Probabilities are carried as natural logarithms, so a boundary tens of
# sigma out gives a small number instead of an underflow to 0.

import math

import numpy as np

LOG_HALF = math.log(0.5)


def log_erfc(z):
    if z == math.inf:
        return -math.inf
    if z < 25.0:
        return math.log(math.erfc(z))
    # asymptotic series, past the reach of math.erfc
    inverse = 1.0 / (z * z)
    series = 1.0 - 0.5 * inverse + 0.75 * inverse ** 2 - 1.875 * inverse ** 3
    return -z * z - math.log(z * math.sqrt(math.pi)) + math.log(series)


def log_tail(threshold, sigma):
    """log P(x > threshold) for x normal with zero mean."""
    if threshold == -math.inf:
        return 0.0
    return LOG_HALF + log_erfc(threshold / (math.sqrt(2.0) * sigma))


def log_sum(values):
    values = np.asarray([v for v in values if v > -math.inf], dtype=float)
    if values.size == 0:
        return -math.inf
    peak = values.max()
    return float(peak + math.log(np.exp(values - peak).sum()))


def log_failure(dv1, g1, g0, sigma1, sigma2, tails=True, mean1=0.0, mean2=0.0):
    """log P of failure, of losing state 1 and of losing state 0.

    Over a rising dv1 grid, state 1 is lost above g1 and state 0 below g0;
    the cell fails unless g0 < dv2 < g1. dv1 and dv2 are normal with the
    given means and sigmas. With TAILS, dv1 beyond the grid counts as failing.
    """
    dv1 = np.asarray(dv1, dtype=float)
    step = np.diff(dv1)
    if dv1.size < 3 or not np.all(step > 0):
        raise ValueError("dv1 grid must rise and hold three points or more")
    if len(g1) != dv1.size or len(g0) != dv1.size:
        raise ValueError("boundary and grid differ in length")
    if not (sigma1 > 0 and sigma2 > 0):
        raise ValueError("sigma must be positive")
    if any(math.isnan(b) for b in list(g1) + list(g0)):
        raise ValueError("boundary has a NaN")

    # trapezoid weights
    width = np.zeros(dv1.size)
    width[:-1] += 0.5 * step
    width[1:] += 0.5 * step
    weight = np.log(width)
    density = -0.5 * ((dv1 - mean1) / sigma1) ** 2 - math.log(sigma1 * math.sqrt(2.0 * math.pi))
    lost1, lost0, failing = [], [], []
    for i, (upper, lower) in enumerate(zip(g1, g0)):
        base = weight[i] + density[i]
        above, below = log_tail(upper - mean2, sigma2), log_tail(mean2 - lower, sigma2)
        lost1.append(base + above)
        lost0.append(base + below)
        failing.append(base + (0.0 if lower >= upper else log_sum([above, below])))
    if tails:
        beyond = [log_tail(mean1 - dv1[0], sigma1), log_tail(dv1[-1] - mean1, sigma1)]
        failing += beyond
        lost1 += beyond
        lost0 += beyond
    return log_sum(failing), log_sum(lost1), log_sum(lost0)


def log_closed_form(snm, dv_lost, sigma):
    """log P of losing one state from its noise margin and axis offset.

    The boundary is taken as the straight line through (dv_lost, 0) and
    (snm, -snm), as in the closed form of the presentation.
    """
    if snm <= 0:
        return 0.0
    if not dv_lost > snm:
        raise ValueError("axis offset at failure must exceed the noise margin")
    slope = snm / (dv_lost - snm)
    distance = dv_lost * slope / math.sqrt(1.0 + slope * slope)
    return log_tail(distance, sigma)


def format_ppm(log_p):
    """A probability in ppm as text, without underflow."""
    if log_p == -math.inf:
        return "0"
    exponent10 = log_p / math.log(10.0) + 6.0
    whole = math.floor(exponent10)
    mantissa = round(10.0 ** (exponent10 - whole), 4)
    if mantissa >= 10.0:
        mantissa, whole = mantissa / 10.0, whole + 1
    return f"{mantissa:.4f}e{whole:+03d}"
