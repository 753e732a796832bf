import numpy as np
import pytest

from pathgate.compare import IncompleteRecord, compare, compare_words, serialise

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


# words latched from the streams

FIRST, LAST = 39, 162


def streams(sent, lag, start, count):
    """Groups sampled every 8 UI from start (UI), serial bit r standing for sent[r + lag]."""
    bits = np.array([sent[r + lag] if 0 <= r + lag < len(sent) else 0 for r in range(8 * count)])
    return bits, np.repeat((start + 8 * np.arange(count)) * UI, 8)


def latch(sent, lag, start, reads, offset=4):
    """Words read at reads (UI), the newest group offset groups before the last one sampled ahead of the read."""
    bits = []
    for read in reads:
        newest = int(np.ceil((read - start) / 8)) - 1 - offset
        serial = np.arange(8 * (newest - 7), 8 * (newest + 1)) + lag
        bits += [sent[r] if 0 <= r < len(sent) else 0 for r in serial]
    return np.array(bits), np.repeat(np.array(reads, float) * UI, 64)


def words_of(sent, reads, offset=4):
    """Streams of a 203 UI run and its words, stream bit r standing for sent[r + 6]."""
    return streams(sent, 6, 34, 21) + latch(sent, 6, 34, reads, offset)


def test_words_short_of_the_window_are_judged_on_the_bits_they_cover():
    sent = stimulus()
    result = compare_words(sent, 6, FIRST, LAST, *words_of(sent, [86, 150]))
    assert (result.errors, result.bits_compared, result.stream_mismatches, result.group_offset) == (0, 55, 0, 4)


def test_offset_follows_the_latch():
    sent = stimulus()
    result = compare_words(sent, 6, FIRST, LAST, *words_of(sent, [118, 182], offset=5))
    assert (result.errors, result.bits_compared, result.group_offset) == (0, 79, 5)


@pytest.mark.parametrize("bit, counts", [(64 + 40, (1, 1)), (128 + 10, (1, 1)), (128 + 63, (1, 1)),
                                         (64 + 3, (0, 1)), (5, (0, 0))])
def test_one_wrong_word_bit(bit, counts):
    sent = stimulus()
    stream, stream_times, word, word_times = words_of(sent, [70, 134, 198])
    word[bit] ^= 1
    result = compare_words(sent, 6, FIRST, LAST, stream, stream_times, word, word_times)
    assert (result.errors, result.stream_mismatches) == counts


def test_wrong_stream_bit_is_a_word_error_but_no_mismatch():
    sent = stimulus()
    stream, stream_times, word, word_times = words_of(sent, [70, 134, 198])
    stream[100] ^= 1
    word[128 + 100 - 72] ^= 1
    result = compare_words(sent, 6, FIRST, LAST, stream, stream_times, word, word_times)
    assert (result.errors, result.stream_mismatches) == (1, 0)


def long_record(sent, reads):
    return streams(sent, 6, 34, 70) + latch(sent, 6, 34, reads)


def test_word_a_group_late_is_caught():
    sent = np.random.default_rng(11).integers(0, 2, 600)
    reads = list(range(70, 560, 64))
    stream, stream_times, word, word_times = long_record(sent, reads)
    late, _ = latch(sent, 6, 34, [reads[3]], offset=5)
    mismatches = np.count_nonzero(late != word[192:256])
    assert mismatches > 8
    word[192:256] = late
    result = compare_words(sent, 6, 39, 500, stream, stream_times, word, word_times)
    assert (result.errors, result.stream_mismatches, result.group_offset) == (1, mismatches, 4)

    # two words, one late, fit no single offset
    stream, stream_times, word, word_times = words_of(sent, [70, 134, 198])
    word[128:] = latch(sent, 6, 34, [198], offset=5)[0]
    with pytest.raises(ValueError, match="no group offset"):
        compare_words(sent, 6, FIRST, LAST, stream, stream_times, word, word_times)


