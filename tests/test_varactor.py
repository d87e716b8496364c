import numpy as np
import pytest

from tobrin_meas import varactor


def curve(v, centre, low=20e-15, high=130e-15, width=0.2):
    return low + (high - low) * 0.5 * (1 + np.tanh((v - centre) / width))


def test_half_point_of_a_tanh_curve():
    v = np.linspace(-1.0, 1.6, 2001)
    assert varactor.half_capacitance_point(v, curve(v, 0.275)) == pytest.approx(0.275, abs=1e-4)
    assert varactor.half_capacitance_point(v, curve(v, 0.387)) == pytest.approx(0.387, abs=1e-4)


def test_half_point_ignores_plateau_scale():
    v = np.linspace(-1.0, 1.6, 2001)
    small = varactor.half_capacitance_point(v, curve(v, 0.16, 10e-15, 60e-15))
    assert small == pytest.approx(0.16, abs=1e-4)


def test_falling_or_flat_curve_fails():
    v = np.linspace(-1.0, 1.6, 2001)
    with pytest.raises(ValueError):
        varactor.half_capacitance_point(v, curve(v, 0.275)[::-1])
    with pytest.raises(ValueError):
        varactor.half_capacitance_point(v, np.full_like(v, 50e-15))


def test_capacitance_from_ramp():
    t = np.linspace(0, 1e-6, 1001)
    v = -1.0 + 2.6e6 * t
    c = curve(v, 0.3)
    volts, caps = varactor.capacitance_from_ramp(t, v, c * 2.6e6)
    assert np.allclose(caps, c)
    with pytest.raises(ValueError):
        varactor.capacitance_from_ramp(t, v[::-1], c)


def test_settling_time():
    t = np.linspace(0, 10e-6, 10001)
    x = 1.0 - 0.3 * np.exp(-t / 1e-6)
    expected = 1e-6 * np.log(0.3 / 1e-3)
    assert varactor.settling_time(t, x, 1.0, 1e-3) == pytest.approx(expected, rel=2e-3)
    assert varactor.settling_time(t, 2 - x, 1.0, 1e-3) == pytest.approx(expected, rel=2e-3)


def test_unsettled_trace_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        varactor.settling_time(t, 1.0 - 0.3 * np.exp(-t / 1e-6), 1.0, 1e-3)
    with pytest.raises(ValueError):
        varactor.settling_time(t[:1], t[:1], 1.0, 1e-3)


def test_tone_amplitude():
    t = np.sort(np.random.default_rng(3).uniform(0, 100e-9, 20000))
    x = 0.5 + 2e-6 * np.sin(2 * np.pi * 160e6 * t + 0.4) + 7e-6 * np.sin(2 * np.pi * 320e6 * t)
    assert varactor.tone_amplitude(t, x, 160e6, 10e-9, 90e-9) == pytest.approx(2e-6, rel=0.02)
    assert varactor.tone_amplitude(t, x, 320e6, 10e-9, 90e-9) == pytest.approx(7e-6, rel=0.02)
    with pytest.raises(ValueError):
        varactor.tone_amplitude(t, x, 160e6, 10e-9, 15e-9)


# LOAD OF A RUNNING VARACTOR

PERIOD = 1 / 4.8e9


def sine_swing(amplitude, periods=4, points=400):
    t = np.linspace(0.0, periods * PERIOD, points * periods + 1)
    return t, amplitude * np.sin(2 * np.pi * t / PERIOD) + 0.7  # the mean is taken out


@pytest.mark.parametrize("bias", [0.2, 0.45])
def test_running_capacitance_of_a_straight_curve(bias):
    # C = C0 + a V: the mean of C is C at the bias, and the mean of C times the swing is a A^2 / 2
    v = np.linspace(-1.0, 2.0, 301)
    c0, a = 100e-15, 40e-15
    t, swing = sine_swing(0.5)
    plain = varactor.running_capacitance(v, c0 + a * v, t, swing, bias, 0.0)
    assert plain == pytest.approx(c0 + a * bias, rel=1e-4)
    taken = varactor.running_capacitance(v, c0 + a * v, t, swing, bias, 0.5)
    assert taken == pytest.approx(c0 + a * bias - 0.5 * a * 0.5**2 / 2, rel=1e-4)


def test_running_capacitance_averages_a_curved_one():
    # C = b V^2 over a swing of amplitude A: b (bias^2 + A^2 / 2), above C at the bias
    v = np.linspace(-1.0, 2.0, 3001)
    t, swing = sine_swing(0.4)
    found = varactor.running_capacitance(v, 100e-15 * v**2 + 1e-18, t, swing, 0.3, 0.0)
    assert found == pytest.approx(100e-15 * (0.09 + 0.08) + 1e-18, rel=1e-3)


def test_running_capacitance_follows_the_curve_and_the_sign_of_the_slope():
    v = np.linspace(-1.0, 2.0, 2001)
    c = curve(v, 0.1)
    t, swing = sine_swing(0.5)
    single = varactor.running_capacitance(v, c, t, swing, 0.35, 0.3)
    assert varactor.running_capacitance(v, 2 * c, t, swing, 0.35, 0.3) == pytest.approx(2 * single, rel=1e-9)
    # C rises over the swing, so a growing swing lowers the load and a shrinking one raises it
    assert single < varactor.running_capacitance(v, c, t, swing, 0.35, 0.0) < \
        varactor.running_capacitance(v, c, t, swing, 0.35, -0.3)


def test_running_capacitance_rejects_garbled_input():
    v = np.linspace(-1.0, 2.0, 301)
    c = curve(v, 0.1)
    t, swing = sine_swing(0.5)
    with pytest.raises(ValueError, match="outside"):
        varactor.running_capacitance(v, c, t, swing, 1.8, 0.0)
    with pytest.raises(ValueError):
        varactor.running_capacitance(v[::-1], c, t, swing, 0.3, 0.0)
    with pytest.raises(ValueError):
        varactor.running_capacitance(v, -c, t, swing, 0.3, 0.0)
    with pytest.raises(ValueError):
        varactor.running_capacitance(v, np.where(v > 0.5, np.nan, c), t, swing, 0.3, 0.0)
    with pytest.raises(ValueError):
        varactor.running_capacitance(v, c, t[:2], swing[:2], 0.3, 0.0)
    with pytest.raises(ValueError):
        varactor.running_capacitance(v, c, t, swing, float("nan"), 0.0)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_swing_slope_known_answer(order):
    offsets = np.array([-0.13, 0.0, 0.13])
    amplitudes = 0.5 * np.exp(0.52 * offsets)
    assert varactor.swing_slope(offsets[order], amplitudes[order]) == pytest.approx(0.52, rel=1e-9)
    assert varactor.swing_slope(offsets[order], (0.5 * np.exp(-0.3 * offsets))[order]) == pytest.approx(-0.3)


def test_swing_slope_rejects_garbled_input():
    with pytest.raises(ValueError):
        varactor.swing_slope([0.1, 0.1], [0.5, 0.6])
    with pytest.raises(ValueError):
        varactor.swing_slope([-0.1, 0.1], [0.5, 0.0])
    with pytest.raises(ValueError):
        varactor.swing_slope([-0.1, 0.1], [0.5])
