import math

import numpy as np

from .phase import cycle_phases_deg


def band_overlap_hz(bands, f_low, f_high):
    """Least overlap (Hz) at the joins of neighbouring tuning bands inside [f_low, f_high].

    bands holds (lowest, highest) frequency pairs in any order and from any
    mode. Bands are taken by rising lowest frequency. At each band whose
    lowest frequency lies inside the window, the overlap is the highest
    frequency reached by the bands below it, less that lowest frequency, so a
    gap gives a negative value.
    """
    edges = np.asarray(bands, dtype=float)
    if edges.ndim != 2 or edges.shape[1] != 2 or edges.shape[0] < 2:
        raise ValueError("bands must be two or more (lowest, highest) pairs")
    if not np.all(np.isfinite(edges)):
        raise ValueError("bands hold NaN or infinite values")
    if np.any(edges[:, 1] <= edges[:, 0]):
        raise ValueError("a band's highest frequency is not above its lowest")
    if not f_low < f_high:
        raise ValueError(f"window {f_low:g} to {f_high:g} Hz is empty")
    edges = edges[np.argsort(edges[:, 0], kind="stable")]
    reach = np.maximum.accumulate(edges[:, 1])
    joins = [reach[index - 1] - edges[index, 0] for index in range(1, len(edges))
             if f_low < edges[index, 0] <= f_high]
    if not joins:
        raise ValueError(f"no band starts inside {f_low:g} to {f_high:g} Hz")
    return float(min(joins))


def nearer_resonance(f_measured, f_high_mode, f_low_mode):
    """'high' or 'low', whichever resonance lies nearer to f_measured on a log scale."""
    values = (f_measured, f_high_mode, f_low_mode)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"frequencies must be positive and finite, got {values}")
    if not f_high_mode > f_low_mode:
        raise ValueError(f"high-mode resonance {f_high_mode:g} Hz is not above "
                         f"the low-mode one {f_low_mode:g} Hz")
    high = abs(math.log(f_measured / f_high_mode))
    low = abs(math.log(f_measured / f_low_mode))
    return "high" if high < low else "low"


def running_mode(t, p1, p2, p3, p4, start, stop, tolerance_deg=45.0):
    """'high' or 'low' from the sign of core B (p2 - p4) against core A (p1 - p3), else None.

    The high mode joins p1 to p4 and p2 to p3, so core B runs in antiphase
    with core A. The low mode joins p1 to p2 and p3 to p4, so the cores run in
    phase. Every cycle of core A in the window must lie within tolerance_deg
    of one pattern, so a beat of both modes or a half-started core gives None.
    """
    if not 0 < tolerance_deg < 90:
        raise ValueError(f"tolerance must lie between 0 and 90 degrees, got {tolerance_deg:g}")
    core_a = np.asarray(p1, dtype=float) - np.asarray(p3, dtype=float)
    core_b = np.asarray(p2, dtype=float) - np.asarray(p4, dtype=float)
    phases = np.abs(cycle_phases_deg(t, core_a, core_b, start, stop))
    if np.all(phases <= tolerance_deg):
        return "low"
    if np.all(phases >= 180.0 - tolerance_deg):
        return "high"
    return None


def tone_dbc(t, v, f_carrier, band, start=None, stop=None, guard_bins=4):
    """Strongest component inside band = (f_lo, f_hi) against the carrier, in dBc.

    DFT of v under a four-term Blackman-Harris window, resampled at the
    simulator's median step, on a grid of a quarter bin. The carrier is the
    strongest component within two bins of f_carrier. The band must keep
    guard_bins bins (1 / window length) from the carrier, because the window's
    main lobe is four bins wide on each side and its leakage is below -92 dB
    beyond.
    """
    from .waves import segment, uniform

    low, high = (float(edge) for edge in band)
    if not 0 < low < high:
        raise ValueError(f"band must be (f_lo, f_hi) with 0 < f_lo < f_hi, got {band}")
    t, v = segment(t, v, start, stop)
    span = t[-1] - t[0]
    bin_hz = 1.0 / span
    if span * f_carrier < 20:
        raise ValueError(f"window holds {span * f_carrier:.1f} carrier cycles, at least 20 are needed")
    if min(abs(low - f_carrier), abs(high - f_carrier)) < guard_bins * bin_hz or low < f_carrier < high:
        raise ValueError(f"band {low:g} to {high:g} Hz is within {guard_bins} bins "
                         f"({guard_bins * bin_hz:g} Hz) of the carrier")
    step = float(np.median(np.diff(t)))
    if max(high, f_carrier) >= 0.25 / step:
        raise ValueError("band above a quarter of the sample rate")
    times, samples = uniform(t, v, step)
    phase = 2 * np.pi * np.arange(samples.size) / (samples.size - 1)
    window = (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
              - 0.01168 * np.cos(3 * phase))
    samples = (samples - np.dot(window, samples) / window.sum()) * window
    relative = times - times[0]

    def strongest(f_from, f_to):
        grid = np.arange(f_from, f_to + bin_hz / 8, bin_hz / 4)
        phases = np.exp(-2j * np.pi * np.outer(grid, relative))
        return np.max(np.abs(phases @ samples))

    carrier = strongest(f_carrier - 2 * bin_hz, f_carrier + 2 * bin_hz)
    other = strongest(low, high)
    return float(20 * np.log10(max(other, 1e-30) / carrier))


