import numpy as np

from .edges import crossings
from .waves import segment


def swing_pp(t, v, start, stop):
    """Mean of (max - min) over the whole cycles inside [start, stop].

    Cycles run from one rising crossing of the window's mean to the next.
    """
    t, v = segment(t, v, start, stop)
    middle = np.trapezoid(v, t) / (t[-1] - t[0])
    rising = crossings(t, v, middle, "rise")
    if rising.size < 2:
        raise ValueError(f"no whole cycle between {start:g} and {stop:g} s")

    swings = []
    for begin, end in zip(rising[:-1], rising[1:]):
        cycle = v[(t >= begin) & (t <= end)]
        swings.append(cycle.max() - cycle.min())
    return float(np.mean(swings))


def peak(t, v, start, stop):
    """Largest |v| inside [start, stop], end points interpolated."""
    t, v = segment(t, v, start, stop)
    return float(np.max(np.abs(v)))
