import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import time

from pathgate import cpu

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGES = pathlib.PurePath("ihp-sg13g2", "pg_logic", "base")

SECTION = re.compile(r"corner (\S+) (\S+)")
GROUP = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)")
HEADER = re.compile(r"Group\s+Slack|-+")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
DRC_ENTRY = re.compile(r"violation type:", re.IGNORECASE)


def parse_corner_slack(text, corners=CORNERS):
    """Worst slack of each path group, by corner and check, from the report that flow/run.sh has the flow write."""
    sections, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := SECTION.fullmatch(line):
            corner, check = match[1], match[2]
            if check not in CHECKS:
                raise ValueError(f"slack report: unknown check {check!r}")
            if (corner, check) in sections:
                raise ValueError(f"slack report: corner {corner} {check} appears twice")
            current = sections[corner, check] = {}
        elif current is not None and HEADER.fullmatch(line):
            continue
        elif current is not None and (match := GROUP.fullmatch(line)):
            current[match[1]] = float(match[2])
        else:
            raise ValueError(f"slack report: garbled line: {line!r}")

    slack = {}
    for corner in corners:
        slack[corner] = {}
        for check in CHECKS:
            groups = sections.get((corner, check))
            if not groups:
                raise ValueError(f"slack report: no {check} paths at corner {corner}")
            slack[corner][check] = min(groups.values())
    return slack


def worst_slack(slack):
    """Worst of setup and hold at each corner."""
    return {corner: min(checks[check] for check in CHECKS) for corner, checks in slack.items()}


def parse_route_violations(log, drc_report):
    """Violations left by the detailed router, from its log, held against its DRC report."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ValueError("route log: no violation count, so detailed routing did not finish")
    count = int(counts[-1])
    entries = len(DRC_ENTRY.findall(drc_report))
    if entries != count:
        raise ValueError(f"route log gives {count} violations and the DRC report {entries}")
    return count


def read_metrics(text):
    """Cell count and cell area of the finished design from the flow's metrics."""
    try:
        metrics = json.loads(text)
        cells = int(metrics["finish__design__instance__count__stdcell"])
        area = float(metrics["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"final metrics: {error!r}") from None
    return cells, area


def read(path):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"missing report {path}: {error.strerror}") from None


def run_flow(folder):
    log = folder / "flow.log"
    environment = dict(os.environ, FLOW_WORK=str(folder))
    with open(log, "w") as output:
        result = subprocess.run(["sh", str(SCRIPT)], cwd=ROOT, env=environment, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-8:])
        raise RuntimeError(f"flow/run.sh failed (exit {result.returncode}), see {log}:\n{tail}")


def main():
    parser = argparse.ArgumentParser(description="the logic through the stock OpenROAD flow, slack and route figures")
    parser.add_argument("--dir", help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        if not arguments.reports_only:
            run_flow(folder)
        reports, logs = folder / "reports" / STAGES, folder / "logs" / STAGES
        slack = parse_corner_slack(read(reports / "6_corner_slack.rpt"))
        violations = parse_route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        cells, area = read_metrics(read(logs / "6_report.json"))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"flow: {corner} corner, setup slack {slack[corner]['setup']:.3f} ns, "
              f"hold slack {slack[corner]['hold']:.3f} ns")
    if not arguments.reports_only:
        print(f"flow: wall time {time.monotonic() - start:.0f} s")
    worst = worst_slack(slack)
    print(f"slack_slow_ns = {worst['slow']:.4f}")
    print(f"slack_fast_ns = {worst['fast']:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu.report("flow")
    sys.exit(status)
