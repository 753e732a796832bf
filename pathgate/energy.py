import numpy as np


def mean_current(time, current, start, stop):
    """Time average of a current between start and stop, trapezoidal."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the averaging window lies outside the record")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (stop - start))


def energy_per_bit(supplies, bit_rate):
    """Energy per bit in pJ, total and by name, from {name: (volts, mean amps drawn)}."""
    if not supplies or bit_rate <= 0:
        raise ValueError("supplies and a positive bit rate are needed")
    shares = {}
    for name, (volts, amps) in supplies.items():
        if volts <= 0 or amps < 0:
            raise ValueError(f"{name}: supply {volts} V drawing {amps} A is not a load")
        shares[name] = volts * amps / bit_rate * 1e12
    return sum(shares.values()), shares
