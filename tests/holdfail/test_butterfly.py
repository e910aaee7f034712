# ==============================================================================
# test_butterfly.py : stable states, noise margins and boundary
# ==============================================================================

import math

import numpy as np
import pytest

from holdfail import butterfly

from synthetic import RAIL, curves, logistic


# ------------------------------------------------------------------------------
# States
# ------------------------------------------------------------------------------

def test_symmetric_latch_holds_both_states():
    has1, has0 = butterfly.states(curves(), 0.0, [0.0])
    assert has1[0] and has0[0]


def test_offsets_lose_the_right_state():
    latch = curves()
    has1, has0 = butterfly.states(latch, 0.0, [0.45, -0.45])
    assert not has1[0] and has0[0]          # right trip up: Q high is lost
    assert has1[1] and not has0[1]
    has1, has0 = butterfly.states(latch, 0.45, [0.0])
    assert has1[0] and not has0[0]          # left trip up: Q low is lost


def test_steep_latch_boundary_is_its_trip_point():
    latch = curves(steepness=400.0)
    g1, g0 = butterfly.boundary(latch, 0.0, 0.01)
    assert g1 == pytest.approx(0.5, abs=0.01)
    assert g0 == pytest.approx(-0.5, abs=0.01)


def test_boundary_is_mirrored_for_a_symmetric_latch():
    latch = curves()
    g1, g0 = butterfly.boundary(latch, 0.0, 0.01)
    assert g1 > 0.1
    assert g1 == pytest.approx(-g0, abs=1e-3)
    g1_left, _ = butterfly.boundary(latch, -0.05, 0.01)
    assert g1_left < g1                      # a lower left trip weakens state 1


def test_noise_margin_point_lies_on_the_boundary():
    latch = curves()
    margin1, margin0 = butterfly.noise_margins(latch)
    assert margin1 == pytest.approx(margin0, rel=1e-3)
    g1, _ = butterfly.boundary(latch, -margin1, 0.01)
    assert g1 == pytest.approx(margin1, abs=2e-3)


# ------------------------------------------------------------------------------
# Worst of two, both orders
# ------------------------------------------------------------------------------

def test_unequal_lobes_in_both_orders():
    first = butterfly.noise_margins(curves(left_trip=0.45, right_trip=0.55))
    second = butterfly.noise_margins(curves(left_trip=0.55, right_trip=0.45))
    assert first[0] != pytest.approx(first[1], rel=0.05)
    assert first[0] == pytest.approx(second[1], rel=1e-3)
    assert first[1] == pytest.approx(second[0], rel=1e-3)
    assert first[0] < first[1]              # lower left trip favours Q low


def test_lost_state_has_zero_margin():
    assert butterfly.noise_margins(curves(), dv1=0.0, dv2=0.6)[0] == 0.0


def test_touch_point_sits_on_the_side_of_its_state():
    latch = curves()
    g1, g0 = butterfly.boundary(latch, 0.0, 0.01)
    q, qb = butterfly.touch_point(latch, 0.0, g1, 0)
    assert q > qb
    q, qb = butterfly.touch_point(latch, 0.0, g0, 1)
    assert q < qb


# ------------------------------------------------------------------------------
# Garbled curves
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["nan", "falling", "flat", "short", "length", "narrow"])
def test_garbled_curves_fail(case):
    drive = np.linspace(-RAIL, 2.0 * RAIL, 301)
    left = logistic(drive, 0.5, 12.0)
    right = left.copy()
    if case == "nan":
        left[100] = math.nan
    elif case == "falling":
        drive = drive[::-1].copy()
    elif case == "flat":
        right = np.full(drive.size, 0.5)
    elif case == "short":
        drive, left, right = drive[:10], left[:10], right[:10]
    elif case == "length":
        right = right[:-1]
    else:
        drive = np.linspace(0.1, 0.9, 301)
        left = logistic(drive, 0.5, 40.0)
        right = left.copy()
    with pytest.raises(butterfly.BoundaryError):
        butterfly.Curves(drive, left, right, RAIL)
