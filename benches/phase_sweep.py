import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import textwrap
import time as clock_time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.rings import frequency_between
from benches.spice import run, signoff_env
from pathgate import cpu, edges, first_edges
from pathgate.wave import read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "benches" / "gvco_ddj.sp"
RESULTS = ROOT / "build" / "phase_sweep"
PAGE = ROOT / "doc" / "phase_sweep.rst"
CORNERS = ["typical", "slow", "fast", "cold"]

UI = 62.5e-12
# phases are counted in 1/STEPS of the main ring's idle period
STEPS = 128
COARSE = 4
REFINE = 3
# bits simulated from the first preamble bit, and how far the runt is looked for
BITS = 32
RUNT_BITS = 4
# a bit is good with exactly one clock edge within a quarter UI of the settled delay after its start
WINDOW_UI = 0.25
FAULT_BIT = 8
HYSTERESIS = 0.05
IDLE_START = 1e-9
VECTORS = ["data", "osc", "dcc", "clock", "replica"]
PARALLEL = int(os.environ.get("PHASE_SWEEP_PARALLEL", "2"))

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def logical_lines(text):
    """Deck lines with their + continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def data_points(line):
    """Time and value pairs of the deck's data source, a pwl."""
    match = re.search(r"pwl\s*\(([^)]*)\)", line, re.IGNORECASE)
    if not match:
        raise ValueError("the data source is not a pwl")
    values = [spice_number(token) for token in match.group(1).split()]
    if len(values) < 4 or len(values) % 2:
        raise ValueError(f"the data pwl has {len(values)} numbers")
    points = list(zip(values[::2], values[1::2]))
    if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError("the data pwl's times are not increasing")
    return points


