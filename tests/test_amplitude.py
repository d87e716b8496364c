from pathlib import Path

import numpy as np
import pytest

from tobrin_meas import amplitude, waves

CASES = Path(__file__).parent / "cases"


def test_swing_and_peak_of_offset_sine(jittered_time):
    t = jittered_time(4e-9, 4e-12)
    v = 0.9 + 0.4 * np.sin(2 * np.pi * 4.8e9 * t)
    assert amplitude.swing_pp(t, v, 0.5e-9, 3.5e-9) == pytest.approx(0.8, rel=5e-3)
    assert amplitude.peak(t, v, 0.5e-9, 3.5e-9) == pytest.approx(1.3, rel=5e-3)


def test_peak_of_negative_wave():
    t = np.linspace(0, 4e-9, 4001)
    v = -0.2 - 0.5 * np.sin(2 * np.pi * 1e9 * t)
    assert amplitude.peak(t, v, 0, 4e-9) == pytest.approx(0.7, rel=1e-4)


def test_swing_averages_whole_cycles_in_both_orders():
    t = np.linspace(0, 8e-9, 80001)
    small = 0.1 * np.sin(2 * np.pi * 1e9 * t)
    large = 0.5 * np.sin(2 * np.pi * 1e9 * t)
    rising = np.where(t < 4e-9, small, large)
    falling = np.where(t < 4e-9, large, small)
    for v in (rising, falling):
        assert amplitude.swing_pp(t, v, 0.1e-9, 7.9e-9) == pytest.approx(0.6, rel=1e-3)


def test_swing_ignores_partial_cycle():
    t = np.linspace(0, 4e-9, 40001)
    v = np.where(t < 3.5e-9, 0.25, 2.0) * np.sin(2 * np.pi * 1e9 * t)
    assert amplitude.swing_pp(t, v, 0.5e-9, 3.9e-9) == pytest.approx(0.5, rel=1e-3)


def test_swing_from_ngspice_table():
    table = waves.read_table(CASES / "sine_rc.txt")
    t = table["time"]
    assert amplitude.swing_pp(t, table["v(a)"], 0.5e-9, 2e-9) == pytest.approx(1.0, rel=2e-3)
    assert amplitude.swing_pp(t, table["v(x1.mid)"], 0.5e-9, 2e-9) == pytest.approx(
        np.cos(np.radians(30)), rel=2e-3)


def test_swing_needs_whole_cycle():
    t = np.linspace(0, 4e-9, 4001)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError, match="no whole cycle"):
        amplitude.swing_pp(t, v, 0.5e-9, 1.4e-9)
    with pytest.raises(ValueError, match="outside the data"):
        amplitude.swing_pp(t, v, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        amplitude.peak(t, v[:-1], 0, 1e-9)
