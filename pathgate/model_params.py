import math
import pathlib

import numpy as np

HEADER = "pathgate_model 1"
DAC_CODES = (0, 16, 32, 48, 63)
BANDS = 4
CODES = 8
RUNS = 8
# match_delay's delay is given at these intervals since the data edge before, the ring's phase response at these
# phase errors
INTERVAL_KNOTS_UI = (0.5, 1, 2, 3, 4, 5, 6, 7, 8)
PHASE_KNOTS_UI = (-0.5, -0.25, 0.0, 0.25, 0.5)
TRIM_MIDDLE = 32
TRIM_CODES = 64
D_TRIM_CODES = range(-16, 16)
UI = 62.5e-12
STEP = 1e-12

CHANNEL_TABLES = [f"channel_{channel}_{lane}" for channel in ("long", "short")
                  for lane in ("victim", "fext_a", "fext_b")]
CTLE_TABLES = [f"ctle_code{code}_step" for code in range(CODES)]
SCALARS = [
    "limamp_gain", "limamp_swing_v", "limamp_bandwidth_ghz", "match_delay_skew_ps", "match_delay_trim_ps_per_code",
    "sampler_offset_v",
    "sampler_setup_ps", "sampler_hold_ps", "osc_trim_pct_per_code", "osc_temp_pct_per_k", "osc_offset_pct",
    "osc_offset_scale_per_k", "clock_delay_ps", "clock_duty_ps", "osc_skew_ps",
]
# name: (fewest values, most values)
COUNTS = {name: (64, 8192) for name in CHANNEL_TABLES}
COUNTS |= {name: (16, 2048) for name in CTLE_TABLES}
COUNTS |= {name: (1, 1) for name in SCALARS}
COUNTS |= {"osc_dac_codes": (5, 5), "osc_realign_ps": (RUNS, RUNS),
           "osc_phase_ps": (len(PHASE_KNOTS_UI),) * 2, "match_delay_ps": (len(INTERVAL_KNOTS_UI),) * 2}
COUNTS |= {f"osc_band{band}_ghz": (2, 5) for band in range(BANDS)}
ORDER = (["osc_dac_codes"] + [f"osc_band{band}_ghz" for band in range(BANDS)] + SCALARS
         + ["osc_realign_ps", "osc_phase_ps", "match_delay_ps"]
         + CTLE_TABLES + CHANNEL_TABLES)


def _check_values(name, values):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.ndim != 1:
        raise ValueError(f"{name}: values must form one row")
    low, high = COUNTS[name]
    if not low <= values.size <= high:
        raise ValueError(f"{name}: {values.size} values, {low} to {high} expected")
    if name.startswith("osc_band") and values.size not in (2, 5):
        raise ValueError(f"{name}: a band is given at dac 0 and 63, or at dac {', '.join(map(str, DAC_CODES))}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: a value is not finite")
    return values


