import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("margin_scan", ROOT / "doc" / "plots" / "margin_scan.py")
margin_scan = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(margin_scan)
NAMES = margin_scan.LANE_FIGURES


def test_lane_figures_read_by_name(tmp_path):
    path = tmp_path / "lane.log"
    path.write_text("lane: starting\nlate_margin_ui = 0.412\nerrors = 0\nearly_margin_ui = 0.157\n")
    assert margin_scan.read_figures(path, NAMES) == {"early_margin_ui": 0.157, "late_margin_ui": 0.412}


def test_lane_figures_absent_give_none(tmp_path):
    path = tmp_path / "lane.log"
    path.write_text("errors = 0\nfirst_good_bit = 1\n")
    assert margin_scan.read_figures(path, NAMES) is None
    assert margin_scan.lane_margins(tmp_path) is None
    assert margin_scan.lane_margins(tmp_path / "missing") is None


def test_lane_figures_partial_or_garbled_fail(tmp_path):
    path = tmp_path / "lane.log"
    path.write_text("early_margin_ui = 0.157\n")
    with pytest.raises(ValueError):
        margin_scan.read_figures(path, NAMES)
    path.write_text("early_margin_ui = 0.157\nlate_margin_ui = nan\n")
    with pytest.raises(ValueError):
        margin_scan.read_figures(path, NAMES)
    path.write_text("early_margin_ui = 0.157\nlate_margin_ui = wide\n")
    with pytest.raises(ValueError):
        margin_scan.read_figures(path, NAMES)


def test_lane_margins_take_the_newest_log(tmp_path):
    older = tmp_path / "a.log"
    newer = tmp_path / "b.log"
    older.write_text("early_margin_ui = 0.1\nlate_margin_ui = 0.5\n")
    newer.write_text("early_margin_ui = 0.2\nlate_margin_ui = 0.4\n")
    os.utime(older, (1000, 1000))
    os.utime(newer, (2000, 2000))
    assert margin_scan.lane_margins(tmp_path) == {"early_margin_ui": 0.2, "late_margin_ui": 0.4}
    os.utime(older, (3000, 3000))
    assert margin_scan.lane_margins(tmp_path) == {"early_margin_ui": 0.1, "late_margin_ui": 0.5}
