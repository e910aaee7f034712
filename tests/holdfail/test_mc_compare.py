# ==============================================================================
# test_mc_compare.py : binomial interval of the Monte Carlo record
# ==============================================================================

import pytest

from holdfail import mc_compare


def test_interval_with_no_failure():
    lower, upper = mc_compare.clopper_pearson(0, 2000)
    assert lower == 0.0
    assert upper == pytest.approx(1.0 - 0.025 ** (1.0 / 2000), rel=1e-6)


def test_interval_of_one_in_ten():
    lower, upper = mc_compare.clopper_pearson(1, 10)
    assert lower == pytest.approx(0.002529, rel=1e-3)
    assert upper == pytest.approx(0.445016, rel=1e-3)


def test_interval_is_mirrored():
    lower, upper = mc_compare.clopper_pearson(37, 2000)
    mirror_lower, mirror_upper = mc_compare.clopper_pearson(1963, 2000)
    assert lower == pytest.approx(1.0 - mirror_upper, rel=1e-6)
    assert upper == pytest.approx(1.0 - mirror_lower, rel=1e-6)
    assert lower < 37 / 2000 < upper


@pytest.mark.parametrize("k, n", [(5, 4), (-1, 10), (0, 0)])
def test_garbled_counts_fail(k, n):
    with pytest.raises(ValueError):
        mc_compare.clopper_pearson(k, n)
