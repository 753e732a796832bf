import numpy as np
import pytest

from pathgate.pwl import waveform, write_pwl

PS = 1e-12


def test_corner_times_and_levels():
    time, p, n = waveform([0, 1, 1, 0], amplitude=0.8, offset=1.9, hold=1e-9)
    assert time / PS == pytest.approx([0, 50, 75, 175, 200, 1000])
    assert p - n == pytest.approx([-0.4, -0.4, 0.4, 0.4, -0.4, -0.4])
    assert (p + n) / 2 == pytest.approx([1.9] * 6)


def test_edges_take_25_ps_and_cross_on_the_boundary():
    time, p, n = waveform([1, 0, 1, 1, 1, 0, 0, 1], amplitude=1.6)
    moving = np.nonzero(np.diff(p - n))[0]
    assert np.diff(time)[moving] / PS == pytest.approx([25] * 4)
    middles = (time[moving] + time[moving + 1]) / 2
    assert middles / PS == pytest.approx([62.5, 125, 312.5, 437.5])


def test_polarity_of_a_one():
    time, p, n = waveform([1, 0])
    assert p[0] > n[0]
    assert p[-1] < n[-1]
    assert p[0] - n[0] == pytest.approx(0.8)
    assert p[0] == pytest.approx(0.4)


def test_idle_level_before_the_first_bit():
    time, p, n = waveform([1, 0], idle_time=1e-9, idle_level=0.0, hold=2e-9)
    assert time / PS == pytest.approx([0, 987.5, 1012.5, 1050, 1075, 2000])
    assert p - n == pytest.approx([0, 0, 0.8, 0.8, -0.8, -0.8])


def test_shifts_move_the_edges_off_their_boundaries():
    time, p, n = waveform([0, 1, 1, 0], shifts=[0, -10 * PS, 20 * PS, 5 * PS], hold=1e-9)
    moving = np.nonzero(np.diff(p - n))[0]
    middles = (time[moving] + time[moving + 1]) / 2
    assert middles / PS == pytest.approx([52.5, 192.5])


def test_written_file(tmp_path):
    path = tmp_path / "v.pwl"
    write_pwl(path, [0, 1], amplitude=0.5, offset=0.1, hold=1e-9)
    table = np.loadtxt(path)
    assert table.shape == (4, 3)
    assert table[:, 0] / PS == pytest.approx([0, 50, 75, 1000])
    assert table[:, 1] == pytest.approx([-0.025, -0.025, 0.225, 0.225])
    assert table[:, 2] == pytest.approx([0.225, 0.225, -0.025, -0.025])


@pytest.mark.parametrize("bits, options", [
    ([], {}),
    ([0, 2, 1], {}),
    (["a", "b"], {}),
    ([0.5, 1], {}),
    ([[0, 1], [1, 0]], {}),
    ([0, 1], {"edge": 62.5e-12}),
    ([0, 1], {"edge": 0}),
    ([0, 1], {"amplitude": 0}),
    ([0, 1], {"idle_time": 10e-12}),
    ([0, 1], {"idle_time": 1e-9, "idle_level": 1.0}),
    ([0, 1], {"hold": 100e-12}),
    ([0, 1], {"shifts": [0.0]}),
    ([0, 1], {"shifts": [0.0, np.nan]}),
    ([0, 1, 0], {"shifts": [0.0, 30e-12, -30e-12]}),
])
def test_garbled_input_raises(bits, options):
    with pytest.raises(ValueError):
        waveform(bits, **options)
