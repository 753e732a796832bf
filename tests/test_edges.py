from pathlib import Path

import numpy as np
import pytest

from pathgate import edges
from pathgate.wave import read_wrdata

CASES = Path(__file__).parent / "cases"


def square(crossings, stop, ramp=0.1, start_high=False):
    """Piecewise-linear +-1 wave crossing zero at the given times."""
    level = 1.0 if start_high else -1.0
    time, value = [0.0], [level]
    for crossing in crossings:
        time += [crossing - ramp / 2, crossing + ramp / 2]
        value += [level, -level]
        level = -level
    time.append(stop)
    value.append(level)
    return np.array(time), np.array(value)


def test_edges_of_a_square_wave():
    time, value = square([1.0, 2.5, 4.0], 5.0)
    assert edges.edges(time, value) == pytest.approx([1.0, 2.5, 4.0])
    assert edges.edges(time, value + 0.5, level=0.5) == pytest.approx([1.0, 2.5, 4.0])


def test_edges_ignore_a_runt_within_the_hysteresis():
    time = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 2.0, 2.2, 3.0])
    value = np.array([-1.0, -1.0, 0.02, -0.02, -1.0, -1.0, 1.0, 1.0])
    assert len(edges.edges(time, value)) == 3
    assert edges.edges(time, value, hysteresis=0.1) == pytest.approx([2.1])


def test_edges_take_the_last_crossing_of_a_ragged_transition():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([-1.0, 0.05, -0.05, 0.05, 1.0, 1.0])
    assert edges.edges(time, value, hysteresis=0.5) == pytest.approx([2.5])


def test_edges_reject_bad_input():
    with pytest.raises(ValueError):
        edges.edges([0.0, 1.0], [0.0, 1.0], hysteresis=-0.1)
    with pytest.raises(ValueError):
        edges.edges([0.0, 1.0], [0.0])
    with pytest.raises(ValueError):
        edges.edges(["a", "b"], [0.0, 1.0])


def test_bit_boundaries_split_runs_into_whole_bits():
    assert edges.bit_boundaries([0.0, 1.0, 3.0], 1.0, after=2) == pytest.approx([0, 1, 2, 3, 4, 5])
    assert edges.bit_boundaries([0.0, 2.2], 1.0) == pytest.approx([0, 1.1, 2.2])


def test_bit_boundaries_reject_garbled_edges():
    with pytest.raises(ValueError):
        edges.bit_boundaries([0.0, 0.3], 1.0)
    with pytest.raises(ValueError):
        edges.bit_boundaries([1.0, 0.0], 1.0)
    with pytest.raises(ValueError):
        edges.bit_boundaries([], 1.0)
    with pytest.raises(ValueError):
        edges.bit_boundaries([0.0, 1.0], 0.0)


def test_edges_per_bit_and_errors():
    counts = edges.edges_per_bit([0.5, 1.5, 1.7, 3.5], [0, 1, 2, 3, 4])
    assert list(counts) == [1, 2, 0, 1]
    assert edges.edge_errors(counts) == (1, 1)
    assert edges.edge_errors(counts, first_bit=2) == (0, 1)
    assert list(edges.edges_per_bit([0.5, 1.5, 1.7, 3.5], [0, 1, 2, 3, 4], offset=0.6)) == [1, 1, 1, 0]


def test_edge_errors_in_both_orders():
    assert edges.edge_errors([0, 1, 3]) == (2, 1)
    assert edges.edge_errors([3, 1, 0]) == (2, 1)
    assert edges.edge_errors([1, 1, 3, 0, 0], first_bit=3) == (0, 2)


def test_edge_errors_reject_a_bit_outside_the_count():
    with pytest.raises(ValueError):
        edges.edge_errors([1, 1], first_bit=2)
    with pytest.raises(ValueError):
        edges.edge_errors([], first_bit=0)


def test_delays_after_take_the_next_clock_edge():
    assert edges.delays_after([0.0, 1.0], [0.3, 0.8, 1.4]) == pytest.approx([0.3, 0.4])
    assert edges.delays_after([1.0], [0.9, 1.2]) == pytest.approx([0.2])
    assert edges.delays_after([0.9, 1.2], [1.0, 2.0]) == pytest.approx([0.1, 0.8])


def test_delays_after_reject_missing_edges():
    with pytest.raises(ValueError):
        edges.delays_after([0.0, 2.0], [0.5, 1.5])
    with pytest.raises(ValueError):
        edges.delays_after([0.0], [])
    with pytest.raises(ValueError):
        edges.delays_after([0.0, np.nan], [0.5])


def test_spread_in_both_orders():
    assert edges.spread([0.1, 0.5, 0.3]) == pytest.approx(0.4)
    assert edges.spread([0.5, 0.1, 0.3]) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        edges.spread([])


