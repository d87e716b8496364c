#!/usr/bin/env python3
"""Closed sub-sampling loop on transistors, started at the corner's own code and vctrl with a phase error."""

import argparse
import math
import resource
from pathlib import Path

import numpy as np

from tobrin_meas import edges, loop, ngspice, plots, power, waves
from tobrin_meas.amplitude import swing_pp

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "benches" / "lib"
BENCH = "loop"

F_REF = 160e6
T_REF = 1 / F_REF
F_VCO = 30 * F_REF
STEP = 1 / (50 * F_VCO)
LOGIC_MW = 0.5  # control logic estimate until it is synthesised
GAIN = "10"  # pump gain code g1 g0, the register default
REF_AMPLITUDE = 0.4  # crystal-derived sine, V peak at the source
# The squarer's input coupling leads the source by about 0.6 deg. Starting the sine at that
# phase puts its operating point on the settled bias, so the sampling edge does not drift
# over the coupling's 85 ns time constant.
REF_PHASE = -0.62
CYCLES = 10
START_ERROR = 30e-12
EDGE = 200e-12
# After hand-over the helper leaves the divider edge near the middle of the PFD's window, which
# sits about 0.93 ns after the reference edge (fll bench, typical; the corners move it by about
# a quarter, well inside the +-1 ns wide window). Elsewhere the PFD reports every cycle, and the
# switched-off helper pump's feedthrough charge then pulls the sampling loop off its lock point.
DIVIDER_OFFSET = 0.93e-9

# OPEN-LOOP RUNS
# The oscillator with its loads, as in the tuning bench: 12 ns for start-up and the varactor
# bias, 2.5 ns a bank code and 5 ns a vctrl step (the varactor gates settle through 4 ns).
START = 12e-9
CODE_DWELL = 2.5e-9
VCTRL_DWELL = 5e-9
MEASURE = 1.5e-9
BANK_CODES = (0, 15)
VCTRL_STEPS = (-0.1, 0.0, 0.1)

# DETECTOR SWEEP
# A sine 20 MHz above 30 f_ref moves the sampling phase by an eighth of a cycle each
# reference period, so twelve held values cover one and a half turns.
SWEEP_OFFSET = F_REF / 8
SWEEP_SETTLE = 3
SWEEP_CYCLES = 12
SOURCE_OHMS = 100

# CLOSED LOOP
# The sampler pump is enabled once the cores run at full swing. The run before that is the
# same with or without the later edges, so a short run up to T_EN finds the oscillator phase.
T_EN = 16e-9
FREQUENCY_WINDOW = 6e-9
PHASE_WINDOW = 1.5 * T_REF
RETUNE_HZ = 0.5e6
WHOLE_STOP = 0.25e-6
KICK = 0.04
KICK_CM = 0.65

# DECKS
OSCILLATOR = """\
* tobrin loop bench, open-loop oscillator, {title}
.include {header}
.include {netlist}
.include {lib}/serializer_input.spice
.include {lib}/vco_loads.spice

vdd vdd 0 {vdd}
xbias vdd ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd 0 bias
xcoil p1 p2 p3 p4 o coil
xcore p1 p2 p3 p4 vctrl b0 b1 b2 b3 mode_h mode_l vdd ib_vco vcm vdd 0 vco_core
xload p1 p2 p3 p4 clk clkb ib_cml ib_buf ib_ssa ib_ssb outp outn vdd 0 vco_loads

* SAMPLER CLOCKS
vclk clk0 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})
vclkb clkb0 0 pulse({vdd} 0 0 {edge} {edge} {high} {period})
rclk clk0 clk 50
rclkb clkb0 clkb 50

* CONTROLS
vmodeh modeh0 0 {mode_h}
vmodel model0 0 {mode_l}
rmodeh modeh0 mode_h 1k
rmodel model0 mode_l 1k
{bits}
evctrl vsource voffset vcm 0 1
voffset voffset 0 pwl({offsets})
rvctrl vsource vctrl 100
cvctrl vctrl 0 2p

* START-UP KICK
ikick 0 p1 pwl(0 0 3n 0 3.05n 1m 3.1n 0)

.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
let vd = v(p1) - v(p3)
let vcm_out = v(vcm)
linearize vd vcm_out
wrdata {data} vd vcm_out
quit
.endc
.end
"""

