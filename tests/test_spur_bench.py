import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SPUR_BENCH = Path(__file__).resolve().parent.parent / "benches" / "spur.py"
F_REF = 160e6
T_REF = 1 / F_REF
F_CARRIER = 4.66e9


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("spur_bench", SPUR_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def carrier(t, phase_deviation=(0.0, 0.0), envelope=(0.0, 0.0), drift=3e15, settle=0.0):
    """A 1.45 V peak carrier whose frequency drifts, with phase and amplitude modulation at
    f_ref and 2 f_ref, and an optional settling tail in its amplitude."""
    phase = 2 * np.pi * F_CARRIER * t + np.pi * drift * t ** 2
    amplitude = 1.45 * (1 + settle * np.exp(-t / 4e-9))
    for order, (beta, depth) in enumerate(zip(phase_deviation, envelope), start=1):
        phase = phase + beta * np.sin(2 * np.pi * order * F_REF * t + 0.3)
        amplitude = amplitude * (1 + depth * np.cos(2 * np.pi * order * F_REF * t + 1.1))
    return amplitude * np.sin(phase)


@pytest.fixture
def grid(jittered_time):
    return jittered_time(26e-9, 4.17e-12)


# KICK SIDEBANDS

def test_phase_modulation_known_level(bench, grid):
    # 2 mrad of phase deviation puts each sideband at 1 mrad, -60 dBc
    level, offset = bench.kick_sidebands_dbc(grid, carrier(grid, (2e-3, 0.0)), F_REF, 10e-9, 22.5e-9)
    assert level == pytest.approx(-60.0, abs=1.0)
    assert offset == pytest.approx(F_REF)


def test_amplitude_modulation_counts_at_second_order(bench, grid):
    # 4e-3 of amplitude modulation at 2 f_ref puts each sideband at 2e-3, -54 dBc
    level, offset = bench.kick_sidebands_dbc(grid, carrier(grid, envelope=(0.0, 4e-3)), F_REF, 10e-9, 22.5e-9)
    assert level == pytest.approx(-54.0, abs=1.0)
    assert offset == pytest.approx(2 * F_REF)


@pytest.mark.parametrize("deviations, order", [((4e-3, 1e-3), 1), ((1e-3, 4e-3), 2)])
def test_largest_order_is_reported_in_both_orders(bench, grid, deviations, order):
    level, offset = bench.kick_sidebands_dbc(grid, carrier(grid, deviations), F_REF, 10e-9, 22.5e-9)
    assert level == pytest.approx(20 * math.log10(2e-3), abs=1.0)
    assert offset == pytest.approx(order * F_REF)


def test_clean_drifting_carrier_reads_far_below_the_row(bench, grid):
    level, _ = bench.kick_sidebands_dbc(grid, carrier(grid, settle=0.02), F_REF, 10e-9, 22.5e-9)
    assert level < -80


def test_window_of_one_period_is_refused(bench, grid):
    with pytest.raises(ValueError, match="at least 2"):
        bench.kick_sidebands_dbc(grid, carrier(grid), F_REF, 10e-9, 10e-9 + T_REF)


def test_window_outside_the_data_is_refused(bench, grid):
    with pytest.raises(ValueError):
        bench.kick_sidebands_dbc(grid, carrier(grid), F_REF, 20e-9, 32.5e-9)


def test_stopped_carrier_is_refused(bench, grid):
    values = carrier(grid)
    values[grid > 15e-9] = 0.01
    with pytest.raises(ValueError):
        bench.kick_sidebands_dbc(grid, values, F_REF, 10e-9, 22.5e-9)


# LOCK PHASE

def test_lock_phase_puts_the_port_zero_after_the_clock_edge(bench):
    found = {"fall": 20.3e-9, "lock_delay": 61e-12, "extra_lag": 0.2}
    phase = math.radians(bench.lock_phase(found))
    w = 2 * math.pi * bench.F_VCO
    at = found["fall"] + found["lock_delay"]
    assert math.sin(w * at + phase - found["extra_lag"]) == pytest.approx(0.0, abs=1e-9)
    assert math.cos(w * at + phase - found["extra_lag"]) == pytest.approx(-1.0)


def test_tank_phase_lags_above_resonance(bench):
    assert bench.tank_phase(bench.F_VCO) == pytest.approx(0.0, abs=1e-12)
    above = bench.tank_phase(bench.F_VCO + F_REF / 8)
    assert above == pytest.approx(-math.atan(10 * (1 + 1 / 240 - 1 / (1 + 1 / 240))), rel=1e-9)
    assert above < 0 < bench.tank_phase(bench.F_VCO - F_REF / 8)


# BIAS CELL

def test_bias_cell_is_included_when_the_netlist_lacks_it(bench, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ss_pump sp sn pulse g0 g1 vctrl ibias vdd vss\n.ends ss_pump\n")
    line = bench.bias_cell({"NETLIST": str(netlist)})
    assert line.startswith(".include ") and line.endswith("analog/bias.spice")


def test_bias_cell_is_not_included_twice(bench, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias en ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd vss\n.ends bias\n")
    assert bench.bias_cell({"NETLIST": str(netlist)}) == ""


def test_missing_netlist_fails(bench, tmp_path):
    with pytest.raises(OSError):
        bench.bias_cell({"NETLIST": str(tmp_path / "missing.spice")})


def test_bias_loads_leave_out_the_outputs_taken(bench):
    text = bench.bias_loads(("ib_ssa", "ib_pump"))
    assert "vl_ib_vco ib_vco 0 1.2" in text
    assert "ib_ssa" not in text and "ib_pump" not in text
    assert text.count("\nvl_") == 5


# RUNS KEPT AFTER AN OVERFLOW

LOG_OP_OVERFLOW = """Circuit: * tobrin spur bench
Error: 1019.28 out of range for cosh
Note: Starting true gmin stepping
Note: True gmin stepping completed
Initial Transient Solution
No. of Data Rows : 3
ngspice-45 done
"""


def write_run(folder, log, stop_reached=True):
    deck = folder / "oscillator.sp"
    deck.write_text("* deck\ntran 4e-12 2e-08 0 4e-12\n.end\n")
    (folder / "oscillator.log").write_text(log)
    last = 2e-08 if stop_reached else 1.2e-08
    (folder / "oscillator.txt").write_text(f" time vout\n 0 0.1\n 1e-08 0.2\n {last:g} 0.3\n")
    return deck


def test_overflow_in_the_operating_point_keeps_the_run(bench, tmp_path):
    table = bench.whole_run(write_run(tmp_path, LOG_OP_OVERFLOW), None)
    assert table is not None
    assert table["vout"][-1] == pytest.approx(0.3)


def test_overflow_in_the_transient_is_not_kept(bench, tmp_path):
    log = LOG_OP_OVERFLOW.replace("Initial Transient Solution\n", "Initial Transient Solution\nError: -1592.6 out of range for cosh\n")
    assert bench.whole_run(write_run(tmp_path, log), None) is None


def test_other_errors_are_not_kept(bench, tmp_path):
    log = LOG_OP_OVERFLOW.replace("Error: 1019.28 out of range for cosh", "Error: singular matrix")
    assert bench.whole_run(write_run(tmp_path, log), None) is None


def test_run_short_of_its_stop_is_not_kept(bench, tmp_path):
    assert bench.whole_run(write_run(tmp_path, LOG_OP_OVERFLOW, stop_reached=False), None) is None


def test_run_without_its_table_is_not_kept(bench, tmp_path):
    deck = write_run(tmp_path, LOG_OP_OVERFLOW)
    (tmp_path / "oscillator.txt").unlink()
    assert bench.whole_run(deck, None) is None


# KICK RUN

def test_kick_run_holds_vctrl_then_releases_it(bench, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias en ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd vss\n.ends bias\n")
    env = {"HEADER": "header.spice", "NETLIST": str(netlist), "DIR": str(tmp_path), "VDD": "1.8"}
    kick = bench.oscillator_deck(env, "oscillator").read_text()
    assert "vhold holds 0 pwl(0 1.8 2e-09 1.8 2.1e-09 0)" in kick
    assert "tran 4.16666666666" in kick and " 1.75e-08 0 " in kick
    assert "wrdata oscillator.txt" in kick


# OPERATING POINT BY GMIN STEPPING

class StoppingRunner:
    """Stands in for the bench's runner: records each deck's options and stops on the runs asked."""

    def __init__(self, stops):
        self.stops, self.options = list(stops), []

    def run(self, path):
        self.options.append(next(line for line in path.read_text().splitlines() if line.startswith(".options")))
        if self.stops.pop(0):
            raise SystemExit(f"spur bench: ngspice failed on {path.name}, see {path.stem}.log")
        return {"run": len(self.options)}


def oscillator_deck_in(bench, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias en ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd vss\n.ends bias\n")
    env = {"HEADER": "header.spice", "NETLIST": str(netlist), "DIR": str(tmp_path), "VDD": "1.8"}
    return bench.oscillator_deck(env, "oscillator")


def test_gmin_stepping_run_that_finishes_runs_once(bench, tmp_path):
    runner = StoppingRunner([False])
    table = bench.run_oscillator(runner, oscillator_deck_in(bench, tmp_path))
    assert table == {"run": 1}
    assert runner.options == [".options method=trap klu noopiter"]


def test_stopped_run_runs_again_on_source_stepping(bench, tmp_path):
    runner = StoppingRunner([True, False])
    table = bench.run_oscillator(runner, oscillator_deck_in(bench, tmp_path))
    assert table == {"run": 2}
    assert runner.options == [".options method=trap klu noopiter", ".options method=trap klu noopiter gminsteps=0"]


def test_deck_without_the_option_to_replace_fails(bench, tmp_path):
    deck = oscillator_deck_in(bench, tmp_path)
    deck.write_text(deck.read_text().replace(" noopiter", ""))
    with pytest.raises(SystemExit, match="no gmin stepping option"):
        bench.run_oscillator(StoppingRunner([True]), deck)


def test_run_that_stops_twice_fails(bench, tmp_path):
    with pytest.raises(SystemExit, match="ngspice failed"):
        bench.run_oscillator(StoppingRunner([True, True]), oscillator_deck_in(bench, tmp_path))
