import math
import re

import numpy as np

from .edges import crossings

STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def edge_frequency(t, v, start, stop, level=0.0):
    """Frequency (Hz) in [start, stop] as the mean of the rising-edge and falling-edge readings.

    Each reading runs from the first to the last crossing of its kind, so an offset that moves
    the two kinds of edge apart cancels. Both edges together give a reading in a window of two
    periods, where rising edges alone need three.
    """
    readings = []
    for edge in ("rise", "fall"):
        times = crossings(t, v, level, edge, start, stop)
        if times.size < 2:
            raise ValueError(f"{times.size} {edge} crossings of {level:g} in the window, "
                             "at least 2 are needed")
        readings.append((times.size - 1) / (times[-1] - times[0]))
    result = float(np.mean(readings))
    if not math.isfinite(result) or result <= 0:
        raise ValueError(f"no frequency in the window ({result})")
    return result


def stop_time(log_text):
    """Time (s) at which an ngspice transient gave up, from its log, or None if the log gives none."""
    found = STOP.findall(log_text)
    if not found:
        return None
    value = float(found[-1])
    return value if math.isfinite(value) and value > 0 else None
