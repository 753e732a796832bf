import math

import numpy as np


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, value


def bracketing_bands(ends, target):
    """Bands whose frequencies at dac 0 and 63 lie on both sides of target; ends maps band to (f0, f63)."""
    return [band for band, (low, high) in sorted(ends.items()) if min(low, high) <= target <= max(low, high)]


def interpolated_dac(at_zero, at_top, target):
    """The dac code that puts a straight line between the band's ends nearest target."""
    if at_zero == at_top:
        raise ValueError("the band does not tune")
    return int(np.clip(round(63 * (at_zero - target) / (at_zero - at_top)), 0, 63))


def after_start(time, value, start):
    """The waveform from start on, with time counted from start and the value at start taken off."""
    time, value = _series(time, value)
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.4g} s lies outside the record")
    base = float(np.interp(start, time, value))
    keep = time > start
    return np.concatenate([[0.0], time[keep] - start]), np.concatenate([[0.0], value[keep] - base])


def low_frequency_gain(freq, response):
    """Magnitude of the lowest-frequency point of a complex response."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.size < 2 or freq.shape != response.shape or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must increase and match the response")
    return float(abs(response[0]))


def bandwidth(freq, response):
    """First frequency where the magnitude falls 3 dB below its lowest-frequency value, interpolated in log f."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response))
    reference = low_frequency_gain(freq, response)
    below = np.nonzero(magnitude < reference / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the response does not fall 3 dB within the sweep")
    index = below[0]
    level = 20 * np.log10(reference / math.sqrt(2))
    upper, lower = 20 * np.log10(magnitude[index - 1]), 20 * np.log10(magnitude[index])
    share = (upper - level) / (upper - lower)
    return float(np.exp(np.log(freq[index - 1]) + share * np.log(freq[index] / freq[index - 1])))


def limited_swing(sweep_output):
    """Peak differential output (half the peak-to-peak) of a DC transfer sweep that reaches both limits."""
    output = np.asarray(sweep_output, dtype=float)
    if output.size < 3 or not np.all(np.isfinite(output)):
        raise ValueError("the sweep needs three finite points or more")
    ends = abs(output[-1] - output[0])
    if ends < 0.9 * np.ptp(output):
        raise ValueError("the sweep's ends are not its limits")
    return float(np.ptp(output) / 2)


def mean_delay(start_edges, end_edges):
    """Mean delay from each start edge to the first end edge after it."""
    start_edges = np.asarray(start_edges, dtype=float)
    end_edges = np.asarray(end_edges, dtype=float)
    if start_edges.size == 0 or end_edges.size == 0:
        raise ValueError("no edges")
    following = np.searchsorted(end_edges, start_edges, side="right")
    if following[-1] >= end_edges.size:
        raise ValueError("a start edge has no end edge after it")
    return float(np.mean(end_edges[following] - start_edges))


def offset_pct(main_hz, replica_hz):
    """Main ring over replica, in %."""
    if replica_hz <= 0 or main_hz <= 0:
        raise ValueError("frequencies must be positive")
    return 100 * (main_hz / replica_hz - 1)


def temperature_pct_per_k(hot_hz, base_hz, kelvin):
    """Relative frequency change per kelvin, in %/K."""
    if kelvin == 0 or base_hz <= 0:
        raise ValueError("needs a temperature step and a positive base frequency")
    return 100 * (hot_hz / base_hz - 1) / kelvin


def worst_error_pct(frequencies, target):
    """Largest magnitude of the error from target over the frequencies, in %."""
    frequencies = np.asarray(list(frequencies), dtype=float)
    if frequencies.size == 0 or np.any(frequencies <= 0) or not np.all(np.isfinite(frequencies)):
        raise ValueError("needs positive frequencies")
    return float(np.max(np.abs(100 * (frequencies / target - 1))))


def hat_weights(positions, knots):
    """Weights of straight-line interpolation between the knots at each position, held at the end knots outside
    them: one row a position, one column a knot."""
    positions = np.asarray(positions, dtype=float)
    knots = np.asarray(knots, dtype=float)
    if knots.ndim != 1 or knots.size < 2 or np.any(np.diff(knots) <= 0):
        raise ValueError("knots must increase, two or more")
    if positions.ndim != 1 or not np.all(np.isfinite(positions)):
        raise ValueError("positions must be one finite row")
    clipped = np.clip(positions, knots[0], knots[-1])
    segment = np.clip(np.searchsorted(knots, clipped, side="right") - 1, 0, knots.size - 2)
    share = (clipped - knots[segment]) / (knots[segment + 1] - knots[segment])
    weights = np.zeros((positions.size, knots.size))
    rows = np.arange(positions.size)
    weights[rows, segment] = 1 - share
    weights[rows, segment + 1] += share
    return weights


# edges' worth of weight that a knot needs to be fitted
MIN_KNOT_SUPPORT = 0.3


def _supported(weights, what, knots):
    unsupported = [f"{knot:g}" for knot, total in zip(knots, weights.sum(axis=0)) if total < MIN_KNOT_SUPPORT]
    if unsupported:
        raise ValueError(f"no {what} near {', '.join(unsupported)}")


def match_delay_terms(delays, intervals, data_rising, knots):
    """Least-squares fit of match_delay's delay as a straight-line curve of the interval since the data edge
    before (values at the knots), plus half a skew term after a rising data edge (less half after a falling one).

    Returns (values at the knots, skew). A knot with no interval near it raises.
    """
    delays = np.asarray(delays, dtype=float)
    rising = np.asarray(data_rising, dtype=bool)
    weights = hat_weights(intervals, knots)
    if delays.ndim != 1 or delays.size != weights.shape[0] or rising.shape != delays.shape:
        raise ValueError("delays, intervals and senses must be equal rows")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a delay is not finite")
    _supported(weights, "interval", knots)
    if rising.all() or not rising.any():
        raise ValueError("the skew needs both senses of data edge")
    matrix = np.column_stack([weights, np.where(rising, 0.5, -0.5)])
    fit = np.linalg.lstsq(matrix, delays, rcond=None)[0]
    return fit[:-1], float(fit[-1])


OUTLIER_SPREAD = 6


def end_knots_held(weights, kept, free):
    """Phase columns of the fit. An end knot that no kept edge reaches is held at its inner neighbour's value,
    its weight added to the neighbour's, because the stimulus need not reach the ends of the phase range at
    every corner. Returns (columns, knots fitted, {held end knot: inner knot})."""
    support = weights[kept].sum(axis=0)
    held = {}
    for end, inner in ((free[0], free[0] + 1), (free[-1], free[-1] - 1)):
        if support[end] < MIN_KNOT_SUPPORT and inner in free and support[inner] >= MIN_KNOT_SUPPORT:
            held[end] = inner
    weights = weights.copy()
    for end, inner in held.items():
        weights[:, inner] += weights[:, end]
    fitted = [index for index in free if index not in held]
    return weights[:, fitted], fitted, held


def realignment_phase_terms(data_edges, ring_edges, clock_edges, half, clock_delay, lengths, data_rising,
                            clock_rising, longest, knots, rounds=8):
    """Joint fit of the ring's realignment: the clock edge that a data edge at t moves comes at
    t + D(run) + clock_delay + G(x) +- duty / 2 +- skew / 2, where x is the ring's phase error at the data edge,
    the free-running edge (the ring edge before the moved one, plus half) less the target t + D(run) +- skew / 2.
    G is a straight-line curve through the knots of x with G(0) = 0. The moved ring edge is the first after the
    data edge and after a quarter period before the target.

    data_edges are limamp crossings, ring_edges the ring output's, clock_edges the clock's at the ddff, and
    clock_rising holds the sense of each clock edge. The fit is repeated until the choice of moved edges
    settles. Returns ({run: D}, duty, skew,
    G at the knots, and whether each data edge was kept in the fit).
    """
    data_edges = np.asarray(data_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    clock_rising = np.asarray(clock_rising, dtype=bool)
    lengths = np.asarray(lengths, dtype=int)
    data_rising = np.asarray(data_rising, dtype=bool)
    knots = np.asarray(knots, dtype=float)
    if half <= 0 or not np.isfinite(half):
        raise ValueError("the half period must be positive")
    if 0 not in knots:
        raise ValueError("the knots must hold 0")
    if data_edges.ndim != 1 or lengths.shape != data_edges.shape or data_rising.shape != data_edges.shape:
        raise ValueError("data edges, run lengths and senses must be equal rows")
    for name, times in (("data", data_edges), ("ring", ring_edges), ("clock", clock_edges)):
        if times.size < 2 or not np.all(np.isfinite(times)):
            raise ValueError(f"{name} edges must be finite, two or more")
    if np.any(np.diff(ring_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise ValueError("ring and clock edges must increase")
    if clock_rising.shape != clock_edges.shape:
        raise ValueError("one sense a clock edge")
    missing = [run for run in range(1, longest + 1) if not np.any(lengths == run)]
    if missing:
        raise ValueError(f"no data edge after a run of {', '.join(map(str, missing))} UI")

    # first guess: full realignment onto the first ring edge after each data edge
    first = np.searchsorted(ring_edges, data_edges, side="right")
    if first[-1] >= ring_edges.size:
        raise ValueError("the last data edge has no ring edge after it")
    delay = np.array([np.median((ring_edges[first] - data_edges)[lengths == run]) for run in range(1, longest + 1)])
    skew = 0.0
    sense = np.where(data_rising, 0.5, -0.5)
    free = [index for index, knot in enumerate(knots) if knot != 0]
    previous = None
    kept = np.ones(data_edges.size, dtype=bool)
    columns = [(lengths == run).astype(float) for run in range(1, longest + 1)]
    for _ in range(rounds):
        target = data_edges + delay[lengths - 1] + skew * sense
        moved = np.searchsorted(ring_edges, np.maximum(target - half / 2, data_edges), side="right")
        if moved.min() < 1 or moved.max() >= ring_edges.size:
            raise ValueError("a data edge has no ring edge on both sides of its target")
        # the clock edge of a moved ring edge is the one nearest a clock path's delay after it, because an edge
        # moved early can come before the clock edge of the ring edge ahead of it
        following = np.searchsorted(clock_edges, ring_edges[moved] + clock_delay)
        if following.min() < 1 or following.max() >= clock_edges.size:
            raise ValueError("a moved ring edge has no clock edge near it")
        following -= (ring_edges[moved] + clock_delay - clock_edges[following - 1]
                      < clock_edges[following] - ring_edges[moved] - clock_delay)
        phase = ring_edges[moved - 1] + half - target
        duty_sense = np.where(clock_rising[following], 0.5, -0.5)
        weights, fitted, held = end_knots_held(hat_weights(phase, knots), kept, free)
        matrix = np.column_stack(columns + [duty_sense, sense, weights])
        delays = clock_edges[following] - data_edges
        if np.linalg.matrix_rank(matrix[kept]) < matrix.shape[1]:
            raise ValueError("the edges can't tell the run lengths, duty, skew and phase terms apart")
        fit = np.linalg.lstsq(matrix[kept], delays[kept], rcond=None)[0]
        delay = fit[:longest] - clock_delay
        duty, skew = float(fit[longest]), float(fit[longest + 1])
        response = np.zeros(knots.size)
        response[fitted] = fit[longest + 2:]
        for end, inner in held.items():
            response[end] = response[inner]

        # an edge whose ring slipped a cycle lies far off the fit, and is left out of the next round
        residual = np.abs(delays - matrix @ fit)
        settled = residual <= OUTLIER_SPREAD * np.median(residual[kept])
        if previous is not None and np.array_equal(previous, moved) and np.array_equal(settled, kept):
            break
        previous, kept = moved, settled
    table = {run: float(delay[run - 1]) for run in range(1, longest + 1)}
    return table, duty, skew, response, kept


def trim_pct_per_code(middle_hz, far_hz, far_code, middle_code=32):
    """Main ring frequency change a trim code, in % of the middle code's, signed as the code moves it."""
    if far_code == middle_code:
        raise ValueError("the two trim codes are the same")
    if not (middle_hz > 0 and far_hz > 0 and math.isfinite(middle_hz) and math.isfinite(far_hz)):
        raise ValueError("a ring frequency is not a positive number")
    return 100 * (far_hz / middle_hz - 1) / (far_code - middle_code)


def delay_per_code(low_edges, high_edges, low_code, high_code, reach, spread):
    """Delay change a trim code between two copies of a block on one input, from their output edges, and the
    shift of every edge pair.

    The edges are paired in order. Every shift must lie within reach, and the shifts within spread of each
    other, so a lost or added edge fails rather than pairing the wrong edges. The change a code is the median
    shift over the codes between the copies, because the shift depends on the interval before the edge and
    the median follows the edges of the common intervals rather than a few narrow pulses.
    """
    low_edges = np.asarray(low_edges, dtype=float)
    high_edges = np.asarray(high_edges, dtype=float)
    if high_code == low_code:
        raise ValueError("the two trim codes are the same")
    if low_edges.size < 4 or low_edges.size != high_edges.size:
        raise ValueError(f"{low_edges.size} and {high_edges.size} output edges: the copies do not pair")
    shift = high_edges - low_edges
    if np.any(np.diff(low_edges) <= 0) or np.any(np.diff(high_edges) <= 0):
        raise ValueError("output edges must increase")
    if np.any(np.abs(shift) > reach) or np.ptp(shift) > spread:
        raise ValueError(f"the copies' edges move by {1e12 * shift.min():.1f} to {1e12 * shift.max():.1f} ps:"
                         " an edge is lost or added")
    return float(np.median(shift)) / (high_code - low_code), shift
