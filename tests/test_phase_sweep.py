import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import phase_sweep
from pathgate.wave import read_wrdata

UI = 62.5e-12
CASES = Path(__file__).parent / "cases"
SOURCE = phase_sweep.SOURCE.read_text()


def test_spice_numbers():
    assert phase_sweep.spice_number("1987.5p") == pytest.approx(1.9875e-9)
    assert phase_sweep.spice_number("11n") == pytest.approx(11e-9)
    assert phase_sweep.spice_number("-0.15") == pytest.approx(-0.15)
    assert phase_sweep.spice_number("2meg") == pytest.approx(2e6)
    for text in ["", "p", "1.2.3n", "12x"]:
        with pytest.raises(ValueError):
            phase_sweep.spice_number(text)


def test_the_pwl_moves_later_and_is_cut():
    points = [(0.0, -1.0), (1.0, -1.0), (2.0, 1.0), (5.0, 1.0), (6.0, -1.0)]
    assert phase_sweep.shifted(points, 0.5, 4.0) == [(0.0, -1.0), (1.5, -1.0), (2.5, 1.0)]
    assert phase_sweep.sent_edges(points) == [1.5, 5.5]
    with pytest.raises(ValueError):
        phase_sweep.sent_edges([(0.0, 1.0), (1.0, 1.0)])


def test_deck_from_gvco_ddj():
    lines, stop, sent = phase_sweep.build_deck(SOURCE, "HEADER", "NETLIST", 10e-12, "phase_007", root="ROOT")
    assert lines[0].startswith("phase_sweep: gvco_ddj")
    assert lines[1:3] == [".include HEADER", ".include NETLIST"]
    assert sent[0] == pytest.approx(2010e-12)
    assert stop == pytest.approx(2010e-12 + (phase_sweep.BITS + 1) * UI)
    assert sent[-1] <= stop

    # the first edge of the source is 10 ps later, and nothing runs past the stop
    source = next(line for line in lines if line.startswith("vdp "))
    assert "1997.5000p -0.15 2022.5000p 0.15" in source
    text = "\n".join(lines)
    assert "tran 0.5p 1.95n 0 0.5p" in text
    assert "11n" not in text
    assert text.count(f"tran 0.5p {stop * 1e12:.4f}p 0 0.5p") == 2
    assert "wrdata phase_007.txt v(datp)-v(datn) v(clkp)-v(clkn) v(ckp)-v(ckn) v(bufp)-v(bufn)" in text
    assert "shell python3 ROOT/benches/ngspice_cpu.py" in text
    assert "$ROOT" not in text and "vce_max" not in text
    assert lines[-2:] == [".endc", ".end"]


def test_a_garbled_deck_fails():
    no_source = SOURCE.replace("vdp dp 0 pwl(", "vdq dp 0 pwl(")
    short = SOURCE.replace("tran 0.5p 11n 0 0.5p", "tran 0.5p 2.5n 0 0.5p")
    two = SOURCE.replace(".endc", ".endc\n.control\n.endc", 1)
    odd = SOURCE.replace("vdp dp 0 pwl(0p -0.15 ", "vdp dp 0 pwl(0p ", 1)
    for deck in [no_source, short, two, odd, ""]:
        with pytest.raises(ValueError):
            phase_sweep.build_deck(deck, "HEADER", "NETLIST", 0.0, "phase_000")


def result(step, runt=0.9, bit=1, added=0, lost=0, d=0.2, cpu=40.0):
    return {"step": step, "runt_ratio": runt, "first_good_bit": bit, "added": added, "lost": lost,
            "first_edge_d_ui": d, "cpu_s": cpu}


def test_refinement_around_the_smallest_runt():
    coarse = {step: result(step) for step in range(0, 128, 4)}
    coarse[8]["runt_ratio"] = 0.1
    coarse[12]["runt_ratio"] = 0.2
    assert phase_sweep.refine(coarse) == (8, 8, [5, 6, 7, 9, 10, 11])
    coarse[8]["runt_ratio"], coarse[12]["runt_ratio"] = 0.2, 0.1
    coarse[12]["first_good_bit"] = 3
    assert phase_sweep.refine(coarse) == (12, 12, [9, 10, 11, 13, 14, 15])


