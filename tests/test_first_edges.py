import numpy as np
import pytest

from pathgate import first_edges

UI = 62.5e-12
DELAY = 0.4 * UI
WINDOW = 0.25 * UI


def clean_clock(bits, delay=DELAY):
    """One clock edge a bit, delay after each bit start, bits starting at zero."""
    return np.arange(bits) * UI + delay


def test_a_clean_clock_is_good_from_the_first_bit():
    bounds = np.arange(16) * UI
    counts, good = first_edges.bit_check(clean_clock(16), bounds, DELAY, UI, WINDOW)
    assert counts.tolist() == [1] * 16
    assert first_edges.first_good_bit(good) == 1
    assert first_edges.added_lost(counts) == (0, 0)


def test_an_added_pulse_in_bit_5():
    clock = np.sort(np.append(clean_clock(16), [4 * UI + 0.6 * UI, 4 * UI + 0.7 * UI]))
    counts, good = first_edges.bit_check(clock, np.arange(16) * UI, DELAY, UI, WINDOW)
    assert counts[4] == 3
    assert first_edges.added_lost(counts) == (2, 0)
    assert first_edges.first_good_bit(good) == 6


def test_a_lost_edge_in_bit_10():
    clock = np.delete(clean_clock(16), 9)
    counts, good = first_edges.bit_check(clock, np.arange(16) * UI, DELAY, UI, WINDOW)
    assert first_edges.added_lost(counts) == (0, 1)
    assert first_edges.first_good_bit(good) == 11


def test_an_edge_outside_its_window_is_bad():
    clock = clean_clock(16)
    clock[2] += 0.3 * UI
    counts, good = first_edges.bit_check(clock, np.arange(16) * UI, DELAY, UI, WINDOW)
    assert counts.tolist() == [1] * 16
    assert first_edges.first_good_bit(good) == 4
    clock[2] -= 0.1 * UI
    assert first_edges.first_good_bit(first_edges.bit_check(clock, np.arange(16) * UI, DELAY, UI, WINDOW)[1]) == 1


def test_the_window_follows_the_sign_of_the_delay():
    # an early edge a quarter UI and more before its place is as bad as a late one
    clock = clean_clock(16)
    clock[6] -= 0.27 * UI
    good = first_edges.bit_check(clock, np.arange(16) * UI, DELAY, UI, WINDOW)[1]
    assert first_edges.first_good_bit(good) == 8


def test_a_bad_last_bit_is_never_good():
    assert first_edges.first_good_bit([True, False, True, False]) is None
    assert first_edges.first_good_bit([False, True, True]) == 2


def test_bit_check_needs_sorted_edges_and_a_sane_window():
    bounds = np.arange(8) * UI
    with pytest.raises(ValueError):
        first_edges.bit_check(clean_clock(8)[::-1], bounds, DELAY, UI, WINDOW)
    with pytest.raises(ValueError):
        first_edges.bit_check(np.array([0.0, np.nan]), bounds, DELAY, UI, WINDOW)
    with pytest.raises(ValueError):
        first_edges.bit_check(clean_clock(8), bounds, DELAY, UI, 0.6 * UI)
    with pytest.raises(ValueError):
        first_edges.first_good_bit([])


def test_bit_windows_split_runs_and_stop_with_the_record():
    data = np.array([0.0, 1.0, 4.0]) * UI
    bounds = first_edges.bit_windows(data, UI, DELAY, 8 * UI)
    assert bounds / UI == pytest.approx([0, 1, 2, 3, 4, 5, 6, 7])
    assert first_edges.bit_windows(data, UI, DELAY, 7.8 * UI)[-1] / UI == pytest.approx(6)
    with pytest.raises(ValueError):
        first_edges.bit_windows([], UI, DELAY, 8 * UI)
    with pytest.raises(ValueError):
        first_edges.bit_windows([7.5 * UI], UI, DELAY, 7.6 * UI)


def ring(stop, period, swing=0.3, step=0.25e-12):
    time = np.arange(0.0, stop, step)
    return time, swing * np.sin(2 * np.pi * time / period)


def test_a_clean_ring_has_no_runt():
    time, value = ring(2e-9, 125e-12)
    swing = first_edges.settled_peak(time, value, 0.2e-9, 1.8e-9)
    assert swing == pytest.approx(0.3, rel=1e-3)
    found = first_edges.runt(time, value, 0.5e-9, 1.0e-9, swing)
    assert found["ratio"] == pytest.approx(1.0, rel=1e-3)
    assert found["width"] == pytest.approx(UI, rel=1e-3)


