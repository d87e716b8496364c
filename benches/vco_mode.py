#!/usr/bin/env python3
import re
import time
from pathlib import Path

import numpy as np

from tobrin_meas import amplitude, ngspice, phase, vco
from tobrin_meas.edges import frequency

ROOT = Path(__file__).resolve().parent.parent
CODE = 8
STEP = 4e-12               # 50 steps a cycle at 5 GHz
# With the default trtol of 7 the truncation error estimate rejected 811 of the 3747 steps
# tried in the first 10 ns of a deck and shortened many of the others, which cost 12288
# Newton iterations where 8561 do at a steady 4 ps (trtol 20).
TRTOL = 20
# ngspice stopped with a 5e-24 s time step at a tails-on edge or a kick in some runs
# and not in others, nothing in the circuit marking those times. Moving the edge by
# a few ps, or starting the sampler clocks, moved or removed the failure, so a deck
# that stops runs once more at this step.
RETRY_STEP = 3.9e-12
# At trtol 20 some mismatch samples at typical stopped 3 to 4 ns in on the varactor's cosh
# overflow, at 4 ps and at 3.9 ps alike. A deck that stops therefore runs again at trtol
# 10, and then at trtol 7 with the step and the retry step of the earlier bench.
ATTEMPTS = ((STEP, TRTOL), (STEP, 10), (STEP, 7), (RETRY_STEP, 7))
# The sampler clocks run at 160 MHz as in operation, or are held with the main
# sampler tracking.
SAMPLER_CLOCKED = True
F_CLOCK = 160e6
CLOCK_EDGE = 150e-12
CLOCK_DELAY = 1.0e-9

# TAILS
# The tail gate sits behind a pole near 80 kHz, and after every rising edge of en the
# mirror input alone recharges it, which takes some hundred nanoseconds. A recovery deck
# runs the core and the bias cell at a coarse step, with en as the logic drives it: low
# at rest, high at start-up, and low across a mode change. With en low the operating
# point converges without the varactor overflow that a mismatch sample showed during
# gmin stepping with en high. The starting decks begin at the mode-change edge, at the
# moment that deck's tails first carry HANDOVER of the current they settle to, and take
# the filtered tail gate and the one-shot's delay node from it as initial conditions.
RECOVERY_STEP = 1e-9
T_REST = 20e-9             # core supply at rest read from here
T_RISE = 320e-9            # start-up edge, with the filtered gate at vdd
WAIT = 1e-6                # the logic's wait after the tails come on
CYCLE = 12.5e-9            # ctrl_clk at 80 MHz
SWITCH_AFTER = 9 * CYCLE   # en falling to the switch edge, TailsOff
GAP = 18 * CYCLE           # en low, TailsOff and Switch
T_FALL = T_RISE + WAIT + 0.1e-6
T_BACK = T_FALL + GAP
RECOVERY_STOP = T_BACK + WAIT + 0.1e-6
RECOVERY_EDGE = 200e-12
HANDOVER = 0.9
SETTLED = 0.98             # of the final tail current, within the wait

# TIMING
# A 300 fC kick at 0.3 ns brings the cores near full swing within 1 ns. By 3 ns the core
# phase difference has settled and the output swing lies within 0.3% of its later value
# at every corner, so each window opens there. The window must hold four bins of the
# Blackman-Harris transform between the carrier and the other-resonance band. The
# resonances lie 210 to 220 MHz apart, and at the slow corner the band began 166 MHz from
# the carrier after a mode change, which needs 24 ns.
T_KICK = 0.3e-9
KICK = 2e-3                # A peak, 300 fC
KICK_WIDTH = 300e-12
SETTLE = 3e-9
WINDOW = 26e-9
# After the window the tails go off. The old mode must have died away within 6.3 ns, which
# is harder than the logic's 112.5 ns before the switches move, and the run then hands the
# core's state on.
T_OFF = SETTLE + WINDOW
EN_EDGE = 200e-12
SWITCH_EDGE = 50e-12
T_QUIET = T_OFF + 6.3e-9
T_STOP = T_QUIET + 0.2e-9
RESIDUAL = 0.5e-9          # swing read just before T_QUIET
RESIDUAL_LIMIT = 0.1       # V, differential peak to peak
RATIO = 1.045              # mode ratio, used only when the two starts agree
BAND = 0.008               # other-resonance search, +- 0.8% around its estimate

