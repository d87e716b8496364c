import re
import sys
from pathlib import Path

import numpy as np
import pytest

# The benches folder leaves the path again after the import, because its model.py hides the
# model package from the tests that follow.
PATH = list(sys.path)
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
try:
    import core
    import tuning
finally:
    sys.path[:] = PATH


def dwell_table(frequency, amplitude=1.6, stop=None, step=2e-12, vcm=0.72, current=4.7e-3):
    """Running core A with the core supply and common mode of one dwell."""
    stop = tuning.starts(core.steps())[-1] if stop is None else stop
    t = np.arange(0.0, stop + step / 2, step)
    return {"time": t, "vd": amplitude * np.sin(2 * np.pi * frequency * t + 0.3),
            "vcm_out": np.full_like(t, vcm), "supply": np.full_like(t, -current)}


@pytest.fixture
def env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends\n")
    return {"HEADER": str(tmp_path / "header.spice"), "NETLIST": str(netlist), "DIR": str(tmp_path),
            "VDD": "1.8", "CORNER": "typical"}


# FIGURES

@pytest.mark.parametrize("frequency", [4.0e9, 4.9e9, 5.3e9])
def test_figures_known_answer(frequency):
    values = core.figures(dwell_table(frequency))
    assert values["f_max_ghz"] == pytest.approx(frequency / 1e9, rel=2e-4)
    assert values["port_mvppd"] == pytest.approx(3200, rel=0.01)
    assert values["vcm_v"] == pytest.approx(0.72)
    assert values["core_supply_ma"] == pytest.approx(4.7)


def test_figures_reads_only_the_end_of_the_dwell():
    table = dwell_table(5.0e9)
    early = table["time"] < tuning.starts(core.steps())[-1] - tuning.RANGE_MEASURE
    table["vd"][early] = 1.6 * np.sin(2 * np.pi * 2.5e9 * table["time"][early])
    assert core.figures(table)["f_max_ghz"] == pytest.approx(5.0, rel=2e-4)


def test_figures_fail_on_a_short_run():
    with pytest.raises(ValueError, match="ends"):
        core.figures(dwell_table(5.0e9, stop=2.3e-9))


def test_figures_fail_on_a_missing_vector():
    table = dwell_table(5.0e9)
    del table["supply"]
    with pytest.raises(ValueError, match="supply"):
        core.figures(table)


def test_figures_fail_without_oscillation():
    table = dwell_table(5.0e9)
    table["vd"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        core.figures(table)


# DECK

def test_deck_is_high_mode_empty_bank_at_the_high_vctrl_end(env):
    text = core.deck(env).read_text()
    assert re.search(r"^vmodeh modeh0 0 1\.8$", text, re.MULTILINE)
    assert re.search(r"^vmodel model0 0 0$", text, re.MULTILINE)
    for bit in range(4):
        assert re.search(rf"^vb{bit} b{bit}0 0 pwl\(0 0\)$", text, re.MULTILINE)
    assert f"voffset voffset 0 pwl(0 {tuning.VCTRL_SWING:g})" in text
    assert "tran 3e-12 2.55e-09 0 3e-12" in text and " klu" in text
    assert "xbias " in text and "xload " in text and "xcoil " in text


def test_retry_deck_runs_at_2_ps_without_klu(env):
    text = core.deck(env, core.ATTEMPTS[1][0]).read_text()
    assert "tran 2e-12 " in text and " klu" not in text


def test_run_retries_once_then_fails(env, monkeypatch):
    steps = []

    def finish(path, process, bench):
        steps.append(re.search(r"^tran (\S+)", path.read_text(), re.MULTILINE).group(1))
        raise SystemExit(f"core bench: {path.name} stopped: Error: out of range for cosh")

    monkeypatch.setattr(core.ngspice, "start", lambda path, bench: None)
    monkeypatch.setattr(core.ngspice, "finish", finish)
    with pytest.raises(SystemExit):
        core.vco_mode.run(lambda step: core.deck(env, step), "core", core.ATTEMPTS)
    assert steps == ["3e-12", "2e-12"]
