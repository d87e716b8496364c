#!/usr/bin/env python3
import math
import os
from pathlib import Path

import numpy as np

from tobrin_meas import amplitude, loop, ngspice, spur
from tobrin_meas.edges import crossings

import tuning

F_REF = 160e6
N = 30
F_VCO = N * F_REF
STEPS_PER_CYCLE = 50
PROBE_PS = 3.0            # timing errors of the gain runs, both signs
TANK_C = 2e-12            # per side, the oscillator's 1 pF differential
TANK_Q = 10

# The sampler's own load on each port (detector bench). The tank capacitor leaves it
# out and the drive makes up its loss, so the loaded port resonates at 4.8 GHz with
# the oscillator's amplitude, as in the running oscillator.
SAMPLER_C = 70e-15
SAMPLER_G = 0.3e-3


# The squarer's input coupling (100 kOhm, 0.85 pF) settles over about 100 ns. Starting
# the reference at its steady-state phase lead keeps the sampling edge from drifting.
REF_PHASE = -0.62         # deg

EN_AT = 2.25              # reference periods: the tank and the squarer settle first
GAIN_STOP = 12            # reference periods simulated in a gain run
GAIN_WINDOW = (8, 12)
SPUR_STOP = 20
SPUR_WINDOW = (12, 20)

DECK = """\
* tobrin spur bench, {title}
.include {header}
.include {netlist}

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias 20u
Vg0 g0s 0 0
Rg0 g0s g0 1k
Vg1 g1s 0 {vdd}
Rg1 g1s g1 1k
Ven ens 0 pwl(0 0 {t_en} 0 {t_en_top} {vdd})
Ren ens en 1k

* REFERENCE
Vref refs 0 sin(0 0.4 {f_ref} 0 0 {ref_phase})
Rref refs ref 50

* OSCILLATOR PORTS
* Each port is a parallel tank at 4.8 GHz driven by a sine current, so the sampler
* and its dummy see the tank's own impedance.
Vcm cm 0 {vcm}
Lp vp cm {tank_l}
Cp vp 0 {tank_c}
Rp vp cm {tank_r}
Ip cm vp sin(0 {drive} {f_vco} 0 0 {phase})
Ln vn cm {tank_l}
Cn vn 0 {tank_c}
Rn vn cm {tank_r}
In cm vn sin(0 {drive} {f_vco} 0 0 {phase_n})

* DETECTOR
Xsq ref clk clkb vdd vss ref_squarer
Xsa vp vn clk clkb sp sn vdd vss ss_sampler
Xpu clk en pulse vdd vss ss_pulser
Xpp sp sn pulse g0 g1 vctrl ibias vdd vss ss_pump

* SQUARER LOADS
* The frequency detector and the control divider hang on clk, the dummy on clkb.
Xl1n l1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
Xl1p l1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xl2n l2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
Xl2p l2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Cwclk clk vss 20f
Cwclkb clkb vss 10f

* CONTROL NODE
{vctrl_load}

.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
wrdata {data} v(vp) v(vn) v(sp) v(sn) v(xsa.track) v(pulse) v(clk) {probe}
quit
.endc
.end
"""

GAIN_LOAD = "Vvc vctrl 0 {vcm}"
SPUR_LOAD = ("Vhold holds 0 0\nRhold holds hold 1k\n"
             "Xlf vctrl cm hold vdd vss loop_filter\n.ic v(vctrl)={vcm} v(xlf.zero)={vcm}")




def deck(env, osc, name, phase, load, stop):
    period = 1 / F_REF
    omega = 2 * math.pi * F_VCO
    vcm = osc["vcm"]
    tank_r = TANK_Q / (omega * TANK_C)
    text = DECK.format(
        title=name, header=env["HEADER"], netlist=env["NETLIST"], vdd=env["VDD"],
        ref_phase=REF_PHASE, t_en=EN_AT * period, t_en_top=EN_AT * period + 50e-12,
        f_ref=F_REF, vcm=vcm,
        tank_l=1 / (omega ** 2 * TANK_C), tank_c=TANK_C - SAMPLER_C, tank_r=tank_r,
        drive=osc["amplitude"] / 2 * (1 / tank_r + SAMPLER_G), f_vco=F_VCO,
        phase=phase, phase_n=phase + 180,
        vctrl_load=load.format(vcm=vcm), step=1 / (STEPS_PER_CYCLE * F_VCO),
        stop=stop * period, data=name + ".txt",
        probe="i(vvc)" if load is GAIN_LOAD else "v(vctrl)")
    path = Path(env["DIR"]) / (name + ".sp")
    path.write_text(text)
    return path






def window(span):
    return span[0] / F_REF, span[1] / F_REF


def held(table, vdd, span):
    """Mean held sp - sn at the end of the hold intervals in the window."""
    _, values = loop.held_voltages(table["time"], table["v(sp)"] - table["v(sn)"],
                                   table["v(clk)"], vdd / 2, *window(span))
    return float(np.mean(values))


def pump_current(table, span):
    # ngspice gives the current that enters the source at its + node, the pump's output
    return spur.cycle_mean(table["time"], table["i(vvc)"], *window(span))


