from pathlib import Path

import numpy as np
import pytest

from tobrin_meas import edges, waves

CASES = Path(__file__).parent / "cases"


# FREQUENCY

def test_frequency_of_sine_on_jittered_grid(jittered_time):
    t = jittered_time(5e-9, 4e-12)
    v = 0.9 + 0.4 * np.sin(2 * np.pi * 4.8e9 * t + 0.3)
    assert edges.frequency(t, v, level=0.9) == pytest.approx(4.8e9, rel=1e-5)
    assert edges.frequency(t, v, 0.9, 1e-9, 4e-9) == pytest.approx(4.8e9, rel=1e-5)


def test_frequency_from_ngspice_table():
    table = waves.read_table(CASES / "sine_rc.txt")
    frequency = edges.frequency(table["time"], table["v(a)"])
    assert frequency == pytest.approx(4.8e9, rel=1e-5)


def test_frequency_follows_window():
    t = np.linspace(0, 20e-9, 40001)
    v = np.where(t < 10e-9, np.sin(2 * np.pi * 1e9 * t), np.sin(2 * np.pi * 2e9 * t))
    assert edges.frequency(t, v, start=0.5e-9, stop=9.5e-9) == pytest.approx(1e9, rel=1e-5)
    assert edges.frequency(t, v, start=10.5e-9, stop=19.5e-9) == pytest.approx(2e9, rel=1e-5)


def test_frequency_needs_three_rising_crossings():
    t = np.linspace(0, 2.2e-9, 2201)
    v = np.sin(2 * np.pi * 1e9 * t + 0.1)
    with pytest.raises(ValueError, match="2 rising crossings"):
        edges.frequency(t, v)
    with pytest.raises(ValueError):
        edges.frequency(t, v + 2.0)


# CROSSINGS

def test_rise_and_fall_of_asymmetric_wave():
    t = np.array([0.0, 1.0, 2.0, 5.0, 6.0, 10.0, 11.0, 12.0])
    v = np.array([-1.0, -1.0, 1.0, 1.0, -3.0, -3.0, 1.0, 1.0])
    assert edges.crossings(t, v).tolist() == [1.5, 10.75]
    assert edges.crossings(t, v, edge="fall").tolist() == [5.25]
    assert edges.crossings(t, v, edge="both").tolist() == [1.5, 5.25, 10.75]
    assert edges.crossings(t, v, level=0.5, edge="fall").tolist() == [5.125]
    assert edges.crossings(t, v, edge="both", start=2.0, stop=10.0).tolist() == [5.25]


def test_sample_on_level_counts_once():
    t = np.arange(7.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0, 0.0, -1.0])
    assert edges.crossings(t, v).tolist() == [1.0]
    assert edges.crossings(t, v, edge="fall").tolist() == [3.0]
    assert edges.crossings(t, v, edge="both").tolist() == [1.0, 3.0]

    v = np.array([1.0, 0.0, 1.0, 0.0, 0.0, -1.0, 0.0])
    assert edges.crossings(t, v, edge="both").tolist() == [4.0]
    assert edges.crossings(t, np.zeros(7), edge="both").size == 0


def test_leading_samples_on_level_are_not_edges():
    t = np.arange(4.0)
    v = np.array([0.0, 0.0, 1.0, -1.0])
    assert edges.crossings(t, v, edge="both").tolist() == [2.5]


def test_periods_in_both_orders():
    t = np.linspace(0, 6e-9, 60001)
    slow_first = np.where(t < 3e-9, np.sin(2 * np.pi * 1e9 * t), np.sin(2 * np.pi * 2e9 * t))
    periods = edges.periods(t, slow_first, start=0.5e-9)
    assert periods[0] == pytest.approx(1e-9, rel=1e-6)
    assert periods[-1] == pytest.approx(0.5e-9, rel=1e-6)

    fast_first = np.where(t < 3e-9, np.sin(2 * np.pi * 2e9 * t), np.sin(2 * np.pi * 1e9 * t))
    periods = edges.periods(t, fast_first, start=0.25e-9)
    assert periods[0] == pytest.approx(0.5e-9, rel=1e-6)
    assert periods[-1] == pytest.approx(1e-9, rel=1e-6)


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0, 2.0], [-1.0, 1.0, -1.0], "up"),
    ([0.0, 1.0, 2.0], [-1.0, 1.0], "rise"),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0], "rise"),
    ([0.0, 1.0, 2.0], [-1.0, np.nan, -1.0], "rise"),
    ([[0.0, 1.0, 2.0]], [[-1.0, 1.0, -1.0]], "rise"),
])
def test_crossings_reject_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        edges.crossings(t, v, edge=edge)
