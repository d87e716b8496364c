import numpy as np

from .edges import crossings
from .waves import segment, trace


# DIVISION CHECK

def divides_by(t, v, level, period_in, count, start=None, stop=None, tolerance=0.01):
    """True when every output period in the window is count input periods.

    Periods are taken between rising crossings of level. Each one must lie
    within tolerance (a share of count·period_in) of the expected length. A
    window with fewer than three rising crossings is a divider that stopped,
    and returns False.
    """
    period_in = float(period_in)
    if not period_in > 0:
        raise ValueError(f"input period must be positive, got {period_in:g}")
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive whole number, got {count}")
    rising = crossings(t, v, level, "rise", start, stop)
    if rising.size < 3:
        return False
    expected = count * period_in
    return bool(np.all(np.abs(np.diff(rising) - expected) <= tolerance * expected))


# SWEEP RESULT

def passing_band(frequencies, passed, nominal):
    """Lowest and highest frequency of the run of passing points around nominal.

    The points are sorted by frequency first, so the order of the lists does
    not matter. Returns (0.0, 0.0) when the nominal point fails.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if frequencies.ndim != 1 or frequencies.shape != passed.shape or frequencies.size == 0:
        raise ValueError("frequencies and pass flags must be two 1-D lists of one length")
    if not np.all(np.isfinite(frequencies)):
        raise ValueError("frequencies hold NaN or infinite values")
    order = np.argsort(frequencies)
    frequencies, passed = frequencies[order], passed[order]
    if np.any(np.diff(frequencies) <= 1e-9 * np.abs(frequencies[1:])):
        raise ValueError("a frequency appears twice")
    matches = np.flatnonzero(np.isclose(frequencies, nominal, rtol=1e-9, atol=0))
    if matches.size != 1:
        raise ValueError(f"nominal {nominal:g} is not one of the frequencies")
    centre = int(matches[0])
    if not passed[centre]:
        return 0.0, 0.0
    low = high = centre
    while low > 0 and passed[low - 1]:
        low -= 1
    while high < passed.size - 1 and passed[high + 1]:
        high += 1
    return float(frequencies[low]), float(frequencies[high])


# PORT ADMITTANCE

def admittance(t, v, i, frequency, start, stop):
    """Complex admittance i/v at frequency, from whole cycles in [start, stop].

    i is the current flowing into the port. The window is cut to a whole number
    of cycles from its start, and both traces are projected on exp(-jwt).
    """
    t, v = trace(t, v)
    t, i = trace(t, i)
    frequency = float(frequency)
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, got {frequency:g}")
    cycles = int(np.floor((float(stop) - float(start)) * frequency + 1e-9))
    if cycles < 1:
        raise ValueError("window is shorter than one cycle")
    stop = float(start) + cycles / frequency
    times, voltage = segment(t, v, start, stop)
    _, current = segment(t, i, start, stop)
    phasor = np.exp(-2j * np.pi * frequency * times)
    v_tone = np.trapezoid(voltage * phasor, times)
    i_tone = np.trapezoid(current * phasor, times)
    # relative to the whole swing, so a tone lost in rounding is refused on every host
    if abs(v_tone) <= 1e-9 * float(np.max(np.abs(voltage))) * (stop - float(start)):
        raise ValueError("no voltage at this frequency")
    return complex(i_tone / v_tone)


# COMMON MODE

def window_mean(t, v, start, stop):
    """Time average of v over [start, stop], which must hold at least two samples."""
    times, values = segment(t, v, start, stop)
    if times.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("too few or garbled samples in the window")
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))
