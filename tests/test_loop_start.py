import math

import numpy as np
import pytest

from tobrin_meas.loop import (
    detector_gain,
    first_edge_after,
    inside_rails,
    last_errors_ps,
    mean_lag,
    next_code,
    oscillation_start,
    oscillation_state,
    varactor_gate_start,
    settled,
    wrapped,
)

F_VCO = 4.8e9
T_VCO = 1 / F_VCO


# OSCILLATION START

def test_start_adds_each_path_drop_and_keeps_the_mean():
    ports = [0.80, 0.82, 0.78, 0.80]
    windings = [0.05, -0.05, -0.04, 0.04]
    straps = [0.01, -0.01]
    found = oscillation_start(ports, windings, straps)
    paths = np.array([0.06, -0.04, -0.05, 0.03])
    assert found == pytest.approx(0.80 + paths - paths.mean())
    assert found.mean() == pytest.approx(np.mean(ports))
    # p1 above p2 by exactly the two winding drops, which sets the current between them
    assert found[0] - found[1] == pytest.approx(0.10)


def test_start_follows_the_sign_of_the_current():
    forward = oscillation_start([0.8] * 4, [0.03, -0.03, -0.03, 0.03], [0, 0])
    backward = oscillation_start([0.8] * 4, [-0.03, 0.03, 0.03, -0.03], [0, 0])
    assert forward[0] > forward[1] and backward[0] < backward[1]
    assert forward == pytest.approx(1.6 - backward)


@pytest.mark.parametrize("ports, windings, straps", [
    ([0.8] * 3, [0.0] * 4, [0.0] * 2),
    ([0.8] * 4, [0.0] * 4, [0.0]),
    ([0.8, float("nan"), 0.8, 0.8], [0.0] * 4, [0.0] * 2),
])
def test_start_refuses_a_garbled_state(ports, windings, straps):
    with pytest.raises(ValueError):
        oscillation_start(ports, windings, straps)


def oscillator_table(stop=2e-9, step=1e-12):
    t = np.arange(0, stop, step)
    phase = 2 * math.pi * F_VCO * t
    current = 0.015 * np.cos(phase)
    table = {"time": t, "vd": 1.4 * np.sin(phase)}
    for k, sign in zip(range(1, 5), (1, -1, -1, 1)):
        table[f"port_{k}"] = 0.8 + sign * 0.7 * np.sin(phase)
        table[f"winding_{k}"] = sign * 3.8 * current
    table["strap_1"] = table["strap_2"] = 0 * t
    table["tail_a"] = 1.2 + 0.01 * np.sin(2 * phase)
    table["tail_b"] = 1.25 + 0 * t
    for node, mean in zip(("vara1", "vara2", "varb1", "varb2"), (1.10, 1.11, 1.12, 1.13)):
        table[f"gate_{node}"] = mean + 0.2 * np.cos(phase)
    return table


def test_state_is_read_at_the_last_falling_crossing():
    table = oscillator_table()
    state = oscillation_state(table, 1e-9, 1.8e-9)
    # sin falls through zero at (k + 1/2) periods; the last one before 1.8 ns is k = 8
    assert state["time"] == pytest.approx(8.5 * T_VCO, abs=0.2e-12)
    assert state["ports"] == pytest.approx([0.8] * 4, abs=0.01)
    # the current is at its negative peak there
    assert state["windings"] == pytest.approx([-0.057, 0.057, 0.057, -0.057], abs=0.001)
    assert state["tails"] == pytest.approx([1.2, 1.25], abs=0.001)
    # the gates follow the coil current's phase, so each sits 0.2 V below its mean there
    assert state["gates"] == pytest.approx({"vara1": 0.90, "vara2": 0.91, "varb1": 0.92, "varb2": 0.93}, abs=0.002)


def test_state_refuses_a_window_without_a_crossing_or_a_column():
    table = oscillator_table()
    with pytest.raises(ValueError):
        oscillation_state(table, 0.3e-9, 0.31e-9)
    for name in ("tail_b", "gate_varb2"):
        partial = dict(table)
        del partial[name]
        with pytest.raises(KeyError):
            oscillation_state(partial, 1e-9, 1.8e-9)


# LAG

def test_lag_known_answer():
    early = np.arange(20) * T_VCO
    assert mean_lag(early, early + 30e-12, T_VCO) == pytest.approx(30e-12)


def test_lag_near_a_whole_period_does_not_split():
    early = np.arange(20) * T_VCO
    late = early + np.where(np.arange(20) % 2, 1e-12, -1e-12) + T_VCO / 2
    assert mean_lag(early, late, T_VCO) == pytest.approx(T_VCO / 2, abs=0.01e-12)
    late = early[1:] + np.where(np.arange(19) % 2, 1e-12, -1e-12)
    lag = mean_lag(early, late, T_VCO)
    assert wrapped(lag, T_VCO) == pytest.approx(-1e-12 / 19, abs=0.01e-12)


