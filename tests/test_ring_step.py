import pytest

from benches.ring_step import errors_pct, largest_step


def test_errors_against_the_reference():
    errors = errors_pct({"replica": 8e9, "main": 8e9}, {"replica": 7.984e9, "main": 8.004e9})
    assert errors["replica"] == pytest.approx(-0.2)
    assert errors["main"] == pytest.approx(0.05)


def test_errors_need_the_same_rings():
    with pytest.raises(ValueError):
        errors_pct({"replica": 8e9, "main": 8e9}, {"replica": 8e9})


def test_a_stopped_ring_fails():
    with pytest.raises(ValueError):
        errors_pct({"replica": 8e9, "main": 8e9}, {"replica": 0.0, "main": 8e9})
    with pytest.raises(ValueError):
        errors_pct({"replica": 8e9, "main": 8e9}, {"replica": float("nan"), "main": 8e9})


def test_largest_step_stops_at_the_first_miss():
    errors = {1e-12: {"main": -0.02, "replica": 0.01}, 1.25e-12: {"main": -0.04, "replica": -0.045},
              2.5e-12: {"main": -0.2, "replica": -0.02}, 5e-12: {"main": 0.01, "replica": 0.01}}
    assert largest_step(errors) == 1.25e-12


def test_largest_step_reads_either_ring_and_sign():
    assert largest_step({1e-12: {"main": 0.0, "replica": 0.06}, 0.25e-12: {"main": 0.0, "replica": 0.0}}) == 0.25e-12
    assert largest_step({1e-12: {"main": -0.06, "replica": 0.0}, 0.25e-12: {"main": 0.0, "replica": 0.0}}) == 0.25e-12
    assert largest_step({1e-12: {"main": 0.0, "replica": 0.0}, 0.25e-12: {"main": 0.0, "replica": 0.0}}) == 1e-12


def test_no_step_within_the_limit_fails():
    with pytest.raises(ValueError):
        largest_step({0.25e-12: {"main": 0.1, "replica": 0.0}})
    with pytest.raises(ValueError):
        largest_step({})
