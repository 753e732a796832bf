import numpy as np
import pytest

from pathgate.bits import capture_words, compare_words, decode_nrz, duty_cycle, logic_levels, word_positions

PERIOD = 500e-12


def nrz(bits, start, step=1e-12, edge=30e-12, tail=0.0):
    """A 0/1 waveform whose bit n spans start + n x PERIOD, with linear edges centred on the boundaries."""
    time = np.arange(0, start + len(bits) * PERIOD + tail, step)
    points_t, points_v, level = [0.0], [0.0], 0
    for n, bit in enumerate(bits):
        if bit != level:
            points_t += [start + n * PERIOD - edge / 2, start + n * PERIOD + edge / 2]
            points_v += [level, bit]
            level = bit
    points_t.append(time[-1])
    points_v.append(level)
    return time, np.interp(time, points_t, points_v)


def test_decode_nrz_reads_the_bits_and_their_centres():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, value = nrz(bits, start=1.2e-9, tail=100e-12)
    decoded, centres = decode_nrz(time, value, PERIOD)
    lead = int(round(1.2e-9 / PERIOD - 0.4))
    assert list(decoded[lead:lead + len(bits)]) == bits
    assert not any(decoded[:lead])
    assert centres[lead] == pytest.approx(1.2e-9 + PERIOD / 2, abs=1e-13)
    assert np.allclose(np.diff(centres), PERIOD)


def test_decode_nrz_rejects_bad_waveforms():
    time, value = nrz([1, 0, 1], start=1e-9)
    with pytest.raises(ValueError):
        decode_nrz(time, np.zeros_like(time), PERIOD)
    garbled = value.copy()
    garbled[(time > 1.2e-9) & (time < 1.3e-9)] = 0
    with pytest.raises(ValueError):
        decode_nrz(time, garbled, PERIOD)
    value[10] = np.nan
    with pytest.raises(ValueError):
        decode_nrz(time, value, PERIOD)


def test_logic_levels():
    assert list(logic_levels([0.1, 0.5, 1.0, 0.3, 0.9], 1.2)) == [0, -1, 1, 0, 1]
    with pytest.raises(ValueError):
        logic_levels([0.1, np.nan], 1.2)


def test_capture_words_samples_on_rising_edges_only():
    time = np.linspace(0, 4e-9, 4001)
    clock = np.where((time % 2e-9) < 1e-9, 0.0, 1.2)
    outputs = [np.where(time < 2.5e-9, 0.0, 1.2), np.where(time < 2.5e-9, 1.2, 0.6)]
    edges, words = capture_words(time, outputs, clock, 1.2)
    assert edges == pytest.approx([1e-9, 3e-9], abs=2e-12)
    assert words.tolist() == [[0, 1], [1, -1]]
    assert capture_words(time, outputs, clock, 1.2, after=2e-9)[1].tolist() == [[1, -1]]
    with pytest.raises(ValueError):
        capture_words(time, outputs[:1] + [outputs[1][:-1]], clock, 1.2)


def test_word_positions():
    centres = 0.25e-9 + PERIOD * np.arange(40)
    edges = 3.1e-9 + 8 * PERIOD * np.arange(3)
    assert list(word_positions(edges, centres)) == [5, 13, 21]
    with pytest.raises(ValueError):
        word_positions(edges + [0, 0, PERIOD], centres)
    with pytest.raises(ValueError):
        word_positions([0.1e-9], centres)


def words_of(sent, newest, latency, width=8):
    return np.array([sent[n - latency - width + 1:n - latency + 1] for n in newest])


def test_compare_words_finds_the_latency_and_counts_errors():
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, 80)
    newest = np.array([20, 28, 36, 44, 52])
    words = words_of(sent, newest, 3)
    assert compare_words(sent, words, newest) == (0, 40, 3)
    words[2, 5] ^= 1
    words[4, 0] = -1
    assert compare_words(sent, words, newest) == (2, 40, 3)


def test_compare_words_rejects_a_reversed_word():
    rng = np.random.default_rng(11)
    sent = rng.integers(0, 2, 80)
    newest = np.array([20, 28, 36, 44, 52])
    errors, compared, _ = compare_words(sent, words_of(sent, newest, 2)[:, ::-1], newest)
    assert compared == 40 and errors >= 8


def test_compare_words_takes_the_best_latency_in_either_order():
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1] * 4)
    newest = np.array([23, 31, 39])
    words = words_of(sent, newest, 4)
    assert compare_words(sent, words, newest, latencies=[1, 4])[::2] == (0, 4)
    assert compare_words(sent, words, newest, latencies=[4, 1])[::2] == (0, 4)
    worse = compare_words(sent, words, newest, latencies=[1])[0]
    assert worse > 0


def test_compare_words_compares_only_words_inside_the_sent_bits():
    sent = np.zeros(30, dtype=int)
    newest = np.array([4, 12, 20, 28, 36])
    words = np.zeros((5, 8), dtype=int)
    assert compare_words(sent, words, newest, start=3, latencies=range(2))[1] == 24
    with pytest.raises(ValueError):
        compare_words(sent, words, newest, start=40)
    with pytest.raises(ValueError):
        compare_words(sent, words[:4], newest)
    with pytest.raises(ValueError):
        compare_words(sent + 2, words, newest)


def test_duty_cycle_of_a_known_square_wave():
    time = np.linspace(0, 5e-9, 50001)
    value = np.where((time % 500e-12) < 150e-12, 1.2, 0.0)
    assert duty_cycle(time, value, 0.6) == pytest.approx(30, abs=0.1)
    assert duty_cycle(time, 1.2 - value, 0.6) == pytest.approx(70, abs=0.1)
    with pytest.raises(ValueError):
        duty_cycle(time[:5000], value[:5000], 0.6)
    with pytest.raises(ValueError):
        duty_cycle(time, value, 2.0)
