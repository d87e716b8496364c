import numpy as np

from .edges import crossings
from .waves import trace, window


def phase_difference_deg(t, a, b, start=None, stop=None, edge="rise", level=0.0):
    """Largest |phase| (degrees, within ±180) of b against a over the window."""
    return float(np.max(np.abs(_phases(t, a, b, start, stop, edge, level))))


def signed_phase_deg(t, a, b, start=None, stop=None, edge="rise", level=0.0):
    """Mean phase (degrees, within ±180) of b against a, positive when b is later."""
    phases = np.radians(_phases(t, a, b, start, stop, edge, level))
    return float(np.degrees(np.angle(np.mean(np.exp(1j * phases)))))


def cycle_phases_deg(t, a, b, start=None, stop=None, edge="rise", level=0.0):
    """Phase (degrees, within ±180) of b against a at each crossing of a in the window."""
    return _phases(t, a, b, start, stop, edge, level)


def _phases(t, a, b, start, stop, edge, level):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, a = trace(t, a)
    t, b = trace(t, b)

    # Crossings are taken over the whole trace, so the first and last edge of
    # the window still find their partner and their period outside it.
    edges_a = crossings(t, a, level, edge)
    edges_b = crossings(t, b, level, edge)
    inside = np.flatnonzero(window(edges_a, start, stop))
    if edges_a.size < 2 or inside.size == 0:
        raise ValueError(f"a has {inside.size} {edge} crossings in the window and "
                         f"{edges_a.size} in all, at least 1 and 2 are needed")
    if edges_b.size == 0:
        raise ValueError(f"b has no {edge} crossing of {level:g}")

    # LOCAL PERIOD OF A
    following = np.minimum(inside + 1, edges_a.size - 1)
    period = edges_a[following] - edges_a[following - 1]

    # NEAREST EDGE OF B
    times = edges_a[inside]
    right = np.searchsorted(edges_b, times)
    left = np.clip(right - 1, 0, edges_b.size - 1)
    right = np.clip(right, 0, edges_b.size - 1)
    nearest = np.where(np.abs(edges_b[left] - times) <= np.abs(edges_b[right] - times),
                       edges_b[left], edges_b[right])

    lonely = np.abs(nearest - times) > period
    if np.any(lonely):
        raise ValueError(f"b has no {edge} crossing within a period of a's crossing "
                         f"at {times[lonely][0]:g} s")

    phases = 360.0 * (nearest - times) / period
    return (phases + 180.0) % 360.0 - 180.0
