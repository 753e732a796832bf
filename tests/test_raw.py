import pathlib

import pytest

from pathgate.raw import last_point, nodesets

CASE = pathlib.Path(__file__).parent / "cases" / "raw_dc_two_points.raw"


def test_last_point_keeps_node_voltages():
    voltages = last_point(CASE)
    assert voltages == {"v-sweep": 1.0, "xa.mid": 0.725}


def test_nodesets_follow_the_filter():
    lines = nodesets({"xa.mid": 0.725, "pad": 2.0, "xa.out": -0.125}, lambda name: name.startswith("xa."))
    assert lines == [".nodeset v(xa.mid)=0.725", ".nodeset v(xa.out)=-0.125"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        last_point(tmp_path / "none.raw")


def test_short_values_fail(tmp_path):
    text = CASE.read_text().rsplit("\n", 2)[0] + "\n"
    path = tmp_path / "short.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        last_point(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text(CASE.read_text().replace("7.250000000000000e-01", "7.25e-01x"))
    with pytest.raises(ValueError):
        last_point(path)


def test_binary_or_complex_raw_fails(tmp_path):
    path = tmp_path / "complex.raw"
    path.write_text(CASE.read_text().replace("Flags: real", "Flags: complex"))
    with pytest.raises(ValueError):
        last_point(path)
