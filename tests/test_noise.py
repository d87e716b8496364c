import math

import numpy as np
import pytest

from tobrin_meas.noise import (
    fitted_frequency,
    fourier_eval,
    fourier_fit,
    integrated_jitter,
    interpolate_cyclic,
    kick_phase_shifts,
    oscillator_phase_noise,
    resistor_to_vctrl,
    ripple_jitter,
    rms_and_mean,
    sampled_density,
    step_sensitivities,
    total,
)

F0 = 4.8e9
T0 = 1 / F0


def stepped_sine(steps, stop=40 * T0, points_per_cycle=200, amplitude=1.5):
    """Sine at F0 whose phase jumps by each step's size at its time."""
    t = np.arange(0, stop, T0 / points_per_cycle)
    phase = np.zeros_like(t)
    for at, size in steps:
        phase += np.where(t >= at, size, 0.0)
    return t, amplitude * np.sin(2 * math.pi * F0 * t + phase)


# KICK PHASE SHIFTS
def test_phase_step_comes_back_with_its_size_and_sign():
    t, v = stepped_sine([(10.3 * T0, 0.02), (20.6 * T0, -0.05)])
    phases, shifts = kick_phase_shifts(t, v, [10.3 * T0, 20.6 * T0], settle=T0)
    assert shifts == pytest.approx([0.02, -0.05], abs=1e-4)
    # the first kick comes 0.3 of a cycle after a rising crossing
    assert phases[0] == pytest.approx(2 * math.pi * 0.3, abs=0.01)


def test_phase_advance_is_positive():
    t, v = stepped_sine([(12.25 * T0, 0.03)])
    _, shifts = kick_phase_shifts(t, v, [12.25 * T0], settle=T0)
    assert shifts[0] > 0.029


def test_too_few_crossings_between_kicks_raise():
    t, v = stepped_sine([(10 * T0, 0.01)])
    with pytest.raises(ValueError):
        kick_phase_shifts(t, v, [10 * T0, 11 * T0], settle=T0)


def test_garbled_wave_raises():
    t, v = stepped_sine([(10 * T0, 0.01)])
    v[500] = np.nan
    with pytest.raises(ValueError):
        kick_phase_shifts(t, v, [10 * T0], settle=T0)


# FOURIER FIT
def test_fourier_fit_recovers_rms_and_mean():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False) + 0.1
    values = 0.2 + np.sin(phases) + 0.3 * np.cos(2 * phases)
    coefficients = fourier_fit(phases, values)
    rms, mean = rms_and_mean(coefficients)
    assert mean == pytest.approx(0.2, abs=1e-9)
    assert rms == pytest.approx(math.sqrt(0.04 + 0.5 + 0.045), rel=1e-9)
    assert fourier_eval(coefficients, [0.0])[0] == pytest.approx(0.5, abs=1e-9)


def test_fourier_fit_needs_enough_points():
    with pytest.raises(ValueError):
        fourier_fit(np.arange(5.0), np.arange(5.0), order=4)


# OSCILLATOR PHASE NOISE
def test_white_noise_on_a_sine_sensitivity():
    # h = sin(theta) / q_max, flat density S: L = S / (4 q_max^2 w^2)
    q_max, density = 1e-12, 1e-22
    coefficients = np.zeros(9)
    coefficients[2] = 1 / q_max
    ssb = oscillator_phase_noise(np.array([1e6]), coefficients, lambda x: np.full_like(x, density), 1e6)
    expected = density / (4 * q_max**2 * (2 * math.pi * 1e6) ** 2)
    assert ssb[0] == pytest.approx(expected, rel=1e-6)


def test_flicker_corner_scales_with_the_mean_sensitivity():
    # mean 0.5, rms sqrt(0.25 + 0.5): the device corner of 3 MHz lands at 1 MHz
    coefficients = np.zeros(9)
    coefficients[0], coefficients[2] = 0.5, 1.0
    f = np.array([1e5, 1e6, 1e7])
    flat = np.full_like
    ssb = oscillator_phase_noise(f, coefficients, lambda x: flat(x, 1.0), 3e6)
    white = oscillator_phase_noise(f, coefficients, lambda x: flat(x, 1.0), 0.0)
    assert ssb / white == pytest.approx(1 + 1e6 / f, rel=1e-9)


