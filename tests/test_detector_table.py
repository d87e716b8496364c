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
W = 2 * math.pi * F_IN
VDD = 1.8


def table(charge_peak, held_peak, lock_delay, cycles=14, step=2e-12, sign=1.0):
    """Sampler clock, port sine, held voltage and pump current of a detector whose held voltage and
    charge per cycle are sines of the sampling delay with one zero at lock_delay."""
    t = np.arange(0, (cycles + 0.6) * T_REF, step)
    phase = (t % T_REF) / T_REF
    clock = np.where(phase < 0.5, VDD, 0.0)
    port = np.sin(W * t)
    falls = (np.arange(cycles + 1) + 0.5) * T_REF
    held = np.zeros_like(t)
    pump = np.zeros_like(t)
    for fall in falls:
        zero = fall + ((math.pi - W * fall) / W) % (1 / F_IN)  # next falling zero of the port
        delay = zero - fall
        value = math.sin(W * (delay - lock_delay))
        held[(t >= fall) & (t < fall + T_REF)] = held_peak * value
        pulse = (t >= fall + 1e-9) & (t < fall + 3e-9)
        pump[pulse] = sign * charge_peak * value / 2e-9
    return dict(time=t, clock=clock, port=port, held=held, pump=pump, vin=0.4 * port)


def test_known_detector_gain():
    result = model_bench.detector_from_table(table(5e-15, 0.3, 40e-12), VDD, F_IN, T_REF, 1e8)
    assert result["detector"] == pytest.approx(5e-15 * W / T_REF, rel=0.03)
    assert result["held_slope"] == pytest.approx(0.3 * W, rel=0.03)
    assert result["lock_delay"] == pytest.approx(40e-12, abs=1e-12)
    assert result["sampler_amplitude"] == pytest.approx(0.4, rel=0.01)


def test_a_reversed_pump_locks_on_the_other_zero():
    result = model_bench.detector_from_table(table(5e-15, 0.3, 40e-12, sign=-1.0), VDD, F_IN, T_REF, 1e8)
    assert result["lock_delay"] == pytest.approx(40e-12 + 0.5 / F_IN, abs=1e-12)
    assert result["detector"] == pytest.approx(5e-15 * W / T_REF, rel=0.03)


@pytest.mark.parametrize("cycles", [9, 14])
def test_the_bench_cycles_give_the_gain(cycles):
    # One turn of the sampling phase, as the bench reads it, from a run just long enough and a longer one
    result = model_bench.detector_from_table(table(5e-15, 0.3, 40e-12, cycles=cycles), VDD, F_IN, T_REF, 1e8,
                                             model_bench.DETECTOR_CYCLES)
    assert result["detector"] == pytest.approx(5e-15 * W / T_REF, rel=0.03)
    assert result["held_slope"] == pytest.approx(0.3 * W, rel=0.03)
    assert result["lock_delay"] == pytest.approx(40e-12, abs=1e-12)


def test_a_run_without_the_bench_cycles_fails():
    short = table(5e-15, 0.3, 40e-12, cycles=model_bench.DETECTOR_SETTLE + model_bench.DETECTOR_CYCLES - 1)
    with pytest.raises(ValueError, match="sampling edges"):
        model_bench.detector_from_table(short, VDD, F_IN, T_REF, 1e8, model_bench.DETECTOR_CYCLES)


def test_a_short_or_dead_run_fails():
    short = table(5e-15, 0.3, 40e-12, cycles=5)
    with pytest.raises(ValueError):
        model_bench.detector_from_table(short, VDD, F_IN, T_REF, 1e8)
    dead = table(5e-15, 0.3, 40e-12)
    dead["port"] = np.zeros_like(dead["port"])
    with pytest.raises(ValueError):
        model_bench.detector_from_table(dead, VDD, F_IN, T_REF, 1e8)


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
