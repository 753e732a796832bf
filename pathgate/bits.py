import numpy as np

from pathgate.wave import crossings


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape[-1:] or time.size < 2:
        raise ValueError("time and value must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
    return time, value


def decode_nrz(time, value, period, level=0.5):
    """Bits of an NRZ waveform and the times of their centres.

    The bit grid is set by the first crossing of level, and every other crossing must fall within a tenth of a
    period of that grid. Only bits whose whole period lies inside the record are returned.
    """
    time, value = _checked(time, value)
    edges = crossings(time, value, level)
    if edges.size == 0:
        raise ValueError("the waveform never crosses the threshold")
    slip = (edges - edges[0]) / period
    if np.any(np.abs(slip - np.round(slip)) > 0.1):
        raise ValueError("an edge lies off the bit grid")
    boundary = edges[0] - np.floor((edges[0] - time[0]) / period) * period
    count = int(np.floor((time[-1] - boundary) / period + 1e-9))
    if count < 1:
        raise ValueError("the record holds no whole bit")
    centres = boundary + (np.arange(count) + 0.5) * period
    bits = (np.interp(centres, time, value) > level).astype(int)
    return bits, centres


def logic_levels(value, supply, margin=0.3):
    """1 above (1 - margin) x supply, 0 below margin x supply, and -1 for a level in between."""
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)):
        raise ValueError("a sample is not finite")
    levels = np.full(value.shape, -1, dtype=int)
    levels[value < margin * supply] = 0
    levels[value > (1 - margin) * supply] = 1
    return levels


def capture_words(time, outputs, clock, supply, after=0.0):
    """Words held on the outputs at each rising edge of clock later than after.

    outputs is a sequence of waveforms, the oldest bit first. Returns the edge times and an array of words
    (one row per edge) of 0, 1 or -1 for an output that sits between the rails.
    """
    time, clock = _checked(time, clock)
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or outputs.shape[1] != time.size:
        raise ValueError("each output must have one sample per time point")
    edges = crossings(time, clock, supply / 2, direction=1)
    edges = edges[edges > after]
    if edges.size == 0:
        raise ValueError("the word clock has no rising edge after the settling time")
    samples = np.array([np.interp(edges, time, output) for output in outputs]).T
    return edges, logic_levels(samples, supply)


def word_positions(edges, centres, width=8):
    """Index of the last bit centre before the first word edge, then one word width further for each later edge.

    The word clock must run at exactly one edge every width bits, within a quarter of a bit.
    """
    edges = np.asarray(edges, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if edges.size == 0 or centres.size < 2:
        raise ValueError("no word edges or too few bits")
    period = np.median(np.diff(centres))
    spacing = np.diff(edges) / period
    if np.any(np.abs(spacing - width) > 0.25):
        raise ValueError("the word clock does not run at one edge every %d bits" % width)
    first = int(np.searchsorted(centres, edges[0])) - 1
    if first < 0:
        raise ValueError("the first word edge comes before the first bit")
    return first + width * np.arange(edges.size)


def compare_words(sent, words, newest, start=0, latencies=range(8)):
    """Errors against the sent bits at the latency that fits best.

    Word m holds sent[newest[m] - latency - w + 1 .. newest[m] - latency] with its first element the oldest,
    w being the word width. Only words that lie between sent[start] and the end of sent at every latency tried are
    compared, so each latency is judged on the same words. A bit between the rails (-1) counts as an error.
    Returns errors, bits compared and the latency.
    """
    sent = np.asarray(sent, dtype=int)
    words = np.asarray(words, dtype=int)
    newest = np.asarray(newest, dtype=int)
    latencies = list(latencies)
    if words.ndim != 2 or words.shape[0] != newest.size or not latencies:
        raise ValueError("one newest index is needed for each word, and at least one latency")
    if not np.all(np.isin(sent, (0, 1))) or not np.all(np.isin(words, (-1, 0, 1))):
        raise ValueError("bits must be 0 or 1, and captured bits 0, 1 or -1")
    width = words.shape[1]
    oldest = newest - max(latencies) - width + 1
    usable = (oldest >= start) & (newest - min(latencies) < sent.size)
    if not np.any(usable):
        raise ValueError("no word lies inside the sent bits")
    best = None
    for latency in latencies:
        index = (newest[usable] - latency - width + 1)[:, None] + np.arange(width)
        errors = int(np.count_nonzero(words[usable] != sent[index]))
        if best is None or errors < best[0]:
            best = (errors, latency)
    return best[0], int(np.count_nonzero(usable)) * width, best[1]


def duty_cycle(time, value, level):
    """Percentage of each whole period that value spends above level, from the first to the last rising crossing."""
    time, value = _checked(time, value)
    rising = crossings(time, value, level, direction=1)
    falling = crossings(time, value, level, direction=-1)
    if rising.size < 2:
        raise ValueError("fewer than two rising crossings")
    later = np.searchsorted(falling, rising[:-1])
    if np.any(later >= falling.size) or np.any(falling[np.minimum(later, falling.size - 1)] >= rising[1:]):
        raise ValueError("a period has no falling crossing")
    high = falling[later] - rising[:-1]
    return 100 * np.sum(high) / (rising[-1] - rising[0])
