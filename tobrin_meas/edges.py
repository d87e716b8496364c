import numpy as np

from .waves import trace, window

EDGES = ("rise", "fall", "both")


def crossings(t, v, level=0.0, edge="rise", start=None, stop=None):
    """Linearly interpolated times at which v crosses level, inside [start, stop].

    A sample that sits exactly on the level takes the side of the sample
    before it, so a crossing through it is counted once and a touch that
    returns to the same side is not counted.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    t, v = trace(t, v)
    offset = v - float(level)

    # SIDE OF THE LEVEL
    side = np.sign(offset)
    nonzero = np.flatnonzero(side)
    if nonzero.size == 0:
        return np.empty(0)
    fill = np.maximum.accumulate(np.where(side != 0, np.arange(side.size), 0))
    side = side[fill]
    side[:nonzero[0]] = side[nonzero[0]]

    # INTERPOLATED TIMES
    change = np.flatnonzero(side[1:] != side[:-1])
    if edge == "rise":
        change = change[side[change + 1] > 0]
    elif edge == "fall":
        change = change[side[change + 1] < 0]
    before, after = offset[change], offset[change + 1]
    times = t[change] + (t[change + 1] - t[change]) * before / (before - after)
    return times[window(times, start, stop)]


def periods(t, v, level=0.0, start=None, stop=None):
    """Differences of successive rising crossings inside the window."""
    return np.diff(crossings(t, v, level, "rise", start, stop))


def frequency(t, v, level=0.0, start=None, stop=None):
    """Mean frequency (Hz) from the first to the last rising crossing in the window."""
    rising = crossings(t, v, level, "rise", start, stop)
    if rising.size < 3:
        raise ValueError(f"{rising.size} rising crossings of {level:g} in the window, "
                         "at least 3 are needed")
    return (rising.size - 1) / (rising[-1] - rising[0])
