#!/usr/bin/env python3
"""Closed sub-sampling loop, started at the corner's own code and vctrl with a phase error.

A whole transistor loop over the settling time costs more than 30 CPU minutes a corner, so two
runs serve in its place. The settling run has every block on transistors but the oscillator and
its dividers, which are behavioural and fitted to the transistor oscillator at the corner, and
runs until its own error has settled. The transistor run has every block on transistors, starts
from the running oscillator's own state near lock and covers ten reference cycles.
"""

import argparse
import math
import os
import subprocess
from pathlib import Path

import numpy as np

from tobrin_meas import edges, fll, loop, model_run, ngspice, plots, power, waves
from tobrin_meas.amplitude import swing_pp

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ROOT / "signoff" / "tobrin.limits.toml"
LIB = ROOT / "benches" / "lib"
BENCH = "loop"

F_REF = 160e6
T_REF = 1 / F_REF
F_VCO = 30 * F_REF
STEP = 1 / (50 * F_VCO)
# The sweep and the settling run drive the ports from the behavioural oscillator, whose phase is an
# integrator node and whose sine is exact at every time point, so no tank is read by the trapezoidal
# rule there and 25 steps a cycle hold their figures (CPU time of the transistor loop, third cut).
BEHAVIOURAL_STEP = 2 * STEP
LOGIC_MW = 0.5  # control logic estimate until it is synthesised
GAIN = "10"  # pump gain code g1 g0, the register default
REF_AMPLITUDE = 0.4  # crystal-derived sine, V peak at the source
# The squarer's input coupling leads the source by about 0.6 deg. Starting the sine at that
# phase puts its operating point on the settled bias, so the sampling edge does not drift
# over the coupling's 85 ns time constant.
REF_PHASE = -0.62
CYCLES = 10
START_ERROR = 30e-12
# The transistor run has landed up to 10 ps nearer its lock point than planned (the pump's static offset
# and the start placement), so it is planned 20 ps out, still far inside the detector's linear range.
TRANSISTOR_START_ERROR = 20e-12
# The settling run stops once its own error has stayed inside this for the ten cycles that the
# rows read, which leaves 1 ps of the 5 ps row for a tail that still moves.
SETTLED_PS = 4.0
# The transistor run's correction is judged in the cycles with more error than this.
CORRECTION_PS = 5.0
EDGE = 200e-12
# After hand-over the helper leaves the divider edge near the middle of the PFD's window, which
# sits about 0.93 ns after the reference edge (fll bench, typical; the corners move it by about
# a quarter, well inside the +-1 ns wide window). Elsewhere the PFD reports every cycle, and the
# switched-off helper pump's feedthrough charge then pulls the sampling loop off its lock point.
DIVIDER_OFFSET = 0.93e-9

# OPEN-LOOP RUNS
# The oscillator with its loads, as in the tuning bench: 12 ns for start-up and the varactor
# bias, 2.5 ns a bank code and 4 ns a vctrl step (the frequency settles within 1 ns of the
# step's 1 ns ramp).
# A run that starts from an earlier run's running state needs no start-up, only the amplitude
# and the varactor bias to settle.
START = 12e-9
START_RUNNING = 4e-9
CODE_DWELL = 2.5e-9
VCTRL_DWELL = 4e-9
MEASURE = 1.5e-9
BANK_CODES = (0, 15)
VCTRL_STEPS = (-0.1, 0.0, 0.1)
CODE_TRIES = 3

# DETECTOR SWEEP
# A sine 20 MHz above 30 f_ref moves the sampling phase by an eighth of a cycle each
# reference period, so the eight held values read cover one turn. More cycles repeat the
# same phases and moved the fits by less than 0.3 ps and 2% at typical.
SWEEP_OFFSET = F_REF / 8
SWEEP_SETTLE = 3
SWEEP_CYCLES = 9
SOURCE_OHMS = 100
SQUARER_DELAY = 0.3e-9  # reference crossing to clock edge, only to place the drifting divider

# CLOSED LOOP
# The transistor run starts from the running cores' own state and enables the sampler pump at
# T_EN. The run before that is the same with or without the later edges, so a short run up to
# T_EN finds the oscillator phase; it must hold a divider edge and a reference edge.
T_EN = 8e-9
SETTLE_EN = 4e-9
FREQUENCY_WINDOW = 5e-9
PHASE_WINDOW = 1.5 * T_REF
# At slow the loop's low gain leaves a tail that recovers about 0.004 ps/ns after its undershoot
# (-5.9 ps at 600 ns, -5.2 ps at 800 ns), so it needs about 1.3 us to settle. The run is halted and
# read after every reference cycle from SETTLE_MIN on and resumed, so it is never run again from
# the start, and a corner that settles early costs no more.
SETTLE_LONGEST = 1.6e-6
SETTLE_MIN = SETTLE_EN + (CYCLES + 10) * T_REF
HALT_AFTER = 0.1e-9  # past the rising reference edge that ends a hold
PIECE_MARK = "tobrin loop bench piece done"
TRANSISTOR_STOP = T_EN + (CYCLES + 1.2) * T_REF
STOP_GUARD = 0.5e-9  # past the last rising reference edge read
# The kit's cap_var_lvt stops a run now and then on a Newton trial (cosh overflow, then a time step
# too small), and a slightly shorter step runs through, as in the spur and tuning benches. At fast the
# open-loop decks of the 40x cores also stopped at both, and the tuning bench's decks ran at 2 ps. The
# transistor run starts at the phase run's step, so the two agree up to T_EN.
TOP_STEP_SCALES = (1.0, 0.975, 0.936, 0.48)
VARACTOR_STOPS = ("out of range for cosh", "Timestep too small")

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

{start}
.options method=trap noopiter
.control
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
let vd = v(p1) - v(p3)
let vcm_out = v(vcm)
let port_1 = v(p1)
let port_2 = v(p2)
let port_3 = v(p3)
let port_4 = v(p4)
let winding_1 = v(p1) - v(xcoil.n1a)
let winding_2 = v(p2) - v(xcoil.n1b)
let winding_3 = v(p3) - v(xcoil.n2a)
let winding_4 = v(p4) - v(xcoil.n2b)
let strap_1 = v(xcoil.b1) - v(xcoil.ncm1)
let strap_2 = v(xcoil.b2) - v(xcoil.ncm2)
let tail_a = v(xcore.tail_a)
let tail_b = v(xcore.tail_b)
let gate_vara1 = v(xcore.vara1)
let gate_vara2 = v(xcore.vara2)
let gate_varb1 = v(xcore.varb1)
let gate_varb2 = v(xcore.varb2)
linearize vd vcm_out port_1 port_2 port_3 port_4 winding_1 winding_2 winding_3 winding_4 strap_1 strap_2 tail_a tail_b gate_vara1 gate_vara2 gate_varb1 gate_varb2
wrdata {data} vd vcm_out port_1 port_2 port_3 port_4 winding_1 winding_2 winding_3 winding_4 strap_1 strap_2 tail_a tail_b gate_vara1 gate_vara2 gate_varb1 gate_varb2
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

