import os
import subprocess
import sys
import time

import pytest

from pathgate import cpu

LOG = """No. of Data Rows : 4502
lv_max_v = 1.4184684328e+00
ngspice cpu seconds: 12.35
Total elapsed time (seconds) = 1300.000
ngspice cpu seconds: 1016.84
"""

# pid 4242 (ngspice) with utime 90000, stime 1500, cutime 250 and cstime 50 ticks
STAT = ("4242 (ngspice) R 4200 4242 4200 0 -1 4194304 236130 0 18 0 90000 1500 250 50 20 0 1 0 5000 "
        "861532160 210332 18446744073709551615 1 1 0 0 0 0 0 4096 0 0 0 0 17 3 0 0 0 0 0")


def busy(seconds):
    end = time.process_time() + seconds
    while time.process_time() < end:
        pass


def test_stat_seconds_adds_user_system_and_children():
    assert cpu.stat_seconds(STAT, 100) == pytest.approx(918.0)
    assert cpu.stat_seconds(STAT, 1000) == pytest.approx(91.8)


def test_stat_seconds_reads_a_name_with_spaces_and_brackets():
    odd = STAT.replace("(ngspice)", "(ng spice) (x)")
    assert cpu.stat_seconds(odd, 100) == pytest.approx(918.0)


@pytest.mark.parametrize("text", ["", "4242 (ngspice) R 4200", STAT.replace(" 90000 ", " 9e4 ")])
def test_stat_seconds_refuses_a_garbled_status(text):
    with pytest.raises(ValueError):
        cpu.stat_seconds(text, 100)


def test_stat_seconds_of_this_process_follows_its_cpu():
    before = cpu.stat_seconds(open(f"/proc/{os.getpid()}/stat").read(), os.sysconf("SC_CLK_TCK"))
    busy(0.5)
    after = cpu.stat_seconds(open(f"/proc/{os.getpid()}/stat").read(), os.sysconf("SC_CLK_TCK"))
    assert 0.4 < after - before < 0.8


def test_ancestor_finds_the_named_parent():
    own = open(f"/proc/{os.getpid()}/comm").read().strip()
    child = f"from pathgate import cpu; print(cpu.ancestor('{own}'))"
    found = subprocess.run(["sh", "-c", f'{sys.executable} -c "{child}"; true'], capture_output=True, text=True,
                           env={**os.environ, "PYTHONPATH": os.getcwd()}, check=True)
    assert found.stdout.strip() == str(os.getpid())
    with pytest.raises(ValueError):
        cpu.ancestor("no-such-command")


def test_ngspice_seconds_takes_the_last_line():
    assert cpu.ngspice_seconds(LOG) == pytest.approx(1016.84)
    assert cpu.ngspice_seconds(LOG.replace("1016.84", "1.5")) == pytest.approx(1.5)


def test_ngspice_seconds_without_the_line_fails():
    with pytest.raises(ValueError):
        cpu.ngspice_seconds("Total analysis time (seconds) = 3.2\nTotal elapsed time (seconds) = 3.2\n")
    with pytest.raises(ValueError):
        cpu.ngspice_seconds("")


@pytest.mark.parametrize("value", ["1.2.3", "nan", "0.00", "-4.00"])
def test_ngspice_seconds_refuses_a_garbled_or_zero_figure(value):
    with pytest.raises(ValueError):
        cpu.ngspice_seconds(f"ngspice cpu seconds: {value}\n")


def test_process_seconds_counts_own_and_child_cpu():
    before = cpu.process_seconds()
    busy(0.3)
    child = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass\n"
    subprocess.run([sys.executable, "-c", child], check=True)
    spent = cpu.process_seconds() - before
    assert 0.85 < spent < 1.5


def test_deck_seconds_adds_the_post_script(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    seconds = cpu.deck_seconds(tmp_path)
    assert 1016.84 < seconds < 1016.84 + cpu.process_seconds() + 0.1


def test_deck_seconds_without_a_log_fails(tmp_path):
    with pytest.raises(OSError):
        cpu.deck_seconds(tmp_path)


def test_report_prints_the_figure(capsys):
    assert cpu.report("bench", lambda: 61.26) == 61.26
    out, err = capsys.readouterr()
    assert out == "cpu_s = 61.3\n"
    assert err == ""


def test_report_leaves_an_unmeasured_figure_out(capsys, tmp_path):
    assert cpu.report("bench", lambda: cpu.deck_seconds(tmp_path)) is None
    out, err = capsys.readouterr()
    assert "cpu_s" not in out
    assert err.startswith("bench: cpu_s not measured")
