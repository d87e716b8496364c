import numpy as np

from .edges import crossings
from .waves import segment, trace, uniform

POINTS_PER_PERIOD = 256
HARMONICS = 16
WHOLE_CYCLES = 1e-3       # window length may differ from whole periods by this share of one


# REFERENCE SPUR

def spur_dbc(kvco, ripple_peak, f_ref):
    """Reference spur (dBc) from a control ripple of ripple_peak volts at f_ref.

    Narrowband FM: each sideband lies Kvco·Vp/(2·f_ref) below the carrier.
    kvco is in Hz/V.
    """
    kvco, ripple_peak, f_ref = float(kvco), float(ripple_peak), float(f_ref)
    if not kvco > 0 or not f_ref > 0:
        raise ValueError(f"kvco and f_ref must be positive, got {kvco:g} and {f_ref:g}")
    if not ripple_peak > 0:
        raise ValueError(f"ripple must be positive, got {ripple_peak:g}")
    return 20 * np.log10(kvco * ripple_peak / (2 * f_ref))


def ripple_peak(t, v, f_ref, start, stop):
    """Peak amplitude (V) of the f_ref component of v over [start, stop].

    A straight line is fitted along with the first harmonics of f_ref, because
    the control voltage of an open detector bench drifts slowly. The window must
    hold a whole number of reference periods.
    """
    f_ref = float(f_ref)
    if not f_ref > 0:
        raise ValueError(f"f_ref must be positive, got {f_ref:g}")
    times, values = segment(t, v, start, stop)
    cycles = (times[-1] - times[0]) * f_ref
    if cycles < 1 - WHOLE_CYCLES or abs(cycles - round(cycles)) > WHOLE_CYCLES:
        raise ValueError(f"window holds {cycles:.4f} periods of {f_ref:g} Hz, "
                         "a whole number is needed")

    step = 1 / (f_ref * POINTS_PER_PERIOD)
    grid, samples = uniform(times, values, step)
    count = int(round(cycles)) * POINTS_PER_PERIOD
    grid, samples = grid[:count], samples[:count]

    # Line and harmonics fitted together, because a line fitted alone takes part of
    # the sine with it over a short window.
    elapsed = (grid - grid[0]) * f_ref
    columns = [np.ones_like(elapsed), elapsed - elapsed.mean()]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(2 * np.pi * harmonic * elapsed), np.sin(2 * np.pi * harmonic * elapsed)]
    weights, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(np.hypot(weights[2], weights[3]))


# DETECTOR

def cycle_mean(t, v, start, stop):
    """Time average of v over [start, stop] (trapezoidal)."""
    times, values = segment(t, v, start, stop)
    return np.trapezoid(values, times) / (times[-1] - times[0])


def timing_errors(t, v_diff, sample_times):
    """Error (s) of each sampling edge against the nearest falling zero crossing.

    The error is the crossing time less the sampling time, so it is positive
    when the oscillator is late and the held sp - sn is still positive.
    """
    t, v_diff = trace(t, v_diff)
    sample_times = np.atleast_1d(np.asarray(sample_times, dtype=float))
    if sample_times.size == 0:
        raise ValueError("no sampling edges")
    falling = crossings(t, v_diff, 0.0, "fall")
    if falling.size < 2:
        raise ValueError(f"{falling.size} falling zero crossings, at least 2 are needed")
    nearest = np.abs(falling[None, :] - sample_times[:, None]).argmin(axis=1)
    errors = falling[nearest] - sample_times
    half = 0.5 * np.median(np.diff(falling))
    if np.any(np.abs(errors) > half * 1.01):
        raise ValueError("a sampling edge lies outside the crossings")
    return errors


