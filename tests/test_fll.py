import numpy as np
import pytest

from tobrin_meas import fll

VDD = 1.8
PERIOD = 6.25e-9
HALF_WINDOW = 0.4e-9


def square(t, rises, width):
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + width)] = VDD
    return v


def dead_zone_pfd(offsets, step=5e-12):
    """Ideal dead-zone PFD: UP from ref + window to div, DN from div to ref - window."""
    count = len(offsets)
    t = np.arange(0, (count + 2) * PERIOD, step)
    refs = PERIOD * (1 + np.arange(count))
    divs = refs + np.asarray(offsets)
    ref = square(t, np.append(refs, refs[-1] + PERIOD), PERIOD / 2)
    div = square(t, divs, PERIOD / 2)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for r, d in zip(refs, divs):
        if d > r + HALF_WINDOW:
            up[(t >= r + HALF_WINDOW) & (t < d)] = VDD
        if d < r - HALF_WINDOW:
            dn[(t >= d) & (t < r - HALF_WINDOW)] = VDD
    return t, ref, div, up, dn


# PFD SWEEP

def test_high_time_counts_pulses_and_open_ends():
    t = np.linspace(0, 10e-9, 10001)
    v = square(t, [1e-9, 5e-9], 1e-9)
    assert fll.high_time(t, v, VDD / 2, 0, 10e-9) == pytest.approx(2e-9, abs=5e-12)
    assert fll.high_time(t, v, VDD / 2, 1.5e-9, 5.25e-9) == pytest.approx(0.75e-9, abs=5e-12)


def test_dead_zone_edges_found_on_both_sides():
    offsets = np.concatenate((np.arange(0, 1.2e-9, 50e-12), -np.arange(0, 1.2e-9, 50e-12)))
    t, ref, div, up, dn = dead_zone_pfd(offsets)
    measured, up_times, dn_times = fll.pfd_sweep(t, ref, div, up, dn, VDD / 2, PERIOD)
    assert measured == pytest.approx(offsets, abs=10e-12)
    dn_edge, up_edge = fll.pfd_window(measured, up_times, dn_times)
    assert dn_edge == pytest.approx(-HALF_WINDOW, abs=10e-12)
    assert up_edge == pytest.approx(HALF_WINDOW, abs=10e-12)
    assert fll.window_sides(dn_edge, up_edge, 0.1e-9) == pytest.approx((0.5e-9, 0.3e-9), abs=10e-12)


def test_offsets_beyond_half_a_period_follow_the_centre():
    offsets = np.array([2.0e-9, 2.5e-9, 3.0e-9, 3.4e-9])
    t, ref, div, up, dn = dead_zone_pfd(offsets)
    wrapped, _, _ = fll.pfd_sweep(t, ref, div, up, dn, VDD / 2, PERIOD)
    assert wrapped[-1] == pytest.approx(3.4e-9 - PERIOD, abs=10e-12)
    measured, up_times, _ = fll.pfd_sweep(t, ref, div, up, dn, VDD / 2, PERIOD, centre=1e-9)
    assert measured == pytest.approx(offsets, abs=10e-12)
    assert up_times == pytest.approx(offsets - HALF_WINDOW, abs=10e-12)


def test_swapped_outputs_are_refused():
    offsets = np.concatenate((np.arange(0, 1.2e-9, 50e-12), -np.arange(0, 1.2e-9, 50e-12)))
    t, ref, div, up, dn = dead_zone_pfd(offsets)
    measured, up_times, dn_times = fll.pfd_sweep(t, ref, div, dn, up, VDD / 2, PERIOD)
    with pytest.raises(ValueError):
        fll.pfd_window(measured, up_times, dn_times)


def window_sweep(half, centre, step=150e-12, count=9):
    """Offsets of a sweep outward from centre on both sides, and the pulses of an ideal PFD
    whose window is half either side of centre."""
    offsets = np.concatenate((centre + step * np.arange(count), centre - step * np.arange(count)))
    up = np.clip(offsets - (centre + half), 0, None)
    dn = np.clip((centre - half) - offsets, 0, None)
    return offsets, up, dn


def test_window_half_widths_of_both_windows():
    narrow = window_sweep(0.38e-9, 0.93e-9)
    wide = window_sweep(0.98e-9, 0.93e-9, step=180e-12, count=13)
    rows = [np.concatenate(pair) for pair in zip(narrow, wide)]
    flags = np.concatenate((np.zeros(narrow[0].size, bool), np.ones(wide[0].size, bool)))
    narrow_half, wide_half, centre = fll.window_half_widths(*rows, flags)
    assert narrow_half == pytest.approx(0.38e-9, abs=2e-12)
    assert wide_half == pytest.approx(0.98e-9, abs=2e-12)
    assert centre == pytest.approx(0.93e-9, abs=2e-12)


def test_window_half_widths_take_the_nearer_side():
    narrow = window_sweep(0.38e-9, 0.93e-9)
    early_wide = window_sweep(0.98e-9, 0.90e-9, step=180e-12, count=13)
    late_wide = window_sweep(0.98e-9, 0.96e-9, step=180e-12, count=13)
    flags = np.concatenate((np.zeros(narrow[0].size, bool), np.ones(early_wide[0].size, bool)))
    for wide in (early_wide, late_wide):
        rows = [np.concatenate(pair) for pair in zip(narrow, wide)]
        assert fll.window_half_widths(*rows, flags)[1] == pytest.approx(0.95e-9, abs=2e-12)