def write_parameters(path, parameters):
    """Writes the model's parameter file. parameters maps every name in ORDER to a number or a row of numbers."""
    missing = [name for name in ORDER if name not in parameters]
    unknown = [name for name in parameters if name not in COUNTS]
    if missing or unknown:
        raise ValueError(f"parameters missing: {missing}, unknown: {unknown}")
    if list(np.atleast_1d(parameters["osc_dac_codes"])) != list(DAC_CODES):
        raise ValueError(f"osc_dac_codes must be {DAC_CODES}")
    lines = [HEADER]
    for name in ORDER:
        values = _check_values(name, parameters[name])
        lines.append(f"{name} {values.size}")
        for start in range(0, values.size, 8):
            lines.append(" ".join(f"{value:.9g}" for value in values[start:start + 8]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The parameter file as a dict of numpy rows; raises ValueError on a missing, unknown or garbled entry."""
    try:
        tokens = pathlib.Path(path).read_text().split()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if " ".join(tokens[:2]) != HEADER:
        raise ValueError(f"{path}: not a '{HEADER}' parameter file")
    parameters = {}
    position = 2
    while position < len(tokens):
        name = tokens[position]
        if name not in COUNTS:
            raise ValueError(f"{path}: unknown parameter {name}")
        if name in parameters:
            raise ValueError(f"{path}: {name} given twice")
        try:
            count = int(tokens[position + 1])
            values = [float(token) for token in tokens[position + 2:position + 2 + count]]
        except (IndexError, ValueError):
            raise ValueError(f"{path}: garbled entry {name}") from None
        if len(values) != count:
            raise ValueError(f"{path}: {name} is short of values")
        parameters[name] = _check_values(name, values)
        position += 2 + count
    missing = [name for name in ORDER if name not in parameters]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return parameters


def resample(time, value, length, start=0.0):
    """Samples of a waveform every 1 ps from start, held at its last value past its end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must increase and match the values")
    grid = start + STEP * np.arange(length)
    return np.interp(grid, time, value, left=value[0], right=value[-1])


def parameters_from_results(results):
    """Model parameters from the block simulations.

    results holds: "pulse" {(channel, lane): (time, volts at the pads for one UI of the driver)}, "ctle_step"
    {code: (time, differential output, input step in volts)}, "replica_hz" {band: {dac: Hz}}, "realign_s" {run:
    seconds from the limamp crossing to the ring output crossing} for runs 1 to 8 (8 standing for 8 or more),
    "osc_phase_ps" (the ring's phase response at PHASE_KNOTS_UI), "match_delay_ps" (match_delay's delay at
    INTERVAL_KNOTS_UI) and the scalars of SCALARS, all in the file's own units. Pulses start at the driver's first
    bit edge.
    """
    parameters = {name: results[name] for name in SCALARS + ["osc_phase_ps", "match_delay_ps"]}
    parameters["osc_dac_codes"] = list(DAC_CODES)
    for (channel, lane), (time, value) in results["pulse"].items():
        parameters[f"channel_{channel}_{lane}"] = resample(time, value, int(round((time[-1] - time[0]) / STEP)),
                                                          start=time[0])
    for code, (time, value, step) in results["ctle_step"].items():
        if step == 0:
            raise ValueError(f"ctle code {code}: zero input step")
        length = min(2048, int(round((time[-1] - time[0]) / STEP)))
        parameters[f"ctle_code{code}_step"] = resample(time, np.asarray(value) - value[0], length, time[0]) / step
    for band in range(BANDS):
        points = results["replica_hz"][band]
        codes = DAC_CODES if all(code in points for code in DAC_CODES) else (0, 63)
        parameters[f"osc_band{band}_ghz"] = [points[code] / 1e9 for code in codes]
    parameters["osc_realign_ps"] = [results["realign_s"][run] * 1e12 for run in range(1, RUNS + 1)]
    return parameters


def delays_by_run(data_edges, clock_edges, ui=UI, runs=RUNS):
    """Mean delay from each data edge to the next clock edge, by the UIs since the data edge before it.

    Runs of runs UIs or more are pooled under runs; the first data edge counts as such a run. A run length with
    no data edge raises, so a table is never filled by guesswork.
    """
    data_edges = np.asarray(data_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if data_edges.size < 2 or np.any(np.diff(data_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise ValueError("data and clock edges must increase, with two data edges or more")
    following = np.searchsorted(clock_edges, data_edges, side="right")
    if following[-1] >= clock_edges.size:
        raise ValueError("a data edge has no clock edge after it")
    delays = clock_edges[following] - data_edges
    lengths = np.concatenate([[runs], np.clip(np.round(np.diff(data_edges) / ui), 1, runs)]).astype(int)
    table = {}
    for run in range(1, runs + 1):
        if not np.any(lengths == run):
            raise ValueError(f"no data edge after a run of {run} UI")
        table[run] = float(np.mean(delays[lengths == run]))
    return table


def _end_tangent(near_width, far_width, near_slope, far_slope):
    tangent = ((2 * near_width + far_width) * near_slope - near_width * far_slope) / (near_width + far_width)
    if tangent * near_slope <= 0:
        return 0.0
    if near_slope * far_slope < 0 and abs(tangent) > 3 * abs(near_slope):
        return 3 * near_slope
    return tangent


def pchip(known_x, known_y, at):
    """Monotone piecewise-cubic Hermite interpolation (Fritsch and Carlson), as the model's oscillator uses it."""
    known_x = np.asarray(known_x, dtype=float)
    known_y = np.asarray(known_y, dtype=float)
    if known_x.size < 3 or known_x.shape != known_y.shape or np.any(np.diff(known_x) <= 0):
        raise ValueError("pchip needs three or more points with increasing x")
    width = np.diff(known_x)
    slope = np.diff(known_y) / width
    tangent = np.zeros(known_x.size)
    for point in range(1, known_x.size - 1):
        if slope[point - 1] * slope[point] > 0:
            left = 2 * width[point] + width[point - 1]
            right = width[point] + 2 * width[point - 1]
            tangent[point] = (left + right) / (left / slope[point - 1] + right / slope[point])
    tangent[0] = _end_tangent(width[0], width[1], slope[0], slope[1])
    tangent[-1] = _end_tangent(width[-1], width[-2], slope[-1], slope[-2])

    at = np.asarray(at, dtype=float)
    segment = np.clip(np.searchsorted(known_x, at, side="left") - 1, 0, known_x.size - 2)
    position = (at - known_x[segment]) / width[segment]
    h00 = (1 + 2 * position) * (1 - position) ** 2
    h10 = position * (1 - position) ** 2
    h01 = position ** 2 * (3 - 2 * position)
    h11 = position ** 2 * (position - 1)
    return (h00 * known_y[segment] + h10 * width[segment] * tangent[segment]
            + h01 * known_y[segment + 1] + h11 * width[segment] * tangent[segment + 1])


def replica_hz(parameters, band, dac, dtemp=0.0):
    points = parameters[f"osc_band{band}_ghz"]
    if points.size == 2:
        ghz = points[0] + (points[1] - points[0]) * dac / 63
    else:
        ghz = pchip(DAC_CODES, points, dac)
    return 1e9 * ghz * (1 + parameters["osc_temp_pct_per_k"][0] * dtemp / 100)


def main_hz(parameters, band, dac, trim, dtemp=0.0):
    offset = parameters["osc_offset_pct"][0] * (1 + parameters["osc_offset_scale_per_k"][0] * dtemp)
    trim_gain = parameters["osc_trim_pct_per_code"][0] * (trim - TRIM_MIDDLE)
    return replica_hz(parameters, band, dac, dtemp) * (1 + offset / 100) * (1 + trim_gain / 100)


def nearest_codes(parameters, target=8e9):
    """Band and dac that put the replica nearest the target, then the trim that puts the main ring nearest it."""
    band, dac = min(((band, dac) for band in range(BANDS) for dac in range(64)),
                    key=lambda code: abs(math.log(replica_hz(parameters, *code) / target)))
    trim = min(range(TRIM_CODES), key=lambda code: abs(math.log(main_hz(parameters, band, dac, code) / target)))
    return {"band": band, "dac": dac, "trim": trim}
