import numpy as np

from .edges import crossings
from .waves import trace


# PFD SWEEP

def high_time(t, v, level, start, stop):
    """Time that v spends above level inside [start, stop], from interpolated crossings."""
    t, v = trace(t, v)
    if stop <= start:
        raise ValueError("stop must be after start")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    rises = crossings(times, values, level, "rise")
    falls = crossings(times, values, level, "fall")
    edges = sorted([(x, 1) for x in rises] + [(x, -1) for x in falls])
    total = 0.0
    high_since = start if values[0] > level else None
    for time, sign in edges:
        if sign > 0:
            high_since = time
        elif high_since is not None:
            total += time - high_since
            high_since = None
    if high_since is not None:
        total += stop - high_since
    return total


def pfd_sweep(t, ref, div, up, dn, level, period, start=None, stop=None, centre=0.0):
    """Offset of each divider edge from its reference edge, and the UP and DN time around it.

    Each divider rising edge inside [start, stop] gives one row: the divider edge minus the
    reference rising edge nearest to (divider edge - centre), so offsets run from centre - T/2
    to centre + T/2, and the time UP and DN spend above level within half a period either
    side of the divider edge. Returns three arrays (s).
    """
    ref_edges = crossings(t, ref, level, "rise")
    div_edges = crossings(t, div, level, "rise", start, stop)
    if ref_edges.size < 2 or div_edges.size == 0:
        raise ValueError("no reference or divider edges to compare")
    offsets, up_times, dn_times = [], [], []
    for edge in div_edges:
        nearest = ref_edges[np.argmin(np.abs(ref_edges - (edge - centre)))]
        offsets.append(edge - nearest)
        up_times.append(high_time(t, up, level, edge - period / 2, edge + period / 2))
        dn_times.append(high_time(t, dn, level, edge - period / 2, edge + period / 2))
    return np.array(offsets), np.array(up_times), np.array(dn_times)


