import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

# benches/model.py under another name, so the model folder keeps its own name for other tests
BENCHES = str(Path(__file__).resolve().parents[1] / "benches")
sys.path.insert(0, BENCHES)
_spec = importlib.util.spec_from_file_location("model_bench", Path(BENCHES) / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)
sys.path.remove(BENCHES)

T_REF = 1 / 160e6
F_IN = 4.8e9 + 20e6
F_FINE = 4.8e9 + 160e6 / 120
W = 2 * math.pi * F_IN
VDD = 1.8


def sine(delays):
    return np.sin(2 * math.pi * F_IN * delays)


def table(charge_peak, held_peak, lock_delay, cycles=14, step=2e-12, sign=1.0, f_in=F_IN, phase=0.0, curve=sine,
          charge_shift=0.0):
    """Sampler clock, port sine, held voltage and pump current of a detector whose held voltage and
    charge per cycle follow curve of the sampling delay from lock_delay (the charge's from
    lock_delay + charge_shift), with the port at f_in and phase (rad)."""
    w = 2 * math.pi * f_in
    t = np.arange(0, (cycles + 0.6) * T_REF, step)
    # 20 ps edges centred on the ideal times, so the edges read back exactly
    phase_in_cycle = t % T_REF
    u = np.where(phase_in_cycle < 0.75 * T_REF, phase_in_cycle, phase_in_cycle - T_REF)
    clock = VDD * np.clip(0.5 + np.minimum(u, T_REF / 2 - u) / 20e-12, 0.0, 1.0)
    port = np.sin(w * t + phase)
    falls = (np.arange(cycles + 1) + 0.5) * T_REF
    held = np.zeros_like(t)
    pump = np.zeros_like(t)
    for fall in falls:
        zero = fall + ((math.pi - w * fall - phase) / w) % (1 / f_in)  # next falling zero of the port
        value = float(curve(np.array([zero - fall - lock_delay]))[0])
        held[(t >= fall) & (t < fall + T_REF)] = held_peak * value
        pulse = (t >= fall + 1e-9) & (t < fall + 3e-9)
        pump[pulse] = sign * charge_peak * float(curve(np.array([zero - fall - lock_delay - charge_shift]))[0]) / 2e-9
    return dict(time=t, clock=clock, port=port, held=held, pump=pump, vin=0.4 * port)


def test_known_lock_point():
    result = model_bench.detector_from_table(table(5e-15, 0.3, 40e-12), VDD, F_IN, T_REF, 1e8)
    assert result["held_slope"] == pytest.approx(0.3 * W, rel=0.03)
    assert result["lock_delay"] == pytest.approx(40e-12, abs=1e-12)
    assert result["sampler_amplitude"] == pytest.approx(0.4, rel=0.01)
    assert result["first_fall"] == pytest.approx((model_bench.DETECTOR_SETTLE + 0.5) * T_REF, abs=1e-12)
    assert result["charge_zero"] == pytest.approx(40e-12, abs=1e-12)


@pytest.mark.parametrize("shift", [3e-12, -4e-12])
def test_the_charge_zero_is_read_apart_from_the_held_zero(shift):
    result = model_bench.detector_from_table(table(5e-15, 0.3, 40e-12, charge_shift=shift), VDD, F_IN, T_REF, 1e8)
    assert result["charge_zero"] == pytest.approx(40e-12 + shift, abs=1e-12)


def test_a_reversed_pump_locks_on_the_other_zero():
    result = model_bench.detector_from_table(table(5e-15, 0.3, 40e-12, sign=-1.0), VDD, F_IN, T_REF, 1e8)
    assert result["lock_delay"] == pytest.approx(40e-12 + 0.5 / F_IN, abs=1e-12)


@pytest.mark.parametrize("cycles", [9, 14])
def test_the_bench_cycles_give_the_lock_point(cycles):
    # One turn of the sampling phase, as the bench reads it, from a run just long enough and a longer one
    result = model_bench.detector_from_table(table(5e-15, 0.3, 40e-12, cycles=cycles), VDD, F_IN, T_REF, 1e8,
                                             model_bench.DETECTOR_CYCLES)
    assert result["held_slope"] == pytest.approx(0.3 * W, rel=0.03)
    assert result["lock_delay"] == pytest.approx(40e-12, abs=1e-12)


def test_a_run_without_the_bench_cycles_fails():
    short = table(5e-15, 0.3, 40e-12, cycles=model_bench.DETECTOR_SETTLE + model_bench.DETECTOR_CYCLES - 1)
    with pytest.raises(ValueError, match="sampling edges"):
        model_bench.detector_from_table(short, VDD, F_IN, T_REF, 1e8, model_bench.DETECTOR_CYCLES)


