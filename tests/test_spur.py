import math

import numpy as np
import pytest

from tobrin_meas import spur

F_REF = 160e6
T_REF = 1 / F_REF


# SPUR CONVERSION

def test_spur_dbc_known_value():
    # 1 mV at 100 MHz/V: beta = 0.625, each sideband beta/2 = 0.3125 mrad -> -70.10 dBc
    assert spur.spur_dbc(100e6, 1e-3, F_REF) == pytest.approx(-70.103, abs=0.01)


def test_spur_dbc_scales_20_db_per_decade():
    assert spur.spur_dbc(100e6, 10e-3, F_REF) - spur.spur_dbc(100e6, 1e-3, F_REF) == \
        pytest.approx(20.0)
    assert spur.spur_dbc(200e6, 1e-3, F_REF) - spur.spur_dbc(100e6, 1e-3, F_REF) == \
        pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("arguments", [(0, 1e-3, F_REF), (100e6, 0, F_REF), (100e6, 1e-3, -1)])
def test_spur_dbc_rejects_non_positive(arguments):
    with pytest.raises(ValueError):
        spur.spur_dbc(*arguments)


# RIPPLE EXTRACTION

def test_ripple_peak_under_drift_and_harmonics(jittered_time):
    t = jittered_time(10.5 * T_REF, 5e-12)
    v = (0.9 + 2e4 * t + 300e-6 * np.sin(2 * np.pi * F_REF * t + 0.4)
         + 1e-3 * np.sin(2 * np.pi * 2 * F_REF * t) + 500e-6 * np.cos(2 * np.pi * 5 * F_REF * t))
    ripple = spur.ripple_peak(t, v, F_REF, 2 * T_REF, 10 * T_REF)
    assert ripple == pytest.approx(300e-6, rel=0.01)


def test_ripple_peak_is_peak_not_peak_to_peak(jittered_time):
    t = jittered_time(6.5 * T_REF, 5e-12)
    v = 1e-3 * np.sin(2 * np.pi * F_REF * t)
    assert spur.ripple_peak(t, v, F_REF, 2 * T_REF, 6 * T_REF) == pytest.approx(1e-3, rel=0.005)


def test_ripple_peak_needs_whole_periods(jittered_time):
    t = jittered_time(6.5 * T_REF, 5e-12)
    v = 1e-3 * np.sin(2 * np.pi * F_REF * t)
    with pytest.raises(ValueError, match="whole number"):
        spur.ripple_peak(t, v, F_REF, 2 * T_REF, 5.5 * T_REF)


def test_ripple_peak_rejects_window_outside_data(jittered_time):
    t = jittered_time(4 * T_REF, 5e-12)
    with pytest.raises(ValueError):
        spur.ripple_peak(t, np.zeros_like(t), F_REF, 2 * T_REF, 8 * T_REF)


def test_ripple_peak_rejects_garbled_trace():
    t = np.linspace(0, 4 * T_REF, 1000)
    v = np.sin(2 * np.pi * F_REF * t)
    v[500] = np.nan
    with pytest.raises(ValueError):
        spur.ripple_peak(t, v, F_REF, 0, 4 * T_REF)


# DETECTOR

def test_timing_errors_sign_and_size():
    f_vco = 4.8e9
    t = np.linspace(0, 2e-9, 20001)
    late = 3e-12
    v = np.sin(2 * np.pi * f_vco * (t - late))
    falling = (np.arange(1, 9) - 0.5) / f_vco    # falling zero crossings of sin before delay
    errors = spur.timing_errors(t, v, falling[1:6])
    assert errors == pytest.approx(np.full(5, late), abs=0.05e-12)

    early = spur.timing_errors(t, np.sin(2 * np.pi * f_vco * (t + late)), falling[1:6])
    assert early == pytest.approx(np.full(5, -late), abs=0.05e-12)


def test_timing_errors_rejects_flat_signal():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        spur.timing_errors(t, np.ones_like(t), [0.5e-9])


def test_detector_line_known_values():
    gain, offset, zero = spur.detector_line([-3e-12, 3e-12], [-0.15e-6, 0.21e-6])
    assert gain == pytest.approx(0.06e-6 / 1e-12)
    assert offset == pytest.approx(0.03e-6)
    assert zero == pytest.approx(-0.5e-12)


def test_detector_line_order_does_not_matter():
    first = spur.detector_line([3e-12, -3e-12], [0.21e-6, -0.15e-6])
    second = spur.detector_line([-3e-12, 3e-12], [-0.15e-6, 0.21e-6])
    assert first == pytest.approx(second)


def test_detector_line_rejects_wrong_sign_and_one_sided_runs():
    with pytest.raises(ValueError, match="not positive"):
        spur.detector_line([-3e-12, 3e-12], [0.2e-6, -0.2e-6])
    with pytest.raises(ValueError, match="both signs"):
        spur.detector_line([1e-12, 3e-12], [0.1e-6, 0.2e-6])
    with pytest.raises(ValueError):
        spur.detector_line([1e-12], [0.1e-6])