def test_sampling_offset():
    clock = 0.31 + np.arange(10.0)
    assert edges.sampling_offset([0.0, 2.0, 5.0], clock, 1.0) == pytest.approx((0.31, 0.31, 0.31))
    late = np.sort(np.append(clock[clock != 5.31], 5.5))
    assert edges.sampling_offset([0.0, 2.0, 5.0], late, 1.0) == pytest.approx((0.31, 0.31, 0.5))
    assert edges.sampling_offset([0.0, 2 * 62.5e-12], clock * 62.5e-12, 62.5e-12) == pytest.approx((0.31, 0.31, 0.31))


def test_sampling_edges_skip_a_late_edge_of_the_bit_before():
    data = np.array([0.0, 1.0, 2.0, 3.0, 5.0])
    clock = np.array([0.9, 1.85, 2.9, 3.9, 5.05, 5.8, 6.9])
    index = edges.sampling_edges(data, clock, 1.0)
    assert list(index) == [0, 1, 2, 3, 5]
    delays = clock[index] - data
    assert delays == pytest.approx([0.9, 0.85, 0.9, 0.9, 0.8])


def test_sampling_edges_of_an_even_clock_are_the_first_after():
    data = np.array([0.0, 2.0, 3.0, 6.0])
    clock = np.arange(0.7, 8.0, 1.0)
    assert list(edges.sampling_edges(data, clock, 1.0)) == [0, 2, 3, 6]


def test_sampling_edges_need_a_clock_edge_in_every_bit():
    with pytest.raises(ValueError):
        edges.sampling_edges([0.0, 1.0, 2.0], [0.8, 1.8], 1.0)
    with pytest.raises(ValueError):
        edges.sampling_edges([0.0, 1.0], [], 1.0)
def test_sampling_offset_skips_a_late_clock_edge_of_the_bit_before():
    clock = 0.8 + np.arange(10.0)
    late = np.sort(np.append(clock[clock != 4.8], 5.02))
    assert edges.delays_after([0.0, 2.0, 5.0], late)[2] == pytest.approx(0.02)
    assert edges.sampling_offset([0.0, 2.0, 5.0], late, 1.0) == pytest.approx((0.8, 0.8, 0.8))
    assert edges.sampling_delays([0.0, 2.0, 5.0], late, 1.0) == pytest.approx([0.8, 0.8, 0.8])
    with pytest.raises(ValueError):
        edges.sampling_delays([0.0, 2.0], clock, 0.0)


def test_narrowest_bit_in_both_orders():
    assert edges.narrowest_bit([0.0, 0.9, 2.0, 4.1], 1.0) == pytest.approx(0.9)
    assert edges.narrowest_bit([0.0, 2.1, 3.2, 4.1], 1.0) == pytest.approx(0.9)
    assert edges.narrowest_bit([0.0, 2.7, 3.7], 1.0) == pytest.approx(0.7)


def test_narrowest_bit_rejects_garbled_edges():
    with pytest.raises(ValueError):
        edges.narrowest_bit([0.0], 1.0)
    with pytest.raises(ValueError):
        edges.narrowest_bit([0.0, 0.2, 1.2], 1.0)


def test_clock_and_data_from_a_wrdata_case():
    ui = 62.5e-12
    waves = read_wrdata(CASES / "edges_clock_data.txt", ["clock", "data"])
    clock = edges.edges(waves["time"], waves["clock"], hysteresis=0.03)
    data = edges.edges(waves["time"], waves["data"], hysteresis=0.03)
    assert data / ui == pytest.approx([2.0, 3.0, 6.0], abs=1e-6)
    assert edges.delays_after(data, clock) / ui == pytest.approx([0.5, 0.5, 0.75], abs=1e-6)
    bounds = edges.bit_boundaries(data, ui, after=2)
    counts = edges.edges_per_bit(clock, bounds, offset=0.0)
    assert list(counts) == [1, 1, 1, 2, 1, 1]
    assert edges.edge_errors(counts) == (1, 0)


def test_merge_runts_drops_a_glitch_and_counts_it():
    merged, runts = edges.merge_runts([0.0, 3.0, 3.1, 5.0, 7.0], 1.0)
    assert runts == 1
    assert merged == pytest.approx([0.0, 5.0, 7.0])


def test_merge_runts_keeps_edges_at_the_limit_and_counts_each_runt():
    merged, runts = edges.merge_runts([0.0, 0.25, 2.0, 2.2, 4.0, 4.1], 1.0)
    assert runts == 2
    assert merged == pytest.approx([0.0, 0.25])
    merged, runts = edges.merge_runts([0.0, 2.0, 2.2, 2.3], 1.0)
    assert (runts, list(merged)) == (1, pytest.approx([0.0, 2.3]))


def test_merge_runts_scales_with_the_ui():
    assert edges.merge_runts([0.0, 0.3, 1.0], 2.0)[1] == 1
    assert edges.merge_runts([0.0, 0.3, 1.0], 1.0)[1] == 0


def test_merge_runts_rejects_bad_input():
    with pytest.raises(ValueError):
        edges.merge_runts([], 1.0)
    with pytest.raises(ValueError):
        edges.merge_runts([1.0, 0.5], 1.0)
    with pytest.raises(ValueError):
        edges.merge_runts([0.0, 1.0], 0.0)


