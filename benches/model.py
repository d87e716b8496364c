#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# This script's own name hides the model folder, so loop_design is imported from its folder.
sys.path.insert(0, str(ROOT / "model"))

import divider as divider_bench  # noqa: E402  benches/divider.py
import loop as loop_bench  # noqa: E402  benches/loop.py
import loop_design  # noqa: E402
from tobrin_meas import fll, model_fit, model_run, ngspice, waves  # noqa: E402
from tobrin_meas.divider import divides_by  # noqa: E402
from tobrin_meas.amplitude import swing_pp  # noqa: E402

BENCH = "model"
RATES = {1: 160e6, 0: 156.25e6}
DIVIDE = 30
MODES = {0: "low", 1: "high"}

# OPEN-LOOP OSCILLATOR RUNS
# Bank codes at vcm a dwell each (the loop bench's CODE_DWELL), then vctrl steps at one code two
# dwells each, because a vctrl step reaches the varactor gates through their 4 ns bias network.
# Code and vctrl never step together, because a joint step overflowed the varactor model.
BANK_STEPS = (0, 4, 12, 15, 8)
VCTRL_CODE = 8
VCTRL_STEPS = (-0.13, 0.0, 0.13)  # spans the window thresholds, so the end bands are read inside the fit
# The high mode goes on to the top of its range: empty bank, varactor at its high end (vcm + 0.4 V,
# as in the tuning bench). Those points are not fitted.
TOP = [(0, VCTRL_STEPS[-1], 1), (0, 0.4, 2)]
SCHEDULE = [(bank, 0.0, 1) for bank in BANK_STEPS] + [(VCTRL_CODE, offset, 2) for offset in VCTRL_STEPS]

# HELPER DESIGN VALUES
# The PFD windows take a 0.9 us transient of fll_pfd to measure (fll bench), which does not fit
# the CPU budget, so the model takes the design half widths.
FLL_NARROW = 0.4e-9
FLL_WIDE = 1.0e-9

# WINDOW AND HELPER PUMP
WINDOW_SPAN = 0.25
WINDOW_STEP = 2e-3
VCM_SOURCE_OHMS = 2e3  # the oscillator replica's output, as in the fll bench
PUMP_SPAN = 0.1

# DIVIDER SEARCH
# Bisection from the oscillator's highest frequency to twice that, at the divider bench's
# smallest port swing. Five runs leave 6% of resolution, and the margin is read low by as much.
DIVIDER_SPAN = 1.0
DIVIDER_RUNS = 5
DIVIDER_CYCLES = 130
DIVIDER_WINDOW = (40, 130)

PUMP_DECK = """\
* tobrin model bench, helper pump current
.include {header}
.include {netlist}

vdd vdd 0 {vdd}

* One pump held up and one held down, each from its own bias block, into vctrl near vcm.
xbias_up vdd spare_vco1 spare_cml1 spare_pump1 ib_up spare_buf1 spare_ssa1 spare_ssb1 vdd 0 bias
xbias_dn vdd spare_vco2 spare_cml2 spare_pump2 ib_dn spare_buf2 spare_ssa2 spare_ssb2 vdd 0 bias
xpump_up vdd 0 vdd up_out ib_up vdd 0 fll_pump {pump_parameters}
xpump_dn 0 vdd vdd dn_out ib_dn vdd 0 fll_pump {pump_parameters}
vup_meter up_out vpump 0
vdn_meter vpump dn_out 0
vpump vpump 0 {vcm}
{spare}

.control
set wr_vecnames
set wr_singlescale
dc vpump {pump_start} {pump_stop} {pump_increment}
let up = i(vup_meter)
let down = i(vdn_meter)
wrdata {data} up down
quit
.endc
.end
"""

WINDOW_DECK = """\
* tobrin model bench, window thresholds
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
vcm_source vcm_ideal 0 {vcm}
rcm vcm_ideal vcm {vcm_ohms}
vwindow vctrl 0 {vcm}
xwindow vctrl vcm low high vdd 0 vctrl_window
xmon_low low_seen low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmon_lowp low_seen low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmon_high high_seen high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmon_highp high_seen high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
set wr_vecnames
set wr_singlescale
dc vwindow {start} {stop} {increment}
let window_vcm = v(vcm)
wrdata {data} low high window_vcm
quit
.endc
.end
"""


# OSCILLATOR FIT
def expand(schedule):
    """Codes and offsets a dwell each, and the index of the last dwell of every setting."""
    codes, offsets, ends = [], [], []
    for bank, offset, dwells in schedule:
        codes += [bank] * dwells
        offsets += [offset] * dwells
        ends.append(len(codes) - 1)
    return codes, offsets, ends