* The operating point holds the ports where the coil carries the running cores' currents at a
* zero crossing, the tails at their running level and the varactor gates moved with their ports,
* so the cores need no start-up. The tail filter and the one-shot are left to the operating
* point, which with en high from the start is their settled state.
* A plain Newton start overflowed cosh in a core B varactor, so the operating point starts with
* gmin stepping.
.ic v(xtop.vctrl)={vctrl} v(xtop.xloop.xfilter.zero)={zero} {state}
.options method=trap klu noopiter
.control
set wr_vecnames
set wr_singlescale
save v(xtop.p1) v(xtop.p3) v(xtop.xloop.sap) v(xtop.xloop.san) v(xtop.refclk) v(xtop.xloop.sp) v(xtop.xloop.sn)
+ v(xtop.vctrl) v(xtop.xloop.xfilter.zero) v(xtop.div) v(up) v(dn) i(vsupply)
+ @m.xtop.xloop.xpump.xon.msky130_fd_pr__nfet_01v8_lvt[id] @m.xtop.xloop.xpump.xop.msky130_fd_pr__pfet_01v8_lvt[id]
+ v(xtop.xloop.xpump.x)
tran {step} {stop} 0 {step}
let port = v(xtop.p1) - v(xtop.p3)
let vin = v(xtop.xloop.sap) - v(xtop.xloop.san)
let held = v(xtop.xloop.sp) - v(xtop.xloop.sn)
let clock = v(xtop.refclk)
let vctrl = v(xtop.vctrl)
let zero = v(xtop.xloop.xfilter.zero)
let div = v(xtop.div)
let supply = i(vsupply)
let up = v(up)
let dn = v(dn)
let pump_channel = @m.xtop.xloop.xpump.xon.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xtop.xloop.xpump.xop.msky130_fd_pr__pfet_01v8_lvt[id]
let pump_across = v(xtop.xloop.xpump.x) - v(xtop.vctrl)
wrdata {data} port vin held clock vctrl zero div up dn supply pump_channel pump_across
quit
.endc
.end
"""

VARACTOR = """\
* tobrin varactor load on vctrl
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
xbias vdd ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd 0 bias
xcoil p1 p2 p3 p4 o coil
xcore p1 p2 p3 p4 vctrl b0 b1 b2 b3 mode_h mode_l {en} ib_vco vcm vdd 0 vco_core
{pins}
vctrl vctrl 0 dc {vctrl} ac 1

* A plain Newton start put 885 V across a core B varactor at typical and -40 C (cosh overflow),
* and at fast, 125 C and 1.71 V it ended on vcm = -3.1 V, so every operating point starts with
* gmin stepping and the bench checks vcm.
.options noopiter
.control
set wr_vecnames
set wr_singlescale
{control}
quit
.endc
.end
"""

VARACTOR_POINT = """\
op
let vcm_op = v(vcm)
{node_ops}
ac lin 1 {frequency} {frequency}
let capacitance = -imag(i(vctrl)) / (2 * pi * {frequency})
let common = op{index}.vcm_op
{node_copies}
wrdata {data} capacitance common {node_names}"""
VARACTOR_FREQUENCY = 1e6

FILTER = """\
* tobrin loop bench, loop filter admittance
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
vfilter vctrl 0 dc {vctrl} ac 1
vcm vcm 0 {vctrl}
xfilter vctrl vcm 0 vdd 0 loop_filter

.control
set wr_vecnames
set wr_singlescale
ac dec 1 10k 100meg
let y_real = real(-i(vfilter))
let y_imag = imag(-i(vfilter))
wrdata {data} y_real y_imag
quit
.endc
.end
"""

# The detector sweep and the settling run share this deck: tobrin_loop around the behavioural
# oscillator and divider, with the same reference path and loads.
BEHAVIOURAL = """\
* tobrin loop bench, {title}
.include {header}
.include {netlist}
.include {root}/analog/tobrin.spice
.include {lib}/logic_input.spice
.include {lib}/oscillator_behavioural.spice

xloop ref_in vdd {g0} {g1} {ss_en} 0 vdd 0 ctrl_clk up dn low high p1 p3 div vctrl vcm refclk refclkb
+ ib_vco ib_cml ib_buf ib_ssb vdd 0 tobrin_loop
vsupply vdd 0 {vdd}

* OSCILLATOR AND DIVIDER
xosc vctrl p1 p3 div vcm vdd 0 oscillator_behavioural f_nominal={f_nominal:.10g} f0={f0:.10g}
+ f1={f1:.6g} f2={f2:.6g} v0={v0:.6f} amplitude={amplitude:.5f} cm={cm:.5f} theta={theta:.9f}
+ divide=30 divider_phase={divider_phase:.9f} rs={source_ohms} c_varactor={c_varactor:.5g}
cwire_div div 0 15f  $ the top's wire estimate
xload_div div vdd 0 logic_input  $ the div4 input
cclock_b refclk 0 10f  $ clock input of the second sampler
cclockb_b refclkb 0 10f
{vctrl_source}

* REFERENCE
vref ref_src 0 sin(0 {ref_amplitude} {f_ref} 0 0 {ref_phase})
rref ref_src ref_in 50

* LOGIC
{ss_en_source}
xload_ctrl ctrl_clk vdd 0 logic_input
xload_up up vdd 0 logic_input
xload_dn dn vdd 0 logic_input
xload_low low vdd 0 logic_input
xload_high high vdd 0 logic_input

