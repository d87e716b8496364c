"""Oscillator impulse sensitivity, phase-noise sums and their integration to jitter."""

import math

import numpy as np

from .edges import crossings

BOLTZMANN = 1.380649e-23


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is empty or holds a value that is not finite")
    return values


# IMPULSE SENSITIVITY
def kick_phase_shifts(t, v, kick_times, settle, guard=0.0, order=3):
    """Phase (rad, from the last rising zero crossing) and phase step (rad) of each kick.

    Every zero crossing, both edges, is fitted at once: a polynomial in the half-cycle count for
    the slow drift, an alternating term for unequal edges, and one step at each kick. Crossings
    from a kick to `settle` after it, and `guard` before the next, are left out. Crossings that
    come earlier after a kick are a phase advance and give a positive step.
    """
    t = _finite("time", t)
    v = _finite("signal", v)
    kicks = np.sort(_finite("kick times", kick_times))
    rising = crossings(t, v, 0.0, "rise")
    both = crossings(t, v, 0.0, "both")
    if rising.size < 4 or rising[0] > kicks[0] or rising[-1] < kicks[-1]:
        raise ValueError("too few crossings around the kicks for a phase fit")
    half = float(np.median(np.diff(rising))) / 2
    count = np.round((both - rising[0]) / half)

    keep = np.ones(both.size, dtype=bool)
    for kick in kicks:
        keep &= ~((both > kick - guard) & (both < kick + settle))
    bounds = np.concatenate(([-np.inf], kicks, [np.inf]))
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if np.count_nonzero(keep & (both > start) & (both < stop)) < 2:
            raise ValueError(f"fewer than 2 crossings kept between kicks at {start:.4g} and {stop:.4g} s")

    scale = (count - count.mean()) / max(np.ptp(count), 1.0)
    columns = [scale**power for power in range(order + 1)]
    columns.append(np.where(count % 2 == 0, 0.5, -0.5))
    columns += [(both > kick).astype(float) for kick in kicks]
    matrix = np.column_stack(columns)[keep]
    solution, *_ = np.linalg.lstsq(matrix, both[keep], rcond=None)
    steps = solution[order + 2:]

    last_rise = np.array([rising[rising <= kick][-1] for kick in kicks])
    phases = 2 * math.pi * ((kicks - last_rise) / (2 * half) % 1.0)
    return phases, -math.pi * steps / half