def test_duty_of_a_pulse_train():
    t = np.linspace(0, 8 * T_REF, 80001)
    high = ((t % T_REF) > 0.1 * T_REF) & ((t % T_REF) < 0.55 * T_REF)
    v = 1.8 * high
    assert spur.duty(t, v, 0.9, T_REF, 7.9 * T_REF) == pytest.approx(0.45, abs=0.001)
    assert spur.duty(t, 1.8 - v, 0.9, T_REF, 7.9 * T_REF) == pytest.approx(0.55, abs=0.001)


def test_duty_rejects_missing_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        spur.duty(t, np.zeros_like(t), 0.9, 0, 1e-9)


def test_cycle_mean_of_a_square_wave():
    t = np.linspace(0, 4 * T_REF, 40001)
    v = np.where((t % T_REF) < 0.25 * T_REF, 4e-6, 0.0)
    assert spur.cycle_mean(t, v, 0, 4 * T_REF) == pytest.approx(1e-6, rel=0.002)


# SIDEBANDS

F_CARRIER = 4.7973e9


def modulated(t, sidebands, carrier=F_CARRIER):
    """Unit carrier plus tones at carrier + offset with the given dBc levels."""
    v = np.sin(2 * np.pi * carrier * t)
    for offset, level in sidebands.items():
        v = v + 10 ** (level / 20) * np.sin(2 * np.pi * (carrier + offset) * t + 0.7)
    return v


def test_sideband_known_levels(jittered_time):
    t = jittered_time(61e-9, 4e-12)
    v = modulated(t, {F_REF: -50.0, -F_REF: -56.0, 2 * F_REF: -70.0, -2 * F_REF: -65.0})
    level, offset = spur.sideband_dbc(t, v, 4.8e9, F_REF, 10e-9, 60e-9)
    assert level == pytest.approx(-50.0, abs=0.1)
    assert offset == pytest.approx(F_REF, rel=0.01)


@pytest.mark.parametrize("sidebands, expected", [
    ({F_REF: -62.0, -F_REF: -55.0}, (-55.0, -F_REF)),
    ({F_REF: -55.0, -F_REF: -62.0}, (-55.0, F_REF)),
    ({F_REF: -66.0, 2 * F_REF: -58.0}, (-58.0, 2 * F_REF)),
    ({F_REF: -58.0, 2 * F_REF: -66.0}, (-58.0, F_REF)),
])
def test_sideband_takes_the_largest_in_either_order(jittered_time, sidebands, expected):
    t = jittered_time(61e-9, 4e-12)
    level, offset = spur.sideband_dbc(t, modulated(t, sidebands), 4.8e9, F_REF, 10e-9, 60e-9)
    assert level == pytest.approx(expected[0], abs=0.1)
    assert offset == pytest.approx(expected[1], rel=0.01)


def test_sideband_of_phase_modulated_square_wave(jittered_time):
    # 2 mrad peak phase modulation gives sidebands at beta/2, -60 dBc, on a limited carrier.
    t = jittered_time(61e-9, 4e-12)
    phase = 2e-3 * np.sin(2 * np.pi * F_REF * t)
    v = np.tanh(4 * np.sin(2 * np.pi * F_CARRIER * t + phase))
    level, _ = spur.sideband_dbc(t, v, 4.8e9, F_REF, 10e-9, 60e-9, orders=(1,))
    assert level == pytest.approx(-60.0, abs=0.3)


def test_sideband_floor_of_a_clean_carrier(jittered_time):
    t = jittered_time(61e-9, 4e-12)
    level, _ = spur.sideband_dbc(t, modulated(t, {}), 4.8e9, F_REF, 10e-9, 60e-9)
    assert level < -85


def test_sideband_needs_a_long_window(jittered_time):
    t = jittered_time(61e-9, 4e-12)
    with pytest.raises(ValueError, match="at least"):
        spur.sideband_dbc(t, modulated(t, {F_REF: -50.0}), 4.8e9, F_REF, 30e-9, 60e-9)


def test_sideband_rejects_garbled_input(jittered_time):
    t = jittered_time(61e-9, 4e-12)
    v = modulated(t, {F_REF: -50.0})
    v[len(v) // 2] = np.nan
    with pytest.raises(ValueError):
        spur.sideband_dbc(t, v, 4.8e9, F_REF, 10e-9, 60e-9)
    with pytest.raises(ValueError):
        spur.sideband_dbc(t, v[:-5], 4.8e9, F_REF, 10e-9, 60e-9)
    with pytest.raises(ValueError, match="no carrier"):
        spur.sideband_dbc(t, np.zeros_like(t), 4.8e9, F_REF, 10e-9, 60e-9)
    with pytest.raises(ValueError):
        spur.sideband_dbc(t, modulated(t, {}), 4.8e9, F_REF, 10e-9, 90e-9)


def test_detector_line_refuses_a_flat_line():
    errors = np.array([-10e-12, -5e-12, 5e-12, 10e-12])
    with pytest.raises(ValueError):
        spur.detector_line(errors, np.full(4, 2e-6) + 1e-30 * errors)
