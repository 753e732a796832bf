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


def run_lengths(data_edges, ui, longest):
    """UIs since the data edge before each one, at most longest; the first edge counts as longest."""
    data_edges = np.asarray(data_edges, dtype=float)
    if data_edges.size < 2 or np.any(np.diff(data_edges) <= 0):
        raise ValueError("data edges must increase, two or more")
    return np.concatenate([[longest], np.clip(np.round(np.diff(data_edges) / ui), 1, longest)]).astype(int)


def realignment_terms(delays, lengths, clock_rising, data_rising, longest):
    """Least-squares fit of each delay as a delay for its run length, plus half a duty term after a rising clock
    edge (less half before a falling one), plus half a skew term after a rising data edge (less half after a
    falling one).

    Returns ({run: delay}, duty, skew). A term that the edges cannot tell apart from the others is dropped and
    returned as None. A run length with no edge raises.
    """
    delays = np.asarray(delays, dtype=float)
    lengths = np.asarray(lengths, dtype=int)
    senses = {"duty": np.asarray(clock_rising, dtype=bool), "skew": np.asarray(data_rising, dtype=bool)}
    if delays.ndim != 1 or any(array.shape != delays.shape for array in [lengths, *senses.values()]):
        raise ValueError("delays, run lengths and senses must be equal rows")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a delay is not finite")
    missing = [run for run in range(1, longest + 1) if not np.any(lengths == run)]
    if missing:
        raise ValueError(f"no data edge after a run of {', '.join(map(str, missing))} UI")
    columns = [(lengths == run).astype(float) for run in range(1, longest + 1)]
    for kept in (["duty", "skew"], ["skew"], ["duty"], []):
        matrix = np.column_stack(columns + [np.where(senses[name], 0.5, -0.5) for name in kept])
        if np.linalg.matrix_rank(matrix) == matrix.shape[1]:
            break
    fit = np.linalg.lstsq(matrix, delays, rcond=None)[0]
    terms = {name: float(value) for name, value in zip(kept, fit[longest:])}
    table = {run: float(fit[run - 1]) for run in range(1, longest + 1)}
    return table, terms.get("duty"), terms.get("skew")
