#!/usr/bin/env python3
"""Random jitter and supply-ripple jitter of the locked loop, estimated from simulated sensitivities.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate: the oscillator's impulse sensitivity from charge kicks in one transient,
device noise from .noise at bias points, and the loop's shaping from model/loop_design.py with
the detector gain, Kvco and filter measured at the same corner.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop as loop_bench  # noqa: E402
import model as model_bench  # noqa: E402  benches/model.py
from model import loop_design  # noqa: E402
from tobrin_meas import edges, model_fit, netlist, ngspice, noise, plots, waves  # noqa: E402

BENCH = "noise"

F_REF = loop_bench.F_REF
T_REF = 1 / F_REF
RATIO = 30
F_VCO = RATIO * F_REF
T_VCO = 1 / F_VCO

# JITTER BAND AND SOURCES
F_LOW, F_HIGH = 10e3, 20e6
OFFSETS = np.logspace(3, 8, 251)
REFERENCE_FLOOR_DBC = -150.0  # crystal-derived sine at 160 MHz, named in the datasheet
PULSE_DUTY = 0.45  # Tp / T_ref of the pulser
RIPPLE_PEAK = 20e-3
RIPPLE_HZ = 1e6

# CHARGE KICKS
# 12 kicks, 2 5/12 cycles apart, so successive kicks step 5/12 of a cycle and cover it evenly.
# Each kick is a 6 ps trapezoid of 2 mA from p3 into p1 (10 fC, about 1% of the tank's charge
# swing), small enough to stay linear and large enough to read above the step error. By START the
# frequency is within 1 MHz of where it settles, and the kicks follow PRE later.
START = 2e-9
KICKS = 12
KICK_SPACING = (2 + 5 / 12) * T_VCO
KICK_CURRENT = 2e-3
KICK_RAMP = 1e-12
KICK_TOP = 4e-12
KICK_CHARGE = KICK_CURRENT * (KICK_TOP + KICK_RAMP)
SETTLE = T_VCO  # crossings left out after each kick
PRE = 4 * T_VCO
BIAS_POINTS = 8

# PUSHING AND TAIL SENSITIVITY
# Two more starts of the same deck, one with the tails' gate 5 mV up and one with the supply 50 mV
# up, are read against the kick run over the same nanosecond, the last before START. Each start
# begins at its own operating point, where every slow node sits where it settles, and the start's
# own drift is the same in all three and drops out of the differences. vvar is held at the kick
# run's operating point by a source, so the gate step moves the tails alone, and the varactor bias
# path is added from its own transfer in the bias deck. The gate is held from vdd, so it follows
# the supply step as its diode does. A step applied during a run instead reads the sensitivities
# unsettled: the varactor gates follow the ports' common mode through their 13 kOhm and relax with
# 4 to 6 ns, and at slow the frequency after a gate step fell by a fifth from 1-2 ns to 8-9 ns.
MEASURE = 1e-9
SUPPLY_STEP = 0.05
GATE_STEP = 5e-3
HOLD_F = 1e-9

# NOISE DECKS
# The ports are held at their values at a point of the cycle through 1 H, which is open at every
# analysed frequency, and the coil is joined through 1 F. The core's noise at a point is read from
# one linear sweep from 100 kHz to the carrier in 48 steps, so one operating point gives the
# flicker level at 100 kHz, the white level at 100 MHz (the first step) and the carrier.
FORCE_H = 1.0
JOIN_F = 1.0
F_FLICKER = 100e3
CORE_STEPS = 48
CORE_KINDS = ("carrier", "mid", "flicker")

CORE_NOISE = """\
* tobrin noise bench, core noise at points of the cycle
.include {header}
.include {netlist}
.include {lib}/serializer_input.spice
.include {lib}/vco_loads.spice

vdd vdd 0 {vdd}
xbias vdd ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd 0 bias
* The core's own bias current comes from a noiseless source, because the bias noise is
* counted once, in the bias deck.
vbias_end ib_vco 0 {v_ibias}
ibias ibias 0 {i_bias}
{core}
xload p1 p2 p3 p4 vdd 0 ib_cml ib_buf ib_ssa ib_ssb outp outn vdd 0 vco_loads
vvctrl vctrl 0 {vctrl}

* COIL THROUGH DC BLOCKS
xcoil c1 c2 c3 c4 o coil
ro o 0 1g
cjoin1 p1 c1 {join}
cjoin2 p2 c2 {join}
cjoin3 p3 c3 {join}
cjoin4 p4 c4 {join}