.ic {ic} v(xosc.phase)=0
.options method=trap noopiter{solver}
.control
set wr_vecnames
set wr_singlescale
save v(p1) v(p3) v(xloop.sap) v(xloop.san) v(xloop.sp) v(xloop.sn) v(refclk) v(vctrl) v(div) v(up) v(dn)
+ {extra_save}
{halt}tran {step} {stop} 0 {step}
{finish}
.endc
.end
"""

BEHAVIOURAL_TABLE = """\
let port = v(p1) - v(p3)
let vin = v(xloop.sap) - v(xloop.san)
let held = v(xloop.sp) - v(xloop.sn)
let clock = v(refclk)
let vctrl = v(vctrl)
let div = v(div)
let up = v(up)
let dn = v(dn)
let {extra} = {extra_save}
wrdata {data} port vin held clock vctrl div up dn {extra}"""

# Read at each halt of the settling run, for its stop
HALT_TABLE = """\
let held = v(xloop.sp) - v(xloop.sn)
let clock = v(refclk)
wrdata {data} held clock"""

# Sweep: the stand-in at a fixed frequency with vctrl held, so the net charge into vctrl is read.
# At fast the PFD reported a divider edge 1.14 ns after the reference edge and none at 1.11 ns, so the
# divider starts no later than DIVIDER_OFFSET.
SWEEP = dict(
    title="detector sweep", ss_en="vdd", vctrl_source="vhold vctrl 0 {vctrl}", ss_en_source="",
    ic="", solver=" klu", extra="pump", extra_save="i(vhold)", halt="", finish=BEHAVIOURAL_TABLE + "\nquit")

# Settling run: the behavioural oscillator needs no start, so the pump is enabled at SETTLE_EN.
SETTLE = dict(
    title="settling run", ss_en="ss_en", vctrl_source="",
    ss_en_source="vss_en ss_en0 0 pwl(0 0 {t_en} 0 {t_en_end} {vdd})\nrss_en ss_en0 ss_en 1k",
    ic="v(vctrl)={vctrl} v(xloop.xfilter.zero)={vctrl}", solver=" klu", extra="supply", extra_save="i(vsupply)",
    halt="stop when time > {halt_at}\n", finish=f"echo {PIECE_MARK}")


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
        before = ngspice.children_cpu()
        table = ngspice.finish(path, ngspice.start(path, BENCH), BENCH)
        self.cpu += ngspice.children_cpu() - before
        return table

    def run_retrying(self, name, text, stop):
        """A transient deck's table, run again at the shorter steps of TOP_STEP_SCALES while the
        varactor model stops it."""
        step = f"{STEP:.6g}"
        for attempt, scale in enumerate(TOP_STEP_SCALES):
            deck = name if attempt == 0 else f"{name}_retry{attempt}"
            shorter = f"{scale * STEP:.6g}"
            retried = text.replace(f"tran {step} ", f"tran {shorter} ").replace(f" 0 {step}\n", f" 0 {shorter}\n")
            if attempt > 0 and retried == text:
                raise SystemExit(f"{BENCH} bench: no tran line to retry in {name}")
            try:
                return checked(self.run(deck, retried), deck, stop)
            except SystemExit as error:
                if attempt == len(TOP_STEP_SCALES) - 1 or not any(mark in str(error) for mark in VARACTOR_STOPS):
                    raise
                ngspice.log(BENCH, f"{deck} stopped on the varactor model, retrying at "
                            f"{TOP_STEP_SCALES[attempt + 1]:g} of the step")

    def common(self):
        return dict(header=self.env["HEADER"], netlist=self.env["NETLIST"], lib=LIB, root=ROOT,
                    vdd=self.vdd, step=f"{STEP:.6g}", data="{data}")


class Session:
    """One ngspice run driven through its pipe, so that a transient can be halted, read and resumed."""

    def __init__(self, runner, name, text):
        self.runner, self.name = runner, name
        self.path = runner.dir / f"{name}.sp"
        self.path.write_text(text.replace("{data}", f"{name}.txt"))
        self.log = self.path.with_suffix(".log").open("w")
        ngspice.log(BENCH, f"running {self.path.name} in pieces")
        self.before = ngspice.children_cpu()
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.path.parent, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.read()

    def read(self):
        """Output up to the next piece mark, failing on an error line. A halt's own lines are not errors.

        ngspice 45 reports the first halt of the deck's own tran as "Too many iterations without
        convergence" and later ones as "pause requested". A run resumed from such a halt matched an
        unbroken one to 0.05 mV of held voltage, so the doAnalyses line right after a halt is dropped.
        """
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == PIECE_MARK:
                break
            lines.append(line)
        else:
            self.close()
            raise SystemExit(f"{BENCH} bench: ngspice ended during {self.path.name}, see {self.name}.log")
        kept = [line for index, line in enumerate(lines)
                if not (line.startswith("doAnalyses:") and index and "condition met: stop" in lines[index - 1])]
        errors = [kept[index] for index in ngspice.failures(kept)]
        if errors:
            self.close()
            raise SystemExit(f"{BENCH} bench: {self.path.name} stopped: {errors[0].strip()}")
        return lines

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {PIECE_MARK}\n")
        self.process.stdin.flush()
        return self.read()

    def table(self, text, data):
        """Table written by the wrdata in text to the file data."""
        path = self.runner.dir / data
        path.unlink(missing_ok=True)
        self.command(text.replace("{data}", data))
        return waves.read_table(path)

    def resume(self, halt=None):
        """Run on to halt, or to the end of the transient."""
        stop = "delete all" + (f"\nstop when time > {halt:.12g}" if halt is not None else "")
        self.command(f"{stop}\nresume")

    def close(self):
        if self.log.closed:
            return
        if self.process.poll() is None:
            try:
                rest, _ = self.process.communicate("quit\n", timeout=60)
                self.log.write(rest or "")
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()
        self.runner.cpu += ngspice.children_cpu() - self.before


def level(bit, vdd):
    return f"{vdd if bit else 0:g}"


# BAND CHOICE
def pwl(levels, dwell, edge, start=START):
    """PWL holding each level for one dwell from start, with edge-long transitions."""
    points = [f"0 {levels[0]:g}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = start + index * dwell
            points += [f"{at:.4g} {levels[index - 1]:g}", f"{at + edge:.4g} {levels[index]:g}"]
    return " ".join(points)


def oscillator_run(runner, name, mode, codes, offsets, dwell, states=None, start_state=None):
    """Frequency at the end of each dwell, the replica's common mode and the port amplitude at the end.

    With a list in states, the cores' state at the last falling zero crossing of each dwell is
    appended to it, for a later run that starts there. With a start_state the cores start running
    from it, and the first dwell begins at START_RUNNING instead of START.
    """
    vdd = runner.vdd
    if start_state is None:
        start, begin = START, "* START-UP KICK\nikick 0 p1 pwl(0 0 3n 0 3.05n 1m 3.1n 0)\n"
    else:
        start = START_RUNNING
        begin = f"* RUNNING STATE OF AN EARLIER RUN\n.ic {state_ic(start_state, '')}\n"
    bits = []
    for bit in range(4):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        bits += [f"vb{bit} b{bit}0 0 pwl({pwl(levels, dwell, EDGE, start)})", f"rb{bit} b{bit}0 b{bit} 1k"]
    text = OSCILLATOR.format(
        title=f"{mode} mode", **runner.common(), edge=f"{EDGE:g}", high=f"{T_REF / 2 - EDGE:.6g}",
        period=f"{T_REF:.6g}", mode_h=level(mode == "high", vdd), mode_l=level(mode == "low", vdd),
        bits="\n".join(bits), offsets=pwl(offsets, dwell, 1e-9, start), start=begin,
        stop=f"{start + len(codes) * dwell:.6g}")
    table = runner.run_retrying(name, text, start + len(codes) * dwell)
    t = table["time"]
    results = []
    for index in range(len(codes)):
        end = start + (index + 1) * dwell
        results.append(edges.frequency(t, table["vd"], 0.0, end - MEASURE, end))
        if states is not None:
            states.append(loop.oscillation_state(table, end - MEASURE, end))
    late = t > start + (len(codes) - 1) * dwell
    port_amplitude = swing_pp(t, table["vd"], t[-1] - MEASURE, t[-1]) / 2
    return results, float(np.mean(table["vcm_out"][late])), port_amplitude


def tuning_run(runner, name, mode, bank, offsets, state):
    """One code's frequencies at vcm plus offsets, started from a running state of the same mode, and
    the vctrl where the parabola through them reaches 30 f_ref (None where it never does)."""
    states = []
    found, vcm, port_amplitude = oscillator_run(runner, name, mode, [bank] * len(offsets), offsets,
                                                VCTRL_DWELL, states, start_state=state)
    ngspice.log(BENCH, f"{mode} mode code {bank}: " + ", ".join(
        f"vcm{step:+.2f} V {f / 1e9:.4f} GHz" for step, f in zip(offsets, found)))
    points = vcm + np.array(offsets)
    band = dict(mode=mode, bank=bank, vcm=vcm, port_amplitude=port_amplitude, points=points, found=found)
    try:
        band["vctrl"], band["tuning"], band["kvco"] = loop.quadratic_tuning(points, found, F_VCO, vcm)
    except ValueError as error:
        ngspice.log(BENCH, f"code {bank}: {error}")
        band["vctrl"] = None
    band["state"] = states[int(np.argmin(np.abs(points - (vcm if band["vctrl"] is None else band["vctrl"]))))]
    return band


def choose_band(runner):
    """The code whose band holds 30 f_ref nearest mid vctrl, and the vctrl that reaches it.

    The bank line only predicts the code. Every code tried gets a run of its own with the vctrl
    steps, so the code and vctrl never step together, and a code that needs vctrl outside the
    steps is followed by its neighbour towards 30 f_ref. The code whose vctrl lies nearest vcm wins.
    Where that vctrl still lies outside the steps, one more run centres the steps on it.
    """
    predicted, bank_states, found_banks = {}, {}, {}
    for mode in ("low", "high"):
        states = []
        found, _, _ = oscillator_run(runner, f"bank_{mode}", mode, BANK_CODES, [0.0] * len(BANK_CODES),
                                     CODE_DWELL, states)
        ngspice.log(BENCH, f"{mode} mode at vcm: " + ", ".join(
            f"code {code} {f / 1e9:.4f} GHz" for code, f in zip(BANK_CODES, found)))
        for bank, f in zip(range(16), loop.bank_frequencies(BANK_CODES, found, range(16))):
            predicted[(mode, bank)] = f
        bank_states[mode], found_banks[mode] = states, found
    mode, bank = loop.nearest(predicted, F_VCO)
    # More bank capacitance lowers the frequency, as the bank runs show at this corner.
    falling = found_banks[mode][-1] < found_banks[mode][0]
    state = bank_states[mode][int(np.argmin(np.abs(np.array(BANK_CODES) - bank)))]

    tried, codes = [], []
    for attempt in range(CODE_TRIES):
        band = tuning_run(runner, "vctrl" if attempt == 0 else f"vctrl_{attempt}", mode, bank, VCTRL_STEPS, state)
        state = band["state"]
        if band["vctrl"] is not None:
            tried.append(band)
        codes.append(bank)
        bank = loop.next_code(bank, band["vctrl"], band["points"], band["found"], F_VCO, falling, codes)
        if bank is None:
            break
    if not tried:
        raise ValueError(f"no code of {mode} mode reaches {F_VCO / 1e9:g} GHz near vcm")
    band = min(tried, key=lambda band: abs(band["vctrl"] - band["vcm"]))

    if not band["points"].min() <= band["vctrl"] <= band["points"].max():
        # The steps run outwards from vcm, so the varactors start nearest their bias.
        centre = round((band["vctrl"] - band["vcm"]) / 0.01) * 0.01
        offsets = sorted((centre + step for step in VCTRL_STEPS), key=abs)
        centred = tuning_run(runner, "vctrl_centred", mode, band["bank"], offsets, band["state"])
        if centred["vctrl"] is not None:
            band = centred
    return band


# DETECTOR SWEEP
def behavioural_deck(runner, kind, band, **values):
    """The shared deck of the sweep or the settling run, with the oscillator fitted at the corner."""
    pins = pin_levels(band)
    values = {**runner.common(), **values}
    values.update(g0=pins["g0"], g1=pins["g1"], v0=band["vcm"], amplitude=band["port_amplitude"],
                  cm=band["vcm"], source_ohms=SOURCE_OHMS, c_varactor=band["c_varactor"],
                  ref_amplitude=REF_AMPLITUDE, f_ref=f"{F_REF:g}", ref_phase=REF_PHASE)
    parts = {name: text.format(**values) for name, text in kind.items() if name != "finish"}
    parts["finish"] = kind["finish"].format(**{**values, **parts})
    return BEHAVIOURAL.format(**{**values, **parts})


def detector_sweep(runner, band):
    """Held voltage and net charge into vctrl against the sampling phase, and the loop's lock point."""
    f_in = F_VCO + SWEEP_OFFSET
    stop = (SWEEP_SETTLE + SWEEP_CYCLES + 0.2) * T_REF
    # The divider runs ahead of the reference by 26 ps a cycle, from DIVIDER_OFFSET at the first cycle
    # used to about 0.25 ns earlier at the last, inside the PFD window at every corner.
    first = SWEEP_SETTLE * T_REF + SQUARER_DELAY
    text = behavioural_deck(runner, SWEEP, band, f_nominal=f_in, f0=f_in, f1=0.0, f2=0.0, theta=0.0,
                            divider_phase=loop.divider_phase(first, DIVIDER_OFFSET, f_in, 0.0, 30),
                            vctrl=f"{band['vctrl']:.4f}", stop=f"{stop:.6g}", step=f"{BEHAVIOURAL_STEP:.6g}")
    return sweep_figures(runner.run("sweep", text), runner.vdd, band["kvco"])


