"""Small-signal design of the sub-sampling loop: filter and pump gain from measured block gains."""

import math
from dataclasses import dataclass

import numpy as np

# PLAN TARGETS
CROSSOVER_HZ = 1.8e6
ZERO_HZ = 0.40e6
POLE_HZ = 8.1e6

# PUMP GAIN CODES
CODE_RATIOS = (0.77, 0.86, 1.0, 1.17)  # det_gain scale of codes 0 to 3, ss_pump
GAIN_RESET = 0b10101010  # GAIN register at reset, code 2 for every {mode, bank[3]}


def pump_code(gain_register, mode, bank):
    """The 2-bit pump code that the GAIN register holds for {mode, bank[3]}."""
    if not 0 <= gain_register <= 0xFF or mode not in (0, 1) or not 0 <= bank <= 15:
        raise ValueError(f"no pump code for register {gain_register}, mode {mode}, bank {bank}")
    field = 2 * mode + (bank >> 3)
    return (gain_register >> (2 * field)) & 0b11


def code_ratio(gain_register, mode, bank):
    return CODE_RATIOS[pump_code(gain_register, mode, bank)]


@dataclass
class LoopGains:
    amplitude: float  # differential peak at the sampler, V
    gm: float  # pump transconductance while the pulse is open, S
    duty: float  # Tp / T_ref
    kvco: float  # Hz/V
    f_ref: float  # Hz

    @classmethod
    def from_detector(cls, detector_a_per_s, kvco, f_ref, ratio=30):
        """Gains from a measured detector slope (mean pump current per second of sampling error).

        The slope already holds A, gm and Tp/T_ref, so it is carried in the amplitude term.
        """
        return cls(detector_a_per_s / (2 * math.pi * ratio * f_ref), 1.0, 1.0, kvco, f_ref)

    @classmethod
    def from_detector_per_rad(cls, detector_a_per_rad, kvco, f_ref, ratio=30):
        """Gains from the pump current per radian of oscillator phase, which holds at either rate."""
        return cls.from_detector(detector_a_per_rad * 2 * math.pi * ratio * f_ref, kvco, f_ref, ratio)

    @property
    def forward(self):
        """Gain ahead of the filter and the oscillator's integrator, in A/s per ohm of Z."""
        return self.amplitude * self.gm * self.duty * 2 * math.pi * self.kvco


@dataclass
class Filter:
    r: float
    c1: float
    c2: float

    def impedance(self, s):
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2 + s * self.r * self.c1 * self.c2))

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r * self.c1)

    @property
    def pole_hz(self):
        if self.c2 == 0:
            return math.inf
        return (self.c1 + self.c2) / (2 * math.pi * self.r * self.c1 * self.c2)


def open_loop(f, gains, loop_filter, delay=True):
    """L(j 2 pi f), with the half-reference-period delay of the sample and hold."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    gain = gains.forward * loop_filter.impedance(s) / s
    if delay:
        gain = gain * np.exp(-s * 0.5 / gains.f_ref)
    return gain


def _bisect(function, low, high, steps=200):
    """Root of a function that changes sign once between low and high (log-spaced search)."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ValueError("no crossing between %g and %g Hz" % (low, high))
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) * f_low > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover_hz(gains, loop_filter, delay=True, low=1e3, high=1e9):
    return _bisect(lambda f: abs(open_loop(f, gains, loop_filter, delay)) - 1, low, high)


def phase_margin_deg(gains, loop_filter, delay=True):
    fc = crossover_hz(gains, loop_filter, delay)
    s = 2j * math.pi * fc
    phase = np.angle(gains.forward * loop_filter.impedance(s) / s, deg=True)
    if delay:
        phase -= 360 * fc * 0.5 / gains.f_ref
    return 180 + phase


def closed_loop_bandwidth_hz(gains, loop_filter, delay=True, high=1e9):
    """Highest frequency at which |L/(1+L)| falls through -3 dB."""
    grid = np.logspace(3, math.log10(high), 4000)
    gain = open_loop(grid, gains, loop_filter, delay)
    magnitude = np.abs(gain / (1 + gain)) - 1 / math.sqrt(2)
    above = np.nonzero(magnitude > 0)[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise ValueError("closed loop has no -3 dB point below %g Hz" % high)
    i = above[-1]

    def excess(f):
        g = open_loop(f, gains, loop_filter, delay)
        return abs(g / (1 + g)) - 1 / math.sqrt(2)

    return _bisect(excess, grid[i], grid[i + 1], steps=80)


def design_filter(gains, crossover=CROSSOVER_HZ, zero=ZERO_HZ, pole=POLE_HZ):
    """R, C1, C2 that put the zero, the pole and the crossover where asked."""
    if not 0 < zero < crossover < pole:
        raise ValueError("need zero < crossover < pole")
    wc = 2 * math.pi * crossover
    ratio = pole / zero
    total = gains.forward * abs(1 + 1j * crossover / zero) / (wc**2 * abs(1 + 1j * crossover / pole))
    c1 = total * (ratio - 1) / ratio
    c2 = c1 / (ratio - 1)
    r = 1 / (2 * math.pi * zero * c1)
    return Filter(r, c1, c2)


def gm_for_filter(gains, loop_filter, crossover=CROSSOVER_HZ):
    """Pump transconductance that puts a given filter's crossover where asked."""
    s = 2j * math.pi * crossover
    needed = abs(s) / abs(loop_filter.impedance(s))
    return needed / (gains.amplitude * gains.duty * 2 * math.pi * gains.kvco)


def summary(gains, loop_filter):
    return {
        "crossover_mhz": crossover_hz(gains, loop_filter) / 1e6,
        "pm_deg": phase_margin_deg(gains, loop_filter),
        "bw_mhz": closed_loop_bandwidth_hz(gains, loop_filter) / 1e6,
        "zero_mhz": loop_filter.zero_hz / 1e6,
        "pole_mhz": loop_filter.pole_hz / 1e6,
    }


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--amplitude", type=float, default=0.8, help="V, differential peak")
    parser.add_argument("--gm", type=float, default=100e-6, help="S")
    parser.add_argument("--duty", type=float, default=0.45)
    parser.add_argument("--kvco", type=float, default=100e6, help="Hz/V")
    parser.add_argument("--fref", type=float, default=160e6)
    parser.add_argument("--detector", type=float, help="measured detector slope, uA/ps (replaces A, gm, duty)")
    parser.add_argument("--r", type=float, help="evaluate this filter instead of designing one")
    parser.add_argument("--c1", type=float)
    parser.add_argument("--c2", type=float)
    args = parser.parse_args()

    if args.detector is None:
        gains = LoopGains(args.amplitude, args.gm, args.duty, args.kvco, args.fref)
    else:
        gains = LoopGains.from_detector(args.detector * 1e6, args.kvco, args.fref)
    if args.r is None:
        chosen = design_filter(gains)
    else:
        chosen = Filter(args.r, args.c1, args.c2)
    print("r_kohm %.3f c1_pf %.2f c2_pf %.3f" % (chosen.r / 1e3, chosen.c1 * 1e12, chosen.c2 * 1e12))
    for key, value in summary(gains, chosen).items():
        print(key, "%.3f" % value)
