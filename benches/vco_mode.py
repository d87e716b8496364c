#!/usr/bin/env python3
import time
from pathlib import Path

import numpy as np

from tobrin_meas import amplitude, ngspice, phase, vco
from tobrin_meas.edges import frequency

ROOT = Path(__file__).resolve().parent.parent
CODE = 8
STEP = 4e-12               # 50 steps a cycle at 5 GHz
# ngspice stopped with a 5e-24 s time step at a tails-on edge or a kick in some runs
# and not in others, nothing in the circuit marking those times. Moving the edge by
# a few ps, or starting the sampler clocks, moved or removed the failure, so a deck
# that stops runs once more at this step.
RETRY_STEP = 3.9e-12
# The sampler clocks run at 160 MHz as in operation, or are held with the main
# sampler tracking.
SAMPLER_CLOCKED = True
F_CLOCK = 160e6
CLOCK_EDGE = 150e-12
CLOCK_DELAY = 1.0e-9

# TIMING
# The first kick, 4 ns after a tails-on edge, starts the cores. At the slow corner
# they reach full swing and a steady port pattern within 9 ns of the edge, so each
# window opens 10 ns after its edge.
T_EN = 0.3e-9
SETTLE = 10e-9
# The window must hold four bins of the Blackman-Harris transform between the
# carrier and the other-resonance band. The resonances lie 210 to 220 MHz apart,
# and at the slow corner the band began 166 MHz from the carrier after a mode
# change, which needs 24 ns.
WINDOW = 26e-9
# Tails off for 12.63 ns with the mode change in the middle, and the cores die
# away within 4 ns. A 25 ns gap had been kept because ngspice stopped at the
# tails-on edge after 10 ns off, but it stopped after 25 ns off as well (edges at
# 59.3 and 59.302 ns, typical), and ran through edges 12.63 ns after the off edge.
GAP = 12.63e-9
EN_EDGE = 200e-12
T_OFF = T_EN + SETTLE + WINDOW + 2e-12    # edge times as run
T_SWITCH = T_OFF + GAP / 2
T_ON = T_OFF + GAP
T_STOP = T_ON + SETTLE + WINDOW
KICK_DELAYS = (4.07e-9, 8.11e-9)
RATIO = 1.045              # mode ratio, used only when the two starts agree
BAND = 0.008               # other-resonance search, +- 0.8% around its estimate

COMMON = """\
.include {header}
.include {netlist}
.include {root}/benches/lib/serializer_input.spice
.include {root}/benches/lib/vco_loads.spice

* SUPPLIES AND BIAS
* The core has its own source so that its current can be read.
vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
iref ibias 0 100u
icml vdd ibcml 100u
ibuf vdd ibbuf 100u
issa vdd ibssa 100u
issb vdd ibssb 100u

* OSCILLATOR AND LOADS
xcoil p1 p2 p3 p4 o coil
xcore p1 p2 p3 p4 vctrl b0 b1 b2 b3 mode_h mode_l en ibias vcm vddcore 0 vco_core
xload p1 p2 p3 p4 clk clkb ibcml ibbuf ibssa ibssb outp outn vdd 0 vco_loads

* LOOP FILTER, HELD
* vctrl is held at vcm as the loop filter's hold switch does, through 1 kOhm onto 20 pF.
rhold vcm vctrl 1k
chold vctrl 0 20p

* BANK
{bits}
"""

TRANSIENT = """\
* tobrin oscillator modes, {first} mode first
{common}
{clocks}
* CONTROLS
* Every control and clock is a Norton source, a current across its source resistance.
* Voltage sources there stopped ngspice with a 5e-24 s time step at breakpoints, with
* the trouble reported at their branch currents.
imodeh 0 mode_h pwl(0 {mode_h} {t_switch} {mode_h} {t_switch_end} {mode_l})
imodel 0 mode_l pwl(0 {mode_l} {t_switch} {mode_l} {t_switch_end} {mode_h})
rmodeh mode_h 0 1k
rmodel mode_l 0 1k
ien 0 en pwl(0 0 {t_en} 0 {t_en_end} {high} {t_off} {high} {t_off_end} 0 {t_on} 0 {t_on_end} {high})
ren en 0 1k

* START-UP KICKS
* Two 5 fC kicks after each tails-on edge stand in for noise. They reach both
* modes alike. The tails come up more slowly at the slow corner, and a kick that
* arrives before they do dies away.
ikick 0 p1 {kick}

.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
let vp1 = v(p1)
let vp2 = v(p2)
let vp3 = v(p3)
let vp4 = v(p4)
let vout = v(outp) - v(outn)
let vcm_out = v(vcm)
let supply = i(vddcore)
* Breakpoints leave steps too short for the printed time, so the data are resampled.
linearize vp1 vp2 vp3 vp4 vout vcm_out supply
wrdata {data} vp1 vp2 vp3 vp4 vout vcm_out supply
quit
.endc
.end
"""