def test_word_a_stream_position_off_is_caught():
    sent = np.random.default_rng(11).integers(0, 2, 600)
    reads = list(range(70, 560, 64))
    stream, stream_times, word, word_times = long_record(sent, reads)
    turned = np.roll(word[192:256], 1)
    mismatches = np.count_nonzero(turned != word[192:256])
    word[192:256] = turned
    result = compare_words(sent, 6, 39, 500, stream, stream_times, word, word_times)
    assert (result.errors, result.stream_mismatches) == (1, mismatches)

    stream, stream_times, word, word_times = words_of(sent, [70, 134, 198])
    word[128:] = np.roll(word[128:], 1)
    with pytest.raises(ValueError, match="no group offset"):
        compare_words(sent, 6, FIRST, LAST, stream, stream_times, word, word_times)


def test_every_word_a_stream_position_off_fits_no_offset():
    sent = stimulus()
    stream, stream_times, word, word_times = words_of(sent, [70, 134, 198])
    with pytest.raises(ValueError, match="no group offset"):
        compare_words(sent, 6, FIRST, LAST, stream, stream_times, np.roll(word, 1), word_times)


def test_far_offset_is_refused():
    sent = stimulus()
    with pytest.raises(ValueError, match="no group offset"):
        compare_words(sent, 6, FIRST, LAST, *words_of(sent, [134, 198], offset=12))


def test_words_of_idle_bits_fit_more_than_one_offset():
    sent = np.zeros(203, int)
    with pytest.raises(ValueError, match="ambiguous"):
        compare_words(sent, 6, FIRST, LAST, *words_of(sent, [70, 134, 198]))


@pytest.mark.parametrize("shift, errors", [(8, 2), (-8, 2), (64, 3), (-64, 1)])
def test_wrong_stream_lag_shows_as_errors(shift, errors):
    sent = stimulus()
    record = words_of(sent, [70, 134, 198])
    assert compare_words(sent, 6, FIRST, LAST, *record).errors == 0
    assert compare_words(sent, 6 + shift, FIRST, LAST, *record).errors == errors


def test_rejects_garbled_word_records():
    sent = stimulus()
    stream, stream_times, word, word_times = words_of(sent, [70, 134, 198])
    with pytest.raises(ValueError):
        compare_words(sent, 6, FIRST, LAST, stream, stream_times, word, word_times[:-1])
    with pytest.raises(ValueError):
        compare_words(sent, 6, FIRST, LAST, stream, stream_times[:-1], word, word_times)
    with pytest.raises(ValueError):
        compare_words(sent, 6, FIRST, LAST, stream, stream_times, word[:-64], word_times[:-63])
    with pytest.raises(ValueError):
        compare_words(sent, 6, FIRST, LAST, stream, stream_times, np.where(word == 1, 2, 0), word_times)
    with pytest.raises(ValueError):
        compare_words(sent, 6, FIRST, LAST, np.where(stream == 1, 0.5, 0), stream_times, word, word_times)
    with pytest.raises(ValueError):
        compare_words(sent, 6, FIRST, LAST, stream, stream_times, word[:0], word_times[:0])
    with pytest.raises(ValueError):
        compare_words(sent, 6, FIRST, 400, stream, stream_times, word, word_times)


def test_needs_a_word_read_after_the_first_group():
    sent = stimulus()
    stream, stream_times, word, word_times = words_of(sent, [30])
    with pytest.raises(ValueError, match="no word"):
        compare_words(sent, 6, FIRST, LAST, stream, stream_times, word, word_times)


def test_needs_streams_up_to_the_last_read():
    sent = stimulus()
    stream, stream_times, word, word_times = words_of(sent, [70, 134, 198])
    with pytest.raises(ValueError, match="ends"):
        compare_words(sent, 6, FIRST, LAST, stream[:-24], stream_times[:-24], word, word_times)
    missing = np.r_[0:80, 88:len(stream)]
    with pytest.raises(ValueError, match="evenly"):
        compare_words(sent, 6, FIRST, LAST, stream[missing], stream_times[missing], word, word_times)