def sweep_figures(table, vdd, kvco):
    """Lock point, held slope, detector gain and lags of a detector sweep's table."""
    f_in = F_VCO + SWEEP_OFFSET
    stop = (SWEEP_SETTLE + SWEEP_CYCLES + 0.2) * T_REF
    t, clock = table["time"], table["clock"]
    level_mid = vdd / 2

    start = SWEEP_SETTLE * T_REF
    falls, delays = loop.sampling_delays(t, clock, level_mid, table["port"], start, stop - T_REF, "fall")
    ends, held = loop.held_voltages(t, table["held"], clock, level_mid, start, stop)
    held = np.array([held[np.searchsorted(ends, fall)] for fall in falls])
    charge = np.array([integral(t, table["pump"], fall, fall + T_REF) for fall in falls])

    held_fit = loop.sine_fit(delays, held, f_in)
    charge_fit = loop.sine_fit(delays, charge, f_in)
    lock_delay, held_slope = loop.lock_point(held_fit, charge_fit, f_in, kvco)
    a, b, c = charge_fit
    w = 2 * math.pi * f_in
    charge_slope = loop.harmonic_slope(delays, charge, f_in, lock_delay)
    charge_at_lock = a * math.sin(w * lock_delay) + b * math.cos(w * lock_delay) + c

    # The port node lags the stand-in's source by its resistance into the buffer input.
    zeros = edges.crossings(t, table["port"], 0.0, "fall", start, stop)
    source = (np.round(zeros * f_in - 0.5) + 0.5) / f_in
    port_lag = float(np.median(zeros - source))
    vin_lag = loop.mean_lag(zeros, edges.crossings(t, table["vin"], 0.0, "fall", start, stop), 1 / f_in)

    fall, rise = reference_edges(table, vdd)
    pulses = sum(edges.crossings(t, table[name], level_mid, "rise", start, stop).size for name in ("up", "dn"))
    return dict(lock_delay=lock_delay, held_slope=held_slope, detector=charge_slope * F_REF,
                offset=-charge_at_lock / charge_slope, port_lag=port_lag, vin_lag=vin_lag, helper_pulses=pulses,
                sampler_amplitude=swing_pp(t, table["vin"], start, stop) / 2, fall=fall, rise=rise)


