from pathlib import Path

import numpy as np
import pytest

from tobrin_meas import power, waves

CASES = Path(__file__).parent / "cases"


def test_resistor_load_from_ngspice_table():
    table = waves.read_table(CASES / "sine_rc.txt")
    t, current = table["time"], table["i(vdd)"]
    assert power.average_power_mw(t, current, 1.8, 0.5e-9, 2e-9) == pytest.approx(3.24, rel=1e-6)


def test_either_current_sign_reads_positive(jittered_time):
    t = jittered_time(10e-9, 4e-12)
    current = -(2e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * t))
    assert power.average_power_mw(t, current, 1.8, 1e-9, 9e-9) == pytest.approx(3.6, rel=1e-3)
    assert power.average_power_mw(t, -current, 1.8, 1e-9, 9e-9) == pytest.approx(3.6, rel=1e-3)


def test_supply_trace_and_window_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    current = -np.array([0.0, 0.0, 3.0, 3.0]) * 1e-3
    assert power.average_power_mw(t, current, 1.8, 0.5e-9, 2e-9) == pytest.approx(1.8)
    assert power.average_power_mw(t, current, 1.8, 1.5e-9, 3e-9) == pytest.approx(4.95)
    supply = np.array([1.7, 1.7, 1.9, 1.9])
    assert power.average_power_mw(t, current, supply, 2e-9, 3e-9) == pytest.approx(5.7)


def test_circuit_switched_off_in_half_window():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -2e-3, 1e-9)
    assert power.average_power_mw(t, current, 1.8, 0, 10e-9) == pytest.approx(1.8, rel=1e-2)


def test_reversing_current_raises():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -2e-3, 1e-3)
    with pytest.raises(ValueError, match="changes sign"):
        power.average_power_mw(t, current, 1.8, 0, 10e-9)
    with pytest.raises(ValueError, match="changes sign"):
        power.average_power_mw(t, -current, 1.8, 0, 10e-9)


def test_bad_input_raises():
    t = np.linspace(0, 10e-9, 101)
    current = np.full_like(t, -1e-3)
    with pytest.raises(ValueError, match="outside the data"):
        power.average_power_mw(t, current, 1.8, 5e-9, 12e-9)
    with pytest.raises(ValueError, match="not before"):
        power.average_power_mw(t, current, 1.8, 6e-9, 5e-9)
    with pytest.raises(ValueError, match="vdd"):
        power.average_power_mw(t, current, 0.0, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        power.average_power_mw(t, current[:-1], 1.8, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        power.average_power_mw(t, current, 1.8, None, 5e-9)
    current[50] = np.nan
    with pytest.raises(ValueError):
        power.average_power_mw(t, current, 1.8, 1e-9, 9e-9)