def sent_edges(points):
    """Middle of every transition of a pwl that steps between two levels."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            found.append((t0 + t1) / 2)
    if not found:
        raise ValueError("the data pwl has no edge")
    return found


def shifted(points, delay, stop):
    """The pwl with every point after time zero moved delay later, cut at stop."""
    moved = [points[0]] + [(t + delay, v) for t, v in points[1:] if t > 0]
    return [(t, v) for t, v in moved if t <= stop]


def pwl_text(points):
    return "pwl(" + " ".join(f"{t * 1e12:.4f}p {v:g}" for t, v in points) + ")"


def build_deck(source, header, netlist, delay, name, root=ROOT, bits=BITS):
    """gvco_ddj's deck with its data moved delay later and cut bits after the first preamble bit.

    The netlist, the codes and the dac search stay as gvco_ddj has them. The search's runs end before the
    first data edge, and the full-length transient is cut to the new stop. Everything after the deck's wrdata
    is replaced. Returns the deck's lines, the stop time and the sent edges.
    """
    lines = logical_lines(source)
    if len(lines) < 3:
        raise ValueError("the gvco_ddj deck is empty")
    sources = [index for index, line in enumerate(lines) if line.lower().startswith("vdp ")]
    if len(sources) != 1:
        raise ValueError(f"{len(sources)} data sources named vdp in the gvco_ddj deck")
    points = data_points(lines[sources[0]])
    first = sent_edges(points)[0]
    stop = first + delay + (bits + 1) * UI
    points = shifted(points, delay, stop)
    element = lines[sources[0]].split()[:3]
    lines[sources[0]] = " ".join(element) + " " + pwl_text(points)

    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise ValueError("the gvco_ddj deck needs one .control section")
    control = []
    for line in lines[starts[0] + 1:]:
        if line.strip().lower().startswith(("wrdata", ".endc")):
            break
        control.append(line)
    tran = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE)
    stops = [spice_number(match.group(2)) for match in map(tran.match, control) if match]
    if not stops or max(stops) <= stop:
        raise ValueError("the gvco_ddj deck has no transient that runs past the first edges")
    full = max(stops)
    for index, line in enumerate(control):
        match = tran.match(line)
        if match and spice_number(match.group(2)) == full:
            control[index] = f"{match.group(1)}{stop * 1e12:.4f}p{match.group(3)}"

    deck = [f"phase_sweep: {lines[0].strip()}, data {delay * 1e12:.3f} ps later",
            f".include {header}", f".include {netlist}"]
    deck += lines[1:starts[0]]
    deck += [".control", "set num_threads=1", *control,
             f"wrdata {name}.txt v(datp)-v(datn) v(clkp)-v(clkn) v(ckp)-v(ckn) v(bufp)-v(bufn) v(rclkp)-v(rclkn)",
             "shell python3 $ROOT/benches/ngspice_cpu.py", ".endc", ".end"]
    deck = [line.replace("$ROOT", str(root)) for line in deck]
    return deck, stop, sent_edges(points)


def printed(log, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if not found:
        raise ValueError(f"the run printed no {name}")
    return found[-1]


def measure(waves, sent, stop):
    """First-edge figures of one run."""
    time = waves["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the run stopped at {time[-1]:.4g} s, before {stop:.4g} s")
    first = sent[0]

    data = edges.edges(time, waves["data"], hysteresis=HYSTERESIS)
    data = data[data > first - UI / 2]
    expected = [edge for edge in sent if edge < stop - UI / 2]
    if data.size < len(expected) or np.any(np.abs(data[:len(expected)] - expected) > UI / 2):
        raise ValueError(f"{data.size} data edges after the idle bits where {len(expected)} were sent")
    data = data[:len(expected)]

    clock = edges.edges(time, waves["clock"], hysteresis=HYSTERESIS)
    checked = data[(data >= data[0] + (FAULT_BIT - 1.5) * UI) & (data + 1.5 * UI <= time[-1])]
    delay = first_edges.settled_delay(checked, clock, UI)
    bounds = first_edges.bit_windows(data, UI, delay, time[-1])
    counts, good = first_edges.bit_check(clock, bounds, delay, UI, WINDOW_UI * UI)
    added, lost = first_edges.added_lost(counts)

    swing = first_edges.settled_peak(time, waves["osc"], IDLE_START, first - UI)
    runt = first_edges.runt(time, waves["osc"], data[0] - UI / 2, data[0] + RUNT_BITS * UI, swing)
    return {
        "bits": int(good.size),
        "first_good_bit": first_edges.first_good_bit(good),
        "bad_bits": [int(index) + 1 for index in np.nonzero(~good)[0]],
        "added": added,
        "lost": lost,
        "first_edge_d_ui": first_edges.first_edge_delay(data, clock, UI, delay),
        "settled_delay_ui": delay / UI,
        "runt_ratio": runt["ratio"],
        "runt_after_edge_ui": (runt["time"] - data[0]) / UI,
        "runt_width_ui": runt["width"] / UI,
        "main_idle_ghz": frequency_between(time, waves["osc"], IDLE_START, first - UI) / 1e9,
        "replica_idle_ghz": frequency_between(time, waves["replica"], IDLE_START, first - UI) / 1e9,
    }


def one_phase(env, folder, source, step, period):
    delay = period * step / STEPS
    name = f"phase_{step:03d}"
    lines, stop, sent = build_deck(source, env["header"], env["netlist"], delay, name)
    log = run(folder, name, lines)
    waves = read_wrdata(folder / f"{name}.txt", VECTORS)
    result = measure(waves, sent, stop)
    result.update(step=step, delay_ps=delay * 1e12, dac=int(printed(log, "dac_code")),
                  cpu_s=cpu.ngspice_seconds(log))
    return result


def refine(coarse, steps=STEPS, reach=REFINE):
    """Phases within reach steps either side of the coarse phase with the smallest runt and of the one with the
    latest first good bit, not yet run.

    The two can differ once the runt no longer marks the worst start. Where every coarse phase is good from the
    first bit, the runt's phase stands for both. Returns both centres and the steps.
    """
    if not coarse:
        raise ValueError("no coarse phase to refine around")
    ratios = {step: result["runt_ratio"] for step, result in coarse.items()}
    if not all(np.isfinite(value) for value in ratios.values()):
        raise ValueError("a coarse phase has no runt figure")
    worst = min(sorted(ratios), key=lambda step: ratios[step])
    late = first_edges.worst_first_good_bit(result["first_good_bit"] for result in coarse.values())
    latest = worst if late == 1 else min(step for step, result in coarse.items() if result["first_good_bit"] == late)
    near = {(centre + offset) % steps for centre in {worst, latest} for offset in range(-reach, reach + 1)}
    return worst, latest, sorted(step for step in near if step not in coarse)


def summary(results):
    """Corner figures over every phase that was run."""
    if not results:
        raise ValueError("no phase was run")
    ordered = [results[step] for step in sorted(results)]
    worst_bit = first_edges.worst_first_good_bit(result["first_good_bit"] for result in ordered)
    late = [result["step"] for result in ordered
            if result["first_good_bit"] is None or result["first_good_bit"] > FAULT_BIT]
    d_min = first_edges.smallest(result["first_edge_d_ui"] for result in ordered)
    runt_min = first_edges.smallest(result["runt_ratio"] for result in ordered)
    cpu_runs = [result["cpu_s"] for result in ordered]
    return {
        "phases": len(ordered),
        "worst_first_good_bit": worst_bit,
        "worst_first_good_bit_step": [result["step"] for result in ordered
                                      if result["first_good_bit"] == worst_bit][0],
        "fault_steps": late,
        "added_max": max(result["added"] for result in ordered),
        "lost_max": max(result["lost"] for result in ordered),
        "first_edge_d_min_ui": d_min,
        "first_edge_d_min_step": [result["step"] for result in ordered if result["first_edge_d_ui"] == d_min][0],
        "runt_min": runt_min,
        "runt_min_step": [result["step"] for result in ordered if result["runt_ratio"] == runt_min][0],
        "cpu_run_mean_s": float(np.mean(cpu_runs)),
        "cpu_run_max_s": float(np.max(cpu_runs)),
        "cpu_total_s": float(np.sum(cpu_runs)),
    }


# what a run depends on, besides the corner's header
SOURCES = ["blocks/limamp.sp", "blocks/idac.sp", "blocks/gvco_pair.sp", "blocks/dcc.sp", "blocks/clkbuf.sp",
           "benches/gvco_ddj.sp", "benches/phase_sweep.py", "pathgate/first_edges.py", "pathgate/edges.py"]


def source_commit(root=ROOT):
    """The checked-out commit, marked when a file that the run reads differs from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, check=True).stdout
    try:
        commit = git("rev-parse", "--short", "HEAD").strip()
        changed = git("status", "--porcelain", "--", *SOURCES).strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"no commit of the sources: {error}") from None
    if not commit:
        raise RuntimeError("the checkout has no commit")
    return commit + (" with local changes" if changed else "")


