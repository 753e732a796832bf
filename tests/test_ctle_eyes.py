import pytest

from benches import ctle_eyes


def every_eye(on, quiet):
    return {(channel, code, state): value
            for channel in ctle_eyes.CHANNELS for code in ctle_eyes.CODES
            for state, value in (("on", on), ("quiet", quiet))}


def test_penalty_is_the_widening_with_neighbours_quiet():
    eyes = {("long", 3, "on"): 0.836, ("long", 3, "quiet"): 0.931}
    assert ctle_eyes.penalty(eyes, "long", 3) == pytest.approx(0.095)
    eyes = {("long", 3, "on"): 0.931, ("long", 3, "quiet"): 0.836}
    assert ctle_eyes.penalty(eyes, "long", 3) == pytest.approx(-0.095)


def test_penalty_without_both_runs_fails():
    with pytest.raises(ValueError, match="quiet"):
        ctle_eyes.penalty({("short", 5, "on"): 0.8}, "short", 5)
    with pytest.raises(ValueError, match="on"):
        ctle_eyes.penalty({("short", 5, "quiet"): 0.8}, "short", 5)


def test_figures_name_each_channel_and_code():
    values, faults = ctle_eyes.figures(every_eye(0.80, 0.90))
    assert faults == []
    assert len(values) == 2 * len(ctle_eyes.CHANNELS) * len(ctle_eyes.CODES)
    assert values["eye_short_7_ui"] == pytest.approx(0.80)
    assert values["penalty_long_0_ui"] == pytest.approx(0.10)


def test_figures_report_a_missing_run():
    eyes = every_eye(0.80, 0.90)
    del eyes[("short", 2, "quiet")]
    del eyes[("long", 6, "on")]
    values, faults = ctle_eyes.figures(eyes)
    assert "eye_long_6_ui" not in values and "penalty_long_6_ui" not in values
    assert "penalty_short_2_ui" not in values and values["eye_short_2_ui"] == pytest.approx(0.80)
    assert len(faults) == 2


def test_table_has_a_row_for_each_code_and_a_dash_for_a_gap():
    values, _ = ctle_eyes.figures(every_eye(0.80, 0.90))
    del values["eye_short_4_ui"]
    lines = ctle_eyes.table(values).splitlines()
    assert len(lines) == 1 + len(ctle_eyes.CODES)
    row = lines[1 + 4].split()
    assert row == ["4", "0.800", "0.100", "-", "0.100"]
