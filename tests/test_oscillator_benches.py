import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco_mode  # noqa: E402

VDD = 1.8


def recovery_table(rise_ns=300.0, tau_ns=100.0, bypass_ns=900.0, step=1e-9):
    """Tail current that is off at rest and comes back as 1 - exp(-t/tau) after each edge."""
    t = np.arange(0.0, vco_mode.RECOVERY_STOP, step)
    current = np.full_like(t, 1e-4)
    bypass = np.zeros_like(t)
    gate = np.full_like(t, VDD)
    for edge, end in vco_mode.EDGES.values():
        after = (t >= edge + rise_ns * 1e-9) & (t < end)
        since = t[after] - edge - rise_ns * 1e-9
        current[after] = 1e-4 + 4e-3 * (1 - np.exp(-since / (tau_ns * 1e-9)))
        bypass[(t >= edge) & (t < edge + bypass_ns * 1e-9)] = VDD
        gate[after] = 0.54 + 1.26 * np.exp(-since / (tau_ns * 1e-9))
    return {"time": t, "supply": -current, "gate": gate, "delay": t / t[-1], "bypass": bypass}


# FIRST CROSSING

def test_first_reach_interpolates():
    t = np.linspace(0.0, 10.0, 11)
    assert vco_mode.first_reach(t, t, 2.5, 4.5) == pytest.approx(4.5)


def test_first_reach_ignores_crossings_before_start():
    t = np.linspace(0.0, 10.0, 101)
    value = np.where(t < 2, 1.0, 0.0) + np.where(t > 6, 1.0, 0.0)
    assert vco_mode.first_reach(t, value, 3.0, 0.5) == pytest.approx(6.0, abs=0.11)


def test_first_reach_fails_when_never_reached():
    t = np.linspace(0.0, 10.0, 11)
    with pytest.raises(ValueError):
        vco_mode.first_reach(t, 0.1 * t, 0.0, 5.0)
    with pytest.raises(ValueError):
        vco_mode.first_reach(t, np.full(11, np.nan), 0.0, 0.5)
    with pytest.raises(ValueError):
        vco_mode.first_reach(t, t[:5], 0.0, 0.5)


def test_high_time_counts_only_the_interval():
    t = np.linspace(0.0, 10.0, 1001)
    value = ((t > 2) & (t < 5)).astype(float)
    assert vco_mode.high_time(t, value, 0.5, 0.0, 10.0) == pytest.approx(3.0, abs=0.02)
    assert vco_mode.high_time(t, value, 0.5, 4.0, 10.0) == pytest.approx(1.0, abs=0.02)
    with pytest.raises(ValueError):
        vco_mode.high_time(t, value, 0.5, 20.0, 30.0)


# TAIL RECOVERY

def test_tails_known_recovery():
    figures, state = vco_mode.tails(recovery_table(rise_ns=300.0, tau_ns=100.0), VDD)
    on = 300.0 + 100.0 * np.log(4.0 / (4.1 - 0.9 * 4.1))
    for name in ("startup", "change"):
        assert figures[f"{name}_tail_on_ns"] == pytest.approx(on, abs=3.0)
        assert figures[f"{name}_bypass_ns"] == pytest.approx(900.0, abs=2.0)
        assert figures[f"{name}_tail_at_wait_pct"] == pytest.approx(100.0, abs=0.5)
    assert state["edge"] == vco_mode.T_BACK
    assert state["time"] - state["edge"] == pytest.approx(on * 1e-9, abs=3e-9)
    assert state["gate"] < VDD


def test_tails_slow_recovery_shows_at_the_wait():
    quick, _ = vco_mode.tails(recovery_table(tau_ns=50.0), VDD)
    slow, _ = vco_mode.tails(recovery_table(tau_ns=200.0), VDD)
    assert slow["change_tail_on_ns"] > 2.5 * (quick["change_tail_on_ns"] - 300.0)
    assert slow["change_tail_at_wait_pct"] < quick["change_tail_at_wait_pct"]


def test_tails_start_up_only():
    figures, state = vco_mode.tails(recovery_table(), VDD, ("startup",))
    assert "change_tail_on_ns" not in figures
    assert state["edge"] == vco_mode.T_RISE


def test_tails_without_current_fails():
    table = recovery_table()
    table["supply"] = np.zeros_like(table["supply"])
    with pytest.raises(ValueError):
        vco_mode.tails(table, VDD)


# BIAS CELL