def detector_line(errors, currents):
    """Straight-line fit of mean pump current against timing error.

    Returns (gain in A/s, current at zero error in A, error at zero current in s).
    Needs two or more runs with errors of both signs, because an offset read
    from one side alone would be an extrapolation.
    """
    errors = np.asarray(errors, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if errors.shape != currents.shape or errors.ndim != 1 or errors.size < 2:
        raise ValueError("errors and currents must be two matching lists of two or more")
    if not (errors.min() < 0 < errors.max()):
        raise ValueError("the runs must have timing errors of both signs")
    gain, offset = np.polyfit(errors, currents, 1)
    # relative to the currents' own scale, so a flat line is refused whatever the fit's rounding
    if not gain * np.ptp(errors) > 1e-6 * float(np.max(np.abs(currents))):
        raise ValueError(f"detector gain {gain:g} A/s is not positive: "
                         "wrong sign at the pump or a lost lock point")
    return gain, offset, -offset / gain


def duty(t, v, level, start, stop):
    """Mean high time of v over its mean period, whole pulses inside [start, stop]."""
    rises = crossings(t, v, level, "rise", start, stop)
    falls = crossings(t, v, level, "fall", start, stop)
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges in the window, at least 2 are needed")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise ValueError("rising and falling edges do not alternate")
    high = falls - rises[:-1]
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return float(np.mean(high) / period)


# SIDEBANDS

SIDEBAND_BINS = 6         # nearest sideband from the carrier, in bins of the window
SEARCH_BINS = 0.5         # search either side of each sideband, inside the carrier skirt
FINE_POINTS_PER_BIN = 16


def sideband_dbc(t, v, f_carrier, f_offset, start, stop, orders=(1, 2)):
    """Largest sideband at k·f_offset either side of the carrier, against the carrier.

    The carrier is the strongest component within 2% of f_carrier, and each
    sideband is looked for around the carrier actually found, so a free-running
    oscillator can be measured. Returns (dBc, signed offset in Hz of the largest).
    The four-term Blackman-Harris window keeps the carrier's own leakage below
    -90 dBc from five bins out, so the window must hold SIDEBAND_BINS or more
    periods of f_offset.
    """
    from scipy.signal import zoom_fft
    from scipy.signal.windows import blackmanharris

    f_carrier, f_offset = float(f_carrier), float(f_offset)
    orders = sorted({int(order) for order in orders})
    if not orders or orders[0] < 1:
        raise ValueError(f"orders must be positive integers, got {orders}")
    if not 0 < orders[-1] * f_offset < 0.5 * f_carrier:
        raise ValueError(f"offsets up to {orders[-1]} x {f_offset:g} Hz do not fit "
                         f"below half the carrier {f_carrier:g} Hz")
    times, values = segment(t, v, start, stop)
    span = times[-1] - times[0]
    if span * f_offset < SIDEBAND_BINS:
        raise ValueError(f"window of {span:g} s holds {span * f_offset:.2f} periods of "
                         f"{f_offset:g} Hz, at least {SIDEBAND_BINS} are needed")

    highest = 1.02 * f_carrier + orders[-1] * f_offset
    step = min(np.median(np.diff(times)), 1 / (8 * highest))
    _, samples = uniform(times, values, step)
    weights = blackmanharris(samples.size)
    gain = weights.sum()
    samples = (samples - np.dot(weights, samples) / gain) * weights
    rate = 1 / step
    resolution = 1 / span

    def strongest(centre, half_width):
        low, high = centre - half_width, centre + half_width
        count = max(33, int(np.ceil(2 * half_width / resolution * FINE_POINTS_PER_BIN)) + 1)
        grid = np.linspace(low, high, count)
        magnitude = np.abs(zoom_fft(samples, [low, high], count, fs=rate, endpoint=True))
        best = int(np.argmax(magnitude))
        return grid[best], 2 * magnitude[best] / gain

    carrier, level = strongest(f_carrier, 0.02 * f_carrier)
    if not level > 0:
        raise ValueError("no carrier in the window")
    worst = None
    for order in orders:
        for sign in (-1, 1):
            frequency, amplitude = strongest(carrier + sign * order * f_offset,
                                             SEARCH_BINS * resolution)
            relative = 20 * np.log10(max(amplitude, 1e-30) / level)
            if worst is None or relative > worst[0]:
                worst = (float(relative), frequency - carrier)
    return worst