def test_a_short_or_dead_run_fails():
    short = table(5e-15, 0.3, 40e-12, cycles=3)
    with pytest.raises(ValueError):
        model_bench.detector_from_table(short, VDD, F_IN, T_REF, 1e8)
    dead = table(5e-15, 0.3, 40e-12)
    dead["port"] = np.zeros_like(dead["port"])
    with pytest.raises(ValueError):
        model_bench.detector_from_table(dead, VDD, F_IN, T_REF, 1e8)


# SLOPE AT THE STABLE ZERO

def steep(delays):
    """A charge curve of peak 1, steep within about 10 deg of its zero and flat beyond."""
    return np.tanh(6.0 * np.sin(2 * math.pi * F_FINE * delays)) / math.tanh(6.0)


STEEP_SLOPE = 6.0 * 2 * math.pi * F_FINE / math.tanh(6.0)


def fine_table(lock_delay, offset=0.0, sign=1.0, cycles=None):
    """The fine run's table as the bench places it, the middle edge at lock_delay + offset."""
    cycles = cycles or model_bench.FINE_SETTLE + model_bench.FINE_CYCLES + 1
    middle = (model_bench.FINE_SETTLE + 0.5) * T_REF + (model_bench.FINE_CYCLES - 1) / 2 * T_REF
    phase = model_bench.loop.port_phase(middle, lock_delay, 0.0, F_FINE)
    return table(5e-15, 0.3, lock_delay + offset, cycles=cycles, step=0.5e-12, sign=sign, f_in=F_FINE,
                 phase=phase, curve=steep)


@pytest.mark.parametrize("offset", [0.0, 2.5e-12, -3.1e-12])
def test_fine_run_reads_the_slope_at_the_zero(offset):
    # The charge zero sits a few ps from the held zero that placed the run, as the pump's offset puts it
    slope, zero = model_bench.fine_slope_from_table(fine_table(40e-12, offset), VDD, F_FINE, T_REF, 1e8, 40e-12,
                                                    model_bench.FINE_CYCLES)
    assert slope == pytest.approx(5e-15 * STEEP_SLOPE, rel=0.04)
    assert zero == pytest.approx(offset, abs=0.2e-12)


def test_fine_run_on_a_falling_zero_needs_a_negative_gain():
    found = fine_table(40e-12, sign=-1.0)
    with pytest.raises(ValueError, match="stable slope"):
        model_bench.fine_slope_from_table(found, VDD, F_FINE, T_REF, 1e8, 40e-12, model_bench.FINE_CYCLES)
    slope, _ = model_bench.fine_slope_from_table(found, VDD, F_FINE, T_REF, -1e8, 40e-12, model_bench.FINE_CYCLES)
    assert slope == pytest.approx(-5e-15 * STEEP_SLOPE, rel=0.04)


def test_fine_run_that_misses_the_zero_or_is_short_fails():
    with pytest.raises(ValueError, match="stable slope"):
        model_bench.fine_slope_from_table(fine_table(40e-12, 30e-12), VDD, F_FINE, T_REF, 1e8, 40e-12,
                                          model_bench.FINE_CYCLES)
    with pytest.raises(ValueError, match="sampling edges"):
        short = fine_table(40e-12, cycles=model_bench.FINE_SETTLE + model_bench.FINE_CYCLES - 1)
        model_bench.fine_slope_from_table(short, VDD, F_FINE, T_REF, 1e8, 40e-12, model_bench.FINE_CYCLES)


# STOPPED STARTS

def test_stopped_starts_are_read_from_the_log():
    good = "Initial Transient Solution\n...\nNo. of Data Rows : 830\n"
    bad = "Initial Transient Solution\nError: -1742.23 out of range for cosh\ntran simulation(s) aborted\n"
    assert model_bench.stopped_starts("header\n" + good + bad + good, 3) == [1]
    assert model_bench.stopped_starts("header\n" + bad + good + bad, 3) == [0, 2]
    assert model_bench.stopped_starts("header\n" + good * 3, 3) == []


def test_a_log_without_every_start_marks_them_all():
    good = "Initial Transient Solution\nNo. of Data Rows : 830\n"
    assert model_bench.stopped_starts("header\n" + good * 2, 3) == [0, 1, 2]
    assert model_bench.stopped_starts("", 2) == [0, 1]


# VARACTOR LOADS

loop_bench = model_bench.loop_bench

class FakeRunner:
    def __init__(self, directory):
        self.dir = directory
        self.vdd = VDD
        self.cpu = 0.0

    def common(self):
        return dict(header="header.spice", netlist="cells.spice", vdd=VDD)


