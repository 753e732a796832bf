import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.lane import LAST_BIT, PREAMBLE_START, UI  # noqa: E402
from pathgate.eye import eye_centre, eye_width  # noqa: E402
from pathgate.wave import read_wrdata  # noqa: E402

# the ctle-only run at the trained code, neighbours switching, that make lane CORNER=typical leaves behind,
# unless another is named; the held start puts the lane's own burst far from the ctle-only run's times
RUNS = ROOT / "build" / "signoff" / "pathgate.sim.lane" / "spec" / "lane" / "typical"


def main():
    if len(sys.argv) > 1:
        run = pathlib.Path(sys.argv[1])
    else:
        found = sorted(RUNS.glob("ctle_*_on.txt"))
        if len(found) != 1:
            raise SystemExit(f"lane_eye: {len(found)} ctle-only runs in {RUNS}, name one")
        run = found[0]
    waves = read_wrdata(run, ["eq"])
    time, value = waves["time"], waves["eq"]
    start, stop = (PREAMBLE_START + 2) * UI, (LAST_BIT + 1) * UI
    width = eye_width(time, value, UI, start, stop)
    centre = eye_centre(time, value, UI, start, stop)

    # two UI a trace, the eye's centre in the middle of the plot
    shift = (centre - 1.0) * UI
    inside = (time >= start) & (time <= stop)
    phase = np.mod(time[inside] - shift, 2 * UI)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for piece_time, piece_value in zip(np.split(phase, breaks), np.split(value[inside], breaks)):
        axes.plot(piece_time / UI, piece_value * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("ctle output (mV, differential)")
    axes.set_title(f"typical corner, long channel, neighbours switching: eye {width:.2f} UI", fontsize=9)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / "lane_eye.png")


if __name__ == "__main__":
    main()