* PORTS HELD AT THE POINT OF THE CYCLE
lforce1 p1 f1 {force}
lforce2 p2 f2 {force}
lforce3 p3 f3 {force}
lforce4 p4 f4 {force}
vport1 f1 0 {v1}
vport2 f2 0 {v2}
vport3 f3 0 {v3}
vport4 f4 0 {v4}
itest p3 p1 dc 0 ac 1

.options method=trap noopiter
.control
set wr_vecnames
set wr_singlescale
{points}
quit
.endc
.end
"""

CORE_POINT = """\
alter vport1 dc={v1:.5f}
alter vport2 dc={v2:.5f}
alter vport3 dc={v3:.5f}
alter vport4 dc={v4:.5f}
noise v(p1,p3) itest lin {count} {f_flicker:g} {f0:.6g}
setplot noise{plot}
wrdata {data} inoise_spectrum"""

PATHS = """\
* tobrin noise bench, reference path, detector, pump and bias
.include {header}
.include {netlist}

vdd vdd 0 dc {vdd} ac 0
xbias vdd ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd 0 bias

vspare_vco ib_vco 0 {half}

* REFERENCE AND SQUARER
vref ref_src 0 dc 0 ac 1
rref ref_src ref_in 50
xsquarer ref_in refclk refclkb vdd 0 ref_squarer
cwire_refclk refclk 0 30f  $ wire estimate, as the top
cwire_refclkb refclkb 0 20f  $ wire estimate, as the top

* ISOLATION BUFFER AND SAMPLER, TRACKING
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}
xssa inp inn sap san ib_ssa vdd 0 ss_buffer
xsampler sap san clk clkb sp sn vdd 0 ss_sampler
vclk clk 0 {vdd}
vclkb clkb 0 0
cwire_sap sap 0 5f  $ wire estimate, as the top
cwire_san san 0 5f  $ wire estimate, as the top
cwire_sp sp 0 5f  $ wire estimate, as the top
cwire_sn sn 0 5f  $ wire estimate, as the top

* PUMP, PULSE OPEN
* Its inputs take the sampler's DC level through 1 H and sit on 1 F, so the sampler's noise
* is not counted twice.
lhold_p sp pump_p {force}
lhold_n sn pump_n {force}
chold_p pump_p 0 {join}
chold_n pump_n 0 {join}
xpump pump_p pump_n vdd {g0} {g1} pump_out ib_pump vdd 0 ss_pump
vsense_pump pump_out pump_vctrl 0
vpump_vctrl pump_vctrl 0 {vctrl}
hsense_pump sense_pump 0 vsense_pump 1

