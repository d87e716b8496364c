import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("noise_bench", BENCHES / "noise.py")
noise_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_bench)

GATE = 0.4346


def start_table(frequency, gate=GATE, stop=noise_bench.START):
    t = np.linspace(0, stop, int(stop * frequency * 60) + 1)
    return {"time": t, "vd": 1.5 * np.sin(2 * math.pi * frequency * t + 0.3), "gate": np.full(t.size, gate)}


# STEPPED STARTS
def test_steps_known_answer():
    kicked = start_table(4.8e9)
    gated = start_table(4.8e9 + 2.7e6, GATE + 5e-3)
    supplied = start_table(4.8e9 - 19e6)
    steps = noise_bench.step_sensitivities(kicked, gated, supplied)
    assert steps["gate_gain"] == pytest.approx(2.7e6 / 5e-3, rel=0.01)
    assert steps["pushing_held"] == pytest.approx(-19e6 / noise_bench.SUPPLY_STEP, rel=0.002)


def test_steps_swapped_runs_fail_or_change_sign():
    kicked = start_table(4.8e9)
    gated = start_table(4.8e9 + 2.7e6, GATE + 5e-3)
    supplied = start_table(4.8e9 - 19e6)
    with pytest.raises(ValueError, match="moved"):
        noise_bench.step_sensitivities(kicked, supplied, gated)
    with pytest.raises(ValueError, match="moved"):
        noise_bench.step_sensitivities(gated, kicked, supplied)
    slower = noise_bench.step_sensitivities(kicked, start_table(4.8e9 - 2.7e6, GATE + 5e-3), supplied)
    assert slower["gate_gain"] == pytest.approx(-2.7e6 / 5e-3, rel=0.01)


def test_steps_short_run_fails():
    with pytest.raises(ValueError, match="stopped early"):
        noise_bench.step_sensitivities(start_table(4.8e9), start_table(4.8e9, GATE + 5e-3, stop=1.5e-9),
                                       start_table(4.79e9))


# CORE NOISE SWEEP
def core_table(f0, steps=noise_bench.CORE_STEPS):
    frequency = np.linspace(noise_bench.F_FLICKER, f0, steps + 1)
    return {"frequency": frequency, "inoise_spectrum": 1e-11 * (1 + 1e6 / frequency)}


def test_core_levels_pick_the_three_frequencies():
    f0 = 4.7987e9
    levels = noise_bench.core_levels(core_table(f0), f0)
    step = (f0 - noise_bench.F_FLICKER) / noise_bench.CORE_STEPS
    assert levels["flicker"] == pytest.approx((1e-11 * 11) ** 2)
    assert levels["mid"] == pytest.approx((1e-11 * (1 + 1e6 / (noise_bench.F_FLICKER + step))) ** 2)
    assert levels["carrier"] == pytest.approx((1e-11 * (1 + 1e6 / f0)) ** 2)
    assert 99e6 < noise_bench.F_FLICKER + step < 101e6


def test_core_levels_reject_another_sweep():
    with pytest.raises(ValueError):
        noise_bench.core_levels(core_table(4.7987e9, steps=24), 4.7987e9)
    with pytest.raises(ValueError):
        noise_bench.core_levels(core_table(4.7987e9), 4.9e9)
    table = core_table(4.7987e9)
    table["inoise_spectrum"][3] = np.nan
    with pytest.raises(ValueError):
        noise_bench.core_levels(table, 4.7987e9)
