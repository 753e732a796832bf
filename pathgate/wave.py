import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as a dict of arrays, 'time' first.

    wrdata writes a (time, value) pair for every vector, so a file of n vectors has 2n columns.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable wrdata file ({error})") from None
    if table.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if table.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def crossings(time, value, level=0.0, direction=0):
    """Times where value crosses level, linearly interpolated.

    direction +1 keeps rising crossings, -1 falling ones, 0 both.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal arrays of two points or more")
    above = value > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction > 0:
        index = index[rising]
    elif direction < 0:
        index = index[~rising]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)