def _in_pattern(phases, selected, tolerance_deg):
    if selected not in ("high", "low"):
        raise ValueError(f"mode must be 'high' or 'low', got {selected!r}")
    if not 0 < tolerance_deg < 90:
        raise ValueError(f"tolerance must lie between 0 and 90 degrees, got {tolerance_deg:g}")
    phases = np.abs(phases)
    return phases <= tolerance_deg if selected == "low" else phases >= 180.0 - tolerance_deg


def pattern_since(t, p1, p2, p3, p4, selected, start, stop, tolerance_deg=45.0):
    """Rising crossing of core A from which every cycle up to stop shows the selected
    mode's port pattern (see running_mode), or None when the last cycle does not."""
    from .edges import crossings
    from .waves import window

    core_a = np.asarray(p1, dtype=float) - np.asarray(p3, dtype=float)
    core_b = np.asarray(p2, dtype=float) - np.asarray(p4, dtype=float)
    phases = cycle_phases_deg(t, core_a, core_b, start, stop)
    edges = crossings(t, core_a, 0.0, "rise")
    times = edges[window(edges, start, stop)]
    good = _in_pattern(phases, selected, tolerance_deg)
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    return float(times[0] if bad.size == 0 else times[bad[-1] + 1])


def other_pattern_db(t, p1, p2, p3, p4, selected, start, stop, carrier=None, harmonics=3):
    """The other mode's port pattern against the selected one's, rms over the window (dB).

    The low mode is the sum of core A (p1 - p3) and core B (p2 - p4), the high
    mode their difference. Given the carrier (Hz), its first harmonics are
    fitted out of the other pattern first, because the cores' own phase and
    amplitude mismatch puts a copy of the carrier there. The fit also takes a
    little of a tone that lies within about a cycle of the carrier over the
    window (1.2 dB at 0.6 cycles). Otherwise what remains bounds the other
    resonance from above within a few nanoseconds.
    """
    from .waves import segment

    if selected not in ("high", "low"):
        raise ValueError(f"mode must be 'high' or 'low', got {selected!r}")
    core_a = np.asarray(p1, dtype=float) - np.asarray(p3, dtype=float)
    core_b = np.asarray(p2, dtype=float) - np.asarray(p4, dtype=float)
    times, total = segment(t, core_a + core_b, start, stop)
    _, difference = segment(t, core_a - core_b, start, stop)
    wanted, other = (total, difference) if selected == "low" else (difference, total)
    columns = [np.ones_like(times)]
    if carrier is not None:
        if not (math.isfinite(carrier) and carrier * (times[-1] - times[0]) >= 3):
            raise ValueError(f"carrier {carrier:g} Hz gives under three cycles in the window")
        phase = 2 * np.pi * carrier * (times - times[0])
        for order in range(1, harmonics + 1):
            columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.column_stack(columns)
    other = other - basis @ np.linalg.lstsq(basis, other, rcond=None)[0]
    wanted = np.sqrt(np.mean((wanted - wanted.mean()) ** 2))
    other = np.sqrt(np.mean(other ** 2))
    if not wanted + other > 0:
        raise ValueError("the cores are still in the window")
    return float(20 * np.log10(max(other, 1e-30) / max(wanted, 1e-30)))
