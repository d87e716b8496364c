import math
import re
import sys

import numpy as np
import pytest

from tobrin_meas import model_run
from tobrin_meas.model_run import TYPICAL, ModelRunError, decay_cycle, figures, run

STEP_PS = 30.0


def step(tmp_path, name, step_ps=STEP_PS, cycles=400, **changes):
    params = dict(TYPICAL, **changes)
    return run("step", params, tmp_path / name, {"step_s": step_ps * 1e-12, "cycles": cycles})


def errors(values, count):
    return [values[f"error_ps_{cycle}"] for cycle in range(count)]


# STEP RESPONSE AT TYPICAL
def test_step_converges_from_the_given_step(tmp_path):
    values = step(tmp_path, "typical")
    assert values["error_ps_0"] == pytest.approx(STEP_PS, abs=1e-3)
    assert abs(values["error_ps_399"]) < 1.0
    assert 5 <= decay_cycle(values, STEP_PS) <= 40

    other = step(tmp_path, "small", step_ps=12.5, cycles=20)
    assert other["error_ps_0"] == pytest.approx(12.5, abs=1e-3)
    assert len([name for name in other if name.startswith("error_ps_")]) == 20


def test_step_sign(tmp_path):
    late = errors(step(tmp_path, "late", step_ps=20.0, cycles=10), 10)
    early = errors(step(tmp_path, "early", step_ps=-20.0, cycles=10), 10)
    for cycle in range(5):
        assert late[cycle] > 0 > early[cycle]
    assert abs(late[9]) < abs(late[0]) and abs(early[9]) < abs(early[0])


@pytest.mark.parametrize("gains", [(1.0, 0.5), (0.5, 1.0)])
def test_lower_detector_gain_decays_later(tmp_path, gains):
    cycles = []
    for index, scale in enumerate(gains):
        values = step(tmp_path, f"gain{index}", cycles=120, det_gain=TYPICAL["det_gain"] * scale)
        cycles.append(decay_cycle(values, STEP_PS))
    slow, fast = (cycles[1], cycles[0]) if gains[1] < gains[0] else (cycles[0], cycles[1])
    assert slow > 1.3 * fast


def test_defaults_in_the_model_match_typical():
    text = "".join(path.read_text() for path in sorted((model_run.ROOT / "model").glob("tobrin_*.sv")))
    for name, value in TYPICAL.items():
        found = re.findall(rf"^\s*(?:real|integer) {name}\s*=\s*([-+0-9.e]+);", text, re.MULTILINE)
        assert found, name
        assert all(float(number) == pytest.approx(value, rel=1e-9, abs=1e-30) for number in found), name


# TUNING AND TOP LEVEL
def test_typical_tuning_reaches_both_rates_in_the_middle_third(tmp_path):
    values = run("range", TYPICAL, tmp_path / "range")
    assert values["rate0_bands"] >= 2 and values["rate1_bands"] >= 2
    assert values["lowest_ghz"] == pytest.approx(4.481, abs=2e-3)
    assert values["highest_ghz"] == pytest.approx(5.082, abs=2e-3)
    assert values["kvco_29_mhz_per_v"] == pytest.approx(116.0, rel=0.02)


def test_scripted_start_locks_at_each_rate(tmp_path):
    rate1 = run("sequence", TYPICAL, tmp_path / "rate1", {"stop_us": 32})
    assert rate1["osc_start_us"] == pytest.approx(0.32, abs=0.005)
    assert 254 <= rate1["count_hold"] <= 258
    assert rate1["count_locked"] == 256 and rate1["pulses_locked"] == 0
    assert abs(rate1["divider_drift_ps"]) < 0.5
    assert rate1["freq_end_ghz"] == pytest.approx(4.8, abs=1e-6)
    assert abs(rate1["te_end_ps"]) < 1.0

    rate0 = run("sequence", TYPICAL, tmp_path / "rate0",
                {"stop_us": 32, "f_ref": 156.25e6, "mode": 0, "bank": 7})
    assert rate0["count_locked"] == 256 and rate0["pulses_locked"] == 0
    assert rate0["freq_end_ghz"] == pytest.approx(4.6875, abs=1e-6)


