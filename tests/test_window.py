import numpy as np
import pytest

from benches import ddff_window as bench
from benches import lane
from pathgate import window

PS = 1e-12
STEP = 0.1 * PS
SWING = 0.3
EDGE = 10 * PS


def square(time, edges, start_level=-1):
    """A two-level signal of +-SWING with linear EDGE-long transitions centred on edges."""
    points_t, points_v = [0.0], [start_level * SWING]
    level = start_level
    for edge in edges:
        points_t += [edge - EDGE / 2, edge + EDGE / 2]
        points_v += [level * SWING, -level * SWING]
        level = -level
    points_t.append(time[-1] + 1.0)
    points_v.append(level * SWING)
    return np.interp(time, points_t, points_v)


def sampler(time, data_edges, clock_edges, senses, data, setup, hold):
    """q0 and q1 of an ideal sampler whose window is [-hold, setup] about each clock edge.

    setup and hold map a data sense to the true setup and hold times. A decision inside the window reads
    a tenth of the swing on the wrong side.
    """
    q = {1: np.zeros_like(time), -1: np.zeros_like(time)}
    for index, (edge, sense) in enumerate(zip(clock_edges, senses)):
        nearest = int(np.argmin(np.abs(data_edges - edge)))
        delay = edge - data_edges[nearest]
        new = 1 if np.interp(data_edges[nearest] + 20 * PS, time, data) > 0 else -1
        if delay >= setup[new]:
            level = new
        elif delay <= -hold[new]:
            level = -new
        else:
            level = -0.1 * new
        # q0 changes just after its own rising edge, q1 just after the rising edge that follows its falling edge
        lag = 0 if sense > 0 else 1
        if index + lag >= len(clock_edges):
            continue
        after = time >= clock_edges[index + lag] + 5 * PS
        if index + lag + 2 < len(clock_edges):
            after &= time < clock_edges[index + lag + 2] + 5 * PS
        q[sense][after] = level * SWING
    return q[1], q[-1]


def record(path, cases, setup, hold, polarity=1, shift=0.0):
    """A window record on the bench's own schedule, the data edges moved by shift at the pins."""
    edges, stop = bench.schedule(cases)
    data_edges = np.array(edges) + shift
    time = np.arange(0, stop, STEP)
    count = int(stop / bench.PERIOD) + 1
    clock_edges = np.sort([bench.clock_edge(k, s) for k in range(count) for s in (1, -1)])
    clock_edges = clock_edges[clock_edges < stop - bench.PERIOD / 4]
    senses = [1 if (round((edge - bench.clock_edge(0, 1)) / bench.UI) % 2 == 0) else -1 for edge in clock_edges]
    clock = square(time, clock_edges)
    data = square(time, data_edges)
    q0, q1 = sampler(time, data_edges, clock_edges, senses, data, setup, hold)
    columns = [time, data, time, clock, time, polarity * q0, time, polarity * q1]
    np.savetxt(path, np.column_stack(columns))
    return path


def grid(low, high, step):
    return list(np.arange(low, high + step / 2, step) * PS)


def test_window_of_known_setup_and_hold(tmp_path):
    cases = {case: grid(-8, 8, 0.25) for case in bench.CASES}
    setup = {1: 2.1 * PS, -1: -1.3 * PS}
    hold = {1: 0.4 * PS, -1: 3.6 * PS}
    found, scale, _ = bench.window_trials(record(tmp_path / "w.txt", cases, setup, hold), cases)
    assert scale[1] == pytest.approx(SWING) and scale[-1] == pytest.approx(SWING)
    for clock in (1, -1):
        for data in (1, -1):
            trials = [t for t in found if (t["clock"], t["data"]) == (clock, data)]
            got = window.window([t["delay"] for t in trials], [t["new"] for t in trials],
                                [t["old"] for t in trials])
            assert setup[data] <= got[0] < setup[data] + 0.26 * PS
            assert hold[data] <= got[1] < hold[data] + 0.26 * PS
            assert got[2] == pytest.approx(0.25 * PS) and got[3] == pytest.approx(0.25 * PS)


def test_data_senses_are_kept_apart(tmp_path):
    # swapping the senses' windows must swap the figures
    cases = {case: grid(-8, 8, 0.5) for case in bench.CASES}
    setup = {1: -1.3 * PS, -1: 2.1 * PS}
    hold = {1: 3.6 * PS, -1: 0.4 * PS}
    found, _, _ = bench.window_trials(record(tmp_path / "w.txt", cases, setup, hold), cases)
    rising = [t for t in found if (t["clock"], t["data"]) == (1, 1)]
    got = window.window([t["delay"] for t in rising], [t["new"] for t in rising], [t["old"] for t in rising])
    assert -1.3 * PS <= got[0] < -0.7 * PS
    assert 3.6 * PS <= got[1] < 4.2 * PS


