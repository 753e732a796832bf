from dataclasses import dataclass

import numpy as np


class IncompleteRecord(ValueError):
    """The received record ends before the compared bits have settled."""


@dataclass
class Comparison:
    errors: int
    bits_compared: int
    first_good_bit: int
    lag: int


def serialise(groups, order):
    """Serial bits from demultiplexed groups.

    groups is (n_groups, lanes), one row per sampling edge of the slowest clock; order[k] is the column that
    holds the k-th bit in time within a group.
    """
    groups = np.asarray(groups)
    if groups.ndim != 2 or sorted(order) != list(range(groups.shape[1])):
        raise ValueError("order must be a permutation of the group's columns")
    if not np.isin(groups, (0, 1)).all():
        raise ValueError("received bits must be 0 or 1")
    return groups[:, list(order)].reshape(-1).astype(int)


def compare(sent, received, received_times, preamble, first, last, end_time, settle):
    """Errors between sent and received bits after the best alignment.

    sent[i] is the i-th bit of the stimulus and received[r] the r-th serial bit, sampled at received_times[r].
    The lag is the alignment with the lowest error rate over at least 64 of bits first..last of sent
    (indices), so the demultiplexer's rotation and latency need not be known; the record must then cover
    every compared bit.
    first_good_bit counts from sent[preamble] as bit 1: every bit from it through last is correct.
    The last compared bit must have been sampled at least settle (seconds) before end_time.
    """
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    received_times = np.asarray(received_times, dtype=float)
    if received.shape != received_times.shape:
        raise ValueError("one sample time is needed for every received bit")
    if not 0 <= preamble <= first <= last < len(sent):
        raise ValueError("compared bits must lie inside the stimulus, after the preamble start")
    window = np.arange(first, last + 1)
    overlap_needed = min(64, len(window))
    best = None
    for lag in range(-(len(received) - 1), len(sent)):
        indices = window - lag
        valid = (indices >= 0) & (indices < len(received))
        overlap = int(np.count_nonzero(valid))
        if overlap < overlap_needed:
            continue
        errors = int(np.count_nonzero(received[indices[valid]] != sent[window[valid]]))
        key = (errors / overlap, -overlap)
        if best is None or key < best[0]:
            best = (key, lag)
    if best is None:
        raise IncompleteRecord("the received record overlaps too few of the compared bits")
    lag = best[1]
    indices = window - lag
    if indices[0] < 0 or indices[-1] >= len(received):
        raise IncompleteRecord("the received record does not cover every compared bit")
    errors = int(np.count_nonzero(received[indices] != sent[window]))
    if received_times[last - lag] > end_time - settle:
        raise IncompleteRecord("the last compared bit was sampled less than the settling time before the end")

    good_from = preamble
    for index in range(last, preamble - 1, -1):
        position = index - lag
        if position < 0 or received[position] != sent[index]:
            good_from = index + 1
            break
    return Comparison(errors=errors, bits_compared=len(window), first_good_bit=good_from - preamble + 1, lag=lag)