# MODE CHANGE
# A gap deck carries the core and the bias cell on at the coarse step, from the end of
# the starting deck through the switch edge and the rising edge of en to the moment the
# tails carry HANDOVER again. Its ports are tied as in the recovery deck. A change deck
# with the loads then takes the core's node voltages and runs the new mode at 4 ps.
# By then the old mode has decayed for some 600 ns, and only the samplers' kickback of
# under 1 mVpp is left on the ports. The change deck therefore kicks both modes alike, as
# the starting decks do, at nearly full tail current, where the unwanted mode has the
# most spare gain.
T_CHANGE_STOP = 4e-9
READ = 2.5e-9              # about 12 cycles, every one of which must show the new mode
MIN_SWING = 0.5            # V differential peak to peak on core A
OTHER_LIMIT = -40          # dB, the other resonance
STATE_NODES = ("vctrl", "vcm", "ibias")

COMMON = """\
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
{handover}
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

BIAS = """\
{include}ibiasen 0 biasen {high}
rbiasen biasen 0 1k
xbias biasen ibias ibcml ibpump ibfll ibbuf ibssa ibssb vdd 0 bias
* The pump and helper outputs feed no block here, so each ends in a load near its
* operating voltage.
rpump ibpump 0 10k
rfll ibfll 0 10k
"""

# Core and coil with each core's ports tied, the bank, and the mode and enable waveforms
CORE_AT_REST = """\
xcoil p1 p2 p3 p4 o coil
rtiea p1 p3 10
rtieb p2 p4 10
xcore p1 p2 p3 p4 vctrl b0 b1 b2 b3 mode_h mode_l en ibias vcm vddcore 0 vco_core
rhold vcm vctrl 1k
chold vctrl 0 20p
{bits}
imodeh 0 mode_h pwl({mode_h})
imodel 0 mode_l pwl({mode_l})
rmodeh mode_h 0 1k
rmodel mode_l 0 1k
ien 0 en pwl({en})
ren en 0 1k
"""

RECOVERY = """\
* tobrin oscillator tails, start-up and mode change
.include {header}
.include {netlist}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
{bias}
* CORE WITHOUT LOADS
* The ports of each core are tied, so the cores stay at rest at the coarse step and their
* supply carries the tail current. At rest both ports of a core sit at one voltage, so the
* ties carry no current.
{core}
.options method=trap noopiter
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
let supply = i(vddcore)
let gate = v(xcore.gtail)
let delay = v(xcore.delay)
let bypass = {vdd} - v(xcore.bypassb)
linearize supply gate delay bypass
wrdata {data} supply gate delay bypass
quit
.endc
.end
"""

TRANSIENT = """\
* tobrin oscillator modes, {first} mode first
{common}
{clocks}
* CONTROLS
* Every control and clock is a Norton source, a current across its source resistance.
* Voltage sources there stopped ngspice with a 5e-24 s time step at breakpoints, with
* the trouble reported at their branch currents.
imodeh 0 mode_h {mode_h}
imodel 0 mode_l {mode_l}
rmodeh mode_h 0 1k
rmodel mode_l 0 1k
ien 0 en pwl(0 {high} {t_off} {high} {t_off_end} 0)
ren en 0 1k

* START-UP KICK
ikick 0 p1 {kick}

