import os
import sys
from pathlib import Path

# run by path from a deck's shell line, so the project root is put on the path here
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pathgate import cpu

if __name__ == "__main__":
    try:
        pid = cpu.ancestor("ngspice")
        seconds = cpu.stat_seconds(Path(f"/proc/{pid}/stat").read_text(), os.sysconf("SC_CLK_TCK"))
    except (OSError, ValueError) as error:
        print(f"ngspice cpu seconds not read: {error}", file=sys.stderr)
        sys.exit(0)
    print(f"ngspice cpu seconds: {seconds:.2f}", flush=True)
