import numpy as np

from pathgate.wave import crossings


def _sorted_times(times, what):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError(f"no {what} edges")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError(f"{what} edges must be finite and increasing")
    return times


def edges(time, value, level=0.0, hysteresis=0.0):
    """Times where value crosses level either way, ignoring excursions that stay within level +- hysteresis."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    raw = crossings(time, value, level)

    # a state change counts once, at the last crossing before it
    state = np.where(value > level + hysteresis, 1, np.where(value < level - hysteresis, -1, 0))
    known = np.nonzero(state)[0]
    if known.size < 2:
        return np.empty(0)
    settled = state[known]
    changes = known[1:][settled[1:] != settled[:-1]]
    return raw[np.searchsorted(raw, time[changes], side="right") - 1]


def merge_runts(data_edges, ui, closest=0.25):
    """Data edges with runts removed, and the count of runts.

    An edge less than closest (in UI) after the edge before it is a runt. It and the edge before it form a
    glitch that leaves the state as it was, so both are dropped, and the next edge is judged against the
    last edge kept.
    """
    data_edges = _sorted_times(data_edges, "data")
    if ui <= 0 or closest <= 0:
        raise ValueError("ui and the closest spacing must be positive")
    kept = []
    runts = 0
    for edge in data_edges:
        if kept and edge - kept[-1] < closest * ui:
            runts += 1
            kept.pop()
        else:
            kept.append(edge)
    return np.array(kept), runts


def bit_boundaries(data_edges, ui, after=0):
    """Bit boundaries from the first data edge on: each run between edges split into whole UIs, then after more."""
    data_edges = _sorted_times(data_edges, "data")
    if ui <= 0:
        raise ValueError("ui must be positive")
    bounds = [data_edges[:1]]
    for start, stop in zip(data_edges[:-1], data_edges[1:]):
        bits = round((stop - start) / ui)
        if bits < 1:
            raise ValueError(f"data edges {start:.4g} and {stop:.4g} are less than half a UI apart")
        bounds.append(start + (stop - start) * np.arange(1, bits + 1) / bits)
    bounds.append(data_edges[-1] + ui * np.arange(1, after + 1))
    return np.concatenate(bounds)


def edges_per_bit(clock_edges, boundaries, offset=0.0):
    """Clock edges in each bit window, from one boundary plus offset to the next boundary plus offset."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    boundaries = _sorted_times(boundaries, "boundary")
    if boundaries.size < 2:
        raise ValueError("at least two boundaries are needed")
    return np.diff(np.searchsorted(clock_edges, boundaries + offset, side="left"))


def edge_errors(counts, first_bit=0):
    """Added and lost clock edges from first_bit on, against exactly one edge a bit."""
    counts = np.asarray(counts)
    if first_bit < 0 or first_bit >= counts.size:
        raise ValueError(f"first bit {first_bit} is outside the {counts.size} counted bits")
    counts = counts[first_bit:]
    return int(np.sum(np.maximum(counts - 1, 0))), int(np.sum(np.maximum(1 - counts, 0)))


def delays_after(data_edges, clock_edges):
    """Delay from each data edge to the first clock edge after it."""
    data_edges = _sorted_times(data_edges, "data")
    clock_edges = _sorted_times(clock_edges, "clock")
    index = np.searchsorted(clock_edges, data_edges, side="right")
    if index[-1] == clock_edges.size:
        raise ValueError("a data edge has no clock edge after it")
    return clock_edges[index] - data_edges


def spread(values):
    """Peak-to-peak spread of a set of values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("spread needs finite values")
    return float(values.max() - values.min())


def sampling_edges(data_edges, clock_edges, ui):
    """Index of the clock edge that samples the bit after each data edge, the first from half a UI before the
    median delay on.

    The first clock edge after a data edge can be the late edge of the bit before, which would read as a delay
    near zero, so the median is taken from the first edges and then once more from the edges it picks.
    """
    data_edges = _sorted_times(data_edges, "data")
    clock_edges = _sorted_times(clock_edges, "clock")
    if ui <= 0:
        raise ValueError("ui must be positive")
    delay = np.median(delays_after(data_edges, clock_edges))
    for _ in range(2):
        index = np.searchsorted(clock_edges, data_edges + delay - ui / 2, side="left")
        if index[-1] == clock_edges.size:
            raise ValueError("a data edge has no clock edge in its bit")
        delay = np.median(clock_edges[index] - data_edges)
    return index


def sampling_delays(data_edges, clock_edges, ui):
    """Delay from each data edge to the clock edge that samples the bit after it."""
    index = sampling_edges(data_edges, clock_edges, ui)
    return np.asarray(clock_edges, dtype=float)[index] - np.asarray(data_edges, dtype=float)


def sampling_offset(data_edges, clock_edges, ui):
    """d in UI at the sampler: earliest, median and latest delay from a data edge to its sampling clock edge."""
    delays = sampling_delays(data_edges, clock_edges, ui) / ui
    return float(delays.min()), float(np.median(delays)), float(delays.max())


def narrowest_bit(data_edges, ui):
    """Narrowest bit in UI: each run between data edges less the whole UIs after its first bit."""
    data_edges = _sorted_times(data_edges, "data")
    if data_edges.size < 2:
        raise ValueError("at least two data edges are needed")
    runs = np.diff(data_edges) / ui
    bits = np.round(runs)
    if np.any(bits < 1):
        raise ValueError("data edges less than half a UI apart")
    return float(np.min(runs - (bits - 1)))


def directions(time, value, edge_times):
    """+1 for each rising edge and -1 for each falling one, read halfway to the next edge or to the record's end."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size == 0:
        raise ValueError("no edges")
    after = np.append(edge_times[1:], time[-1])
    return np.where(np.interp((edge_times + after) / 2, time, value) > 0, 1, -1)
