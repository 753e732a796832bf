import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from benches.logic import (LONGEST_CASES, LaneModel, StandIn, cases, clean_codes, parse_case, parse_reset,
                           read_standin_params, started_first)
from pathgate.model_params import read_parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent

GOOD_CASE = """\
tb: value bring_up_us 1142.2
tb: check bring_up_ended pass 
tb: value band 1
tb: value ctle_code 3
- V e r i l a t i o n   R e p o r t: Verilator 5.046
tb: check long_error_free pass 0 errors in 15433 words
tb: check long_main_within FAIL worst 0.488 % over 117487 samples
tb: case long checks 3 failures 1
"""

GOOD_RESET = """\
tb: sample in_reset unknown 0
tb: sample released unknown 2
tb: sample after_2us unknown 0
tb: unknown_outputs 2
tb_reset.sv:90: $finish called at 2224001000 (1fs)
"""


def test_synthesis_is_clean(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = tmp_path / "synth.ys"
    script.write_text(f"read_slang {sources}\nsynth -top pg_logic\ncheck -assert\n")
    result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "synth.log"), str(script)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = (tmp_path / "synth.log").read_text()
    assert result.returncode == 0, result.stdout[-2000:]
    warnings = [line for line in log.splitlines() if line.startswith("Warning:")]
    assert warnings == []
    assert "Build succeeded: 0 errors, 0 warnings" in log


def test_case_output_is_read():
    result = parse_case(GOOD_CASE, "long")
    assert result["checks"] == 3
    assert result["failed"] == ["long_main_within worst 0.488 % over 117487 samples"]
    assert result["values"] == {"bring_up_us": 1142.2, "band": 1.0, "ctle_code": 3.0}


@pytest.mark.parametrize("broken", [
    GOOD_CASE.replace("tb: value band 1", "tb: value band one"),
    GOOD_CASE.replace("tb: check long_error_free pass", "tb: check long_error_free maybe"),
    GOOD_CASE.replace("tb: case long checks 3 failures 1", "tb: case long checks 3"),
])
def test_garbled_case_line_fails(broken):
    with pytest.raises(ValueError, match="garbled"):
        parse_case(broken, "long")


def test_case_without_summary_fails():
    with pytest.raises(ValueError, match="no summary"):
        parse_case(GOOD_CASE.replace("tb: case long checks 3 failures 1\n", ""), "long")


@pytest.mark.parametrize("summary", ["tb: case long checks 3 failures 0", "tb: case long checks 4 failures 1",
                                     "tb: case short checks 3 failures 1"])
def test_case_summary_must_agree(summary):
    with pytest.raises(ValueError):
        parse_case(GOOD_CASE.replace("tb: case long checks 3 failures 1", summary), "long")


def test_reset_output_is_read():
    assert parse_reset(GOOD_RESET) == 2


def test_reset_without_figure_fails():
    with pytest.raises(ValueError, match="no unknown_outputs"):
        parse_reset(GOOD_RESET.replace("tb: unknown_outputs 2\n", ""))


def test_garbled_reset_line_fails():
    with pytest.raises(ValueError, match="garbled"):
        parse_reset(GOOD_RESET.replace("tb: unknown_outputs 2", "tb: unknown_outputs two"))


def test_standin_params(tmp_path):
    params = read_standin_params(ROOT / "tests" / "cases" / "logic_standin.params")
    assert len(params["freq_band1"]) == 5
    assert params["ctle_window_long"] == [1.0, 5.0]
    broken = tmp_path / "broken.params"
    broken.write_text("offset_pct 2 0.3\n")
    with pytest.raises(ValueError, match="short of values"):
        read_standin_params(broken)


def test_clean_codes_are_read():
    assert clean_codes(63) == [0, 1, 2, 3, 4, 5]
    assert clean_codes(0x81) == [0, 7]
    assert clean_codes(0) == []
    for broken in (256, -1, 3.5):
        with pytest.raises(ValueError):
            clean_codes(broken)


def test_crosstalk_scales_the_short_channel_only(tmp_path):
    base = read_parameters(LaneModel.base)
    written = tmp_path / "crosstalk.params"
    LaneModel().write(written, fext_scale=10.0)
    params = read_parameters(written)
    for lane in ("fext_a", "fext_b"):
        assert np.allclose(params[f"channel_short_{lane}"], 10 * base[f"channel_short_{lane}"], rtol=1e-5)
        assert np.allclose(params[f"channel_long_{lane}"], base[f"channel_long_{lane}"], rtol=1e-5)
    assert np.allclose(params["channel_short_victim"], base["channel_short_victim"], rtol=1e-5)


def test_standin_crosstalk_closes_the_top_of_the_window(tmp_path):
    written = tmp_path / "crosstalk.params"
    StandIn().write(written, fext_scale=10.0)
    params = read_standin_params(written)
    assert params["ctle_window_long"] == [1.0, 5.0]
    assert params["ctle_window_short"] == [1.0, 3.0]


def test_longest_cases_start_first_and_none_is_lost():
    chosen = cases(LaneModel())
    order = [case[0] for case in started_first(chosen)]
    assert order[:len(LONGEST_CASES)] == list(LONGEST_CASES)
    assert sorted(order) == sorted(case[0] for case in chosen)
    rest = [case[0] for case in chosen if case[0] not in LONGEST_CASES]
    assert order[len(LONGEST_CASES):] == rest
    assert set(LONGEST_CASES) <= {case[0] for case in chosen}
