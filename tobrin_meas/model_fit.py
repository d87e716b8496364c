import math
from dataclasses import dataclass

import numpy as np

BANKS = 16


# OSCILLATOR FIT

@dataclass(frozen=True)
class Tuning:
    """One mode's tuning, 1/f^2 = a + b bank + d x + e x^2 with x = vctrl - vcm."""

    a: float  # 1/Hz^2
    b: float  # 1/Hz^2 a bank code
    d: float  # 1/Hz^2 a volt
    e: float  # 1/Hz^2 a volt squared

    def inverse_square(self, bank, offset):
        return self.a + self.b * bank + self.d * offset + self.e * offset ** 2

    def frequency(self, bank, offset):
        value = self.inverse_square(bank, offset)
        if not value > 0:
            raise ValueError(f"the fit gives no frequency at bank {bank}, offset {offset:+.3f} V")
        return value ** -0.5

    def kvco(self, bank, offset):
        """df/dvctrl in Hz/V."""
        return -0.5 * self.frequency(bank, offset) ** 3 * (self.d + 2 * self.e * offset)

    def offset_for(self, bank, target):
        """vctrl - vcm that puts this bank on target, the root nearest vcm, or None if none is real."""
        if not target > 0:
            raise ValueError("the target frequency must be positive")
        constant = self.a + self.b * bank - target ** -2.0
        if abs(self.e) < 1e-9 * abs(self.d):
            return -constant / self.d
        discriminant = self.d ** 2 - 4 * self.e * constant
        if discriminant < 0:
            return None
        root = math.sqrt(discriminant)
        roots = ((-self.d + root) / (2 * self.e), (-self.d - root) / (2 * self.e))
        return min(roots, key=abs)


def fit_tuning(banks, bank_frequencies, offsets, offset_frequencies):
    """Tuning from bank codes run at vcm and vctrl offsets run at one code, both of one mode.

    The bank line (a, b) and the vctrl parabola (d, e) are fitted apart. The bank steps are not
    exactly binary, so a joint fit lets the bank misfit at the stepped code bend the parabola.
    Two bank codes and three vctrl offsets at least are needed.
    """
    banks, bank_frequencies = _points(banks, bank_frequencies, 2, "bank codes")
    offsets, offset_frequencies = _points(offsets, offset_frequencies, 3, "vctrl offsets")
    b, a = np.polyfit(banks, bank_frequencies ** -2.0, 1)
    e, d, _ = np.polyfit(offsets, offset_frequencies ** -2.0, 2)
    if _still(d, offsets, offset_frequencies):
        raise ValueError("the frequency does not move with vctrl")
    return Tuning(float(a), float(b), float(d), float(e))


# A fitted slope of exactly flat data comes out as 0 or as about 1e-35 depending on the host's BLAS
# kernels, so a slope counts as zero when it moves the frequency by less than this fraction over
# the fitted span.
STILL_FRACTION = 1e-6


def _still(slope, x, frequencies):
    """True when slope (of 1/f^2 against x) moves f by less than STILL_FRACTION over the span of x."""
    inverse_square = float(np.mean(frequencies ** -2.0))
    return 0.5 * abs(slope) * float(np.ptp(x)) < STILL_FRACTION * inverse_square


