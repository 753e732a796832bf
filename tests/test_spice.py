import pytest

from benches.spice import corner_temperature, run


def test_corner_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* cold\n.temp 25\n.param vdd=1.2\n.temp -40\n")
    assert corner_temperature({"header": header}) == -40
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert corner_temperature({"header": header}) == 125
    monkeypatch.delenv("SIGNOFF_TEMP")
    header.write_text("* no temperature\n.param vdd=1.2\n")
    with pytest.raises(ValueError):
        corner_temperature({"header": header})


RC = ["rc", "v1 a 0 1", "r1 a b 1k", "c1 b 0 1p", ".control", "tran 1p 10n", "print v(b)[100]", ".endc", ".end"]


def test_a_deck_that_runs_leaves_its_log(tmp_path):
    text = run(tmp_path, "rc", RC)
    assert "v(b)[100]" in text
    assert (tmp_path / "rc.log").read_text() == text


def test_an_error_line_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, "unknown", RC[:2] + ["x1 a b nosuchcell"] + RC[2:])


def test_a_fall_back_to_the_transient_operating_point_fails(tmp_path):
    # node b has no path to ground at DC, so the operating point by iteration fails
    floating = ["floating", "v1 a 0 1", "c1 a b 1p", "c2 b 0 1p", "r1 b c 1k",
                ".control", "optran 1 0 0 1p 2p 0", "tran 1p 100u", ".endc", ".end"]
    with pytest.raises(RuntimeError, match="(?i)transient op started"):
        run(tmp_path, "floating", floating)
