import pathlib
import shutil
import subprocess

import pytest

from benches.logic import parse_case, parse_reset, read_standin_params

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