def test_cyclostationary_noise_counts_where_the_sensitivity_is():
    coefficients = np.zeros(9)
    coefficients[2] = 1.0
    # noise only near the peaks of |sin| gives more than the same mean spread evenly
    peaked = oscillator_phase_noise([1e6], coefficients, lambda x: 2 * np.sin(x) ** 2, 0.0)
    even = oscillator_phase_noise([1e6], coefficients, lambda x: np.ones_like(x), 0.0)
    assert peaked[0] == pytest.approx(1.5 * even[0], rel=1e-6)


def test_negative_density_raises():
    with pytest.raises(ValueError):
        oscillator_phase_noise([1e6], np.ones(9), lambda x: -np.ones_like(x), 0.0)
    with pytest.raises(ValueError):
        oscillator_phase_noise([1e6], np.ones(9), lambda x: np.ones_like(x), float("nan"))


def test_cyclic_interpolation_wraps():
    function = interpolate_cyclic([0.0, math.pi], [1.0, 3.0])
    assert function(np.array([1.5 * math.pi]))[0] == pytest.approx(2.0)


# JITTER
def test_flat_profile_integrates_to_the_hand_value():
    # -100 dBc/Hz from 10 kHz to 20 MHz: sqrt(2 * 1e-10 * 19.99e6) / (2 pi 4.8 GHz) = 2.0966 ps
    f = np.logspace(3, 8, 50)
    jitter = integrated_jitter(f, np.full_like(f, 1e-10), F0, 10e3, 20e6)
    assert jitter == pytest.approx(2.0966e-12, rel=1e-3)


def test_sloped_profile_integrates_to_the_hand_value():
    # L = 1e-8 (1 MHz / f)^2: 2 * 1e-8 * 1e12 * (1/1e4 - 1/2e7) rad^2
    f = np.logspace(3, 8, 200)
    jitter = integrated_jitter(f, 1e-8 * (1e6 / f) ** 2, F0, 10e3, 20e6)
    expected = math.sqrt(2 * 1e-8 * 1e12 * (1 / 1e4 - 1 / 2e7)) / (2 * math.pi * F0)
    assert jitter == pytest.approx(expected, rel=2e-3)


def test_jitter_outside_the_data_raises():
    f = np.logspace(5, 8, 20)
    with pytest.raises(ValueError):
        integrated_jitter(f, np.full_like(f, 1e-10), F0, 10e3, 20e6)


def test_jitter_of_garbled_profile_raises():
    f = np.logspace(3, 8, 20)
    profile = np.full_like(f, 1e-10)
    profile[4] = np.nan
    with pytest.raises(ValueError):
        integrated_jitter(f, profile, F0, 10e3, 20e6)
    with pytest.raises(ValueError):
        integrated_jitter(f[::-1], np.full_like(f, 1e-10), F0, 10e3, 20e6)


# BUDGET TOTAL
def test_total_is_the_root_sum_of_squares_in_either_order():
    parts = {"oscillator": 0.6, "reference path": 0.3, "filter": 0.2}
    reverse = dict(reversed(list(parts.items())))
    assert total(parts) == pytest.approx(0.7, rel=1e-12)
    assert total(reverse) == pytest.approx(0.7, rel=1e-12)


def test_total_of_nothing_or_garbage_raises():
    with pytest.raises(ValueError):
        total({})
    with pytest.raises(ValueError):
        total({"oscillator": float("nan")})
    with pytest.raises(ValueError):
        total({"oscillator": -0.1})


# SAMPLED NOISE
def test_white_noise_above_nyquist_folds_flat():
    f = np.linspace(1e3, 800e6, 80000)
    density = np.full_like(f, 1e-30)
    # everything from 80 MHz to 800 MHz lands in 0 to 80 MHz: nine times more on top
    folded = sampled_density(f, density, 160e6, np.array([1e6]))
    assert folded[0] == pytest.approx(1e-30 * (1 + 720 / 80), rel=1e-3)


