#!/usr/bin/env python3
import math
import os
import re
from pathlib import Path

import numpy as np

from tobrin_meas import amplitude, loop, ngspice, spectrum, spur
from tobrin_meas.edges import crossings

import tuning

ROOT = Path(__file__).resolve().parent.parent
F_REF = 160e6
N = 30
F_VCO = N * F_REF
STEPS_PER_CYCLE = 50
PROBE_PS = 3.0            # timing errors of the gain runs, both signs
TANK_C = 2e-12            # per side, the oscillator's 1 pF differential
TANK_Q = 10

# The isolation buffer's load on each port, its trim included (ss_buffer bench). The
# tank capacitor leaves it out, so the loaded port resonates at 4.8 GHz with the
# oscillator's own port amplitude, as in the running oscillator.
BUFFER_C = 65e-15


# The squarer's input coupling (100 kOhm, 0.85 pF) settles over about 100 ns. Starting
# the reference at its steady-state phase lead keeps the sampling edge from drifting.
REF_PHASE = -0.62         # deg

EN_AT = 2.25              # reference periods: the tank and the squarer settle first
FIND_STOP = 7             # the find runs need the lock phase only to a few ps
FIND_WINDOW = (4, 7)
GAIN_STOP = 10            # reference periods simulated in a gain run
GAIN_WINDOW = (6, 10)
SPUR_STOP = 16
SPUR_WINDOW = (10, 16)

# The kick run must resolve sidebands 160 MHz from the carrier well below -60 dBc.
# Its window of six reference periods (37.5 ns, 27 MHz bins) puts them 6 bins out,
# where the Blackman-Harris leakage of the carrier is below -90 dBc, and it holds
# whole periods of the kick. The core runs by 8 ns. A longer window lowers the floor
# but costs about 3 CPU seconds a ns. The core runs free in low mode at the Kvco
# run's code.
KICK_START = 10e-9
KICK_PERIODS = 6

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
* Each port is a parallel tank at 4.8 GHz driven by a sine current, so the isolation
* buffer sees the tank's own impedance.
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
Ibuf vdd ibuf 100u
Xbuf vp vn bp bn ibuf vdd vss ss_buffer
Xsq ref clk clkb vdd vss ref_squarer
Xsa bp bn clk clkb sp sn vdd vss ss_sampler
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
wrdata {data} v(vp) v(vn) v(bp) v(bn) v(sp) v(sn) v(xsa.track) v(pulse) v(clk) {probe}
quit
.endc
.end
"""

KICK_DECK = """\
* tobrin spur bench, sampler kick at the oscillator output
.include {header}
.include {netlist}
.include {root}/benches/lib/serializer_input.spice
.include {root}/benches/lib/vco_loads.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iref ibias 0 100u
icml vdd ibcml 100u
ibuf vdd ibbuf 100u
issa vdd ibssa 100u
issb vdd ibssb 100u
ipump vdd ibpump 20u

* OSCILLATOR
xcoil p1 p2 p3 p4 o coil
xcore p1 p2 p3 p4 vctrl b0 b1 b2 b3 mode_h mode_l en ibias vcm vdd vss vco_core
xload p1 p2 p3 p4 clk clkb ibcml ibbuf ibssa ibssb outp outn vdd vss vco_loads

* CONTROLS
vmodeh modeh0 0 0
vmodel model0 0 {vdd}
rmodeh modeh0 mode_h 1k
rmodel model0 mode_l 1k
{bits}
ven en0 0 pwl(0 0 0.2n 0 0.4n {vdd})
ren en0 en 1k
vpen pens 0 {vdd}
rpen pens pen 1k
vg0 g0s 0 0
rg0 g0s g0 1k
vg1 g1s 0 {vdd}
rg1 g1s g1 1k
vhold holds 0 0
rhold holds hold 1k
ikick 0 p1 pwl(0 0 3n 0 3.05n 1m 3.1n 0)

* REFERENCE AND SAMPLING PATH
vref refs 0 sin(0 0.4 {f_ref} 0 0 {ref_phase})
rref refs ref 50
xsq ref clk clkb vdd vss ref_squarer
xl1n l1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xl1p l1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xl2n l2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xl2p l2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
cwclk clk vss 20f
cwclkb clkb vss 10f
xpu clk pen pulse vdd vss ss_pulser

* PUMP AT ZERO ERROR
* The sampler's hold nodes stay inside the load cell, so the pump's inputs share
* one divider at the held common mode, as in lock.
xrh1 vdd held vss sky130_fd_pr__res_high_po w=0.35 l=60
xrh2 held vss vss sky130_fd_pr__res_high_po w=0.35 l=36
xch held vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpp held held pulse g0 g1 vctrl ibpump vdd vss ss_pump
xlf vctrl vcm hold vdd vss loop_filter
.ic v(vctrl)={vcm} v(xlf.zero)={vcm}

