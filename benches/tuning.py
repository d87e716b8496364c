#!/usr/bin/env python3
import os
import time
from pathlib import Path

import numpy as np

from tobrin_meas import ngspice, plots, vco, waves
from tobrin_meas.tuning import edge_frequency, stop_time

import vco_mode

ROOT = Path(__file__).resolve().parent.parent
CODES = 16
VCTRL_SWING = 0.4          # vctrl ends at vcm -+ 0.4 V
EDGE = 200e-12             # bank bits. 50 ps edges stopped ngspice at typical (timestep too small)
RAMP = 1e-9                # vctrl, far faster than the loop filter allows

# TIME STEP AND SOLVER
# Left to its truncation-error control, trap cut the 4 ps ceiling to about 3 ps in the running
# cores and rejected one step in four. The step is therefore held at 3 ps (66 steps a cycle at
# 5.06 GHz) through a large trtol. Held at 3.5 or 4 ps, the vcm + 0.4 V decks stopped on the
# varactor model's cosh overflow in the middle of a dwell. KLU gave the same frequencies to
# 0.01 MHz with about 14% less CPU, and vntol = 10 uV with abstol = 0.1 nA saved 7% of the
# Newton iterations and moved no frequency by 0.1 MHz.
STEP = 3e-12
TRTOL = 1000
SOLVER = "vntol=1e-5 abstol=1e-10 klu"
# A deck that stops runs again from the code that was under way, after a start of its own, at
# 2 ps with the default solver and tolerances. The codes measured before the stop stand.
RETRY_STEPS = (2e-12, 2e-12)

# RANGE DECKS
# The decks start from the operating point with the tails settled, as at the end of the
# logic's wait, and a 300 fC kick brings the cores within 1 MHz of their frequency 2 ns in.
# The codes run upward, because a bit that turns off leaves its bank nodes to rise
# through 51 kOhm, and at fast the vcm + 0.4 V decks then stopped on the varactor
# model's overflow at every retry. Read from 0.45 ns after its bit edges begin, a code lies
# within 1.3 MHz of its value after 3 ns. Where three or four bits change (codes 4, 8 and 12)
# that takes 0.7 ns.
RANGE_START = 1.6e-9
KICK_AT = 0.3e-9
KICK_PEAK = 2e-3           # A, 300 fC in 300 ps
KICK_WIDTH = 300e-12
DWELL = 0.95e-9
LONG_DWELL = 1.2e-9
RANGE_MEASURE = 0.5e-9     # last part of each dwell, two periods at 4.0 GHz with both edges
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
.options method=trap noopiter trtol={trtol} {solver}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save p1 p3 vcm vddcore#branch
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


def dwell(previous, code):
    """Dwell of a code reached from previous (None after the start)."""
    if previous is not None and bin(previous ^ code).count("1") > 2:
        return LONG_DWELL
    return DWELL


def schedule(kind, codes=range(CODES)):
    """(code, vctrl offset, dwell) of every dwell of one deck, in order.

    Each vctrl end runs as a deck of its own, because a joint step of code and
    vctrl stopped ngspice with a cosh overflow in the varactor model, and a vctrl
    step reaches the varactor gates through their 4 ns bias time constant.
    """
    offset = -VCTRL_SWING if kind == "low" else VCTRL_SWING
    codes = list(codes)
    return [(code, offset, dwell(codes[index - 1] if index else None, code))
            for index, code in enumerate(codes)]


def starts(steps):
    """Start time of every dwell, and the end of the last."""
    times = [RANGE_START]
    for step in steps:
        times.append(times[-1] + step[2])
    return times