def oscillator(env):
    """Kvco, differential peak amplitude and common mode of the oscillator at this corner.

    The tuning bench's Kvco deck (low mode, code 8, vctrl steps about vcm) runs on the
    same corner's cells, so the spur takes the oscillator's own gain.
    """
    path = tuning.deck(env, "low", "kvco")
    table = ngspice.finish(path, ngspice.start(path, "spur"), "spur")
    results = tuning.measure(table, "kvco")
    points = dict(zip(tuning.KVCO_STEPS, results))
    kvco = (points[0.2][0] - points[-0.2][0]) / 0.4
    late = table["time"] > tuning.START
    return {"kvco": kvco, "amplitude": points[0.0][1] / 2,
            "vcm": float(np.mean(table["vcm_out"][late]))}


def run_pair(env, osc, phases, names, load, stop):
    paths = [deck(env, osc, name, phase, load, stop) for name, phase in zip(names, phases)]
    processes = [ngspice.start(path, "spur") for path in paths]
    return [ngspice.finish(path, process, "spur") for path, process in zip(paths, processes)]


def main():
    env = ngspice.environment("spur")
    vdd = float(env["VDD"])
    folder = Path(env["DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.prepare(folder)
    degrees_per_second = 360 * F_VCO
    osc = oscillator(env)

    # FIND THE LOCK POINT
    # Two drive phases a quarter cycle apart give the held sine's amplitude and phase.
    # The loop locks where the held value crosses zero and falls as the oscillator
    # moves ahead, that is where it rises with the timing error.
    tables = run_pair(env, osc, (0.0, 90.0), ("find_0", "find_90"), GAIN_LOAD, GAIN_STOP)
    in_phase, quadrature = (held(table, vdd, GAIN_WINDOW) for table in tables)
    lock_phase = (180.0 - math.degrees(math.atan2(in_phase, quadrature))) % 360.0

    # GAIN RUNS
    step = PROBE_PS * 1e-12 * degrees_per_second
    tables = run_pair(env, osc, (lock_phase + step, lock_phase - step),
                      ("gain_early", "gain_late"), GAIN_LOAD, GAIN_STOP)
    errors = [-PROBE_PS * 1e-12, PROBE_PS * 1e-12]
    currents = [pump_current(table, GAIN_WINDOW) for table in tables]
    holds = [held(table, vdd, GAIN_WINDOW) for table in tables]
    gain, _, lock_error = spur.detector_line(errors, currents)
    held_slope, held_offset = np.polyfit(errors, holds, 1)
    zero_held = -held_offset / held_slope
    offset = np.polyval(np.polyfit(errors, currents, 1), zero_held)

    # SPUR RUN AT THE LOCK POINT
    path = deck(env, osc, "spur_lock", lock_phase - lock_error * degrees_per_second,
                SPUR_LOAD, SPUR_STOP)
    table = ngspice.finish(path, ngspice.start(path, "spur"), "spur")
    start_time, stop_time = window(SPUR_WINDOW)
    ripple = spur.ripple_peak(table["time"], table["v(vctrl)"], F_REF, start_time, stop_time)
    tp = spur.duty(table["time"], table["v(pulse)"], vdd / 2, start_time, stop_time)
    edges = crossings(table["time"], table["v(xsa.track)"], vdd / 2, "fall",
                      start_time, stop_time)
    skew = np.mean(spur.timing_errors(table["time"], table["v(vp)"] - table["v(vn)"], edges))
    port = amplitude.swing_pp(table["time"], table["v(vp)"] - table["v(vn)"],
                              start_time, stop_time) / 2
    _, common = loop.held_voltages(table["time"], (table["v(sp)"] + table["v(sn)"]) / 2,
                                   table["v(clk)"], vdd / 2, start_time, stop_time)
    drift = table["v(vctrl)"][-1] - np.interp(start_time, table["time"], table["v(vctrl)"])

    usage = os.times()
    figures = {
        "ref_spur_dbc": spur.spur_dbc(osc["kvco"], ripple, F_REF),
        "vripple_uv": ripple * 1e6,
        "det_gain_ua_per_ps": gain * 1e-6,
        "loop_gm_us": gain / (2 * math.pi * F_VCO * port * tp) * 1e6,
        "offset_ua": offset * 1e6,
        "offset_ps": (lock_error - zero_held) * 1e12,
        "port_amplitude_mv": port * 1e3,
        "held_gain": held_slope / (2 * math.pi * F_VCO * port),
        "held_cm_mv": float(np.mean(common)) * 1e3,
        "lock_held_mv": held(table, vdd, SPUR_WINDOW) * 1e3,
        "sampling_skew_ps": skew * 1e12,
        "vctrl_drift_mv": drift * 1e3,
        "tp_over_tref": tp,
        "kvco_mhz_per_v": osc["kvco"] / 1e6,
        "osc_amplitude_mv": osc["amplitude"] * 1e3,
        "osc_vcm_mv": osc["vcm"] * 1e3,
        "cpu_s": usage.user + usage.system + usage.children_user + usage.children_system,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
