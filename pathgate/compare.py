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


GROUP = 8
WORD = 64
# the newest group of a word may lie up to this many groups before the last one sampled ahead of its read,
# which keeps the oldest group within two word periods of the read
LARGEST_OFFSET = 2 * WORD // GROUP - WORD // GROUP
# a wrong group offset misses about half of the data bits, so a fit disagrees with the streams on fewer than
# one word bit in eight. Idle and flush zeros match at every offset, and with a looser bound a short record
# fitted several offsets
FIT = 1 / 8


@dataclass
class WordComparison:
    errors: int
    bits_compared: int
    stream_mismatches: int
    group_offset: int


def _bits(name, bits, times, size):
    bits = np.asarray(bits)
    times = np.asarray(times, dtype=float)
    if bits.ndim != 1 or bits.shape != times.shape:
        raise ValueError(f"{name} need one time for every bit")
    if bits.size == 0 or bits.size % size:
        raise ValueError(f"{name} must come in whole blocks of {size} bits")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{name} must be 0 or 1")
    times = times.reshape(-1, size)
    if np.any(times != times[:, :1]):
        raise ValueError(f"every bit of a block of {name} must carry the block's time")
    if np.any(np.diff(times[:, 0]) <= 0):
        raise ValueError(f"{name} times must rise from block to block")
    return bits.astype(int).reshape(-1, size), times[:, 0]


def compare_words(sent, lag, first, last, streams, stream_times, words, word_times):
    """Errors in the latched words, each word bit checked through the stream bit it latched.

    streams and stream_times are the serial stream bits and their sample times, eight to a group, with stream
    serial index r standing for sent[r + lag]. words and word_times hold 64 bits a word with the word's read
    time; bit 8 * b + k of a word is position k of its b-th group, oldest first.
    A word read at t holds eight consecutive groups, the newest of them a fixed number of groups before the
    last group sampled ahead of t. That offset is the one that fits the streams, and it must be the only one.
    errors counts words that hold a wrong bit within sent[first..last], a word at the window's edge judged on
    the bits it covers.
    """
    sent = np.asarray(sent, dtype=int)
    if not 0 <= first <= last < len(sent):
        raise ValueError("compared bits must lie inside the stimulus")
    groups, group_times = _bits("stream bits", streams, stream_times, GROUP)
    latched, read_times = _bits("word bits", words, word_times, WORD)
    if len(group_times) < 2:
        raise ValueError("the streams hold fewer than two groups")

    # even group spacing, so that a missing group cannot slip the count
    period = np.median(np.diff(group_times))
    if np.any(np.abs(np.diff(group_times) - period) > period / 2):
        raise ValueError("the stream groups are not evenly spaced")
    if read_times[-1] > group_times[-1] + 1.5 * period:
        raise ValueError("the stream record ends before the last word is read")

    # words read after the first group
    newest = np.searchsorted(group_times, read_times, side="left") - 1
    kept = newest >= 0
    if not kept.any():
        raise ValueError("no word was read after the first stream group")
    latched = latched[kept].reshape(-1, WORD // GROUP, GROUP)
    newest = newest[kept]

    # group offset
    def placed(offset):
        index = newest[:, None] - offset - (WORD // GROUP - 1) + np.arange(WORD // GROUP)[None, :]
        present = np.broadcast_to((index >= 0)[:, :, None], latched.shape)
        return index, present, groups[np.maximum(index, 0)]

    fits = []
    for offset in range(LARGEST_OFFSET + 1):
        _, present, held = placed(offset)
        compared = np.count_nonzero(present)
        if compared and np.count_nonzero((held != latched) & present) < FIT * compared:
            fits.append(offset)
    if not fits:
        raise ValueError(f"the words fit the streams at no group offset from 0 to {LARGEST_OFFSET}")
    if len(fits) > 1:
        raise ValueError(f"the words fit the streams at group offsets {', '.join(map(str, fits))}, so their"
                         " place is ambiguous")
    offset = fits[0]

    # word bits against the streams and the sent bits
    index, present, held = placed(offset)
    mismatches = np.count_nonzero((held != latched) & present)
    serial = index[:, :, None] * GROUP + np.arange(GROUP)[None, None, :] + lag
    inside = present & (serial >= first) & (serial <= last)
    wrong = inside & (latched != sent[np.clip(serial, 0, len(sent) - 1)])
    return WordComparison(errors=int(np.count_nonzero(wrong.any(axis=(1, 2)))),
                          bits_compared=len(np.unique(serial[inside])),
                          stream_mismatches=int(mismatches), group_offset=offset)
