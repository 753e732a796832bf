import numpy as np
import pytest

from benches.rings import frequency, frequency_between


def test_frequency_of_an_8_ghz_sine():
    time = np.arange(0, 2e-9, 0.5e-12)
    value = np.sin(2 * np.pi * 8e9 * time + 0.3)
    assert frequency(time, value, 0.4e-9) == pytest.approx(8e9, rel=1e-4)


def test_frequency_counts_only_after_the_start():
    time = np.arange(0, 2e-9, 0.5e-12)
    value = np.where(time < 1e-9, np.sin(2 * np.pi * 4e9 * time), np.sin(2 * np.pi * 8e9 * time))
    assert frequency(time, value, 1.05e-9) == pytest.approx(8e9, rel=1e-3)


def test_a_stopped_ring_fails():
    time = np.arange(0, 2e-9, 0.5e-12)
    with pytest.raises(ValueError):
        frequency(time, np.full_like(time, 0.2), 0.0)


def test_frequency_between_ignores_what_lies_outside():
    time = np.arange(0, 4e-9, 0.5e-12)
    value = np.where((time > 1e-9) & (time < 2e-9), np.sin(2 * np.pi * 8e9 * time), np.sin(2 * np.pi * 4e9 * time))
    assert frequency_between(time, value, 1.05e-9, 1.95e-9) == pytest.approx(8e9, rel=1e-3)
    assert frequency_between(time, value, 2.05e-9, 4e-9) == pytest.approx(4e9, rel=1e-3)


def test_frequency_between_a_window_too_short_fails():
    time = np.arange(0, 2e-9, 0.5e-12)
    with pytest.raises(ValueError):
        frequency_between(time, np.sin(2 * np.pi * 8e9 * time), 0.5e-9, 0.8e-9)
