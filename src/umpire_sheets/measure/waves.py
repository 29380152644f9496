import numpy as np


def crossings(time, values, level, rising):
    """Every time the wave crosses level in the given direction, interpolated linearly."""
    above = values >= level
    if rising:
        at = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        at = np.nonzero(above[:-1] & ~above[1:])[0]
    low, high = values[at], values[at + 1]
    return time[at] + (time[at + 1] - time[at]) * (level - low) / (high - low)


def first_crossing(time, values, level, rising, after=0.0):
    """The first crossing after a time, or None."""
    found = crossings(time, values, level, rising)
    found = found[found >= after]
    return float(found[0]) if len(found) else None


def last_crossing(time, values, level, rising, after=0.0):
    found = crossings(time, values, level, rising)
    found = found[found >= after]
    return float(found[-1]) if len(found) else None


def transition(time, values, vdd, rising, after=0.0, lower=0.1, upper=0.9):
    """The 10 to 90 % time of the first full edge after a time, or None."""
    start_level, end_level = (lower, upper) if rising else (upper, lower)
    start = first_crossing(time, values, start_level * vdd, rising, after)
    if start is None:
        return None
    end = first_crossing(time, values, end_level * vdd, rising, start)
    return None if end is None else end - start
