import numpy as np
import pytest

from benches.gvco_ddj_post import edge_terms, realignment
from pathgate.edges import directions


def test_directions_of_a_square_wave():
    time = np.array([0.0, 0.9, 1.1, 2.4, 2.6, 3.9, 4.1, 5.0])
    value = np.array([-1.0, -1.0, 1.0, 1.0, -1.0, -1.0, 1.0, 1.0])
    assert list(directions(time, value, [1.0, 2.5, 4.0])) == [1, -1, 1]


def test_edge_terms_recover_known_duty_and_skew():
    clock = np.array([True, True, False, False, True, False, False])
    data = np.array([True, False, True, False, False, False, True])
    delays = 10.0 + np.where(clock, 1.5, -1.5) + np.where(data, 0.5, -0.5)
    duty, skew = edge_terms(delays, clock, data)
    assert duty == pytest.approx(3.0)
    assert skew == pytest.approx(1.0)
    assert realignment(delays, clock) == pytest.approx(1.0)


def test_edge_terms_of_an_even_clock_are_zero():
    clock = np.array([True, False, True, False])
    data = np.array([True, True, False, False])
    duty, skew = edge_terms([4.0, 4.0, 4.0, 4.0], clock, data)
    assert (duty, skew) == (pytest.approx(0.0), pytest.approx(0.0))


def test_realignment_is_the_larger_spread_about_each_mean():
    assert realignment([3.0, 4.0, 7.0, 7.5], [True, True, False, False]) == pytest.approx(1.0)


def test_split_needs_both_senses_apart():
    with pytest.raises(ValueError):
        edge_terms([1.0, 2.0], [True, True], [True, False])
    with pytest.raises(ValueError):
        edge_terms([1.0, 2.0, 3.0], [True, False, True], [True, False, True])
    with pytest.raises(ValueError):
        realignment([1.0, 2.0], [True])
