import numpy as np
import pytest

from pathgate.wave import crossings, read_wrdata


def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 10001)
    value = np.sin(2 * np.pi * 2e9 * time + 0.1)
    rising = crossings(time, value, direction=1)
    falling = crossings(time, value, direction=-1)
    expected_rise = (2 * np.pi - 0.1) / (2 * np.pi * 2e9)
    assert rising[0] == pytest.approx(expected_rise, abs=1e-15)
    assert falling[0] == pytest.approx((np.pi - 0.1) / (2 * np.pi * 2e9), abs=1e-15)
    assert len(crossings(time, value)) == len(rising) + len(falling) == 4


def test_crossings_at_a_level():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert crossings(time, value, level=0.25, direction=1) == pytest.approx([0.25])
    assert crossings(time, value, level=0.25, direction=-1) == pytest.approx([1.75])


def test_crossings_rejects_mismatched_input():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0])


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-12 3 1e-12 4\n")
    waves = read_wrdata(path, ["a", "b"])
    assert list(waves["b"]) == [2, 4]
    assert waves["time"][1] == 1e-12


def test_read_wrdata_rejects_wrong_columns_and_garbage(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-12 3 1e-12 4\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["a"])
    path.write_text("0 1\nnot numbers\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["a"])
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "missing.txt", ["a"])
