import numpy as np
import pytest

from tobrin_meas.loop import (correction, correction_figure, division_ratio, held_voltages, hold_charges,
                               switch_current)

F_VCO = 4.8e9
T_VCO = 1 / F_VCO
T_REF = 30 * T_VCO
STEP = 2e-12
RAMP = 10e-12


# DIVISION

def divided_run(counts, frequency=F_VCO, delay=150e-12):
    """Port at frequency and a divider that rises delay after the port's rising crossing that ends
    each count of oscillator cycles, high for half of each output cycle."""
    period = 1 / frequency
    total = sum(counts) + 40
    t = np.arange(0.0, total * period, STEP)
    port = np.sin(2 * np.pi * frequency * t)
    rises = delay + period * np.cumsum([5] + list(counts))
    times, levels = [0.0], [0.0]
    for rise, count in zip(rises, list(counts) + [30]):
        fall = rise + count * period / 2
        times += [rise - RAMP, rise + RAMP, fall - RAMP, fall + RAMP]
        levels += [0.0, 1.8, 1.8, 0.0]
    return t, port, np.interp(t, times, levels), rises


def test_division_of_thirty_reads_thirty():
    t, port, div, rises = divided_run([30] * 10)
    assert division_ratio(t, port, div, 0.9, rises[0] - 1e-12, rises[-1] + 1e-12) == pytest.approx(30, abs=1e-3)


def test_division_counts_cycles_whatever_the_frequency():
    t, port, div, rises = divided_run([30] * 10, frequency=F_VCO * (1 + 415e-6))
    assert division_ratio(t, port, div, 0.9, rises[0] - 1e-12, rises[-1] + 1e-12) == pytest.approx(30, abs=1e-3)


@pytest.mark.parametrize("miscount, expected", [(29, 29.9), (31, 30.1)])
def test_division_catches_one_miscounted_cycle(miscount, expected):
    counts = [30] * 10
    counts[4] = miscount
    t, port, div, rises = divided_run(counts)
    found = division_ratio(t, port, div, 0.9, rises[0] - 1e-12, rises[-1] + 1e-12)
    assert found == pytest.approx(expected, abs=1e-3)
    assert not 29.99 <= found <= 30.01


def test_division_by_fifteen_reads_fifteen():
    t, port, div, rises = divided_run([15] * 10)
    assert division_ratio(t, port, div, 0.9, rises[0] - 1e-12, rises[-1] + 1e-12) == pytest.approx(15, abs=1e-3)


def test_division_needs_two_divider_edges():
    t, port, div, rises = divided_run([30] * 3)
    with pytest.raises(ValueError):
        division_ratio(t, port, div, 0.9, rises[1] - 1e-12, rises[1] + 1e-12)


def test_division_refuses_a_port_without_crossings():
    t, port, div, rises = divided_run([30] * 3)
    with pytest.raises(ValueError):
        division_ratio(t, np.full_like(port, 0.5), div, 0.9, rises[0] - 1e-12, rises[-1] + 1e-12)


def test_division_refuses_garbled_waves():
    t, port, div, rises = divided_run([30] * 3)
    port[100] = np.nan
    with pytest.raises(ValueError):
        division_ratio(t, port, div, 0.9, rises[0] - 1e-12, rises[-1] + 1e-12)
    with pytest.raises(ValueError):
        division_ratio(t, port[:-1], div, 0.9, rises[0] - 1e-12, rises[-1] + 1e-12)


# CORRECTION

SLOPE = 10e9  # 10 mV/ps


def pumped_run(errors_ps, charges, track_ps=-20.0):
    """Clock rising at k T_REF, a held voltage holding errors_ps[k] (as V at SLOPE) through the low
    half before the rise at (k + 1) T_REF, and a pump pulse of charges[k] inside that hold."""
    cycles = len(errors_ps)
    t = np.arange(0.0, (cycles + 0.25) * T_REF, STEP)
    clock = 0.9 * (1 + np.tanh(20 * np.sin(2 * np.pi * t / T_REF)))
    cycle = np.floor(t / T_REF).astype(int).clip(0, cycles - 1)
    phase = t % T_REF
    low = phase >= T_REF / 2
    held = np.where(low, np.asarray(errors_ps)[cycle] * 1e-12 * SLOPE, track_ps * 1e-12 * SLOPE)
    width = 0.4 * T_REF
    pulse = low & (phase >= 0.55 * T_REF) & (phase < 0.55 * T_REF + width)
    current = np.where(pulse, np.asarray(charges)[cycle] / width, 0.0)
    return t, held, clock, current


ERRORS = [20.0, 16.0, 12.5, 9.0, 7.0, 5.5, 4.0, 3.0, -2.0, -6.0]
RIGHT = [2e-15, 1.6e-15, 1.2e-15, 0.9e-15, 0.7e-15, 0.5e-15, 0.4e-15, -0.3e-15, -0.2e-15, -0.6e-15]


def read(errors, charges, inverted=False, track_ps=-20.0):
    t, held, clock, current = pumped_run(errors, charges, track_ps)
    if inverted:
        clock = 1.8 - clock
    ends, values = held_voltages(t, held, clock, 0.9, 0.0, t[-1])
    return values / SLOPE * 1e12, hold_charges(t, current, clock, 0.9, ends, 0.1e-9), ends