def test_window_half_widths_refuse_swapped_or_short_input():
    narrow = window_sweep(0.38e-9, 0.93e-9)
    wide = window_sweep(0.98e-9, 0.93e-9, step=180e-12, count=13)
    offsets, up, dn = [np.concatenate(pair) for pair in zip(narrow, wide)]
    flags = np.concatenate((np.zeros(narrow[0].size, bool), np.ones(wide[0].size, bool)))
    with pytest.raises(ValueError):
        fll.window_half_widths(offsets, up, dn, ~flags)
    with pytest.raises(ValueError):
        fll.window_half_widths(offsets, dn, up, flags)
    with pytest.raises(ValueError):
        fll.window_half_widths(offsets[:-1], up, dn, flags)


def test_window_edge_needs_pulses():
    with pytest.raises(ValueError):
        fll.window_edge([0, 1e-10, 2e-10], [0, 0, 0])


def test_sweep_without_divider_edges_fails():
    t = np.linspace(0, 20e-9, 2001)
    ref = square(t, [1e-9, 7.25e-9], 3e-9)
    with pytest.raises(ValueError):
        fll.pfd_sweep(t, ref, np.zeros_like(t), ref, ref, VDD / 2, PERIOD)


def test_garbled_signal_fails():
    t = np.linspace(0, 10e-9, 101)
    v = np.full_like(t, np.nan)
    with pytest.raises(ValueError):
        fll.high_time(t, v, VDD / 2, 0, 10e-9)


# PUMP

def test_mismatch_takes_the_worst_point_in_either_order():
    up = [100e-6, 99e-6, 98e-6]
    dn = [100e-6, 100e-6, 102e-6]
    assert fll.mismatch_pct(up, dn) == pytest.approx(4 / 100 * 100, rel=1e-9)
    assert fll.mismatch_pct(up[::-1], dn[::-1]) == pytest.approx(4.0, rel=1e-9)
    assert fll.mismatch_pct(dn, up) == pytest.approx(4.0, rel=1e-9)


def test_mismatch_rejects_a_dead_pump():
    with pytest.raises(ValueError):
        fll.mismatch_pct([0.0], [0.0])


# WINDOW COMPARATORS

def test_threshold_follows_the_edge():
    x = np.linspace(0.2, 1.4, 601)
    high = np.where(x > 0.883, VDD, 0.0)
    low = np.where(x < 0.617, VDD, 0.0)
    assert fll.threshold(x, high, VDD / 2, "rise") == pytest.approx(0.883, abs=2e-3)
    assert fll.threshold(x, low, VDD / 2, "fall") == pytest.approx(0.617, abs=2e-3)
    with pytest.raises(ValueError):
        fll.threshold(x, high, VDD / 2, "fall")


def test_worst_offset_in_either_order():
    offsets = [-0.120, -0.140, -0.133]
    assert fll.worst_offset(offsets, -0.133) == pytest.approx(-0.120)
    assert fll.worst_offset(offsets[::-1], -0.133) == pytest.approx(-0.120)
    assert fll.worst_offset([0.150, 0.125], 0.133) == pytest.approx(0.150)
    assert fll.worst_offset([0.125, 0.150], 0.133) == pytest.approx(0.150)


# LOOP FILTER

def admittance(frequency, resistance, c1, c2):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1))


def test_filter_values_recovered():
    frequency = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    y = admittance(frequency, 10e3, 40e-12, 2e-12)
    resistance, c1, c2 = fll.filter_values(frequency, y.real, y.imag)
    assert resistance == pytest.approx(10e3, rel=1e-3)
    assert c1 == pytest.approx(40e-12, rel=1e-3)
    assert c2 == pytest.approx(2e-12, rel=1e-2)
    halved = admittance(frequency, 5e3, 40e-12, 2e-12)
    assert fll.filter_values(frequency, halved.real, halved.imag)[0] == pytest.approx(5e3, rel=1e-3)


def test_filter_values_refuse_a_plain_capacitor():
    frequency = np.array([1e4, 1e8])
    y = 1j * 2 * np.pi * frequency * 1e-12
    with pytest.raises(ValueError):
        fll.filter_values(frequency, y.real, y.imag)


# HOLD

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 1e-6, 20001)
    tau = 50e-9
    v = np.where(t < 20e-9, 1.3, 0.6 + 0.7 * np.exp(-(t - 20e-9) / tau))
    expected = tau * np.log(0.7 / 5e-3)
    assert fll.settle_time(t, v, 0.6, 5e-3, 20e-9) == pytest.approx(expected, rel=0.01)


def test_settle_time_fails_when_never_settled():
    t = np.linspace(0, 1e-6, 1001)
    v = 0.6 + 0.1 * np.sin(2 * np.pi * 10e6 * t)
    with pytest.raises(ValueError):
        fll.settle_time(t, v, 0.6, 5e-3, 0)


def test_hold_time_constant_of_an_exponential_from_either_side():
    t = np.linspace(0, 1e-6, 20001)
    for start_level, final in ((0.45, 0.72), (1.0, 0.72)):
        v = np.where(t < 20e-9, start_level, final + (start_level - final) * np.exp(-(t - 20e-9) / 110e-9))
        assert fll.hold_time_constant(t, v, final, 20e-9) == pytest.approx(110e-9, rel=0.01)


def test_hold_time_constant_fails_without_settling_or_on_garbled_input():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        fll.hold_time_constant(t, 0.45 + 0.1 * t / 1e-6, 0.72, 0)
    with pytest.raises(ValueError):
        fll.hold_time_constant(t, np.full_like(t, 0.72), 0.72, 0)
    v = 0.72 - 0.27 * np.exp(-t / 100e-9)
    v[500] = np.nan
    with pytest.raises(ValueError):
        fll.hold_time_constant(t, v, 0.72, 0)
