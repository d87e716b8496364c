#!/usr/bin/env python3
import time
from pathlib import Path

import numpy as np

from tobrin_meas import ngspice, vco
from tobrin_meas.edges import frequency

import vco_mode

# The sampler clocks run at 160 MHz as in operation, or are held with the main
# sampler tracking.
SAMPLER_CLOCKED = True

# The decks begin where the recovery deck's tails first reach 90% of their current after
# the start-up edge. Two 5 fC kicks stand in for noise. At typical both modes reach full
# swing within 1.5 ns of the first, and the window ends 7 ns in.
KICKS = (0.3e-9, 2.3e-9)
KICK = 100e-6              # A peak, 5 fC
KICK_WIDTH = 100e-12
T_STOP = 7e-9
WINDOW = 4e-9              # about 20 cycles, every one of which must show the selected mode
MIN_SWING = 0.5            # V differential peak to peak on core A, below which the core has not started

DECK = """\
* tobrin oscillator start-up, {mode} mode
{common}
{clocks}
* CONTROLS
imodeh 0 mode_h {mode_h}
imodel 0 mode_l {mode_l}
rmodeh mode_h 0 1k
rmodel mode_l 0 1k
ien 0 en {high}
ren en 0 1k

* START-UP KICKS
ikick 0 p1 {kick}

* The first direct iteration of the operating point can overflow cosh in the varactor
* model, so the solution begins with gmin stepping.
.options method=trap noopiter
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
let vp1 = v(p1)
let vp2 = v(p2)
let vp3 = v(p3)
let vp4 = v(p4)
* Breakpoints leave steps too short for the printed time, so the data are resampled.
linearize vp1 vp2 vp3 vp4
wrdata {data} vp1 vp2 vp3 vp4
quit
.endc
.end
"""


def deck(env, mode, start, step=vco_mode.STEP):
    vdd = float(env["VDD"])
    high = f"{vdd / 1e3:g}"
    mode_h, mode_l = (high, 0) if mode == "high" else (0, high)
    name = f"start_{mode}"
    text = DECK.format(
        mode=mode, common=vco_mode.common(env, start), clocks=vco_mode.clocks(env, SAMPLER_CLOCKED),
        high=high, mode_h=mode_h, mode_l=mode_l, kick=vco_mode.kick(KICKS, KICK, KICK_WIDTH),
        step=step, stop=T_STOP, data=name + ".txt")
    path = Path(env["DIR"]) / (name + ".sp")
    path.write_text(text)
    return path


def measure(table, selected):
    """Start flag, frequency and core A swing at the end of one start from rest.

    A core whose swing is still below MIN_SWING has not started. Otherwise the
    start counts when every cycle in the window shows the port pattern of the
    selected mode.
    """
    t = table["time"]
    p1, p2, p3, p4 = (table[f"vp{index}"] for index in range(1, 5))
    begin, end = T_STOP - WINDOW, T_STOP
    inside = (t >= begin) & (t <= end)
    swing = float(np.ptp((p1 - p3)[inside]))
    if swing < MIN_SWING:
        return {"start": 0, "mode": None, "frequency": float("nan"), "swing": swing}
    mode = vco.running_mode(t, p1, p2, p3, p4, begin, end)
    return {"start": int(mode == selected), "mode": mode,
            "frequency": frequency(t, p1 - p3, 0.0, begin, end), "swing": swing}


def main():
    env = ngspice.environment("vco_start")
    ngspice.prepare(env["DIR"])
    clock = time.time()

    figures, start = vco_mode.recover(env, "vco_start", ("startup",))
    modes = ("high", "low")
    tables = [vco_mode.run(lambda step, mode=mode: deck(env, mode, start, step), "vco_start")
              for mode in modes]
    results = {mode: measure(table, mode) for mode, table in zip(modes, tables)}

    for mode in modes:
        result = results[mode]
        print(f"{mode}_start = {result['start']}")
        print(f"{mode}_port_mvppd = {1e3 * result['swing']:.0f}")
        if np.isfinite(result["frequency"]):
            print(f"{mode}_f_ghz = {result['frequency'] / 1e9:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {ngspice.children_cpu():.1f}")
    for mode in modes:
        result = results[mode]
        ngspice.log("vco_start", f"{mode} mode selected: runs in {result['mode'] or 'no clear'} mode, "
                    f"{result['frequency'] / 1e9:.4f} GHz, {1e3 * result['swing']:.0f} mVppd")
    ngspice.log("vco_start", f"{time.time() - clock:.0f} s wall")


if __name__ == "__main__":
    main()
