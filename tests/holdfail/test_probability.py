# ==============================================================================
# test_probability.py : failure integral and closed form
# ==============================================================================

import math

import numpy as np
import pytest

from holdfail import probability


def tail(z):
    return 0.5 * math.erfc(z / math.sqrt(2.0))


def grid(sigma, reach=60.0, per_sigma=8):
    count = int(reach * per_sigma)
    return np.linspace(-reach * sigma, reach * sigma, 2 * count + 1)


# ------------------------------------------------------------------------------
# Straight boundaries
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [0.5, -1.0, 0.0])
def test_straight_boundary_matches_normal_tail(slope):
    sigma1, sigma2, intercept = 0.010, 0.014, 0.045
    dv1 = grid(sigma1)
    g1 = intercept + slope * dv1
    g0 = np.full(dv1.size, -math.inf)
    log_p, log_p1, log_p0 = probability.log_failure(dv1, g1, g0, sigma1, sigma2, tails=False)
    expected = tail(intercept / math.sqrt(sigma2 ** 2 + (slope * sigma1) ** 2))
    assert math.exp(log_p) == pytest.approx(expected, rel=1e-4)
    assert log_p1 == pytest.approx(log_p, rel=1e-9)
    assert log_p0 == -math.inf


def test_means_move_the_boundary_in_sigma_units():
    sigma1, sigma2, intercept, slope = 0.010, 0.014, 0.045, 0.5
    mean1, mean2 = -0.004, 0.006
    dv1 = grid(sigma1)
    g1 = intercept + slope * dv1
    g0 = np.full(dv1.size, -math.inf)
    log_p = probability.log_failure(dv1, g1, g0, sigma1, sigma2, tails=False, mean1=mean1, mean2=mean2)[0]
    margin = intercept + slope * mean1 - mean2
    expected = tail(margin / math.sqrt(sigma2 ** 2 + (slope * sigma1) ** 2))
    assert math.exp(log_p) == pytest.approx(expected, rel=1e-4)


def test_boundary_ten_sigma_out_keeps_its_value():
    sigma = 0.010
    dv_lost = 10.0 * sigma * math.sqrt(2.0)      # line at 45 degrees, 10 sigma away
    snm = 0.5 * dv_lost
    dv1 = grid(sigma)
    g1 = dv1 + dv_lost
    g0 = np.full(dv1.size, -math.inf)
    log_p = probability.log_failure(dv1, g1, g0, sigma, sigma, tails=False)[0]
    assert log_p > -math.inf
    assert log_p == pytest.approx(math.log(tail(10.0)), rel=1e-5)
    assert probability.log_closed_form(snm, dv_lost, sigma) == pytest.approx(log_p, rel=1e-5)
    assert probability.format_ppm(log_p) == "7.6199e-18"


def test_closed_form_is_exact_on_its_own_straight_line():
    sigma, snm, dv_lost = 0.010, 0.100, 0.130
    slope = snm / (dv_lost - snm)
    dv1 = grid(sigma)
    g1 = slope * (dv1 + dv_lost)                   # through (-dv_lost, 0) and (-snm, snm)
    g0 = np.full(dv1.size, -math.inf)
    log_p = probability.log_failure(dv1, g1, g0, sigma, sigma, tails=False)[0]
    assert probability.log_closed_form(snm, dv_lost, sigma) == pytest.approx(log_p, rel=1e-5)
    assert log_p < -20.0


def test_forty_sigma_is_small_but_not_zero():
    log_p = probability.log_tail(0.40, 0.010)
    assert -810.0 < log_p < -790.0
    assert probability.format_ppm(log_p) != "0"


# ------------------------------------------------------------------------------
# Both states
# ------------------------------------------------------------------------------

def test_both_states_add_in_either_order():
    sigma = 0.010
    dv1 = grid(sigma)
    near = np.full(dv1.size, 0.030)
    far = np.full(dv1.size, 0.040)
    first = probability.log_failure(dv1, near, -far, sigma, sigma, tails=False)
    second = probability.log_failure(dv1, far, -near, sigma, sigma, tails=False)
    total = tail(3.0) + tail(4.0)
    assert math.exp(first[0]) == pytest.approx(total, rel=1e-6)
    assert math.exp(second[0]) == pytest.approx(total, rel=1e-6)
    assert math.exp(first[1]) == pytest.approx(tail(3.0), rel=1e-6)
    assert math.exp(second[2]) == pytest.approx(tail(3.0), rel=1e-6)


def test_overlapping_losses_count_once():
    sigma = 0.010
    dv1 = grid(sigma)
    g1 = np.full(dv1.size, -math.inf)
    g0 = np.full(dv1.size, math.inf)
    assert probability.log_failure(dv1, g1, g0, sigma, sigma)[0] == pytest.approx(0.0, abs=1e-9)


def test_uneven_grid_integrates_a_step():
    # state 1 is lost only for dv1 above 2 sigma: P = Q(2)
    sigma = 0.010
    coarse = np.linspace(-0.2, 0.2, 161)
    fine = np.linspace(0.0195, 0.0205, 101)
    dv1 = np.unique(np.concatenate([coarse, fine]))
    g1 = np.where(dv1 > 0.02, -math.inf, math.inf)
    g0 = np.full(dv1.size, -math.inf)
    log_p = probability.log_failure(dv1, g1, g0, sigma, sigma, tails=False)[0]
    assert math.exp(log_p) == pytest.approx(tail(2.0), rel=0.05)   # trapezoid end error


def test_grid_tails_count_as_failing():
    sigma = 0.010
    dv1 = np.linspace(-0.03, 0.03, 61)
    never = np.full(dv1.size, math.inf)
    log_p = probability.log_failure(dv1, never, -never, sigma, sigma, tails=True)[0]
    assert math.exp(log_p) == pytest.approx(2.0 * tail(3.0), rel=1e-9)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["nan", "length", "repeated", "sigma", "short"])
def test_garbled_boundary_fails(case):
    dv1 = np.linspace(-0.1, 0.1, 41)
    g1 = np.full(dv1.size, 0.05)
    g0 = -g1.copy()
    sigma = 0.01
    if case == "nan":
        g1[7] = math.nan
    elif case == "length":
        g0 = g0[:-1]
    elif case == "repeated":
        dv1[3] = dv1[2]
    elif case == "sigma":
        sigma = 0.0
    else:
        dv1, g1, g0 = dv1[:2], g1[:2], g0[:2]
    with pytest.raises(ValueError):
        probability.log_failure(dv1, g1, g0, sigma, 0.01)


def test_closed_form_rejects_offset_below_margin():
    with pytest.raises(ValueError):
        probability.log_closed_form(0.1, 0.09, 0.01)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("z", [0.5, 5.0, 24.9, 25.1, 30.0])
def test_log_erfc_is_continuous_past_the_series_switch(z):
    if z < 26.0:
        assert probability.log_erfc(z) == pytest.approx(math.log(math.erfc(z)), rel=1e-9)
    else:
        assert probability.log_erfc(z) == pytest.approx(-z * z - math.log(z * math.sqrt(math.pi)), rel=1e-3)


def test_format_ppm():
    assert probability.format_ppm(math.log(1e-6)) == "1.0000e+00"
    assert probability.format_ppm(math.log(2.5e-3)) == "2.5000e+03"
    assert probability.format_ppm(math.log(2.5) - 300 * math.log(10)) == "2.5000e-294"
    assert probability.format_ppm(math.log(9.99999e-7)) == "1.0000e+00"
    assert probability.format_ppm(-math.inf) == "0"