def oscillator_mode(runner, mode):
    """Fit points, the replica's common mode and the run's table for one mode."""
    schedule = SCHEDULE + (TOP if mode == 1 else [])
    codes, offsets, ends = expand(schedule)
    name = f"oscillator_{MODES[mode]}"
    found, vcm, _ = loop_bench.oscillator_run(runner, name, MODES[mode], codes, offsets, loop_bench.CODE_DWELL)
    points = [(codes[index], offsets[index], found[index]) for index in ends]
    table = waves.read_table(runner.dir / f"{name}.txt")
    ngspice.log(BENCH, f"{MODES[mode]} mode: " + ", ".join(
        f"code {bank} {offset:+.2f} V {f / 1e9:.4f} GHz" for bank, offset, f in points))
    return points, vcm, table, ends


def dwell_end(index):
    return loop_bench.START + (index + 1) * loop_bench.CODE_DWELL


def amplitude_at(table, index):
    """Differential port amplitude (V peak) at the end of one dwell."""
    end = dwell_end(index)
    return swing_pp(table["time"], table["vd"], end - loop_bench.MEASURE, end) / 2


# WINDOW AND HELPER PUMP
def instance_parameters(path, instance):
    """The name=value parameters that an instance line of a netlist passes, as text."""
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == instance:
            return " ".join(word for word in words[1:] if "=" in word)
    raise ValueError(f"{path.name} has no instance {instance}")


def window_thresholds(runner, vcm):
    """Low and high window thresholds against vcm, from one DC sweep of vctrl_window."""
    text = WINDOW_DECK.format(**runner.common(), vcm=f"{vcm:.5f}", vcm_ohms=f"{VCM_SOURCE_OHMS:g}",
                              start=f"{vcm - WINDOW_SPAN:.4f}", stop=f"{vcm + WINDOW_SPAN:.4f}",
                              increment=f"{WINDOW_STEP:g}")
    table = runner.run("window", text)
    vctrl = table["v-sweep"]
    level = runner.vdd / 2
    centre = float(np.interp(vcm, vctrl, table["window_vcm"]))
    return (fll.threshold(vctrl, table["low"], level, "fall") - centre,
            fll.threshold(vctrl, table["high"], level, "rise") - centre)


def helper_current(runner, vcm):
    """Mean of the helper pump's up and down currents at vcm, with the top level's pump parameters."""
    spare = []
    for side in (1, 2):
        spare += [f"vspare_vco{side} spare_vco{side} 0 {vcm:.4f}"]
        spare += [f"vspare_{name}{side} spare_{name}{side} 0 {runner.vdd / 2:g}"
                  for name in ("cml", "pump", "buf", "ssa", "ssb")]
    text = PUMP_DECK.format(**runner.common(), vcm=f"{vcm:.5f}", spare="\n".join(spare),
                            pump_parameters=instance_parameters(ROOT / "analog" / "tobrin.spice", "xfll"),
                            pump_start=f"{vcm - PUMP_SPAN:.4f}", pump_stop=f"{vcm + PUMP_SPAN:.4f}",
                            pump_increment=f"{PUMP_SPAN:g}")
    table = runner.run("pump", text)
    up = float(np.interp(vcm, table["v-sweep"], table["up"]))
    down = float(np.interp(vcm, table["v-sweep"], table["down"]))
    if not (up > 0 and down > 0):
        raise ValueError(f"helper pump currents of {up * 1e6:.1f} and {down * 1e6:.1f} uA")
    return (up + down) / 2


# LOOP CASES
def cases(tunings, window):
    """(rate, code, vctrl - vcm) for every code that the loop can be left on, and the end bands.

    Every such code is a case, because when both modes hold the target the lowest and highest codes
    land mid-window and the codes between them land near the window's edges.
    """
    found, ends = [], {}
    for rate, f_ref in RATES.items():
        table = model_fit.landings(tunings, DIVIDE * f_ref)
        inside = model_fit.landing_codes(table, *window)
        ends[rate] = model_fit.end_bands(table, *window)
        ngspice.log(BENCH, f"rate {rate}: codes " + ", ".join(
            f"{key} ({table[key] * 1e3:+.0f} mV)" for key in inside))
        found += [(rate, key, table[key]) for key in inside]
    return found, ends


def band(mode, bank, vcm, offset, **extra):
    return dict(mode=MODES[mode], bank=bank, vctrl=vcm + offset, vcm=vcm, **extra)


