from pathgate.wave import crossings


# the pushes begin here, so a node that moves before this time was not at its operating point
KICK_START = 20e-12


def kicks(pair):
    """A short push on one node of each ring of the gvco_pair instance, because an initial condition there
    stops the operating point."""
    return [f"ikick {pair}.c1p 0 pulse(0 0.3m {KICK_START:g} 10p 10p 30p 1)",
            f"ikickr {pair}.rc1p 0 pulse(0 0.3m {KICK_START:g} 10p 10p 30p 1)"]


def frequency(time, value, start):
    """Mean frequency from the rising crossings after start."""
    return frequency_between(time, value, start, float("inf"))


def frequency_between(time, value, start, stop):
    """Mean frequency from the rising crossings between start and stop."""
    rising = crossings(time, value, 0.0, direction=1)
    rising = rising[(rising > start) & (rising < stop)]
    if len(rising) < 4:
        raise ValueError(f"only {len(rising)} clock periods after {start:.3g} s: the ring is not running")
    return (len(rising) - 1) / (rising[-1] - rising[0])
