# ==============================================================================
# test_vret_sweep.py : data-retention voltage from the VRET sweep
# ==============================================================================

import math

import pytest

from holdfail import vret_sweep


def test_crossing_interpolated_in_log():
    # log10 P falls from -4 to -8 between 200 and 300 mV: 1 ppm at 250 mV
    vret, bound = vret_sweep.retention_voltage([(0.2, -4.0), (0.3, -8.0), (0.4, -12.0)])
    assert bound == "="
    assert vret == pytest.approx(0.25, abs=1e-9)


def test_order_of_points_does_not_matter():
    points = [(0.4, -12.0), (0.1, -1.0), (0.3, -7.0), (0.2, -5.0)]
    vret, bound = vret_sweep.retention_voltage(points)
    assert bound == "="
    assert vret == pytest.approx(0.25, abs=1e-9)
    assert vret_sweep.retention_voltage(list(reversed(points))) == (vret, bound)


def test_higher_failure_gives_higher_voltage():
    low = vret_sweep.retention_voltage([(0.2, -5.0), (0.3, -7.0)])[0]
    high = vret_sweep.retention_voltage([(0.2, -3.0), (0.3, -6.5)])[0]
    assert low == pytest.approx(0.25)
    assert high == pytest.approx(0.3 - 0.5 / 3.5 * 0.1)
    assert high > low


def test_every_point_met_or_none():
    assert vret_sweep.retention_voltage([(0.1, -7.0), (0.2, -20.0)]) == (0.1, "<")
    assert vret_sweep.retention_voltage([(0.1, -1.0), (0.5, -5.9)]) == (0.5, ">")


def test_zero_probability_above():
    assert vret_sweep.retention_voltage([(0.2, -3.0), (0.3, -math.inf)]) == (0.3, "=")


def test_failed_point_at_crossing():
    assert vret_sweep.retention_voltage([(0.2, -3.0), (0.3, None), (0.4, -9.0)]) is None
    # a failed point below the crossing does not matter
    assert vret_sweep.retention_voltage([(0.1, None), (0.2, -3.0), (0.3, -9.0)])[1] == "="


@pytest.mark.parametrize("points", [[], [(0.2, "x")], [(None, -3.0)], [(0.2, float("nan"))],
                                    [(0.2, -3.0), (0.2, -4.0)]])
def test_garbled_points_fail(points):
    with pytest.raises(ValueError):
        vret_sweep.retention_voltage(points)


def test_corners_read_from_limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n'
                    '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.08\n')
    assert vret_sweep.corners(str(path)) == [("tt", "tt", 1.2), ("slow", "ss", 1.08)]


@pytest.mark.parametrize("text", ['[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 1.2\n',
                                  '[[corner]]\nname = "x"\nprocess = "tt"\nvdd = "high"\n', ""])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(vret_sweep.SweepInputError):
        vret_sweep.corners(str(path))
