import numpy as np


def read_ac(path, names):
    """Complex vectors of an ngspice wrdata file written after an ac analysis, 'freq' first.

    wrdata writes frequency, real part and imaginary part for every vector, so n vectors give 3n columns.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable wrdata file ({error})") from None
    if table.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two frequency points")
    if table.shape[1] != 3 * len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns for {len(names)} complex vectors")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequency is not increasing")
    vectors = {"freq": freq}
    for index, name in enumerate(names):
        vectors[name] = table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
    return vectors


def differential_s21(out_p, out_n, source=1.0):
    """Differential transfer between 50 ohm legs, from the open-circuit differential source voltage.

    The wave launched into a matched port is half the open-circuit source, hence the factor 2.
    """
    if source == 0:
        raise ValueError("source voltage must not be zero")
    return 2 * (np.asarray(out_p) - np.asarray(out_n)) / source


def _check_spectrum(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.size < 2 or values.shape != freq.shape:
        raise ValueError("frequency and values must be equal arrays of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError("frequency or values are not finite")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency is not increasing")
    return freq, values


def magnitude_db(freq, values, at):
    """20 log10 of the magnitude at frequency at, interpolated linearly in magnitude."""
    freq, values = _check_spectrum(freq, values)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at} Hz lies outside {freq[0]} to {freq[-1]} Hz")
    magnitude = np.interp(at, freq, np.abs(values))
    if magnitude <= 0:
        raise ValueError(f"zero magnitude at {at} Hz")
    return float(20 * np.log10(magnitude))


def loss_db(freq, s21, at):
    """Insertion loss in dB, positive for a lossy channel."""
    return -magnitude_db(freq, s21, at)


def group_delay(freq, s21, low, high):
    """Mean group delay between low and high, from a straight-line fit to the unwrapped phase."""
    freq, s21 = _check_spectrum(freq, s21)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 2:
        raise ValueError(f"fewer than two points between {low} and {high} Hz")
    phase = np.unwrap(np.angle(s21))[band]
    slope = np.polyfit(2 * np.pi * freq[band], phase, 1)[0]
    return float(-slope)


def trapezoid_spectrum(freq, width, edge, centre, amplitude=1.0):
    """Fourier transform (V s) of a trapezoidal pulse.

    width is taken between the 50 % points, edge is the 0-100 % ramp time and centre the middle of the pulse.
    """
    if width <= 0 or edge < 0 or edge > width:
        raise ValueError("the pulse needs 0 <= edge <= width and a positive width")
    freq = np.asarray(freq, dtype=float)
    shape = width * np.sinc(freq * width) * np.sinc(freq * edge)
    return amplitude * shape * np.exp(-2j * np.pi * freq * centre)


def pulse_response(freq, s21, time, width, edge, centre, amplitude=1.0, step=0.25e-12):
    """Output voltage at a matched port for a trapezoidal source pulse, by inverse FFT of S21.

    freq must be a uniform grid that starts at 0 Hz, and amplitude is the open-circuit source voltage.
    The response is periodic in 1 / (frequency step), so time must lie within that window.
    """
    freq, s21 = _check_spectrum(freq, s21)
    spacing = np.diff(freq)
    resolution = spacing[0]
    if freq[0] != 0 or np.max(np.abs(spacing - resolution)) > 1e-6 * resolution:
        raise ValueError("S21 must be given on a uniform frequency grid from 0 Hz")
    time = np.asarray(time, dtype=float)
    if time.size == 0 or np.min(time) < 0 or np.max(time) >= 1 / resolution:
        raise ValueError("time must lie within one period of the frequency grid")

    spectrum = s21 * trapezoid_spectrum(freq, width, edge, centre, amplitude) / 2
    points = max(2 * (freq.size - 1), int(np.ceil(1 / (resolution * step))))
    wave = np.fft.irfft(spectrum, n=points) * points * resolution
    grid = np.arange(points) / (points * resolution)
    return np.interp(time, grid, wave)


def pulse_error_pct(expected, simulated):
    """Largest deviation of simulated from expected, in percent of the expected peak."""
    expected = np.asarray(expected, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    if expected.shape != simulated.shape or expected.size == 0:
        raise ValueError("expected and simulated must be equal, non-empty arrays")
    if not (np.all(np.isfinite(expected)) and np.all(np.isfinite(simulated))):
        raise ValueError("pulse values are not finite")
    peak = np.max(np.abs(expected))
    if peak == 0:
        raise ValueError("expected pulse is zero")
    return float(100 * np.max(np.abs(simulated - expected)) / peak)