def test_refine_splits_the_coarse_step_and_takes_out_the_pin_shift(tmp_path):
    cases = {case: list(bench.COARSE) for case in bench.CASES}
    setup = {1: 2.1 * PS, -1: -1.3 * PS}
    hold = {1: 0.4 * PS, -1: 3.6 * PS}
    shift = -1.0 * PS
    found, _, _ = bench.window_trials(record(tmp_path / "w.txt", cases, setup, hold, shift=shift), cases)
    fine = bench.refine(found)
    merged = found + bench.window_trials(record(tmp_path / "f.txt", fine, setup, hold, shift=shift), fine)[0]
    for clock, data in bench.CASES:
        trials = [t for t in merged if (t["clock"], t["data"]) == (clock, data)]
        got = window.window([t["delay"] for t in trials], [t["new"] for t in trials], [t["old"] for t in trials])
        assert setup[data] <= got[0] < setup[data] + bench.RESOLUTION
        assert hold[data] <= got[1] < hold[data] + bench.RESOLUTION
        assert max(got[2], got[3]) <= bench.RESOLUTION


def test_inverted_outputs_fail(tmp_path):
    cases = {case: grid(-8, 8, 1) for case in bench.CASES}
    path = record(tmp_path / "w.txt", cases, {1: 0, -1: 0}, {1: 0, -1: 0}, polarity=-1)
    with pytest.raises(ValueError, match="settled bits misread"):
        bench.window_trials(path, cases)


def test_a_range_that_misses_the_window_fails():
    with pytest.raises(ValueError, match="setup"):
        window.window([1.0, 2.0, 3.0], [True, True, True], [False, False, False])
    with pytest.raises(ValueError, match="hold"):
        window.window([-3.0, -2.0, 1.0], [False, False, True], [False, False, False])


def test_missing_and_garbled_records_fail(tmp_path):
    cases = {case: grid(-4, 4, 1) for case in bench.CASES}
    with pytest.raises(OSError):
        bench.window_trials(tmp_path / "absent.txt", cases)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 1\nnot numbers at all\n")
    with pytest.raises(ValueError):
        bench.window_trials(garbled, cases)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.zeros((10, 6)))
    with pytest.raises(ValueError):
        bench.window_trials(short, cases)
    with pytest.raises(ValueError):
        bench.thresholds(garbled, [(0.0, 1e-9, 1)])


def test_a_record_with_trials_missing_fails(tmp_path):
    cases = {case: grid(-4, 4, 1) for case in bench.CASES}
    path = record(tmp_path / "w.txt", cases, {1: 0, -1: 0}, {1: 0, -1: 0})
    more = {case: grid(-4, 5, 1) for case in bench.CASES}
    with pytest.raises(ValueError, match="trials found"):
        bench.window_trials(path, more)


def test_flip_of_ramps_up_and_down():
    up = np.linspace(-4e-3, 4e-3, 17)
    assert window.flip(up, up > 1.2e-3, 1) == (pytest.approx(1.25e-3), pytest.approx(0.5e-3))
    down = up[::-1]
    assert window.flip(down, down > -2.2e-3, -1)[0] == pytest.approx(-2.25e-3)
    with pytest.raises(ValueError):
        window.flip(up, up > 5e-3, 1)
    with pytest.raises(ValueError):
        window.flip(up, up > 1.2e-3, -1)


def offset_record(path, ramps, thresholds, memory, periods=None):
    """An offset record on the bench's ramps, from a sampler that decides high above its threshold.

    thresholds maps a clock sense to the threshold, and memory is how far the last decision of the same
    clock sense moves it towards keeping that decision.
    """
    points, segments, stop = bench.offset_input(ramps, periods or bench.COARSE_PERIODS)
    time_axis = np.arange(0, stop, STEP)
    data = np.interp(time_axis, *zip(*points))
    count = int(stop / bench.PERIOD) + 1
    clock_edges = np.sort([bench.clock_edge(k, s) for k in range(count) for s in (1, -1)])
    clock_edges = clock_edges[clock_edges < stop - bench.PERIOD / 4]
    q = {1: np.zeros_like(time_axis), -1: np.zeros_like(time_axis)}
    last = {1: -1, -1: -1}
    for index, edge in enumerate(clock_edges):
        sense = 1 if index % 2 == 0 else -1
        level = 1 if np.interp(edge, time_axis, data) > thresholds[sense] - memory * last[sense] else -1
        last[sense] = level
        lag = 0 if sense > 0 else 1
        if index + lag >= len(clock_edges):
            continue
        after = time_axis >= clock_edges[index + lag] + 5 * PS
        if index + lag + 2 < len(clock_edges):
            after &= time_axis < clock_edges[index + lag + 2] + 5 * PS
        q[sense][after] = level * SWING
    columns = [time_axis, data, time_axis, square(time_axis, clock_edges), time_axis, q[1], time_axis, q[-1]]
    np.savetxt(path, np.column_stack(columns))
    return path, segments


