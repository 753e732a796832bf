import pytest

from pathgate.raw import largest_difference, last_point, node_cards

TWO_POINTS = (
    "Title: two nodes\nDate: none\nPlotname: DC transfer characteristic\nFlags: real\n"
    "No. Variables: 4\nNo. Points: 2\nVariables:\n"
    "\t0\tv(v-sweep)\tvoltage\n\t1\tv(xa.mid)\tvoltage\n\t2\tv(xa.q1#bi)\tvoltage\n\t3\ti(vsup)\tcurrent\n"
    "Values:\n"
    " 0\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t0.000000000000000e+00\n"
    " 1\t1.000000000000000e+00\n\t7.250000000000000e-01\n\t8.100000000000000e-01\n\t-2.000000000000000e-03\n"
)


@pytest.fixture
def case(tmp_path):
    path = tmp_path / "two_points.raw"
    path.write_text(TWO_POINTS)
    return path


def test_last_point_keeps_node_voltages(case):
    voltages = last_point(case)
    assert voltages == {"v-sweep": 1.0, "xa.mid": 0.725}


def test_misnumbered_point_fails(tmp_path):
    path = tmp_path / "misnumbered.raw"
    path.write_text(TWO_POINTS.replace(" 1\t1.0000", " 2\t1.0000"))
    with pytest.raises(ValueError):
        last_point(path)


def test_node_cards_follow_the_filter():
    voltages = {"xa.mid": 0.725, "pad": 2.0, "xa.out": -0.125}
    lines = node_cards(".nodeset", voltages, lambda name: name.startswith("xa."))
    assert lines == [".nodeset v(xa.mid)=0.725", ".nodeset v(xa.out)=-0.125"]
    assert node_cards(".ic", voltages, lambda name: name == "pad") == [".ic v(pad)=2"]


def test_unknown_node_card_fails():
    with pytest.raises(ValueError):
        node_cards(".options", {"pad": 2.0}, lambda name: True)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        last_point(tmp_path / "none.raw")


def test_short_values_fail(tmp_path):
    text = TWO_POINTS.rsplit("\n", 2)[0] + "\n"
    path = tmp_path / "short.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        last_point(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text(TWO_POINTS.replace("7.250000000000000e-01", "7.25e-01x"))
    with pytest.raises(ValueError):
        last_point(path)


def test_binary_or_complex_raw_fails(tmp_path):
    path = tmp_path / "complex.raw"
    path.write_text(TWO_POINTS.replace("Flags: real", "Flags: complex"))
    with pytest.raises(ValueError):
        last_point(path)


def test_largest_difference_picks_the_farthest_node_in_either_order():
    reference = {"a": 1.0, "b": 2.0}
    assert largest_difference(reference, {"a": 1.003, "b": 1.9995}) == ("a", pytest.approx(0.003))
    assert largest_difference(reference, {"a": 1.0005, "b": 2.003}) == ("b", pytest.approx(0.003))
    assert largest_difference(reference, {"a": 0.997, "b": 2.0}) == ("a", pytest.approx(0.003))


def test_largest_difference_of_a_node_missing_from_the_reference_fails():
    with pytest.raises(ValueError):
        largest_difference({"a": 1.0}, {"a": 1.0, "b": 2.0})


def test_largest_difference_of_nothing_fails():
    with pytest.raises(ValueError):
        largest_difference({"a": 1.0}, {})
