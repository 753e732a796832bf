import numpy as np
import pytest

from pathgate.prbs import prbs, prbs7


def runs(bits):
    """Lengths and values of the runs of one period, taken cyclically."""
    start = int(np.nonzero(bits != bits[-1])[0][0])
    rolled = np.roll(bits, -start)
    edges = np.nonzero(np.diff(rolled))[0] + 1
    pieces = np.split(rolled, edges)
    return [(len(piece), int(piece[0])) for piece in pieces]


@pytest.mark.parametrize("order", [7, 9, 11])
def test_period_is_maximal(order):
    period = 2**order - 1
    bits = prbs(order, 2 * period)
    assert np.array_equal(bits[:period], bits[period:])
    for shift in range(1, period):
        if period % shift == 0:
            assert not np.array_equal(bits[:period], np.roll(bits[:period], shift))


@pytest.mark.parametrize("order", [7, 9, 11])
def test_run_lengths(order):
    bits = prbs(order, 2**order - 1)
    lengths = runs(bits)
    assert int(bits.sum()) == 2 ** (order - 1)
    assert len(lengths) == 2 ** (order - 1)
    assert max(length for length, value in lengths if value == 1) == order
    assert max(length for length, value in lengths if value == 0) == order - 1
    assert sum(1 for length, value in lengths if length == 1) == 2 ** (order - 2)


def test_known_first_bits():
    assert "".join(map(str, prbs(7, 21))) == "000000100000110000101"
    assert "".join(map(str, prbs(7, 16, seed=0b1000000))) == "1000001100001010"
    assert "".join(map(str, prbs(9, 11))) == "00000111101"
    assert "".join(map(str, prbs(11, 13))) == "0000000001100"
    assert prbs7(9) == [0, 0, 0, 0, 0, 0, 1, 0, 0]


def test_recurrence_of_each_polynomial():
    for order, tap in [(7, 6), (9, 5), (11, 9)]:
        bits = prbs(order, 300, seed=0b101)
        assert np.array_equal(bits[order:], bits[:-order] ^ bits[order - tap:-tap])


def test_short_count_and_dtype():
    bits = prbs(11, 3)
    assert bits.dtype == np.uint8
    assert list(bits) == [0, 0, 0]
    assert prbs(7, 0).size == 0


@pytest.mark.parametrize("order, count, seed", [
    (7, 10, 0),
    (8, 10, None),
    (15, 10, None),
    (7, 10, 1 << 7),
    (7, 10, -1),
    (7, -1, None),
    (7, 10, "1"),
    (7, 2.5, None),
])
def test_bad_arguments_raise(order, count, seed):
    with pytest.raises(ValueError):
        prbs(order, count, seed)
