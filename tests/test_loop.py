import math

import numpy as np
import pytest

from tobrin_meas.loop import (
    edge_errors_ps,
    edge_offset_ps,
    held_voltages,
    last_cycles,
    lock_error_ps,
    ratio_error_ppm,
)

F_REF = 160e6
T_REF = 1 / F_REF
F_VCO = 30 * F_REF
AMPLITUDE = 0.8
VDD = 1.8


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
    assert edge_errors_ps([volts], F_VCO, AMPLITUDE)[0] == pytest.approx(3.0, rel=1e-9)
    assert edge_errors_ps([-volts], F_VCO, AMPLITUDE)[0] == pytest.approx(-3.0, rel=1e-9)


@pytest.mark.parametrize("errors", [[0.5, -1.0, 4.0, 2.0, -0.3], [-4.0, 0.5, 1.0, 2.0, 0.3], [0.3, 1.0, 2.0, -0.5, 4.0]])
def test_lock_error_picks_largest_magnitude(errors):
    t, held, clock = held_trace(errors)
    found = lock_error_ps(t, held, clock, VDD / 2, F_VCO, AMPLITUDE, 0, t[-1])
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
    assert lock_error_ps(t, held, clock, VDD / 2, F_VCO, AMPLITUDE, start + 1e-12, stop) == pytest.approx(1.5, rel=0.01)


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
        lock_error_ps(t, held, np.zeros_like(clock), VDD / 2, F_VCO, AMPLITUDE, 0, t[-1])
    bad = held.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        lock_error_ps(t, bad, clock, VDD / 2, F_VCO, AMPLITUDE, 0, t[-1])
    with pytest.raises(ValueError):
        lock_error_ps(t[:1], held[:1], clock[:1], VDD / 2, F_VCO, AMPLITUDE, 0, 1)
    with pytest.raises(ValueError):
        edge_errors_ps([0.1], F_VCO, 0.0)
    with pytest.raises(ValueError):
        last_cycles(t, clock, VDD / 2, 10)
    with pytest.raises(ValueError):
        ratio_error_ppm(t, np.zeros_like(t), clock, VDD / 2, VDD / 2, 0, t[-1])