def test_lag_refuses_unrelated_or_missing_crossings():
    early = np.arange(20) * T_VCO
    with pytest.raises(ValueError):
        mean_lag(early, early + np.linspace(0, T_VCO, 20, endpoint=False), T_VCO)
    with pytest.raises(ValueError):
        mean_lag(early, np.array([]), T_VCO)
    with pytest.raises(ValueError):
        mean_lag(early, early + 1e-12, 0.0)


def test_wrapped():
    assert wrapped(0.9 * T_VCO, T_VCO) == pytest.approx(-0.1 * T_VCO)
    assert wrapped(-0.9 * T_VCO, T_VCO) == pytest.approx(0.1 * T_VCO)
    assert wrapped(0.2 * T_VCO, T_VCO) == pytest.approx(0.2 * T_VCO)
    with pytest.raises(ValueError):
        wrapped(1e-12, 0.0)


# SETTLING RUN STOP

T_REF = 1 / 160e6
SLOPE = 10e9  # 10 mV/ps


def held_run(values, track=0.3, step=5e-12):
    """Clock rising at k T_REF and a held voltage that holds values[k] through the low half before
    the rising edge at (k + 1) T_REF, and track between."""
    t = np.arange(0.0, (len(values) + 0.25) * T_REF, step)
    clock = 0.9 * (1 + np.tanh(20 * np.sin(2 * np.pi * t / T_REF)))
    cycle = np.floor(t / T_REF).astype(int)
    low = (t % T_REF) >= T_REF / 2
    held = np.where(low, np.asarray(values, dtype=float)[np.clip(cycle, 0, len(values) - 1)], track)
    return t, held, clock


def test_last_errors_read_each_hold_at_its_end():
    values = np.array([30.0, 20, 10, 5, -3, 2, 1]) * 1e-12 * SLOPE
    t, held, clock = held_run(values)
    errors = last_errors_ps(t, held, clock, 0.9, SLOPE, 3)
    assert errors == pytest.approx([-3.0, 2.0, 1.0], abs=1e-6)


def test_last_errors_with_the_clock_inverted_read_the_track_instead():
    values = np.array([30.0, 20, 10, 5, -3, 2, 1]) * 1e-12 * SLOPE
    t, held, clock = held_run(values, track=0.2)
    errors = last_errors_ps(t, held, 1.8 - clock, 0.9, SLOPE, 3)
    assert errors == pytest.approx([20.0, 20.0, 20.0], abs=1e-6)


def test_last_errors_refuse_a_run_shorter_than_the_count():
    t, held, clock = held_run(np.zeros(3))
    with pytest.raises(ValueError):
        last_errors_ps(t, held, clock, 0.9, SLOPE, 10)


def test_settled_needs_every_one_of_the_last_cycles_inside():
    assert settled([30, 10, 3, -3.9, 1, 0.5], 4, 4)
    assert not settled([30, 10, 3, -4.1, 1, 0.5], 4, 4)
    assert not settled([30, 10, 3, -3.9, 1, 4.5], 4, 4)
    assert settled([30, 10, 4.5, 1, 2, 1], 4, 3)


def test_settled_is_false_while_the_error_crosses_the_band():
    # the typical settling run on its way to its undershoot, inside 4 ps for ten cycles
    crossing = [5.7, 4.9, 2.8, 2.3, 0.5, 0.2, -1.2, -1.3, -2.5, -2.4, -3.5, -3.3]
    assert not settled(crossing, 4, 10)
    assert not settled([-x for x in crossing], 4, 10)


def test_settled_takes_a_tail_that_recovers_inside_the_band():
    tail = [-4.5, -3.9, -3.8, -3.7, -3.6, -3.5, -3.4, -3.3, -3.2, -3.1, -3.0]
    assert settled(tail, 4, 10)
    assert settled([-x for x in tail], 4, 10)


def test_settled_is_false_before_enough_cycles():
    assert not settled([1, 2], 4, 3)


@pytest.mark.parametrize("errors, limit, count", [([1, float("nan")], 5, 2), ([1, 2], 0, 2), ([[1, 2]], 5, 2),
                                                  ([1, 2], 5, 1)])
def test_settled_refuses_garbled_input(errors, limit, count):
    with pytest.raises(ValueError):
        settled(errors, limit, count)


# DETECTOR GAIN

def test_detector_gain_from_the_charge_zero():
    assert detector_gain(0.27, 10.0, 1.0) == pytest.approx(0.03)
    assert detector_gain(0.33, 10.0, -1.0) == pytest.approx(0.03)
    assert detector_gain(-0.27, -8.0, 1.0) == pytest.approx(0.03)


def test_detector_gain_keeps_a_wrong_sign():
    assert detector_gain(-0.27, 10.0, 1.0) < 0