* The first direct iteration of the operating point can overflow cosh in the varactor
* model, so the solution begins with gmin stepping.
.options method=trap noopiter trtol={trtol}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(p1) v(p2) v(p3) v(p4) v(outp) v(outn) v(vcm) vddcore#branch
tran {step} {stop} 0 {step}
wrnodev {state_file}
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


GAP_DECK = """\
* tobrin oscillator tails across a mode change, {first} mode to {second}
.include {header}
.include {netlist}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
{bias}
* CORE WITHOUT LOADS
* The ports of each core are tied as in the recovery deck, because at the coarse step the
* cores would run away on numerical noise once the tails carry current.
{core}
* STATE AT THE END OF THE STARTING DECK
{state}
.options method=trap noopiter
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
wrnodev {state_file}
let supply = i(vddcore)
let gate = v(xcore.gtail)
let delay = v(xcore.delay)
let bypass = {vdd} - v(xcore.bypassb)
linearize supply gate delay bypass
wrdata {data} supply gate delay bypass
quit
.endc
.end
"""

CHANGE_DECK = """\
* tobrin oscillator after a mode change, {first} mode to {second}
{common}
{clocks}
* CONTROLS
imodeh 0 mode_h {mode_h}
imodel 0 mode_l {mode_l}
rmodeh mode_h 0 1k
rmodel mode_l 0 1k
ien 0 en {high}
ren en 0 1k

* STATE AT THE END OF THE GAP
{state}
* START-UP KICK
ikick 0 p1 {kick}

.options method=trap noopiter trtol={trtol}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(p1) v(p2) v(p3) v(p4)
tran {step} {stop} 0 {step}
let vp1 = v(p1)
let vp2 = v(p2)
let vp3 = v(p3)
let vp4 = v(p4)
linearize vp1 vp2 vp3 vp4
wrdata {data} vp1 vp2 vp3 vp4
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


def bias_include(netlist, root=ROOT):
    """.include line for the bias cell when the bench's netlist does not define it."""
    text = Path(netlist).read_text()
    if re.search(r"^\s*\.subckt\s+bias\s", text, re.IGNORECASE | re.MULTILINE):
        return ""
    return f".include {root}/analog/bias.spice\n"


def bias(env):
    """Bias cell, enabled from the start, with its currents named as the benches use them."""
    return BIAS.format(include=bias_include(env["NETLIST"]), high=f"{float(env['VDD']) / 1e3:g}")


def bank(env):
    vdd = float(env["VDD"])
    return "\n".join(f"ib{bit} 0 b{bit} {vdd / 1e3 * ((CODE >> bit) & 1):g}\nrb{bit} b{bit} 0 1k"
                     for bit in range(4))


def common(env, start=None):
    """Shared deck text. start holds the initial tail gate and delay node voltages, or None
    to start from the operating point with the tails settled."""
    handover = ""
    if start is not None:
        handover = (f"* TAILS COMING UP AFTER A MODE CHANGE\n"
                    f".ic v(xcore.gtail)={start['gate']:.5g} v(xcore.delay)={start['delay']:.5g}\n")
    return COMMON.format(header=env["HEADER"], netlist=env["NETLIST"], root=ROOT,
                         vdd=float(env["VDD"]), bias=bias(env), handover=handover, bits=bank(env))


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


def kick(times=(T_KICK,), peak=KICK, width=KICK_WIDTH):
    """PWL of triangular current pulses, each of charge peak * width / 2."""
    points = ["0 0"]
    for at in times:
        points += [f"{at:.6g} 0", f"{at + width / 2:.6g} {peak:g}", f"{at + width:.6g} 0"]
    return f"pwl({' '.join(points)})"


# RECOVERY

