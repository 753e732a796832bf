import numpy as np
import pytest

from benches import power_up
from pathgate.wave import read_wrdata

STOP = 100e-9


def chirp(start, tau, frequency=8e9, offset=0.2, step=1e-12):
    """A sine whose frequency starts offset above its final value at start and relaxes with tau."""
    time = np.arange(0, STOP, step)
    instant = frequency * (1 + offset * np.exp(-np.clip(time - start, 0, None) / tau))
    phase = 2 * np.pi * np.cumsum(instant) * step
    return time, np.sin(phase - np.pi / 2)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, STOP, 20001)
    value = 1.5 - 0.5 * np.exp(-time / 10e-9)
    final = power_up.final_value(time, value, STOP, 5e-3)
    assert final == pytest.approx(1.5, abs=1e-4)
    assert power_up.settle_time(time, value, final, 5e-3, 0, STOP) == pytest.approx(10e-9 * np.log(100), rel=0.02)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, STOP, 20001)
    value = np.where((time > 40e-9) & (time < 41e-9), 0.01, 0.0)
    assert power_up.settle_time(time, value, 0.0, 5e-3, 10e-9, STOP) == pytest.approx(31e-9, abs=0.01e-9)


def test_ring_settle_of_a_chirp():
    # the period is within 1 % of its final value once 0.2 exp(-t / tau) falls under about 0.0101
    time, value = chirp(5e-9, 8e-9)
    settle, frequency = power_up.ring_settle(time, value, 1e-9, STOP)
    assert frequency == pytest.approx(8e9, rel=1e-4)
    assert settle == pytest.approx(4e-9 + 8e-9 * np.log(0.2 / 0.0101), abs=0.3e-9)


def test_overshoot_of_a_ringing_step():
    time = np.linspace(0, 50e-9, 5001)
    value = 1 - np.exp(-time / 5e-9) * np.cos(2 * np.pi * time / 20e-9)
    expected = np.max(value - 1)
    assert power_up.overshoot(time, value, 1.0, 0, 50e-9) == pytest.approx(expected, rel=1e-6)
    assert power_up.overshoot(time, 2 - value, 1.0, 0, 50e-9) == pytest.approx(expected, rel=1e-6)


def test_a_ring_that_never_runs_fails():
    time = np.linspace(0, STOP, 10001)
    with pytest.raises(ValueError, match="not running"):
        power_up.ring_settle(time, np.full_like(time, 0.3), 1e-9, STOP)


def test_a_ring_that_stops_fails():
    time, value = chirp(5e-9, 8e-9)
    value[time > 70e-9] = 0.3
    with pytest.raises(ValueError):
        power_up.ring_settle(time, value, 1e-9, STOP)


def test_a_value_still_moving_at_the_end_fails():
    time = np.linspace(0, STOP, 20001)
    value = 0.5 * np.exp(-time / 40e-9)
    with pytest.raises(ValueError, match="still moving"):
        power_up.final_value(time, value, STOP, 5e-3)
    with pytest.raises(ValueError, match="not settled"):
        power_up.settle_time(time, value, 0.0, 5e-3, 0, STOP)


def test_missing_or_garbled_waves_fail(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "power_up.txt", power_up.VECTORS)
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 0 2\n1e-12 x 1e-12 4\n")
    with pytest.raises(ValueError):
        read_wrdata(path, power_up.VECTORS)
    waves = {"time": np.linspace(0, STOP, 11), "vload": np.ones(11), "main": np.ones(11), "replica": np.ones(11)}
    with pytest.raises(ValueError):
        power_up.segment(waves, 1e-9, STOP, "")


def bias_waves(taus, ripple=0.0):
    """vload and the bias nodes relaxing from 0.1 V above their final values, with the rings' ripple on top."""
    time = np.arange(0, 60e-9, 2e-12)
    waves = {"time": time}
    for name, tau in taus.items():
        waves[name] = 1.0 + 0.1 * np.exp(-np.clip(time - 1e-9, 0, None) / tau)
        if name in ("isteer", "isteer_r"):
            waves[name] = waves[name] + ripple / 2 * np.sin(2 * np.pi * 8e9 * time)
    return waves


def test_running_mean_takes_off_the_ripple():
    time = np.arange(0, 20e-9, 2e-12)
    value = 0.8 + 1.5e-3 * np.sin(2 * np.pi * 8e9 * time)
    mean = power_up.running_mean(time, value, power_up.RIPPLE_WINDOW)
    inside = (time > 1e-9) & (time < 19e-9)
    assert np.max(np.abs(mean[inside] - 0.8)) < 1e-5
    assert power_up.running_mean(time, 2 * time, 1e-9)[5000] == pytest.approx(2 * time[5000], rel=1e-9)


def test_bias_settle_of_exponentials():
    # 0.1 exp(-t / tau) falls under 1 mV after tau ln(100), and vload under 5 mV after tau ln(20)
    taus = {"vload": 3e-9, "pd": 6e-9, "isteer": 2e-9, "isteer_r": 2e-9, "isteer_m": 4e-9}
    figures = power_up.bias_settle(bias_waves(taus, ripple=3e-3), 1e-9, 60e-9)
    assert figures["pd_settle_ns"] == pytest.approx(6 * np.log(100), abs=0.1)
    assert figures["isteer_settle_ns"] == pytest.approx(2 * np.log(100), abs=0.3)
    assert figures["isteer_m_settle_ns"] == pytest.approx(4 * np.log(100), abs=0.1)
    assert figures["pd_v"] == pytest.approx(1.0, abs=1e-4)
    assert figures["bias_settle_ns"] == pytest.approx(6 * np.log(100), abs=0.1)


def test_bias_settle_takes_the_latest_in_either_order():
    slow_pd = {"vload": 3e-9, "pd": 6e-9, "isteer": 2e-9, "isteer_r": 2e-9, "isteer_m": 2e-9}
    slow_isteer = {"vload": 3e-9, "pd": 2e-9, "isteer": 2e-9, "isteer_r": 6e-9, "isteer_m": 2e-9}
    slow_vload = {"vload": 7e-9, "pd": 2e-9, "isteer": 2e-9, "isteer_r": 2e-9, "isteer_m": 2e-9}
    for taus, expected in [(slow_pd, 6 * np.log(100)), (slow_isteer, 6 * np.log(100)),
                           (slow_vload, 7 * np.log(20))]:
        assert power_up.bias_settle(bias_waves(taus), 1e-9, 60e-9)["bias_settle_ns"] == pytest.approx(expected,
                                                                                                      abs=0.1)


def test_bias_settle_without_a_node_fails():
    waves = bias_waves({"vload": 3e-9, "pd": 6e-9, "isteer": 2e-9, "isteer_r": 2e-9})
    with pytest.raises(ValueError, match="isteer_m"):
        power_up.bias_settle(waves, 1e-9, 60e-9)
