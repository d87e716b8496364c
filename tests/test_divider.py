import numpy as np
import pytest

from tobrin_meas import divider

F_IN = 4.8e9
T_IN = 1 / F_IN


def square(t, period, high=1.8, duty=0.4, skip=None):
    """CMOS clock with one pulse left out at index skip."""
    phase = (t / period) % 1.0
    wave = np.where(phase < duty, high, 0.0)
    if skip is not None:
        wave[(t >= skip * period) & (t < (skip + 1) * period)] = 0.0
    return wave


# DIVISION CHECK

def test_divide_by_30_passes(jittered_time):
    t = jittered_time(40 * 30 * T_IN, T_IN / 50)
    v = square(t + 0.1 * T_IN, 30 * T_IN)
    assert divider.divides_by(t, v, 0.9, T_IN, 30)


def test_divide_by_15_or_60_fails():
    t = np.linspace(0, 200 * 30 * T_IN, 400001)
    assert not divider.divides_by(t, square(t, 15 * T_IN), 0.9, T_IN, 30)
    assert not divider.divides_by(t, square(t, 60 * T_IN), 0.9, T_IN, 30)
    assert divider.divides_by(t, square(t, 60 * T_IN), 0.9, T_IN, 60)


def test_one_count_off_fails():
    t = np.linspace(0, 10 * 31 * T_IN, 200001)
    assert not divider.divides_by(t, square(t, 31 * T_IN), 0.9, T_IN, 30)
    assert not divider.divides_by(t, square(t, 29 * T_IN), 0.9, T_IN, 30)


def test_one_missing_pulse_fails():
    t = np.linspace(0, 8 * 30 * T_IN, 200001)
    v = square(t, 30 * T_IN, skip=4)
    assert divider.divides_by(t, v, 0.9, T_IN, 30, stop=3.9 * 30 * T_IN)
    assert not divider.divides_by(t, v, 0.9, T_IN, 30)


def test_stopped_divider_fails():
    t = np.linspace(0, 1e-8, 1001)
    assert not divider.divides_by(t, np.full_like(t, 1.8), 0.9, T_IN, 30)
    assert not divider.divides_by(t, square(t, 30 * T_IN), 0.9, T_IN, 30, stop=1.5 * 30 * T_IN)


def test_division_check_rejects_bad_input():
    t = np.linspace(0, 1e-8, 1001)
    v = square(t, 30 * T_IN)
    with pytest.raises(ValueError):
        divider.divides_by(t, v, 0.9, 0.0, 30)
    with pytest.raises(ValueError):
        divider.divides_by(t, v, 0.9, T_IN, 2.5)
    with pytest.raises(ValueError):
        divider.divides_by(t, v[:-1], 0.9, T_IN, 30)
    garbled = v.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        divider.divides_by(t, garbled, 0.9, T_IN, 30)


def test_both_edges_pass_in_a_shorter_window():
    t = np.linspace(0, 100 * T_IN, 100001)
    v = square(t + 13 * T_IN, 30 * T_IN)
    assert divider.divides_by(t, v, 0.9, T_IN, 30, start=20 * T_IN, edges="both")
    assert not divider.divides_by(t, v, 0.9, T_IN, 30, start=20 * T_IN)


def test_both_edges_catch_a_wrong_fall():
    t = np.linspace(0, 100 * T_IN, 100001)
    v = square(t, 30 * T_IN)
    v[(t >= 72 * T_IN) & (t < 80 * T_IN)] = 1.8
    assert divider.divides_by(t, v, 0.9, T_IN, 30)
    assert divider.divides_by(t, v, 0.9, T_IN, 30, edges="both", stop=65 * T_IN)
    assert not divider.divides_by(t, v, 0.9, T_IN, 30, edges="both")


def test_both_edges_need_two_of_each():
    t = np.linspace(0, 100 * T_IN, 100001)
    assert not divider.divides_by(t, square(t, 30 * T_IN), 0.9, T_IN, 30, stop=40 * T_IN, edges="both")
    with pytest.raises(ValueError):
        divider.divides_by(t, square(t, 30 * T_IN), 0.9, T_IN, 30, edges="fall")


# HIGHEST DIVIDING FREQUENCY

@pytest.mark.parametrize("threshold", [1.0437, 1.37, 1.9123])
def test_bisection_finds_the_threshold(threshold):
    reference = 5e9
    found, trials = divider.highest_dividing(lambda f: f <= threshold * reference, reference, 2.0, 0.01)
    assert threshold * reference - 0.01 * reference <= found <= threshold * reference
    assert len(trials) == 7


def test_bisection_ends_on_either_side_of_the_first_trial():
    reference = 5e9
    below, trials_below = divider.highest_dividing(lambda f: f <= 1.2 * reference, reference, 2.0, 0.01)
    above, trials_above = divider.highest_dividing(lambda f: f <= 1.8 * reference, reference, 2.0, 0.01)
    assert not trials_below[0][1] and trials_above[0][1]
    assert below == pytest.approx(1.2 * reference, abs=0.01 * reference)
    assert above == pytest.approx(1.8 * reference, abs=0.01 * reference)
    assert above > below


def test_bisection_of_a_chain_that_never_divides():
    found, trials = divider.highest_dividing(lambda f: False, 5e9, 2.0, 0.01)
    assert found == 0.0
    assert trials[-1] == (5e9, False)


