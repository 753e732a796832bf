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


def edge_waves(delay, lost=None):
    """Data and match_delay output of the bench's stimulus, the output delay later."""
    bits = bench.stimulus()
    time = np.arange(0, bits.size * bench.UI, 0.5 * PS)
    sent = np.nonzero(np.diff(np.concatenate([[0], bits])))[0] * bench.UI
    out = sent + delay
    if lost is not None:
        out = np.delete(out, [lost, lost + 1])

    def wave(edges):
        level = np.full(time.size, -0.3)
        for index, edge in enumerate(edges):
            level[time >= edge] = 0.3 if index % 2 == 0 else -0.3
        return level

    return {"time": time, "data": wave(sent), "md": wave(out)}


def test_delays_of_a_known_shift():
    found = bench.delays(edge_waves(40 * PS))
    assert found.size == np.count_nonzero(np.diff(bench.stimulus())) - bench.FIRST_EDGE
    assert found == pytest.approx(40 * PS, abs=0.6 * PS)
    assert np.mean(bench.delays(edge_waves(20 * PS))) == pytest.approx(20 * PS, abs=0.6 * PS)


def test_delays_fail_on_a_lost_output_edge():
    with pytest.raises(ValueError):
        bench.delays(edge_waves(40 * PS, lost=6))
    with pytest.raises(ValueError):
        bench.delays(edge_waves(3 * bench.UI))


def test_deck_drives_the_trim_code():
    env = {"header": "h.spice", "netlist": "n.spice"}
    lines = bench.deck(env, "case", 1, 33, -3, ".nodeset v(vload)=1")
    levels = [line.split()[-1] for line in lines if line.startswith("vt")]
    assert levels == ["{vcc}", "0", "{vcc}", "{vcc}", "{vcc}"]
    assert any(line.startswith("xmd ") and line.split()[9:14] == ["t0", "t1", "t2", "t3", "t4"] for line in lines)