def fake_loads(monkeypatch, tmp_path, values):
    """varactor_loads on tables of (capacitance, vcm) given here, and the deck it wrote."""
    monkeypatch.setattr(model_bench.ngspice, "start", lambda path, bench: None)
    monkeypatch.setattr(model_bench.ngspice, "finish", lambda path, process, bench, files: [
        dict(capacitance=np.array([c]), common=np.array([vcm])) for c, vcm in values[:len(files)]])
    bands = [model_bench.band(1, 5, 0.72, -0.13), model_bench.band(0, 10, 0.72, 0.07)]
    loads = loop_bench.varactor_loads(FakeRunner(tmp_path), bands)
    return loads, (tmp_path / "varactor.sp").read_text()


def test_pin_voltages_follow_the_band():
    high = loop_bench.pin_voltages(model_bench.band(1, 5, 0.72, 0.0), VDD)
    low = loop_bench.pin_voltages(model_bench.band(0, 10, 0.72, 0.0), VDD)
    assert high == dict(b0=VDD, b1=0.0, b2=VDD, b3=0.0, mode_h=VDD, mode_l=0.0)
    assert low == dict(b0=0.0, b1=VDD, b2=0.0, b3=VDD, mode_h=0.0, mode_l=VDD)


def test_varactor_loads_keep_the_order_of_the_bands(monkeypatch, tmp_path):
    loads, deck = fake_loads(monkeypatch, tmp_path, [(84e-15, 0.72), (91e-15, 0.73)])
    assert loads == [84e-15, 91e-15]
    assert "vb0 b0 0 dc 1.8" in deck and "vmode_h mode_h 0 dc 1.8" in deck
    assert "alter vb1 dc=1.8" in deck and "alter vmode_l dc=1.8" in deck and "alter vctrl dc=0.79000" in deck
    assert deck.index("op1.vcm_op") < deck.index("alter vctrl") < deck.index("op2.vcm_op")


def test_a_bad_varactor_load_fails(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        fake_loads(monkeypatch, tmp_path, [(84e-15, 0.72), (-1e-15, 0.72)])
    with pytest.raises(ValueError):
        fake_loads(monkeypatch, tmp_path, [(84e-15, -3.1), (84e-15, 0.72)])


# RUNNING VARACTOR LOAD

def start(mode, bank, offset):
    return dict(mode=mode, bank=bank, offset=offset)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_nearest_start_takes_the_mode_then_vctrl_then_bank(order):
    starts = [start("high", 0, 0.0), start("high", 15, 0.0), start("high", 8, -0.13), start("high", 8, 0.0),
              start("high", 8, 0.13), start("low", 0, 0.0), start("low", 15, 0.0)][order]
    assert model_bench.nearest_start(starts, model_bench.band(1, 9, 0.72, -0.11)) == start("high", 8, -0.13)
    assert model_bench.nearest_start(starts, model_bench.band(1, 12, 0.72, 0.01)) == start("high", 15, 0.0)
    assert model_bench.nearest_start(starts, model_bench.band(1, 3, 0.72, -0.02)) == start("high", 0, 0.0)
    assert model_bench.nearest_start(starts, model_bench.band(0, 2, 0.72, 0.09)) == start("low", 0, 0.0)
    assert model_bench.nearest_start(starts, model_bench.band(0, 11, 0.72, -0.1)) == start("low", 15, 0.0)


def test_nearest_start_needs_the_mode():
    with pytest.raises(ValueError):
        model_bench.nearest_start([start("high", 8, 0.0)], model_bench.band(0, 2, 0.72, 0.0))


def test_swings_are_read_over_whole_cycles():
    f = 4.8e9
    t = np.arange(0, 3e-9, 1e-12)
    vd = np.sin(2 * math.pi * f * t)
    table = dict(time=t, vd=vd, gate0=1.04 + 0.5 * vd, inner0=0.68 + 0.1 * vd, gate1=1.04 - 0.4 * vd,
                 inner1=0.68 - 0.1 * vd)
    found = model_bench.varactor_swings(table, "high", 8, 0.0, 2.1e-9, 3.0e-9)
    assert found["t"][0] == pytest.approx(math.ceil(2.1e-9 * f) / f, abs=2e-12)  # the first rising zero
    assert found["amplitude"] == pytest.approx((0.4 + 0.3) / 2 / math.sqrt(2), rel=1e-3)
    assert found["swings"][0] == pytest.approx(0.36 + 0.4 * vd[(t >= found["t"][0]) & (t <= found["t"][-1])])
    with pytest.raises(ValueError):
        model_bench.varactor_swings(table, "high", 8, 0.0, 2.1e-9, 2.3e-9)
    with pytest.raises(ValueError):
        model_bench.varactor_swings(dict(time=t, vd=vd), "high", 8, 0.0, 2.1e-9, 3.0e-9)
