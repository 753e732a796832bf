import numpy as np

from pathgate.wave import crossings


def eye_width(time, value, ui, start, stop, level=0.0, minimum_crossings=16):
    """Horizontal eye opening at level, in UI, from the crossings between start and stop.

    The crossing times are folded onto one UI and the opening is the widest gap between them on that circle,
    so no clock phase has to be assumed.
    """
    times = crossings(time, value, level)
    times = times[(times >= start) & (times <= stop)]
    if len(times) < minimum_crossings:
        raise ValueError(f"only {len(times)} crossings in the window, {minimum_crossings} needed")
    phases = np.sort(np.mod(times, ui) / ui)
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1.0]]))
    return float(gaps.max())


def eye_centre(time, value, ui, start, stop, level=0.0, minimum_crossings=16):
    """Phase of the middle of the eye within one UI, as a fraction of the UI."""
    times = crossings(time, value, level)
    times = times[(times >= start) & (times <= stop)]
    if len(times) < minimum_crossings:
        raise ValueError(f"only {len(times)} crossings in the window, {minimum_crossings} needed")
    phases = np.sort(np.mod(times, ui) / ui)
    extended = np.concatenate([phases, [phases[0] + 1.0]])
    widest = int(np.argmax(np.diff(extended)))
    return float(np.mod((extended[widest] + extended[widest + 1]) / 2, 1.0))