def test_hold_charges_read_each_pulse_with_its_sample():
    errors, charges, _ = read(ERRORS, RIGHT)
    assert errors == pytest.approx(ERRORS, abs=1e-6)
    assert charges == pytest.approx(RIGHT, rel=0.02)


def test_right_correction_in_every_judged_cycle():
    errors, charges, _ = read(ERRORS, RIGHT)
    assert correction(errors, charges, 150e6, 5.0) == (7, 0)
    assert correction_figure(7, 0) == 1


def test_pump_of_the_wrong_sign_in_one_cycle_is_caught():
    charges = list(RIGHT)
    charges[3] = -charges[3]
    errors, found, _ = read(ERRORS, charges)
    assert correction(errors, found, 150e6, 5.0) == (7, 1)
    assert correction_figure(7, 1) == 0


def test_a_falling_error_with_the_pump_against_it_is_caught():
    # A start off frequency moves the error towards zero whatever the pump does.
    errors, found, _ = read(ERRORS, [-charge for charge in RIGHT])
    judged, wrong = correction(errors, found, 150e6, 5.0)
    assert (judged, wrong) == (7, 7)
    assert correction_figure(judged, wrong) == 0


def test_a_falling_kvco_reverses_the_right_sign():
    errors, charges, _ = read(ERRORS, RIGHT)
    assert correction(errors, charges, -150e6, 5.0) == (7, 7)
    assert correction(errors, -charges, -150e6, 5.0) == (7, 0)


def test_a_swapped_clock_edge_is_caught():
    errors, charges, _ = read(ERRORS, RIGHT, inverted=True)
    judged, wrong = correction(errors, charges, 150e6, 5.0)
    assert judged > 0 and correction_figure(judged, wrong) == 0


def test_no_error_above_the_threshold_decides_nothing():
    small = [4.0, -3.0, 2.0, 1.0, -1.0]
    errors, charges, _ = read(small, [0.4e-15, -0.3e-15, 0.2e-15, 0.1e-15, -0.1e-15])
    judged, wrong = correction(errors, charges, 150e6, 5.0)
    assert (judged, wrong) == (0, 0)
    assert correction_figure(judged, wrong) == 0


def test_zero_charge_is_no_correction():
    assert correction([10.0, 8.0], [1e-15, 0.0], 150e6, 5.0) == (2, 1)


@pytest.mark.parametrize("errors, charges, kvco", [
    ([10.0, 8.0], [1e-15], 150e6),
    ([], [], 150e6),
    ([10.0, np.nan], [1e-15, 1e-15], 150e6),
    ([10.0, 8.0], [1e-15, 1e-15], 0.0),
])
def test_correction_refuses_garbled_input(errors, charges, kvco):
    with pytest.raises(ValueError):
        correction(errors, charges, kvco, 5.0)


def test_hold_charges_refuse_a_run_that_ends_inside_the_last_pulse():
    t, held, clock, current = pumped_run(ERRORS, RIGHT)
    ends, _ = held_voltages(t, held, clock, 0.9, 0.0, t[-1])
    with pytest.raises(ValueError):
        hold_charges(t, current, clock, 0.9, ends, t[-1] - ends[-1] + 1e-12)


def test_hold_charges_refuse_a_hold_without_its_sampling_edge():
    t, held, clock, current = pumped_run(ERRORS, RIGHT)
    with pytest.raises(ValueError):
        hold_charges(t, current, clock, 0.9, [T_REF / 4], 0.1e-9)


# PUMP SWITCH CURRENT

def test_switch_current_takes_its_direction_from_the_voltage_across():
    found = switch_current([1e-6, 2e-6, 3e-6, 0.0], [0.01, -0.02, 0.0, -0.01])
    assert found == pytest.approx([1e-6, -2e-6, 0.0, 0.0])


def test_switch_current_gives_a_charge_out_of_vctrl_its_sign():
    # ngspice reports the channel current as a magnitude, so an unsigned charge would read positive
    errors = [-20.0, -15.0, -10.0]
    t, held, clock, _ = pumped_run(errors, [0.0] * 3)
    phase = t % T_REF
    pulse = (phase >= 0.55 * T_REF) & (phase < 0.95 * T_REF)
    channel = np.where(pulse, 2e-6, 0.0)
    across = np.where(pulse, -0.01, 0.02)
    ends, values = held_voltages(t, held, clock, 0.9, 0.0, t[-1])
    charges = hold_charges(t, switch_current(channel, across), clock, 0.9, ends, 0.1e-9)
    assert charges == pytest.approx([-2e-6 * 0.4 * T_REF] * 3, rel=0.02)
    assert correction(values / SLOPE * 1e12, charges, 150e6, 5.0) == (3, 0)
    unsigned = hold_charges(t, channel, clock, 0.9, ends, 0.1e-9)
    assert correction(values / SLOPE * 1e12, unsigned, 150e6, 5.0) == (3, 3)


@pytest.mark.parametrize("channel, across", [([1e-6], [0.1, 0.2]), ([], []), ([np.nan], [0.1]), ([1e-6], [np.inf])])
def test_switch_current_refuses_garbled_input(channel, across):
    with pytest.raises(ValueError):
        switch_current(channel, across)
