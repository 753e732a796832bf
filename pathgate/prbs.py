import numpy as np

# order: (tap, seed) of x^order + x^tap + 1, so bit k is bit k - order xor bit k - tap
POLYNOMIALS = {
    7: (6, 0x7F),
    9: (5, 0x1FF),
    11: (9, 0x7FF),
}


def prbs(order, count, seed=None):
    """First count bits of the PRBS of the given order as a uint8 array.

    seed is the shift register before the first bit, its most significant bit the oldest. Each new bit is
    the feedback of the register, shifted in at the least significant end. The seed defaults to all ones
    (0x7F, 0x1FF, 0x7FF), which makes PRBS7 start 0000001.
    """
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS of order {order}; orders are {sorted(POLYNOMIALS)}")
    tap, default = POLYNOMIALS[order]
    seed = default if seed is None else seed
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, not {seed!r}")
    if not 0 < seed < 1 << order:
        raise ValueError(f"seed {seed:#x} is not a non-zero {order}-bit state")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"count must be a non-negative integer, not {count!r}")

    bits = np.zeros(order + count, dtype=np.uint8)
    for index in range(order):
        bits[index] = (seed >> (order - 1 - index)) & 1
    for index in range(order, order + count):
        bits[index] = bits[index - order] ^ bits[index - tap]
    return bits[order:]


def prbs7(count, state=0x7F):
    """PRBS7 as a list of ints, the same bits as prbs(7, count, state)."""
    return [int(bit) for bit in prbs(7, count, state)]
