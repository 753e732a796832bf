import numpy as np
import pytest

from pathgate.energy import energy_per_bit, mean_current


def test_energy_of_a_known_load():
    total, shares = energy_per_bit({"cml": (2.5, 0.14), "cmos": (1.2, 0.01)}, 16e9)
    assert shares["cml"] == pytest.approx(2.5 * 0.14 / 16e9 * 1e12)
    assert total == pytest.approx(21.875 + 0.75)


def test_mean_current_of_a_square_wave():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where(np.mod(time, 1e-9) < 0.25e-9, 4e-3, 0.0)
    assert mean_current(time, current, 0, 4e-9) == pytest.approx(1e-3, rel=0.01)
    assert mean_current(time, current, 0.1e-9, 0.2e-9) == pytest.approx(4e-3)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        energy_per_bit({"cml": (2.5, -0.1)}, 16e9)
    with pytest.raises(ValueError):
        energy_per_bit({}, 16e9)
    with pytest.raises(ValueError):
        mean_current([0, 1], [0, 1], 0, 2)
