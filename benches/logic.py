#!/usr/bin/env python3
import os
import sys
import tempfile
from pathlib import Path

from tobrin_meas import model_run
from tobrin_meas.ngspice import children_cpu

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"

DEAD_DIV_FREE = 7.03e9 / 30    # div2_cml free-running at typical (divider bench), as if the chain followed it
RESET_CYCLES = 4000            # least ctrl_clk cycles the reset test must check

VDD = 1.8
BAND_MARGIN = 10e6             # near cases sit this far beyond the model's reach, at the oscillator

MODE_WRITE_KINDS = ("restart", "rate", "override")
# Edges from the one before the tails go off to the one after TailsOn: every edge of tails-off, switch
# and the first nine of TailsOn, every eighth through the middle of TailsOn, and its last nine.
MODE_WRITE_CYCLES = tuple(range(101))
MODE_WRITES = ("mode_writes_calibrated",) + tuple(
    f"mode_write_{kind}_{cycle}" for kind in MODE_WRITE_KINDS for cycle in MODE_WRITE_CYCLES)
RESET_STATES = ("helper", "handover", "check", "detect", "locked")

# CASES
# Each case of logic_tb.sv with its extra plusargs, the checks it must print and the figures it must give.
CASES = {
    "rate1": ({}, ("rate1_lock", "rate1_lock_holds", "rate1_status", "rate1_window", "code_readback",
                   "count_readback", "ctrl_readback", "gain_default", "gain_readback", "gain_entry",
                   "lock_kept_gain_write", "relock_rate0", "relock_rate0_holds", "relock_rate1",
                   "relock_rate1_holds", "flags_clear"), ("lock_us", "relock_down_us", "relock_up_us")),
    "rate0": ({}, ("rate0_accept_edge", "rate0_ready_edge", "rate0_taken", "rate0_lock", "rate0_lock_holds",
                   "rate0_frequency", "rate0_kept"), ("write_accept_edge", "ready_edge", "rate0_freq_ghz")),
    "midsearch": ({}, ("midsearch_count_below", "midsearch_count_above", "midsearch_searching", "midsearch_lock",
                       "midsearch_holds"), ("midsearch_count_0", "midsearch_count_1", "midsearch_relock_us")),
    "loss": ({}, ("loss_first_lock", "loss_detected", "loss_sticky", "loss_relock", "loss_relock_holds",
                  "loss_sticky_kept", "loss_sticky_cleared"), ()),
    "override": ({}, ("override_first_lock", "override_readback", "override_code_lock",
                      "override_mode_lock", "override_bank_lock", "override_released"), ()),
    "step_high": ({}, ("step_high_lock", "step_high_seen", "step_high_direction"),
                  ("step_vctrl_before", "step_vctrl_after")),
    "step_low": ({}, ("step_low_lock", "step_low_seen", "step_low_direction"),
                 ("step_vctrl_before", "step_vctrl_after")),
    "band_override": ({}, ("band_override_first_lock", "band_override_flag", "band_override_status",
                           "band_override_pin_cleared", "band_override_end_write", "band_override_relock",
                           "band_override_holds", "band_override_sticky_kept", "band_override_sticky_cleared",
                           "band_override_no_overlap"),
                      ("band_override_end_flag_samples", "band_override_overlap_cycles")),
    "mode_writes": ({}, MODE_WRITES, ("mode_tails_off_edge",)),
    "reset_switches": ({}, tuple(f"reset_{state}" for state in RESET_STATES), ()),
    "attempt_writes": ({"osc_dead": 1, "div_free": 0}, ("attempt_writes_calibrated", "attempt_write_restart",
                                                        "attempt_write_rate", "attempt_write_override",
                                                        "attempt_writes_flag"), ()),
    "band_low": ({"reference": 145e6}, ("band_low_flag", "band_low_no_lock"), ("out_of_band",)),
    "band_high": ({"reference": 175e6}, ("band_high_flag", "band_high_no_lock"), ("out_of_band",)),
    "band_near_low": ({}, ("band_near_low_flag", "band_near_low_no_lock"), ("out_of_band",)),
    "band_near_high": ({}, ("band_near_high_flag", "band_near_high_no_lock"), ("out_of_band",)),
    "dead": ({"osc_dead": 1, "div_free": DEAD_DIV_FREE}, ("dead_flag", "dead_no_lock"), ("cal_fail",)),
    "dead_silent": ({"osc_dead": 1, "div_free": 0}, ("dead_silent_flag", "dead_silent_no_lock"), ("cal_fail",)),
}

BAND_CASES = ("band_low", "band_high", "band_near_low", "band_near_high")

