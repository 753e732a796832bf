import os
import sys
from pathlib import Path

import numpy as np

from pathgate import cpu
from pathgate.bits import capture_words, compare_words, decode_nrz, duty_cycle, word_positions
from pathgate.wave import read_wrdata

BIT_PERIOD = 500e-12
LANES = 5
WIDTH = 8
MIN_BITS_PER_LANE = 64

# the clock starts at 1.5 ns, so words captured before 6 ns and bits sent before 2 ns are left out
SETTLED_WORDS = 6e-9
SETTLED_BITS = 2e-9


def main(folder):
    clock = read_wrdata(folder / "cmos_demux_clock.txt", ["clk", "wclk", "vdd"])
    supply = float(np.median(clock["vdd"]))
    settled = clock["time"] > SETTLED_WORDS
    duty = duty_cycle(clock["time"][settled], clock["clk"][settled], supply / 2)

    names = [name for k in range(LANES) for name in [f"bit{k}"] + [f"q{k}{i}" for i in range(WIDTH)]]
    lanes = read_wrdata(folder / "cmos_demux_lanes.txt", names)
    wclk = np.interp(lanes["time"], clock["time"], clock["wclk"])

    errors = compared = 0
    for k in range(LANES):
        sent, centres = decode_nrz(lanes["time"], lanes[f"bit{k}"], BIT_PERIOD)
        outputs = [lanes[f"q{k}{i}"] for i in range(WIDTH)]
        edges, words = capture_words(lanes["time"], outputs, wclk, supply, after=SETTLED_WORDS)
        newest = word_positions(edges, centres, WIDTH)
        start = int(np.searchsorted(centres, SETTLED_BITS))
        lane_errors, lane_bits, latency = compare_words(sent, words, newest, start)
        if lane_bits < MIN_BITS_PER_LANE:
            raise ValueError(f"lane {k} compared {lane_bits} bits, fewer than {MIN_BITS_PER_LANE}")
        print(f"lane {k}: {lane_errors} errors in {lane_bits} bits, latency {latency} bits")
        errors += lane_errors
        compared += lane_bits

    print(f"errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"duty_pct = {duty:.2f}")


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    main(folder)
    cpu.report("cmos_demux", lambda: cpu.deck_seconds(folder))