def test_refinement_also_around_the_latest_first_good_bit():
    coarse = {step: result(step) for step in range(0, 128, 4)}
    coarse[48]["runt_ratio"] = 0.4
    coarse[96]["first_good_bit"] = 4
    coarse[100]["first_good_bit"] = 2
    assert phase_sweep.refine(coarse) == (48, 96, [45, 46, 47, 49, 50, 51, 93, 94, 95, 97, 98, 99])
    coarse[32]["first_good_bit"] = None
    assert phase_sweep.refine(coarse)[1] == 32


def test_refinement_wraps_round_the_period():
    coarse = {step: result(step) for step in range(0, 128, 4)}
    coarse[0]["runt_ratio"] = 0.05
    assert phase_sweep.refine(coarse) == (0, 0, [1, 2, 3, 125, 126, 127])
    with pytest.raises(ValueError):
        phase_sweep.refine({})
    coarse[4]["runt_ratio"] = float("nan")
    with pytest.raises(ValueError):
        phase_sweep.refine(coarse)


def test_summary_takes_the_worst_in_either_order():
    results = {0: result(0, bit=1, d=0.3, runt=0.8), 4: result(4, bit=13, added=2, d=0.05, runt=0.1),
               8: result(8, bit=2, lost=1, d=1.1, runt=0.5, cpu=60.0)}
    figures = phase_sweep.summary(results)
    assert figures["worst_first_good_bit"] == 13
    assert figures["worst_first_good_bit_step"] == 4
    assert figures["fault_steps"] == [4]
    assert (figures["added_max"], figures["lost_max"]) == (2, 1)
    assert figures["first_edge_d_min_ui"] == pytest.approx(0.05)
    assert figures["runt_min_step"] == 4
    assert figures["cpu_run_max_s"] == pytest.approx(60.0)
    assert figures["cpu_run_mean_s"] == pytest.approx(140.0 / 3)
    reordered = {0: results[8], 4: results[0], 8: results[4]}
    assert phase_sweep.summary(reordered)["worst_first_good_bit"] == 13
    results[0]["first_good_bit"] = None
    assert phase_sweep.summary(results)["worst_first_good_bit"] is None
    assert phase_sweep.summary(results)["fault_steps"] == [0, 4]
    with pytest.raises(ValueError):
        phase_sweep.summary({})


def waves(sent, stop, launch=1.2, drop=(), extra=()):
    """Data, ring and clock waves of an ideal realigned oscillator: a clock edge launch UI after every data
    edge and every UI between them, the idle ring running at its own phase before the first edge."""
    time = np.arange(0.0, stop + 1e-13, 0.5e-12)
    data_level = np.zeros_like(time)
    for edge in sent:
        data_level += (time > edge)
    data = 0.3 * np.where(data_level % 2 == 1, 1.0, -1.0)
    clock_edges = list(np.arange(sent[0] + launch * UI - 40 * UI, sent[0] + launch * UI - 0.5 * UI, UI))
    bits = np.arange(sent[0], stop, UI)
    clock_edges += [bit + launch * UI for bit in bits if bit + launch * UI < stop]
    clock_edges = [edge for edge in clock_edges if edge > 0 and not any(abs(edge - gone) < 1e-12 for gone in drop)]
    clock_edges = sorted(clock_edges + list(extra))
    level = np.searchsorted(clock_edges, time) % 2
    clock = 0.3 * np.where(level == 1, 1.0, -1.0)
    osc = 0.3 * np.sin(np.pi * (time - clock_edges[0]) / UI)
    return {"time": time, "data": data, "osc": osc, "dcc": clock, "clock": clock,
            "replica": 0.3 * np.sin(np.pi * time / UI)}


def test_measure_of_an_ideal_oscillator():
    _, stop, sent = phase_sweep.build_deck(SOURCE, "HEADER", "NETLIST", 0.0, "phase_000")
    figures = phase_sweep.measure(waves(sent, stop), sent, stop)
    assert figures["first_good_bit"] == 1
    assert (figures["added"], figures["lost"]) == (0, 0)
    assert figures["settled_delay_ui"] == pytest.approx(1.2, abs=0.01)
    assert figures["first_edge_d_ui"] == pytest.approx(0.2, abs=0.01)
    assert figures["main_idle_ghz"] == pytest.approx(8.0, rel=1e-3)
    assert figures["bits"] >= phase_sweep.BITS - 2