def integral(t, values, start, stop):
    t, values = waves.segment(t, values, start, stop)
    return float(np.trapezoid(values, t))


# CLOSED LOOP
def pin_levels(band):
    """The logic's outputs held at the corner's code, mode and the default pump gain."""
    pins = {"bias_en": 1, "vco_en": 1, "mode_h": band["mode"] == "high", "mode_l": band["mode"] == "low"}
    pins.update({f"b{bit}": (band["bank"] >> bit) & 1 for bit in range(4)})
    pins["g0"], pins["g1"] = GAIN[1] == "1", GAIN[0] == "1"
    return {name: "vdd" if high else "0" for name, high in pins.items()}


def control_pins(band):
    pins = pin_levels(band)
    order = ("bias_en", "vco_en", "mode_h", "mode_l", "b0", "b1", "b2", "b3", "g0", "g1")
    return " ".join(pins[name] for name in order)


def core_pins(band):
    pins = pin_levels(band)
    return " ".join(pins[f"b{bit}"] for bit in range(4)), f"{pins['mode_h']} {pins['mode_l']}"


def reference_edges(table, vdd):
    """First falling and rising edge of the squared reference after the detector sweep settles."""
    t, clock = table["time"], table["clock"]
    start = SWEEP_SETTLE * T_REF
    fall = edges.crossings(t, clock, vdd / 2, "fall", start, t[-1])[0]
    rise = edges.crossings(t, clock, vdd / 2, "rise", start, t[-1])[0]
    return float(fall), float(rise)


def checked(table, name, stop):
    if table["time"][-1] < 0.999 * stop:
        raise SystemExit(f"{BENCH} bench: ngspice stopped early in the {name} run")
    return table


# SETTLING RUN
def pin_voltages(band, vdd):
    """Source values of the disabled cores' bank and mode pins for a band."""
    names = [f"b{bit}" for bit in range(4)] + ["mode_h", "mode_l"]
    levels = pin_levels(band)
    return {name: vdd if levels[name] == "vdd" else 0.0 for name in names}


def varactor_points(runner, bands, bench=BENCH, enabled=False, nodes=()):
    """Small-signal capacitance on vctrl of the cores at each band's code and vctrl, disabled or
    enabled at their operating point, and the operating-point voltages of nodes there, from one deck
    with an operating point and an AC point for each."""
    if not bands:
        return []
    vdd = runner.vdd
    names = [f"node{k}" for k in range(len(nodes))]
    control, files = [], []
    for index, each in enumerate(bands):
        files.append(f"varactor_{index}.txt")
        if index:
            control += [f"alter v{name} dc={value:g}" for name, value in pin_voltages(each, vdd).items()]
            control.append(f"alter vctrl dc={each['vctrl']:.5f}")
        control.append(VARACTOR_POINT.format(
            frequency=f"{VARACTOR_FREQUENCY:g}", index=index + 1, data=files[-1],
            node_ops="\n".join(f"let {name}_op = v({node})" for name, node in zip(names, nodes)),
            node_copies="\n".join(f"let {name} = op{index + 1}.{name}_op" for name in names),
            node_names=" ".join(names)))
    pins = "\n".join(f"v{name} {name} 0 dc {value:g}" for name, value in pin_voltages(bands[0], vdd).items())
    text = VARACTOR.format(**runner.common(), pins=pins, vctrl=f"{bands[0]['vctrl']:.5f}",
                           en="vdd" if enabled else "0", control="\n".join(control))
    path = runner.dir / "varactor.sp"
    path.write_text(text)
    before = ngspice.children_cpu()
    tables = ngspice.finish(path, ngspice.start(path, bench), bench, files)
    runner.cpu += ngspice.children_cpu() - before
    found = []
    state = "enabled" if enabled else "disabled"
    for each, table in zip(bands, tables):
        loop.inside_rails(float(table["common"][0]), vdd, f"vcm of the {state} cores")
        capacitance = float(table["capacitance"][0])
        if not 0 < capacitance < 10e-12:
            raise ValueError(f"varactor load of {capacitance:.3g} F at code {each['bank']}, {each['mode']} mode, "
                             "is out of range")
        found.append((capacitance, [float(table[name][0]) for name in names]))
    return found


def varactor_loads(runner, bands, bench=BENCH):
    """Small-signal capacitance on vctrl of the disabled cores at each band's code and vctrl."""
    return [capacitance for capacitance, _ in varactor_points(runner, bands, bench)]


def varactor_load(runner, band):
    """Small-signal capacitance on vctrl of the disabled cores at the band's code and vctrl."""
    return varactor_loads(runner, [band])[0]


def measured_filter(runner, vctrl):
    """R, C1 and C2 of the loop_filter cell at the corner, from its admittance at vctrl."""
    table = runner.run("filter", FILTER.format(**runner.common(), vctrl=f"{vctrl:.5f}"))
    r, c1, c2 = fll.filter_values(table["frequency"], table["y_real"], table["y_imag"])
    return dict(r=r, c1=c1, c2=c2)


def settling_run(runner, band, sweep, slope, longest=SETTLE_LONGEST, step=BEHAVIOURAL_STEP):
    """Transistor loop around the behavioural oscillator and divider, START_ERROR from lock at SETTLE_EN,
    run until its error has stayed inside SETTLED_PS for CYCLES cycles or to longest, and whether it
    settled. slope is the held slope; None runs to longest without reading the halts."""
    theta = loop.port_phase(sweep["fall"], sweep["lock_delay"] - sweep["port_lag"], START_ERROR, F_VCO)
    f0, f1, f2 = band["tuning"]
    # The reference path is the sweep's, so its rising edges fall where they fell there.
    halts = [sweep["rise"] + (k + math.ceil((SETTLE_MIN - sweep["rise"]) / T_REF)) * T_REF + HALT_AFTER
             for k in range(int((longest - SETTLE_MIN) / T_REF))]
    halts = [halt for halt in halts if halt < longest]
    first = halts[0] if slope is not None and halts else 2 * longest
    text = behavioural_deck(runner, SETTLE, band, f_nominal=F_VCO, f0=f0, f1=f1, f2=f2, theta=theta,
                            divider_phase=loop.divider_phase(sweep["rise"], DIVIDER_OFFSET, F_VCO, theta, 30),
                            t_en=f"{SETTLE_EN:.6g}", t_en_end=f"{SETTLE_EN + EDGE:.6g}", vctrl=f"{band['vctrl']:.5f}",
                            stop=f"{longest:.6g}", step=f"{step:.6g}", halt_at=f"{first:.12g}")
    session = Session(runner, "settle", text)
    try:
        settled, stop = False, longest
        for index, halt in enumerate(halts if slope is not None else []):
            table = session.table(HALT_TABLE, "settle_halt.txt")
            if table["time"][-1] < halt:
                raise SystemExit(f"{BENCH} bench: ngspice stopped early in the settling run, at "
                                 f"{table['time'][-1] * 1e9:.1f} ns")
            errors = loop.last_errors_ps(table["time"], table["held"], table["clock"], runner.vdd / 2, slope, CYCLES)
            if loop.settled(errors, SETTLED_PS, CYCLES):
                settled, stop = True, float(table["time"][-1])
                break
            session.resume(halts[index + 1] if index + 1 < len(halts) else None)
        final = BEHAVIOURAL_TABLE.format(extra=SETTLE["extra"], extra_save=SETTLE["extra_save"], data="{data}")
        table = session.table(final, "settle.txt")
    finally:
        session.close()
    return checked(table, "settling", stop), settled