CLOCKS_HELD = """\
* SAMPLER CLOCKS, HELD WITH THE MAIN SAMPLERS TRACKING
iclk 0 clk {high}
iclkb 0 clkb 0
rclk clk 0 50
rclkb clkb 0 50
"""

CLOCKS_RUNNING = """\
* SAMPLER CLOCKS
iclk 0 clk pulse(0 {high} {delay} {edge} {edge} {width} {period})
iclkb 0 clkb pulse({high} 0 {delay} {edge} {edge} {width} {period})
rclk clk 0 50
rclkb clkb 0 50
"""


def common(env):
    vdd = float(env["VDD"])
    bits = "\n".join(f"ib{bit} 0 b{bit} {vdd / 1e3 * ((CODE >> bit) & 1):g}\nrb{bit} b{bit} 0 1k"
                      for bit in range(4))
    return COMMON.format(header=env["HEADER"], netlist=env["NETLIST"], root=ROOT, vdd=vdd,
                         bits=bits)


def clocks(env, running):
    """Sampler clock sources, a 160 MHz square through 50 Ohm or held still."""
    high = float(env["VDD"]) / 50
    if not running:
        return CLOCKS_HELD.format(high=f"{high:g}")
    period = 1 / F_CLOCK
    return CLOCKS_RUNNING.format(high=f"{high:g}", delay=CLOCK_DELAY, edge=CLOCK_EDGE,
                                 width=period / 2 - CLOCK_EDGE, period=period)


def write(env, name, text):
    path = Path(env["DIR"]) / (name + ".sp")
    path.write_text(text)
    return path


def kick(edges=None):
    """PWL of 100 uA, 50 ps kicks after each tails-on edge."""
    points = ["0 0"]
    for edge in edges or (T_EN, T_ON):
        for delay in KICK_DELAYS:
            at = edge + delay
            points += [f"{at:.6g} 0", f"{at + 50e-12:.6g} 100u", f"{at + 100e-12:.6g} 0"]
    return f"pwl({' '.join(points)})"


def windows():
    """(start, stop) of the settled window after each tails-on edge."""
    return ((T_OFF - WINDOW, T_OFF), (T_STOP - WINDOW, T_STOP))


def deck(env, first, step=STEP):
    vdd = float(env["VDD"])
    high = f"{vdd / 1e3:g}"
    mode_h, mode_l = (high, 0) if first == "high" else (0, high)
    text = TRANSIENT.format(
        first=first, common=common(env), clocks=clocks(env, SAMPLER_CLOCKED), high=high,
        mode_h=mode_h, mode_l=mode_l, t_switch=f"{T_SWITCH:.6g}",
        t_switch_end=f"{T_SWITCH + 50e-12:.6g}", t_en=f"{T_EN:.6g}",
        t_en_end=f"{T_EN + 50e-12:.6g}", t_off=f"{T_OFF:.6g}", t_off_end=f"{T_OFF + EN_EDGE:.6g}",
        t_on=f"{T_ON:.6g}", t_on_end=f"{T_ON + EN_EDGE:.6g}", kick=kick(), step=step,
        stop=f"{T_STOP:.6g}", data=f"modes_{first}.txt")
    return write(env, f"modes_{first}", text)


def run(build, bench):
    """Table of the deck that build(step) writes, run once more at RETRY_STEP if ngspice stops."""
    path = build(STEP)
    try:
        return ngspice.finish(path, ngspice.start(path, bench), bench)
    except SystemExit as stop:
        ngspice.log(bench, f"{str(stop).split(': ', 1)[-1]}, so it runs again at {RETRY_STEP * 1e12:g} ps")
    path = build(RETRY_STEP)
    return ngspice.finish(path, ngspice.start(path, bench), bench)