def test_a_runt_is_found_with_its_height_and_place():
    time, value = ring(2e-9, 125e-12)
    # a low, short pulse of the other sign in the middle of a high half period
    middle = 1.0e-9 + 125e-12 / 4
    bump = (np.abs(time - middle) < 5e-12)
    value = np.where(bump, -0.05 * np.cos(np.pi * (time - middle) / 10e-12), value)
    swing = first_edges.settled_peak(time, value, 0.2e-9, 0.9e-9)
    found = first_edges.runt(time, value, 0.9e-9, 1.2e-9, swing)
    assert found["ratio"] == pytest.approx(0.05 / 0.3, rel=0.05)
    assert found["time"] == pytest.approx(middle - 5e-12, abs=1e-12)
    assert found["width"] < 10e-12


def test_runt_needs_a_pulse_and_a_swing():
    time, value = ring(1e-9, 125e-12)
    with pytest.raises(ValueError):
        first_edges.runt(time, value, 2e-9, 3e-9, 0.3)
    with pytest.raises(ValueError):
        first_edges.runt(time, value, 0.0, 1e-9, 0.0)
    with pytest.raises(ValueError):
        first_edges.settled_peak(time, np.full_like(time, 0.2), 0.0, 1e-9)
    with pytest.raises(ValueError):
        first_edges.pulses(time, value[:-1])
    with pytest.raises(ValueError):
        first_edges.pulses(time, np.where(time > 0.5e-9, np.nan, value))


def test_settled_delay_takes_the_launched_edge():
    data = np.array([0.0, 1.0, 3.0, 4.0]) * UI
    clock = np.arange(-1, 7) * UI + 0.2 * UI
    assert first_edges.settled_delay(data, clock, UI) / UI == pytest.approx(1.2)
    assert first_edges.settled_delay(data, clock + 0.5 * UI, UI) / UI == pytest.approx(0.7)
    with pytest.raises(ValueError):
        first_edges.settled_delay(data, clock[:4], UI)
    with pytest.raises(ValueError):
        first_edges.settled_delay([], clock, UI)
    with pytest.raises(ValueError):
        first_edges.settled_delay(data, clock[::-1], UI)


def test_first_edge_delay_reads_early_late_and_lost():
    data = np.array([2.0, 3.0]) * UI
    settled = 1.2 * UI
    clock = np.array([1.9, 3.1, 4.2, 5.2]) * UI
    assert first_edges.first_edge_delay(data, clock, UI, settled) == pytest.approx(0.1)
    clock = np.array([1.9, 3.35, 4.2, 5.2]) * UI
    assert first_edges.first_edge_delay(data, clock, UI, settled) == pytest.approx(0.35)
    lost = np.array([1.9, 4.2, 5.2]) * UI
    assert first_edges.first_edge_delay(data, lost, UI, settled) == pytest.approx(1.2)
    assert first_edges.first_edge_delay(data, clock - 0.5 * UI, UI, 0.7 * UI) == pytest.approx(0.85)
    with pytest.raises(ValueError):
        first_edges.first_edge_delay(data, np.array([1.0]) * UI, UI, settled)
    with pytest.raises(ValueError):
        first_edges.first_edge_delay([], clock, UI, settled)
    with pytest.raises(ValueError):
        first_edges.first_edge_delay(data, clock, UI, 1.6 * UI)


def test_worst_first_good_bit_in_either_order():
    assert first_edges.worst_first_good_bit([1, 13, 2]) == 13
    assert first_edges.worst_first_good_bit([13, 1, 2]) == 13
    assert first_edges.worst_first_good_bit([2, None, 1]) is None
    with pytest.raises(ValueError):
        first_edges.worst_first_good_bit([])
    with pytest.raises(ValueError):
        first_edges.worst_first_good_bit([1, 0])
    with pytest.raises(ValueError):
        first_edges.worst_first_good_bit([1, "2"])


def test_smallest_in_either_order():
    assert first_edges.smallest([0.3, 0.05, 0.2]) == pytest.approx(0.05)
    assert first_edges.smallest([0.05, 0.3, 0.2]) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        first_edges.smallest([0.1, float("nan")])
    with pytest.raises(ValueError):
        first_edges.smallest([])
