import math

import pytest

from thevix import trim
from thevix.trim import TrimError


def test_ranges_and_margin():
    assert trim.range_down_pct(6.0, 8.0) == pytest.approx(25.0)
    assert trim.range_up_pct(10.0, 8.0) == pytest.approx(25.0)
    # low end limits here
    assert trim.cover_margin_pct(7.8, 10.0, 8.0) == pytest.approx(2.5)
    # and high end here, in the other order
    assert trim.cover_margin_pct(6.0, 8.2, 8.0) == pytest.approx(2.5)


def test_swapped_ends_give_negative_margin():
    assert trim.cover_margin_pct(10.0, 6.0, 8.0) < 0


def test_geometric_currents_give_equal_steps():
    currents = [1e-6 * 1.01 ** code for code in range(64)]
    steps = trim.steps_pct(currents, 1.0)
    assert min(steps) == pytest.approx(1.0, rel=1e-9)
    assert max(steps) == pytest.approx(1.0, rel=1e-9)
    half = trim.steps_pct(currents, 0.5)
    assert max(half) == pytest.approx(100 * (math.sqrt(1.01) - 1), rel=1e-9)


def test_non_monotonic_step_is_negative():
    currents = [1e-6 * (1 + 0.01 * code) for code in range(64)]
    currents[32] = currents[31] * 0.999
    steps = trim.steps_pct(currents, 1.0)
    assert min(steps) == pytest.approx(-0.1, rel=1e-6)
    assert steps.index(min(steps)) == 31


def test_slope():
    assert trim.slope(4.0, 8.0, 1.0, 2.0) == pytest.approx(1.0)
    assert trim.slope(4.0, 8.0, 1.0, 4.0) == pytest.approx(0.5)


def test_bad_inputs_fail():
    with pytest.raises(TrimError):
        trim.steps_pct([1.0] * 10, 1.0)
    with pytest.raises(TrimError):
        trim.steps_pct([1.0] * 63 + [0.0], 1.0)
    with pytest.raises(TrimError):
        trim.range_down_pct(float("nan"), 8.0)
    with pytest.raises(TrimError):
        trim.slope(4.0, 8.0, 2.0, 2.0)


def test_error_bound_is_half_the_largest_step():
    # a 1.5% step leaves at most 0.747% either side of its geometric middle
    assert trim.error_bound_pct([0.8, 1.5, 0.6]) == pytest.approx(100 * (math.sqrt(1.015) - 1), rel=1e-9)
    assert trim.error_bound_pct([0.8, 1.5, 0.6]) == pytest.approx(0.7472, abs=1e-4)
    assert trim.error_bound_pct([1.5, 0.8]) == trim.error_bound_pct([0.8, 1.5])


def test_error_bound_takes_the_largest_of_mixed_signs():
    assert trim.error_bound_pct([-0.3, 0.9]) == pytest.approx(trim.error_bound_pct([0.9]))
    assert trim.error_bound_pct([0.9, -0.3]) == pytest.approx(0.4490, abs=1e-4)


def test_error_bound_bad_inputs_fail():
    with pytest.raises(TrimError):
        trim.error_bound_pct([])
    with pytest.raises(TrimError):
        trim.error_bound_pct([0.8, float("nan")])
    with pytest.raises(TrimError):
        trim.error_bound_pct([-0.1, 0.0])


def test_reach_at_each_end():
    # 8.4 MHz at code 63 reaches 5% past 8 MHz, and 7.6 MHz at code 0 also 5%
    assert trim.reach_pct(8.4e6, 8e6, 63) == pytest.approx(5.0)
    assert trim.reach_pct(7.6e6, 8e6, 0) == pytest.approx(5.0)


def test_reach_short_of_the_target_is_negative():
    assert trim.reach_pct(7.6e6, 8e6, 63) == pytest.approx(-5.0)
    assert trim.reach_pct(8.4e6, 8e6, 0) == pytest.approx(-5.0)


@pytest.mark.parametrize("code", [1, 32, 62, 64])
def test_reach_of_an_inner_code_fails(code):
    with pytest.raises(TrimError):
        trim.reach_pct(8e6, 8e6, code)


@pytest.mark.parametrize("frequency", [0.0, -1.0, math.nan, math.inf])
def test_reach_of_a_bad_frequency_fails(frequency):
    with pytest.raises(TrimError):
        trim.reach_pct(frequency, 8e6, 63)
