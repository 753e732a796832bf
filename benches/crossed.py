import argparse
import concurrent.futures
import datetime
import json
import math
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field

CONFIG = pathlib.Path("corners/crossed.toml")
LIMITS = pathlib.Path("signoff/pathgate.limits.toml")
PROJECT = pathlib.Path("signoff/pathgate.toml")
REPORT = pathlib.Path("doc/crossed_corners.rst")
LOGS = pathlib.Path("build/crossed")
WORKERS = 2
DEFAULT_MINUTES = 10

ITEM = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(.*)")
CELLS = re.compile(r"Schematic of (.+?); runs in")


@dataclass
class Limit:
    low: float | None = None
    high: float | None = None
    rows: list = field(default_factory=list)
    unit: str = ""

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.high is not None:
            return f"at most {self.high:g}{unit}"
        return f"at least {self.low:g}{unit}"


@dataclass
class Run:
    bench: str
    corner: str
    exit: int
    seconds: float
    output: str


def read_limits(path):
    """Binding limits of the locked rows by figure (BENCH.NAME); rows on one figure combine to the tightest."""
    limits = {}
    for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", []):
        if row.get("stretch") or ("min" not in row and "max" not in row):
            continue
        limit = limits.setdefault(row["figure"], Limit(unit=row.get("unit", "")))
        if "min" in row:
            limit.low = row["min"] if limit.low is None else max(limit.low, row["min"])
        if "max" in row:
            limit.high = row["max"] if limit.high is None else min(limit.high, row["max"])
        limit.rows.append(row["name"])
    return limits


class Figures(dict):
    """Values by figure name, and how many figures signoff sim left off its line."""

    left_off = 0


def read_value(text):
    """One printed value: a number, least..greatest of several, or none for a value that was not a number."""
    if text == "none":
        return [math.nan]
    values = [float(part) for part in text.split("..")]
    if len(values) > 2 or not all(math.isfinite(value) for value in values):
        raise ValueError(text)
    return values


def read_figures(text, bench, corner):
    """Figures that signoff sim printed for one run, each name with its values."""
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines of figures for {bench} at {corner}")

    # signoff prints 30 figures at most and ends the line with the count of the rest
    figures = Figures()
    line = lines[0]
    more = re.search(r" and (\d+) more$", line)
    if more:
        figures.left_off = int(more[1])
        line = line[:more.start()]
    for item in line.split(", "):
        match = ITEM.fullmatch(item)
        try:
            figures[match[1]] = read_value(match[2])
        except (TypeError, ValueError):
            raise ValueError(f"garbled figure {item!r}") from None
    return figures


def failure(text, bench, corner):
    """The reason signoff sim gave for a run that did not finish, without its pointer to the log."""
    prefix = f"{bench} {corner}: "
    for line in text.splitlines():
        if line.startswith(prefix):
            return re.sub(r";? ?see build/\S+$", "", line[len(prefix):]).strip()
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "signoff sim printed nothing"


def judge(values, limit):
    """The worst value against the limit, and whether every value meets it."""
    if not values:
        raise ValueError("no value to judge")
    if not all(math.isfinite(value) for value in values):
        return math.nan, False
    met = True
    worst = values[0]
    if limit.high is not None:
        worst = max(values)
        met = worst <= limit.high
    if limit.low is not None:
        lowest = min(values)
        if lowest < limit.low or limit.high is None:
            worst = lowest
        met = met and lowest >= limit.low
    return worst, met


def assess(run, limits):
    """Figures, judged figures and the verdict of one run."""
    rows = {name.partition(".")[2]: limit for name, limit in limits.items() if name.partition(".")[0] == run.bench}
    if run.exit != 0:
        return {}, [], f"failed to run: {failure(run.output, run.bench, run.corner)}"
    try:
        figures = read_figures(run.output, run.bench, run.corner)
    except ValueError as error:
        return {}, [], f"figures unreadable: {error}"
    if not rows:
        return figures, [], "ran, no locked row on its figures"

    judged = []
    missed = []
    for name, limit in rows.items():
        if name not in figures:
            cut = f", {figures.left_off} figures left off the line" if figures.left_off else ""
            judged.append(f"{name} not printed ({limit.text()}{cut}): missed")
            missed.append(name)
            continue
        worst, met = judge(figures[name], limit)
        shown = "none" if math.isnan(worst) else f"{worst:g}"
        judged.append(f"{name} = {shown} ({limit.text()}): {'met' if met else 'missed'}")
        if not met:
            missed.append(name)
    return figures, judged, f"missed: {', '.join(missed)}" if missed else "met"