def _points(x, frequencies, distinct, what):
    x = np.asarray(x, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if not (x.ndim == 1 and x.shape == frequencies.shape):
        raise ValueError(f"the {what} and their frequencies must be two lists of one length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(frequencies))):
        raise ValueError("the tuning points must be finite")
    if not np.all(frequencies > 0):
        raise ValueError("frequencies must be positive")
    if np.unique(x).size < distinct:
        raise ValueError(f"{distinct} distinct {what} at least are needed")
    return x, frequencies


def fit_error_hz(tuning, banks, offsets, frequencies):
    """Largest |measured - fitted| frequency over (bank, vctrl - vcm, frequency) points."""
    return max(abs(f - tuning.frequency(bank, offset)) for bank, offset, f in zip(banks, offsets, frequencies))


# END BANDS

def code(mode, bank):
    """The 5-bit search code {mode, bank}, with mode 1 the high mode."""
    if mode not in (0, 1) or not 0 <= bank < BANKS:
        raise ValueError(f"no code for mode {mode}, bank {bank}")
    return 16 * mode + bank


def landings(tunings, target):
    """{code: vctrl - vcm on target} over both modes and every bank; None where no vctrl reaches it.

    tunings maps the mode (0 low, 1 high) to its Tuning.
    """
    if set(tunings) != {0, 1}:
        raise ValueError("a tuning for each mode (0 and 1) is needed")
    return {code(mode, bank): tunings[mode].offset_for(bank, target)
            for mode in (0, 1) for bank in range(BANKS)}


def landing_codes(table, win_low, win_high):
    """Every code, in order, whose landing lies inside the window [win_low, win_high].

    table maps each code to its vctrl - vcm on target (None where it never gets there). These are
    the codes that the search and the one window step can leave the loop on.
    """
    if not win_low < 0 < win_high:
        raise ValueError("the window must hold vcm, with win_low below and win_high above it")
    if not table:
        raise ValueError("the band table is empty")
    inside = []
    for key, offset in table.items():
        if offset is None:
            continue
        if not math.isfinite(offset):
            raise ValueError(f"code {key} has a landing of {offset}")
        if win_low <= offset <= win_high:
            inside.append(key)
    if not inside:
        raise ValueError("no band holds the target inside the vctrl window")
    return sorted(inside)


def end_bands(table, win_low, win_high):
    """Lowest and highest code that the loop can be left on."""
    inside = landing_codes(table, win_low, win_high)
    return inside[0], inside[-1]


# WORST CASE

def margin(value, low=None, high=None):
    """Distance from value to the nearer bound, negative outside."""
    if low is None and high is None:
        raise ValueError("a bound is needed")
    if not math.isfinite(value):
        raise ValueError(f"{value} has no margin")
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


def worst(values, low=None, high=None):
    """Key of the value with the least margin to either bound (the first such key on a tie)."""
    if not values:
        raise ValueError("no values")
    return min(values, key=lambda key: margin(values[key], low, high))


# DIVIDER MARGIN

def highest_dividing(divides, low, high, runs):
    """Highest frequency found to divide in [low, high], with exactly `runs` calls of divides(f)
    unless the first, at high, passes.

    After the top fails, a bisection takes the runs left but one. If a middle passed, the last
    run bisects once more. Otherwise it goes to low, which must pass. The answer is the highest
    frequency seen to pass, so it lies at most (high - low) / 2^(runs - 1) below the true edge
    once a middle has passed. Returns (frequency, results) with results a list of (f, passed)
    in the order run.
    """
    if not 0 < low < high:
        raise ValueError("need 0 < low < high")
    if runs < 3:
        raise ValueError("three runs at least are needed")
    results = []

    def trial(frequency):
        passed = bool(divides(frequency))
        results.append((frequency, passed))
        return passed

    if trial(high):
        return high, results
    passing, failing, seen = low, high, False
    for _ in range(runs - 2):
        middle = (passing + failing) / 2
        if trial(middle):
            passing, seen = middle, True
        else:
            failing = middle
    if seen:
        middle = (passing + failing) / 2
        if trial(middle):
            passing = middle
    elif not trial(low):
        raise ValueError(f"the divider fails at the lower end of the search, {low / 1e9:.4f} GHz")
    return passing, results


def margin_pct(highest, reference):
    if not (highest > 0 and reference > 0):
        raise ValueError("frequencies must be positive")
    return (highest / reference - 1) * 100


def scaled_tuning(reference, banks, frequencies):
    """Tuning of another mode from its bank codes at vcm, with the reference mode's vctrl terms
    scaled by the ratio of the two bank slopes.

    1/f^2 = L (C_fixed + C_bank + C_varactor), and the bank and the varactors hang on the same
    ports in both modes, so d and e follow b when L changes.
    """
    banks, frequencies = _points(banks, frequencies, 2, "bank codes")
    b, a = np.polyfit(banks, frequencies ** -2.0, 1)
    if not (reference.b > 0 and b > 0) or _still(b, banks, frequencies):
        raise ValueError("both modes need a bank slope above zero")
    ratio = b / reference.b
    return Tuning(float(a), float(b), reference.d * ratio, reference.e * ratio)