.options method=trap
.control
set wr_vecnames
set wr_singlescale
noise v(xsquarer.a1) vref dec 10 1k 50g
setplot noise1
let s = onoise_spectrum
let g = onoise_spectrum / inoise_spectrum
wrdata {data_squarer} s g
noise v(sp,sn) vinp dec 10 1k 50g
setplot noise3
let s = onoise_spectrum
wrdata {data_held} s
noise v(sense_pump) vref dec 10 1k 1g
setplot noise5
let s = onoise_spectrum
wrdata {data_pump} s
alter @vref[acmag] = 0
alter @vinp[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 {f_ripple:g} {f_ripple:g}
let g = mag(v(sense_pump))
wrdata {data_supply} g
quit
.endc
.end
"""


BIAS = """\
* tobrin noise bench, bias noise through the cores' own bias network
.include {header}
.include {netlist}
.include {lib}/serializer_input.spice
.include {lib}/vco_loads.spice

vdd vdd 0 dc {vdd} ac 0
xbias vdd ib_out ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd 0 bias
vsense_bias ib_out ib_vco 0
iprobe 0 ib_vco dc 0 ac 0
{core}
xload p1 p2 p3 p4 vdd 0 ib_cml ib_buf ib_ssa ib_ssb outp outn vdd 0 vco_loads
vvctrl vctrl 0 {vctrl}

* COIL THROUGH DC BLOCKS
xcoil c1 c2 c3 c4 o coil
ro o 0 1g
cjoin1 p1 c1 {join}
cjoin2 p2 c2 {join}
cjoin3 p3 c3 {join}
cjoin4 p4 c4 {join}

* PORTS HELD AT THE POINT OF THE CYCLE
lforce1 p1 f1 {force}
lforce2 p2 f2 {force}
lforce3 p3 f3 {force}
lforce4 p4 f4 {force}
vport1 f1 0 {v1}
vport2 f2 0 {v2}
vport3 f3 0 {v3}
vport4 f4 0 {v4}

* FREQUENCY, MHz AS VOLTS
* The tails' gate through the tail sensitivity measured with vvar held, and the varactor bias
* through -Kvco, because the varactors see vvar - vctrl.
btail f_tail 0 v={k_gate:.6g}*v({gate})
bvar f_var 0 v={k_var:.6g}*v({vvar})
bfrequency f_all 0 v=v(f_tail)+v(f_var)

.options noopiter
.control
set wr_vecnames
set wr_singlescale
op
let bias_current = i(vsense_bias)
let bias_voltage = v(ib_vco)
wrdata {data_op} bias_current bias_voltage
{points}
alter iprobe acmag=1
ac lin 1 {f_low:g} {f_low:g}
let gate_ohms = real(v({gate}))
let vvar_ohms = real(v({vvar}))
wrdata {data_transfer} gate_ohms vvar_ohms
alter iprobe acmag=0
alter vdd acmag=1
ac lin 1 {f_ripple:g} {f_ripple:g}
let vvar_supply = real(v({vvar}))
wrdata {data_supply} vvar_supply
quit
.endc
.end
"""

BIAS_POINT = """\
alter vport1 dc={v1:.5f}
alter vport2 dc={v2:.5f}
alter vport3 dc={v3:.5f}
alter vport4 dc={v4:.5f}
noise v(f_all) vdd dec 10 1k 100meg
setplot noise{plot}
let s = onoise_spectrum
wrdata {data} s"""

BIAS_PART = """\
noise v(f_{kind}) vdd dec 10 1k 100meg
setplot noise{plot}
let s = onoise_spectrum
wrdata {data} s"""

# OSCILLATOR RUN
def kick_timing():
    kick_start = START + PRE
    kicks = kick_start + KICK_SPACING * np.arange(KICKS)
    kicks_end = kicks[-1] + 4 * T_VCO
    return dict(kicks=kicks + KICK_RAMP + KICK_TOP / 2, kick_times=kicks, kick_start=kick_start,
                kicks_end=kicks_end, stop=kicks_end)


def isf_deck(runner, band):
    """The oscillator with its loads at the band's code and vctrl (held against ground, as the loop
    filter holds it, so the pushing includes the ports' common mode), with charge kicks, and vvar
    and the tails' gate held on 1 nF."""
    timing = kick_timing()
    points = ["0 0"]
    for kick in timing["kick_times"]:
        points += [f"{kick:.6e} 0", f"{kick + KICK_RAMP:.6e} {KICK_CURRENT:g}",
                   f"{kick + KICK_RAMP + KICK_TOP:.6e} {KICK_CURRENT:g}",
                   f"{kick + 2 * KICK_RAMP + KICK_TOP:.6e} 0"]
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    gate, vvar = held_nodes(runner)
    extra = "\n".join([
        "* CHARGE KICKS", "icharge p3 p1 pwl(" + "\n+ ".join(lines) + ")",
        "* VARACTOR BIAS AND TAILS' GATE HELD", f"chold {vvar} 0 {HOLD_F:g}", f"cgate vdd {gate} {HOLD_F:g}"])
    saves = {"v1": "v(p1)", "v2": "v(p2)", "v3": "v(p3)", "v4": "v(p4)", "gate": f"v({gate})", "vvar": f"v({vvar})"}
    text = oscillator_text(runner, band, "charge kicks", extra, None, timing["stop"], saves)
    return text, timing, gate, vvar


def held_nodes(runner):
    """The deck's names of the tails' gate and of the varactor bias."""
    nets = model_bench.core_nets(runner)
    gate = netlist.hierarchical(netlist.gate_node(Path(runner.env["NETLIST"]), "xmtail"), nets, "xcore")
    _, vvar = model_bench.varactor_nodes(runner)
    return gate, vvar


def oscillator_text(runner, band, title, extra, supply, stop, saves):
    """The model bench's oscillator deck at the band, keeping ngspice's own time points, because
    crossings read from them are steadier than after linearize."""
    text, _ = model_bench.oscillator_deck(
        runner, title, band["mode"], [(band["bank"], 0.0)], vctrl_source=f"vvctrl vsource 0 {band['vctrl']:.5f}",
        extra=extra, supply=supply, stop=stop, first=START, saves=saves)
    return re.sub(r"^linearize .*\n", "", text, flags=re.M)


def step_deck(runner, band, kind, kicked, gate, vvar):
    """A start with the tails' gate or the supply stepped, vvar and the gate held by sources at the
    kick run's operating point, up to START."""
    vdd = runner.vdd
    source_gate = vdd - float(kicked["gate"][0]) - (GATE_STEP if kind == "gate" else 0.0)
    extra = "\n".join([
        "* VARACTOR BIAS AND TAILS' GATE HELD", f"vhold_var {vvar} 0 dc {float(kicked['vvar'][0]):.6f}",
        f"vhold_gate vdd {gate} dc {source_gate:.6f}"])
    supply = f"{vdd + SUPPLY_STEP:g}" if kind == "supply" else None
    return oscillator_text(runner, band, f"{kind} step", extra, supply, START, {"gate": f"v({gate})"})


def isf_measure(result, timing):
    t, vd = result["time"], result["vd"]
    if t[-1] < 0.999 * timing["stop"]:
        raise ValueError("ngspice stopped early in the charge kick run")
    inside = (t >= timing["kick_start"] - PRE) & (t <= timing["kicks_end"])
    phases, shifts = noise.kick_phase_shifts(t[inside], vd[inside], timing["kicks"], SETTLE, guard=0.1 * T_VCO)
    sensitivity = noise.fourier_fit(phases, shifts / KICK_CHARGE, order=4)
    fit = noise.fourier_eval(sensitivity, phases)
    residual = float(np.sqrt(np.mean((fit - shifts / KICK_CHARGE) ** 2)))

    # Port voltages at points of one cycle before the first kick
    rising = edges.crossings(t, vd, 0.0, "rise", timing["kick_start"] - PRE + SETTLE, timing["kick_start"])
    period = float(np.median(np.diff(rising)))
    times = rising[-2] + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    ports = [np.interp(times, t, result[f"v{index}"]) for index in range(1, 5)]
    late = (t >= timing["kick_start"] - PRE) & (t <= timing["kick_start"])
    return dict(
        phases=phases, shifts=shifts, sensitivity=sensitivity, residual=residual, frequency=1 / period,
        point_phases=2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS, ports=np.array(ports).T,
        vcm=float(np.mean(result["vcm_out"][late])), vctrl=float(np.mean(result["vctrl_out"][late])))


def step_sensitivities(kicked, gated, supplied):
    """Pushing with vvar held (Hz/V) and the tail sensitivity with vvar held (Hz per V on the tails'
    gate), from the kick run and the two stepped starts over the same window."""
    start, stop = START - MEASURE, START
    frequencies, gates = [], []
    for name, result in (("kick", kicked), ("gate step", gated), ("supply step", supplied)):
        t = result["time"]
        if t[-1] < stop * 0.999:
            raise ValueError(f"ngspice stopped early in the {name} run")
        frequencies.append(noise.fitted_frequency(t, result["vd"], start, stop))
        inside = (t >= start) & (t <= stop)
        gates.append(float(np.mean(result["gate"][inside])))
    f_base, f_gate, f_supply = frequencies
    return noise.step_sensitivities(f_base, f_supply, f_gate, SUPPLY_STEP, gates[1] - gates[0], GATE_STEP,
                                    separate=True)


# NOISE DECKS
def paths_deck(runner, band):
    pins = loop_bench.pin_levels(band)
    text = PATHS.format(**{**runner.common(), "data": None}, half=f"{runner.vdd / 2:g}",
                        vcm=f"{band['vcm']:.5f}", vctrl=f"{band['vctrl']:.5f}", g0=pins["g0"], g1=pins["g1"],
                        force=FORCE_H, join=JOIN_F, f_ripple=RIPPLE_HZ,
                        data_squarer="{squarer}", data_held="{held}", data_pump="{pump}", data_supply="{supply}")
    return text


def held_core_line(runner, band, ibias):
    bank_pins, mode_pins = loop_bench.core_pins(band)
    nets = model_bench.core_nets(runner, bank_nets=bank_pins.split(), mode_nets=mode_pins.split())
    nets["ibias"] = ibias
    return netlist.instance_line(Path(runner.env["NETLIST"]), "vco_core", "xcore", nets)


def bias_deck(runner, band, isf, steps, gate, vvar):
    """.noise of the frequency that the bias network gives, through the tails' gate and vvar, with
    the ports held at each point of the cycle."""
    # The first point runs last, so the two paths apart follow at it. Every .noise run makes two
    # plots, and the spectrum is the first of them.
    points = []
    order = list(range(1, BIAS_POINTS)) + [0]
    for position, index in enumerate(order):
        voltages = isf["ports"][index]
        points.append(BIAS_POINT.format(**dict(zip(("v1", "v2", "v3", "v4"), voltages)), plot=2 * position + 1,
                                        data=f"bias_{index}_all.txt"))
    for number, kind in enumerate(("tail", "var")):
        points.append(BIAS_PART.format(kind=kind, plot=2 * (BIAS_POINTS + number) + 1, data=f"bias_{kind}.txt"))
    first = isf["ports"][0]
    return BIAS.format(
        **{**runner.common(), "data": None}, core=held_core_line(runner, band, "ib_vco"),
        vctrl=f"{isf['vctrl']:.5f}", join=JOIN_F, force=FORCE_H,
        v1=f"{first[0]:.5f}", v2=f"{first[1]:.5f}", v3=f"{first[2]:.5f}", v4=f"{first[3]:.5f}",
        k_gate=steps["gate_gain"] / 1e6, k_var=-band["kvco"] / 1e6, gate=gate, vvar=vvar,
        points="\n".join(points), f_low=F_LOW, f_ripple=RIPPLE_HZ,
        data_op="bias_op.txt", data_transfer="bias_transfer.txt", data_supply="bias_supply.txt")


def core_deck(runner, band, isf, bias):
    points = []
    for index, voltages in enumerate(isf["ports"]):
        points.append(CORE_POINT.format(**dict(zip(("v1", "v2", "v3", "v4"), voltages)), f0=isf["frequency"],
                                        count=CORE_STEPS + 1, f_flicker=F_FLICKER, plot=2 * index + 1,
                                        data=f"core_{index}.txt"))
    first = isf["ports"][0]
    return CORE_NOISE.format(
        **{**runner.common(), "data": None}, v_ibias=f"{bias['voltage']:.5f}", i_bias=f"{bias['current']:.6g}",
        core=held_core_line(runner, band, "ibias"), vctrl=f"{isf['vctrl']:.5f}", join=JOIN_F, force=FORCE_H,
        v1=f"{first[0]:.5f}", v2=f"{first[1]:.5f}", v3=f"{first[2]:.5f}", v4=f"{first[3]:.5f}",
        points="\n".join(points))


def core_levels(table, f0):
    """Noise current densities (A^2/Hz) at the carrier, 100 MHz and 100 kHz from one core sweep."""
    frequency, values = spectrum(table, "inoise_spectrum")
    expected = np.linspace(F_FLICKER, f0, CORE_STEPS + 1)
    if frequency.size != expected.size or not np.allclose(frequency, expected, rtol=1e-4):
        raise ValueError("the core noise sweep does not hold its frequencies")
    return dict(carrier=float(values[-1]) ** 2, mid=float(values[1]) ** 2, flicker=float(values[0]) ** 2)


def spectrum(result, name="s"):
    frequency = result["frequency"]
    values = result[name]
    if frequency.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"noise spectrum {name} is missing or not finite")
    return frequency, values


