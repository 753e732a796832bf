import pytest

from benches.crossed import LIMITS, Limit, Run, assess, failure, judge, read_figures, read_limits

PRINTED = """ctle_ac hot_fast_low: dc0=-0.25713, hf0=0.10467, dc_gain_db=-0.25713, boost_low_db=0.3618, \
boost_high_db=8.7181, supply_ma=6.0153, vce_max_v=1.2945, lv_max_v=0
Not a sign-off. Schematic of rx_term, lvlshift, ctle, limamp; runs in build/signoff/crossed.sim.ctle_ac/spec
"""

STOPPED = """power_up hot_fast_low: the command of bench power_up exited with 1: power_up: no band and dac for \
corner hot_fast_low; see build/signoff/crossed.sim.power_up/spec/power_up/hot_fast_low/command.log
Not a sign-off. Schematic of bias, idac, lvlshift, gvco_pair, dcc; runs in build/signoff/crossed.sim.power_up/spec
"""


def test_known_output():
    figures = read_figures(PRINTED, "ctle_ac", "hot_fast_low")
    assert figures["boost_low_db"] == [pytest.approx(0.3618)]
    assert figures["boost_high_db"] == [pytest.approx(8.7181)]
    assert figures["lv_max_v"] == [0.0]
    assert len(figures) == 8


def test_known_output_judged_against_the_locked_rows():
    figures, judged, verdict = assess(Run("ctle_ac", "hot_fast_low", 0, 17.0, PRINTED), read_limits(LIMITS))
    assert verdict == "met"
    assert judged == ["boost_low_db = 0.3618 (at most 2 dB): met", "boost_high_db = 8.7181 (at least 6 dB): met"]


def test_missing_figure_fails():
    limits = {"ctle_ac.boost_high_db": Limit(low=6, rows=["ctle_boost_high"], unit="dB")}
    text = PRINTED.replace("boost_high_db=8.7181, ", "")
    figures, judged, verdict = assess(Run("ctle_ac", "hot_fast_low", 0, 17.0, text), limits)
    assert "boost_high_db" not in figures
    assert verdict == "missed: boost_high_db"


def test_no_line_for_the_run_fails():
    with pytest.raises(ValueError, match="0 lines of figures"):
        read_figures(PRINTED, "ctle_ac", "cold_slow_high")


def test_figure_printed_several_times():
    text = PRINTED.replace("dc0=-0.25713", "tedge=4.0777e-09..4.3552e-09")
    assert read_figures(text, "ctle_ac", "hot_fast_low")["tedge"] == [pytest.approx(4.0777e-09), pytest.approx(4.3552e-09)]


def test_figure_that_is_not_a_number_misses():
    text = PRINTED.replace("boost_high_db=8.7181", "boost_high_db=none")
    figures, judged, verdict = assess(Run("ctle_ac", "hot_fast_low", 0, 17.0, text), read_limits(LIMITS))
    assert verdict == "missed: boost_high_db"
    assert judged[1] == "boost_high_db = none (at least 6 dB): missed"


def test_figures_left_off_the_line():
    text = PRINTED.replace("lv_max_v=0", "lv_max_v=0 and 3 more").replace("boost_high_db=8.7181, ", "")
    figures = read_figures(text, "ctle_ac", "hot_fast_low")
    assert figures.left_off == 3 and figures["lv_max_v"] == [0.0]
    verdict = assess(Run("ctle_ac", "hot_fast_low", 0, 17.0, text), read_limits(LIMITS))[2]
    assert verdict == "missed: boost_high_db"


@pytest.mark.parametrize("item", ["boost_low_db=0.36.18", "boost_low_db=", "boost_low_db 0.3618", "boost_low_db=nan",
                                  "boost_low_db=0.1..0.2..0.3", "boost_low_db=0.36 dB"])
def test_garbled_line_fails(item):
    text = PRINTED.replace("boost_low_db=0.3618", item)
    with pytest.raises(ValueError):
        read_figures(text, "ctle_ac", "hot_fast_low")
    verdict = assess(Run("ctle_ac", "hot_fast_low", 0, 17.0, text), read_limits(LIMITS))[2]
    assert verdict.startswith("figures unreadable")


def test_max_row_direction():
    limit = Limit(high=0.08)
    assert judge([0.05, 0.079], limit) == (0.079, True)
    assert judge([0.05, 0.081], limit) == (0.081, False)


def test_min_row_direction():
    limit = Limit(low=64)
    assert judge([328.0], limit) == (328.0, True)
    assert judge([70.0, 63.0], limit) == (63.0, False)


def test_locked_limits_point_the_right_way():
    limits = read_limits(LIMITS)
    assert limits["cmos_demux.errors"].high == 0 and limits["cmos_demux.errors"].low is None
    assert limits["cmos_demux.bits_compared"].low == 64 and limits["cmos_demux.bits_compared"].high is None
    assert set(limits["gvco_ddj.ddj_uipp"].rows) == {"clock_ddj", "clock_ddj_mismatch"}


def test_stopped_run_gives_its_reason():
    reason = failure(STOPPED, "power_up", "hot_fast_low")
    assert reason == "the command of bench power_up exited with 1: power_up: no band and dac for corner hot_fast_low"
    verdict = assess(Run("power_up", "hot_fast_low", 1, 3.5, STOPPED), {})[2]
    assert verdict == f"failed to run: {reason}"