def simulate(bench, corner):
    started = time.monotonic()
    result = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", corner],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    run = Run(bench, corner, result.returncode, time.monotonic() - started, result.stdout)
    (LOGS / f"{bench}.{corner}.log").write_text(run.output)

    # the next run of this bench empties signoff's folder, so each corner's folder is kept here
    folder = pathlib.Path("build/signoff") / f"{CONFIG.stem}.sim.{bench}" / "spec" / bench / corner
    kept = LOGS / f"{bench}.{corner}"
    shutil.rmtree(kept, ignore_errors=True)
    if folder.is_dir():
        shutil.copytree(folder, kept)
    print(f"{bench} {corner}: exit {run.exit} after {run.seconds / 60:.1f} min", flush=True)
    return run


def simulate_bench(bench, corners):
    """Every corner of one bench in turn, because runs of one bench share its folder."""
    return [simulate(bench, corner) for corner in corners]


def source_files(config):
    """Block and bench files that the runs read, as paths from the project's root."""
    library = config["library"]
    files = [library["schematic"].format(cell=cell) for cell in library["cells"]]
    for bench in config["bench"]:
        if "deck" in bench:
            files.append(bench["deck"])
        for key in ["post", "command"]:
            module = re.search(r"-m (\S+)", bench.get(key, ""))
            if module:
                files.append(module[1].replace(".", "/") + ".py")
    return files


