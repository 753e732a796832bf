import os
import sys
from pathlib import Path

from pathgate import cpu

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    cpu.report(folder.parent.name, lambda: cpu.deck_seconds(folder))