def test_bias_included_when_the_netlist_lacks_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_core p1 p2\n.ends vco_core\n.subckt biasx a b\n.ends biasx\n")
    assert vco_mode.bias_include(netlist, Path("/root")) == ".include /root/analog/bias.spice\n"


def test_bias_not_included_twice(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT bias en ib_vco vdd vss\n.ends bias\n")
    assert vco_mode.bias_include(netlist) == ""


def test_bias_include_fails_without_netlist(tmp_path):
    with pytest.raises(OSError):
        vco_mode.bias_include(tmp_path / "missing.spice")


def test_kick_charge():
    text = vco_mode.kick((1e-9, 5e-9), 2e-3, 300e-12)
    values = [float(field) for field in text[4:-1].split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(600e-15, rel=1e-6)
    assert np.all(np.diff(times) > 0)


# MODE CHANGE FLAG

def changes(high=1, low=1):
    return {"high": {"start": high, "other_db": -58.0}, "low": {"start": low, "other_db": -57.0}}


def test_mode_change_needs_the_old_mode_gone():
    assert vco_mode.mode_change(changes(), 100.0, 0.063) == 1
    assert vco_mode.mode_change(changes(), 100.0, 0.474) == 0
    assert vco_mode.mode_change(changes(), 100.0, 0.099) == 1
    assert vco_mode.mode_change(changes(), 100.0, 0.101) == 0


def test_mode_change_needs_both_directions_and_the_tails():
    assert vco_mode.mode_change(changes(low=0), 100.0, 0.01) == 0
    assert vco_mode.mode_change(changes(high=0), 100.0, 0.01) == 0
    assert vco_mode.mode_change(changes(), 97.0, 0.01) == 0
    assert vco_mode.mode_change(changes(), 98.5, 0.01) == 1


def test_mode_change_fails_on_missing_figures():
    with pytest.raises(ValueError):
        vco_mode.mode_change(changes(), float("nan"), 0.01)
    with pytest.raises(ValueError):
        vco_mode.mode_change(changes(), 100.0, float("nan"))
    with pytest.raises(ValueError):
        vco_mode.mode_change({}, 100.0, 0.01)
    broken = changes()
    broken["low"]["other_db"] = float("nan")
    with pytest.raises(ValueError):
        vco_mode.mode_change(broken, 100.0, 0.01)


# NEW MODE AFTER A CHANGE

RESONANCES = {"high": 4.85e9, "low": 4.61e9}


def change_table(mode="low", peak=1.5, other=0.0, step=4e-12):
    """Ports running in one mode at its resonance, with a share of the other pattern at the other's."""
    t = np.arange(0.0, vco_mode.T_CHANGE_STOP + step / 2, step)
    second = "high" if mode == "low" else "low"
    wanted = peak * np.sin(2 * np.pi * RESONANCES[mode] * t)
    unwanted = other * peak * np.sin(2 * np.pi * RESONANCES[second] * t)
    low, high = (wanted, unwanted) if mode == "low" else (unwanted, wanted)
    core_a, core_b = low + high, low - high
    return {"time": t, "vp1": 0.7 + core_a / 2, "vp2": 0.7 + core_b / 2,
            "vp3": 0.7 - core_a / 2, "vp4": 0.7 - core_b / 2}


@pytest.mark.parametrize("mode", ["high", "low"])
def test_new_mode_known_start(mode):
    result = vco_mode.new_mode(change_table(mode, other=0.003), mode, RESONANCES)
    assert result["start"] == 1
    assert result["frequency"] == pytest.approx(RESONANCES[mode], rel=2e-3)
    # The other tone lies 0.6 cycles from the carrier over the read, and the carrier fit
    # takes about 1.2 dB of its -50.5 dB.
    assert result["other_db"] == pytest.approx(-51.7, abs=0.5)
    assert result["swing_mvpp"] == pytest.approx(3000, rel=0.01)
    assert result["since"] == pytest.approx(2 / RESONANCES[mode], abs=1e-12)


@pytest.mark.parametrize("mode", ["high", "low"])
def test_new_mode_wrong_mode_is_no_start(mode):
    second = "low" if mode == "high" else "high"
    assert vco_mode.new_mode(change_table(second), mode, RESONANCES)["start"] == 0


def test_new_mode_needs_the_other_pattern_down():
    assert vco_mode.new_mode(change_table(other=0.03), "low", RESONANCES)["start"] == 0
    assert vco_mode.new_mode(change_table(other=0.008), "low", RESONANCES)["start"] == 1


def test_new_mode_needs_swing():
    result = vco_mode.new_mode(change_table(peak=0.2), "low", RESONANCES)
    assert result["start"] == 0
    assert result["swing_mvpp"] == pytest.approx(400, rel=0.01)


def test_new_mode_fails_on_a_short_table():
    table = change_table()
    short = {name: values[: len(values) // 2] for name, values in table.items()}
    with pytest.raises(ValueError):
        vco_mode.new_mode(short, "low", RESONANCES)


# LOGIC TIMING

def test_change_follows_the_logic():
    import re
    text = (Path(vco_mode.ROOT) / "rtl" / "tobrin_ctrl.sv").read_text()
    waits = {name: int(value) for name, value in
             re.findall(r"localparam logic \[9:0\] (\w+)\s*=\s*10'd(\d+);", text)}
    # A wait of n holds its state for n + 1 cycles, and en and the mode follow the state a cycle late.
    assert vco_mode.SWITCH_AFTER == pytest.approx((waits["TailsOffWait"] + 1) * vco_mode.CYCLE)
    assert vco_mode.GAP == pytest.approx((waits["TailsOffWait"] + waits["SwitchWait"] + 2) * vco_mode.CYCLE)
    assert vco_mode.WAIT == pytest.approx(waits["ModeWait"] * vco_mode.CYCLE)
    assert "vco_en <= !(state == Idle || state == Bias || state == TailsOff || state == Switch);" in text


# HANDOVER

STATE = """* Intermediate Transient Solution
* Recorded at simulation time: 3.55e-08
.ic v(vdd) = 1.8
.ic v(p1) = 0.71
.ic v(xcoil.n1a) = 0.71
.ic v(vctrl) = 0.694
.ic v(xcore.gtail) = 1.78343
.ic v(xcore.delay) = 0.0729765
.ic v(xcore.xd28.cg_int1) = -2.26e-08
.ic v(xload.xdiv.tail_m) = 0.118
"""


def test_state_lines_keep_the_core_nodes(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(STATE)
    lines = vco_mode.state_lines(path).splitlines()
    assert lines == [".ic v(vctrl)=0.694", ".ic v(xcore.delay)=0.0729765", ".ic v(xcore.gtail)=1.78343"]


def test_state_lines_fail_without_the_core(tmp_path):
    with pytest.raises(ValueError):
        vco_mode.state_lines(tmp_path / "missing.ic")
    path = tmp_path / "state.ic"
    path.write_text(STATE.replace("xcore.gtail", "xcore.gate"))
    with pytest.raises(ValueError):
        vco_mode.state_lines(path)
    path.write_text(STATE.replace("0.0729765", "nan"))
    with pytest.raises(ValueError):
        vco_mode.state_lines(path)


# MODE DECKS

def mode_deck_text(tmp_path, first):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias biasen ibias ibcml ibpump ibfll ibbuf ibssa ibssb vdd vss\n.ends bias\n")
    env = {"HEADER": str(tmp_path / "header.spice"), "NETLIST": str(netlist), "DIR": str(tmp_path),
           "VDD": "1.8", "CORNER": "typical"}
    return vco_mode.deck(env, first, None).read_text()


@pytest.mark.parametrize("first", ["high", "low"])
def test_mode_deck_saves_every_vector_it_writes(tmp_path, first):
    import re
    text = mode_deck_text(tmp_path, first)
    saved = set(re.search(r"^save (.+)$", text, re.MULTILINE).group(1).split())
    used = re.findall(r"^let \w+ = (.+)$", text, re.MULTILINE)
    assert len(used) == 7
    for expression in used:
        for kind, node in re.findall(r"\b([vi])\((\w+)\)", expression):
            assert (f"v({node})" if kind == "v" else f"{node}#branch") in saved


def test_mode_deck_runs_at_a_steady_step_past_the_quiet_read(tmp_path):
    import re
    text = mode_deck_text(tmp_path, "high")
    assert f"trtol={vco_mode.TRTOL}" in text
    step, stop = (float(value) for value in re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.MULTILINE).group(1, 2))
    assert step == vco_mode.STEP
    assert vco_mode.T_QUIET < stop <= vco_mode.T_QUIET + 0.5e-9
    assert "imodeh 0 mode_h 0.0018\n" in text
    assert "wrnodev modes_high.ic" in text


def test_mode_window_resolves_the_other_resonance():
    assert vco_mode.SETTLE > vco_mode.T_KICK + vco_mode.KICK_WIDTH
    assert vco_mode.WINDOW * 166e6 >= 4
    assert vco_mode.T_QUIET - vco_mode.RESIDUAL > vco_mode.T_OFF + vco_mode.EN_EDGE


def env_for(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias biasen ibias ibcml ibpump ibfll ibbuf ibssa ibssb vdd vss\n.ends bias\n")
    return {"HEADER": str(tmp_path / "header.spice"), "NETLIST": str(netlist), "DIR": str(tmp_path),
            "VDD": "1.8", "CORNER": "typical"}


def pwl(text, name):
    import re
    values = [float(value) for value in re.search(rf"^{name} .*pwl\(([^)]*)\)", text, re.MULTILINE).group(1).split()]
    return values[0::2], values[1::2]


def test_gap_deck_moves_the_switches_at_the_logic_times(tmp_path):
    import re
    text = vco_mode.gap_deck(env_for(tmp_path), "high", ".ic v(xcore.gtail)=1.78", 600e-9).read_text()
    times, levels = pwl(text, "imodeh")
    assert levels[0] == 0.0018 and levels[-1] == 0
    assert vco_mode.T_STOP + times[1] == pytest.approx(vco_mode.T_OFF + vco_mode.SWITCH_AFTER)
    times, levels = pwl(text, "imodel")
    assert levels[0] == 0 and levels[-1] == 0.0018
    times, levels = pwl(text, "ien")
    assert levels[0] == 0 and levels[-1] == 0.0018
    assert vco_mode.T_STOP + times[1] == pytest.approx(vco_mode.T_OFF + vco_mode.GAP)
    step, stop = (float(value) for value in re.search(r"^tran (\S+) (\S+) 0", text, re.MULTILINE).group(1, 2))
    assert (step, stop) == (vco_mode.RECOVERY_STEP, 600e-9)
    assert ".ic v(xcore.gtail)=1.78" in text
    assert "rtiea p1 p3 10" in text
    assert "wrnodev gap_high.ic" in text


@pytest.mark.parametrize("first, mode_h, mode_l", [("high", "0", "0.0018"), ("low", "0.0018", "0")])
def test_change_deck_runs_the_new_mode(tmp_path, first, mode_h, mode_l):
    import re
    text = vco_mode.change_deck(env_for(tmp_path), first, ".ic v(xcore.gtail)=0.495").read_text()
    assert f"imodeh 0 mode_h {mode_h}\n" in text
    assert f"imodel 0 mode_l {mode_l}\n" in text
    assert "ien 0 en 0.0018\n" in text
    assert ".ic v(xcore.gtail)=0.495" in text
    step, stop = (float(value) for value in re.search(r"^tran (\S+) (\S+) 0", text, re.MULTILINE).group(1, 2))
    assert (step, stop) == (vco_mode.STEP, vco_mode.T_CHANGE_STOP)


def fake_ngspice(monkeypatch, failures):
    calls = []

    def finish(path, process, bench):
        calls.append(path)
        if len(calls) <= failures:
            raise SystemExit(f"{bench} bench: {path} stopped: Error: 29050.4 out of range for cosh")
        return {"deck": path}

    monkeypatch.setattr(vco_mode.ngspice, "start", lambda path, bench: None)
    monkeypatch.setattr(vco_mode.ngspice, "finish", finish)
    monkeypatch.setattr(vco_mode.ngspice, "log", lambda bench, message: None)
    return calls


def test_run_moves_to_the_next_attempt_when_ngspice_stops(monkeypatch):
    calls = fake_ngspice(monkeypatch, failures=2)
    table = vco_mode.run(lambda step, trtol: (step, trtol), "vco_mode", vco_mode.ATTEMPTS)
    assert table == {"deck": vco_mode.ATTEMPTS[2]}
    assert calls == list(vco_mode.ATTEMPTS[:3])


def test_run_fails_when_every_attempt_stops(monkeypatch):
    fake_ngspice(monkeypatch, failures=len(vco_mode.ATTEMPTS))
    with pytest.raises(SystemExit):
        vco_mode.run(lambda step, trtol: (step, trtol), "vco_mode", vco_mode.ATTEMPTS)


def test_run_keeps_the_step_only_builders(monkeypatch):
    calls = fake_ngspice(monkeypatch, failures=1)
    assert vco_mode.run(lambda step: step, "vco_start") == {"deck": vco_mode.RETRY_STEP}
    assert calls == [vco_mode.STEP, vco_mode.RETRY_STEP]
    assert vco_mode.ATTEMPTS[0] == (vco_mode.STEP, vco_mode.TRTOL)
    assert vco_mode.ATTEMPTS[-1] == (vco_mode.RETRY_STEP, 7)