# BUDGET
def budget(band, sweep, lf, isf, core, paths, bias, temperature_k):
    """Output phase noise S_phi(f) (rad^2/Hz) of each source in the locked loop."""
    gains = loop_design.LoopGains.from_detector(abs(sweep["detector"]), band["kvco"], F_REF, RATIO)
    loop_filter = loop_design.Filter(lf["r"], lf["c1"], lf["c2"])
    gain = loop_design.open_loop(OFFSETS, gains, loop_filter)
    error = np.abs(1 / (1 + gain)) ** 2
    follow = np.abs(gain / (1 + gain)) ** 2
    to_phase = (2 * math.pi * F_VCO) ** 2

    # Oscillator. The kicks give the phase step per coulomb, which is Gamma / q_max, so q_max is
    # never set apart: it is the tank's charge swing as the kicks see it. The sources are the
    # differential noise current at p1-p3 from .noise with the ports held at eight points of the
    # cycle, each weighted by the sensitivity at its point.
    white = noise.interpolate_cyclic(isf["point_phases"], core["carrier"])
    free_running = noise.oscillator_phase_noise(OFFSETS, isf["sensitivity"], white, core["corner"])
    parts = {"oscillator": 2 * free_running * error}

    # Reference, its phase multiplied by N in band
    parts["reference path"] = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10) * RATIO**2 * follow

    # Squarer. Its first stage sets the noise, so that stage's output noise over its slope at the
    # reference crossing stands for the whole cell.
    f_sq, s_sq = spectrum(paths["squarer"])
    slope = float(np.interp(F_REF, f_sq, paths["squarer"]["g"])) * 2 * math.pi * F_REF * loop_bench.REF_AMPLITUDE
    squarer = noise.sampled_density(f_sq, s_sq**2 / slope**2, F_REF, OFFSETS)
    parts["reference path"] = parts["reference path"] + to_phase * squarer * follow

    # Buffer and sampler, held noise over the held slope, read once a reference period
    f_held, s_held = spectrum(paths["held"])
    held = noise.sampled_density(f_held, s_held**2 / sweep["held_slope"] ** 2, F_REF, OFFSETS)
    # Pump, current noise while the pulse is open over the detector gain
    f_pump, s_pump = spectrum(paths["pump"])
    pump = PULSE_DUTY * np.interp(OFFSETS, f_pump, s_pump**2) / sweep["detector"] ** 2
    parts["sampler and pump"] = to_phase * (held + pump) * follow

    # Filter resistor at vctrl, through the oscillator's integration
    vctrl = noise.resistor_to_vctrl(OFFSETS, lf["r"], lf["c1"], lf["c2"], temperature_k)
    parts["filter"] = vctrl * (band["kvco"] / OFFSETS) ** 2 * error

    # Bias network, as frequency noise through the tails' gate and vvar
    parts["bias"] = bias_density(bias["all"], OFFSETS) * error
    return parts, free_running, gains, loop_filter


