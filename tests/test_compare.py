import numpy as np
import pytest

from pathgate.compare import IncompleteRecord, compare, serialise

UI = 62.5e-12


def stimulus():
    rng = np.random.default_rng(7)
    return np.concatenate([np.zeros(32, int), [1, 0, 1, 0], rng.integers(0, 2, 127), np.zeros(40, int)])


def receive(sent, lag, count):
    """Serial bits delayed by lag, as the demultiplexer would deliver them, with group sample times."""
    received = np.array([sent[r + lag] if 0 <= r + lag < len(sent) else 0 for r in range(count)])
    times = (np.arange(count) // 8 * 8 + 8 + lag) * UI
    return received, times


def test_clean_record_has_no_errors_and_finds_the_lag():
    sent = stimulus()
    received, times = receive(sent, 5, 200)
    result = compare(sent, received, times, 32, 39, 162, end_time=300 * UI, settle=2 * UI)
    assert (result.errors, result.bits_compared, result.first_good_bit, result.lag) == (0, 124, 1, 5)


def test_errors_and_first_good_bit():
    sent = stimulus()
    received, times = receive(sent, -3, 200)
    received[32 + 3 + 3] ^= 1
    received[32 + 3 + 100] ^= 1
    result = compare(sent, received, times, 32, 39, 162, end_time=300 * UI, settle=2 * UI)
    assert result.errors == 1
    assert result.first_good_bit == 102


def test_early_error_sets_first_good_bit_but_is_not_counted():
    sent = stimulus()
    received, times = receive(sent, 0, 200)
    received[32 + 5] ^= 1
    result = compare(sent, received, times, 32, 39, 162, end_time=300 * UI, settle=2 * UI)
    assert (result.errors, result.first_good_bit) == (0, 7)


@pytest.mark.parametrize("position", range(8))
def test_last_bit_at_each_group_position(position):
    sent = stimulus()
    last = 162
    lag = (last - position) % 8 - 8
    count = (last - lag) // 8 * 8 + 8
    received, times = receive(sent, lag, count)
    assert (last - lag) % 8 == position
    end = times[last - lag] + 2 * UI
    result = compare(sent, received, times, 32, 39, last, end_time=end, settle=2 * UI)
    assert (result.errors, result.bits_compared) == (0, 124)
    with pytest.raises(IncompleteRecord):
        compare(sent, received, times, 32, 39, last, end_time=end - 0.5 * UI, settle=2 * UI)
    with pytest.raises(IncompleteRecord):
        compare(sent, received[:-8], times[:-8], 32, 39, last, end_time=end, settle=2 * UI)


def test_serialise_order_and_garbage():
    groups = np.array([[1, 0, 0, 0], [0, 0, 1, 1]])
    assert list(serialise(groups, [0, 2, 1, 3])) == [1, 0, 0, 0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        serialise(groups, [0, 1, 2])
    with pytest.raises(ValueError):
        serialise(np.array([[1, 2, 0, 0]]), [0, 1, 2, 3])


def test_rejects_mismatched_times_and_window():
    sent = stimulus()
    received, times = receive(sent, 0, 200)
    with pytest.raises(ValueError):
        compare(sent, received, times[:-1], 32, 39, 162, end_time=1, settle=0)
    with pytest.raises(ValueError):
        compare(sent, received, times, 32, 39, 400, end_time=1, settle=0)
