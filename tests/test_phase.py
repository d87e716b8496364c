from pathlib import Path

import numpy as np
import pytest

from tobrin_meas import phase, waves

CASES = Path(__file__).parent / "cases"
OMEGA = 2 * np.pi * 4.8e9


def lagging(t, degrees):
    return np.sin(OMEGA * t - np.radians(degrees))


# SIGN AND WRAP

@pytest.mark.parametrize("lag, signed", [
    (30.0, 30.0),
    (-30.0, -30.0),
    (170.0, 170.0),
    (190.0, -170.0),
    (330.0, -30.0),
])
def test_signed_and_largest_phase(jittered_time, lag, signed):
    t = jittered_time(5e-9, 4e-12)
    a, b = lagging(t, 0.0), lagging(t, lag)
    assert phase.signed_phase_deg(t, a, b, 0.5e-9, 4.5e-9) == pytest.approx(signed, abs=0.2)
    assert phase.phase_difference_deg(t, a, b, 0.5e-9, 4.5e-9) == pytest.approx(abs(signed), abs=0.2)
    assert phase.signed_phase_deg(t, b, a, 0.5e-9, 4.5e-9) == pytest.approx(-signed, abs=0.2)


def test_phase_from_ngspice_table():
    table = waves.read_table(CASES / "sine_rc.txt")
    t, a, b = table["time"], table["v(a)"], table["v(x1.mid)"]
    assert phase.signed_phase_deg(t, a, b, 0.5e-9) == pytest.approx(30.0, abs=0.3)
    assert phase.phase_difference_deg(t, a, b, 0.5e-9) == pytest.approx(30.0, abs=0.3)


def test_mean_near_half_cycle_does_not_cancel():
    t = np.arange(0, 10e-9, 2e-12)
    lag = 180.0 + 5.0 * np.sin(2 * np.pi * 0.5e9 * t)
    b = np.sin(OMEGA * t - np.radians(lag))
    assert abs(phase.signed_phase_deg(t, lagging(t, 0.0), b, 0.5e-9, 9.5e-9)) == pytest.approx(
        180.0, abs=1.0)


# WORST CASE IN BOTH ORDERS

def test_largest_phase_first_and_last():
    t = np.arange(0, 10e-9, 2e-12)
    settling = np.interp(t, [0, 3e-9, 4e-9, 10e-9], [40.0, 40.0, 10.0, 10.0])
    for lag in (settling, settling[::-1]):
        b = np.sin(OMEGA * t - np.radians(lag))
        assert phase.phase_difference_deg(t, lagging(t, 0.0), b, 0.5e-9, 9.5e-9) == pytest.approx(
            40.0, abs=0.2)
    b = np.sin(OMEGA * t - np.radians(settling))
    assert phase.phase_difference_deg(t, lagging(t, 0.0), b, 5e-9) == pytest.approx(10.0, abs=0.2)


# EDGE CHOICE

def test_rise_and_fall_delays_differ():
    t = np.arange(0, 10e-9, 1e-12)
    cycle = np.mod(t, 1e-9)
    a = np.interp(cycle, [0, 20e-12, 500e-12, 520e-12, 1e-9], [-1, 1, 1, -1, -1])
    b = np.interp(cycle, [0, 20e-12, 40e-12, 550e-12, 570e-12, 1e-9], [-1, -1, 1, 1, -1, -1])
    assert phase.signed_phase_deg(t, a, b, 1e-9, 9e-9) == pytest.approx(7.2, abs=0.05)
    assert phase.signed_phase_deg(t, a, b, 1e-9, 9e-9, edge="fall") == pytest.approx(18.0, abs=0.05)


# REFUSED INPUT

def test_bad_input_raises():
    t = np.arange(0, 5e-9, 4e-12)
    a = lagging(t, 0.0)
    with pytest.raises(ValueError, match="a has"):
        phase.signed_phase_deg(t, np.ones_like(t), a)
    with pytest.raises(ValueError, match="b has no"):
        phase.phase_difference_deg(t, a, np.ones_like(t))
    with pytest.raises(ValueError, match="within a period"):
        phase.phase_difference_deg(t, a, np.where(t < 2e-9, a, 1.0))
    with pytest.raises(ValueError, match="edge"):
        phase.phase_difference_deg(t, a, a, edge="both")
    with pytest.raises(ValueError):
        phase.phase_difference_deg(t, a, a[:-1])
    a_nan = a.copy()
    a_nan[10] = np.nan
    with pytest.raises(ValueError):
        phase.signed_phase_deg(t, a_nan, a)


# CYCLE BY CYCLE

def test_cycle_phases_follow_a_step():
    t = np.arange(0, 10e-9, 2e-12)
    lag = np.where(t < 5e-9, 20.0, -40.0)
    b = np.sin(OMEGA * t - np.radians(lag))
    phases = phase.cycle_phases_deg(t, lagging(t, 0.0), b, 1e-9, 9e-9)
    assert phases.size == pytest.approx(8e-9 * 4.8e9, abs=1)
    assert phases[:10] == pytest.approx(20.0, abs=0.3)
    assert phases[-10:] == pytest.approx(-40.0, abs=0.3)


def test_cycle_phases_refuse_a_flat_trace():
    t = np.arange(0, 5e-9, 4e-12)
    with pytest.raises(ValueError):
        phase.cycle_phases_deg(t, np.zeros_like(t), lagging(t, 0.0))
