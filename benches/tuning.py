#!/usr/bin/env python3
import time
from pathlib import Path

import numpy as np

from tobrin_meas import ngspice, plots, vco
from tobrin_meas.edges import frequency

import vco_mode

ROOT = Path(__file__).resolve().parent.parent
CODES = 16
VCTRL_SWING = 0.4          # vctrl ends at vcm -+ 0.4 V
STEP = 4e-12               # 50 steps a cycle at 5 GHz
# At fast the vcm + 0.4 V decks stopped on the varactor model's cosh overflow at a bit
# edge, at every step from 3.8 to 4.1 ps. At 2 ps they run, and their frequencies agree
# with the 4 ps figures within 3 MHz up to the stop. A deck that stops therefore runs
# again at 2 ps. Trap damping (xmu = 0.4) also ran, but moved the frequency by 48 MHz.
RETRIES = ((2e-12, 200e-12),)
EDGE = 200e-12             # bank bits. 50 ps edges stopped ngspice at typical (timestep too small)
RAMP = 1e-9                # vctrl, far faster than the loop filter allows

# RANGE DECKS
# The decks start from the operating point with the tails settled, as at the end of the
# logic's wait, and a 300 fC kick brings the cores within 2 MHz of their frequency in
# 2 ns. The codes run upward, because a bit that turns off leaves its bank nodes to rise
# through 51 kOhm, and at fast the vcm + 0.4 V decks then stopped on the varactor
# model's overflow at every retry.
RANGE_START = 2e-9
DWELL = 1.3e-9             # one code
RANGE_MEASURE = 0.75e-9    # last part of each dwell, three periods at the lowest frequency

# KVCO DECK
# Run by the spur bench for the oscillator's gain at its corner.
KVCO_STEPS = [-0.2, -0.133, 0.0, 0.133, 0.2]
KVCO_CODE = 8
START = 12e-9
KVCO_DWELL = 5e-9          # one vctrl step at code 8
MEASURE = 1.5e-9           # last part of each dwell
WINDOW = (4.65e9, 4.88e9)

DECK = """\
* tobrin oscillator tuning, {title}
.include {header}
.include {netlist}
.include {root}/benches/lib/serializer_input.spice
.include {root}/benches/lib/vco_loads.spice

* SUPPLIES AND BIAS
* The core has its own source so that its current can be read. The bias cell is on from
* the start, as the start-up sequence enables it 2 us before the cores.
vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
{bias}
* OSCILLATOR
xcoil p1 p2 p3 p4 o coil
xcore p1 p2 p3 p4 vctrl b0 b1 b2 b3 mode_h mode_l en ibias vcm vddcore 0 vco_core
xload p1 p2 p3 p4 clk clkb ibcml ibbuf ibssa ibssb outp outn vdd 0 vco_loads

* CONTROLS
* The sampler clocks are held with the main sampler tracking, so the ports see
* one tracking switch each, as in operation, and no reference ripple.
vclk clk0 0 {vdd}
vclkb clkb0 0 0
rclk clk0 clk 50
rclkb clkb0 clkb 50
vmodeh modeh0 0 {mode_h}
vmodel model0 0 {mode_l}
rmodeh modeh0 mode_h 1k
rmodel model0 mode_l 1k
ven en0 0 {vdd}
ren en0 en 1k
{bits}
evctrl vsource voffset vcm 0 1
voffset voffset 0 pwl({vctrl_pwl})
rvctrl vsource vctrl 100
cvctrl vctrl 0 2p

* START-UP KICK
ikick 0 p1 {kick}

* The first direct iteration of the operating point can overflow cosh in the varactor
* model, so the solution begins with gmin stepping.
.options method=trap noopiter
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
let vd = v(p1) - v(p3)
let vcm_out = v(vcm)
let supply = i(vddcore)
* Breakpoints leave steps too short for the printed time, so the data are resampled.
linearize vd vcm_out supply
wrdata {data} vd vcm_out supply
quit
.endc
.end
"""




def schedule(kind):
    """(code, vctrl offset, dwell) of every dwell of one deck, in order.

    Each vctrl end and the Kvco steps run as decks of their own, because a joint
    step of code and vctrl stopped ngspice with a cosh overflow in the varactor
    model. The Kvco steps dwell longer, because a vctrl step reaches the
    varactor gates through their 4 ns bias time constant.
    """
    if kind == "kvco":
        return [(KVCO_CODE, offset, KVCO_DWELL) for offset in KVCO_STEPS]
    offset = -VCTRL_SWING if kind == "low" else VCTRL_SWING
    return [(code, offset, DWELL) for code in range(CODES)]


def starts(steps, kind):
    """Start time of every dwell, and the end of the last."""
    times = [START if kind == "kvco" else RANGE_START]
    for step in steps:
        times.append(times[-1] + step[2])
    return times