def running(table, begin, end, resonances):
    """Frequency and running mode of one settled window."""
    f_running = frequency(table["time"], table["vp1"] - table["vp3"], 0.0, begin, end)
    if resonances is None:
        return f_running, None
    return f_running, vco.nearer_resonance(f_running, resonances["high"], resonances["low"])


def segment(table, selected, begin, end, resonances):
    """Figures of one settled window with the given mode selected.

    The other resonance is looked for within BAND of the frequency at which
    that mode runs when it is the one oscillating.
    """
    t = table["time"]
    p1, p2, p3, p4 = (table[f"vp{index}"] for index in range(1, 5))
    core_a = p1 - p3
    core_b = p4 - p2 if selected == "high" else p2 - p4
    f_running, mode = running(table, begin, end, resonances)
    f_other = resonances["low" if mode == "high" else "high"]
    band = (f_other * (1 - BAND), f_other * (1 + BAND))
    return {
        "start": 1 if mode == selected else 0,
        "frequency": f_running,
        "other_dbc": vco.tone_dbc(t, p1, f_running, band, begin, end),
        "sync_deg": phase.phase_difference_deg(t, core_a, core_b, begin, end),
        "swing_mvpp": 1e3 * amplitude.swing_pp(t, table["vout"], begin, end),
        "port_mvpp": 1e3 * amplitude.swing_pp(t, core_a, begin, end),
    }


def main():
    env = ngspice.environment("vco_mode")
    ngspice.prepare(env["DIR"])
    clock = time.time()

    tables = {first: run(lambda step, first=first: deck(env, first, step), "vco_mode")
              for first in ("high", "low")}

    # SETTLED WINDOWS
    windows_by_start = {}
    for first in ("high", "low"):
        second = "low" if first == "high" else "high"
        table = tables[first]
        (rest_begin, rest_end), (change_begin, change_end) = windows()
        windows_by_start[(first, "rest")] = (table, rest_begin, rest_end)
        windows_by_start[(second, "change")] = (table, change_begin, change_end)
        if first == "high":
            late = (table["time"] > rest_begin) & (table["time"] < rest_end)
            supply_ma = -1e3 * np.mean(table["supply"][late])
            vcm = float(np.mean(table["vcm_out"][late]))

    # RESONANCES
    # The two starts from rest give one frequency each. The higher one is the
    # high-mode resonance whichever control closed its switches, so a swapped
    # control shows as a start in the wrong mode. Two equal frequencies mean one
    # start is wrong, and then neither can be trusted.
    rests = sorted(running(*windows_by_start[(mode, "rest")], None)[0] for mode in ("high", "low"))
    resonances = {"low": rests[0], "high": rests[1]}
    separate = rests[1] > rests[0] * (1 + 3 * BAND)
    if not separate:
        resonances["high"] = resonances["low"] * RATIO
    results = {key: segment(table, key[0], begin, end, resonances)
               for key, (table, begin, end) in windows_by_start.items()}
    if not separate:
        for result in results.values():
            result["start"] = 0

    for mode in ("high", "low"):
        rest, change = results[(mode, "rest")], results[(mode, "change")]
        print(f"{mode}_start = {rest['start']}")
        print(f"{mode}_other_dbc = {max(rest['other_dbc'], change['other_dbc']):.2f}")
        print(f"{mode}_sync_deg = {max(rest['sync_deg'], change['sync_deg']):.3f}")
        print(f"{mode}_f_ghz = {rest['frequency'] / 1e9:.4f}")
        print(f"{mode}_port_mvppd = {min(rest['port_mvpp'], change['port_mvpp']):.0f}")
    print(f"change_start = {int(results[('high', 'change')]['start'] and results[('low', 'change')]['start'])}")
    print(f"out_swing_mvpp = {min(result['swing_mvpp'] for result in results.values()):.1f}")
    print(f"mode_ratio = {rests[1] / rests[0]:.4f}")
    print(f"core_supply_ma = {supply_ma:.3f}")
    print(f"vcm_v = {vcm:.4f}")
    for (mode, how), result in results.items():
        ngspice.log("vco_mode", f"{mode} mode from {how}: {result['frequency'] / 1e9:.4f} GHz, "
            f"start {result['start']}, other {result['other_dbc']:.1f} dBc, "
            f"sync {result['sync_deg']:.2f} deg, out {result['swing_mvpp']:.0f} mVppd")
    ngspice.log("vco_mode", f"{time.time() - clock:.0f} s wall")


if __name__ == "__main__":
    main()