@pytest.mark.parametrize("current, error, offset", [(0.1, 1.3, 0.8), (float("nan"), 10.0, 0.0), (0.1, 10.0, float("inf"))])
def test_detector_gain_refuses_a_small_or_garbled_error(current, error, offset):
    with pytest.raises(ValueError):
        detector_gain(current, error, offset)


# CODE BY MEASUREMENT

POINTS = [0.7, 0.8, 0.9]


def test_code_is_kept_when_vctrl_lies_inside_the_steps():
    assert next_code(8, 0.85, POINTS, [4.79e9, 4.795e9, 4.801e9], 4.8e9, True, [8]) is None


@pytest.mark.parametrize("falling, expected", [(True, 7), (False, 9)])
def test_slow_code_moves_towards_the_target(falling, expected):
    found = [4.7810e9, 4.7887e9, 4.7955e9]
    assert next_code(8, 1.07, POINTS, found, 4.8e9, falling, [8]) == expected


@pytest.mark.parametrize("falling, expected", [(True, 9), (False, 7)])
def test_fast_code_moves_towards_the_target(falling, expected):
    found = [4.81e9, 4.82e9, 4.83e9]
    assert next_code(8, 0.6, POINTS, found, 4.8e9, falling, [8]) == expected


def test_code_that_never_reaches_the_target_moves_too():
    assert next_code(8, None, POINTS, [4.70e9, 4.71e9, 4.72e9], 4.8e9, True, [8]) == 7


def test_code_search_stops_at_a_tried_code_or_the_bank_end():
    found = [4.78e9, 4.785e9, 4.79e9]
    assert next_code(8, 1.1, POINTS, found, 4.8e9, True, [8, 7]) is None
    assert next_code(0, 1.1, POINTS, found, 4.8e9, True, [0]) is None
    assert next_code(15, 0.5, POINTS, [4.81e9, 4.82e9, 4.83e9], 4.8e9, True, [15]) is None


@pytest.mark.parametrize("vctrl, points, found", [
    (0.85, [0.8], [4.8e9]),
    (0.85, [0.7, 0.8, float("nan")], [4.79e9, 4.8e9, 4.81e9]),
    (float("inf"), POINTS, [4.79e9, 4.8e9, 4.81e9]),
    (0.85, POINTS, [4.79e9, 4.8e9]),
])
def test_code_search_refuses_garbled_input(vctrl, points, found):
    with pytest.raises(ValueError):
        next_code(8, vctrl, points, found, 4.8e9, True, [8])


# RUN STOP

def test_first_edge_after_known_answer():
    assert first_edge_after(0.3e-9, 6.25e-9, 8.2e-9) == pytest.approx(12.8e-9)
    assert first_edge_after(20.3e-9, 6.25e-9, 8.2e-9) == pytest.approx(14.05e-9)
    assert first_edge_after(8.2e-9, 6.25e-9, 8.2e-9) == pytest.approx(14.45e-9)


@pytest.mark.parametrize("edge, period, after", [(0.0, 0.0, 1.0), (float("nan"), 1.0, 1.0), (0.0, -1.0, 1.0)])
def test_first_edge_after_refuses_garbled_input(edge, period, after):
    with pytest.raises(ValueError):
        first_edge_after(edge, period, after)


# OPERATING POINT

def test_inside_rails_passes_a_physical_level():
    assert inside_rails(0.67, 1.71, "vcm") == 0.67


@pytest.mark.parametrize("value, vdd", [(-3.1, 1.71), (5.5, 1.71), (1.9, 1.8), (float("nan"), 1.8), (0.7, 0.0)])
def test_inside_rails_refuses_an_unphysical_level(value, vdd):
    with pytest.raises(ValueError):
        inside_rails(value, vdd, "vcm")


# VARACTOR GATES

def test_gates_move_with_their_own_port():
    gates = {"vara1": 1.0, "vara2": 1.1, "varb1": 1.2, "varb2": 1.3}
    ports = [0.70, 0.70, 0.70, 0.70]
    starts = [0.74, 0.66, 0.72, 0.68]    # p1 +40, p2 -40, p3 +20, p4 -20 mV
    found = varactor_gate_start(gates, ports, starts)
    assert found == pytest.approx({"vara1": 1.04, "vara2": 1.12, "varb1": 1.16, "varb2": 1.28}, abs=1e-9)


def test_gates_refuse_a_missing_gate_or_port():
    gates = {"vara1": 1.0, "vara2": 1.1, "varb1": 1.2}
    with pytest.raises(KeyError):
        varactor_gate_start(gates, [0.7] * 4, [0.7] * 4)
    with pytest.raises(ValueError):
        varactor_gate_start({**gates, "varb2": 1.3}, [0.7] * 3, [0.7] * 4)
    with pytest.raises(ValueError):
        varactor_gate_start({**gates, "varb2": float("nan")}, [0.7] * 4, [0.7] * 4)