def pwl(steps, kind, levels, edge):
    """PWL text that holds each level for its dwell, with transitions edge long."""
    times = starts(steps, kind)
    points = [f"0 {levels[0]:g}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points.append(f"{times[index]:.4g} {levels[index - 1]:g}")
            points.append(f"{times[index] + edge:.4g} {levels[index]:g}")
    return " ".join(points)


def deck(env, mode, kind, step=STEP, edge=None):
    vdd = float(env["VDD"])
    steps = schedule(kind)
    bits = []
    for bit in range(4):
        levels = [vdd * ((code >> bit) & 1) for code, _, _ in steps]
        bits.append(f"vb{bit} b{bit}0 0 pwl({pwl(steps, kind, levels, edge or EDGE)})")
        bits.append(f"rb{bit} b{bit}0 b{bit} 1k")
    name = f"tuning_{mode}_{kind}"
    text = DECK.format(
        title=f"{mode} mode, {kind}", header=env["HEADER"], netlist=env["NETLIST"], root=ROOT,
        vdd=vdd, mode_h=vdd if mode == "high" else 0, mode_l=0 if mode == "high" else vdd,
        bias=vco_mode.bias(env), kick=vco_mode.kick(), bits="\n".join(bits),
        vctrl_pwl=pwl(steps, kind, [offset for _, offset, _ in steps], RAMP), step=step,
        stop=starts(steps, kind)[-1], data=name + ".txt")
    path = Path(env["DIR"]) / (name + ".sp")
    path.write_text(text)
    return path




def run(env, mode, kind):
    """Table of one deck, run again with each of RETRIES while ngspice stops."""
    path = deck(env, mode, kind)
    for retry in RETRIES + (None,):
        try:
            return ngspice.finish(path, ngspice.start(path, "tuning"), "tuning")
        except SystemExit as stop:
            if retry is None:
                raise
            ngspice.log("tuning", f"{str(stop).split(': ', 1)[-1]}, so it runs again at "
                        f"{retry[0] * 1e12:g} ps with {retry[1] * 1e12:g} ps bit edges")
        path = deck(env, mode, kind, *retry)


def measure(table, kind):
    """Frequency and differential peak-to-peak amplitude for every dwell, in code order
    for the range decks."""
    t, vd = table["time"], table["vd"]
    results = []
    times = starts(schedule(kind), kind)
    length = MEASURE if kind == "kvco" else RANGE_MEASURE
    for index in range(len(times) - 1):
        begin, end = times[index + 1] - length, times[index + 1]
        inside = (t >= begin) & (t <= end)
        results.append((frequency(t, vd, 0.0, begin, end), np.ptp(vd[inside])))
    if kind == "kvco":
        return results
    codes = [code for code, _, _ in schedule(kind)]
    return [result for _, result in sorted(zip(codes, results))]


def plot(path, tuning):
    figure, axis = plots.new_figure()
    codes = np.arange(CODES)
    for mode, colour in (("high", "tab:red"), ("low", "tab:blue")):
        low = [tuning[mode][code][0] / 1e9 for code in codes]
        high = [tuning[mode][CODES + code][0] / 1e9 for code in codes]
        axis.plot(codes, low, "o-", color=colour, markersize=3, label=f"{mode} mode, vcm - 0.4 V")
        axis.plot(codes, high, "s--", color=colour, markersize=3, label=f"{mode} mode, vcm + 0.4 V")
    for edge in WINDOW:
        axis.axhline(edge / 1e9, color="grey", linewidth=0.8)
    axis.set_xlabel("bank code")
    axis.set_ylabel("frequency (GHz)")
    axis.legend(loc="upper right", fontsize="small")
    plots.save_png(path, figure)


def main():
    env = ngspice.environment("tuning")
    Path(env["DIR"]).mkdir(parents=True, exist_ok=True)
    ngspice.prepare(env["DIR"])
    clock = time.time()

    modes = ("high", "low")
    kinds = ("low", "high")
    jobs = [(mode, kind) for mode in modes for kind in kinds]
    tables = [run(env, mode, kind) for mode, kind in jobs]
    results = {job: measure(table, job[1]) for job, table in zip(jobs, tables)}
    tuning = {mode: results[(mode, "low")] + results[(mode, "high")] for mode in modes}

    # RANGE AND OVERLAP
    bands = []
    for mode in modes:
        for code in range(CODES):
            ends = sorted((tuning[mode][code][0], tuning[mode][CODES + code][0]))
            bands.append(ends)
    f_min = tuning["low"][CODES - 1][0]
    f_max = tuning["high"][CODES][0]
    overlap = vco.band_overlap_hz(bands, *WINDOW)
    step = max(abs(tuning[mode][code + 1][0] - tuning[mode][code][0])
               for mode in modes for code in range(CODES - 1))
    span = min(abs(high - low) for low, high in bands)

    amplitudes = [amplitude for mode in modes for _, amplitude in tuning[mode]]
    table = tables[jobs.index(("high", "low"))]
    late = table["time"] > RANGE_START
    current = -np.mean(table["supply"][late])
    vcm = np.mean(table["vcm_out"][late])

    print(f"f_min_ghz = {f_min / 1e9:.4f}")
    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"overlap_min_mhz = {overlap / 1e6:.2f}")
    print(f"step_max_mhz = {step / 1e6:.2f}")
    print(f"span_min_mhz = {span / 1e6:.2f}")
    print(f"amplitude_min_mvppd = {1e3 * min(amplitudes):.0f}")
    print(f"amplitude_max_mvppd = {1e3 * max(amplitudes):.0f}")
    print(f"vcm_v = {vcm:.4f}")
    print(f"core_supply_ma = {1e3 * current:.3f}")
    print(f"cpu_s = {ngspice.children_cpu():.1f}")

    name = f"tuning_{env['CORNER']}.png"
    plot(Path(env["DIR"]) / name, tuning)
    if env["CORNER"] == "typical":
        plot(ROOT / "doc" / "plots" / name, tuning)
    for mode in modes:
        for code in range(CODES):
            ngspice.log("tuning", f"{mode} code {code:2d} "
                f"{tuning[mode][code][0] / 1e9:.4f} to {tuning[mode][CODES + code][0] / 1e9:.4f} GHz")
    ngspice.log("tuning", f"{time.time() - clock:.0f} s wall")


if __name__ == "__main__":
    main()
