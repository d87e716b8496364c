"""Lock measurements of the closed sub-sampling loop."""

import math

import numpy as np

from .edges import crossings, frequency
from .waves import trace


def last_cycles(t, clock, level, count, edge="fall"):
    """Start and stop of the last `count` whole cycles of clock, edge to edge."""
    times = crossings(t, clock, level, edge)
    if times.size < count + 1:
        raise ValueError(f"{times.size} {edge} edges of the clock, {count + 1} are needed")
    return float(times[-count - 1]), float(times[-1])


def held_voltages(t, held, clock, level, start, stop, guard=20e-12):
    """Held differential voltage at the end of each hold interval inside [start, stop].

    The sampler holds while the clock is low, so a hold ends at a rising clock edge.
    Each value is read `guard` before that edge, where the tracking switch is still off.
    """
    t, held = trace(t, held)
    _, clock = trace(t, clock)
    ends = crossings(t, clock, level, "rise", start, stop)
    falls = crossings(t, clock, level, "fall")
    if falls.size:
        ends = ends[(ends > falls[0]) & (ends - guard > t[0])]
    else:
        ends = ends[:0]
    if ends.size == 0:
        raise ValueError("no whole hold interval in the window")
    return ends, np.interp(ends - guard, t, held)


def edge_errors_ps(held, f_vco, amplitude):
    """Sampling-edge error per held value, |V_held| / (2 pi f A), in ps (signed)."""
    if not (f_vco > 0 and amplitude > 0):
        raise ValueError("frequency and amplitude must be positive")
    return np.asarray(held, dtype=float) / (2 * math.pi * f_vco * amplitude) * 1e12


def lock_error_ps(t, held, clock, level, f_vco, amplitude, start, stop, guard=20e-12):
    """Largest |sampling-edge error| over the hold intervals that end inside [start, stop]."""
    _, values = held_voltages(t, held, clock, level, start, stop, guard)
    return float(np.max(np.abs(edge_errors_ps(values, f_vco, amplitude))))


def edge_offset_ps(t, port, clock, level, start, stop, slope="rise"):
    """Mean time from each falling clock edge to the nearest port zero crossing of the given slope."""
    t, port = trace(t, port)
    samples = crossings(t, clock, level, "fall", start, stop)
    zeros = crossings(t, port, 0.0, slope)
    if samples.size == 0 or zeros.size < 2:
        raise ValueError("no clock edge or too few port crossings in the window")
    index = np.clip(np.searchsorted(zeros, samples), 1, zeros.size - 1)
    before, after = zeros[index - 1], zeros[index]
    nearest = np.where(samples - before < after - samples, before, after)
    return float(np.mean(nearest - samples) * 1e12)


def ratio_error_ppm(t, divided, reference, divided_level, reference_level, start, stop):
    """|f_div / f_ref - 1| in ppm, both from rising crossings inside [start, stop]."""
    f_div = frequency(t, divided, divided_level, start, stop)
    f_ref = frequency(t, reference, reference_level, start, stop)
    return float(abs(f_div / f_ref - 1) * 1e6)
