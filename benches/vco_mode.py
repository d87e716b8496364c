#!/usr/bin/env python3
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from tobrin_meas import amplitude, phase, vco, waves
from tobrin_meas.edges import frequency

ROOT = Path(__file__).resolve().parent.parent
CODE = 8
STEP = 4e-12               # 50 steps a cycle at 5 GHz
T_OFF = 36e-9              # tails off
T_SWITCH = 41e-9           # mode controls change
T_ON = 46e-9               # tails on again
T_STOP = 86e-9
SETTLE = 12e-9             # from the kick to the measurement window
KICK = "pwl(0 0 4n 0 4.05n 100u 4.1n 0 50n 0 50.05n 100u 50.1n 0)"
KICKS = (4e-9, 50e-9)
BAND = 0.01                # other-resonance search, +- 1% around its estimate
WORKERS = 2

COMMON = """\
.include {header}
.include {netlist}
.include {root}/benches/lib/serializer_input.spice
.include {root}/benches/lib/vco_loads.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref ibias 0 100u
icml vdd ibcml 100u
ibuf vdd ibbuf 100u

* OSCILLATOR AND LOADS
xcoil p1 p2 p3 p4 o coil
xcore p1 p2 p3 p4 vctrl b0 b1 b2 b3 mode_h mode_l en ibias vcm vdd 0 vco_core
xload p1 p2 p3 p4 clk clkb ibcml ibbuf outp outn vdd 0 vco_loads
evctrl vctrl 0 vcm 0 1

* BANK
{bits}
"""

RESONANCE = """\
* tobrin oscillator resonances, both modes
{common}
* CONTROLS
vclk clk 0 {vdd}
vclkb clkb 0 0
.param mh=1
vmodeh modeh0 0 {{mh*{vdd}}}
vmodel model0 0 {{(1-mh)*{vdd}}}
rmodeh modeh0 mode_h 1k
rmodel model0 mode_l 1k
ven en 0 {vdd}

* DIFFERENTIAL DRIVE OF CORE A
iac1 0 p1 dc 0 ac 1m
iac3 p3 0 dc 0 ac 1m

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach mode 1 0
  alterparam mh=$mode
  reset
  ac lin 601 4.0g 5.6g
  let z = mag(v(p1) - v(p3))
  wrdata resonance_{{$mode}}.txt z
end
quit
.endc
.end
"""

TRANSIENT = """\
* tobrin oscillator modes, {first} mode first
{common}
* CONTROLS
* The sampler clocks are held with the main sampler tracking. Running at 160 MHz
* they put sidebands of about -39 dBc at 160 and 320 MHz from the carrier, and
* the mode gap is close to 320 MHz, so they would be read as the other resonance.
vclk clk0 0 {vdd}
vclkb clkb0 0 0
rclk clk0 clk 50
rclkb clkb0 clkb 50
vmodeh modeh0 0 pwl(0 {mode_h} {t_switch} {mode_h} {t_switch_end} {mode_l})
vmodel model0 0 pwl(0 {mode_l} {t_switch} {mode_l} {t_switch_end} {mode_h})
rmodeh modeh0 mode_h 1k
rmodel model0 mode_l 1k
ven en0 0 pwl(0 0 0.3n 0 0.35n {vdd} {t_off} {vdd} {t_off_end} 0 {t_on} 0 {t_on_end} {vdd})
ren en0 en 1k

* START-UP KICKS
* A 5 fC kick 4 ns after each tails-on edge stands in for noise. It reaches both
* modes alike. The tails take about 3 ns to come up, and an earlier kick dies away.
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
let supply = i(vdd)
* Breakpoints leave steps too short for the printed time, so the data are resampled.
linearize vp1 vp2 vp3 vp4 vout vcm_out supply
wrdata {data} vp1 vp2 vp3 vp4 vout vcm_out supply
quit
.endc
.end
"""


def log(message):
    print(message, file=sys.stderr, flush=True)