def test_tail_gate_without_bypass_recovers_through_the_filter(tmp_path):
    values = run("sequence", dict(TYPICAL, tail_bypass=0), tmp_path / "unbypassed", {"stop_us": 12})
    assert values["osc_start_us"] == pytest.approx(1.6 * math.log(100), abs=0.01)
    assert values["count_hold"] < 10    # the window ends 30 ns after the start


def test_out_of_reach_band_never_locks(tmp_path):
    values = run("sequence", TYPICAL, tmp_path / "far", {"stop_us": 32, "bank": 15})
    assert values["high_end"] == 1
    assert values["count_locked"] < 256 and values["pulses_locked"] > 100


def test_vctrl_rails_at_the_given_supply(tmp_path):
    nominal = run("sequence", TYPICAL, tmp_path / "nominal", {"stop_us": 32, "bank": 15})
    low = run("sequence", dict(TYPICAL, vdd=1.71), tmp_path / "low", {"stop_us": 32, "bank": 15})
    assert nominal["vctrl_end_v"] == pytest.approx(1.8, abs=0.01)
    assert low["vctrl_end_v"] == pytest.approx(1.71, abs=0.01)


def test_lock_reports_the_band_it_settled_in(tmp_path):
    typical = run("lock", TYPICAL, tmp_path / "typical")
    shifted = run("lock", dict(TYPICAL, osc_a_high=TYPICAL["osc_a_high"] - 2 * TYPICAL["osc_b_high"]),
                  tmp_path / "shifted")
    assert typical["lock_mode"] == 1 and typical["lock_bank"] in (12, 13)
    assert shifted["lock_mode"] == 1 and shifted["lock_bank"] == typical["lock_bank"] + 2


def test_dead_oscillator_counts_the_free_running_divider(tmp_path):
    free = run("sequence", dict(TYPICAL, osc_dead=1, div_free=100e6), tmp_path / "free",
               {"stop_us": 32})
    silent = run("sequence", dict(TYPICAL, osc_dead=1), tmp_path / "silent", {"stop_us": 32})
    assert free["osc_start_us"] == -1 and silent["osc_start_us"] == -1
    assert free["count_hold"] == pytest.approx(100e6 / 4 * 512 / 80e6, abs=1)
    assert silent["count_hold"] == 0 and silent["count_locked"] == 0
    assert "divider_drift_ps" not in silent


def test_legal_mode_change_passes(tmp_path):
    values = run("checks", TYPICAL, tmp_path / "clean", {"check": 0})
    assert values["freq_before_ghz"] > 4.7 > values["freq_low_ghz"]
    assert values["mode_after"] == 0 and values["running_after"] == 1


@pytest.mark.parametrize("check, message", [
    (1, "both on"), (2, "tails on"), (3, "outside the rails"), (4, "NaN"),
    (5, "both enabled"), (6, "reference frequency"), (7, "tails on"), (8, "tails on")])
def test_illegal_input_raises(tmp_path, check, message):
    with pytest.raises(ModelRunError, match=message) as caught:
        run("checks", TYPICAL, tmp_path / f"check{check}", {"check": check})
    if check in (2, 7, 8):
        kept = figures(caught.value.output)
        assert kept["mode_after"] == 0 and kept["freq_after_ghz"] == kept["freq_low_ghz"]
        assert kept["running_after"] == (check != 8)    # 8 cycles the tails 200 ns before the end


def test_sampler_pump_waits_for_the_tail_gate(tmp_path):
    values = run("checks", TYPICAL, tmp_path / "bypassed", {"check": 9})
    assert values["running_after"] == 1
    with pytest.raises(ModelRunError, match="sampler pump enabled while the tail gate recovers"):
        run("checks", dict(TYPICAL, tail_bypass=0), tmp_path / "unbypassed", {"check": 9})