def loop_case(tunings, mode, bank, offset, f_ref, detector_per_rad, lf, c_varactor):
    kvco = tunings[mode].kvco(bank, offset)
    ratio = loop_design.code_ratio(loop_design.GAIN_RESET, mode, bank)
    gains = loop_design.LoopGains.from_detector_per_rad(detector_per_rad * ratio, kvco, f_ref, DIVIDE)
    chosen = loop_design.Filter(lf["r"], lf["c1"], lf["c2"] + c_varactor)
    return dict(kvco=kvco, ratio=ratio, bw=loop_design.closed_loop_bandwidth_hz(gains, chosen),
                pm=loop_design.phase_margin_deg(gains, chosen))


# DIVIDER MARGIN
def divider_margin(runner, env, f_max):
    """Highest input that the chain divides by 30, searched upward from f_max."""
    runs = []

    def divides(f_in):
        runs.append(f_in)
        path = divider_bench.deck(env, f"divider_{len(runs)}", f_in, divider_bench.AMPLITUDE_SWEEP,
                                  DIVIDER_CYCLES / f_in, 1 / (f_in * divider_bench.STEPS_PER_CYCLE), "v(d15)")
        table = ngspice.finish(path, ngspice.start(path, BENCH), BENCH)
        passed = divides_by(table["time"], table["v(d15)"], runner.vdd / 2, 1 / f_in, DIVIDE,
                            DIVIDER_WINDOW[0] / f_in, DIVIDER_WINDOW[1] / f_in)
        ngspice.log(BENCH, f"divider at {f_in / 1e9:.4f} GHz: {'divides by 30' if passed else 'fails'}")
        return passed

    highest, _ = model_fit.highest_dividing(divides, f_max, f_max * (1 + DIVIDER_SPAN), DIVIDER_RUNS)
    return highest


def log_cpu(stage):
    ngspice.log(BENCH, f"{stage} done, {ngspice.children_cpu():.0f} s of CPU so far")


# LOCK AND RELOCK
def model_parameters(tunings, vcm, detector_per_rad, lf, c_varactor, window, fll_i):
    params = {}
    for mode, name in MODES.items():
        tuning = tunings[mode]
        params.update({f"osc_a_{name}": tuning.a, f"osc_b_{name}": tuning.b,
                       f"osc_d_{name}": tuning.d, f"osc_e_{name}": tuning.e})
    params.update(vcm=vcm, det_gain=detector_per_rad * 2 * math.pi * DIVIDE * RATES[1],
                  filter_r=lf["r"], filter_c1=lf["c1"], filter_c2=lf["c2"] + c_varactor,
                  fll_i=fll_i, fll_narrow=FLL_NARROW, fll_wide=FLL_WIDE, win_low=window[0], win_high=window[1])
    return params


def lock_figures(runner, params):
    """lock_us and relock_us from the lock testbench (tobrin_ctrl around tobrin_model)."""
    # hold_tau, div_free and osc_dead keep the model's typical defaults, because no run here measures them.
    values = model_run.run("lock", {**model_run.TYPICAL, **params}, runner.dir / "lock")
    return {name: values[name] for name in ("lock_us", "relock_us")}


