import math

import numpy as np
import pytest

from tobrin_meas.loop import (
    bank_frequencies,
    divider_phase,
    edge_errors_ps,
    edge_offset_ps,
    filter_preset,
    filter_time_constant,
    harmonic_slope,
    zero_slope,
    held_voltages,
    inverse_square_tuning,
    last_cycles,
    lock_error_ps,
    lock_point,
    nearest,
    port_phase,
    preset_volt_seconds,
    quadratic_tuning,
    filter_current,
    ratio_error_ppm,
    sampling_delays,
    sine_fit,
    sine_zeros,
    step_difference_pct,
    start_delay,
)

F_REF = 160e6
T_REF = 1 / F_REF
F_VCO = 30 * F_REF
AMPLITUDE = 0.8
VDD = 1.8
SLOPE = 2 * math.pi * F_VCO * AMPLITUDE  # held volts per second of edge shift for an ideal held sine
T_VCO = 1 / F_VCO


def square(t, period, fall_at, vdd=VDD, edge=20e-12):
    """Clock high for the first half of each period, crossing half of vdd falling at fall_at + k period."""
    phase = np.mod(t - fall_at + period / 2 + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def held_trace(errors_ps, step=1e-12):
    """Sampler output: tracks the port while the clock is high, holds A sin(2 pi f dt) while low."""
    cycles = len(errors_ps) + 1
    t = np.arange(0, cycles * T_REF, step)
    clock = square(t, T_REF, T_REF / 2)
    port = AMPLITUDE * np.sin(2 * math.pi * F_VCO * t)
    held = port.copy()
    for k, error in enumerate(errors_ps):
        hold = (t >= (k + 0.5) * T_REF) & (t < (k + 1) * T_REF)
        held[hold] = AMPLITUDE * math.sin(2 * math.pi * F_VCO * error * 1e-12)
    return t, held, clock


def test_edge_error_known_answer():
    volts = 2 * math.pi * F_VCO * AMPLITUDE * 3e-12
    assert edge_errors_ps([volts], SLOPE)[0] == pytest.approx(3.0, rel=1e-9)
    assert edge_errors_ps([-volts], SLOPE)[0] == pytest.approx(-3.0, rel=1e-9)
    assert edge_errors_ps([volts], -SLOPE)[0] == pytest.approx(-3.0, rel=1e-9)


@pytest.mark.parametrize("errors", [[0.5, -1.0, 4.0, 2.0, -0.3], [-4.0, 0.5, 1.0, 2.0, 0.3], [0.3, 1.0, 2.0, -0.5, 4.0]])
def test_lock_error_picks_largest_magnitude(errors):
    t, held, clock = held_trace(errors)
    found = lock_error_ps(t, held, clock, VDD / 2, SLOPE, 0, t[-1])
    # the held value is A sin(2 pi f dt), so a small-angle reading of 4 ps falls short by under 1 %
    assert found == pytest.approx(4.0, rel=0.01)


def test_held_voltages_follow_the_clock_order():
    errors = [1.0, -2.0, 3.0]
    t, held, clock = held_trace(errors)
    ends, values = held_voltages(t, held, clock, VDD / 2, 0, t[-1])
    assert ends == pytest.approx([(k + 1) * T_REF for k in range(3)], abs=15e-12)
    assert np.sign(values).tolist() == [1.0, -1.0, 1.0]


def test_lock_error_window_keeps_only_the_last_cycles():
    t, held, clock = held_trace([8.0, 0.5, -1.5, 1.0])
    start, stop = last_cycles(t, clock, VDD / 2, 2, edge="rise")
    assert lock_error_ps(t, held, clock, VDD / 2, SLOPE, start + 1e-12, stop) == pytest.approx(1.5, rel=0.01)


def test_edge_offset_sign_and_slope():
    t = np.arange(0, 10 * T_REF, 1e-12)
    clock = square(t, T_REF, T_REF / 2)
    port = AMPLITUDE * np.sin(2 * math.pi * F_VCO * (t - 7e-12))
    assert edge_offset_ps(t, port, clock, VDD / 2, 0, t[-1]) == pytest.approx(7.0, abs=0.2)
    late = AMPLITUDE * np.sin(2 * math.pi * F_VCO * (t + 7e-12))
    assert edge_offset_ps(t, late, clock, VDD / 2, 0, t[-1]) == pytest.approx(-7.0, abs=0.2)
    falling = edge_offset_ps(t, port, clock, VDD / 2, 0, t[-1], slope="fall")
    assert falling == pytest.approx(7.0 - 1e12 / F_VCO / 2, abs=0.2)


@pytest.mark.parametrize("offset_ppm", [60.0, -60.0])
def test_ratio_error_magnitude(offset_ppm):
    t = np.arange(0, 12 * T_REF, 1e-12)
    reference = square(t, T_REF, T_REF / 2)
    divided = square(t, T_REF / (1 + offset_ppm * 1e-6), 0.3 * T_REF)
    found = ratio_error_ppm(t, divided, reference, VDD / 2, VDD / 2, 0, t[-1])
    assert found == pytest.approx(60.0, abs=2.0)


def test_ratio_error_catches_a_wrong_count():
    t = np.arange(0, 12 * T_REF, 1e-12)
    reference = square(t, T_REF, T_REF / 2)
    divided = square(t, T_REF * 30 / 31, 0.3 * T_REF)
    assert ratio_error_ppm(t, divided, reference, VDD / 2, VDD / 2, 0, t[-1]) == pytest.approx(1e6 / 30, rel=0.01)


def test_missing_or_garbled_input_raises():
    t, held, clock = held_trace([1.0, 2.0])
    with pytest.raises(ValueError):
        lock_error_ps(t, held, np.zeros_like(clock), VDD / 2, SLOPE, 0, t[-1])
    bad = held.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        lock_error_ps(t, bad, clock, VDD / 2, SLOPE, 0, t[-1])
    with pytest.raises(ValueError):
        lock_error_ps(t[:1], held[:1], clock[:1], VDD / 2, SLOPE, 0, 1)
    with pytest.raises(ValueError):
        edge_errors_ps([0.1], 0.0)
    with pytest.raises(ValueError):
        edge_errors_ps([0.1], 8.5e-35)
    with pytest.raises(ValueError):
        last_cycles(t, clock, VDD / 2, 10)
    with pytest.raises(ValueError):
        ratio_error_ppm(t, np.zeros_like(t), clock, VDD / 2, VDD / 2, 0, t[-1])


# START AND LOCK POINT

def test_bank_line_known_answer():
    inductance, c0, step = 0.5e-9, 1.6e-12, 0.03e-12
    codes = np.arange(16)
    exact = 1 / (2 * math.pi * np.sqrt(inductance * (c0 + codes * step)))
    found = bank_frequencies([0, 15], exact[[0, 15]], codes)
    assert found == pytest.approx(exact, rel=1e-9)
    assert found[0] > found[-1]


def test_bank_line_rejects_garbled_input():
    with pytest.raises(ValueError):
        bank_frequencies([3, 3], [4.8e9, 4.7e9], [0])
    with pytest.raises(ValueError):
        bank_frequencies([0, 15], [4.8e9, -1.0], [0])
    with pytest.raises(ValueError):
        bank_frequencies([0, 15], [4.8e9], [0])


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_nearest_in_both_orders(order):
    values = {"a": 4.79e9, "b": 4.805e9, "c": 4.83e9}
    candidates = {key: values[key] for key in order}
    assert nearest(candidates, 4.8e9) == "b"
    with pytest.raises(ValueError):
        nearest({}, 4.8e9)


def sampled_sweep(delay_to_crossing, slope="fall", cycles=6, step=0.5e-12):
    """Clock falling at (k + 1/2) T_ref and a 4.8 GHz sine crossing zero on `slope` delay later."""
    t = np.arange(0, cycles * T_REF, step)
    clock = square(t, T_REF, T_REF / 2)
    sign = -1 if slope == "fall" else 1
    signal = sign * np.sin(2 * math.pi * F_VCO * (t - T_REF / 2 - delay_to_crossing))
    return t, clock, signal


@pytest.mark.parametrize("slope", ["fall", "rise"])
def test_sampling_delays_known_answer(slope):
    t, clock, signal = sampled_sweep(37e-12, slope)
    edges, delays = sampling_delays(t, clock, VDD / 2, signal, 0, t[-1], slope)
    assert edges.size >= 4
    assert delays == pytest.approx(np.full(delays.size, 37e-12), abs=0.3e-12)
    other = "rise" if slope == "fall" else "fall"
    _, shifted = sampling_delays(t, clock, VDD / 2, signal, 0, t[-1], other)
    assert shifted == pytest.approx(np.full(shifted.size, 37e-12 + T_VCO / 2), abs=0.3e-12)


def test_sampling_delays_rejects_a_dead_clock():
    t, clock, signal = sampled_sweep(37e-12)
    with pytest.raises(ValueError):
        sampling_delays(t, np.zeros_like(clock), VDD / 2, signal, 0, t[-1])
    with pytest.raises(ValueError):
        sampling_delays(t, clock, VDD / 2, np.ones_like(signal), 0, t[-1])


def held_sweep(gain, lock_delay, offset=0.0, points=12):
    """Held values of a sampler with held gain `gain` over one turn of delays."""
    delays = np.arange(points) * T_VCO / points
    held = gain * AMPLITUDE * np.sin(2 * math.pi * F_VCO * (delays - lock_delay)) + offset
    return delays, held


def test_sine_fit_and_zeros_known_answer():
    delays, held = held_sweep(0.8, 40e-12, offset=0.02)
    fit = sine_fit(delays, held, F_VCO)
    zeros = sorted(sine_zeros(fit, F_VCO))
    rising = [zero for zero in zeros if zero[1] > 0][0]
    falling = [zero for zero in zeros if zero[1] < 0][0]
    shift = math.asin(0.02 / (0.8 * AMPLITUDE)) / (2 * math.pi * F_VCO)
    assert rising[0] == pytest.approx(40e-12 - shift, abs=0.01e-12)
    assert falling[0] == pytest.approx(40e-12 + T_VCO / 2 + shift, abs=0.01e-12)
    assert rising[1] == pytest.approx(0.8 * SLOPE * math.cos(2 * math.pi * F_VCO * shift), rel=1e-6)


def test_held_gain_other_than_one_is_measured_not_assumed():
    # a sampler that holds 0.8 of its input must not read 20 % small
    delays, held = held_sweep(0.8, 40e-12)
    charge = 1e-15 * np.sin(2 * math.pi * F_VCO * (delays - 40e-12))
    delay, slope = lock_point(sine_fit(delays, held, F_VCO), sine_fit(delays, charge, F_VCO), F_VCO, 150e6)
    assert delay == pytest.approx(40e-12, abs=0.01e-12)
    volts = 0.8 * AMPLITUDE * math.sin(2 * math.pi * F_VCO * 3e-12)
    assert edge_errors_ps([volts], slope)[0] == pytest.approx(3.0, rel=0.01)
    assert edge_errors_ps([volts], SLOPE)[0] == pytest.approx(2.4, rel=0.01)


@pytest.mark.parametrize("kvco, expected", [(150e6, 40e-12), (-150e6, 40e-12 + T_VCO / 2)])
def test_lock_point_follows_the_loop_sign(kvco, expected):
    delays, held = held_sweep(1.0, 40e-12)
    charge = 2e-15 * np.sin(2 * math.pi * F_VCO * (delays - 41e-12))
    delay, slope = lock_point(sine_fit(delays, held, F_VCO), sine_fit(delays, charge, F_VCO), F_VCO, kvco)
    assert delay == pytest.approx(expected, abs=0.01e-12)
    assert np.sign(slope) == np.sign(kvco)


def test_sine_fit_rejects_garbled_input():
    delays, held = held_sweep(1.0, 40e-12)
    with pytest.raises(ValueError):
        sine_fit(delays[:3], held[:3], F_VCO)
    bad = held.copy()
    bad[2] = np.nan
    with pytest.raises(ValueError):
        sine_fit(delays, bad, F_VCO)
    with pytest.raises(ValueError):
        sine_fit(delays, held + 2.0, F_VCO)


@pytest.mark.parametrize("error", [30e-12, -30e-12])
def test_start_delay_places_the_edge(error):
    t, clock, signal = sampled_sweep(37e-12)
    edges, delays = sampling_delays(t, clock, VDD / 2, signal, 0, t[-1])
    zero = edges[1] + delays[1]
    shift = start_delay(zero, edges[1], 60e-12, error, T_VCO)
    assert 0 <= shift < T_VCO
    moved = edges[1] + shift
    later = zero + T_VCO * np.arange(-3, 4)
    after = later[later > moved][0]
    assert after - moved == pytest.approx(60e-12 + error, abs=1e-15)
    with pytest.raises(ValueError):
        start_delay(zero, edges[1], 60e-12, error, 0.0)


# SETTLING RUN

def curve(v, f0=4.8e9, f1=120e6, f2=-40e6, center=0.8):
    return f0 + f1 * (v - center) + f2 * (v - center) ** 2


@pytest.mark.parametrize("f1", [120e6, -120e6])
def test_quadratic_tuning_known_answer(f1):
    points = np.array([0.7, 0.8, 0.9])
    target = curve(0.83, f1=f1)
    vctrl, (f0, g1, g2), slope = quadratic_tuning(points, curve(points, f1=f1), target, 0.8)
    assert vctrl == pytest.approx(0.83, abs=1e-9)
    assert (f0, g1, g2) == pytest.approx((4.8e9, f1, -40e6), rel=1e-6)
    assert slope == pytest.approx(f1 + 2 * -40e6 * 0.03, rel=1e-6)


def test_quadratic_tuning_straight_line():
    points = np.array([0.7, 0.8, 0.9])
    vctrl, _, slope = quadratic_tuning(points, curve(points, f2=0.0), curve(0.75, f2=0.0), 0.8)
    assert vctrl == pytest.approx(0.75, abs=1e-9)
    assert slope == pytest.approx(120e6, rel=1e-6)


def test_quadratic_tuning_rejects_garbled_input():
    points = np.array([0.7, 0.8, 0.9])
    with pytest.raises(ValueError):
        quadratic_tuning(points[:2], curve(points[:2]), 4.8e9, 0.8)
    with pytest.raises(ValueError):
        quadratic_tuning(points, [4.8e9, np.nan, 4.9e9], 4.8e9, 0.8)
    with pytest.raises(ValueError):
        quadratic_tuning(points, [4.8e9] * 3, 4.8e9, 0.8)
    with pytest.raises(ValueError):
        quadratic_tuning(points, curve(points, f2=-4e9), 6e9, 0.8)


@pytest.mark.parametrize("delay", [10e-12, 150e-12])
def test_port_phase_places_the_falling_zero(delay):
    fall, error = 3.5e-9, 30e-12
    theta = port_phase(fall, delay, error, F_VCO)
    crossing = fall + delay + error
    w = 2 * math.pi * F_VCO
    assert math.sin(w * crossing + theta) == pytest.approx(0.0, abs=1e-9)
    assert math.cos(w * crossing + theta) < 0
    t = np.linspace(fall, crossing - 1e-13, 2001)
    assert not np.any(np.diff(np.sign(np.sin(w * t + theta))) < 0)


def test_divider_phase_places_the_rising_edge():
    theta = port_phase(3.5e-9, 26e-12, 30e-12, F_VCO)
    rise, offset = 0.28e-9, 0.93e-9
    phase = divider_phase(rise, offset, F_VCO, theta, 30)
    w = 2 * math.pi * F_VCO
    argument = (w * (rise + offset) + theta) / 30 + phase
    assert math.sin(argument) == pytest.approx(0.0, abs=1e-9)
    assert math.cos(argument) > 0


def filter_run(start, push, c1=24e-12, c2=1.6e-12, r=16e3, duration=16e-9, steps=20000):
    """vctrl and zero after duration, with a current push(t) into vctrl (implicit Euler)."""
    vctrl, zero = start
    dt = duration / steps
    for index in range(steps):
        current = push((index + 1) * dt)
        matrix = np.array([[c2 / dt + 1 / r, -1 / r], [-1 / r, c1 / dt + 1 / r]])
        vctrl, zero = np.linalg.solve(matrix, [c2 / dt * vctrl + current, c1 / dt * zero])
    return float(vctrl), float(zero)


def test_filter_preset_cancels_a_push():
    def push(t):
        return 30e-6 * math.exp(-t / 3e-9)

    first = filter_run((0.80, 0.80), push)
    assert first[0] - first[1] > 1e-3
    preset = filter_preset(0.785, (0.80, 0.80), first, 24e-12, 1.6e-12, 16e3, 16e-9)
    again = filter_run(preset, push)
    assert again == pytest.approx((0.785, 0.785), abs=2e-4)
    swapped = filter_preset(0.785, (0.80, 0.80), first, 1.6e-12, 24e-12, 16e3, 16e-9)
    assert filter_run(swapped, push) != pytest.approx((0.785, 0.785), abs=2e-3)


def filter_vctrl_integral(start, push, duration=16e-9, steps=20000, c1=24e-12, c2=1.6e-12, r=16e3):
    """Integral of vctrl over duration from start, with the push of filter_run."""
    vctrl, zero = start
    dt = duration / steps
    total = 0.0
    for index in range(steps):
        matrix = np.array([[c2 / dt + 1 / r, -1 / r], [-1 / r, c1 / dt + 1 / r]])
        vctrl, zero = np.linalg.solve(matrix, [c2 / dt * vctrl + push((index + 1) * dt), c1 / dt * zero])
        total += vctrl * dt
    return total


def test_preset_volt_seconds_matches_the_filter():
    def push(t):
        return 30e-6 * math.exp(-t / 3e-9)

    start, preset = (0.80, 0.80), (0.757, 0.787)
    found = preset_volt_seconds(start, preset, 24e-12, 1.6e-12, 16e3, 16e-9)
    simulated = filter_vctrl_integral(preset, push) - filter_vctrl_integral(start, push)
    assert found == pytest.approx(simulated, rel=2e-3)
    assert found < 0
    assert preset_volt_seconds(start, start, 24e-12, 1.6e-12, 16e3, 16e-9) == 0.0
    assert filter_time_constant(24e-12, 1.6e-12, 16e3) == pytest.approx(16e3 * 1.5e-12, rel=1e-9)


def test_filter_preset_rejects_garbled_input():
    with pytest.raises(ValueError):
        filter_preset(0.8, (0.8, 0.8), (0.81, 0.80), -24e-12, 1.6e-12, 16e3, 16e-9)
    with pytest.raises(ValueError):
        filter_preset(0.8, (0.8, 0.8), (0.81, 0.80), 24e-12, 1.6e-12, 0.0, 16e-9)
    with pytest.raises(ValueError):
        preset_volt_seconds((0.8, 0.8), (0.8, 0.8), 24e-12, 1.6e-12, 16e3, -1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_filter_current_known_answer(sign):
    c1, c2, current = 24e-12, 1.6e-12, sign * 0.2e-6
    t = np.linspace(0, 12 * T_REF, 24001)
    # Both nodes charge at the same rate, with a pump step on vctrl every reference cycle.
    ramp = 0.787 + current * t / (c1 + c2)
    ripple = 1e-3 * ((t % T_REF) / T_REF - 0.5)
    vctrl, zero = ramp + ripple, ramp.copy()
    found = filter_current(t, vctrl, zero, c1, c2, 2 * T_REF, 12 * T_REF, T_REF)
    assert found == pytest.approx(current, rel=1e-3)
    assert filter_current(t, zero, vctrl, c2, c1, 2 * T_REF, 12 * T_REF, T_REF) == pytest.approx(current, rel=1e-3)


def test_filter_current_weights_the_capacitors():
    t = np.linspace(0, 12 * T_REF, 24001)
    vctrl = 0.787 + 1e-3 * t / t[-1]
    zero = np.full_like(t, 0.787)
    found = filter_current(t, vctrl, zero, 24e-12, 1.6e-12, 2 * T_REF, 12 * T_REF, T_REF)
    assert found == pytest.approx(1.6e-12 * 1e-3 / t[-1], rel=1e-3)
    swapped = filter_current(t, vctrl, zero, 1.6e-12, 24e-12, 2 * T_REF, 12 * T_REF, T_REF)
    assert swapped == pytest.approx(15 * found, rel=1e-3)


def test_filter_current_rejects_garbled_input():
    t = np.linspace(0, 1e-8, 101)
    with pytest.raises(ValueError):
        filter_current(t, t, t, 0.0, 1e-12, 5e-9, 1e-8, 1e-9)
    with pytest.raises(ValueError):
        filter_current(t, t, t, 1e-12, 1e-12, 5e-9, 5e-9, 1e-9)
    with pytest.raises(ValueError):
        filter_current(t, t, t, 1e-12, 1e-12, 5e-9, 2e-8, 1e-9)


# STEP RESPONSE COMPARISON
def damped_step(cycles, decay, step=30.0, settled=0.0):
    k = np.arange(cycles)
    return settled + step * np.exp(-k / decay) * np.cos(k / (2 * decay))


def test_step_difference_of_equal_responses_is_zero():
    response = damped_step(160, 20.0, settled=1.5)
    assert step_difference_pct(response, damped_step(160, 20.0), 1.5) == pytest.approx(0, abs=1e-9)


def test_step_difference_known_answer():
    # A response that stays at its step for one cycle longer differs by 1 - exp(-1/20) at cycle 1 and less later
    k = np.arange(100)
    fast = np.exp(-k / 20.0)
    slow = np.exp(-np.maximum(k - 1, 0) / 20.0)
    assert step_difference_pct(slow * 30, fast * 7, 0.0) == pytest.approx(100 * (1 - math.exp(-1 / 20)), rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_step_difference_catches_a_halved_loop_gain(order):
    responses = [damped_step(160, 20.0), damped_step(160, 40.0)]
    if order:
        responses.reverse()
    assert step_difference_pct(responses[0], responses[1], 0.0) > 20


def test_step_difference_catches_a_wrong_sign():
    growing = 30 * (1 + np.arange(50) / 10.0)
    assert step_difference_pct(damped_step(50, 10.0), growing, 0.0) > 100


def test_step_difference_uses_the_settled_offset():
    response = damped_step(160, 20.0, settled=4.0)
    assert step_difference_pct(response, damped_step(160, 20.0), 0.0) > 10
    assert step_difference_pct(response, damped_step(160, 20.0), 4.0) < 1e-6


@pytest.mark.parametrize("errors,settled", [([], 0.0), ([30.0], 0.0), ([1.0, float("nan")], 0.0),
                                            ([2.0, 1.0, 2.0], 2.0), ([30.0, 10.0], float("nan"))])
def test_step_difference_rejects_garbled_input(errors, settled):
    with pytest.raises(ValueError):
        step_difference_pct(errors, damped_step(10, 3.0), settled)


def test_inverse_square_tuning_known_answer():
    a, d, e = 1 / 4.8e9**2, -2 * 116e6 / 4.8e9**3, 1e-21
    offsets = np.array([-0.1, 0.0, 0.1])
    f = 1 / np.sqrt(a + d * offsets + e * offsets**2)
    f2, f1, f0 = np.polyfit(offsets, f, 2)
    fitted = inverse_square_tuning((f0, f1, f2), offsets)
    assert fitted[0] == pytest.approx(a, rel=1e-6)
    assert fitted[1] == pytest.approx(d, rel=1e-3)
    # Kvco at the centre is -d f^3 / 2, so a sign slip or a factor of 2 shows here
    assert -fitted[1] * 4.8e9**3 / 2 == pytest.approx(116e6, rel=1e-3)


def test_inverse_square_tuning_rejects_garbled_input():
    with pytest.raises(ValueError):
        inverse_square_tuning((4.8e9, 1e8, 0.0), [0.0, 0.1])
    with pytest.raises(ValueError):
        inverse_square_tuning((4.8e9, 1e8, 0.0), [0.0, 0.1, float("nan")])
    with pytest.raises(ValueError):
        inverse_square_tuning((-1.0, 1e8, 0.0), [-0.1, 0.0, 0.1])


@pytest.mark.parametrize("third", [0.0, 0.1, -0.1])
def test_harmonic_slope_known_answer(third):
    f = 4.82e9
    w = 2 * math.pi * f
    delays = np.arange(12) * 0.125 / f + 3e-12
    values = 2.0 * np.sin(w * delays) + third * np.sin(3 * w * delays) + 0.3
    # The slope at the zero of the fundamental is w (2 + 3 third), which a sine fit reads as 2 w
    assert harmonic_slope(delays, values, f, 0.0) == pytest.approx(w * (2 + 3 * third), rel=1e-6)
    assert harmonic_slope(delays, values, f, 0.25 / f) == pytest.approx(0.0, abs=1e-6 * w)


def test_harmonic_slope_rejects_garbled_input():
    delays = np.arange(12) * 1e-11
    with pytest.raises(ValueError):
        harmonic_slope(delays[:7], np.sin(delays[:7]), 4.8e9, 0.0)
    with pytest.raises(ValueError):
        harmonic_slope(delays, np.where(delays > 5e-11, np.nan, 1.0), 4.8e9, 0.0)
    with pytest.raises(ValueError):
        harmonic_slope(delays, np.ones(11), 4.8e9, 0.0)


# SLOPE AT THE STABLE ZERO

FINE_F = 4.8e9
FINE_STEP = 1 / (120 * FINE_F)  # 3 deg of the oscillator cycle


def steep_curve(delays, zero, steepness, slope_sign=1.0):
    """A detector curve of peak 1 whose slope at its zero is steepness times that of a sine of the same
    peak, flat beyond a few degrees of the zero."""
    w = 2 * math.pi * FINE_F
    return slope_sign * np.tanh(steepness * np.sin(w * (delays - zero))) / math.tanh(steepness)


def steep_slope(steepness):
    return steepness * 2 * math.pi * FINE_F / math.tanh(steepness)


@pytest.mark.parametrize("zero", [0.0, 0.6e-12, -2.3e-12])
def test_zero_slope_known_answer(zero):
    delays = (np.arange(14) - 6.5) * FINE_STEP
    slope, found = zero_slope(delays, 3e-15 * (delays - zero) / 1e-12, 1, 6e-12)
    assert slope == pytest.approx(3e-3, rel=1e-9)
    assert found == pytest.approx(zero, abs=1e-16)


def test_zero_slope_reads_a_steep_shouldered_curve():
    # Steep within about 10 deg of its zero, as the limited buffer gives it
    delays = (np.arange(14) - 6.5) * FINE_STEP + 0.4e-12
    slope, found = zero_slope(delays, steep_curve(delays, 0.0, 6.0), 1, 6e-12)
    assert slope == pytest.approx(steep_slope(6.0), rel=0.04)
    assert found == pytest.approx(0.0, abs=0.1e-12)
    # Eight phases 45 deg apart flatten the same curve, which this bound catches
    coarse = np.arange(8) * 0.125 / FINE_F
    flattened = harmonic_slope(coarse, steep_curve(coarse, 0.0, 6.0), FINE_F, 0.0)
    assert flattened < 0.8 * steep_slope(6.0)


def test_zero_slope_tells_a_halved_curve():
    delays = (np.arange(14) - 6.5) * FINE_STEP
    full, _ = zero_slope(delays, steep_curve(delays, 0.0, 3.0), 1, 6e-12)
    half, _ = zero_slope(delays, 0.5 * steep_curve(delays, 0.0, 3.0), 1, 6e-12)
    assert half == pytest.approx(full / 2, rel=1e-6)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_zero_slope_takes_the_falling_zero_with_a_negative_sign(order):
    delays = (np.arange(14) - 6.5) * FINE_STEP + 0.5 / FINE_F
    values = steep_curve(delays, 0.0, 3.0)
    falling, at = zero_slope(delays[order], values[order], -1, 6e-12)
    assert falling == pytest.approx(-steep_slope(3.0), rel=0.01)
    assert at == pytest.approx(0.5 / FINE_F, abs=0.05e-12)
    with pytest.raises(ValueError, match="stable slope"):
        zero_slope(delays[order], values[order], 1, 6e-12)


def test_zero_slope_takes_out_an_offset_of_alternate_points():
    # Alternate reference cycles sample 0.35 ps apart and pump with an offset of their own
    k = np.arange(14)
    delays = (k - 6.5) * FINE_STEP + np.where(k % 2, 0.35e-12, -0.35e-12)
    values = steep_curve(delays, 0.0, 3.0) + np.where(k % 2, 0.08, -0.08)
    slope, at = zero_slope(delays, values, 1, 6e-12, groups=k % 2)
    assert slope == pytest.approx(steep_slope(3.0), rel=0.01)
    assert at == pytest.approx(0.0, abs=0.05e-12)
    plain, _ = zero_slope(delays, steep_curve(delays, 0.0, 3.0), 1, 6e-12)
    assert slope == pytest.approx(plain, rel=0.01)


def test_zero_slope_rejects_garbled_input():
    delays = (np.arange(14) - 6.5) * FINE_STEP
    values = steep_curve(delays, 0.0, 3.0)
    with pytest.raises(ValueError, match="stable slope"):
        zero_slope(delays, values, -1, 6e-12)  # only a rising crossing in the points
    with pytest.raises(ValueError, match="stable slope"):
        zero_slope(delays, values + 2.0, 1, 6e-12)  # no crossing
    with pytest.raises(ValueError, match="span"):
        zero_slope(delays, values, 1, 1e-12)
    with pytest.raises(ValueError, match="inside the points"):
        zero_slope(delays, steep_curve(delays, 9e-12, 3.0), 1, 6e-12)  # the zero beyond the last point
    with pytest.raises(ValueError, match="finite"):
        zero_slope(delays, np.where(delays > 0, np.nan, values), 1, 6e-12)
    with pytest.raises(ValueError):
        zero_slope(delays[:4], values[:4], 1, 6e-12)
    with pytest.raises(ValueError):
        zero_slope(np.zeros(14), values, 1, 6e-12)
    with pytest.raises(ValueError):
        zero_slope(delays, values[:-1], 1, 6e-12)
    with pytest.raises(ValueError):
        zero_slope(delays, values, 1, 6e-12, groups=np.zeros(13))