SWEEP = """\
* tobrin loop bench, detector sweep
.include {header}
.include {netlist}
.include {lib}/logic_input.spice

vdd vdd 0 {vdd}
xbias vdd ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd 0 bias

* REFERENCE PATH
vref ref_src 0 sin(0 {ref_amplitude} {f_ref} 0 0 {ref_phase})
rref ref_src ref_in 50
xsquarer ref_in refclk refclkb vdd 0 ref_squarer
xpulser refclk vdd pulse vdd 0 ss_pulser
xctrl refclk ctrl_clk vdd 0 tspc_div2
xctrl_load ctrl_clk vdd 0 logic_input
cwire_refclk refclk 0 35f  $ the top's wire estimate and the PFD's reference input
cwire_refclkb refclkb 0 20f
cclock_b refclk 0 10f  $ clock input of the second sampler
cclockb_b refclkb 0 10f

* OSCILLATOR STAND-IN
vinp inp_src 0 sin({vcm} {half} {f_in})
vinn inn_src 0 sin({vcm} {minus_half} {f_in})
rinp inp_src p1 {source_ohms}
rinn inn_src p3 {source_ohms}

* DETECTOR
xssa p1 p3 sap san ib_ssa vdd 0 ss_buffer
xsampler sap san refclk refclkb sp sn vdd 0 ss_sampler
xpump sp sn pulse {g0} {g1} vctrl ib_pump vdd 0 ss_pump
cwire_sap sap 0 5f
cwire_san san 0 5f
cwire_sp sp 0 5f
cwire_sn sn 0 5f
vhold vctrl 0 {vctrl}

.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
let port = v(p1) - v(p3)
let vin = v(sap) - v(san)
let held = v(sp) - v(sn)
let clock = v(refclk)
let pump = i(vhold)
wrdata {data} port vin held clock pump
quit
.endc
.end
"""

TOP = """\
* tobrin closed loop, {title}
.include {header}
.include {netlist}
.include {root}/analog/tobrin.spice
.include {lib}/serializer_input.spice
.include {lib}/logic_input.spice

xtop ref_in {controls} ss_en 0 vdd 0 ctrl_clk cnt_clk up dn low high outp outn vdd 0 tobrin
vsupply vdd 0 {vdd}

* REFERENCE
vref ref_src 0 sin(0 {ref_amplitude} {f_ref} {delay} 0 {ref_phase})
rref ref_src ref_in 50

* LOGIC
* Outputs held at their locked levels; the sampler pump is enabled once the cores run.
vss_en ss_en0 0 pwl(0 0 {t_en} 0 {t_en_end} {vdd})
rss_en ss_en0 ss_en 1k
xload_ctrl ctrl_clk vdd 0 logic_input
xload_cnt cnt_clk vdd 0 logic_input
xload_up up vdd 0 logic_input
xload_dn dn vdd 0 logic_input
xload_low low vdd 0 logic_input
xload_high high vdd 0 logic_input

* SERIALIZER CLOCK INPUT
xserializer outp outn vdd_ser 0 serializer_input
vserializer vdd_ser 0 {vdd}

* The ports are pulled apart at the operating point, which starts the oscillator with no
* source in the circuit.
.ic v(xtop.vctrl)={vctrl} v(xtop.p1)={kick_p} v(xtop.p3)={kick_n}
.options method=trap klu
.control
set wr_vecnames
set wr_singlescale
save v(xtop.p1) v(xtop.p3) v(xtop.sap) v(xtop.san) v(xtop.refclk) v(xtop.sp) v(xtop.sn) v(xtop.vctrl) v(xtop.div) v(up) v(dn) i(vsupply)
tran {step} {stop} 0 {step}
let port = v(xtop.p1) - v(xtop.p3)
let vin = v(xtop.sap) - v(xtop.san)
let held = v(xtop.sp) - v(xtop.sn)
let clock = v(xtop.refclk)
let vctrl = v(xtop.vctrl)
let div = v(xtop.div)
let supply = i(vsupply)
let up = v(up)
let dn = v(dn)
wrdata {data} port vin held clock vctrl div up dn supply
quit
.endc
.end
"""


class Runner:
    """Runs the bench's decks one at a time and adds up their CPU time."""

    def __init__(self, env):
        self.env = env
        self.dir = ngspice.prepare(env["DIR"])
        self.vdd = float(env["VDD"])
        self.cpu = 0.0

    def run(self, name, text):
        path = self.dir / f"{name}.sp"
        path.write_text(text.replace("{data}", f"{name}.txt"))
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        table = ngspice.finish(path, ngspice.start(path, BENCH), BENCH)
        self.cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        return table

    def common(self):
        return dict(header=self.env["HEADER"], netlist=self.env["NETLIST"], lib=LIB, root=ROOT,
                    vdd=self.vdd, step=f"{STEP:.6g}", data="{data}")


def level(bit, vdd):
    return f"{vdd if bit else 0:g}"


