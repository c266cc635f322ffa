import numpy as np


def crossings(time, value, level, rising=True):
    """Times where value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, at):
    """Value at the given times, linearly interpolated.

    A nan anywhere in the record or the times raises, because np.interp
    would pass it on as a value that every comparison calls low.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    at = np.asarray(at, dtype=float)
    for name, array in (("time", time), ("value", value), ("sample time", at)):
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} is not finite")
    if time.ndim != 1 or time.shape != value.shape or time.size == 0:
        raise ValueError(f"{time.size} times for {value.size} values")
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise ValueError(
            f"sample times {at.min():.4g} to {at.max():.4g} s fall outside "
            f"the record {time[0]:.4g} to {time[-1]:.4g} s"
        )
    return np.interp(at, time, value)


def phase_ends(time, phase, level, starts, lead, reach):
    """Times lead before the falling edge of phase next to each start.

    Exactly one falling edge must lie within reach of each start.
    """
    falls = crossings(time, phase, level, rising=False)
    ends = []
    for start in starts:
        near = falls[np.abs(falls - start) < reach]
        if near.size != 1:
            raise ValueError(f"{near.size} falling edges near {start:.4g} s")
        ends.append(near[0] - lead)
    return np.array(ends)