def window_edge(offsets, widths, low=60e-12, high=600e-12):
    """Offset at which a pulse width that grows linearly with the offset falls to zero.

    Fits the rows whose width lies in [low, high], away from the pulses too short to reach
    the level and from the width limit, and extrapolates to zero width.
    """
    offsets = np.asarray(offsets, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if offsets.shape != widths.shape:
        raise ValueError("offsets and widths differ in length")
    use = (widths >= low) & (widths <= high)
    if np.count_nonzero(use) < 3:
        raise ValueError("fewer than three pulses in the fitting range")
    slope, intercept = np.polyfit(offsets[use], widths[use], 1)
    if abs(slope) < 0.5 or abs(slope) > 2.0:
        raise ValueError(f"pulse width does not follow the offset (slope {slope:.2f})")
    return -intercept / slope


def pfd_window(offsets, up_times, dn_times, low=60e-12, high=600e-12):
    """Edges of the dead zone: (DN edge, UP edge), where DN and UP pulses start, from the pulses
    whose width lies in [low, high]."""
    offsets = np.asarray(offsets, dtype=float)
    up_edge = window_edge(offsets, up_times, low, high)
    dn_edge = window_edge(offsets, dn_times, low, high)
    if not up_edge > dn_edge:
        raise ValueError("UP starts before DN ends: no dead zone or swapped outputs")
    return dn_edge, up_edge


def window_sides(dn_edge, up_edge, centre):
    """Distances from centre to the DN edge and to the UP edge (s)."""
    return centre - dn_edge, up_edge - centre


def window_half_widths(offsets, up_times, dn_times, wide, low=60e-12, high=600e-12):
    """Half widths of the narrow and the wide window (s), each its nearer side from the narrow
    window's centre, and that centre. wide marks the rows swept with the wide window, and the
    edges are fitted to the pulses whose width lies in [low, high]."""
    offsets = np.asarray(offsets, dtype=float)
    up_times = np.asarray(up_times, dtype=float)
    dn_times = np.asarray(dn_times, dtype=float)
    wide = np.asarray(wide, dtype=bool)
    if not offsets.shape == up_times.shape == dn_times.shape == wide.shape:
        raise ValueError("offsets, pulse times and window flags differ in length")
    narrow_edges = pfd_window(offsets[~wide], up_times[~wide], dn_times[~wide], low, high)
    wide_edges = pfd_window(offsets[wide], up_times[wide], dn_times[wide], low, high)
    centre = (narrow_edges[0] + narrow_edges[1]) / 2
    narrow_half = min(window_sides(*narrow_edges, centre))
    wide_half = min(window_sides(*wide_edges, centre))
    if not 0 < narrow_half < wide_half:
        raise ValueError(f"windows of {narrow_half * 1e9:.3f} and {wide_half * 1e9:.3f} ns are not nested")
    return narrow_half, wide_half, centre


# PUMP

def mismatch_pct(i_up, i_dn):
    """Largest |I_up - I_dn| over their mean, in percent, across the bias points."""
    i_up = np.abs(np.asarray(i_up, dtype=float))
    i_dn = np.abs(np.asarray(i_dn, dtype=float))
    if i_up.shape != i_dn.shape or i_up.size == 0:
        raise ValueError("up and down currents must be non-empty and of one length")
    mean = (i_up + i_dn) / 2
    if np.any(mean <= 0):
        raise ValueError("a pump current is zero")
    return float(np.max(np.abs(i_up - i_dn) / mean) * 100)


# WINDOW COMPARATORS

def threshold(x, y, level, edge):
    """First input value at which the swept output y crosses level with the given edge."""
    found = crossings(x, y, level, edge)
    if found.size == 0:
        raise ValueError(f"output never crosses {level} ({edge})")
    return float(found[0])


def worst_offset(offsets, nominal):
    """The offset farthest from nominal."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0:
        raise ValueError("no offsets")
    return float(offsets[np.argmax(np.abs(offsets - nominal))])


# LOOP FILTER

def filter_values(frequency, y_real, y_imag):
    """R, C1 and C2 of a series R-C1 shunted by C2, from its admittance at the lowest and highest frequency.

    The highest frequency must lie well above the zero and the lowest well below it, so
    that C1 is a short at the top and R is negligible at the bottom.
    """
    frequency = np.asarray(frequency, dtype=float)
    y = np.asarray(y_real, dtype=float) + 1j * np.asarray(y_imag, dtype=float)
    if frequency.size < 2 or y.shape != frequency.shape or not np.all(np.isfinite(y)):
        raise ValueError("need the admittance at two or more frequencies")
    low, high = np.argmin(frequency), np.argmax(frequency)
    if y[high].real <= 0 or y[low].imag <= 0 or y[high].imag <= 0:
        raise ValueError("admittance is not that of an RC filter")
    resistance = 1 / y[high].real
    c2 = y[high].imag / (2 * np.pi * frequency[high])
    c1 = y[low].imag / (2 * np.pi * frequency[low]) - c2
    if c1 <= 0:
        raise ValueError("no series capacitance found")
    return float(resistance), float(c1), float(c2)


# HOLD

def settle_time(t, v, target, tolerance, start, dwell=50e-9):
    """Time from start until v enters target +- tolerance for good.

    The record must end with at least dwell inside the band, so a trace that only
    passes through the band at its last sample does not count as settled.
    """
    t, v = trace(t, v)
    target = np.broadcast_to(np.asarray(target, dtype=float), v.shape)
    after = t >= start
    if not np.any(after):
        raise ValueError("no samples after start")
    outside = after & (np.abs(v - target) > tolerance)
    if not np.any(outside):
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if t[-1] - t[min(last + 1, t.size - 1)] < dwell:
        raise ValueError("never settles inside the tolerance")
    return float(t[last + 1] - start)


def hold_time_constant(t, v, final, start, high=0.5, low=0.05):
    """Time constant (s) of v's approach to final after start, from a straight-line fit of
    log|v - final| while it falls from high to low of its distance at start."""
    t, v = trace(t, v)
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise ValueError("no samples after start")
    times, distance = t[after], np.abs(v[after] - float(final))
    initial = distance[0]
    if not initial > 0:
        raise ValueError("v starts at its final value")
    below = np.flatnonzero(distance < low * initial)
    if below.size == 0:
        raise ValueError(f"v never comes within {low:g} of its start distance")
    inside = (distance <= high * initial) & (distance >= low * initial) & (times < times[below[0]])
    if np.count_nonzero(inside) < 5:
        raise ValueError("too few samples between the fit levels")
    slope, _ = np.polyfit(times[inside], np.log(distance[inside]), 1)
    if not slope < 0:
        raise ValueError("v does not approach its final value")
    return float(-1 / slope)
