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


def bit_widths(data_edges, ui):
    """Width in UI of the first bit of each run between data edges: the run less the whole UIs after that bit."""
    data_edges = _sorted_times(data_edges, "data")
    if data_edges.size < 2:
        raise ValueError("at least two data edges are needed")
    runs = np.diff(data_edges) / ui
    bits = np.round(runs)
    if np.any(bits < 1):
        raise ValueError("data edges less than half a UI apart")
    return runs - (bits - 1)


def narrowest_bit(data_edges, ui):
    """Narrowest bit in UI over every run between data edges."""
    return float(np.min(bit_widths(data_edges, ui)))


def sent_edges(bits, first=0):
    """Index of each bit that starts with an edge, from bit first on."""
    try:
        bits = np.asarray(bits)
    except (TypeError, ValueError):
        raise ValueError("bits must be a sequence of 0 and 1") from None
    if bits.ndim != 1 or bits.size < 2 or bits.dtype.kind not in "biu" or np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be a sequence of 0 and 1, two or more")
    if not 1 <= first < bits.size:
        raise ValueError(f"first bit {first} is outside the {bits.size} bits")
    index = np.nonzero(np.diff(bits))[0] + 1
    return index[index >= first]


def compared_edges(data_edges, bits, first, first_compared, last_compared):
    """Indices into data_edges of the edges that start a bit from first_compared to last_compared.

    The data edges are taken one for one as the edges of the sent bits from bit first on, so a count that
    differs fails rather than shifting every edge onto the wrong bit.
    """
    data_edges = _sorted_times(data_edges, "data")
    sent = sent_edges(bits, first)
    if data_edges.size != sent.size:
        raise ValueError(f"{data_edges.size} data edges where {sent.size} were sent from bit {first} on")
    if not first <= first_compared <= last_compared:
        raise ValueError(f"compared bits {first_compared} to {last_compared} do not follow bit {first}")
    found = np.nonzero((sent >= first_compared) & (sent <= last_compared))[0]
    if found.size == 0:
        raise ValueError("no edge starts a compared bit")
    return found


def compared_figures(data_edges, clock_edges, bits, first, first_compared, last_compared, ui):
    """d of the first edge, and the lowest and highest d and the narrowest bit over the compared bits, in UI.

    The narrowest bit is taken over the runs that a compared bit starts and that end at a later data edge.
    """
    data_edges = _sorted_times(data_edges, "data")
    found = compared_edges(data_edges, bits, first, first_compared, last_compared)
    delays = sampling_delays(data_edges, clock_edges, ui) / ui
    widths = bit_widths(data_edges, ui)
    bounded = found[found < widths.size]
    if bounded.size == 0:
        raise ValueError("no compared bit ends at a data edge")
    return {"first_edge_d_ui": float(delays[0]), "compared_d_min_ui": float(delays[found].min()),
            "compared_d_max_ui": float(delays[found].max()),
            "compared_narrowest_bit_ui": float(widths[bounded].min())}


def directions(time, value, edge_times):
    """+1 for each rising edge and -1 for each falling one, read halfway to the next edge or to the record's end."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size == 0:
        raise ValueError("no edges")
    after = np.append(edge_times[1:], time[-1])
    return np.where(np.interp((edge_times + after) / 2, time, value) > 0, 1, -1)