def test_search_without_bypass_counts_a_recovering_core(tmp_path):
    with pytest.raises(ModelRunError, match="count window started while the tail gate recovers"):
        run("lock", dict(TYPICAL, tail_bypass=0), tmp_path / "unbypassed")


# FAILURES
def test_garbled_plusarg_raises(tmp_path):
    with pytest.raises(ValueError):
        step(tmp_path, "garbled", det_gain="3.42e4x")
    with pytest.raises(ValueError):
        step(tmp_path, "nan", filter_r=float("nan"))
    with pytest.raises(ValueError):
        run("step", dict(TYPICAL, osc_dead=0.5), tmp_path / "half")
    assert not (tmp_path / "garbled").exists()


def test_missing_testbench_raises(tmp_path):
    with pytest.raises(ModelRunError, match="nosuch_tb"):
        run("nosuch", TYPICAL, tmp_path / "nosuch")


def test_failed_assertion_raises(tmp_path):
    with pytest.raises(ModelRunError, match="failed"):
        run("step", TYPICAL, tmp_path / "bank", {"bank": 16, "cycles": 4})


def test_compile_error_raises(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module step_tb; initial begin x = ; end endmodule\n")
    monkeypatch.setattr(model_run, "sources", lambda root=model_run.ROOT: [broken])
    with pytest.raises(ModelRunError, match="compile"):
        run("step", TYPICAL, tmp_path / "broken")


def test_missing_figure_raises():
    text = "vctrl_start_v = 0.78\nerror_ps_0 = 30.0\nerror_ps_2 = 29.0\n"
    assert figures(text, ["error_ps_0"])["error_ps_2"] == 29.0
    with pytest.raises(ModelRunError, match="error_ps_1"):
        figures(text, model_run.expected_figures("step", {"cycles": 3}))
    with pytest.raises(ModelRunError, match="relock_us"):
        figures("lock_us = 41.2\n", model_run.expected_figures("lock", {}))
    with pytest.raises(ModelRunError):
        figures("lock_us = nan\nrelock_us = 40\n")
    with pytest.raises(ModelRunError):
        figures("no figures here\n")


def test_decay_cycle_known_sequence():
    values = {f"error_ps_{cycle}": 30.0 * 0.8 ** cycle for cycle in range(20)}
    assert decay_cycle(values, 30.0) == 5
    assert decay_cycle(values, -30.0) == 5
    with pytest.raises(ModelRunError):
        decay_cycle({"error_ps_0": 30.0, "error_ps_1": 25.0}, 30.0)


# AGAINST THE LINEAR LOOP
def linear_step_ps(step_ps, cycles, f_ref=160e6, oversample=8, points=2**16):
    """Sampling-edge error of the small-signal loop of model/loop_design.py after a phase step."""
    from model.loop_design import Filter, LoopGains, open_loop

    gains = LoopGains.from_detector(TYPICAL["det_gain"], 116e6, f_ref)
    loop_filter = Filter(TYPICAL["filter_r"], TYPICAL["filter_c1"], TYPICAL["filter_c2"])
    freqs = np.fft.rfftfreq(points, 1 / (f_ref * oversample))
    error = np.zeros(len(freqs), dtype=complex)
    error[1:] = 1 / (1 + open_loop(freqs[1:], gains, loop_filter))
    response = np.cumsum(np.fft.irfft(error, points))
    return step_ps * response[: cycles * oversample : oversample]


def test_step_follows_the_linear_loop(tmp_path):
    sys.path.insert(0, str(model_run.ROOT))
    values = step(tmp_path, "small", step_ps=5.0, cycles=201)
    expected = linear_step_ps(5.0, 201)
    # The pump pulse starts at the edge and its charge lands earlier than the half-period delay
    # of the linear loop, so the model runs up to 5% of the step ahead.
    for cycle in (5, 10, 20, 50, 100, 200):
        assert values[f"error_ps_{cycle}"] == pytest.approx(expected[cycle], abs=0.25), cycle