# MODEL STEP
def model_params(band, sweep, lf):
    a, d, e = loop.inverse_square_tuning(band["tuning"], VCTRL_STEPS)
    mode = band["mode"]
    params = dict(model_run.TYPICAL)
    params.update({f"osc_a_{mode}": a, f"osc_b_{mode}": 0.0, f"osc_d_{mode}": d, f"osc_e_{mode}": e,
                   "vcm": band["vcm"], "det_gain": sweep["detector"], "filter_r": lf["r"],
                   "filter_c1": lf["c1"], "filter_c2": lf["c2"]})
    extra = dict(mode=int(mode == "high"), bank=band["bank"], gain=int(GAIN, 2), f_ref=F_REF)
    return params, extra


def model_step(runner, band, sweep, lf, history):
    """The real-number model's response to the settling run's own phase step, fitted to the same runs.

    Both responses are edge timing, the port crossing against the sampling edge at each reference
    cycle, because the held voltage reads large errors compressed by the sampler's own curve.
    """
    timing = history["timing"]
    settled = float(np.mean(timing[-CYCLES:]))
    params, extra = model_params(band, sweep, lf)
    cycles = len(timing)
    extra.update(step_s=(timing[0] - settled) * 1e-12, cycles=cycles)
    values = model_run.run("step", params, runner.dir / "model_step", extra)
    modelled = np.array([values[f"error_ps_{k}"] for k in range(cycles)])
    return loop.step_difference_pct(timing, modelled, settled), modelled + settled


# TRANSISTOR RUN
def state_ic(state, prefix="xtop."):
    """.ic terms that start the cores under prefix in the running state of an open-loop run."""
    ports = loop.oscillation_start(state["ports"], state["windings"], state["straps"])
    terms = [f"v({prefix}p{k + 1})={value:.5f}" for k, value in enumerate(ports)]
    terms += [f"v({prefix}xcore.tail_{core})={value:.5f}" for core, value in zip("ab", state["tails"])]
    gates = loop.varactor_gate_start(state["gates"], state["ports"], ports)
    terms += [f"v({prefix}xcore.{node})={value:.5f}" for node, value in gates.items()]
    return " ".join(terms)


def top_run(runner, name, band, vctrl, zero, delay, stop, scales=TOP_STEP_SCALES):
    """The top level's table and the step scale it ran at, trying each scale in turn while the
    varactor model stops the run."""
    for attempt, scale in enumerate(scales):
        index = TOP_STEP_SCALES.index(scale)
        deck = name if index == 0 else f"{name}_retry{index}"
        text = TOP.format(
            title=deck, **{**runner.common(), "step": f"{scale * STEP:.6g}"}, controls=control_pins(band),
            ref_amplitude=REF_AMPLITUDE, f_ref=f"{F_REF:g}", delay=f"{delay:.6g}", ref_phase=REF_PHASE,
            t_en=f"{T_EN:.6g}", t_en_end=f"{T_EN + EDGE:.6g}", vctrl=f"{vctrl:.5f}", zero=f"{zero:.5f}",
            state=state_ic(band["state"]), stop=f"{stop:.6g}")
        try:
            return checked(runner.run(deck, text), deck, stop), scale
        except SystemExit as error:
            if attempt == len(scales) - 1 or not any(mark in str(error) for mark in VARACTOR_STOPS):
                raise
            ngspice.log(BENCH, f"{deck} stopped on the varactor model, retrying at {scales[attempt + 1]:g} of the step")


def find_start(runner, band, sweep, lf, scales=TOP_STEP_SCALES):
    """Filter voltages and reference delay that put the first pumped sample of the transistor run
    TRANSISTOR_START_ERROR from the sweep's lock point, with the oscillator at 30 f_ref, the
    run's stop and the step scale the phase run ran at.

    The running cores push charge through the varactors onto vctrl, so a run with the pump off
    up to T_EN gives that push, the frequency and the oscillator phase. The filter start is then
    moved to cancel the push, and the phase is corrected for the frequency change that this causes.
    The tank's harmonics move the port's zero crossing against the buffered sine that the sampler
    holds, so the sweep's lock delay is moved by the change in the lag from port to sampler input.
    """
    vctrl = band["vctrl"]
    table, scale = top_run(runner, "phase", band, vctrl, vctrl, 0.0, T_EN, scales)
    t = table["time"]
    window = (T_EN - FREQUENCY_WINDOW, T_EN)
    inside = (t >= window[0]) & (t <= window[1])
    f_pre = edges.frequency(t, table["port"], 0.0, *window)
    vctrl_window = float(np.mean(table["vctrl"][inside]))
    target = vctrl_window - (f_pre - F_VCO) / band["kvco"]
    late = t >= T_EN - 1e-9
    end = (float(np.mean(table["vctrl"][late])), float(np.mean(table["zero"][late])))
    preset = loop.filter_preset(target, (vctrl, vctrl), end, lf["c1"], lf["c2"], lf["r"], T_EN)
    ngspice.log(BENCH, f"pump off from vctrl {vctrl:.4f} V: {f_pre / 1e9:.5f} GHz at {vctrl_window:.4f} V, "
                f"vctrl and zero {end[0]:.4f} and {end[1]:.4f} V at T_EN; start {preset[0]:.4f} and "
                f"{preset[1]:.4f} V for {target:.4f} V")

    # The preset moves the oscillator's frequency up to T_EN and so its phase there.
    volt_seconds = loop.preset_volt_seconds((vctrl, vctrl), preset, lf["c1"], lf["c2"], lf["r"], T_EN)
    advance = band["kvco"] * volt_seconds / F_VCO

    falls, delays = loop.sampling_delays(t, table["clock"], runner.vdd / 2, table["port"],
                                         T_EN - PHASE_WINDOW, T_EN, "fall")
    period = 1 / F_VCO
    port_falls = edges.crossings(t, table["port"], 0.0, "fall", *window)
    lag = loop.mean_lag(port_falls, edges.crossings(t, table["vin"], 0.0, "fall", *window), 1 / f_pre)
    lock_delay = sweep["lock_delay"] + loop.wrapped(sweep["vin_lag"] - lag, period)
    ngspice.log(BENCH, f"port to sampler input {lag * 1e12:.1f} ps, sweep {sweep['vin_lag'] * 1e12:.1f} ps; "
                f"lock delay on the ports {lock_delay * 1e12:.1f} ps")
    shift = loop.start_delay(falls[-1] + delays[-1] - advance, falls[-1], lock_delay,
                             TRANSISTOR_START_ERROR, period)

    # Whole oscillator cycles more move the reference against the divider and keep the sampling phase.
    level_mid = runner.vdd / 2
    divided = edges.crossings(t, table["div"], level_mid, "rise", 0.0, T_EN)[-1]
    reference = edges.crossings(t, table["clock"], level_mid, "rise", 0.0, T_EN)
    offset = divided - reference[np.argmin(np.abs(reference - divided))]
    wanted = (offset - DIVIDER_OFFSET) % T_REF
    cycles = round((wanted - shift) / period) % round(T_REF / period)
    delay = shift + cycles * period

    # The run ends once the ten cycles after the pump's enable are complete.
    first = loop.first_edge_after(reference[-1] + delay, T_REF, T_EN + EDGE)
    return preset, delay, min(first + CYCLES * T_REF + STOP_GUARD, TRANSISTOR_STOP), scale


