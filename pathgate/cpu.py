import math
import os
import re
import resource
import sys
from pathlib import Path

# ngspice 45 here is built without getrusage, so its rusage and acct times are wall clock. The deck runs
# benches/ngspice_cpu.py through shell instead, which reads the simulator's CPU from /proc and logs this line
NGSPICE_LINE = re.compile(r"^ngspice cpu seconds: (\S+)\s*$", re.MULTILINE)


def process_seconds():
    """CPU seconds of this process and of the child processes it has waited for, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def stat_seconds(stat, ticks):
    """CPU seconds from a /proc/PID/stat line: user, system and waited-for children, in clock ticks."""
    name_end = stat.rfind(")")
    fields = stat[name_end + 2:].split() if name_end > 0 else []
    # the fields after the name start at the state (field 3), so utime (field 14) is the twelfth
    try:
        used = [int(value) for value in fields[11:15]]
    except ValueError:
        raise ValueError(f"unreadable process status: {stat[:80]!r}") from None
    if len(used) != 4 or ticks <= 0:
        raise ValueError(f"unreadable process status: {stat[:80]!r}")
    return sum(used) / ticks


def ancestor(name, start=None, depth=4):
    """The process id of the nearest ancestor whose command is name."""
    pid = os.getppid() if start is None else start
    for _ in range(depth):
        stat = Path(f"/proc/{pid}/stat").read_text()
        if stat[stat.find("(") + 1:stat.rfind(")")] == name:
            return pid
        pid = int(stat[stat.rfind(")") + 2:].split()[1])
        if pid <= 1:
            break
    raise ValueError(f"no {name} process above this one")


def ngspice_seconds(log):
    """CPU seconds of ngspice from the last line that benches/ngspice_cpu.py wrote into its log."""
    found = NGSPICE_LINE.findall(log)
    if not found:
        raise ValueError("the ngspice log has no cpu seconds line")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise ValueError(f"the ngspice cpu seconds read {found[-1]!r}") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise ValueError(f"the ngspice cpu seconds read {found[-1]!r}")
    return seconds


def deck_seconds(folder):
    """CPU seconds of a deck bench: ngspice from the run's log, and this post script."""
    log = Path(folder) / "run.log"
    return ngspice_seconds(log.read_text(errors="replace")) + process_seconds()


def report(bench, measure=process_seconds):
    """Prints cpu_s, or says on stderr why there is none, so that an unmeasured bench never shows zero."""
    try:
        seconds = measure()
    except (OSError, ValueError) as error:
        print(f"{bench}: cpu_s not measured: {error}", file=sys.stderr, flush=True)
        return None
    print(f"cpu_s = {seconds:.1f}", flush=True)
    return seconds
