# ==============================================================================
# test_analysis.py : figures of the calculator on synthetic latches
# ==============================================================================

import math

import pytest

from holdfail import analysis, butterfly

from synthetic import curves


def constant(sigma_left, sigma_right, calls=None):
    def sigma_at(level_left, level_right):
        if calls is not None:
            calls.append((level_left, level_right))
        return sigma_left, sigma_right, [("device", "delvto", sigma_left)], 0.0, 0.0
    return sigma_at


def tail(z):
    return 0.5 * math.erfc(z / math.sqrt(2.0))


def test_steep_latch_matches_its_corner_boundary():
    # with steep curves each state is lost once either offset passes the
    # trip margin, so each state fails with 2 Q(a/s) - Q(a/s)^2
    latch = curves(steepness=400.0)
    sigma = 0.1
    result = analysis.figures(latch, constant(sigma, sigma))
    g1, _ = butterfly.boundary(latch, 0.0, 0.005)
    one = tail(g1 / sigma)
    expected = 2.0 * (2.0 * one - one * one)
    assert math.exp(result["log_pfail"]) == pytest.approx(expected, rel=0.15)


def test_touch_levels_reach_the_sigma_function():
    calls = []
    analysis.figures(curves(), constant(0.05, 0.05, calls))
    assert calls[0] == (None, None)
    touched = [c for c in calls[1:] if c[0] is not None]
    assert touched
    assert any(q > qb for q, qb in touched) and any(q < qb for q, qb in touched)


def test_asymmetric_latch_in_both_orders():
    first = analysis.figures(curves(left_trip=0.47, right_trip=0.53), constant(0.05, 0.05))
    second = analysis.figures(curves(left_trip=0.53, right_trip=0.47), constant(0.05, 0.05))
    margins = butterfly.noise_margins(curves(left_trip=0.47, right_trip=0.53))
    assert first["snm"] == pytest.approx(min(margins), rel=1e-6)
    assert second["snm"] == pytest.approx(first["snm"], rel=1e-3)
    assert second["log_pfail"] == pytest.approx(first["log_pfail"], rel=1e-2)
    lost = [s["log_p"] for s in first["states"]]
    assert lost[0] > lost[1]                 # state 1 is the weaker one here
    mirrored = [s["log_p"] for s in second["states"]]
    assert mirrored[1] == pytest.approx(lost[0], rel=1e-2)


def test_unequal_sigmas_in_both_orders():
    latch = curves()
    first = analysis.figures(latch, constant(0.04, 0.06))
    second = analysis.figures(latch, constant(0.06, 0.04))
    assert first["sigma"] == pytest.approx(0.06)
    assert second["sigma"] == pytest.approx(0.06)
    assert first["log_pfail"] == pytest.approx(second["log_pfail"], rel=1e-2)


def test_larger_sigma_fails_more():
    latch = curves()
    narrow = analysis.figures(latch, constant(0.04, 0.04))["log_pfail"]
    wide = analysis.figures(latch, constant(0.08, 0.08))["log_pfail"]
    assert wide > narrow + 5.0


# ------------------------------------------------------------------------------
# Write failure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("select", [0, 1])
def test_write_failure_in_both_directions(select):
    # the old state survives only if the written side's trip falls 0.1 V
    trips = (0.5, 1.1) if select == 0 else (1.1, 0.5)
    latch = curves(left_trip=trips[0], right_trip=trips[1], steepness=400.0)
    result = analysis.write_figures(latch, constant(0.05, 0.05), select)
    assert math.exp(result["log_pfail"]) == pytest.approx(tail(2.0), rel=0.1)
    assert result["distance"] == pytest.approx(2.0, abs=0.1)
