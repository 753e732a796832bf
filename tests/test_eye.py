import numpy as np
import pytest

from pathgate.eye import eye_centre, eye_width

UI = 62.5e-12


def nrz(bits, jitter, step=0.25e-12, edge=10e-12):
    """Differential NRZ with linear edges; edge k is moved by jitter[k]."""
    time = np.arange(0, len(bits) * UI, step)
    value = np.full_like(time, 2.0 * bits[0] - 1)
    edges = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    for number, k in enumerate(edges):
        centre = k * UI + jitter[number % len(jitter)]
        level = 2.0 * bits[k] - 1
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        value = np.where(time >= centre - edge / 2, -level + 2 * level * ramp, value)
    return time, value


def test_clean_eye_is_one_ui():
    bits = np.tile([0, 1, 1, 0, 1, 0, 0, 0, 1], 8)
    time, value = nrz(bits, [0.0])
    assert eye_width(time, value, UI, 0, time[-1]) == pytest.approx(1.0, abs=0.01)


def test_jitter_closes_the_eye_by_its_peak_to_peak():
    bits = np.tile([0, 1, 1, 0, 1, 0, 0, 0, 1], 8)
    time, value = nrz(bits, [0.0, 12.5e-12, -6.25e-12])
    assert eye_width(time, value, UI, 0, time[-1]) == pytest.approx(1.0 - 0.3, abs=0.01)


def test_centre_follows_the_crossings():
    bits = np.tile([0, 1, 1, 0, 1, 0, 0, 0, 1], 8)
    time, value = nrz(bits, [10e-12])
    assert eye_centre(time, value, UI, 0, time[-1]) == pytest.approx(0.5 + 10 / 62.5, abs=0.01)


def test_too_few_crossings_fail():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        eye_width(time, np.ones_like(time), UI, 0, 1e-9)