def test_measure_of_a_lost_and_an_added_edge():
    _, stop, sent = phase_sweep.build_deck(SOURCE, "HEADER", "NETLIST", 0.0, "phase_000")
    lost = phase_sweep.measure(waves(sent, stop, drop=[sent[0] + 1.2 * UI]), sent, stop)
    assert (lost["added"], lost["lost"], lost["first_good_bit"]) == (0, 1, 2)
    assert lost["first_edge_d_ui"] == pytest.approx(1.2, abs=0.01)
    pulse = [sent[0] + 4.5 * UI, sent[0] + 4.6 * UI]
    added = phase_sweep.measure(waves(sent, stop, extra=pulse), sent, stop)
    assert (added["added"], added["lost"], added["first_good_bit"]) == (2, 0, 5)


def test_a_short_or_missing_record_fails():
    _, stop, sent = phase_sweep.build_deck(SOURCE, "HEADER", "NETLIST", 0.0, "phase_000")
    ideal = waves(sent, stop)
    cut = {name: value[ideal["time"] < stop - 5 * UI] for name, value in ideal.items()}
    with pytest.raises(ValueError):
        phase_sweep.measure(cut, sent, stop)
    flat = dict(ideal, data=np.full_like(ideal["time"], -0.3))
    with pytest.raises(ValueError):
        phase_sweep.measure(flat, sent, stop)
    with pytest.raises(OSError):
        read_wrdata(CASES / "no_such_phase.txt", phase_sweep.VECTORS)
    with pytest.raises(ValueError):
        read_wrdata(CASES / "phase_sweep_garbled.txt", phase_sweep.VECTORS)


def page_record(corner, commit):
    return {"corner": corner, "commit": commit, "period_ps": 125.0, "dac": [9], "refined_around": 8,
            "summary": phase_sweep.summary({0: result(0, bit=3), 4: result(4)}),
            "phases": [dict(result(0, bit=3), delay_ps=0.0, settled_delay_ui=1.2, runt_after_edge_ui=0.3),
                       dict(result(4), delay_ps=3.9, settled_delay_ui=1.2, runt_after_edge_ui=0.3)]}


def test_page_lists_corners_not_run():
    text = phase_sweep.page({"slow": page_record("slow", "abc1234")})
    assert "Not run: typical, fast, cold." in text
    assert "Every corner below ran on commit abc1234." in text.replace("\n", " ")
    assert "3 (0)" in text


def test_page_names_each_corner_commit():
    text = phase_sweep.page({"slow": page_record("slow", "abc1234"), "cold": page_record("cold", "def5678")})
    assert "different commits" in text.replace("\n", " ")
    rows = [line for line in text.splitlines() if line.startswith(("slow ", "cold "))]
    assert "abc1234" in rows[0] and "def5678" in rows[1]


def test_page_names_both_refinement_centres():
    record = dict(page_record("fast", "abc1234"), refined_around_bit=96)
    text = phase_sweep.page({"fast": record}).replace("\n", " ")
    assert "phase 8 (smallest runt) and phase 96 (latest first good bit)" in text
    record["refined_around_bit"] = 8
    assert "phase 8 (smallest runt and latest first good bit)" in phase_sweep.page({"fast": record})


def test_a_record_without_its_commit_fails(tmp_path):
    record = page_record("cold", "abc1234")
    (tmp_path / "cold.json").write_text(json.dumps(record))
    assert phase_sweep.read_records(tmp_path)["cold"]["commit"] == "abc1234"
    del record["commit"]
    (tmp_path / "cold.json").write_text(json.dumps(record))
    with pytest.raises(ValueError):
        phase_sweep.read_records(tmp_path)
    with pytest.raises(ValueError):
        phase_sweep.read_records(tmp_path / "empty")


def test_the_commit_is_marked_when_a_source_changed(tmp_path):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=tmp_path, check=True, capture_output=True)
    with pytest.raises(RuntimeError):
        phase_sweep.source_commit(tmp_path)
    git("init", "-q")
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "dcc.sp").write_text(".subckt dcc\n.ends dcc\n")
    git("add", ".")
    git("-c", "user.name=test", "-c", "user.email=test@example.invalid", "commit", "-q", "-m", "dcc")
    commit = phase_sweep.source_commit(tmp_path)
    assert "with local changes" not in commit
    (tmp_path / "notes.txt").write_text("not read by the sweep\n")
    assert phase_sweep.source_commit(tmp_path) == commit
    (tmp_path / "blocks" / "dcc.sp").write_text(".subckt dcc\nr1 a b 1\n.ends dcc\n")
    assert phase_sweep.source_commit(tmp_path) == commit + " with local changes"
