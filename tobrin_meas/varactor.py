"""Readings of the varactor bias servo and of the varactor's C-V curve."""

import numpy as np

from .waves import segment, trace

PLATEAU = 0.05             # share of the sweep at each end taken as Cmin and Cmax


def capacitance_from_ramp(t, v, i):
    """C(V) of a device driven by a voltage ramp, as the current over dV/dt."""
    t, v = trace(t, v)
    _, i = trace(t, i)
    slope = np.gradient(v, t)
    if np.any(slope <= 0):
        raise ValueError("the ramp must rise over the whole trace")
    return v, i / slope


def half_capacitance_point(v, c):
    """Voltage at which C is halfway between its two plateaus (the curve's centre).

    The plateaus are the medians of the first and last PLATEAU of the samples. The curve must
    rise from the first plateau to the second and cross the half level exactly once.
    """
    v, c = trace(v, c)
    count = max(3, int(PLATEAU * v.size))
    if 2 * count >= v.size:
        raise ValueError("too few samples for two plateaus")
    low, high = np.median(c[:count]), np.median(c[-count:])
    if not high > 1.5 * low > 0:
        raise ValueError(f"no C-V step: plateaus {low:g} and {high:g}")
    half = 0.5 * (low + high)
    above = c > half
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1 or above[0]:
        raise ValueError(f"the curve crosses its half level {changes.size} times, or falls")
    k = changes[0]
    return v[k] + (half - c[k]) * (v[k + 1] - v[k]) / (c[k + 1] - c[k])


def settling_time(t, x, final, tolerance):
    """Time after which x stays within final +- tolerance; fails if the end is outside it."""
    t, x = trace(t, x)
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    outside = np.flatnonzero(np.abs(x - final) > tolerance)
    if outside.size == 0:
        return t[0]
    if outside[-1] == x.size - 1:
        raise ValueError("not settled at the end of the trace")
    return t[outside[-1] + 1]


def tone_amplitude(t, x, frequency, start, stop):
    """Peak amplitude of the component of x at frequency, over whole periods inside [start, stop]."""
    periods = int(np.floor((stop - start) * frequency))
    if periods < 2:
        raise ValueError("the window holds fewer than two periods")
    times, values = segment(t, x, start, start + periods / frequency)
    grid = np.linspace(times[0], times[-1], 64 * periods, endpoint=False)
    sampled = np.interp(grid, times, values)
    phase = 2 * np.pi * frequency * (grid - grid[0])
    return 2 * abs(np.mean(sampled * np.exp(-1j * phase)))