def fourier_fit(phases, values, order=4):
    """Least-squares Fourier series c0 + sum a_n cos(n x) + b_n sin(n x); returns [c0, a1, b1, ...]."""
    phases = _finite("phases", phases)
    values = _finite("values", values)
    if phases.size != values.size:
        raise ValueError("phases and values differ in length")
    if phases.size < 2 * order + 2:
        raise ValueError(f"{phases.size} points are too few for a Fourier fit of order {order}")
    columns = [np.ones_like(phases)]
    for n in range(1, order + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return result


def rms_and_mean(coefficients):
    """Rms over one cycle and mean of a Fourier series from fourier_fit."""
    mean = float(coefficients[0])
    return math.sqrt(mean**2 + 0.5 * float(np.sum(np.square(coefficients[1:])))), mean


# OSCILLATOR PHASE NOISE
def oscillator_phase_noise(offsets, sensitivity, white, flicker_corner, grid=256):
    """Single-sideband phase noise L(f) (1/Hz, linear) of a free-running oscillator.

    sensitivity: Fourier coefficients of the phase step per unit charge (rad/C) against the
    cycle phase. white: callable of the cycle phase giving the one-sided noise current density
    (A^2/Hz) at the carrier, which enters with the sensitivity at that phase. flicker_corner
    (Hz) is the device noise's own 1/f corner, which reaches the phase noise scaled by
    (mean / rms)^2 of the sensitivity (Hajimiri and Lee).
    """
    offsets = _finite("offsets", offsets)
    if np.any(offsets <= 0) or not math.isfinite(flicker_corner) or flicker_corner < 0:
        raise ValueError("offsets must be positive and the flicker corner finite and not negative")
    theta = 2 * math.pi * np.arange(grid) / grid
    h = fourier_eval(sensitivity, theta)
    s_white = _finite("white density", white(theta))
    if np.any(s_white < 0):
        raise ValueError("a noise density is negative")
    rms, mean = rms_and_mean(sensitivity)
    corner = flicker_corner * (mean / rms) ** 2
    white_part = float(np.mean(h**2 * s_white))
    return white_part / (2 * (2 * math.pi * offsets) ** 2) * (1 + corner / offsets)


def interpolate_cyclic(phases, values):
    """Callable that interpolates values given at cycle phases (rad) around the cycle."""
    phases = np.mod(_finite("phases", phases), 2 * math.pi)
    values = _finite("values", values)
    order = np.argsort(phases)
    x = np.concatenate((phases[order] - 2 * math.pi, phases[order], phases[order] + 2 * math.pi))
    y = np.tile(values[order], 3)
    return lambda theta: np.interp(np.mod(theta, 2 * math.pi), x, y)


# SAMPLED NOISE
def sampled_density(frequency, density, f_sample, offsets):
    """One-sided density at offsets of a noise read once a sample period.

    Below half the sample rate the density is taken as it is. Everything above folds back and
    is spread flat over zero to half the sample rate.
    """
    frequency = _finite("frequency", frequency)
    density = _finite("density", density)
    if frequency.size != density.size or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise and match the density")
    nyquist = f_sample / 2
    if frequency[0] > np.min(offsets) or frequency[-1] <= nyquist:
        raise ValueError("the density does not cover the offsets and half the sample rate")
    above = frequency >= nyquist
    folded = np.trapezoid(density[above], frequency[above]) / nyquist
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(density))) + folded