def test_offset_and_memory_of_a_sampler(tmp_path):
    # thresholds of 0.7 mV on rising clock edges and -1.6 mV on falling ones, each moved 3 mV by the last decision
    ramps = [(-bench.COARSE_SPAN, bench.COARSE_SPAN), (bench.COARSE_SPAN, -bench.COARSE_SPAN)]
    path, segments = offset_record(tmp_path / "o.txt", ramps, {1: 0.7e-3, -1: -1.6e-3}, 3e-3)
    found = bench.thresholds(path, segments)
    (up, up_step), (down, down_step) = found[1]
    assert up == pytest.approx(3.7e-3, abs=2e-3) and down == pytest.approx(-2.3e-3, abs=2e-3)
    assert (up + down) / 2 == pytest.approx(0.7e-3, abs=2e-3)
    assert up_step <= 2 * bench.COARSE_SPAN / (bench.COARSE_PERIODS - 1)
    (up, _), (down, _) = found[-1]
    assert (up + down) / 2 == pytest.approx(-1.6e-3, abs=2e-3)
    assert (up - down) / 2 == pytest.approx(3e-3, abs=2e-3)


def test_fine_ramps_place_the_flips_to_their_step(tmp_path):
    ramps = [(2.2e-3, 5.2e-3), (-0.8e-3, -3.8e-3)]
    path, segments = offset_record(tmp_path / "o.txt", ramps, {1: 0.7e-3, -1: 0.7e-3}, 3e-3, bench.FINE_PERIODS)
    step = 3e-3 / bench.FINE_PERIODS
    for sense in (1, -1):
        (up, up_step), (down, down_step) = bench.thresholds(path, segments)[sense]
        assert up == pytest.approx(3.7e-3, abs=step) and down == pytest.approx(-2.3e-3, abs=step)
        assert max(up_step, down_step) <= 2.5 * step


def test_offset_record_that_misses_the_threshold_fails(tmp_path):
    ramps = [(-2e-3, 2e-3), (2e-3, -2e-3)]
    path, segments = offset_record(tmp_path / "o.txt", ramps, {1: 0.0, -1: 0.0}, 3e-3)
    with pytest.raises(ValueError, match="bracket"):
        bench.thresholds(path, segments)


def test_edge_time_of_a_trapezoid():
    time = np.arange(0, 1e-9, STEP)
    value = square(time, [200 * PS, 500 * PS, 800 * PS])
    swing, edge = window.edge_time(time, value)
    assert swing == pytest.approx(2 * SWING)
    assert edge == pytest.approx(0.6 * EDGE, rel=0.02)


# sampling margins of the lane

def test_sampling_margins_of_known_figures():
    figures = {"compared_d_min_ui": 0.20, "compared_d_max_ui": 0.35, "compared_narrowest_bit_ui": 0.80}
    found = window.sampling_margins(figures, 1.25 * PS, 2.5 * PS, 62.5 * PS)
    assert found["early_margin_ui"] == pytest.approx(0.18)
    assert found["late_margin_ui"] == pytest.approx(0.41)


def test_sampling_margins_take_the_sign_of_setup_and_hold():
    figures = {"compared_d_min_ui": 0.20, "compared_d_max_ui": 0.35, "compared_narrowest_bit_ui": 0.80}
    found = window.sampling_margins(figures, -1.25 * PS, -2.5 * PS, 62.5 * PS)
    assert found["early_margin_ui"] == pytest.approx(0.22)
    assert found["late_margin_ui"] == pytest.approx(0.49)


def test_sampling_margins_need_every_figure():
    figures = {"compared_d_min_ui": 0.20, "compared_d_max_ui": 0.35, "compared_narrowest_bit_ui": 0.80}
    for name in figures:
        with pytest.raises(ValueError, match=name):
            window.sampling_margins({key: value for key, value in figures.items() if key != name}, 0.0, 0.0,
                                    62.5 * PS)
    with pytest.raises(ValueError):
        window.sampling_margins(figures | {"compared_d_max_ui": float("nan")}, 0.0, 0.0, 62.5 * PS)
    with pytest.raises(ValueError):
        window.sampling_margins(figures, float("nan"), 0.0, 62.5 * PS)


