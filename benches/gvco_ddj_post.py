import os
import sys
from pathlib import Path

import numpy as np

from pathgate import edges
from pathgate.prbs import prbs7
from pathgate.wave import read_wrdata

UI = 62.5e-12
PREAMBLE_START = 2e-9
BURST = [1, 0, 1, 0] + prbs7(127)
FIRST_CHECKED_BIT = 7
HYSTERESIS = 0.05


def swing(time, value, start, stop):
    """Peak-to-peak value between start and stop."""
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return float(np.ptp(value[window]))


def main(folder):
    waves = read_wrdata(folder / "gvco_ddj.txt", ["data", "osc", "clock", "replica"])
    time = waves["time"]

    # the burst's edges, the first being the rise into the first preamble bit
    sent = [index for index in range(len(BURST)) if BURST[index] != (BURST[index - 1] if index else 0)]
    data = edges.edges(time, waves["data"], hysteresis=HYSTERESIS)
    data = data[data > PREAMBLE_START - UI / 2]
    if data.size != len(sent) + (BURST[-1] == 1):
        raise ValueError(f"{data.size} data edges where {len(sent)} were sent")
    data = data[: len(sent)]
    clock = edges.edges(time, waves["clock"], hysteresis=HYSTERESIS)

    checked = np.array(sent) >= FIRST_CHECKED_BIT
    delays = edges.delays_after(data[checked], clock)
    d = np.median(delays)

    # one window a bit, centred on the clock edge that should fall in it
    bounds = edges.bit_boundaries(data, UI, after=len(BURST) - sent[-1])
    counts = edges.edges_per_bit(clock, bounds, d - UI / 2)
    added, lost = edges.edge_errors(counts, FIRST_CHECKED_BIT)

    # the oscillator's own output, over the last clock period of the idle bits and then once the burst runs
    idle = swing(time, waves["osc"], PREAMBLE_START - 2 * UI, PREAMBLE_START)
    settled = [swing(time, waves["osc"], start, start + 2 * UI) for start in data[checked][:-1]]

    print(f"data_edges_checked = {np.count_nonzero(checked)}")
    print(f"ddj_uipp = {edges.spread(delays) / UI:.4f}")
    print(f"d_ui = {d / UI:.4f}")
    print(f"clock_swing_ratio = {idle / np.median(settled):.4f}")
    print(f"added_edges = {added}")
    print(f"lost_edges = {lost}")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