# BAND CHOICE
def pwl(levels, dwell, edge):
    """PWL holding each level for one dwell from START, with edge-long transitions."""
    points = [f"0 {levels[0]:g}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = START + index * dwell
            points += [f"{at:.4g} {levels[index - 1]:g}", f"{at + edge:.4g} {levels[index]:g}"]
    return " ".join(points)


def oscillator_run(runner, name, mode, codes, offsets, dwell):
    vdd = runner.vdd
    bits = []
    for bit in range(4):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        bits += [f"vb{bit} b{bit}0 0 pwl({pwl(levels, dwell, EDGE)})", f"rb{bit} b{bit}0 b{bit} 1k"]
    text = OSCILLATOR.format(
        title=f"{mode} mode", **runner.common(), edge=f"{EDGE:g}", high=f"{T_REF / 2 - EDGE:.6g}",
        period=f"{T_REF:.6g}", mode_h=level(mode == "high", vdd), mode_l=level(mode == "low", vdd),
        bits="\n".join(bits), offsets=pwl(offsets, dwell, 1e-9), stop=f"{START + len(codes) * dwell:.6g}")
    table = runner.run(name, text)
    t = table["time"]
    results = []
    for index in range(len(codes)):
        end = START + (index + 1) * dwell
        results.append(edges.frequency(t, table["vd"], 0.0, end - MEASURE, end))
    late = t > START + (len(codes) - 1) * dwell
    port_amplitude = swing_pp(t, table["vd"], t[-1] - MEASURE, t[-1]) / 2
    return results, float(np.mean(table["vcm_out"][late])), port_amplitude


def choose_band(runner):
    """The code whose band holds 30 f_ref nearest mid vctrl, and the vctrl that reaches it."""
    predicted = {}
    for mode in ("low", "high"):
        found, _, _ = oscillator_run(runner, f"bank_{mode}", mode, BANK_CODES, [0.0] * len(BANK_CODES),
                                     CODE_DWELL)
        ngspice.log(BENCH, f"{mode} mode at vcm: " + ", ".join(
            f"code {code} {f / 1e9:.4f} GHz" for code, f in zip(BANK_CODES, found)))
        for bank, f in zip(range(16), loop.bank_frequencies(BANK_CODES, found, range(16))):
            predicted[(mode, bank)] = f
    mode, bank = loop.nearest(predicted, F_VCO)

    codes = [bank] * len(VCTRL_STEPS)
    found, vcm, port_amplitude = oscillator_run(runner, "vctrl", mode, codes, VCTRL_STEPS, VCTRL_DWELL)
    offset, kvco = loop.tuning_point(VCTRL_STEPS, found, F_VCO)
    ngspice.log(BENCH, f"{mode} mode code {bank}: " + ", ".join(
        f"vcm{step:+.2f} V {f / 1e9:.4f} GHz" for step, f in zip(VCTRL_STEPS, found)))
    return dict(mode=mode, bank=bank, vctrl=vcm + offset, vcm=vcm, kvco=kvco, port_amplitude=port_amplitude)


# DETECTOR SWEEP
def detector_sweep(runner, band):
    """Held voltage and pump charge against the sampling phase, and the loop's lock point."""
    f_in = F_VCO + SWEEP_OFFSET
    g1, g0 = (level(bit == "1", runner.vdd) for bit in GAIN)
    stop = (SWEEP_SETTLE + SWEEP_CYCLES + 0.2) * T_REF
    text = SWEEP.format(
        **runner.common(), ref_amplitude=REF_AMPLITUDE, f_ref=f"{F_REF:g}", ref_phase=REF_PHASE,
        vcm=f"{band['vcm']:.4f}", half=f"{band['port_amplitude'] / 2:.4f}",
        minus_half=f"{-band['port_amplitude'] / 2:.4f}", f_in=f"{f_in:.6g}", source_ohms=SOURCE_OHMS,
        g0=g0, g1=g1, vctrl=f"{band['vctrl']:.4f}", stop=f"{stop:.6g}")
    table = runner.run("sweep", text)
    t, clock = table["time"], table["clock"]
    level_mid = runner.vdd / 2

    start = SWEEP_SETTLE * T_REF
    falls, delays = loop.sampling_delays(t, clock, level_mid, table["port"], start, stop - T_REF, "fall")
    ends, held = loop.held_voltages(t, table["held"], clock, level_mid, start, stop)
    held = np.array([held[np.searchsorted(ends, fall)] for fall in falls])
    charge = np.array([integral(t, table["pump"], fall, fall + T_REF) for fall in falls])

    held_fit = loop.sine_fit(delays, held, f_in)
    charge_fit = loop.sine_fit(delays, charge, f_in)
    lock_delay, held_slope = loop.lock_point(held_fit, charge_fit, f_in, band["kvco"])
    a, b, _ = charge_fit
    w = 2 * math.pi * f_in
    charge_slope = w * (a * math.cos(w * lock_delay) - b * math.sin(w * lock_delay))
    amplitude = swing_pp(t, table["vin"], start, stop) / 2
    return dict(lock_delay=lock_delay, held_slope=held_slope, detector=charge_slope * F_REF,
                sampler_amplitude=amplitude)


def integral(t, values, start, stop):
    t, values = waves.segment(t, values, start, stop)
    return float(np.trapezoid(values, t))


# CLOSED LOOP
def control_pins(band, vdd):
    pins = {"bias_en": 1, "vco_en": 1, "mode_h": band["mode"] == "high", "mode_l": band["mode"] == "low"}
    pins.update({f"b{bit}": (band["bank"] >> bit) & 1 for bit in range(4)})
    pins["g0"], pins["g1"] = GAIN[1] == "1", GAIN[0] == "1"
    order = ("bias_en", "vco_en", "mode_h", "mode_l", "b0", "b1", "b2", "b3", "g0", "g1")
    return " ".join("vdd" if pins[name] else "0" for name in order)


def top_run(runner, name, band, vctrl, delay, stop):
    text = TOP.format(
        title=name, **runner.common(), controls=control_pins(band, runner.vdd),
        ref_amplitude=REF_AMPLITUDE, f_ref=f"{F_REF:g}", delay=f"{delay:.6g}", ref_phase=REF_PHASE,
        t_en=f"{T_EN:.6g}", t_en_end=f"{T_EN + EDGE:.6g}", vctrl=f"{vctrl:.5f}",
        kick_p=KICK_CM + KICK / 2, kick_n=KICK_CM - KICK / 2, stop=f"{stop:.6g}")
    table = runner.run(name, text)
    if table["time"][-1] < 0.999 * stop:
        raise SystemExit(f"{BENCH} bench: ngspice stopped early in the {name} run")
    return table


def find_start(runner, band, sweep):
    """vctrl and reference delay that put the first pumped sample START_ERROR from lock.

    The cores' start-up pushes charge through the varactors onto vctrl, which then relaxes into C1,
    so the short run's frequency is referred back to its start vctrl with the measured Kvco.
    """
    vctrl = band["vctrl"]
    for attempt in range(2):
        table = top_run(runner, f"phase{attempt}", band, vctrl, 0.0, T_EN)
        t = table["time"]
        window = (T_EN - FREQUENCY_WINDOW, T_EN)
        f_pre = edges.frequency(t, table["port"], 0.0, *window)
        excursion = float(np.mean(table["vctrl"][(t >= window[0]) & (t <= window[1])])) - vctrl
        f_start = f_pre - band["kvco"] * excursion
        ngspice.log(BENCH, f"pump off, vctrl {vctrl:.4f} V (+{excursion * 1e3:.1f} mV at start-up): "
                    f"{f_pre / 1e9:.5f} GHz, {f_start / 1e9:.5f} GHz at the start vctrl")
        if abs(f_start - F_VCO) < RETUNE_HZ or attempt == 1:
            break
        vctrl -= (f_start - F_VCO) / band["kvco"]
    falls, delays = loop.sampling_delays(t, table["clock"], runner.vdd / 2, table["port"],
                                         T_EN - PHASE_WINDOW, T_EN, "fall")
    period = 1 / f_pre
    shift = loop.start_delay(falls[-1] + delays[-1], falls[-1], sweep["lock_delay"], START_ERROR, period)

    # Whole oscillator cycles more move the reference against the divider and keep the sampling phase.
    level_mid = runner.vdd / 2
    divided = edges.crossings(t, table["div"], level_mid, "rise", 0.0, T_EN)[-1]
    reference = edges.crossings(t, table["clock"], level_mid, "rise", 0.0, T_EN)
    offset = divided - reference[np.argmin(np.abs(reference - divided))]
    wanted = (offset - DIVIDER_OFFSET) % T_REF
    cycles = round((wanted - shift) / period) % round(T_REF / period)
    return vctrl, shift + cycles * period, f_start


def measure(table, vdd, sweep):
    t = table["time"]
    start, stop = loop.last_cycles(t, table["clock"], vdd / 2, CYCLES, edge="rise")
    window = (start + 1e-12, stop)
    ends, held = loop.held_voltages(t, table["held"], table["clock"], vdd / 2, *window)
    errors = loop.edge_errors_ps(held, sweep["held_slope"])
    falls, delays = loop.sampling_delays(t, table["clock"], vdd / 2, table["port"], start, stop, "fall")
    period = 1 / edges.frequency(t, table["port"], 0.0, *window)
    timing = (delays - sweep["lock_delay"] + period / 2) % period - period / 2

    all_ends, all_held = loop.held_voltages(t, table["held"], table["clock"], vdd / 2, T_EN, t[-1])
    history = dict(ends=all_ends, errors=loop.edge_errors_ps(all_held, sweep["held_slope"]),
                   t=t, vctrl=table["vctrl"])
    inside = (t >= start) & (t <= stop)
    figures = {
        "lock_err_ps": float(np.max(np.abs(errors))),
        "edge_err_ps": float(np.max(np.abs(timing)) * 1e12),
        "ratio_err_ppm": loop.ratio_error_ppm(t, table["div"], table["clock"], vdd / 2, vdd / 2, *window),
        "power_analog_mw": power.average_power_mw(t, table["supply"], vdd, start, stop),
        "start_err_ps": float(history["errors"][0]),
        "f_vco_ghz": 1e-9 / period,
        "vctrl_v": float(np.mean(table["vctrl"][inside])),
        "port_amplitude_v": swing_pp(t, table["port"], *window) / 2,
        "sampler_amplitude_v": swing_pp(t, table["vin"], *window) / 2,
        "helper_pulses": float(edges.crossings(t, table["up"], vdd / 2, "rise", *window).size
                               + edges.crossings(t, table["dn"], vdd / 2, "rise", *window).size),
    }
    return figures, history


def plot_lock(path, history, title):
    """Sampling-edge error and vctrl, each a value a reference cycle."""
    ends, t, vctrl = history["ends"], history["t"], history["vctrl"]
    mean_vctrl = [np.mean(vctrl[(t > end - T_REF) & (t <= end)]) for end in ends]
    figure, axes = plots.new_figure(rows=2)
    axes[0, 0].plot(ends * 1e9, history["errors"], marker=".", markersize=3, linewidth=0.8)
    axes[0, 0].axhspan(-5, 5, color="tab:green", alpha=0.15)
    axes[0, 0].set_ylabel("sampling-edge error (ps)")
    axes[0, 0].set_title(title)
    axes[1, 0].plot(ends * 1e9, mean_vctrl, marker=".", markersize=3, linewidth=0.8)
    axes[1, 0].set_ylabel("vctrl, cycle mean (V)")
    axes[1, 0].set_xlabel("time (ns)")
    plots.save_png(path, figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop", type=float, default=WHOLE_STOP, help="closed-loop run length (s)")
    parser.add_argument("--open-only", action="store_true", help="stop after the open-loop runs and the sweep")
    args = parser.parse_args()
    env = ngspice.environment(BENCH)
    runner = Runner(env)

    band = choose_band(runner)
    sweep = detector_sweep(runner, band)
    ngspice.log(BENCH, f"lock delay {sweep['lock_delay'] * 1e12:.1f} ps, held slope "
                f"{sweep['held_slope'] * 1e-9:.2f} mV/ps, detector {sweep['detector'] * 1e-6:.4f} uA/ps, "
                f"sampler input {sweep['sampler_amplitude']:.3f} V peak, Kvco {band['kvco'] / 1e6:.1f} MHz/V")
    if args.open_only:
        return
    vctrl, shift, f_pre = find_start(runner, band, sweep)
    table = top_run(runner, "whole", band, vctrl, shift, args.stop)
    figures, history = measure(table, runner.vdd, sweep)

    figures["power_mw"] = figures["power_analog_mw"] + LOGIC_MW
    figures.update({
        "code": (16 if band["mode"] == "high" else 0) + band["bank"],
        "vctrl_start_v": vctrl,
        "f_start_ghz": f_pre / 1e9,
        "kvco_mhz_per_v": band["kvco"] / 1e6,
        "lock_delay_ps": sweep["lock_delay"] * 1e12,
        "held_slope_mv_per_ps": sweep["held_slope"] * 1e-9,
        "detector_ua_per_ps": sweep["detector"] * 1e-6,
        "sweep_amplitude_v": sweep["sampler_amplitude"],
        "cpu_s": runner.cpu,
    })
    if env["CORNER"] == "typical":
        plot_lock(ROOT / "doc" / "plots" / "lock_typical.png", history,
                  "Whole loop on transistors, typical (schematic)")
    plot_lock(runner.dir / f"lock_{env['CORNER']}.png", history,
              f"Whole loop on transistors, {env['CORNER']} (schematic)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"{BENCH} bench failed: {error}")