def environment():
    names = ("HEADER", "NETLIST", "DIR", "VDD", "CORNER")
    values = {name: os.environ.get("SIGNOFF_" + name) for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise SystemExit("vco_mode bench: missing SIGNOFF_" + ", SIGNOFF_".join(missing))
    return values


def common(env):
    vdd = float(env["VDD"])
    bits = "\n".join(f"vb{bit} b{bit} 0 {vdd * ((CODE >> bit) & 1):g}" for bit in range(4))
    return COMMON.format(header=env["HEADER"], netlist=env["NETLIST"], root=ROOT, vdd=vdd,
                         bits=bits)


def write(env, name, text):
    path = Path(env["DIR"]) / (name + ".sp")
    path.write_text(text)
    return path


def decks(env):
    vdd = float(env["VDD"])
    paths = [write(env, "resonance", RESONANCE.format(common=common(env), vdd=vdd))]
    for first in ("high", "low"):
        mode_h, mode_l = (vdd, 0) if first == "high" else (0, vdd)
        text = TRANSIENT.format(
            first=first, common=common(env), vdd=vdd, mode_h=mode_h, mode_l=mode_l,
            t_switch=T_SWITCH, t_switch_end=T_SWITCH + 50e-12, t_off=T_OFF,
            t_off_end=T_OFF + 50e-12, t_on=T_ON, t_on_end=T_ON + 50e-12, kick=KICK,
            step=STEP, stop=T_STOP, data=f"modes_{first}.txt")
        paths.append(write(env, f"modes_{first}", text))
    return paths


def run_all(paths):
    """Run the decks, at most WORKERS at a time."""
    def start(path):
        log(f"vco_mode bench: running {path.name}")
        return subprocess.Popen(["ngspice", "-b", path.name, "-o", path.stem + ".log"],
                                cwd=path.parent, stdout=subprocess.DEVNULL,
                                stderr=subprocess.DEVNULL)

    def finish(path, process):
        if process.wait() != 0:
            raise SystemExit(f"vco_mode bench: ngspice failed on {path.name}, see {path.stem}.log")

    running = []
    for path in paths:
        while len(running) >= WORKERS:
            finish(*running.pop(0))
        running.append((path, start(path)))
    for path, process in running:
        finish(path, process)


def resonance(directory, mode):
    table = waves.read_table(Path(directory) / f"resonance_{mode}.txt")
    return float(table["frequency"][np.argmax(table["z"])])


def running(table, begin, end, resonances):
    """Frequency and running mode of one settled window."""
    t = table["time"]
    f_running = frequency(t, table["vp1"] - table["vp3"], 0.0, begin, end)
    return f_running, vco.nearer_resonance(f_running, resonances["high"], resonances["low"])


def segment(table, selected, begin, end, resonances, f_modes):
    """Figures of one settled window with the given mode selected.

    The other resonance is looked for within 1% of the frequency at which that
    mode runs when it is the one oscillating, taken from the rest windows. If
    neither rest window runs in it, the small-signal ratio places it instead.
    """
    t = table["time"]
    p1, p2, p3, p4 = (table[f"vp{index}"] for index in range(1, 5))
    core_a = p1 - p3
    core_b = p4 - p2 if selected == "high" else p2 - p4
    f_running, mode = running(table, begin, end, resonances)
    other = "low" if mode == "high" else "high"
    f_other = f_modes.get(other, f_running * resonances[other] / resonances[mode])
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
    env = environment()
    directory = Path(env["DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    clock = time.time()

    run_all(decks(env))

    # RESONANCES
    # The higher impedance peak is the high-mode resonance whichever control
    # closed its switches, so a swapped control is not hidden here.
    peaks = sorted(resonance(directory, mode) for mode in (1, 0))
    resonances = {"low": peaks[0], "high": peaks[1]}
    if not peaks[1] > peaks[0] * 1.01:
        raise SystemExit(f"vco_mode bench: resonances {peaks} are not two separate modes")

    # SETTLED WINDOWS
    windows = {}
    for first in ("high", "low"):
        second = "low" if first == "high" else "high"
        table = waves.read_table(directory / f"modes_{first}.txt")
        windows[(first, "rest")] = (table, KICKS[0] + SETTLE, T_OFF)
        windows[(second, "change")] = (table, KICKS[1] + SETTLE, T_STOP)
        if first == "high":
            late = (table["time"] > KICKS[0] + SETTLE) & (table["time"] < T_OFF)
            supply_ma = -1e3 * np.mean(table["supply"][late])
            vcm = float(np.mean(table["vcm_out"][late]))
    f_modes = {}
    for (mode, how), (table, begin, end) in windows.items():
        if how == "rest":
            f_running, running_mode = running(table, begin, end, resonances)
            f_modes[running_mode] = f_running
    results = {key: segment(table, key[0], begin, end, resonances, f_modes)
               for key, (table, begin, end) in windows.items()}

    for mode in ("high", "low"):
        rest, change = results[(mode, "rest")], results[(mode, "change")]
        print(f"{mode}_start = {rest['start']}")
        print(f"{mode}_other_dbc = {max(rest['other_dbc'], change['other_dbc']):.2f}")
        print(f"{mode}_sync_deg = {max(rest['sync_deg'], change['sync_deg']):.3f}")
        print(f"{mode}_f_ghz = {rest['frequency'] / 1e9:.4f}")
        print(f"{mode}_port_mvppd = {min(rest['port_mvpp'], change['port_mvpp']):.0f}")
    print(f"change_start = {int(results[('high', 'change')]['start'] and results[('low', 'change')]['start'])}")
    print(f"out_swing_mvpp = {min(result['swing_mvpp'] for result in results.values()):.1f}")
    print(f"resonance_high_ghz = {resonances['high'] / 1e9:.4f}")
    print(f"resonance_low_ghz = {resonances['low'] / 1e9:.4f}")
    print(f"supply_ma = {supply_ma:.3f}")
    print(f"vcm_v = {vcm:.4f}")
    for (mode, how), result in results.items():
        log(f"vco_mode bench: {mode} mode from {how}: {result['frequency'] / 1e9:.4f} GHz, "
            f"start {result['start']}, other {result['other_dbc']:.1f} dBc, "
            f"sync {result['sync_deg']:.2f} deg, out {result['swing_mvpp']:.0f} mVppd")
    log(f"vco_mode bench: {time.time() - clock:.0f} s wall")


if __name__ == "__main__":
    main()