def bias_density(tables, offsets):
    """Free-running phase noise density (rad^2/Hz) of the frequency noise in tables (MHz as volts),
    averaged over the points of the cycle."""
    densities = []
    for table in tables:
        frequency, values = spectrum(table)
        densities.append(noise.frequency_to_phase(frequency, (values * 1e6) ** 2, offsets))
    return np.mean(densities, axis=0)


def ripple(pushing, paths, sweep, gains, loop_filter):
    gain = complex(loop_design.open_loop(RIPPLE_HZ, gains, loop_filter))
    error_gain = abs(1 / (1 + gain))
    pump_current = PULSE_DUTY * float(paths["supply"]["g"][0]) * RIPPLE_PEAK
    pump_seconds = pump_current / sweep["detector"] * abs(gain / (1 + gain))
    return noise.ripple_jitter(pushing, RIPPLE_PEAK, RIPPLE_HZ, F_VCO, error_gain, pump_seconds), pump_seconds


def plot(path, parts, free_running, total_ssb, title):
    figure, axis = plots.new_figure()
    for name, density in parts.items():
        axis.semilogx(OFFSETS, noise.dbc(density / 2), linewidth=1.0, label=name)
    axis.semilogx(OFFSETS, noise.dbc(total_ssb), color="black", linewidth=1.6, label="total")
    axis.semilogx(OFFSETS, noise.dbc(free_running), color="grey", linestyle="--", linewidth=1.0,
                  label="oscillator, free-running")
    axis.axvspan(F_LOW, F_HIGH, color="tab:green", alpha=0.08)
    axis.set_ylim(-180, -60)
    axis.set_xlabel("offset from 4.8 GHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(title)
    axis.legend(fontsize=8, loc="upper right")
    plots.save_png(path, figure)


def start(directory, name, text):
    path = directory / f"{name}.sp"
    path.write_text(text)
    return path, ngspice.start(path, BENCH)


def finish(run, tables):
    """Tables of a .noise or .ac deck. At fast the varactor model overflows on trials inside the
    dynamic gmin stepping of these decks' operating points, which then complete, so a log whose
    only errors are such overflows is kept."""
    try:
        return ngspice.finish(*run, BENCH, tables)
    except SystemExit as error:
        if "out of range for cosh" not in str(error):
            raise
        path = Path(run[0])
        if not gmin_overflows_only(path.with_suffix(".log").read_text(errors="replace")):
            raise
    ngspice.log(BENCH, f"{path.name}: the varactor model overflowed inside gmin stepping only")
    return [waves.read_table(path.parent / name) for name in tables]


gmin_overflows_only = ngspice.gmin_overflows_only


def main():
    env = ngspice.environment(BENCH)
    temperature_k = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    runner = loop_bench.Runner(env)
    directory = runner.dir

    # BAND AND LOOP GAINS AT THE CORNER
    # The model bench's tuning fit, with Kvco read on the settled varactor bias, gives the code that
    # lands nearest vcm at 4.8 GHz, its vctrl and Kvco there.
    tunings, vcm, _, port_amplitude, _ = model_bench.fit_modes(runner, top=False)
    landing = model_fit.landings(tunings, F_VCO)
    code = min((key for key in landing if landing[key] is not None), key=lambda key: abs(landing[key]))
    mode, bank = divmod(code, 16)
    band = model_bench.band(mode, bank, vcm, landing[code], cm=vcm, port_amplitude=port_amplitude,
                            kvco=tunings[mode].kvco(bank, landing[code]))
    band["c_varactor"] = loop_bench.varactor_load(runner, band)
    lf = loop_bench.measured_filter(runner, band["vctrl"])
    lf["c2"] += band["c_varactor"]
    sweep = model_bench.detector_gain(runner, band)
    ngspice.log(BENCH, f"code {code}, vctrl {band['vctrl']:.4f} V, Kvco {band['kvco'] / 1e6:.1f} MHz/V, "
                f"detector {sweep['detector'] * 1e-6:.4f} uA/ps, {runner.cpu:.0f} s of CPU so far")
    cpu_band = ngspice.children_cpu()

    # OSCILLATOR SENSITIVITIES
    text, timing, gate, vvar = isf_deck(runner, band)
    kicked = model_bench.run_retrying(runner, "kicks", text)
    isf = isf_measure(kicked, timing)
    stepped = {kind: model_bench.run_retrying(runner, f"{kind}_step", step_deck(runner, band, kind, kicked, gate, vvar))
               for kind in ("gate", "supply")}
    steps = step_sensitivities(kicked, stepped["gate"], stepped["supply"])
    peak = np.max(np.abs(isf["shifts"])) / KICK_CHARGE
    ngspice.log(BENCH, f"{KICKS} kicks, Fourier fit residual {isf['residual'] / peak:.1%} of the peak sensitivity, "
                f"{isf['frequency'] / 1e9:.4f} GHz")
    cpu_oscillator = ngspice.children_cpu() - cpu_band

    # DEVICE NOISE
    names = ("squarer", "held", "pump", "supply")
    text = paths_deck(runner, band).format(**{name: f"paths_{name}.txt" for name in names})
    paths = dict(zip(names, finish(start(directory, "paths", text), [f"paths_{name}.txt" for name in names])))

    files = ["bias_op.txt", "bias_transfer.txt", "bias_supply.txt"]
    files += [f"bias_{index}_all.txt" for index in range(BIAS_POINTS)] + ["bias_tail.txt", "bias_var.txt"]
    tables = finish(start(directory, "bias", bias_deck(runner, band, isf, steps, gate, vvar)), files)
    operating, transfer, supply = tables[:3]
    bias_tables = dict(all=tables[3:3 + BIAS_POINTS], tail=tables[-2:-1], var=tables[-1:])
    bias_point = dict(current=abs(float(operating["bias_current"][0])), voltage=float(operating["bias_voltage"][0]))

    files = [f"core_{index}.txt" for index in range(BIAS_POINTS)]
    tables = finish(start(directory, "core", core_deck(runner, band, isf, bias_point)), files)
    core = {kind: np.zeros(BIAS_POINTS) for kind in CORE_KINDS}
    for index, table in enumerate(tables):
        for kind, density in core_levels(table, isf["frequency"]).items():
            core[kind][index] = density
    # The device 1/f corner is where the excess at 100 kHz over the 100 MHz level, falling as 1/f,
    # meets that level, taken over the whole cycle.
    core["corner"] = F_FLICKER * max(float(np.mean(core["flicker"] - core["mid"])), 0.0) / float(np.mean(core["mid"]))

    # SENSITIVITIES WITH vvar HELD, AND ITS OWN PATH
    # Per ampere more into the mirror, which the probe's injected current takes away.
    tail_per_amp = -steps["gate_gain"] * float(transfer["gate_ohms"][0])
    vvar_per_amp = band["kvco"] * float(transfer["vvar_ohms"][0])
    pushing = steps["pushing_held"] - band["kvco"] * float(supply["vvar_supply"][0])
    ngspice.log(BENCH, f"pushing {pushing / 1e6:.1f} MHz/V ({steps['pushing_held'] / 1e6:.1f} with vvar held), "
                f"tail {tail_per_amp / 1e12:.3f} MHz/uA with vvar held, vvar path {vvar_per_amp / 1e12:.3f} MHz/uA, "
                f"core bias {bias_point['current'] * 1e6:.1f} uA")

    # BUDGET
    parts, free_running, gains, loop_filter = budget(band, sweep, lf, isf, core, paths, bias_tables, temperature_k)
    jitter = {name: noise.integrated_jitter(OFFSETS, density / 2, F_VCO, F_LOW, F_HIGH)
              for name, density in parts.items()}
    error = np.abs(1 / (1 + loop_design.open_loop(OFFSETS, gains, loop_filter))) ** 2
    bias_paths = {kind: noise.integrated_jitter(OFFSETS, bias_density(bias_tables[kind], OFFSETS) * error / 2,
                                                F_VCO, F_LOW, F_HIGH) for kind in ("tail", "var")}
    total_ssb = sum(parts.values()) / 2
    ripple_seconds, pump_seconds = ripple(pushing, paths, sweep, gains, loop_filter)
    h_rms, h_mean = noise.rms_and_mean(isf["sensitivity"])

    figures = {
        "jitter_ps": noise.integrated_jitter(OFFSETS, total_ssb, F_VCO, F_LOW, F_HIGH) * 1e12,
        "ripple_jitter_ps": ripple_seconds * 1e12,
        "oscillator_ps": jitter["oscillator"] * 1e12,
        "reference_path_ps": jitter["reference path"] * 1e12,
        "sampler_pump_ps": jitter["sampler and pump"] * 1e12,
        "filter_ps": jitter["filter"] * 1e12,
        "bias_jitter_ps": jitter["bias"] * 1e12,
        "bias_supply_ps": jitter["bias"] * 1e12,
        "bias_tail_ps": bias_paths["tail"] * 1e12,
        "bias_vvar_ps": bias_paths["var"] * 1e12,
        "parts_rss_ps": noise.total(jitter) * 1e12,
        "vco_pn_1mhz_dbc": float(noise.dbc(np.interp(1e6, OFFSETS, free_running))),
        "locked_pn_1mhz_dbc": float(noise.dbc(np.interp(1e6, OFFSETS, total_ssb))),
        "isf_dc_over_rms": h_mean / h_rms,
        "pushing_mhz_per_v": pushing / 1e6,
        "pushing_held_mhz_per_v": steps["pushing_held"] / 1e6,
        "tail_mhz_per_ua": tail_per_amp / 1e12,
        "vvar_path_mhz_per_ua": vvar_per_amp / 1e12,
        "tail_gate_mhz_per_mv": steps["gate_gain"] / 1e9,
        "ripple_pump_ps": pump_seconds * 1e12,
        "code": code,
        "vctrl_v": band["vctrl"],
        "kvco_mhz_per_v": band["kvco"] / 1e6,
        "detector_ua_per_ps": sweep["detector"] * 1e-6,
        "held_slope_mv_per_ps": sweep["held_slope"] * 1e-9,
        "bandwidth_mhz": loop_design.closed_loop_bandwidth_hz(gains, loop_filter) / 1e6,
        "cpu_s": ngspice.children_cpu(),
        "cpu_band_s": cpu_band,
        "cpu_oscillator_s": cpu_oscillator,
        "cpu_noise_decks_s": ngspice.children_cpu() - cpu_band - cpu_oscillator,
    }
    corner, netlist_kind, tag = plots.run_label(os.environ, loop_bench.CORNERS)
    title = f"Phase noise at {corner}, estimate from .noise and kick sensitivities ({netlist_kind})"
    if tag == "slow":
        plot(ROOT / "doc" / "plots" / "phase_noise_slow.png", parts, free_running, total_ssb, title)
    plot(directory / f"phase_noise_{tag}.png", parts, free_running, total_ssb, title)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"{BENCH} bench failed: {error}")
