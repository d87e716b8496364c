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


def running_capacitance(volts, capacitance, t, swing, bias, swing_slope):
    """Low-frequency capacitance of a varactor held at bias with a periodic swing across it, from its
    C-V curve (volts rising, capacitance at each).

    It is the mean of C over the swing, less swing_slope times the mean of C times the swing:
    swing_slope (1/V) is the swing's relative growth for each volt that the well rises, and a
    growing swing takes back charge. t spans whole periods of the swing, whose mean is taken out.
    """
    volts = np.asarray(volts, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    t, swing = trace(t, swing)
    if volts.shape != capacitance.shape or volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise ValueError("the C-V curve needs two or more rising voltages with one capacitance each")
    if not (np.all(np.isfinite(capacitance)) and np.all(np.isfinite(volts)) and np.all(capacitance > 0)):
        raise ValueError("the C-V curve must be finite and positive")
    if not (np.isfinite(bias) and np.isfinite(swing_slope)) or t.size < 3 or np.any(np.diff(t) <= 0):
        raise ValueError("the swing needs three or more rising times and a finite bias and slope")
    span = t[-1] - t[0]
    swing = swing - np.trapezoid(swing, t) / span
    across = bias + swing
    if across.min() < volts[0] or across.max() > volts[-1]:
        raise ValueError(f"the swing reaches {across.min():.3f} to {across.max():.3f} V, outside the C-V curve")
    local = np.interp(across, volts, capacitance)
    return float((np.trapezoid(local, t) - swing_slope * np.trapezoid(local * swing, t)) / span)


def swing_slope(offsets, amplitudes):
    """Relative growth of a swing for each volt of vctrl (1/V), from a straight line of log amplitude
    against the vctrl offset of each run."""
    offsets = np.asarray(offsets, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if offsets.shape != amplitudes.shape or np.unique(offsets).size < 2:
        raise ValueError("two or more distinct offsets with one amplitude each are needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(amplitudes)) and np.all(amplitudes > 0)):
        raise ValueError("offsets must be finite and amplitudes positive")
    return float(np.polyfit(offsets, np.log(amplitudes), 1)[0])