.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
let vout = v(outp) - v(outn)
let vport = v(p1) - v(p3)
let vsample = v(xload.sap) - v(xload.san)
wrdata {data} vout vport vsample v(vctrl)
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
        tank_l=1 / (omega ** 2 * TANK_C), tank_c=TANK_C - BUFFER_C, tank_r=tank_r,
        drive=osc["port_amplitude"] / 2 / tank_r, f_vco=F_VCO,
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


def oscillator_deck(env):
    """The tuning bench's Kvco deck (low mode, code 8, vctrl steps about vcm), which
    also writes the differential input of core A's sampler."""
    path = tuning.deck(env, "low", "kvco")
    text, count = re.subn(r"^linearize vd vcm_out supply$",
                          "let vs = v(xload.sap) - v(xload.san)\nlinearize vd vcm_out supply vs",
                          path.read_text(), flags=re.M)
    text, more = re.subn(r"^(wrdata \S+ vd vcm_out supply)$", r"\1 vs", text, flags=re.M)
    if count != 1 or more != 1:
        raise SystemExit("spur bench: the tuning bench's Kvco deck no longer has the "
                         "linearize and wrdata lines that this bench extends")
    path.write_text(text)
    return path


def oscillator(table):
    """Kvco, amplitudes (port and sampler input, differential peak) and port common
    mode at mid vctrl, from the oscillator run at this corner."""
    results = tuning.measure(table, "kvco")
    points = dict(zip(tuning.KVCO_STEPS, results))
    kvco = (points[0.2][0] - points[-0.2][0]) / 0.4
    ends = tuning.starts(tuning.schedule("kvco"), "kvco")
    middle = ends[tuning.KVCO_STEPS.index(0.0) + 1]
    sampler = amplitude.swing_pp(table["time"], table["vs"], middle - tuning.MEASURE, middle)
    late = table["time"] > tuning.START
    return {"kvco": kvco, "frequency": points[0.0][0],
            "port_amplitude": points[0.0][1] / 2, "amplitude": sampler / 2,
            "vcm": float(np.mean(table["vcm_out"][late]))}


def kick_deck(env, vcm):
    vdd = float(env["VDD"])
    bits = []
    for bit in range(4):
        bits.append(f"vb{bit} b{bit}0 0 {vdd * ((tuning.KVCO_CODE >> bit) & 1):g}")
        bits.append(f"rb{bit} b{bit}0 b{bit} 1k")
    text = KICK_DECK.format(
        header=env["HEADER"], netlist=env["NETLIST"], root=ROOT, vdd=vdd,
        bits="\n".join(bits), f_ref=F_REF, ref_phase=REF_PHASE, vcm=vcm,
        step=1 / (STEPS_PER_CYCLE * F_VCO), stop=KICK_START + KICK_PERIODS / F_REF,
        data="kick.txt")
    path = Path(env["DIR"]) / "kick.sp"
    path.write_text(text)
    return path


def finish_oscillator(path, process):
    """Finish an oscillator run, retrying once at a 2.5% shorter step if the varactor
    model overflowed.

    The kit's cap_var_lvt stops ngspice now and then with `out of range for cosh` on a
    Newton trial, at no event in the deck, and a slightly different step runs through.
    """
    try:
        return ngspice.finish(path, process, "spur")
    except SystemExit as error:
        if "out of range for cosh" not in str(error):
            raise
    text, count = re.subn(
        r"^tran (\S+) (\S+) 0 (\S+)$",
        lambda match: f"tran {0.975 * float(match[1]):.5g} {match[2]} 0 {0.975 * float(match[3]):.5g}",
        path.read_text(), flags=re.M)
    if count != 1:
        raise SystemExit(f"spur bench: no tran line to retry in {path.name}")
    path.write_text(text)
    ngspice.log("spur", f"{path.name} stopped on the varactor model, retrying at a shorter step")
    return ngspice.finish(path, ngspice.start(path, "spur"), "spur")


def run_each(env, osc, phases, names, load, stop):
    """Detector runs one after another, beside the kick run."""
    tables = []
    for name, phase in zip(names, phases):
        path = deck(env, osc, name, phase, load, stop)
        tables.append(ngspice.finish(path, ngspice.start(path, "spur"), "spur"))
    return tables