def refined_text(record):
    runt, bit = record["refined_around"], record.get("refined_around_bit")
    if bit is None:
        return f"phase {runt}"
    if bit == runt:
        return f"phase {runt} (smallest runt and latest first good bit)"
    return f"phase {runt} (smallest runt) and phase {bit} (latest first good bit)"


def bit_text(value):
    return "never" if value is None else str(value)


def phase_line(result):
    return (f"phase {result['step']:3d}/{STEPS} ({result['delay_ps']:7.3f} ps): first good bit "
            f"{bit_text(result['first_good_bit']):>5}, added {result['added']}, lost {result['lost']}, "
            f"first edge d {result['first_edge_d_ui']:.3f} UI, settled delay {result['settled_delay_ui']:.3f} UI, "
            f"runt {result['runt_ratio']:.3f} of the swing {result['runt_after_edge_ui']:.2f} UI after the edge, "
            f"cpu {result['cpu_s']:.1f} s")


def sweep(env):
    folder = pathlib.Path(env["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    source = SOURCE.read_text()
    commit = source_commit()
    started = clock_time.time()

    # phase zero alone first, for the ring's idle period and the cpu of one run
    results = {0: one_phase(env, folder, source, 0, 1 / 8e9)}
    period = 1e-9 / results[0]["main_idle_ghz"]
    print(phase_line(results[0]), flush=True)

    with ThreadPoolExecutor(PARALLEL) as pool:
        coarse = list(range(COARSE, STEPS, COARSE))
        for result in pool.map(lambda step: one_phase(env, folder, source, step, period), coarse):
            results[result["step"]] = result
            print(phase_line(result), flush=True)
        worst, latest, finer = refine(results)
        print(f"refined around phases {worst}/{STEPS} (smallest runt) and {latest}/{STEPS} (latest first good bit)",
              flush=True)
        for result in pool.map(lambda step: one_phase(env, folder, source, step, period), finer):
            results[result["step"]] = result
            print(phase_line(result), flush=True)

    figures = summary(results)
    record = {"corner": env["corner"], "commit": commit, "period_ps": period * 1e12,
              "dac": sorted({result["dac"] for result in results.values()}),
              "refined_around": worst, "refined_around_bit": latest, "wall_s": clock_time.time() - started, "summary": figures,
              "phases": [results[step] for step in sorted(results)]}
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{env['corner']}.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"commit: {commit}")
    print(f"phases_run = {figures['phases']}")
    print(f"worst_first_good_bit = {bit_text(figures['worst_first_good_bit'])}")
    print(f"bits_past_{FAULT_BIT}_phases = {len(figures['fault_steps'])}")
    print(f"added_edges_max = {figures['added_max']}")
    print(f"lost_edges_max = {figures['lost_max']}")
    print(f"first_edge_d_min_ui = {figures['first_edge_d_min_ui']:.4f}")
    print(f"runt_min_ratio = {figures['runt_min']:.4f}")
    print(f"cpu_run_mean_s = {figures['cpu_run_mean_s']:.1f}")
    print(f"cpu_run_max_s = {figures['cpu_run_max_s']:.1f}")
    cpu.report("phase_sweep")


def table(header, rows):
    """An rst simple table."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(str(title).ljust(width) for title, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]
    return text + [rule]


def page(records):
    """doc/phase_sweep.rst from the corners' records; a corner without one is listed as not run."""
    run_corners = [corner for corner in CORNERS if corner in records]
    missing = [corner for corner in CORNERS if corner not in records]
    commits = sorted({records[corner]["commit"] for corner in run_corners})
    text = [
        "First-edge phase sweep",
        "======================",
        "",
        "Generated from the runs' records by ``python3 -m benches.phase_sweep --page``, which ``make phases`` "
        "calls after running every corner. Do not edit.",
        "",
        "Between bursts the main ring runs free, so the first data edge of a burst can land at any phase of the "
        "clock. A data edge that lands while the ring output switches leaves a runt there, which the dcc and "
        "clkbuf can square into an extra clock pulse, in a window a few picoseconds wide. The sweep runs "
        "gvco_ddj's deck (gvco_pair, idac, a dcc and clkbuf load, PRBS7 through the limamp, at the corner's band "
        "and dac) on the schematic, with the data moved later in steps of 1/128 of the main ring's idle period. "
        f"It runs every {COARSE}th step (32 phases over one period), then the {2 * REFINE} steps around the "
        "phase with the smallest runt at the ring output and those around the phase with the latest first good "
        "bit, where the two differ. The deck is built from benches/gvco_ddj.sp at run time "
        f"and cut {BITS + 1} UI after the first preamble bit.",
        "",
        "Bits are counted from the first preamble bit (bit 1). The settled delay is the median delay from a "
        "data edge at the limamp output to the clock edge at the clkbuf output that it launches, the first "
        f"from half a UI after it, over the data edges from the {FAULT_BIT}th bit on. Each bit owns the clock "
        "edges from half a UI before to half a UI after its settled place, and it is good when it owns exactly "
        f"one edge and that edge lies within {WINDOW_UI} UI of the settled place. The first good bit is the "
        "first bit from which every simulated bit is good. Added and lost edges are counted over every bit. "
        "The first edge's d is the delay from the first data edge to the first clock edge from half a UI before "
        "its settled place, less the whole UIs of the settled delay, so a settled edge reads as gvco_ddj's d "
        "and a lost first edge reads about a UI more. The runt is the lowest pulse of the ring output (clkp "
        f"less clkn) between two zero crossings that begins within {RUNT_BITS} UI of the first data edge, as a "
        "share of the ring's idle swing, so a clean ring reads about 1. A first good bit above "
        f"{FAULT_BIT} is a design fault.",
        "",
        "Each corner is run by ``signoff sim signoff/pathgate.toml phase_sweep --corner CORNER``, which keeps "
        "a record in build/phase_sweep/ with the commit that it ran on. "
        + (f"Every corner below ran on commit {commits[0]}." if len(commits) == 1 else
           "The corners ran on different commits, given in the table."),
    ]
    text = text[:3] + [textwrap.fill(line, 110) if line else line for line in text[3:]]
    if missing:
        text += ["", f"Not run: {', '.join(missing)}."]

    rows = []
    for corner in run_corners:
        record, figures = records[corner], records[corner]["summary"]
        rows.append([corner, record["commit"], "/".join(map(str, record["dac"])), figures["phases"],
                     f"{bit_text(figures['worst_first_good_bit'])} ({figures['worst_first_good_bit_step']})",
                     figures["added_max"], figures["lost_max"],
                     f"{figures['first_edge_d_min_ui']:.3f} ({figures['first_edge_d_min_step']})",
                     f"{figures['runt_min']:.3f} ({figures['runt_min_step']})",
                     f"{figures['cpu_run_mean_s']:.0f}", f"{figures['cpu_run_max_s']:.0f}"])
    text += ["", "Corners", "-------", "",
             "Phases are in 1/128 of the idle period. Added and lost edges are the most at any phase.", ""]
    text += table(["Corner", "Commit", "Dac", "Phases", "Worst first good bit (phase)", "Added", "Lost",
                   "Smallest first-edge d, UI (phase)", "Smallest runt (phase)", "CPU a run, s", "Longest, s"], rows)

    for corner in run_corners:
        record = records[corner]
        title = f"{corner.capitalize()} corner"
        text += ["", title, "-" * len(title), "",
                 f"Idle period {record['period_ps']:.2f} ps, refined around {refined_text(record)}. "
                 f"Total CPU {record['summary']['cpu_total_s'] / 60:.1f} minutes.", ""]
        phase_rows = [[result["step"], f"{result['delay_ps']:.2f}", bit_text(result["first_good_bit"]),
                       result["added"], result["lost"], f"{result['first_edge_d_ui']:.3f}",
                       f"{result['settled_delay_ui']:.3f}", f"{result['runt_ratio']:.3f}",
                       f"{result['runt_after_edge_ui']:.2f}", f"{result['cpu_s']:.0f}"]
                      for result in record["phases"]]
        text += table(["Phase", "Delay, ps", "First good bit", "Added", "Lost", "First-edge d, UI",
                       "Settled delay, UI", "Runt", "Runt at, UI", "CPU, s"], phase_rows)
    return "\n".join(text) + "\n"


def read_records(folder=RESULTS):
    records = {}
    for corner in CORNERS:
        path = pathlib.Path(folder) / f"{corner}.json"
        if path.exists():
            record = json.loads(path.read_text())
            if record.get("corner") != corner or not record.get("phases") or not record.get("commit"):
                raise ValueError(f"{path} is not a phase sweep record of {corner}")
            records[corner] = record
    if not records:
        raise ValueError(f"no phase sweep record in {folder}")
    return records


def main():
    parser = argparse.ArgumentParser(description="first-edge phase sweep of the oscillator pair")
    parser.add_argument("--page", action="store_true", help="write doc/phase_sweep.rst from the corners' records")
    arguments = parser.parse_args()
    if arguments.page:
        PAGE.write_text(page(read_records()))
        print(f"wrote {PAGE.relative_to(ROOT)}")
        return
    sweep(signoff_env("phase_sweep"))


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"phase_sweep: {error}", file=sys.stderr)
        sys.exit(1)
