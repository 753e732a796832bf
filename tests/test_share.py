import json
import multiprocessing
import pathlib
import time

import numpy as np
import pytest

from benches import share


def project(tmp_path, netlist="* The cells of bench lane\n.subckt a x\nr1 x 0 1k\n.ends\n"):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "pathgate").mkdir()
    (root / "benches" / "deck.py").write_text("STEP = 1\n")
    (root / "pathgate" / "wave.py").write_text("")
    run = tmp_path / "build" / "signoff" / "pathgate" / "spec"
    files = tmp_path / "files"
    files.mkdir()
    (files / "header.spice").write_text("* corner typical\n.temp 25\n")
    (files / "cells.spice").write_text(netlist)
    env = {"header": str(files / "header.spice"), "netlist": str(files / "cells.spice"), "corner": "typical",
           "dir": str(run / "lane" / "typical")}
    return root, env


def test_key_ignores_comment_lines_only(tmp_path):
    root, env = project(tmp_path)
    first = share.key(env, root)
    pathlib.Path(env["netlist"]).write_text("* The cells of bench model\n.subckt a x\nr1 x 0 1k\n.ends\n")
    assert share.key(env, root) == first
    pathlib.Path(env["netlist"]).write_text("* The cells of bench model\n.subckt a x\nr1 x 0 2k\n.ends\n")
    assert share.key(env, root) != first


def test_key_follows_the_header_and_the_bench_code(tmp_path):
    root, env = project(tmp_path)
    first = share.key(env, root)
    pathlib.Path(env["header"]).write_text("* corner typical\n.temp 26\n")
    second = share.key(env, root)
    assert second != first
    (root / "benches" / "deck.py").write_text("STEP = 2\n")
    assert share.key(env, root) != second


def test_slot_in_the_run_folder_and_per_corner(tmp_path):
    root, env = project(tmp_path)
    place = share.slot(env, root)
    assert place.parent == tmp_path / "build" / "signoff" / "pathgate" / "shared"
    assert place.name.startswith("characterisation_typical_")
    model = env | {"dir": str(tmp_path / "build" / "signoff" / "pathgate" / "spec" / "model" / "typical")}
    assert share.slot(model, root) == place
    assert share.slot(env | {"corner": "slow"}, root) != place


def test_no_slot_outside_a_signoff_corner_folder(tmp_path):
    root, env = project(tmp_path)
    assert share.slot(env | {"dir": str(tmp_path / "work" / "typical")}, root) is None


def test_first_bench_computes_and_the_second_takes_its_record(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return {"figures": {"gain": np.float64(2.5), "band": np.int64(3)}, "params": "x 1\n"}

    record, source = share.once(tmp_path / "slot", "lane", compute)
    assert source is None and record["figures"]["band"] == 3
    again, source = share.once(tmp_path / "slot", "model", compute)
    assert source == "lane" and calls == [1]
    assert again == {"figures": {"gain": 2.5, "band": 3}, "params": "x 1\n"}


def test_without_a_slot_each_bench_computes(tmp_path):
    calls = []
    for _ in range(2):
        record, source = share.once(None, "lane", lambda: calls.append(1) or {"n": len(calls)})
        assert source is None
    assert calls == [1, 1]


def test_a_failed_run_leaves_no_record(tmp_path):
    def broken():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        share.once(tmp_path / "slot", "lane", broken)
    record, source = share.once(tmp_path / "slot", "model", lambda: {"n": 1})
    assert source is None and record == {"n": 1}


@pytest.mark.parametrize("text", ["{not json", json.dumps([1, 2]), json.dumps({"record": {}}),
                                  json.dumps({"bench": "lane"})])
def test_a_garbled_record_fails(tmp_path, text):
    (tmp_path / "slot").mkdir()
    (tmp_path / "slot" / share.RECORD).write_text(text)
    with pytest.raises(ValueError):
        share.once(tmp_path / "slot", "model", lambda: {"n": 1})


def slow_compute(place, out):
    def compute():
        time.sleep(1.0)
        return {"pid": multiprocessing.current_process().name}
    out.put(share.once(place, multiprocessing.current_process().name, compute))


def test_two_processes_at_once_compute_once(tmp_path):
    out = multiprocessing.Queue()
    workers = [multiprocessing.Process(target=slow_compute, args=(tmp_path / "slot", out), name=name)
               for name in ("lane", "model")]
    for worker in workers:
        worker.start()
    results = [out.get(timeout=60) for _ in workers]
    for worker in workers:
        worker.join(60)
    records = [record for record, _ in results]
    sources = sorted(str(source) for _, source in results)
    assert records[0] == records[1]
    assert sources[0] == "None" and sources[1] == records[0]["pid"]