def recovery_deck(env, stop=RECOVERY_STOP):
    high = f"{float(env['VDD']) / 1e3:g}"
    switch, switch_end = f"{T_FALL + SWITCH_AFTER:.6g}", f"{T_FALL + SWITCH_AFTER + SWITCH_EDGE:.6g}"
    en = (f"0 0 {T_RISE:.6g} 0 {T_RISE + RECOVERY_EDGE:.6g} {high} {T_FALL:.6g} {high} "
          f"{T_FALL + RECOVERY_EDGE:.6g} 0 {T_BACK:.6g} 0 {T_BACK + RECOVERY_EDGE:.6g} {high}")
    core = CORE_AT_REST.format(bits=bank(env), mode_h=f"0 {high} {switch} {high} {switch_end} 0",
                               mode_l=f"0 0 {switch} 0 {switch_end} {high}", en=en)
    text = RECOVERY.format(
        header=env["HEADER"], netlist=env["NETLIST"], vdd=float(env["VDD"]), bias=bias(env),
        core=core, step=RECOVERY_STEP, stop=f"{stop:.6g}", data="tails.txt")
    return write(env, "tails", text)


def first_reach(t, value, start, level):
    """First time at or after start at which value reaches level (rising), or raises."""
    t, value = np.asarray(t, float), np.asarray(value, float)
    if t.size < 2 or t.size != value.size or not np.all(np.isfinite(value)):
        raise ValueError("garbled waveform")
    after = np.flatnonzero((t >= start) & (value >= level))
    if after.size == 0:
        raise ValueError(f"never reaches {level:g} after {start:g} s")
    index = after[0]
    if index == 0 or t[index - 1] < start:
        return float(t[index])
    t0, t1, v0, v1 = t[index - 1], t[index], value[index - 1], value[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def high_time(t, value, level, start, stop):
    """Total time within [start, stop] during which value lies above level."""
    t, value = np.asarray(t, float), np.asarray(value, float)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise ValueError("no samples in the interval")
    times, above = t[inside], value[inside] > level
    return float(np.sum(np.diff(times)[above[:-1]]))


EDGES = {"startup": (T_RISE, T_FALL), "change": (T_BACK, RECOVERY_STOP)}


def tails(table, vdd, names=("startup", "change")):
    """Tail recovery figures after each named edge, and the handover state of the last."""
    t, current = table["time"], -table["supply"]
    figures, state = {}, None
    for name in names:
        edge, end = EDGES[name]
        final = float(np.mean(current[(t > end - 50e-9) & (t <= end)]))
        if not final > 0:
            raise ValueError(f"no tail current after the {name} edge")
        at = first_reach(t, current, edge, HANDOVER * final)
        figures[f"{name}_tail_on_ns"] = 1e9 * (at - edge)
        figures[f"{name}_tail_settled_ns"] = 1e9 * (first_reach(t, current, edge, SETTLED * final) - edge)
        wait = (t >= edge + WAIT - 5e-9) & (t <= edge + WAIT)
        figures[f"{name}_tail_at_wait_pct"] = 100 * float(np.mean(current[wait])) / final
        figures[f"{name}_bypass_ns"] = 1e9 * high_time(t, table["bypass"], vdd / 2, edge, end)
        state = {"time": at, "edge": edge, "gate": float(np.interp(at, t, table["gate"])),
                 "delay": float(np.interp(at, t, table["delay"])), "current": final}
    off = (t > T_REST + 50e-9) & (t < T_RISE)
    figures["core_off_ua"] = 1e6 * float(np.max(current[off]))
    return figures, state


def other(mode):
    return "low" if mode == "high" else "high"


def levels(env, mode):
    """Control currents (A) into mode_h and mode_l with the given mode selected."""
    high = f"{float(env['VDD']) / 1e3:g}"
    return (high, 0) if mode == "high" else (0, high)


def deck(env, first, start, step=STEP, trtol=TRTOL):
    mode_h, mode_l = levels(env, first)
    text = TRANSIENT.format(
        first=first, common=common(env, start), clocks=clocks(env, SAMPLER_CLOCKED),
        high=levels(env, "high")[0], mode_h=mode_h, mode_l=mode_l, t_off=f"{T_OFF:.6g}",
        t_off_end=f"{T_OFF + EN_EDGE:.6g}", kick=kick(), step=step, trtol=trtol,
        stop=f"{T_STOP:.6g}", state_file=f"modes_{first}.ic", data=f"modes_{first}.txt")
    return write(env, f"modes_{first}", text)


def state_lines(path, cell="xcore", nodes=STATE_NODES):
    """.ic lines for the core's own nodes from an ngspice wrnodev file.

    The ports, the coil, the supplies and the controls are left to the operating
    point, because a coil node held there would give its inductor a false current.
    So are the nodes inside the core's devices, because the varactor model's charge
    node held there overflowed cosh at the first time step.
    """
    text = Path(path).read_text() if Path(path).is_file() else ""
    values = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
        if found:
            values[found[1]] = float(found[2])
    chosen = {name: value for name, value in values.items()
              if re.fullmatch(re.escape(cell) + r"\.[^.]+", name) or name in nodes}
    if "xcore.gtail" not in chosen or not all(np.isfinite(list(chosen.values()))):
        raise ValueError(f"no usable node voltages in {path}")
    return "\n".join(f".ic v({name})={value:.6g}" for name, value in sorted(chosen.items()))


def gap_deck(env, first, state, stop):
    """Coarse deck from the end of the starting deck, whose time 0 is T_STOP, to stop."""
    vdd = float(env["VDD"])
    mode_h, mode_l = levels(env, first)
    switch, back = T_OFF + SWITCH_AFTER - T_STOP, T_OFF + GAP - T_STOP
    switch_end, high = switch + SWITCH_EDGE, levels(env, "high")[0]
    core = CORE_AT_REST.format(
        bits=bank(env), mode_h=f"0 {mode_h} {switch:.6g} {mode_h} {switch_end:.6g} {mode_l}",
        mode_l=f"0 {mode_l} {switch:.6g} {mode_l} {switch_end:.6g} {mode_h}",
        en=f"0 0 {back:.6g} 0 {back + RECOVERY_EDGE:.6g} {high}")
    text = GAP_DECK.format(
        first=first, second=other(first), header=env["HEADER"], netlist=env["NETLIST"], vdd=vdd,
        bias=bias(env), core=core, state=state, step=RECOVERY_STEP,
        stop=f"{stop:.6g}", state_file=f"gap_{first}.ic", data=f"gap_{first}.txt")
    return write(env, f"gap_{first}", text)


def change_deck(env, first, state, step=STEP, trtol=TRTOL):
    second = other(first)
    mode_h, mode_l = levels(env, second)
    text = CHANGE_DECK.format(
        first=first, second=second, common=common(env), clocks=clocks(env, SAMPLER_CLOCKED),
        high=levels(env, "high")[0], mode_h=mode_h, mode_l=mode_l, state=state, kick=kick(),
        step=step, trtol=trtol, stop=f"{T_CHANGE_STOP:.6g}", data=f"change_{first}.txt")
    return write(env, f"change_{first}", text)


def run(build, bench, attempts=((STEP,), (RETRY_STEP,))):
    """Table of the deck that build(*attempt) writes, with the next attempt whenever ngspice stops."""
    for index, attempt in enumerate(attempts):
        path = build(*attempt)
        try:
            return ngspice.finish(path, ngspice.start(path, bench), bench)
        except SystemExit as stop:
            if index == len(attempts) - 1:
                raise
            following = attempts[index + 1]
            settings = f"{following[0] * 1e12:g} ps" + (f", trtol {following[1]:g}" if len(following) > 1 else "")
            ngspice.log(bench, f"{str(stop).split(': ', 1)[-1]}, so it runs again at {settings}")


def recover(env, bench, names=("startup", "change")):
    """Run the recovery deck up to the end of the last named edge's wait, and return its
    figures and the handover state."""
    path = recovery_deck(env, EDGES[names[-1]][1])
    table = ngspice.finish(path, ngspice.start(path, bench), bench)
    return tails(table, float(env["VDD"]), names)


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


def new_mode(table, selected, resonances, begin=T_CHANGE_STOP - READ, end=T_CHANGE_STOP):
    """Figures of the new mode at the end of a change deck.

    It counts as started when core A swings by MIN_SWING, every cycle of the
    read shows the selected port pattern, the frequency lies nearer the
    selected resonance and the other pattern is OTHER_LIMIT down.
    """
    t = table["time"]
    ports = [table[f"vp{index}"] for index in range(1, 5)]
    core_a = ports[0] - ports[2]
    swing = amplitude.swing_pp(t, core_a, begin, end)
    result = {"start": 0, "frequency": float("nan"), "other_db": float("nan"),
              "swing_mvpp": 1e3 * swing, "since": float("nan")}
    if swing < MIN_SWING:
        return result
    f_running = frequency(t, core_a, 0.0, begin, end)
    nearer = vco.nearer_resonance(f_running, resonances["high"], resonances["low"])
    grown = first_reach(t, np.abs(core_a), T_KICK, MIN_SWING / 2)
    since = vco.pattern_since(t, *ports, selected, grown, end)
    carrier = f_running if nearer == selected else None
    result.update(frequency=f_running, since=float("nan") if since is None else since,
                  other_db=vco.other_pattern_db(t, *ports, selected, begin, end, carrier))
    result["start"] = int(vco.running_mode(t, *ports, begin, end) == selected and nearer == selected
                          and result["other_db"] <= OTHER_LIMIT)
    return result


def mode_change(changes, tail_pct, residual):
    """1 when the new mode starts in both directions, the tails are back within the wait
    and the old mode's swing (V) is below 100 mV well before the switches change."""
    values = [tail_pct, residual] + [change["other_db"] for change in changes.values() if change["start"]]
    if not changes or not all(np.isfinite(values)):
        raise ValueError("mode change figures missing")
    return int(all(change["start"] for change in changes.values()) and tail_pct >= 100 * SETTLED
               and residual < RESIDUAL_LIMIT)


def main():
    env = ngspice.environment("vco_mode")
    ngspice.prepare(env["DIR"])
    directory = Path(env["DIR"])
    clock = time.time()

    # TAILS
    # A start-up and a mode change begin alike, because the logic's gap pulls the filtered
    # gate to vdd as at rest, so the starting decks begin at the change edge's handover.
    cpu = {}
    before = ngspice.children_cpu()
    figures, start = recover(env, "vco_mode")
    cpu["tails"] = ngspice.children_cpu() - before
    tail_on = start["time"] - start["edge"]

    # STARTS AND CHANGES
    tables, gaps, changes = {}, {}, {}
    for first in ("high", "low"):
        before = ngspice.children_cpu()
        tables[first] = run(lambda step, trtol, first=first: deck(env, first, start, step, trtol),
                            "vco_mode", ATTEMPTS)
        cpu[first] = ngspice.children_cpu() - before

        before = ngspice.children_cpu()
        stop = T_OFF + GAP - T_STOP + tail_on
        path = gap_deck(env, first, state_lines(directory / f"modes_{first}.ic"), stop)
        gaps[first] = ngspice.finish(path, ngspice.start(path, "vco_mode"), "vco_mode")
        state = state_lines(directory / f"gap_{first}.ic")
        changes[first] = run(lambda step, trtol, first=first, state=state:
                             change_deck(env, first, state, step, trtol), "vco_mode", ATTEMPTS)
        cpu["to_" + other(first)] = ngspice.children_cpu() - before

    # SETTLED WINDOWS
    begin, end = SETTLE, T_OFF
    rests = sorted(running(tables[mode], begin, end, None)[0] for mode in ("high", "low"))
    resonances = {"low": rests[0], "high": rests[1]}
    separate = rests[1] > rests[0] * (1 + 3 * BAND)
    if not separate:
        resonances["high"] = resonances["low"] * RATIO
    results = {mode: segment(tables[mode], mode, begin, end, resonances) for mode in ("high", "low")}
    if not separate:
        for result in results.values():
            result["start"] = 0

    # NEW MODES
    news = {}
    for first, table in changes.items():
        news[first] = new_mode(table, other(first), resonances)
        if not separate:
            news[first]["start"] = 0
        gap = gaps[first]
        news[first]["tail_pct"] = -100 * float(gap["supply"][-1]) / start["current"]

    # The old mode must be gone long before the switches change.
    residual = max(amplitude.swing_pp(table["time"], table["vp1"] - table["vp3"],
                                      T_QUIET - RESIDUAL, T_QUIET) for table in tables.values())
    table = tables["high"]
    late = (table["time"] > begin) & (table["time"] < end)
    supply_ma = -1e3 * np.mean(table["supply"][late])
    vcm = float(np.mean(table["vcm_out"][late]))

    for mode in ("high", "low"):
        result = results[mode]
        print(f"{mode}_start = {result['start']}")
        print(f"{mode}_other_dbc = {result['other_dbc']:.2f}")
        print(f"{mode}_sync_deg = {result['sync_deg']:.3f}")
        print(f"{mode}_f_ghz = {result['frequency'] / 1e9:.4f}")
        print(f"{mode}_port_mvppd = {result['port_mvpp']:.0f}")
    for first, new in news.items():
        name = "to_" + other(first)
        print(f"{name}_start = {new['start']}")
        print(f"{name}_port_mvppd = {new['swing_mvpp']:.0f}")
        print(f"{name}_tail_pct = {new['tail_pct']:.2f}")
        if new["start"]:
            print(f"{name}_f_ghz = {new['frequency'] / 1e9:.4f}")
            print(f"{name}_other_db = {new['other_db']:.2f}")
        if np.isfinite(new["since"]):
            print(f"{name}_mode_ns = {1e9 * (tail_on + new['since']):.2f}")
    change = mode_change(news, figures["change_tail_at_wait_pct"], residual)
    print(f"change_start = {change}")
    print(f"out_swing_mvpp = {min(result['swing_mvpp'] for result in results.values()):.1f}")
    print(f"mode_ratio = {rests[1] / rests[0]:.4f}")
    print(f"core_supply_ma = {supply_ma:.3f}")
    print(f"vcm_v = {vcm:.4f}")
    print(f"switch_residual_mvppd = {1e3 * residual:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    for name, value in cpu.items():
        print(f"{name}_cpu_s = {value:.1f}")
    print(f"cpu_s = {ngspice.children_cpu():.1f}")
    for mode, result in results.items():
        ngspice.log("vco_mode", f"{mode} mode: {result['frequency'] / 1e9:.4f} GHz, "
            f"start {result['start']}, other {result['other_dbc']:.1f} dBc, "
            f"sync {result['sync_deg']:.2f} deg, out {result['swing_mvpp']:.0f} mVppd")
    for first, new in news.items():
        ngspice.log("vco_mode", f"{first} to {other(first)}: start {new['start']}, "
            f"{new['frequency'] / 1e9:.4f} GHz, other pattern {new['other_db']:.1f} dB, "
            f"core A {new['swing_mvpp']:.0f} mVppd, new mode from {1e9 * (tail_on + new['since']):.1f} ns "
            f"after en rises")
    ngspice.log("vco_mode", f"decks start at {1e9 * tail_on:.1f} ns after the mode-change "
                f"edge, gate {start['gate']:.4f} V, delay {start['delay']:.4f} V")
    ngspice.log("vco_mode", f"{time.time() - clock:.0f} s wall")


if __name__ == "__main__":
    main()
