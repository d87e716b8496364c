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