def lane_waves(moved_bit, shift):
    """Lane vectors whose match_delay output follows the lane's stimulus and whose clock has an edge 0.3 UI
    into every bit, one data edge moved late by shift."""
    ui = lane.UI
    bits = lane.stimulus()[0]
    time = np.arange(0, (bits.size + 2) * ui, 0.5 * PS)
    boundaries = np.nonzero(np.diff(np.concatenate([[0], bits])))[0]
    data_edges = boundaries * ui + 5 * PS + np.where(boundaries == moved_bit, shift, 0.0)
    clock_edges = np.arange(bits.size + 1) * ui + 5 * PS + 0.3 * ui
    waves = {name: np.zeros_like(time) for name in lane.LANE_VECTORS}
    waves["time"] = time
    waves["md"] = square(time, data_edges)
    waves["eq"] = waves["md"]
    waves["ck"] = square(time, clock_edges)
    waves["osc"] = waves["ck"]
    return waves


def test_lane_margins_on_a_synthetic_lane():
    moved = lane.PREAMBLE_START + 40
    bits = lane.stimulus()[0]
    assert bits[moved] != bits[moved - 1]
    figures = lane.analyse(lane_waves(moved, 0.1 * lane.UI), {"vcc": 2.5, "vdd": 1.2}, {})
    assert figures["d_min_ui"] == pytest.approx(0.2, abs=0.01)
    assert figures["d_max_ui"] == pytest.approx(0.3, abs=0.01)
    assert figures["narrowest_bit_ui"] == pytest.approx(0.9, abs=0.01)
    assert figures["compared_d_min_ui"] == pytest.approx(0.2, abs=0.01)
    assert figures["compared_narrowest_bit_ui"] == pytest.approx(0.9, abs=0.01)
    assert figures["first_edge_d_ui"] == pytest.approx(0.3, abs=0.01)
    found = window.sampling_margins(figures, 1.0 * PS, 2.0 * PS, lane.UI)
    assert found["early_margin_ui"] == pytest.approx(0.2 - 1.0 / 62.5, abs=0.01)
    assert found["late_margin_ui"] == pytest.approx(0.9 - 0.3 - 2.0 / 62.5, abs=0.01)


def test_lane_margins_leave_out_the_first_preamble_edge():
    # the first preamble edge moved 0.25 UI late, so its d is 0.05 UI, while the compared bits keep 0.3
    figures = lane.analyse(lane_waves(lane.PREAMBLE_START, 0.25 * lane.UI), {"vcc": 2.5, "vdd": 1.2}, {})
    assert figures["first_edge_d_ui"] == pytest.approx(0.05, abs=0.01)
    assert figures["d_min_ui"] == pytest.approx(0.05, abs=0.01)
    assert figures["compared_d_min_ui"] == pytest.approx(0.3, abs=0.01)
    assert figures["compared_d_max_ui"] == pytest.approx(0.3, abs=0.01)
    found = window.sampling_margins(figures, 0.0, 0.0, lane.UI)
    assert found["early_margin_ui"] == pytest.approx(0.3, abs=0.01)


def test_lane_with_a_lost_data_edge_prints_no_margins():
    waves = lane_waves(lane.PREAMBLE_START + 40, 0.0)
    bits = lane.stimulus()[0]
    # a glitch-free wave that leaves out the last two data edges of the burst
    boundaries = np.nonzero(np.diff(np.concatenate([[0], bits])))[0]
    waves["md"] = square(waves["time"], boundaries[:-2] * lane.UI + 5 * PS)
    figures = lane.analyse(waves, {"vcc": 2.5, "vdd": 1.2}, {})
    assert "compared_d_min_ui" not in figures
    with pytest.raises(ValueError):
        window.sampling_margins(figures, 0.0, 0.0, lane.UI)


def coarse_and_fine(fine_cases):
    """Trials of a sampler with setup 0.7 ps and hold 0.8 ps on a 1.5 ps grid, plus fine trials of some cases."""
    trials = []
    for case in bench.CASES:
        delays = [-3.0, -1.5, 0.0, 1.5, 3.0] + ([-0.9, -0.7, 0.6, 0.9] if case in fine_cases else [])
        for delay in delays:
            trials.append({"clock": case[0], "data": case[1], "delay": delay * PS, "given": delay * PS,
                           "new": delay >= 0.7, "old": delay <= -0.8})
    return trials


def test_a_second_round_splits_only_the_wide_edges():
    trials = coarse_and_fine([(1, 1)])
    assert not bench.resolved(trials)
    cases = bench.refine(trials, 3, bench.RESOLUTION)
    assert cases[(1, 1)] == [pytest.approx(bench.COARSE[0])]
    for case in bench.CASES[1:]:
        assert len(cases[case]) == 6
        assert all(-1.5 * PS < delay < 1.5 * PS for delay in cases[case])
    assert bench.resolved(coarse_and_fine(bench.CASES))