def kick(table, f_osc):
    """Largest sideband at 160 or 320 MHz at the output and at core A's ports.

    The core runs free at the Kvco run's code and mid vctrl, near f_osc.
    """
    start, stop = KICK_START, KICK_START + KICK_PERIODS / F_REF
    output = spur.sideband_dbc(table["time"], table["vout"], f_osc, F_REF, start, stop)
    port = spur.sideband_dbc(table["time"], table["vport"], f_osc, F_REF, start, stop)
    carrier = spectrum.tone_frequency(table["time"], table["vout"], f_osc, start, stop)
    sampler = amplitude.swing_pp(table["time"], table["vsample"], start, stop) / 2
    return output, port, carrier, sampler


def main():
    env = ngspice.environment("spur")
    vdd = float(env["VDD"])
    folder = Path(env["DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.prepare(folder)

    # OSCILLATOR GAIN AND AMPLITUDE
    path = oscillator_deck(env)
    osc = oscillator(finish_oscillator(path, ngspice.start(path, "spur")))

    # DETECTOR RUNS
    figures = detector(env, osc, vdd)

    # KICK RUN
    kick_path = kick_deck(env, osc["vcm"])
    (kick_dbc, kick_offset), (port_kick_dbc, _), carrier, kick_sampler = kick(
        finish_oscillator(kick_path, ngspice.start(kick_path, "spur")), osc["frequency"])

    usage = os.times()
    figures = {
        "ref_spur_dbc": spur.spur_dbc(osc["kvco"], figures.pop("ripple"), F_REF),
        "kick_spur_dbc": kick_dbc,
        "kick_offset_mhz": kick_offset / 1e6,
        "port_kick_dbc": port_kick_dbc,
        "kick_carrier_ghz": carrier / 1e9,
        "kick_sampler_amplitude_mv": kick_sampler * 1e3,
        **figures,
        "kvco_mhz_per_v": osc["kvco"] / 1e6,
        "osc_amplitude_mv": osc["amplitude"] * 1e3,
        "osc_port_amplitude_mv": osc["port_amplitude"] * 1e3,
        "osc_vcm_mv": osc["vcm"] * 1e3,
        "cpu_s": usage.user + usage.system + usage.children_user + usage.children_system,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def detector(env, osc, vdd):
    """Lock point, gain and ripple of the detector and pump, with the ideal tank."""
    degrees_per_second = 360 * F_VCO

    # FIND THE LOCK POINT
    # Two drive phases a quarter cycle apart give the held sine's amplitude and phase.
    # The loop locks where the held value crosses zero and falls as the oscillator
    # moves ahead, that is where it rises with the timing error.
    tables = run_each(env, osc, (0.0, 90.0), ("find_0", "find_90"), GAIN_LOAD, FIND_STOP)
    in_phase, quadrature = (held(table, vdd, FIND_WINDOW) for table in tables)
    lock_phase = (180.0 - math.degrees(math.atan2(in_phase, quadrature))) % 360.0

    # GAIN RUNS
    step = PROBE_PS * 1e-12 * degrees_per_second
    tables = run_each(env, osc, (lock_phase + step, lock_phase - step),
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
    sampler_input = table["v(bp)"] - table["v(bn)"]
    skew = np.mean(spur.timing_errors(table["time"], sampler_input, edges))
    port_skew = np.mean(spur.timing_errors(table["time"], table["v(vp)"] - table["v(vn)"], edges))
    sampler = amplitude.swing_pp(table["time"], sampler_input, start_time, stop_time) / 2
    _, common = loop.held_voltages(table["time"], (table["v(sp)"] + table["v(sn)"]) / 2,
                                   table["v(clk)"], vdd / 2, start_time, stop_time)
    drift = table["v(vctrl)"][-1] - np.interp(start_time, table["time"], table["v(vctrl)"])

    return {
        "ripple": ripple,
        "vripple_uv": ripple * 1e6,
        "det_gain_ua_per_ps": gain * 1e-6,
        "loop_gm_us": gain / (2 * math.pi * F_VCO * sampler * tp) * 1e6,
        "offset_ua": offset * 1e6,
        "offset_ps": (lock_error - zero_held) * 1e12,
        "sampler_amplitude_mv": sampler * 1e3,
        "held_gain": held_slope / (2 * math.pi * F_VCO * sampler),
        "held_cm_mv": float(np.mean(common)) * 1e3,
        "lock_held_mv": held(table, vdd, SPUR_WINDOW) * 1e3,
        "sampling_skew_ps": skew * 1e12,
        "buffer_delay_ps": (skew - port_skew) * 1e12,
        "vctrl_drift_mv": drift * 1e3,
        "tp_over_tref": tp,
    }


if __name__ == "__main__":
    main()
