import numpy as np
import pytest

from benches import match_delay_trim as bench

PS = 1e-12


def test_trim_levels_are_twos_complement():
    assert bench.trim_levels(0) == [0, 0, 0, 0, 0]
    assert bench.trim_levels(1) == [1, 0, 0, 0, 0]
    assert bench.trim_levels(-1) == [1, 1, 1, 1, 1]
    assert bench.trim_levels(-16) == [0, 0, 0, 0, 1]
    for code in (16, -17):
        with pytest.raises(ValueError):
            bench.trim_levels(code)


def linear_delays(step, zero=50 * PS, carry=0.0):
    """Delay falling by step a code, with the carry from -1 to 0 moved by carry."""
    return {code: zero - code * step + (carry if code < 0 else 0.0) for code in bench.CODES_SIGNED}


def test_step_figures_of_a_linear_trim():
    found = bench.step_figures(linear_delays(0.7 * PS))
    assert found["delay_code0_ps"] == pytest.approx(50)
    assert found["largest_step_ps"] == pytest.approx(0.7)
    assert found["reach_later_ps"] == pytest.approx(15 * 0.7)
    assert found["reach_earlier_ps"] == pytest.approx(16 * 0.7)


def test_step_figures_find_a_wide_carry_either_way():
    wide = bench.step_figures(linear_delays(0.7 * PS, carry=1.0 * PS))
    narrow = bench.step_figures(linear_delays(0.7 * PS, carry=-0.5 * PS))
    assert wide["largest_step_ps"] == pytest.approx(1.7)
    assert wide["smallest_step_ps"] == pytest.approx(0.7)
    assert narrow["largest_step_ps"] == pytest.approx(0.7)
    assert narrow["smallest_step_ps"] == pytest.approx(0.2)
    assert wide["reach_earlier_ps"] == pytest.approx(16 * 0.7 + 1.0)


def test_step_figures_fail_on_a_missing_or_backward_code():
    delay = linear_delays(0.7 * PS)
    with pytest.raises(ValueError, match="missing"):
        bench.step_figures({code: value for code, value in delay.items() if code != 3})
    with pytest.raises(ValueError, match="fall"):
        bench.step_figures(linear_delays(0.7 * PS, carry=-1.0 * PS))
    with pytest.raises(ValueError, match="fall"):
        bench.step_figures(linear_delays(-0.7 * PS))


def edge_waves(delay_of_code, codes=bench.CODES_SIGNED, lost=None):
    """Data and match_delay output of the bench's stimulus, each code's output edges its own delay later."""
    bits, starts = bench.stimulus(codes)
    time = np.arange(0, bits.size * bench.UI, 0.5 * PS)
    sent = np.nonzero(np.diff(np.concatenate([[0], bits])))[0] * bench.UI
    segment = np.searchsorted(starts, sent, side="right") - 1
    out = sent + np.array([delay_of_code(codes[index]) for index in segment])
    if lost is not None:
        out = np.delete(out, [lost, lost + 1])

    def wave(edges):
        level = np.full(time.size, -0.3)
        for index, edge in enumerate(edges):
            level[time >= edge] = 0.3 if index % 2 == 0 else -0.3
        return level

    return {"time": time, "data": wave(sent), "md": wave(out)}


def test_delays_of_a_known_trim():
    found = bench.delays(edge_waves(lambda code: 40 * PS - code * 0.7 * PS))
    assert sorted(found) == bench.CODES_SIGNED
    assert found[0] == pytest.approx(40 * PS, abs=0.6 * PS)
    assert found[-16] - found[15] == pytest.approx(31 * 0.7 * PS, abs=0.6 * PS)
    figures = bench.step_figures(found)
    assert figures["reach_later_ps"] == pytest.approx(15 * 0.7, abs=0.6)


def test_delays_fail_on_a_lost_output_edge():
    with pytest.raises(ValueError):
        bench.delays(edge_waves(lambda code: 40 * PS, lost=30))


def test_trim_sources_step_at_each_segment():
    codes = [-16, -15, 0]
    _, starts = bench.stimulus(codes)
    lines = bench.trim_sources(codes, starts)
    # trim0 rises at the second segment and falls at the third; trim4 falls at the third
    assert lines[0].split("pwl(")[1].split()[:6] == ["0", "0", f"{starts[1]:.6e}", "0", f"{starts[1] + bench.TRIM_EDGE:.6e}",
                                                    "{vcc}"]
    assert f"{starts[2] + bench.TRIM_EDGE:.6e} 0" in lines[4]
    assert "{vcc}" not in lines[2]