# edges of the compared bits

BITS = [0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0]
# bits 2, 3, 4, 6, 9 and 11 start with an edge
SENT = [2, 3, 4, 6, 9, 11]


def test_sent_edges_of_known_bits():
    assert list(edges.sent_edges(BITS, 1)) == SENT
    assert list(edges.sent_edges(BITS, 4)) == [4, 6, 9, 11]


def test_sent_edges_reject_garbled_bits():
    for bits in ([0, 2, 1], [0], [[0, 1], [1, 0]], ["a", "b"]):
        with pytest.raises(ValueError):
            edges.sent_edges(bits, 1)
    with pytest.raises(ValueError):
        edges.sent_edges(BITS, 0)
    with pytest.raises(ValueError):
        edges.sent_edges(BITS, len(BITS))


def test_compared_edges_pick_the_bits_in_range():
    data = np.array(SENT, dtype=float) + 0.3
    assert list(edges.compared_edges(data, BITS, 1, 4, 9)) == [2, 3, 4]
    assert list(edges.compared_edges(data, BITS, 1, 5, 8)) == [3]


def test_compared_edges_fail_on_a_lost_or_extra_edge():
    data = np.array(SENT, dtype=float) + 0.3
    with pytest.raises(ValueError, match="data edges"):
        edges.compared_edges(data[:-1], BITS, 1, 4, 9)
    with pytest.raises(ValueError, match="data edges"):
        edges.compared_edges(np.append(data, 12.3), BITS, 1, 4, 9)
    with pytest.raises(ValueError):
        edges.compared_edges(data, BITS, 1, 7, 8)
    with pytest.raises(ValueError):
        edges.compared_edges(data, BITS, 5, 4, 9)


def compared_case(shifts, ui=1.0):
    """Data edges of BITS with some moved late, and a clock edge 0.3 UI into every bit."""
    data = np.array([(bit + shifts.get(bit, 0.0)) * ui for bit in SENT])
    clock = (np.arange(len(BITS) + 2) + 0.3) * ui
    return data, clock


def test_compared_figures_of_a_known_case():
    # bit 4's edge 0.1 UI late (d 0.2) and bit 9's 0.05 UI early (d 0.35); the first edge keeps d 0.3
    data, clock = compared_case({4: 0.1, 9: -0.05})
    found = edges.compared_figures(data, clock, BITS, 1, 4, 9, 1.0)
    assert found["first_edge_d_ui"] == pytest.approx(0.3)
    assert found["compared_d_min_ui"] == pytest.approx(0.2)
    assert found["compared_d_max_ui"] == pytest.approx(0.35)
    # bit 4 runs to bit 6 (1.9 UI, so 0.9), bit 9 to bit 11 (2.05 UI, so 1.05)
    assert found["compared_narrowest_bit_ui"] == pytest.approx(0.9)


def test_compared_figures_leave_out_the_bits_before_and_after():
    # a late first edge and a late edge after the compared bits change neither the minimum nor the narrowest
    data, clock = compared_case({2: 0.25, 11: 0.2})
    found = edges.compared_figures(data, clock, BITS, 1, 4, 9, 1.0)
    assert found["first_edge_d_ui"] == pytest.approx(0.05)
    assert found["compared_d_min_ui"] == pytest.approx(0.3)
    assert found["compared_narrowest_bit_ui"] == pytest.approx(1.0)


def test_compared_figures_take_the_worst_in_either_order():
    early, clock = compared_case({4: -0.1, 9: 0.1})
    late, _ = compared_case({4: 0.1, 9: -0.1})
    first = edges.compared_figures(early, clock, BITS, 1, 4, 9, 1.0)
    second = edges.compared_figures(late, clock, BITS, 1, 4, 9, 1.0)
    assert first["compared_d_min_ui"] == pytest.approx(0.2)
    assert first["compared_d_max_ui"] == pytest.approx(0.4)
    assert second["compared_d_min_ui"] == pytest.approx(0.2)
    assert second["compared_d_max_ui"] == pytest.approx(0.4)
    # the narrowest is bit 9's in the first case and bit 4's in the second
    assert first["compared_narrowest_bit_ui"] == pytest.approx(0.9)
    assert second["compared_narrowest_bit_ui"] == pytest.approx(0.9)


def test_compared_figures_scale_with_the_ui():
    data, clock = compared_case({4: 0.1}, ui=62.5e-12)
    found = edges.compared_figures(data, clock, BITS, 1, 4, 9, 62.5e-12)
    assert found["compared_d_min_ui"] == pytest.approx(0.2)
    assert found["compared_narrowest_bit_ui"] == pytest.approx(0.9)


def test_compared_figures_fail_on_a_missing_edge():
    data, clock = compared_case({})
    with pytest.raises(ValueError):
        edges.compared_figures(data[1:], clock, BITS, 1, 4, 9, 1.0)
    with pytest.raises(ValueError):
        edges.compared_figures(data, np.array([]), BITS, 1, 4, 9, 1.0)
