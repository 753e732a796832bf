import sys

import pytest

from benches.flow import main, parse_corner_slack, parse_route_violations, read_metrics, worst_slack

SLACK = """\
corner slow setup
Group                                    Slack
----------------------------------------------
asynchronous                            1.6620
fll_clk                                 5.1200
refclk                                  0.4125
wclk                                    0.2310

corner slow hold
Group                                    Slack
----------------------------------------------
asynchronous                            0.5120
fll_clk                                 0.1570
refclk                                  0.0930
wclk                                    0.1180

corner fast setup
Group                                    Slack
----------------------------------------------
refclk                                  3.9000
wclk                                    1.8050

corner fast hold
Group                                    Slack
----------------------------------------------
refclk                                 -0.0420
wclk                                    0.0610
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 118.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 10.2, 33.1 ) - ( 10.4, 33.3 ) on Layer Metal2
violation type: Metal1.b
	srcs: net7
	bbox = ( 80.0, 12.0 ) - ( 80.2, 12.2 ) on Layer Metal1
"""


def test_slack_report_is_read():
    slack = parse_corner_slack(SLACK)
    assert slack["slow"] == {"setup": 0.231, "hold": 0.093}
    assert slack["fast"] == {"setup": 1.805, "hold": -0.042}
    assert worst_slack(slack) == {"slow": 0.093, "fast": -0.042}


def test_worst_of_groups_in_either_order():
    lines = SLACK.splitlines()
    first, second = lines[5], lines[6]
    swapped = "\n".join(lines[:5] + [second, first] + lines[7:])
    assert parse_corner_slack(swapped)["slow"]["setup"] == 0.231
    assert parse_corner_slack(SLACK)["slow"]["setup"] == 0.231


def test_sections_in_either_order():
    sections = SLACK.split("\n\n")
    reordered = "\n\n".join([sections[3], sections[2], sections[1], sections[0]])
    assert parse_corner_slack(reordered) == parse_corner_slack(SLACK)


@pytest.mark.parametrize("setup, hold, worst", [(0.5, 0.2, 0.2), (0.2, 0.5, 0.2), (-0.3, 0.1, -0.3)])
def test_worst_of_setup_and_hold(setup, hold, worst):
    assert worst_slack({"slow": {"setup": setup, "hold": hold}}) == {"slow": worst}


def test_missing_section_fails():
    without_fast_hold = SLACK[:SLACK.index("corner fast hold")]
    with pytest.raises(ValueError, match="no hold paths at corner fast"):
        parse_corner_slack(without_fast_hold)


def test_empty_report_fails():
    with pytest.raises(ValueError, match="no setup paths"):
        parse_corner_slack("")


@pytest.mark.parametrize("line", ["No paths found.", "wclk INF", "wclk 0.2 (VIOLATED)"])
def test_garbled_slack_line_fails(line):
    with pytest.raises(ValueError, match="garbled"):
        parse_corner_slack(SLACK.replace("wclk                                    0.2310", line))


def test_section_without_groups_fails():
    text = SLACK.replace("refclk                                  3.9000\nwclk                                    1.8050\n", "")
    with pytest.raises(ValueError, match="no setup paths at corner fast"):
        parse_corner_slack(text)


def test_repeated_section_fails():
    with pytest.raises(ValueError, match="twice"):
        parse_corner_slack(SLACK + SLACK)


def test_route_violations_are_read():
    assert parse_route_violations(ROUTE_LOG, DRC_REPORT) == 2
    clean = ROUTE_LOG.replace("= 2.", "= 0.")
    assert parse_route_violations(clean, "") == 0


def test_route_log_without_count_fails():
    with pytest.raises(ValueError, match="did not finish"):
        parse_route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


def test_route_count_must_match_report():
    with pytest.raises(ValueError, match="DRC report"):
        parse_route_violations(ROUTE_LOG, "")


def test_metrics_are_read():
    text = '{"finish__design__instance__count__stdcell": 9140, "finish__design__instance__area__stdcell": 150211.3}'
    assert read_metrics(text) == (9140, 150211.3)


@pytest.mark.parametrize("text", ["", "{", '{"finish__design__instance__count__stdcell": 9140}'])
def test_broken_metrics_fail(text):
    with pytest.raises(ValueError, match="final metrics"):
        read_metrics(text)


def test_bench_without_reports_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["flow", "--reports-only", "--dir", str(tmp_path)])
    assert main() == 1
    assert "missing report" in capsys.readouterr().err