def measure(table, vdd, sweep, start_at):
    """Lock figures over the last CYCLES reference cycles and the error history from start_at."""
    t = table["time"]
    start, stop = loop.last_cycles(t, table["clock"], vdd / 2, CYCLES, edge="rise")
    window = (start + 1e-12, stop)
    ends, held = loop.held_voltages(t, table["held"], table["clock"], vdd / 2, *window)
    errors = loop.edge_errors_ps(held, sweep["held_slope"])
    falls, delays = loop.sampling_delays(t, table["clock"], vdd / 2, table["port"], start, stop, "fall")
    f_port = edges.frequency(t, table["port"], 0.0, *window)
    period = 1 / f_port
    timing = (delays - sweep["lock_delay"] + period / 2) % period - period / 2

    all_ends, all_held = loop.held_voltages(t, table["held"], table["clock"], vdd / 2, start_at, t[-1])
    history = dict(ends=all_ends, errors=loop.edge_errors_ps(all_held, sweep["held_slope"]))
    all_falls, all_delays = loop.sampling_delays(t, table["clock"], vdd / 2, table["port"], start_at, stop, "fall")
    history["falls"] = all_falls
    history["timing"] = ((all_delays - sweep["lock_delay"] + period / 2) % period - period / 2) * 1e12
    inside = (t >= start) & (t <= stop)
    figures = {
        "lock_err_ps": float(np.max(np.abs(errors))),
        "edge_err_ps": float(np.max(np.abs(timing)) * 1e12),
        "edge_offset_ps": float(np.mean(timing) * 1e12),
        "ratio_err_ppm": loop.ratio_error_ppm(t, table["div"], table["clock"], vdd / 2, vdd / 2, *window),
        "count": f_port / edges.frequency(t, table["div"], vdd / 2, *window),
        "start_err_ps": float(history["errors"][0]),
        "end_err_ps": float(errors[-1]),
        "f_vco_ghz": f_port / 1e9,
        "vctrl_v": float(np.mean(table["vctrl"][inside])),
        "port_amplitude_v": swing_pp(t, table["port"], *window) / 2,
        "sampler_amplitude_v": swing_pp(t, table["vin"], *window) / 2,
        "helper_pulses": float(edges.crossings(t, table["up"], vdd / 2, "rise", *window).size
                               + edges.crossings(t, table["dn"], vdd / 2, "rise", *window).size),
        "power_analog_mw": power.average_power_mw(t, table["supply"], vdd, start, stop),
    }
    return figures, history


