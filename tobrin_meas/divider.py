import math

import numpy as np

from .edges import crossings
from .waves import segment, trace


# DIVISION CHECK

def divides_by(t, v, level, period_in, count, start=None, stop=None, tolerance=0.01, edges="rise"):
    """True when every output period in the window is count input periods.

    Periods are taken between rising crossings of level, or with edges="both"
    between rising crossings and between falling crossings apart. Each one must
    lie within tolerance (a share of count·period_in) of the expected length.
    A window with fewer than three rising crossings, or with both edges fewer
    than two of each, is a divider that stopped, and returns False.
    """
    period_in = float(period_in)
    if not period_in > 0:
        raise ValueError(f"input period must be positive, got {period_in:g}")
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive whole number, got {count}")
    if edges not in ("rise", "both"):
        raise ValueError(f"edges must be rise or both, got {edges!r}")
    expected = count * period_in
    rising = crossings(t, v, level, "rise", start, stop)
    if edges == "rise":
        if rising.size < 3:
            return False
        periods = np.diff(rising)
    else:
        falling = crossings(t, v, level, "fall", start, stop)
        if rising.size < 2 or falling.size < 2:
            return False
        periods = np.concatenate((np.diff(rising), np.diff(falling)))
    return bool(np.all(np.abs(periods - expected) <= tolerance * expected))


# HIGHEST DIVIDING FREQUENCY

def highest_dividing(divides, reference, top, resolution, guess=None):
    """Highest input frequency at which divides(f) holds, by bisection between reference and
    top·reference, to resolution·reference.

    divides must return True or False. The bisection assumes that the chain divides below its
    threshold and fails above it. guess, a pair of multiples of reference inside that range,
    is bisected first, and the search goes on below or above it when every trial there failed
    or passed. Where no trial passed, the reference itself is tried, and a chain that fails there
    returns 0.0. Where no trial failed, top·reference is tried, and a chain that divides there
    too raises ValueError, because no threshold lies in the range. Returns (frequency, trials),
    trials being (f, passed) in the order run.
    """
    values = [float(value) for value in (reference, top, resolution)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("reference, top and resolution must be finite")
    reference, top, resolution = values
    if not reference > 0 or not top > 1 or not 0 < resolution < top - 1:
        raise ValueError("a positive reference, a top above 1 and a resolution inside the range are needed")
    low, high = (1.0, top) if guess is None else (float(guess[0]), float(guess[1]))
    if not 1 <= low < high <= top:
        raise ValueError(f"guess {guess} does not lie inside 1 to {top:g}")
    trials = []

    def trial(ratio):
        passed = divides(ratio * reference)
        if not isinstance(passed, (bool, np.bool_)):
            raise ValueError(f"divides({ratio * reference:.6g}) returned {passed!r}, not True or False")
        trials.append((ratio * reference, bool(passed)))
        return bool(passed)

    low_known = high_known = False
    while True:
        while high - low > resolution * (1 + 1e-9):
            middle = (low + high) / 2
            if trial(middle):
                low, low_known = middle, True
            else:
                high, high_known = middle, True
        if not low_known and low > 1:
            low = 1.0
        elif not high_known and high < top:
            high = top
        else:
            break
    if not low_known and not trial(1.0):
        return 0.0, trials
    if not high_known and trial(top):
        raise ValueError(f"the chain divides at every trial up to {top * reference:.6g} Hz")
    return low * reference, trials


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
