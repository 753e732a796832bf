import numpy as np

from pathgate import edges
from pathgate.wave import crossings

# q0 holds the decision of a rising clock edge from the next edge on, and q1, retimed by the align latch,
# that of a falling clock edge from the second edge on
OUTPUTS = {1: ("q0", 1), -1: ("q1", 2)}


def directed_edges(time, value, hysteresis):
    """Edge times of value about zero, and their senses (+1 rising, -1 falling)."""
    found = edges.edges(time, value, hysteresis=hysteresis)
    return found, edges.directions(time, value, found)


def decisions(time, clock, outputs, hysteresis, start):
    """One row per clock edge from start whose decision can be read: edge time, sense and the output read.

    A decision is read on its own output at the clock edge that OUTPUTS names, where the next stage
    latches it.
    """
    clock_edges, senses = directed_edges(time, clock, hysteresis)
    rows = []
    for index, (edge, sense) in enumerate(zip(clock_edges, senses)):
        name, lag = OUTPUTS[int(sense)]
        if edge < start or index + lag >= clock_edges.size:
            continue
        read = float(np.interp(clock_edges[index + lag], time, outputs[name]))
        rows.append((float(edge), int(sense), read))
    if not rows:
        raise ValueError("no clock edge with a decision to read")
    return rows


def full_swing(readings):
    """The settled output level: the median magnitude of readings of settled bits."""
    readings = np.abs(np.asarray(readings, dtype=float))
    if readings.size < 3:
        raise ValueError("fewer than three settled bits to scale the output")
    return float(np.median(readings))


def trials(time, data, clock, outputs, hysteresis, start, reach, clear):
    """Each data edge within reach of a clock edge, with the decision of that clock edge.

    Returns a list of dicts: clock and data sense, delay from the data edge to the clock edge (positive when
    the data leads), and whether the decision took the new bit or kept the old one, each read as the right
    sign with at least half of the output's settled level. The settled level of each output comes from clock
    edges with no data edge within clear, and every such settled bit must read right, or the record is not
    trusted.
    """
    data_edges, data_senses = directed_edges(time, data, hysteresis)
    rows = decisions(time, clock, outputs, hysteresis, start)

    settled = {sense: [] for sense in OUTPUTS}
    found = []
    for edge, sense, read in rows:
        nearest = int(np.argmin(np.abs(data_edges - edge)))
        delay = edge - data_edges[nearest]
        if abs(delay) >= clear:
            level = 1 if np.interp(edge, time, data) > 0 else -1
            settled[sense].append(read * level)
        elif abs(delay) < reach:
            found.append({"clock": sense, "data": int(data_senses[nearest]), "delay": float(delay), "read": read})

    scale = {}
    for sense, values in settled.items():
        scale[sense] = full_swing(values)
        wrong = sum(value < scale[sense] / 2 for value in values)
        if wrong:
            raise ValueError(f"{wrong} settled bits misread on {OUTPUTS[sense][0]}")
    for trial in found:
        half = scale[trial["clock"]] / 2
        trial["new"] = trial["read"] * trial["data"] >= half
        trial["old"] = -trial["read"] * trial["data"] >= half
    return found, scale


def window(delays, new, old):
    """Setup and hold times and the step that brackets each.

    The setup time is the shortest delay from data edge to clock edge at and above which every trial took the
    new bit, and the hold time the shortest delay from clock edge to data edge at and above which every trial
    kept the old one. Each must have a failing trial beyond it, and its step is the distance to the nearest.
    """
    delays = np.asarray(delays, dtype=float)
    new = np.asarray(new, dtype=bool)
    old = np.asarray(old, dtype=bool)
    if delays.size == 0 or new.shape != delays.shape or old.shape != delays.shape:
        raise ValueError("trials and results must be equal and not empty")
    order = np.argsort(delays)
    delays, new, old = delays[order], new[order], old[order]

    # setup, from the latest-clocked trial down
    failing = np.nonzero(~new)[0]
    if failing.size == 0 or failing[-1] == delays.size - 1:
        raise ValueError("the trials do not bracket the setup time")
    setup = delays[failing[-1] + 1]
    setup_step = setup - delays[failing[-1]]

    # hold, from the earliest-clocked trial up
    failing = np.nonzero(~old)[0]
    if failing.size == 0 or failing[0] == 0:
        raise ValueError("the trials do not bracket the hold time")
    hold = -delays[failing[0] - 1]
    hold_step = delays[failing[0]] - delays[failing[0] - 1]
    return float(setup), float(hold), float(setup_step), float(hold_step)


def flip(inputs, decisions, direction):
    """Where a ramp of the input first turns the decision over, and the input step that brackets it.

    direction +1 is a ramp up, which must start decided low and end high, and -1 a ramp down. The level is
    taken halfway between the last decision of the old sign and the first of the new one.
    """
    inputs = np.asarray(inputs, dtype=float)
    high = np.asarray(decisions, dtype=bool)
    if inputs.shape != high.shape or inputs.size < 2:
        raise ValueError("inputs and decisions must be equal, two or more")
    new = high if direction > 0 else ~high
    if new[0] or not new[-1]:
        raise ValueError("the ramp does not bracket the decision threshold")
    first = int(np.argmax(new))
    return float((inputs[first] + inputs[first - 1]) / 2), float(abs(inputs[first] - inputs[first - 1]))


def edge_time(time, value, low=0.2, high=0.8):
    """Peak-to-peak settled swing and median 20 to 80 % transition time of a two-level signal."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.count_nonzero(value > 0) < 2 or np.count_nonzero(value < 0) < 2:
        raise ValueError("the signal does not take both levels")
    top = float(np.median(value[value > 0]))
    bottom = float(np.median(value[value < 0]))
    swing = top - bottom
    times = []
    for direction, first, last in ((1, low, high), (-1, high, low)):
        starts = crossings(time, value, bottom + first * swing, direction)
        ends = crossings(time, value, bottom + last * swing, direction)
        for end in ends:
            before = starts[starts < end]
            if before.size:
                times.append(end - before[-1])
    if not times:
        raise ValueError("no complete transition")
    return swing, float(np.median(times))


def sampling_margins(figures, setup, hold, ui):
    """Early and late margin in UI over the compared bits, setup and hold in seconds.

    The early margin is the compared bits' lowest d less the setup time, the late margin their narrowest bit
    less their highest d less the hold time.
    """
    needed = ["compared_d_min_ui", "compared_d_max_ui", "compared_narrowest_bit_ui"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)} for the sampling margins")
    values = [figures[name] for name in needed] + [setup / ui, hold / ui]
    if not all(np.isfinite(value) for value in values):
        raise ValueError("a figure of the sampling margins is not finite")
    d_min, d_max, narrowest, setup_ui, hold_ui = values
    return {"early_margin_ui": d_min - setup_ui, "late_margin_ui": narrowest - d_max - hold_ui}