def plot_lock(path, settle, transistor, title):
    """Edge timing against the lock point, a value a reference cycle, of both runs and the model."""
    figure, axis = plots.new_figure()
    axis.plot(settle["falls"] * 1e9, settle["timing"], marker=".", markersize=3, linewidth=0.8,
              label="settling run, behavioural oscillator and dividers")
    if "model" in settle:
        axis.plot(settle["falls"] * 1e9, settle["model"], linewidth=1.0, linestyle="--",
                  label="real-number model, same step")
    axis.plot(transistor["falls"] * 1e9, transistor["timing"], marker=".", markersize=3, linewidth=0.8,
              label="transistor run")
    axis.axhspan(-5, 5, color="tab:green", alpha=0.15)
    axis.set_ylabel("sampling-edge timing against lock (ps)")
    axis.set_xlabel("time (ns)")
    axis.set_title(title)
    axis.legend()
    plots.save_png(path, figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop", type=float, help="settling run length (s), in place of its own stop")
    parser.add_argument("--open-only", action="store_true", help="stop after the open-loop runs and the sweep")
    parser.add_argument("--settle-only", action="store_true", help="skip the transistor run")
    parser.add_argument("--settle-steps", type=int, default=round(1 / (BEHAVIOURAL_STEP * F_VCO)),
                        help="time steps an oscillator cycle in the settling run")
    args = parser.parse_args()
    env = ngspice.environment(BENCH)
    corner, netlist, tag = plots.run_label(os.environ, CORNERS)
    runner = Runner(env)

    band = choose_band(runner)
    band["c_varactor"] = varactor_load(runner, band)
    # The filter at the corner, with the varactors' load on vctrl added to C2
    lf = measured_filter(runner, band["vctrl"])
    lf["c2"] += band["c_varactor"]
    oscillator_cpu = runner.cpu
    sweep = detector_sweep(runner, band)
    ngspice.log(BENCH, f"lock delay {sweep['lock_delay'] * 1e12:.1f} ps, held slope "
                f"{sweep['held_slope'] * 1e-9:.2f} mV/ps, detector {sweep['detector'] * 1e-6:.4f} uA/ps, "
                f"sampler input {sweep['sampler_amplitude']:.3f} V peak, Kvco {band['kvco'] / 1e6:.1f} MHz/V, "
                f"charge zero {sweep['offset'] * 1e12:+.2f} ps from the held zero, port lag "
                f"{sweep['port_lag'] * 1e12:.1f} ps, {sweep['helper_pulses']} helper pulses")
    figures = {
        "open_cpu_s": runner.cpu,
        "oscillator_cpu_s": oscillator_cpu,
        "sweep_cpu_s": runner.cpu - oscillator_cpu,
        "code": (16 if band["mode"] == "high" else 0) + band["bank"],
        "vctrl_start_v": band["vctrl"],
        "kvco_mhz_per_v": band["kvco"] / 1e6,
        "lock_delay_ps": sweep["lock_delay"] * 1e12,
        "held_slope_mv_per_ps": sweep["held_slope"] * 1e-9,
        "detector_ua_per_ps": sweep["detector"] * 1e-6,
        "sweep_amplitude_v": sweep["sampler_amplitude"],
        "sweep_offset_ps": sweep["offset"] * 1e12,
        "sweep_port_lag_ps": sweep["port_lag"] * 1e12,
        "sweep_helper_pulses": sweep["helper_pulses"],
        "c_varactor_pf": band["c_varactor"] * 1e12,
    }
    if args.open_only:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    before = runner.cpu
    ngspice.log(BENCH, f"settling run to {SETTLED_PS:g} ps for {CYCLES} cycles, longest run {SETTLE_LONGEST * 1e9:g} ns")
    settle_table, settled = settling_run(runner, band, sweep, None if args.stop else sweep["held_slope"],
                                         args.stop or SETTLE_LONGEST, 1 / (args.settle_steps * F_VCO))
    figures["settle_cpu_s"] = runner.cpu - before
    figures["settle_longest_ns"] = SETTLE_LONGEST * 1e9
    figures["settle_stop_ns"] = settle_table["time"][-1] * 1e9
    figures["settle_settled"] = int(settled)
    if settled:
        ngspice.log(BENCH, f"settling run inside {SETTLED_PS:g} ps for {CYCLES} cycles at "
                    f"{figures['settle_stop_ns']:.1f} ns")
    else:
        ngspice.log(BENCH, f"settling run not settled inside {SETTLED_PS:g} ps by {figures['settle_stop_ns']:.1f} ns; "
                    f"the rows read its last {CYCLES} cycles as they are")
    settle, settle_history = measure(settle_table, runner.vdd, sweep, SETTLE_EN)
    for name in ("lock_err_ps", "edge_err_ps", "edge_offset_ps", "ratio_err_ppm", "start_err_ps", "end_err_ps",
                 "f_vco_ghz", "vctrl_v", "sampler_amplitude_v", "helper_pulses"):
        figures[f"settle_{name}"] = settle[name]
    figures["lock_err_ps"] = settle["lock_err_ps"]
    figures["ratio_err_ppm"] = settle["ratio_err_ppm"]
    before = ngspice.children_cpu()
    figures["step_err_pct"], settle_history["model"] = model_step(runner, band, sweep, lf, settle_history)
    figures["model_cpu_s"] = ngspice.children_cpu() - before

    transistor_history = dict(ends=np.array([]), errors=np.array([]), falls=np.array([]), timing=np.array([]))
    if not args.settle_only:
        # A transistor run that the varactor model stops goes to the next shorter step with a phase run of
        # its own at that step, because the trapezoidal rule reads the tank slower at a longer step, which
        # moves the phase by several ps over the run.
        phase_cpu, transistor_cpu, scales = 0.0, 0.0, TOP_STEP_SCALES
        while True:
            before = runner.cpu
            preset, shift, stop, scale = find_start(runner, band, sweep, lf, scales)
            phase_cpu += runner.cpu - before
            before = runner.cpu
            try:
                table, transistor_scale = top_run(runner, "transistor", band, preset[0], preset[1], shift, stop,
                                                  (scale,))
            except SystemExit as error:
                transistor_cpu += runner.cpu - before
                scales = TOP_STEP_SCALES[TOP_STEP_SCALES.index(scale) + 1:]
                if not scales or not any(mark in str(error) for mark in VARACTOR_STOPS):
                    raise
                ngspice.log(BENCH, f"transistor run stopped on the varactor model at {scale:g} of the step; "
                            f"placing it again from a phase run at {scales[0]:g}")
                continue
            transistor_cpu += runner.cpu - before
            break
        figures["phase_cpu_s"] = phase_cpu
        figures["transistor_cpu_s"] = transistor_cpu
        figures["transistor_stop_ns"] = stop * 1e9
        figures["transistor_step_scale"] = transistor_scale
        transistor, transistor_history = measure(table, runner.vdd, sweep, T_EN)
        for name in ("lock_err_ps", "start_err_ps", "end_err_ps", "count", "f_vco_ghz", "vctrl_v",
                     "port_amplitude_v", "sampler_amplitude_v", "helper_pulses"):
            figures[f"transistor_{name}"] = transistor[name]
        # The pump's average current is the filter's charge rate. With the mean error it gives the
        # loop's own detector gain, whose sign says whether the correction pulls the right way.
        start, stop = loop.last_cycles(table["time"], table["clock"], runner.vdd / 2, CYCLES, edge="rise")
        current = loop.filter_current(table["time"], table["vctrl"], table["zero"], lf["c1"], lf["c2"],
                                      start, stop, T_REF)
        inside = (transistor_history["ends"] > start) & (transistor_history["ends"] <= stop)
        mean_error = float(np.mean(transistor_history["errors"][inside]))
        figures["transistor_mean_err_ps"] = mean_error
        figures["transistor_pump_ua"] = current * 1e6
        figures["transistor_detector_ua_per_ps"] = loop.detector_gain(current * 1e6, mean_error, sweep["offset"] * 1e12)
        figures["power_mw"] = transistor["power_analog_mw"] + LOGIC_MW

        # Division and correction
        t = table["time"]
        f_start = edges.frequency(t, table["port"], 0.0, T_EN - FREQUENCY_WINDOW, T_EN)
        figures["transistor_start_offset_ppm"] = (f_start / F_VCO - 1) * 1e6
        figures["transistor_division"] = loop.division_ratio(t, table["port"], table["div"], runner.vdd / 2, start, stop)
        ends, held = loop.held_voltages(t, table["held"], table["clock"], runner.vdd / 2, start + 1e-12, stop)
        errors = loop.edge_errors_ps(held, sweep["held_slope"])
        pump = loop.switch_current(table["pump_channel"], table["pump_across"])
        charges = loop.hold_charges(t, pump, table["clock"], runner.vdd / 2, ends, STOP_GUARD / 2)
        judged, wrong = loop.correction(errors, charges, band["kvco"], CORRECTION_PS)
        figures["transistor_correction"] = loop.correction_figure(judged, wrong)
        figures["transistor_judged_cycles"] = judged
        figures["transistor_wrong_cycles"] = wrong
        ngspice.log(BENCH, "transistor run, error (ps) and pump charge (fC) a cycle: " + ", ".join(
            f"{error:+.1f} {charge * 1e15:+.2f}" for error, charge in zip(errors, charges)))
        if judged == 0:
            ngspice.log(BENCH, f"no cycle of the transistor run has more than {CORRECTION_PS:g} ps of error, "
                        "so its correction cannot be judged")
    figures["cpu_s"] = runner.cpu + figures["model_cpu_s"]

    title = f"Loop bench, {corner}, {netlist}"
    if tag == "typical":
        plot_lock(ROOT / "doc" / "plots" / "lock_typical.png", settle_history, transistor_history, title)
    plot_lock(runner.dir / f"lock_{tag}.png", settle_history, transistor_history, title)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"{BENCH} bench failed: {error}")
