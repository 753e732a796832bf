import pytest

from benches.spice import corner_temperature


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