def test_sampled_density_needs_coverage():
    f = np.linspace(1e6, 50e6, 100)
    with pytest.raises(ValueError):
        sampled_density(f, np.ones_like(f), 160e6, np.array([1e6]))


# FILTER
def test_resistor_noise_divides_between_the_capacitors_below_the_pole():
    r, c1, c2 = 16.3e3, 24e-12, 1.24e-12
    expected = 4 * 1.380649e-23 * 300 * r * (c1 / (c1 + c2)) ** 2
    assert resistor_to_vctrl([1e3], r, c1, c2, 300.0)[0] == pytest.approx(expected, rel=1e-3)
    # a decade above the 8 MHz pole C2 takes it down by about 20 dB
    above = resistor_to_vctrl([80e6], r, c1, c2, 300.0)[0]
    assert above == pytest.approx(expected / (1 + (80e6 / 8.2e6) ** 2), rel=0.05)


# SUPPLY RIPPLE
def test_ripple_jitter_from_pushing():
    # 10 MHz/V, 20 mV at 1 MHz: 0.2 rad peak, error gain 0.5, at 4.8 GHz
    jitter = ripple_jitter(10e6, 20e-3, 1e6, F0, 0.5)
    assert jitter == pytest.approx(0.1 / (2 * math.pi * F0) / math.sqrt(2), rel=1e-9)
    assert ripple_jitter(-10e6, 20e-3, 1e6, F0, 0.5) == pytest.approx(jitter)


def test_ripple_adds_the_pump_path():
    alone = ripple_jitter(0.0, 20e-3, 1e6, F0, 0.5, 1e-12)
    assert alone == pytest.approx(1e-12 / math.sqrt(2))


def test_ripple_garbled_input_raises():
    with pytest.raises(ValueError):
        ripple_jitter(float("nan"), 20e-3, 1e6, F0, 0.5)
    with pytest.raises(ValueError):
        ripple_jitter(1e6, 20e-3, 0.0, F0, 0.5)


# FITTED FREQUENCY
def test_fitted_frequency_of_a_sine_with_unequal_edges():
    t = np.arange(0, 3e-9, T0 / 50)
    v = np.sin(2 * math.pi * 4.81e9 * t) + 0.2
    assert fitted_frequency(t, v, 0.5e-9, 2.5e-9) == pytest.approx(4.81e9, rel=1e-6)
    assert fitted_frequency(t, -v, 0.5e-9, 2.5e-9) == pytest.approx(4.81e9, rel=1e-6)


def test_fitted_frequency_reads_a_change_of_a_tenth_of_a_percent():
    t = np.arange(0, 4e-9, T0 / 50)
    faster = np.sin(2 * math.pi * 4.8048e9 * t)
    slower = np.sin(2 * math.pi * 4.8e9 * t)
    difference = fitted_frequency(t, faster, 1e-9, 2e-9) - fitted_frequency(t, slower, 1e-9, 2e-9)
    assert difference == pytest.approx(4.8e6, rel=1e-3)


def test_fitted_frequency_needs_crossings():
    t = np.arange(0, 3e-9, T0 / 50)
    v = np.sin(2 * math.pi * F0 * t)
    with pytest.raises(ValueError):
        fitted_frequency(t, v, 1e-9, 1.3e-9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        fitted_frequency(t, v, 0.0, 3e-9)


# STEPS READ IN RUNS OF THEIR OWN
def test_separate_steps_read_against_the_base():
    result = step_sensitivities(4.800e9, 4.781e9, 4.8027e9, 0.05, 5e-3, 5e-3, separate=True)
    assert result["pushing_held"] == pytest.approx(-380e6)
    assert result["gate_gain"] == pytest.approx(0.54e9)
    swapped = step_sensitivities(4.800e9, 4.8027e9, 4.781e9, 0.05, 5e-3, 5e-3, separate=True)
    assert swapped["pushing_held"] == pytest.approx(54e6)
    assert swapped["gate_gain"] == pytest.approx(-3.8e9)
    with pytest.raises(ValueError, match="moved"):
        step_sensitivities(4.800e9, 4.781e9, 4.8027e9, 0.05, 0.2e-3, 5e-3, separate=True)