def main():
    env = ngspice.environment(BENCH)
    runner = loop_bench.Runner(env)
    figures = {}

    # OSCILLATOR FIT
    # Both open-loop runs give the tuning of each mode and the replica's vcm, and the high-mode
    # run's last dwell the oscillator's highest frequency.
    tunings, runs, common_modes = {}, {}, []
    for mode, name in MODES.items():
        points, vcm, table, ends = oscillator_mode(runner, mode)
        fitted = points[:len(SCHEDULE)]
        banks, vctrl = fitted[:len(BANK_STEPS)], fitted[len(BANK_STEPS):]
        tunings[mode] = model_fit.fit_tuning([point[0] for point in banks], [point[2] for point in banks],
                                             [point[1] for point in vctrl], [point[2] for point in vctrl])
        runs[mode] = (table, ends)
        common_modes.append(vcm)
        figures[f"fit_error_{name}_mhz"] = model_fit.fit_error_hz(tunings[mode], *zip(*fitted)) / 1e6
        for term in "abde":
            figures[f"osc_{term}_{name}"] = getattr(tunings[mode], term)
        if mode == 1:
            f_max = points[-1][2]
    vcm = float(np.mean(common_modes))
    log_cpu("oscillator runs")

    # WINDOW THRESHOLDS AND HELPER PUMP
    # A DC sweep of vctrl_window around vcm, and the fll_pump currents near vcm from the bias block
    window = window_thresholds(runner, vcm)
    win_low, win_high = window
    fll_i = helper_current(runner, vcm)
    log_cpu("window and pump")

    # DETECTOR
    # The loop bench's detector sweep, at the 4.8 GHz code that lands nearest vcm
    landing = model_fit.landings(tunings, DIVIDE * RATES[1])
    sweep_code = min((key for key in landing if landing[key] is not None), key=lambda key: abs(landing[key]))
    sweep_mode, sweep_bank = divmod(sweep_code, 16)
    run_table, ends = runs[sweep_mode]
    sweep_band = band(sweep_mode, sweep_bank, vcm, landing[sweep_code],
                      kvco=tunings[sweep_mode].kvco(sweep_bank, landing[sweep_code]),
                      port_amplitude=amplitude_at(run_table, ends[SCHEDULE.index((VCTRL_CODE, 0.0, 2))]))
    sweep_band["c_varactor"] = loop_bench.varactor_load(runner, sweep_band)
    sweep = loop_bench.detector_sweep(runner, sweep_band)
    # The sweep runs 20 MHz above 30 f_ref, so its A/s figure is turned into A/rad of oscillator phase.
    detector_per_rad = sweep["detector"] / (2 * math.pi * (DIVIDE * RATES[1] + loop_bench.SWEEP_OFFSET))
    if not detector_per_rad > 0:
        raise ValueError(f"detector gain of {sweep['detector']:.3g} A/s")
    log_cpu("detector sweep")

    # FILTER
    # loop_filter measured at the corner, with the varactors' small-signal load added to C2 in each case
    lf = loop_bench.measured_filter(runner, vcm)

    # LOOP CASES
    bandwidths, margins = {}, {}
    found, ends = cases(tunings, window)
    for rate, key, offset in found:
        mode, bank = divmod(key, 16)
        c_varactor = loop_bench.varactor_load(runner, band(mode, bank, vcm, offset))
        result = loop_case(tunings, mode, bank, offset, RATES[rate], detector_per_rad, lf, c_varactor)
        name = f"rate{rate}_code{key}"
        bandwidths[name], margins[name] = result["bw"] / 1e6, result["pm"]
        figures.update({f"{name}_vctrl_mv": offset * 1e3, f"{name}_kvco_mhz_per_v": result["kvco"] / 1e6,
                        f"{name}_c2_pf": (lf["c2"] + c_varactor) * 1e12, f"{name}_bw_mhz": bandwidths[name],
                        f"{name}_pm_deg": margins[name]})
        ngspice.log(BENCH, f"{name}: pump code ratio {result['ratio']:g}")
    for rate, (lowest, highest) in ends.items():
        figures[f"rate{rate}_lowest_code"] = lowest
        figures[f"rate{rate}_highest_code"] = highest
    worst = model_fit.worst(bandwidths, 2, 4)
    least = model_fit.worst(margins, low=55)
    figures["bw_mhz"] = bandwidths[worst]
    figures["bw_min_mhz"] = min(bandwidths.values())
    figures["bw_max_mhz"] = max(bandwidths.values())
    figures["pm_deg"] = margins[least]
    ngspice.log(BENCH, f"worst bandwidth in {worst}, least phase margin in {least}")

    log_cpu("loop cases")

    # DIVIDER MARGIN
    highest = divider_margin(runner, env, f_max)
    log_cpu("divider search")
    figures["f_max_ghz"] = f_max / 1e9
    figures["divider_max_ghz"] = highest / 1e9
    figures["divider_margin_pct"] = model_fit.margin_pct(highest, f_max)

    # LOCK AND RELOCK
    params = model_parameters(tunings, vcm, detector_per_rad, lf, sweep_band["c_varactor"], window, fll_i)
    figures.update(lock_figures(runner, params))
    log_cpu("lock testbench")

    figures.update({
        "detector_ua_per_ps": detector_per_rad * 2 * math.pi * DIVIDE * RATES[1] * 1e-6,
        "sweep_code": sweep_code,
        "vcm_v": vcm,
        "filter_r_kohm": lf["r"] / 1e3,
        "filter_c1_pf": lf["c1"] * 1e12,
        "filter_c2_pf": lf["c2"] * 1e12,
        "c_varactor_pf": sweep_band["c_varactor"] * 1e12,
        "win_low_mv": win_low * 1e3,
        "win_high_mv": win_high * 1e3,
        "fll_i_ua": fll_i * 1e6,
        "fll_narrow_design_ns": FLL_NARROW * 1e9,
        "fll_wide_design_ns": FLL_WIDE * 1e9,
        "cpu_s": ngspice.children_cpu(),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        raise SystemExit(f"{BENCH} bench failed: {error}")