def test_bisection_of_a_chain_that_always_divides():
    with pytest.raises(ValueError):
        divider.highest_dividing(lambda f: True, 5e9, 2.0, 0.01)


def test_bisection_just_above_the_reference():
    found, trials = divider.highest_dividing(lambda f: f <= 5.02e9, 5e9, 2.0, 0.01)
    assert found == 5e9
    assert trials[-1] == (5e9, True)


@pytest.mark.parametrize("threshold", [1.05, 1.6, 1.75, 2.4])
def test_bisection_from_a_guess_on_either_side(threshold):
    reference = 5e9
    found, trials = divider.highest_dividing(lambda f: f <= threshold * reference, reference, 2.6, 0.01,
                                             guess=(1.55, 1.8))
    assert threshold * reference - 0.01 * reference <= found <= threshold * reference
    if 1.55 < threshold < 1.8:
        assert len(trials) == 5


def test_bisection_rejects_garbled_input():
    with pytest.raises(ValueError):
        divider.highest_dividing(lambda f: "yes", 5e9, 2.0, 0.01)
    with pytest.raises(ValueError):
        divider.highest_dividing(lambda f: None, 5e9, 2.0, 0.01)
    for reference, top, resolution in ((0.0, 2.0, 0.01), (5e9, 1.0, 0.01), (5e9, 2.0, 0.0),
                                       (float("nan"), 2.0, 0.01), (5e9, 2.0, 1.5)):
        with pytest.raises(ValueError):
            divider.highest_dividing(lambda f: True, reference, top, resolution)
    for guess in ((0.9, 1.5), (1.5, 2.1), (1.6, 1.5)):
        with pytest.raises(ValueError):
            divider.highest_dividing(lambda f: True, 5e9, 2.0, 0.01, guess=guess)


# SWEEP RESULT

def test_passing_band_around_nominal():
    frequencies = [4.4, 4.5, 4.6, 4.7, 4.8, 4.9, 5.0, 5.1]
    passed = [False, True, True, True, True, True, False, True]
    assert divider.passing_band(frequencies, passed, 4.8) == (4.5, 4.9)


def test_passing_band_ignores_order():
    frequencies = [5.1, 4.4, 4.9, 4.5, 5.0, 4.6, 4.8, 4.7]
    passed = [True, False, True, True, False, True, True, True]
    assert divider.passing_band(frequencies, passed, 4.8) == (4.5, 4.9)
    assert divider.passing_band(frequencies[::-1], passed[::-1], 4.8) == (4.5, 4.9)


def test_passing_band_reaches_both_ends():
    assert divider.passing_band([4.4, 4.8, 6.0], [True, True, True], 4.8) == (4.4, 6.0)


def test_passing_band_is_empty_when_nominal_fails():
    assert divider.passing_band([4.4, 4.8, 5.2], [True, False, True], 4.8) == (0.0, 0.0)


def test_passing_band_rejects_bad_input():
    with pytest.raises(ValueError):
        divider.passing_band([4.4, 4.6], [True, True], 4.8)
    with pytest.raises(ValueError):
        divider.passing_band([4.4, 4.8], [True], 4.8)
    with pytest.raises(ValueError):
        divider.passing_band([4.8, 4.8], [True, True], 4.8)
    with pytest.raises(ValueError):
        divider.passing_band([], [], 4.8)


# PORT ADMITTANCE

def test_admittance_of_parallel_rc(jittered_time):
    resistance, capacitance = 20e3, 30e-15
    omega = 2 * np.pi * F_IN
    t = jittered_time(40 * T_IN, T_IN / 200)
    v = 0.75 + 0.3 * np.sin(omega * t + 0.2)
    i = (v - 0.75) / resistance + capacitance * 0.3 * omega * np.cos(omega * t + 0.2)
    y = divider.admittance(t, v, i, F_IN, 5 * T_IN, 38.5 * T_IN)
    assert y.imag / omega == pytest.approx(capacitance, rel=1e-3)
    assert y.real == pytest.approx(1 / resistance, rel=1e-2)


def test_admittance_sign_follows_current():
    omega = 2 * np.pi * F_IN
    t = np.linspace(0, 20 * T_IN, 20001)
    v = 0.3 * np.sin(omega * t)
    i = 10e-15 * 0.3 * omega * np.cos(omega * t)
    assert divider.admittance(t, v, i, F_IN, 0, 20 * T_IN).imag > 0
    assert divider.admittance(t, v, -i, F_IN, 0, 20 * T_IN).imag < 0


def test_admittance_rejects_bad_input():
    t = np.linspace(0, 10 * T_IN, 1001)
    v = np.sin(2 * np.pi * F_IN * t)
    with pytest.raises(ValueError):
        divider.admittance(t, v, v, F_IN, 0, 0.5 * T_IN)
    with pytest.raises(ValueError):
        divider.admittance(t, v, v, F_IN, 0, 20 * T_IN)
    with pytest.raises(ValueError):
        divider.admittance(t, np.zeros_like(t), v, F_IN, 0, 5 * T_IN)
    with pytest.raises(ValueError):
        divider.admittance(t, v, v[:-3], F_IN, 0, 5 * T_IN)


def test_passing_band_refuses_a_point_given_twice_in_rounding():
    with pytest.raises(ValueError, match="twice"):
        divider.passing_band([4.4, 4.8, 4.8 * (1 + 1e-12)], [True, True, True], 4.8)
