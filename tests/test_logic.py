import importlib.util
from pathlib import Path

import pytest

from tobrin_meas.model_run import ModelRunError, figures

SPEC = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parent.parent / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

RATE0 = """VCD info: nothing
write_accept_edge = 3
check_rate0_accept_edge = 1
ready_edge = 3
check_rate0_ready_edge = 1
check_rate0_taken = 1
check_rate0_lock = 1
check_rate0_lock_holds = 0
rate0_freq_ghz = 4.687500
check_rate0_frequency = 1
check_rate0_kept = 1
checks = 7
failures = 1
logic_tb.sv:240: $finish called at 1 (1ps)
"""


def test_figures_read():
    read = figures("lock_us = 54.099\nnoise line\n check_a = 1 \nrate = -2.5e-3\n")
    assert read == {"lock_us": 54.099, "check_a": 1.0, "rate": -2.5e-3}


def test_garbled_value_fails():
    with pytest.raises(ModelRunError):
        figures("check_rate0_lock = x\n")


def test_repeated_figure_fails():
    with pytest.raises(ModelRunError):
        figures("failures = 0\nfailures = 1\n")


def test_known_count():
    assert logic.count_checks("rate0", figures(RATE0)) == (7, 1)


def test_passing_case_counts_no_failure():
    text = RATE0.replace("holds = 0", "holds = 1").replace("failures = 1", "failures = 0")
    assert logic.count_checks("rate0", figures(text)) == (7, 0)


@pytest.mark.parametrize("edit", [
    ("check_rate0_lock_holds = 0\n", ""),                                  # missing check
    ("check_rate0_lock = 1\n", "check_rate0_lock = 1\ncheck_other = 1\n"),  # unknown check
    ("holds = 0", "holds = 0.5"),                                         # not 0 or 1
    ("failures = 1", "failures = 0"),                                     # totals disagree
    ("checks = 7\n", ""),                                                 # total missing
    ("rate0_freq_ghz = 4.687500\n", ""),                                  # figure missing
    ("ready_edge = 3\n", ""),                                             # ready edge missing
])
def test_bad_case_output_fails(edit):
    with pytest.raises(ValueError):
        logic.count_checks("rate0", figures(RATE0.replace(*edit)))


RATE0_STOPPED = """write_accept_edge = 3
check_rate0_accept_edge = 1
ready_edge = 3
check_rate0_ready_edge = 1
check_rate0_taken = 1
check_rate0_lock = 0
stopped = 1
checks = 4
failures = 1
"""


def test_stopped_case_counts_unreached_checks_as_failures():
    # 4 printed (1 failed) and 3 never reached: 7 checks, 4 failures
    assert logic.count_checks("rate0", figures(RATE0_STOPPED)) == (7, 4)


@pytest.mark.parametrize("edit", [
    ("check_rate0_lock = 0", "check_rate0_lock = 1"),                     # stopped on a passing check
    ("stopped = 1", "stopped = 2"),                                       # not 0 or 1
    ("stopped = 1\n", ""),                                                # checks missing without a stop
    ("check_rate0_taken = 1\n", "check_rate0_taken = 1\ncheck_other = 1\n"),  # unknown check
    ("failures = 1", "failures = 0"),                                     # totals disagree
])
def test_bad_stopped_output_fails(edit):
    text = RATE0_STOPPED.replace(*edit)
    if edit[1] == "check_rate0_lock = 1":
        text = text.replace("failures = 1", "failures = 0")
    with pytest.raises(ValueError):
        logic.count_checks("rate0", figures(text))


def test_mode_writes_cover_the_mode_change():
    names = logic.CASES["mode_writes"][1]
    assert len(names) == len(set(names)) == 1 + 3 * 101
    for kind in ("restart", "rate", "override"):
        for cycle in range(101):
            assert f"mode_write_{kind}_{cycle}" in names
        assert f"mode_write_{kind}_101" not in names


def test_reset_case_covers_each_running_state():
    names = logic.CASES["reset_switches"][1]
    assert names == ("reset_helper", "reset_handover", "reset_check", "reset_detect", "reset_locked")


def test_attempt_writes_run_on_a_dead_silent_oscillator():
    arguments = logic.case_arguments("attempt_writes", LAW)
    assert arguments["osc_dead"] == 1 and arguments["div_free"] == 0


def test_flag_figure_needed():
    text = "check_band_low_flag = 1\ncheck_band_low_no_lock = 1\nchecks = 2\nfailures = 0\n"
    with pytest.raises(ValueError):
        logic.count_checks("band_low", figures(text))
    assert logic.count_checks("band_low", figures(text + "out_of_band = 1\n")) == (2, 0)


LAW = {"vcm": 0.75,
       "osc_a_low": 4e-20, "osc_b_low": 1e-22, "osc_d_low": 0.0, "osc_e_low": 1e-30,
       "osc_a_high": 3.6e-20, "osc_b_high": 1e-22, "osc_d_high": -2e-21, "osc_e_high": 1e-21}


def test_band_reach_at_vertex():
    lowest, highest = logic.band_reach(LAW)
    assert lowest == pytest.approx(4.15e-20 ** -0.5, rel=1e-9)      # bank 15 at 0 V
    assert highest == pytest.approx(3.5e-20 ** -0.5, rel=1e-9)      # vertex at vcm + 1.0 V


def test_band_reach_at_supply():
    law = {**LAW, "osc_e_high": 0.5e-21}                            # vertex beyond the supply
    _, highest = logic.band_reach(law)
    assert highest == pytest.approx((3.6e-20 - 2.1e-21 + 0.5e-21 * 1.05 ** 2) ** -0.5, rel=1e-9)


def test_near_band_references():
    lowest, highest = logic.band_reach(LAW)
    assert logic.case_arguments("band_near_low", LAW)["reference"] == pytest.approx((lowest - 10e6) / 30)
    assert logic.case_arguments("band_near_high", LAW)["reference"] == pytest.approx((highest + 10e6) / 30)
    assert logic.case_arguments("dead", LAW)["osc_dead"] == 1