def count_checks(case, figures):
    """(checks, failures) of one case. Missing, unknown or non-binary checks raise.

    A case that stopped on a failed first lock (stopped = 1) has its last printed check failed, and every
    expected check it did not reach counts as a failure.
    """
    _, expected, needed = CASES[case]
    printed = {name[len("check_"):]: value for name, value in figures.items() if name.startswith("check_")}
    stopped = figures.get("stopped", 0.0)
    if stopped not in (0.0, 1.0):
        raise ValueError(f"{case}: stopped reads {stopped}, not 0 or 1")
    missing = [name for name in expected if name not in printed]
    unknown = [name for name in printed if name not in expected]
    if unknown or (missing and not stopped):
        raise ValueError(f"{case}: missing checks {missing}, unknown checks {unknown}")
    for name, value in printed.items():
        if value not in (0.0, 1.0):
            raise ValueError(f"{case}: check {name} reads {value}, not 0 or 1")
    absent = [name for name in ("checks", "failures") + (() if stopped else tuple(needed)) if name not in figures]
    if absent:
        raise ValueError(f"{case}: missing figures {absent}")
    failures = sum(1 for value in printed.values() if value != 1.0)
    if figures["checks"] != len(printed) or figures["failures"] != failures:
        raise ValueError(f"{case}: testbench totals disagree with its check lines")
    if stopped and (failures == 0 or list(printed.values())[-1] != 0.0):
        raise ValueError(f"{case}: stopped although its last check passed")
    return len(expected), failures + len(missing)


def inverse_square(params, band, code, offset):
    """The model's tuning law, 1/f^2 at a mode ("low" or "high"), bank code and vctrl - vcm."""
    a, b, d, e = (params[f"osc_{name}_{band}"] for name in "abde")
    return a + b * code + d * offset + e * offset ** 2


def band_reach(params):
    """Lowest and highest oscillator frequency (Hz) of the model with vctrl between the rails.

    The low end is the low mode, bank 15, vctrl at 0 V. The high end is the high mode, bank 0, at
    the parabola's vertex, where the model stops the law, or at the supply if that comes first.
    """
    vcm = params["vcm"]
    lowest = inverse_square(params, "low", 15, -vcm) ** -0.5
    vertex = -params["osc_d_high"] / (2 * params["osc_e_high"])
    highest = inverse_square(params, "high", 0, min(vertex, VDD - vcm)) ** -0.5
    return lowest, highest


def case_arguments(case, params):
    """Plusargs of one case: the model's parameters with the case's own on top."""
    arguments = {**params, **CASES[case][0]}
    lowest, highest = band_reach(params)
    if case == "band_near_low":
        arguments["reference"] = (lowest - BAND_MARGIN) / 30
    if case == "band_near_high":
        arguments["reference"] = (highest + BAND_MARGIN) / 30
    return arguments


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    workdir.mkdir(parents=True, exist_ok=True)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))

    # RESET TEST
    image = model_run.build("reset_tb", rtl + [BENCH / "reset_tb.sv"], workdir)
    reset = model_run.figures(model_run.simulate(image, [], workdir, "reset.log"))
    if reset.get("reset_cycles_checked", 0) < RESET_CYCLES or "reset_unknown_outputs" not in reset:
        raise RuntimeError("reset test printed too few checked cycles or no count")

    # CLOSED-LOOP CASES
    image = model_run.build("logic_tb", model_run.sources(ROOT) + [BENCH / "logic_tb.sv"], workdir)
    checks = failures = 0
    results = {}
    for case in CASES:
        plusargs = [f"+case={case}"]
        plusargs += [model_run.plusarg(name, value) for name, value in case_arguments(case, model_run.TYPICAL).items()]
        figures = model_run.figures(model_run.simulate(image, plusargs, workdir, f"{case}.log"))
        case_checks, case_failures = count_checks(case, figures)
        checks += case_checks
        failures += case_failures
        results[case] = figures

    flagged_band = min(results[case]["out_of_band"] for case in BAND_CASES)
    flagged_cal = min(results[case]["cal_fail"] for case in ("dead", "dead_silent"))
    rate1 = results["rate1"]

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"out_of_band_flagged = {flagged_band:g}")
    print(f"cal_fail_flagged = {flagged_cal:g}")
    print(f"reset_unknown_outputs = {reset['reset_unknown_outputs']:g}")
    for name in ("write_accept_edge", "ready_edge"):
        if name in results["rate0"]:
            print(f"{name} = {results['rate0'][name]:g}")
    # Lock times only when every lock came, because the testbench marks a missing one with -1.
    times = tuple(rate1.get(name, -1.0) for name in ("lock_us", "relock_down_us", "relock_up_us"))
    if min(times) > 0:
        print(f"lock_us = {times[0]:.3f}")
        print(f"relock_us = {max(times[1:]):.3f}")
    print(f"cpu_s = {children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
