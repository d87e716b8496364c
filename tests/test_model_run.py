import re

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