def snapshot(config):
    """Commit of the tree and the source files that differ from it when the runs start."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return {"commit": "unknown", "changed": []}
    commit = head.stdout.strip()
    changed = []
    for path in source_files(config):
        stored = subprocess.run(["git", "cat-file", "-p", f"{commit}:{path}"], capture_output=True)
        if stored.returncode != 0 or stored.stdout != pathlib.Path(path).read_bytes():
            changed.append(path)
    return {"commit": commit, "changed": changed}


def run_all(config):
    LOGS.mkdir(parents=True, exist_ok=True)
    corners = [corner["name"] for corner in config["corner"]]

    # largest allowance first, so that the two workers finish close together
    benches = sorted(config["bench"], key=lambda bench: -bench.get("minutes", DEFAULT_MINUTES))
    record = {"started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    record |= snapshot(config)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(simulate_bench, bench["name"], corners) for bench in benches]
        runs = [run for job in jobs for run in job.result()]

    record["runs"] = [{"bench": run.bench, "corner": run.corner, "exit": run.exit, "seconds": run.seconds}
                      for run in runs]
    (LOGS / "runs.json").write_text(json.dumps(record, indent=1) + "\n")
    return record, runs


def load_runs():
    record = json.loads((LOGS / "runs.json").read_text())
    runs = [Run(item["bench"], item["corner"], item["exit"], item["seconds"],
                (LOGS / f"{item['bench']}.{item['corner']}.log").read_text()) for item in record["runs"]]
    return record, runs


def list_table(title, widths, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            mark = "   * - " if index == 0 else "     - "
            items = cell if isinstance(cell, list) else [cell]
            if len(items) == 1:
                lines.append(mark + (str(items[0]) or " "))
                continue
            lines.append(mark + f"* {items[0]}")
            lines += [f"       * {item}" for item in items[1:]]
    return lines + [""]


def section(title, mark="-"):
    return [title, mark * len(title), ""]


def report(config, limits, record, runs):
    corners = [corner["name"] for corner in config["corner"]]
    order = [bench["name"] for bench in config["bench"]]
    runs = sorted(runs, key=lambda run: (order.index(run.bench), corners.index(run.corner)))
    assessed = {(run.bench, run.corner): assess(run, limits) for run in runs}

    lines = [f".. Generated by benches/crossed.py (make crossed) from the signoff sim runs of {CONFIG}",
             f"   started {record['started']}, whose logs are in {LOGS}/. Rerun make crossed to renew it.",
             "", "Crossed corners", "===============", "",
             f"The four locked corners of {LIMITS} move temperature, supply, devices, passives and HBTs "
             "together, with slow devices at low supply and fast devices at high supply. "
             f"The crossed corners of {CONFIG} take combinations that the specification's ranges also allow: "
             "fast devices hot at low supply, slow devices cold at high supply, and each device corner against "
             "passives and HBTs of the other sense. "
             "Each bench ran once at each crossed corner with ``signoff sim "
             f"{CONFIG} BENCH --corner NAME``, outside CI, and each printed figure that a locked row of {LIMITS} "
             "holds is judged against that row's limit at every corner. Stretch rows gate nothing and are left out. "
             "This file is written by benches/crossed.py and should not be edited by hand.", ""]

    lines += section("Corners")
    rows = [[corner["name"], corner["process"], f"{corner['temp']:g}", f"{corner['vdd']:g}",
             f"{corner.get('params', {}).get('vcc', '')}",
             ", ".join(corner.get(key, "") for key in ["res", "cap", "hbt"])] for corner in config["corner"]]
    lines += list_table("Crossed corners", [20, 10, 10, 10, 10, 20],
                        ["Corner", "Devices", "Temperature (C)", "VDD (V)", "VCC (V)", "res, cap, hbt"], rows)

    lines += section("Results")
    rows = []
    for run in runs:
        figures, judged, verdict = assessed[(run.bench, run.corner)]
        rows.append([run.bench, run.corner, judged or "none", verdict])
    lines += list_table("One run of each bench at each crossed corner", [12, 14, 44, 30],
                        ["Bench", "Corner", "Figures against the locked rows", "Result"], rows)

    lines += section("Blocks")
    signed = {bench["name"] for bench in tomllib.loads(PROJECT.read_text()).get("bench", [])}
    hand = [name for name in order if name not in signed]
    lines += ["A bench's blocks are those that signoff sim named as simulated on the schematic in the runs that "
              "printed figures. A block with no bench here was not simulated at the crossed corners."]
    if hand:
        named = [f"``{name}``" for name in hand]
        named = " and ".join([", ".join(named[:-1]), named[-1]] if len(named) > 1 else named)
        lines[-1] += (f" {named} {'is a hand deck' if len(hand) == 1 else 'are hand decks'} with no bench "
                      f"in {PROJECT}, run here for blocks that no bench of {PROJECT} holds apart from the lane.")
    lines += [""]
    carried = {}
    for run in runs:
        if not assessed[(run.bench, run.corner)][0]:
            continue
        match = CELLS.search(run.output)
        for cell in (match[1].split(", ") if match else []):
            benches = carried.setdefault(cell, {})
            benches[run.bench] = benches.get(run.bench, 0) + 1
    rows = []
    for cell in config["library"]["cells"]:
        named = [bench if count == len(corners) else f"{bench} ({count} of {len(corners)} corners)"
                 for bench, count in carried.get(cell, {}).items()]
        rows.append([cell, ", ".join(named) or "none"])
    lines += list_table("Blocks and the benches that simulated them", [30, 70], ["Block", "Benches"], rows)

    lines += section("Printed figures")
    lines += ["Every figure that each run printed, as signoff sim printed it. A figure printed more than once in a run "
              "shows its least and greatest values, and none stands for a value that was not a number.", ""]
    for bench in order:
        names = []
        for corner in corners:
            for name in assessed.get((bench, corner), ({}, [], ""))[0]:
                if name not in names:
                    names.append(name)
        if not names:
            lines += [f"``{bench}`` printed no figure at any crossed corner.", ""]
            continue
        rows = []
        for name in names:
            row = [name]
            for corner in corners:
                figures, _, verdict = assessed.get((bench, corner), ({}, [], "not run"))
                if name in figures:
                    row.append("..".join("none" if math.isnan(value) else f"{value:g}" for value in figures[name]))
                else:
                    row.append("not printed" if figures else verdict.partition(":")[0])
            rows.append(row)
        lines += list_table(bench, [28] + [18] * len(corners), ["Figure"] + corners, rows)
        for corner in corners:
            left_off = getattr(assessed.get((bench, corner), ({},))[0], "left_off", 0)
            if left_off:
                lines += [f"At {corner}, signoff sim left {left_off} more figures of {bench} off its line.", ""]

    lines += section("Runs")
    changed = ", ".join(record["changed"]) or "none"
    lines += [f"The runs started at {record['started']} on commit {record['commit']}, with at most {WORKERS} "
              f"at once. Block and bench files that differed from that commit when they started: {changed}.", ""]
    rows = []
    for run in runs:
        kept = LOGS / f"{run.bench}.{run.corner}"
        record_files = [f"{kept}.log"] + ([f"{kept}/"] if kept.is_dir() else [])
        rows.append([run.bench, run.corner, str(run.exit), f"{run.seconds / 60:.1f}", record_files])
    lines += ["Each run's printed output is kept as a log, and its deck, netlist and ngspice log as a folder where "
              "one was kept.", ""]
    lines += list_table("Runs of signoff sim", [14, 16, 8, 10, 52],
                        ["Bench", "Corner", "Exit", "Minutes", "Output"], rows)
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run every bench of corners/crossed.toml at its crossed corners.")
    parser.add_argument("--from-logs", action="store_true", help=f"rewrite {REPORT} from the logs in {LOGS}")
    options = parser.parse_args()

    config = tomllib.loads(CONFIG.read_text())
    limits = read_limits(LIMITS)
    record, runs = load_runs() if options.from_logs else run_all(config)
    REPORT.write_text(report(config, limits, record, runs))

    verdicts = [assess(run, limits)[2] for run in runs]
    print(f"{REPORT}: {len(runs)} runs, {sum(verdict == 'met' for verdict in verdicts)} met, "
          f"{sum(verdict.startswith('missed') for verdict in verdicts)} missed, "
          f"{sum(verdict.startswith('failed') for verdict in verdicts)} failed to run")


if __name__ == "__main__":
    sys.exit(main())
