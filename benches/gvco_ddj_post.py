import os
import sys
from pathlib import Path

import numpy as np

from benches.rings import frequency_between
from pathgate import cpu, edges
from pathgate.prbs import prbs7
from pathgate.wave import read_wrdata

UI = 62.5e-12
PREAMBLE_START = 2e-9
BURST = [1, 0, 1, 0] + prbs7(127)
FIRST_CHECKED_BIT = 7
HYSTERESIS = 0.05
IDLE_START = 1e-9


def swing(time, value, start, stop):
    """Peak-to-peak value between start and stop."""
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return float(np.ptp(value[window]))


def edge_terms(delays, clock_rising, data_rising):
    """Additive fit of the delays: rising less falling clock edge, and after rising less after falling data edge."""
    delays = np.asarray(delays, dtype=float)
    senses = [np.asarray(clock_rising, dtype=bool), np.asarray(data_rising, dtype=bool)]
    if any(sense.shape != delays.shape or sense.all() or not sense.any() for sense in senses):
        raise ValueError("the split needs both senses of clock edge and of data edge")
    terms = np.column_stack([np.ones(delays.size)] + [np.where(sense, 0.5, -0.5) for sense in senses])
    if np.linalg.matrix_rank(terms) < 3:
        raise ValueError("the clock edge sense follows the data edge sense, so the two terms can't be told apart")
    fit = np.linalg.lstsq(terms, delays, rcond=None)[0]
    return float(fit[1]), float(fit[2])


def realignment(delays, clock_rising):
    """The larger peak-to-peak spread of the delays to rising and to falling clock edges, each about its own mean."""
    delays = np.asarray(delays, dtype=float)
    rising = np.asarray(clock_rising, dtype=bool)
    if rising.shape != delays.shape or rising.all() or not rising.any():
        raise ValueError("the split needs delays to both rising and falling clock edges")
    return max(edges.spread(delays[rising]), edges.spread(delays[~rising]))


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
    following = edges.sampling_edges(data[checked], clock, UI)
    delays = clock[following] - data[checked]
    d = np.median(delays)

    # duty and realignment parts, by the sense of the clock edge that samples each bit after a data edge
    # either sense of clock edge can follow either sense of data edge, so the data edge gets its own term
    clock_rising = edges.directions(time, waves["clock"], clock)[following] > 0
    data_rising = edges.directions(time, waves["data"], data)[checked] > 0
    try:
        split = [*edge_terms(delays, clock_rising, data_rising), realignment(delays, clock_rising)]
    except ValueError as error:
        split = None
        print(f"no duty split: {error}")

    # one window a bit, centred on the clock edge that should fall in it
    bounds = edges.bit_boundaries(data, UI, after=len(BURST) - sent[-1])
    counts = edges.edges_per_bit(clock, bounds, d - UI / 2)
    added, lost = edges.edge_errors(counts, FIRST_CHECKED_BIT)

    # the oscillator's own output, over the last clock period of the idle bits and then once the burst runs
    idle = swing(time, waves["osc"], PREAMBLE_START - 2 * UI, PREAMBLE_START)
    settled = [swing(time, waves["osc"], start, start + 2 * UI) for start in data[checked][:-1]]

    # both rings over the last idle nanosecond, where the dac search reads the replica
    main_ghz = frequency_between(time, waves["osc"], IDLE_START, PREAMBLE_START - UI) / 1e9
    replica_ghz = frequency_between(time, waves["replica"], IDLE_START, PREAMBLE_START - UI) / 1e9

    print(f"data_edges_checked = {np.count_nonzero(checked)}")
    print(f"ddj_uipp = {edges.spread(delays) / UI:.4f}")
    if split:
        print(f"duty_error_ui = {split[0] / UI:.4f}")
        print(f"data_skew_ui = {split[1] / UI:.4f}")
        print(f"realign_uipp = {split[2] / UI:.4f}")
    print(f"d_ui = {d / UI:.4f}")
    print(f"main_idle_ghz = {main_ghz:.4f}")
    print(f"replica_idle_ghz = {replica_ghz:.4f}")
    print(f"clock_swing_ratio = {idle / np.median(settled):.4f}")
    print(f"added_edges = {added}")
    print(f"lost_edges = {lost}")


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    main(folder)
    cpu.report("gvco_ddj", lambda: cpu.deck_seconds(folder))