def pwl(steps, levels, edge):
    """PWL text that holds each level for its dwell, with transitions edge long."""
    times = starts(steps)
    points = [f"0 {levels[0]:g}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points.append(f"{times[index]:.4g} {levels[index - 1]:g}")
            points.append(f"{times[index] + edge:.4g} {levels[index]:g}")
    return " ".join(points)


def deck(env, mode, kind, steps, step=STEP, name=None):
    vdd = float(env["VDD"])
    bits = []
    for bit in range(4):
        levels = [vdd * ((code >> bit) & 1) for code, _, _ in steps]
        bits.append(f"vb{bit} b{bit}0 0 pwl({pwl(steps, levels, EDGE)})")
        bits.append(f"rb{bit} b{bit}0 b{bit} 1k")
    name = name or f"tuning_{mode}_{kind}"
    text = DECK.format(
        title=f"{mode} mode, {kind}", header=env["HEADER"], netlist=env["NETLIST"], root=ROOT,
        vdd=vdd, mode_h=vdd if mode == "high" else 0, mode_l=0 if mode == "high" else vdd,
        bias=vco_mode.bias(env), kick=vco_mode.kick((KICK_AT,), KICK_PEAK, KICK_WIDTH),
        bits="\n".join(bits),
        vctrl_pwl=pwl(steps, [offset for _, offset, _ in steps], RAMP), step=step, trtol=TRTOL,
        solver=SOLVER if step == STEP else "", stop=f"{starts(steps)[-1]:.6g}", data=name + ".txt")
    path = Path(env["DIR"]) / (name + ".sp")
    path.write_text(text)
    return path


def measure(table, steps, stop=None):
    """{code: (frequency, differential peak-to-peak amplitude)} of every dwell that ends by stop."""
    t, vd = table["time"], table["vd"]
    results = {}
    times = starts(steps)
    for index, (code, _, _) in enumerate(steps):
        begin, end = times[index + 1] - RANGE_MEASURE, times[index + 1]
        if stop is not None and end > stop:
            break
        inside = (t >= begin) & (t <= end)
        results[code] = (edge_frequency(t, vd, begin, end), np.ptp(vd[inside]))
    return results


def stopped_part(path, steps):
    """Results of the dwells that a stopped deck finished, from its table and its log.

    The last code always runs again, so a retry is never empty.
    """
    log = path.with_suffix(".log")
    stop = stop_time(log.read_text(errors="replace")) if log.is_file() else None
    if stop is None:
        return {}
    try:
        return measure(waves.read_table(path.with_suffix(".txt")), steps[:-1], stop)
    except ValueError:
        return {}


def run(env, mode, kind):
    """{code: (frequency, amplitude)} of one vctrl end and the table of its last deck.

    A deck that stops runs again, from the code under way, at each of RETRY_STEPS in turn.
    """
    results = {}
    codes = list(range(CODES))
    for attempt, step in enumerate((STEP,) + RETRY_STEPS):
        steps = schedule(kind, codes)
        name = f"tuning_{mode}_{kind}" + (f"_from{codes[0]}" if attempt else "")
        path = deck(env, mode, kind, steps, step, name)
        before = ngspice.children_cpu()
        try:
            table = ngspice.finish(path, ngspice.start(path, "tuning"), "tuning")
        except SystemExit as stop:
            ngspice.log("tuning", f"{path.name} {ngspice.children_cpu() - before:.1f} s CPU")
            if attempt == len(RETRY_STEPS):
                raise
            results.update(stopped_part(path, steps))
            codes = [code for code in codes if code not in results]
            ngspice.log("tuning", f"{str(stop).split(': ', 1)[-1]}, so codes {codes[0]} to "
                        f"{codes[-1]} run again at {RETRY_STEPS[attempt] * 1e12:g} ps")
            continue
        ngspice.log("tuning", f"{path.name} {ngspice.children_cpu() - before:.1f} s CPU")
        results.update(measure(table, steps))
        return [results[code] for code in range(CODES)], table


def plot(path, tuning, title):
    figure, axis = plots.new_figure()
    axis.set_title(title)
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
    runs = [run(env, mode, kind) for mode, kind in jobs]
    results = {job: result for job, (result, _) in zip(jobs, runs)}
    tables = [table for _, table in runs]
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

    corner, netlist, tag = plots.run_label(os.environ, ROOT / "signoff" / "tobrin.limits.toml")
    title = f"Oscillator tuning, {corner}, {netlist}"
    plot(Path(env["DIR"]) / f"tuning_{tag}.png", tuning, title)
    if tag == "typical":
        plot(ROOT / "doc" / "plots" / "tuning_typical.png", tuning, title)
    for mode in modes:
        for code in range(CODES):
            ngspice.log("tuning", f"{mode} code {code:2d} "
                f"{tuning[mode][code][0] / 1e9:.4f} to {tuning[mode][CODES + code][0] / 1e9:.4f} GHz")
    ngspice.log("tuning", f"{time.time() - clock:.0f} s wall")


if __name__ == "__main__":
    main()
