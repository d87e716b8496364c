import numpy as np
from scipy.signal import zoom_fft

from .waves import segment, uniform

MIN_CYCLES = 20
OVERSAMPLE = 16           # grid points per DFT bin
MAX_SAMPLES = 1 << 23
GUARD_BINS = 16           # Hann leakage of the carrier below -80 dBc


def tone_level_db(t, v, f, start=None, stop=None, search=0.02):
    """Level (dB re 1 V peak) of the strongest component within ±search·f of f."""
    if not 0 < search < 1:
        raise ValueError(f"search must be between 0 and 1, got {search:g}")
    spectrum = _Spectrum(t, v, f, start, stop, f * (1 + search))
    return spectrum.strongest(f * (1 - search), f * (1 + search))[1]


def relative_dbc(t, v, f_carrier, band, start=None, stop=None, search=0.02):
    """Strongest component inside band = (f_lo, f_hi) against the carrier, in dBc."""
    low, high = (float(edge) for edge in band)
    if not 0 <= low < high:
        raise ValueError(f"band must be (f_lo, f_hi) with 0 <= f_lo < f_hi, got {band}")
    spectrum = _Spectrum(t, v, f_carrier, start, stop, max(high, f_carrier * (1 + search)))

    guard = GUARD_BINS / spectrum.span
    if low - guard < f_carrier < high + guard:
        raise ValueError(f"band {low:g} to {high:g} Hz is within {GUARD_BINS} bins "
                         f"({guard:g} Hz) of the carrier, lengthen the window or move the band")

    carrier = spectrum.strongest(f_carrier * (1 - search), f_carrier * (1 + search))[1]
    return spectrum.strongest(low, high)[1] - carrier


def tone_frequency(t, v, f, start=None, stop=None, search=0.02):
    """Frequency (Hz) of the strongest component within ±search·f of f."""
    spectrum = _Spectrum(t, v, f, start, stop, f * (1 + search))
    return spectrum.strongest(f * (1 - search), f * (1 + search))[0]


# WINDOWED DFT

class _Spectrum:

    def __init__(self, t, v, f_carrier, start, stop, f_max):
        t, v = segment(t, v, start, stop)
        self.span = t[-1] - t[0]
        cycles = self.span * f_carrier
        if not cycles >= MIN_CYCLES:
            raise ValueError(f"window holds {cycles:.1f} cycles of {f_carrier:g} Hz, "
                             f"at least {MIN_CYCLES} are needed")

        # Resample at the simulator's own density, not just above Nyquist,
        # because harmonics of a square wave would otherwise fold into the band.
        step = min(np.median(np.diff(t)), 1 / (8 * f_max))
        if self.span / step > MAX_SAMPLES:
            raise ValueError(f"window needs {self.span / step:.0f} samples, "
                             f"more than {MAX_SAMPLES}")
        _, samples = uniform(t, v, step)

        window = np.hanning(samples.size)
        gain = window.sum()
        samples = (samples - np.dot(window, samples) / gain) * window
        self.samples, self.gain, self.rate = samples, gain, 1 / step

    def strongest(self, low, high):
        """(frequency, dB re 1 V peak) of the largest DFT magnitude in [low, high]."""
        if high >= self.rate / 2:
            raise ValueError(f"{high:g} Hz is above half the sample rate")
        count = int(np.ceil((high - low) * self.span * OVERSAMPLE)) + 1
        count = max(count, 33)
        grid = np.linspace(low, high, count)
        magnitude = np.abs(zoom_fft(self.samples, [low, high], count,
                                    fs=self.rate, endpoint=True))
        best = int(np.argmax(magnitude))
        amplitude = 2 * magnitude[best] / self.gain
        return grid[best], 20 * np.log10(max(amplitude, 1e-30))
