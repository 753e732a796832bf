import numpy as np

from pathgate import edges
from pathgate.wave import crossings


def pulses(time, value):
    """Every whole pulse of value between two zero crossings: start, stop and peak of abs(value)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise ValueError("time and value must be finite, with time increasing")
    bounds = crossings(time, value)
    found = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (time > start) & (time < stop)
        peak = float(np.max(np.abs(value[inside]))) if inside.any() else 0.0
        found.append((float(start), float(stop), peak))
    return found


def settled_peak(time, value, start, stop):
    """Median pulse peak of a running ring between start and stop, its full swing on one side."""
    peaks = [peak for begin, end, peak in pulses(time, value) if begin >= start and end <= stop]
    if len(peaks) < 4:
        raise ValueError(f"only {len(peaks)} whole pulses between {start:.4g} and {stop:.4g} s: no settled swing")
    return float(np.median(peaks))


def runt(time, value, start, stop, swing):
    """Smallest pulse that begins between start and stop, as its peak over swing, with its start and width.

    A clean ring gives about 1. A data edge that lands while the ring output switches leaves a short, low pulse,
    which the dcc and clkbuf can square into an extra clock pulse.
    """
    if not swing > 0:
        raise ValueError(f"swing {swing!r} must be positive")
    inside = [pulse for pulse in pulses(time, value) if start <= pulse[0] <= stop]
    if not inside:
        raise ValueError(f"no whole pulse begins between {start:.4g} and {stop:.4g} s")
    begin, end, peak = min(inside, key=lambda pulse: pulse[2])
    return {"ratio": peak / swing, "time": begin, "width": end - begin}


def bit_windows(data_edges, ui, delay, stop):
    """Start of every bit from the first data edge, as many bits as the record holds.

    Runs between data edges are split into whole UIs, and the bits after the last edge continue at one UI. A
    bit is kept when its clock window, delay plus or minus half a UI after its boundary, ends before stop.
    """
    data_edges = np.asarray(data_edges, dtype=float)
    if data_edges.size == 0:
        raise ValueError("no data edges")
    after = max(0, int(np.ceil((stop - data_edges[-1]) / ui)) + 1)
    bounds = edges.bit_boundaries(data_edges, ui, after=after)
    bounds = bounds[bounds + delay + ui / 2 <= stop + 1e-18]
    if bounds.size == 0:
        raise ValueError("the record holds no whole bit after the first data edge")
    return bounds


def bit_check(clock_edges, bounds, delay, ui, window):
    """Clock edges in each bit and whether the bit is good.

    Each bit owns the clock edges from delay - ui/2 to delay + ui/2 after its boundary. A bit is good when it
    owns exactly one edge and that edge lies within window (in s) of delay after the boundary.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if clock_edges.ndim != 1 or not np.all(np.isfinite(clock_edges)) or np.any(np.diff(clock_edges) <= 0):
        raise ValueError("clock edges must be finite and increasing")
    if bounds.ndim != 1 or bounds.size < 1 or np.any(np.diff(bounds) <= 0):
        raise ValueError("bit boundaries must be increasing")
    if not (0 < window <= ui / 2):
        raise ValueError(f"window {window!r} must be positive and at most half a UI")
    counts, good = [], []
    for bound in bounds:
        owned = clock_edges[(clock_edges >= bound + delay - ui / 2) & (clock_edges < bound + delay + ui / 2)]
        counts.append(owned.size)
        good.append(owned.size == 1 and abs(owned[0] - bound - delay) <= window)
    return np.array(counts), np.array(good)


def first_good_bit(good):
    """First bit (from 1) from which every bit is good, or None when the last bit is bad."""
    good = np.asarray(good, dtype=bool)
    if good.size == 0:
        raise ValueError("no bits were checked")
    bad = np.nonzero(~good)[0]
    if bad.size == 0:
        return 1
    if bad[-1] == good.size - 1:
        return None
    return int(bad[-1]) + 2


def added_lost(counts):
    """Clock edges added and lost over every bit, against exactly one a bit."""
    return edges.edge_errors(counts, 0)


def settled_delay(data_edges, clock_edges, ui):
    """Median delay from each data edge to the clock edge that it launches.

    That edge comes through the ring cells after c1, the dcc and the clkbuf, about one UI after the data edge,
    so the first clock edge from half a UI after each data edge is taken, and the median must fall below one
    and a half UI.
    """
    data_edges = np.asarray(data_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if data_edges.ndim != 1 or data_edges.size == 0 or not np.all(np.isfinite(data_edges)):
        raise ValueError("no data edges")
    if clock_edges.ndim != 1 or np.any(np.diff(clock_edges) <= 0) or not np.all(np.isfinite(clock_edges)):
        raise ValueError("clock edges must be finite and increasing")
    index = np.searchsorted(clock_edges, data_edges + ui / 2, side="left")
    if index.size == 0 or index[-1] >= clock_edges.size:
        raise ValueError("a data edge has no clock edge after it")
    delay = float(np.median(clock_edges[index] - data_edges))
    if not delay < 1.5 * ui:
        raise ValueError(f"the settled delay {delay / ui:.3f} UI is past one and a half UI")
    return delay


def first_edge_delay(data_edges, clock_edges, ui, settled):
    """d of the first data edge in UI: the delay to the first clock edge from half a UI before its settled
    place, less the whole UIs of the settled delay, so a settled edge reads as gvco_ddj's d. A lost first edge
    reads a UI later."""
    data_edges = np.asarray(data_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if data_edges.size == 0:
        raise ValueError("no data edges")
    if not 0 < settled < 1.5 * ui:
        raise ValueError(f"settled delay {settled!r} outside zero to one and a half UI")
    index = np.searchsorted(clock_edges, data_edges[0] + settled - ui / 2, side="left")
    if index >= clock_edges.size:
        raise ValueError("the first data edge has no clock edge after it")
    return float((clock_edges[index] - data_edges[0]) / ui - np.floor(settled / ui))


def worst_first_good_bit(values):
    """Latest first good bit, None (never good) being the worst."""
    values = list(values)
    if not values:
        raise ValueError("no first good bit to compare")
    if any(value is not None and (isinstance(value, bool) or not isinstance(value, (int, np.integer))
                                  or value < 1) for value in values):
        raise ValueError(f"first good bits must be whole numbers from 1 or None: {values!r}")
    return None if None in values else int(max(values))


def smallest(values):
    """Smallest of finite values."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("smallest needs finite values")
    return float(values.min())
