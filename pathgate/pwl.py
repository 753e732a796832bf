import numpy as np

UI = 62.5e-12
EDGE = 25e-12

# open-circuit swing behind 50 ohm legs that gives 800 mVppd at a matched pad
SOURCE_SWING = 1.6


def _check_bits(bits):
    try:
        bits = np.asarray(bits)
    except (TypeError, ValueError):
        raise ValueError("bits must be a sequence of 0 and 1") from None
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty one-dimensional sequence")
    if bits.dtype.kind not in "biu" or np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must hold only 0 and 1")
    return bits.astype(int)


def waveform(bits, ui=UI, edge=EDGE, amplitude=SOURCE_SWING, offset=0.0, idle_time=0.0, idle_level=0.0,
             hold=1.0, shifts=None):
    """Corner points (time, p, n) of a differential NRZ waveform.

    p - n swings between -amplitude / 2 (bit 0) and +amplitude / 2 (bit 1) about offset. Every edge takes
    edge seconds, 0 to 100 %, and its 50 % point falls on a bit boundary. With idle_time > 0 the waveform
    first holds the differential level idle_level and bit 0 starts at idle_time. The last bit is held until
    hold seconds, because ngspice's filesource drops to 0 V after its last point. shifts, one a bit in seconds,
    moves the edge at the start of each bit off its boundary.
    """
    bits = _check_bits(bits)
    shifts = np.zeros(bits.size) if shifts is None else np.asarray(shifts, dtype=float)
    if shifts.shape != bits.shape or not np.all(np.isfinite(shifts)):
        raise ValueError("shifts must be finite, one a bit")
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} s must be positive and shorter than the UI {ui} s")
    if amplitude <= 0:
        raise ValueError("amplitude must be positive")
    if idle_time < 0 or 0 < idle_time < edge:
        raise ValueError(f"idle time must be 0 or at least one edge ({edge} s)")
    if abs(idle_level) > amplitude / 2:
        raise ValueError("idle level lies outside the swing")
    end = idle_time + bits.size * ui
    if hold <= end:
        raise ValueError(f"hold {hold} s must come after the last bit ends at {end} s")

    levels = (bits - 0.5) * amplitude
    if idle_time > 0:
        starts = np.concatenate(([0.0], idle_time + ui * np.arange(bits.size) + shifts))
        levels = np.concatenate(([idle_level], levels))
    else:
        starts = ui * np.arange(bits.size) + shifts
    if np.any(np.diff(starts[np.concatenate(([True], levels[1:] != levels[:-1]))]) <= edge):
        raise ValueError("shifted edges overlap")

    time = [0.0]
    value = [levels[0]]
    for start, before, after in zip(starts[1:], levels[:-1], levels[1:]):
        if after != before:
            time += [start - edge / 2, start + edge / 2]
            value += [before, after]
    time.append(hold)
    value.append(levels[-1])

    time = np.array(time)
    value = np.array(value)
    return time, offset + value / 2, offset - value / 2


def write_pwl(path, bits, **options):
    """Write the waveform of bits as a three-column file (time, p, n) for an ngspice filesource."""
    time, p, n = waveform(bits, **options)
    with open(path, "w") as handle:
        for row in zip(time, p, n):
            handle.write("%.9e %.9e %.9e\n" % row)
    return time, p, n