# LOOP SHAPING
def resistor_to_vctrl(f, r, c1, c2, temperature_k):
    """Noise density (V^2/Hz) at vctrl from the series resistor of an R-C1 zero shunted by C2."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    transfer = (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))
    return 4 * BOLTZMANN * temperature_k * r * np.abs(transfer) ** 2


# JITTER
def integrated_jitter(offsets, ssb, f_carrier, f_low, f_high, points=2000):
    """Rms jitter (s) of a single-sideband phase noise L(f) (1/Hz, linear) from f_low to f_high."""
    offsets = _finite("offsets", offsets)
    ssb = _finite("phase noise", ssb)
    if offsets.size != ssb.size or offsets.size < 2:
        raise ValueError("offsets and phase noise must match, with at least two points")
    if np.any(np.diff(offsets) <= 0) or np.any(ssb <= 0):
        raise ValueError("offsets must rise and the phase noise must be positive")
    if not offsets[0] <= f_low < f_high <= offsets[-1]:
        raise ValueError(f"the data span {offsets[0]:.3g} to {offsets[-1]:.3g} Hz, not {f_low:.3g} to {f_high:.3g}")
    grid = np.logspace(math.log10(f_low), math.log10(f_high), points)
    level = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(ssb)))
    return math.sqrt(2 * np.trapezoid(level, grid)) / (2 * math.pi * f_carrier)


def total(parts):
    """Root sum of squares of uncorrelated parts, given as {name: rms}."""
    if not parts:
        raise ValueError("no parts to add")
    values = _finite("parts", list(parts.values()))
    if np.any(values < 0):
        raise ValueError("an rms part is negative")
    return math.sqrt(float(np.sum(values**2)))


# SUPPLY RIPPLE
def ripple_jitter(pushing, ripple_peak, f_ripple, f_carrier, error_gain, pump_seconds_peak=0.0):
    """Added rms jitter (s) of a sine supply ripple.

    pushing (Hz/V) gives the oscillator's phase modulation, ripple_peak * pushing / f_ripple rad
    peak, which the loop passes with error_gain = |1/(1 + L)|. pump_seconds_peak is the peak
    timing error that the ripple causes through the pump, already shaped by the loop. The two
    are added in magnitude, which is the worse case of their phases.
    """
    for name, value in (("pushing", pushing), ("ripple", ripple_peak), ("frequency", f_ripple),
                        ("carrier", f_carrier), ("error gain", error_gain), ("pump", pump_seconds_peak)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    if f_ripple <= 0 or f_carrier <= 0 or error_gain < 0:
        raise ValueError("frequencies must be positive and the error gain not negative")
    phase_peak = abs(pushing) * ripple_peak / f_ripple * error_gain
    peak = phase_peak / (2 * math.pi * f_carrier) + abs(pump_seconds_peak)
    return peak / math.sqrt(2)


def dbc(ssb):
    return 10 * np.log10(ssb)


# STEP SENSITIVITIES
def step_sensitivities(f_base, f_supply, f_gate, supply_step, gate_step, applied_step, separate=False):
    """Pushing (Hz/V) and tail gate sensitivity (Hz/V) from the frequency before a supply step,
    after it, and after a later step of gate_step volts on the tails' gate. With separate, each
    step is read on its own against f_base (a run of its own). The gate must have moved by a
    fifth to once and a fifth of the applied step, in its direction."""
    for name, value in (("frequency", f_base), ("frequency", f_supply), ("frequency", f_gate),
                        ("supply step", supply_step), ("gate step", gate_step), ("applied step", applied_step)):
        if not math.isfinite(value):
            raise ValueError(f"the {name} is not finite")
    if min(f_base, f_supply, f_gate) <= 0 or abs(supply_step) < 1e-6 or abs(applied_step) < 1e-6:
        raise ValueError("frequencies must be positive and the steps not zero")
    if not 0.2 <= gate_step / applied_step <= 1.2:
        raise ValueError(f"the tails' gate moved {gate_step * 1e3:.2f} mV for a {applied_step * 1e3:.2f} mV step")
    before_gate = f_base if separate else f_supply
    return dict(f_base=f_base, pushing_held=(f_supply - f_base) / supply_step, gate_gain=(f_gate - before_gate) / gate_step)


def fitted_frequency(t, v, start, stop):
    """Frequency (Hz) of the zero crossings of v inside [start, stop], from a least-squares line
    through every crossing, both edges, with an alternating term for unequal edges.

    A line through every crossing reads a few nanoseconds of a simulated oscillator several
    times more steadily than the first and last rising crossings alone, whose interpolation
    error is not averaged."""
    t = _finite("time", t)
    v = _finite("signal", v)
    both = crossings(t, v, 0.0, "both", start, stop)
    rising = crossings(t, v, 0.0, "rise", start, stop)
    if rising.size < 3 or both.size < 6:
        raise ValueError(f"{both.size} zero crossings in the window, at least 6 are needed")
    alternate = np.where(np.isin(both, rising), 0.5, -0.5)
    matrix = np.column_stack((np.ones(both.size), np.arange(both.size), alternate))
    solution, *_ = np.linalg.lstsq(matrix, both, rcond=None)
    if not solution[1] > 0:
        raise ValueError("the zero crossings do not advance")
    return 1 / (2 * float(solution[1]))


def frequency_to_phase(frequency, density, offsets):
    """Phase noise density (rad^2/Hz) at offsets of a one-sided frequency noise density (Hz^2/Hz)
    given at rising frequencies, S_phi = S_f / f^2."""
    frequency = _finite("frequency", frequency)
    density = _finite("frequency noise", density)
    offsets = _finite("offsets", offsets)
    if frequency.size != density.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise and match the density")
    if np.any(density < 0) or np.any(offsets <= 0):
        raise ValueError("densities must not be negative and offsets must be positive")
    if offsets.min() < frequency[0] or offsets.max() > frequency[-1]:
        raise ValueError("the density does not cover the offsets")
    return np.interp(offsets, frequency, density) / offsets**2
