#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# This script's own name hides the model folder, so loop_design is imported from its folder.
sys.path.insert(0, str(ROOT / "model"))

import divider as divider_bench  # noqa: E402  benches/divider.py
import loop as loop_bench  # noqa: E402  benches/loop.py
import loop_design  # noqa: E402
from tobrin_meas import edges, fll, loop, model_fit, model_run, netlist, ngspice, varactor, waves  # noqa: E402
from tobrin_meas.amplitude import swing_pp  # noqa: E402

BENCH = "model"
RATES = {1: 160e6, 0: 156.25e6}
DIVIDE = 30
MODES = {0: "low", 1: "high"}

# OPEN-LOOP OSCILLATOR RUNS
# One deck a mode, which starts the oscillator with its loads (the loop bench's deck) afresh at each
# point (bank, vctrl - vcm). Each start's operating point puts every slow bias node where it
# settles, so no point is read while one of them recovers from a step:
# - The varactor gates reach vvar through 13 kOhm with a time constant of 4 to 6 ns, and a vctrl
#   step moves them with it at first, so a Kvco read a few ns after a step came out up to 13% low
#   at slow.
# - A bank step is not settled within a few ns either (the off switches' nodes rise through
#   51 kOhm). In the low mode code 0 reached from code 15 read 9 MHz low and code 15 reached from
#   code 0 read 9 MHz high at typical 2.2 ns after the step, and 32 MHz high at slow.
# The start itself leaves the frequency up to 2 MHz from its settled value off vcm. At typical the
# reading over 2.1 to 3.0 ns lay within 0.3 MHz of 3.3 to 4.2 ns at code 8 and vcm - 0.13, vcm and
# vcm + 0.13 V, so the vctrl points read over 2.1 to 3.0 ns and the bank points over 1.8 to 2.7 ns.
# The high mode also reads the top of its range (code 0 at vcm + 0.4 V, as in the tuning bench),
# which is not fitted. The low mode takes bank codes alone, and its vctrl terms are the high mode's
# scaled by the bank step, because the bank and the varactors load the same ports through the
# same coil.
VCTRL_CODE = 8
SETTLED_START = 3.0e-9
BANK_START = 2.7e-9
STARTS = {
    1: [(0, 0.0, BANK_START), (15, 0.0, BANK_START), (8, -0.13, SETTLED_START), (8, 0.0, SETTLED_START),
        (8, 0.13, SETTLED_START)],
    0: [(0, 0.0, BANK_START), (15, 0.0, BANK_START)],
}
TOP = (0, 0.4, BANK_START)
# A start that stops runs again at 3.9 ps, the tuning bench's retry step (at fast the high mode's
# start at vcm + 0.13 V stopped at 4.17, 4.06 and 3.96 ps and ran at 3.9 ps), and then from rest:
# the tails off at the operating point and enabled at 0.3 ns, as the other oscillator benches start.
# The enable path takes about 5 ns, which such a start adds to its length, with its kick at 3 ns.
RETRIES = ((1.0, False), (0.936, False), (1.0, True))
# At 4.17 ps the top start stopped at typical in its place after the vctrl starts, at fast after code
# 0 or code 15, and at typical and fast as the first start. At 3.9 ps it ran in its place at all three
# corners and read the same frequency (5.0243 GHz at typical), so it takes that step from its first run.
FIRST_SCALES = {TOP: 0.936}
REST_ENABLE = 0.3e-9
REST_KICK = 3e-9
REST_DELAY = 5e-9
STOP_MARKS = ("out of range", "aborted", "too small")
# The ports oscillate at full swing within 1 ns of a kick at 0.2 ns. A schedule that steps inside
# one run (the noise bench's kick run) holds each later setting for DWELL.
KICK_AT = 0.2e-9
FIRST_DWELL = 3e-9
DWELL = 2.2e-9
MEASURE = 0.9e-9

OSCILLATOR = """\
* tobrin model bench, open-loop oscillator, {title}
.include {header}
.include {netlist}
.include {lib}/serializer_input.spice
.include {lib}/vco_loads.spice

vdd vdd 0 {vdd}
xbias vdd ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd 0 bias
xcoil p1 p2 p3 p4 o coil
{core}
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
{vctrl_source}
rvctrl vsource vctrl 100
cvctrl vctrl 0 2p

* START-UP KICK
ikick 0 p1 pwl(0 0 {kick} 0 {kick_top} 2m {kick_end} 0)

{extra}
.options method=trap noopiter
.control
set wr_vecnames
set wr_singlescale
{control}
quit
.endc
.end
"""

RUN = """\
tran {step} {stop} 0 {step}
let vd = v(p1) - v(p3)
let vcm_out = v(vcm)
let vctrl_out = v(vctrl)
{lets}
linearize vd vcm_out vctrl_out {saved}
wrdata {data} vd vcm_out vctrl_out {saved}"""


def dwell_times(count, first=None):
    """Start and end of each setting of a schedule."""
    first = first or FIRST_DWELL
    starts = [0.0] + [first + DWELL * index for index in range(count - 1)]
    ends = [first + DWELL * index for index in range(count)]
    return starts, ends


def step_pwl(levels, starts, ramp):
    """PWL holding each level from its start, moving to the next over ramp."""
    points = [f"0 {levels[0]:g}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = starts[index]
            points += [f"{at:.5g} {levels[index - 1]:g}", f"{at + ramp:.5g} {levels[index]:g}"]
    return " ".join(points)


def core_nets(runner, bank_nets=("b0", "b1", "b2", "b3"), mode_nets=("mode_h", "mode_l"), en="vdd", vctrl="vctrl"):
    nets = {f"p{index}": f"p{index}" for index in range(1, 5)}
    nets.update({f"b{bit}": bank_nets[bit] for bit in range(4)})
    nets.update(vctrl=vctrl, mode_h=mode_nets[0], mode_l=mode_nets[1], en=en, ibias="ib_vco", vcm="vcm",
                vdd="vdd", vss="0")
    return nets


def varactor_nodes(runner):
    """The deck's names of the varactor gates and of the node that biases them."""
    nets = core_nets(runner)
    gates, bias = netlist.varactor_bias(Path(runner.env["NETLIST"]))
    return [netlist.hierarchical(gate, nets, "xcore") for gate in gates], netlist.hierarchical(bias, nets, "xcore")


def oscillator_deck(runner, title, mode, schedule, vctrl_source=None, extra="", saves=None, supply=None,
                    stop=None, first=None):
    """The oscillator with its loads through a schedule of (bank, vctrl - vcm), the first setting
    held for first.

    saves maps names to expressions written besides vd, vcm_out and vctrl_out.
    """
    vdd = runner.vdd
    source = Path(runner.env["NETLIST"])
    nets = core_nets(runner)
    starts, ends = dwell_times(len(schedule), first)
    bits = []
    for bit in range(4):
        levels = [vdd * ((bank >> bit) & 1) for bank, _ in schedule]
        bits += [f"vb{bit} b{bit}0 0 pwl({step_pwl(levels, starts, loop_bench.EDGE)})", f"rb{bit} b{bit}0 b{bit} 1k"]
    if vctrl_source is None:
        offsets = step_pwl([offset for _, offset in schedule], starts, loop_bench.EDGE)
        vctrl_source = f"evctrl vsource voffset vcm 0 1\nvoffset voffset 0 pwl({offsets})"
    saves = saves or {}
    text = OSCILLATOR.format(
        title=title, **runner.common(), core=netlist.instance_line(source, "vco_core", "xcore", nets),
        edge=f"{loop_bench.EDGE:g}", high=f"{loop_bench.T_REF / 2 - loop_bench.EDGE:.6g}",
        period=f"{loop_bench.T_REF:.6g}", mode_h=loop_bench.level(mode == "high", vdd),
        mode_l=loop_bench.level(mode == "low", vdd), bits="\n".join(bits), vctrl_source=vctrl_source,
        kick=f"{KICK_AT:g}", kick_top=f"{KICK_AT + 0.05e-9:g}", kick_end=f"{KICK_AT + 0.15e-9:g}", extra=extra,
        control=RUN.format(step=runner.common()["step"], stop=f"{stop or ends[-1]:.6g}", data="{data}",
                           lets="\n".join(f"let {name} = {value}" for name, value in saves.items()),
                           saved=" ".join(saves)))
    if supply:
        text = text.replace(f"vdd vdd 0 {vdd}\n", f"vdd vdd 0 {supply}\n", 1)
    return text, ends


def starts_deck(runner, name, mode, points, saves, step=None, first=0, rest=False, steps=None):
    """One deck that starts the oscillator afresh from its operating point at each (bank,
    vctrl - vcm, length), writing a table for each, and the names of those tables. Tables are
    numbered from first. From rest, the tails are enabled at REST_ENABLE and each start is
    REST_DELAY longer. steps gives each start a step of its own in place of step."""
    vdd = runner.vdd
    step = step or runner.common()["step"]
    steps = steps or [step] * len(points)
    delay = REST_DELAY if rest else 0.0
    lets = "\n".join(f"let {key} = {value}" for key, value in saves.items())
    control, files = [], []
    for index, (bank, offset, length) in enumerate(points):
        files.append(f"{name}_{first + index}.txt")
        if index:
            control += [f"alter vb{bit} dc={vdd * ((bank >> bit) & 1):g}" for bit in range(4)]
            control.append(f"alter voffset dc={offset:g}")
        control.append(RUN.format(step=steps[index], stop=f"{length + delay:.6g}", data=files[-1], lets=lets,
                                  saved=" ".join(saves)))
    bank, offset, _ = points[0]
    bits = []
    for bit in range(4):
        bits += [f"vb{bit} b{bit}0 0 dc {vdd * ((bank >> bit) & 1):g}", f"rb{bit} b{bit}0 b{bit} 1k"]
    source = Path(runner.env["NETLIST"])
    kick = REST_KICK if rest else KICK_AT
    extra = f"ven en0 0 pwl(0 0 {REST_ENABLE:g} 0 {REST_ENABLE + loop_bench.EDGE:g} {vdd:g})\nren en0 en 1k" if rest else ""
    text = OSCILLATOR.format(
        title=f"{mode} mode, starts", **runner.common(),
        core=netlist.instance_line(source, "vco_core", "xcore", core_nets(runner, en="en" if rest else "vdd")),
        edge=f"{loop_bench.EDGE:g}",
        high=f"{loop_bench.T_REF / 2 - loop_bench.EDGE:.6g}", period=f"{loop_bench.T_REF:.6g}",
        mode_h=loop_bench.level(mode == "high", vdd), mode_l=loop_bench.level(mode == "low", vdd),
        bits="\n".join(bits), vctrl_source=f"evctrl vsource voffset vcm 0 1\nvoffset voffset 0 dc {offset:g}",
        kick=f"{kick:g}", kick_top=f"{kick + 0.05e-9:g}", kick_end=f"{kick + 0.15e-9:g}", extra=extra,
        control="\n".join(control))
    return text, files


def stopped_starts(log_text, count):
    """Indices of the starts that ngspice stopped, from a starts deck's log. ngspice goes on after
    a stopped start, and linearize stretches its table to full length, so the log is read: each
    start's part begins at its initial transient solution. A log without exactly count parts
    marks every start."""
    parts = log_text.split("Initial Transient Solution")[1:]
    if len(parts) != count:
        return list(range(count))
    return [index for index, part in enumerate(parts) if any(mark in part for mark in STOP_MARKS)]


def run_starts(runner, name, mode, points, saves):
    """Tables of the starts deck. The kit's cap_var_lvt stops ngspice now and then with `out of
    range for cosh` on a Newton trial during a start, and a slightly different step runs through
    (as in the spur and tuning benches), so the starts that stopped run again at shorter steps."""
    tables, again = {}, list(range(len(points)))
    for attempt, (scale, rest) in enumerate(RETRIES):
        scales = [FIRST_SCALES.get(points[index], scale) if attempt == 0 else scale for index in again]
        steps = [f"{each * float(runner.common()['step']):.5g}" for each in scales]
        deck_name = name if attempt == 0 else f"{name}_retry{attempt}"
        text, files = starts_deck(runner, deck_name, mode, [points[index] for index in again], saves, rest=rest,
                                  steps=steps)
        path = runner.dir / f"{deck_name}.sp"
        path.write_text(text)
        before = ngspice.children_cpu()
        try:
            found = ngspice.finish(path, ngspice.start(path, BENCH), BENCH, files)
            runner.cpu += ngspice.children_cpu() - before
            tables.update(zip(again, found))
            return [tables[index] for index in range(len(points))]
        except SystemExit as error:
            runner.cpu += ngspice.children_cpu() - before
            if "out of range for cosh" not in str(error):
                raise
        stopped = stopped_starts(path.with_suffix(".log").read_text(errors="replace"), len(again))
        for position, index in enumerate(again):
            if position not in stopped:
                tables[index] = waves.read_table(runner.dir / files[position])
        again = [index for position, index in enumerate(again) if position in stopped]
        ngspice.log(BENCH, f"{deck_name} stopped on the varactor model at {len(again)} start(s), which run again")
    raise SystemExit(f"{BENCH} bench: the varactor model stopped {name} at every retry")


def run_retrying(runner, name, text):
    """A deck's table, run once more at a 2.5% shorter step if the varactor model overflowed.

    The kit's cap_var_lvt stops ngspice now and then with `out of range for cosh` on a Newton
    trial at the first steps of a run started with the tails on, and a slightly different step
    runs through (as in the spur bench).
    """
    try:
        return runner.run(name, text)
    except SystemExit as error:
        if "out of range for cosh" not in str(error):
            raise
    step = runner.common()["step"]
    retried = text.replace(f"tran {step} ", f"tran {0.975 * float(step):.5g} ").replace(
        f" 0 {step}\n", f" 0 {0.975 * float(step):.5g}\n")
    if retried == text:
        raise SystemExit(f"{BENCH} bench: no tran line to retry in {name}")
    ngspice.log(BENCH, f"{name} stopped on the varactor model, retrying at a shorter step")
    return runner.run(name, retried)


# HELPER PFD WINDOWS
# fll_pfd with its clock drivers, the helper pump on the bias cell and the logic's inputs as in the
# fll bench, but three divider edges beyond each window edge instead of a sweep, one a reference
# cycle. They sit where every corner and crossing gives pulses of 0.15 to 2.5 ns: the fll bench
# found the windows 0.30 to 0.51 ns and 0.72 to 1.34 ns wide either side of a centre that lies
# 0.68 to 1.22 ns after the reference. Pulses under about 150 ps come out shortened by the output
# gates, so the fit starts at 150 ps, not at the fll bench's 60 ps.
# An early edge must not follow a late one or one inside the window (the fll note's sweep order),
# so the late edges come first. The wide window also takes an edge inside it between its late and
# early edges, because each edge's pulses are counted over half a period either side and would
# take the tail of the last 1.2 ns late pulse.
PFD_PERIOD = 6.25e-9
PFD_CENTRE = 1.0e-9
PFD_EDGES = {False: (1.0e-9, 2.1e-9, 2.3e-9, 2.5e-9, 0.15e-9, -0.05e-9, -0.25e-9),
             True: (1.0e-9, 2.9e-9, 3.1e-9, 3.3e-9, 1.0e-9, -0.35e-9, -0.55e-9, -0.75e-9)}  # offsets from the reference
PFD_HIGH = 1.5e-9
PFD_FIT = (150e-12, 2.5e-9)
PFD_TRAN_STEP = 50e-12

PFD_DECK = """\
* tobrin model bench, helper PFD windows
.include {header}
.include {netlist}

vdd vdd 0 {vdd}

* BIAS
xbias vdd ib_vco ib_cml ib_pump pump_bias ib_buf ib_ssa ib_ssb vdd 0 bias
vl_vco ib_vco 0 1.2
vl_cml ib_cml 0 0.6
vl_pump ib_pump 0 0.6
vl_buf ib_buf 0 0.6
vl_ssa ib_ssa 0 0.6
vl_ssb ib_ssb 0 0.6

* REFERENCE AND DIVIDER EDGES
vref_source ref_source 0 pulse(0 {vdd} {ref_delay:.6g} 40p 40p {high:.6g} {period:.6g})
vdiv_source div_source 0 pwl({div_pwl})

* CLOCK DRIVERS
xrd1n ref_mid ref_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd1p ref_mid ref_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd2n ref ref_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd2p ref ref_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd1n div_mid div_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd1p div_mid div_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd2n div div_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd2p div div_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cref ref 0 20f  $ wire and the other loads of the squarer output
cdiv div 0 10f  $ wire from the divider

* CONTROLS
vwide wide 0 pwl(0 0 {handover:.6g} 0 {handover_end:.6g} {vdd})
ven_pump en_pump 0 pwl(0 {vdd} {handover:.6g} {vdd} {handover_end:.6g} 0)

* HELPER PATH
xpfd ref div vdd wide up dn vdd 0 fll_pfd
xpump up dn en_pump pump_out pump_bias vdd 0 fll_pump {pump_parameters}
vpump pump_out 0 {vcm}
xmon_up up_seen up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmon_upp up_seen up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmon_dn dn_seen dn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmon_dnp dn_seen dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cup up 0 10f
cdn dn 0 10f

.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran {step:.6g} {stop:.6g}
wrdata {data} v(ref) v(div) v(up) v(dn) v(wide)
quit
.endc
.end
"""

# HOLD
# loop_filter with the top level's values, both nodes pulled HOLD_OFFSET below vcm through 10 MOhm
# in the operating point, vcm through the replica's 2 kOhm, and hold asserted at HOLD_AT.
HOLD_OFFSET = -0.3
HOLD_AT = 2e-9
HOLD_STOP = 602e-9
HOLD_FINAL = 50e-9

HOLD_DECK = """\
* tobrin model bench, hold time constant
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
vcm_source vcm_ideal 0 {vcm}
rcm vcm_ideal vcm {vcm_ohms}
xfilter vctrl vcm hold vdd 0 loop_filter {filter_parameters}
vstart start 0 {start}
rstart start vctrl 10meg
vhold hold 0 pwl(0 0 {hold_at:.6g} 0 {hold_end:.6g} {vdd})

.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran 0.5n {stop:.6g}
let hold_vctrl = v(vctrl)
wrdata {data} hold_vctrl
quit
.endc
.end
"""

# WINDOW AND HELPER PUMP
WINDOW_SPAN = 0.25
WINDOW_STEP = 2e-3
VCM_SOURCE_OHMS = 2e3  # the oscillator replica's output, as in the fll bench
PUMP_SPAN = 0.1

# DIVIDER AND DEAD OSCILLATOR
# With the oscillator dead the ports sit at their common mode, div2_cml runs as a two-latch ring,
# and the chain's output is read over the last FREE_WINDOW of the run. The chain's highest dividing
# frequency comes from the divider bench's bisection, which starts near the ring's frequency.
FREE_STOP = 2e-9
FREE_WINDOW = 1.2e-9
FREE_STEP = 5e-12
DEAD_AMPLITUDE = 0.2  # V, differential peak below which a start counts as dead

# DETECTOR
# The detector blocks alone, as tobrin_loop wires them, from the bias cell: the squarer from the
# reference through 50 Ohm, ss_buffer from a sine through the port's source resistance, the sampler,
# the pulser and the pump into a held vctrl. Two runs:
# - The lock point. The sine runs an eighth of f_ref above 30 f_ref, so eight reference cycles after
#   one for settling step the sampling phase once round the oscillator cycle. Sine fits of the held
#   voltage and the charge give the stable zero and the held slope. The run takes 25 steps an
#   oscillator cycle, which moved its figures by under 1% from 50 at typical, and KLU.
# - The gain. ss_buffer limits, so the charge per cycle is steep only within about 6 ps of its zero
#   and flattens beyond, and a harmonic fit to eight phases 45 deg apart read the slope 9 to 23% low.
#   The second run steps the phase 3 deg a cycle across the charge's stable zero and takes the slope
#   there from a cubic through the points within 6 ps of it. ctrl_clk's divider loads alternate
#   reference edges differently, so alternate cycles sample about 0.35 ps apart and pump with an
#   offset of their own, which the fit takes out. The run reads from the sixth reference cycle,
#   because with one settling cycle its first three cycles read up to 1.5 fC below a longer run at
#   the same delays. It takes 50 steps an oscillator cycle, because at fast 25 steps read the slope
#   8% high against 50 and 100 steps, which agreed within 1%.
DETECTOR_OFFSET = loop_bench.F_REF / 8
DETECTOR_SETTLE = 1
DETECTOR_CYCLES = 8
DETECTOR_STEP = 2 * loop_bench.STEP
FINE_OFFSET = loop_bench.F_REF / 120
FINE_SETTLE = 5
FINE_CYCLES = 14
FINE_SPAN = 6e-12
FINE_STEP = loop_bench.STEP

DETECTOR = """\
* tobrin model bench, detector blocks
.include {header}
.include {netlist}
.include {lib}/logic_input.spice

vdd vdd 0 {vdd}
xbias vdd ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd 0 bias
* Bias outputs of blocks that this deck leaves out
vspare_vco ib_vco 0 {half}
vspare_cml ib_cml 0 {half}
vspare_fll ib_fll 0 {half}
vspare_buf ib_buf 0 {half}
vspare_ssb ib_ssb 0 {half}

* OSCILLATOR PORT
vport_p port_p 0 sin({cm} {half_amplitude} {f_in} 0 0 {phase})
vport_n port_n 0 sin({cm} -{half_amplitude} {f_in} 0 0 {phase})
rport_p port_p p1 {source_ohms}
rport_n port_n p3 {source_ohms}

* REFERENCE
vref ref_src 0 sin(0 {ref_amplitude} {f_ref} 0 0 {ref_phase})
rref ref_src ref_in 50
xsquarer ref_in refclk refclkb vdd 0 ref_squarer
xpulser refclk vdd pulse vdd 0 ss_pulser
xctrl refclk ctrl_clk vdd 0 tspc_div2
xload_ctrl ctrl_clk vdd 0 logic_input
xload_pfd refclk vdd 0 logic_input  $ the helper PFD's reference input
cclock_b refclk 0 10f  $ clock input of the second sampler
cclockb_b refclkb 0 10f
cwire_refclk refclk 0 30f  $ wire estimate, as the top
cwire_refclkb refclkb 0 20f  $ wire estimate, as the top

* SUB-SAMPLING DETECTOR
xssa p1 p3 sap san ib_ssa vdd 0 ss_buffer
xsampler sap san refclk refclkb sp sn vdd 0 ss_sampler
xpump sp sn pulse {g0} {g1} vctrl ib_pump vdd 0 ss_pump
cwire_sap sap 0 5f  $ wire estimate, as the top
cwire_san san 0 5f
cwire_sp sp 0 5f
cwire_sn sn 0 5f
cwire_pulse pulse 0 5f
cwire_vctrl vctrl 0 20f
vhold vctrl 0 {vctrl}

.options method=trap klu
.control
set wr_vecnames
set wr_singlescale
save v(p1) v(p3) v(port_p) v(port_n) v(sp) v(sn) v(sap) v(san) v(refclk) i(vhold)
tran {step} {stop} 0 {step}
let port = v(port_p) - v(port_n)
let vin = v(sap) - v(san)
let held = v(sp) - v(sn)
let clock = v(refclk)
let pump = i(vhold)
wrdata {data} port vin held clock pump
quit
.endc
.end
"""

# RUNNING VARACTOR LOAD
# The filter sees the varactors as the running cores drive them. Each gate swings about 1 V peak to
# peak about vvar, so the load on vctrl is the varactor's capacitance averaged over that swing, not
# its capacitance at rest, where vvar is off and the gates sit near ground. It is put together from:
# - an operating point of the enabled cores at each case's code and vctrl, with an AC point on vctrl,
#   which gives the load without swing and each gate's bias;
# - each varactor's C-V curve at the corner, from a slow ramp of its gate;
# - the swing across each varactor over the reading window of the nearest oscillator start of the
#   case's mode, whose mean C takes the place of the C at the bias. The kit's varactor holds its
#   charge between the gate and an inner node behind its well resistance (p2), so the swing is read
#   there. The swing grows as vctrl rises, which takes charge back, and the growth comes from the
#   three code-8 starts of the high mode, for both modes.
CURVE_RAMP = (-1.1, 2.0, 3.1e-6)  # gate-to-well start and end (V) and length (s)
CURVE_SETTLE = 0.1e-6  # first part of the ramp, not read
VARACTOR_MODEL = "cap_var_lvt"
VARACTOR_INNER = "p2"  # the kit model's node between its charge and its well resistance

CURVE_DECK = """\
* tobrin model bench, varactor C-V
.include {header}

{devices}

.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran 1n {stop:.6g}
let v_gate = v(gate0)
{lets}
wrdata {data} v_gate {names}
quit
.endc
.end
"""

PUMP_DECK = """\
* tobrin model bench, helper pump current
.include {header}
.include {netlist}

vdd vdd 0 {vdd}

* One pump held up and one held down, each from its own bias block, into vctrl near vcm.
xbias_up vdd spare_vco1 spare_cml1 spare_pump1 ib_up spare_buf1 spare_ssa1 spare_ssb1 vdd 0 bias
xbias_dn vdd spare_vco2 spare_cml2 spare_pump2 ib_dn spare_buf2 spare_ssa2 spare_ssb2 vdd 0 bias
xpump_up vdd 0 vdd up_out ib_up vdd 0 fll_pump {pump_parameters}
xpump_dn 0 vdd vdd dn_out ib_dn vdd 0 fll_pump {pump_parameters}
vup_meter up_out vpump 0
vdn_meter vpump dn_out 0
vpump vpump 0 {vcm}
{spare}

.control
set wr_vecnames
set wr_singlescale
dc vpump {pump_start} {pump_stop} {pump_increment}
let up = i(vup_meter)
let down = i(vdn_meter)
wrdata {data} up down
quit
.endc
.end
"""

WINDOW_DECK = """\
* tobrin model bench, window thresholds
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
vcm_source vcm_ideal 0 {vcm}
rcm vcm_ideal vcm {vcm_ohms}
vwindow vctrl 0 {vcm}
xwindow vctrl vcm low high vdd 0 vctrl_window
xmon_low low_seen low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmon_lowp low_seen low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmon_high high_seen high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmon_highp high_seen high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
set wr_vecnames
set wr_singlescale
dc vwindow {start} {stop} {increment}
let window_vcm = v(vcm)
wrdata {data} low high window_vcm
quit
.endc
.end
"""

# OSCILLATOR FIT
def oscillator_starts(runner, mode, top=False, points=None, swings=False):
    """Points (bank, vctrl - vcm, frequency) of one mode, each from its own start, with the
    replica's vcm, the port amplitude (differential peak) and the ports' common mode at each.
    points replaces the mode's own starts. With swings, each start also gives the swing across
    every varactor over whole cycles of its reading window."""
    points = points or STARTS[mode] + ([TOP] if top else [])
    name = f"oscillator_{MODES[mode]}"
    found = dict(points=[], vcm=[], amplitudes=[], port_cm=[], swings=[])
    saves = {"port_cm": "(v(p1) + v(p3)) / 2"}
    if swings:
        saves.update(swing_saves(runner))
    tables = run_starts(runner, name, MODES[mode], points, saves)
    for (bank, offset, length), table in zip(points, tables):
        t = table["time"]
        if t[-1] < 0.999 * length:
            raise ValueError(f"ngspice stopped early in the {name} run")
        stop = float(t[-1])  # a start from rest runs REST_DELAY longer
        start = stop - MEASURE
        inside = t >= start
        found["points"].append((bank, offset, edges.frequency(t, table["vd"], 0.0, start, stop)))
        found["vcm"].append(float(np.mean(table["vcm_out"][inside])))
        found["amplitudes"].append(swing_pp(t, table["vd"], start, stop) / 2)
        found["port_cm"].append(float(np.mean(table["port_cm"][inside])))
        if swings:
            found["swings"].append(varactor_swings(table, MODES[mode], bank, offset, start, stop))
    ngspice.log(BENCH, f"{MODES[mode]} mode: " + ", ".join(
        f"code {bank} {offset:+.2f} V {f / 1e9:.4f} GHz" for bank, offset, f in found["points"]))
    return found


def fit_modes(runner, top=True, swings=False):
    """Tuning of both modes, the mean vcm, the highest frequency (None without the top point), the
    port amplitude at code 8 and vcm in the high mode, and the fit figures. With swings, the
    varactor swings of every start follow as a sixth item."""
    runs = {1: oscillator_starts(runner, 1, top, swings=swings), 0: oscillator_starts(runner, 0, swings=swings)}
    high = runs[1]["points"][:len(STARTS[1])]
    banks = [point for point in high if point[1] == 0.0]
    vctrl = [point for point in high if point[0] == VCTRL_CODE]
    tunings = {1: model_fit.fit_tuning([p[0] for p in banks], [p[2] for p in banks],
                                       [p[1] for p in vctrl], [p[2] for p in vctrl])}
    low = runs[0]["points"]
    tunings[0] = model_fit.scaled_tuning(tunings[1], [p[0] for p in low], [p[2] for p in low])
    figures = {}
    for mode, points in ((1, high), (0, low)):
        name = MODES[mode]
        figures[f"fit_error_{name}_mhz"] = model_fit.fit_error_hz(tunings[mode], *zip(*points)) / 1e6
        for term in "abde":
            figures[f"osc_{term}_{name}"] = getattr(tunings[mode], term)
    for label, (_, _, f) in zip(("below", "vcm", "above"), sorted(vctrl, key=lambda point: point[1])):
        figures[f"f_code8_{label}_ghz"] = f / 1e9
    vcm = float(np.mean(runs[1]["vcm"] + runs[0]["vcm"]))
    amplitude = runs[1]["amplitudes"][STARTS[1].index((VCTRL_CODE, 0.0, SETTLED_START))]
    found = (tunings, vcm, None, amplitude, figures)
    if top:
        # The divider is judged at the top of the high mode, so it takes the ports' common mode there.
        figures["port_cm_v"] = runs[1]["port_cm"][-1]
        found = (tunings, vcm, runs[1]["points"][-1][2], amplitude, figures)
    return found + (runs[1]["swings"] + runs[0]["swings"],) if swings else found


# WINDOW AND HELPER PUMP
def instance_parameters(path, instance):
    """The name=value parameters that an instance line of a netlist passes, as text."""
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == instance:
            return " ".join(word for word in words[1:] if "=" in word)
    raise ValueError(f"{path.name} has no instance {instance}")


def window_thresholds(runner, vcm):
    """Low and high window thresholds against vcm, from one DC sweep of vctrl_window."""
    text = WINDOW_DECK.format(**runner.common(), vcm=f"{vcm:.5f}", vcm_ohms=f"{VCM_SOURCE_OHMS:g}",
                              start=f"{vcm - WINDOW_SPAN:.4f}", stop=f"{vcm + WINDOW_SPAN:.4f}",
                              increment=f"{WINDOW_STEP:g}")
    table = runner.run("window", text)
    vctrl = table["v-sweep"]
    level = runner.vdd / 2
    centre = float(np.interp(vcm, vctrl, table["window_vcm"]))
    return (fll.threshold(vctrl, table["low"], level, "fall") - centre,
            fll.threshold(vctrl, table["high"], level, "rise") - centre)


def helper_current(runner, vcm):
    """Mean of the helper pump's up and down currents at vcm, with the top level's pump parameters."""
    spare = []
    for side in (1, 2):
        spare += [f"vspare_vco{side} spare_vco{side} 0 {vcm:.4f}"]
        spare += [f"vspare_{name}{side} spare_{name}{side} 0 {runner.vdd / 2:g}"
                  for name in ("cml", "pump", "buf", "ssa", "ssb")]
    text = PUMP_DECK.format(**runner.common(), vcm=f"{vcm:.5f}", spare="\n".join(spare),
                            pump_parameters=instance_parameters(ROOT / "analog" / "tobrin.spice", "xfll"),
                            pump_start=f"{vcm - PUMP_SPAN:.4f}", pump_stop=f"{vcm + PUMP_SPAN:.4f}",
                            pump_increment=f"{PUMP_SPAN:g}")
    table = runner.run("pump", text)
    up = float(np.interp(vcm, table["v-sweep"], table["up"]))
    down = float(np.interp(vcm, table["v-sweep"], table["down"]))
    if not (up > 0 and down > 0):
        raise ValueError(f"helper pump currents of {up * 1e6:.1f} and {down * 1e6:.1f} uA")
    return (up + down) / 2


# LOOP CASES
def cases(tunings, window):
    """(rate, code, vctrl - vcm) for every code that the loop can be left on, and the end bands.

    Every such code is a case, because when both modes hold the target the lowest and highest codes
    land mid-window and the codes between them land near the window's edges.
    """
    found, ends = [], {}
    for rate, f_ref in RATES.items():
        table = model_fit.landings(tunings, DIVIDE * f_ref)
        inside = model_fit.landing_codes(table, *window)
        ends[rate] = model_fit.end_bands(table, *window)
        ngspice.log(BENCH, f"rate {rate}: codes " + ", ".join(
            f"{key} ({table[key] * 1e3:+.0f} mV)" for key in inside))
        found += [(rate, key, table[key]) for key in inside]
    return found, ends


def band(mode, bank, vcm, offset, **extra):
    return dict(mode=MODES[mode], bank=bank, vctrl=vcm + offset, vcm=vcm, **extra)


def loop_case(tunings, mode, bank, offset, f_ref, detector_per_rad, lf, c_varactor):
    kvco = tunings[mode].kvco(bank, offset)
    ratio = loop_design.code_ratio(loop_design.GAIN_RESET, mode, bank)
    gains = loop_design.LoopGains.from_detector_per_rad(detector_per_rad * ratio, kvco, f_ref, DIVIDE)
    chosen = loop_design.Filter(lf["r"], lf["c1"], lf["c2"] + c_varactor)
    return dict(kvco=kvco, ratio=ratio, bw=loop_design.closed_loop_bandwidth_hz(gains, chosen),
                pm=loop_design.phase_margin_deg(gains, chosen))


# HELPER PFD WINDOWS
def pfd_schedule(vdd):
    """The divider's PWL, the hand-over time and the stop time of the window run. The reference
    rises at PFD_PERIOD and every period after, and each cycle carries one divider edge."""
    points, cycle, handover = ["0 0"], 0, None
    for wide, offsets in PFD_EDGES.items():
        if wide:
            handover = (cycle + 1) * PFD_PERIOD - 2e-9
        for offset in offsets:
            rise = (cycle + 1) * PFD_PERIOD + offset
            points += [f"{rise:.6g} 0", f"{rise + 40e-12:.6g} {vdd:g}", f"{rise + PFD_HIGH:.6g} {vdd:g}",
                       f"{rise + PFD_HIGH + 40e-12:.6g} 0"]
            cycle += 1
    return " ".join(points), handover, (cycle + 0.6) * PFD_PERIOD


def helper_windows(runner, vcm):
    """Narrow and wide half widths of the helper PFD's window (s) and its centre after the reference."""
    div_pwl, handover, stop = pfd_schedule(runner.vdd)
    text = PFD_DECK.format(**{**runner.common(), "step": PFD_TRAN_STEP}, div_pwl=div_pwl, ref_delay=PFD_PERIOD,
                           high=PFD_PERIOD / 2 - 40e-12, period=PFD_PERIOD, handover=handover,
                           handover_end=handover + 0.1e-9, stop=stop, vcm=f"{vcm:.5f}",
                           pump_parameters=instance_parameters(ROOT / "analog" / "tobrin.spice", "xfll"))
    table = runner.run("pfd", text)
    t, level = table["time"], runner.vdd / 2
    # The first pair leaves the start-up state and is not read.
    first = PFD_PERIOD + PFD_CENTRE + PFD_PERIOD / 2
    offsets, up_times, dn_times = fll.pfd_sweep(t, table["v(ref)"], table["v(div)"], table["v(up)"], table["v(dn)"],
                                                level, PFD_PERIOD, start=first, centre=PFD_CENTRE)
    div_edges = edges.crossings(t, table["v(div)"], level, "rise", first)
    wide = np.interp(div_edges, t, table["v(wide)"]) > level
    return fll.window_half_widths(offsets, up_times, dn_times, wide, *PFD_FIT)


# HOLD
def hold_time_constant(runner, vcm):
    """Time constant (s) with which the hold brings vctrl to its final level near vcm."""
    text = HOLD_DECK.format(**runner.common(), vcm=f"{vcm:.5f}", vcm_ohms=f"{VCM_SOURCE_OHMS:g}",
                            filter_parameters=instance_parameters(ROOT / "analog" / "tobrin.spice", "xfilter"),
                            start=f"{vcm + HOLD_OFFSET:.5f}", hold_at=HOLD_AT, hold_end=HOLD_AT + 0.1e-9,
                            stop=HOLD_STOP)
    table = runner.run("hold", text)
    t, vctrl = table["time"], table["hold_vctrl"]
    final = float(np.mean(vctrl[t > t[-1] - HOLD_FINAL]))
    return fll.hold_time_constant(t, vctrl, final, HOLD_AT), final - vcm


# DIVIDER AND DEAD OSCILLATOR
def divider_limit(runner, env, f_max, ring):
    """The chain's highest dividing frequency, at the ports' common mode at the top of the high mode."""
    found, cpu = divider_bench.highest_dividing(env, f_max, runner.port_cm, ring, bench=BENCH, prefix="divider")
    runner.cpu += cpu
    return found


def free_running_output(runner, env):
    """Frequency of the chain's output (Hz) with the ports held at their common mode, and of the
    div2_cml ring. The output reads 0 when cml2cmos shows no edge."""
    path = divider_bench.deck(env, "free_run", 0, 0, FREE_STOP, FREE_STEP, "v(d2p) v(d2n) v(c2c) v(d15)",
                              runner.port_cm)
    before = ngspice.children_cpu()
    table = ngspice.finish(path, ngspice.start(path, BENCH), BENCH)
    runner.cpu += ngspice.children_cpu() - before
    t, level = table["time"], runner.vdd / 2
    start = FREE_STOP - FREE_WINDOW
    ring = edges.frequency(t, table["v(d2p)"] - table["v(d2n)"], 0.0, start, FREE_STOP)
    if edges.crossings(t, table["v(c2c)"], level, "rise", start, FREE_STOP).size == 0:
        return 0.0, ring
    # A cml2cmos that follows the ring drives div15_tspc, whose output must then be read.
    return edges.frequency(t, table["v(d15)"], level, start, FREE_STOP), ring


# DETECTOR
def detector_deck(runner, band, f_in, phase, settle, cycles, step):
    """The detector deck with the port sine at f_in and phase (deg), long enough for cycles sampling
    edges after settle reference cycles wherever the falling reference edges fall."""
    # The falling reference edges sat 0.56 to 0.61 of a cycle into each cycle at the corners and at slow
    # and cold, so the run carries one cycle more than it reads.
    t_ref = 1 / RATES[1]
    stop = (settle + cycles + 1.05) * t_ref
    pins = loop_bench.pin_levels(band)
    text = DETECTOR.format(
        **{**runner.common(), "step": f"{step:.6g}"}, half=f"{runner.vdd / 2:g}", cm=f"{band['cm']:.5f}",
        half_amplitude=f"{band['port_amplitude'] / 2:.5f}", f_in=f"{f_in:.10g}", phase=f"{phase:.6f}",
        source_ohms=loop_bench.SOURCE_OHMS, ref_amplitude=loop_bench.REF_AMPLITUDE, f_ref=f"{RATES[1]:g}",
        ref_phase=loop_bench.REF_PHASE, g0=pins["g0"], g1=pins["g1"], vctrl=f"{band['vctrl']:.5f}",
        stop=f"{stop:.6g}")
    return text, stop


def detector_gain(runner, band):
    """Pump charge per second of sampling delay at the stable zero (A/s), the oscillator frequency of
    that figure, the held slope (V/s), the lock delay, the charge zero against it and the sampler's
    input amplitude, from the detector blocks alone."""
    t_ref = 1 / RATES[1]
    f_in = DIVIDE * RATES[1] + DETECTOR_OFFSET
    text, stop = detector_deck(runner, band, f_in, 0.0, DETECTOR_SETTLE, DETECTOR_CYCLES, DETECTOR_STEP)
    table = loop_bench.checked(runner.run("detector", text), "detector", stop)
    found = detector_from_table(table, runner.vdd, f_in, t_ref, band["kvco"], DETECTOR_CYCLES)

    # The reference path is the first run's, so the fine run's falling edges fall where they fell
    # there, and its middle edge samples at the charge fit's zero.
    f_fine = DIVIDE * RATES[1] + FINE_OFFSET
    middle = found["first_fall"] + (FINE_SETTLE - DETECTOR_SETTLE + (FINE_CYCLES - 1) / 2) * t_ref
    phase = math.degrees(loop.port_phase(middle, found["charge_zero"], 0.0, f_fine))
    text, stop = detector_deck(runner, band, f_fine, phase, FINE_SETTLE, FINE_CYCLES, FINE_STEP)
    table = loop_bench.checked(runner.run("detector_fine", text), "detector_fine", stop)
    slope, zero = fine_slope_from_table(table, runner.vdd, f_fine, t_ref, band["kvco"], found["lock_delay"],
                                        FINE_CYCLES)
    return dict(detector=slope / t_ref, frequency=f_fine, held_slope=found["held_slope"],
                lock_delay=found["lock_delay"], charge_zero=zero, sampler_amplitude=found["sampler_amplitude"])


def detector_points(table, vdd, t_ref, cycles=None, settle=DETECTOR_SETTLE):
    """Sampling delay and charge into vctrl of each sampling edge after settle reference cycles (the
    first cycles edges, or every edge without cycles)."""
    t, clock = table["time"], table["clock"]
    start, stop = settle * t_ref, t[-1]
    falls, delays = loop.sampling_delays(t, clock, vdd / 2, table["port"], start, stop - t_ref, "fall")
    if cycles is not None:
        if falls.size < cycles:
            raise ValueError(f"{falls.size} sampling edges in the detector run, {cycles} are needed")
        falls, delays = falls[:cycles], delays[:cycles]
    charge = np.array([loop_bench.integral(t, table["pump"], fall, fall + t_ref) for fall in falls])
    return falls, delays, charge


def detector_from_table(table, vdd, f_in, t_ref, kvco, cycles=None):
    """Lock delay, the charge fit's stable zero, held slope, first sampling edge and sampler amplitude
    from the lock-point run."""
    t, clock = table["time"], table["clock"]
    start, stop = DETECTOR_SETTLE * t_ref, t[-1]
    falls, delays, charge = detector_points(table, vdd, t_ref, cycles)
    ends, held = loop.held_voltages(t, table["held"], clock, vdd / 2, start, stop)
    held = np.array([held[np.searchsorted(ends, fall)] for fall in falls])
    held_fit = loop.sine_fit(delays, held, f_in)
    charge_fit = loop.sine_fit(delays, charge, f_in)
    lock_delay, held_slope = loop.lock_point(held_fit, charge_fit, f_in, kvco)
    period = 1 / f_in
    stable = [delay for delay, slope in loop.sine_zeros(charge_fit, f_in) if slope * kvco > 0]
    if not stable:
        raise ValueError("the charge fit has no zero with the stable slope")
    charge_zero = min(stable, key=lambda delay: abs((delay - lock_delay + period / 2) % period - period / 2))
    return dict(lock_delay=lock_delay, charge_zero=charge_zero, held_slope=held_slope, first_fall=float(falls[0]),
                sampler_amplitude=swing_pp(t, table["vin"], start, stop) / 2)


def fine_slope_from_table(table, vdd, f_in, t_ref, kvco, lock_delay, cycles=None):
    """Charge slope per second of delay at the stable zero and that zero against lock_delay, from the
    fine run across it. Alternate reference cycles carry an offset of their own."""
    _, delays, charge = detector_points(table, vdd, t_ref, cycles, FINE_SETTLE)
    period = 1 / f_in
    around = (delays - lock_delay + period / 2) % period - period / 2
    return loop.zero_slope(around, charge, 1 if kvco > 0 else -1, FINE_SPAN, groups=np.arange(around.size) % 2)


# RUNNING VARACTOR LOAD
def varactor_devices(runner):
    """The core's varactors as (instance, gate, rest of the line), each with its well on vctrl."""
    found = []
    for instance, (gate, well, _), rest in netlist.devices(Path(runner.env["NETLIST"]), VARACTOR_MODEL):
        if well != "vctrl":
            raise ValueError(f"varactor {instance} has its well on {well}, not on vctrl")
        found.append((instance, gate, rest))
    return found


def swing_saves(runner):
    """Saves of each varactor's gate and inner node in an oscillator deck."""
    nets = core_nets(runner)
    saves = {}
    for k, (instance, gate, _) in enumerate(varactor_devices(runner)):
        saves[f"gate{k}"] = f"v({netlist.hierarchical(gate, nets, 'xcore')})"
        saves[f"inner{k}"] = f"v(xcore.{instance}.{VARACTOR_INNER})"
    return saves


def varactor_swings(table, mode, bank, offset, start, stop):
    """The swing across each varactor over whole cycles inside [start, stop], and its mean rms."""
    t = table["time"]
    rises = edges.crossings(t, table["vd"], 0.0, "rise", start, stop)
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising port crossings in the reading window, three are needed")
    inside = (t >= rises[0]) & (t <= rises[-1])
    count = sum(1 for name in table if name.startswith("gate"))
    if count == 0:
        raise ValueError("the start table holds no varactor gate")
    swings = [table[f"gate{k}"][inside] - table[f"inner{k}"][inside] for k in range(count)]
    times = t[inside]
    amplitude = float(np.mean([np.sqrt(np.trapezoid((each - np.mean(each)) ** 2, times) / np.ptp(times))
                               for each in swings]))
    return dict(mode=mode, bank=bank, offset=offset, t=times, swings=swings, amplitude=amplitude)


def varactor_curves(runner, devices):
    """C-V curve of each varactor at the corner, gate against well, as (volts, capacitance)."""
    low, high, length = CURVE_RAMP
    lines = []
    for k, (_, _, rest) in enumerate(devices):
        lines += [f"vgate{k} gate{k} 0 pwl(0 {low:g} {length:g} {high:g})", f"vwell{k} well{k} 0 0",
                  f"xvar{k} gate{k} well{k} 0 {' '.join(rest)}"]
    names = [f"i_well{k}" for k in range(len(devices))]
    text = CURVE_DECK.format(**runner.common(), devices="\n".join(lines), stop=length,
                             lets="\n".join(f"let {name} = i(vwell{k})" for k, name in enumerate(names)),
                             names=" ".join(names))
    table = runner.run("varactor_curve", text)
    t = table["time"]
    late = t >= CURVE_SETTLE
    curves = []
    for name in names:
        volts, capacitance = varactor.capacitance_from_ramp(t[late], table["v_gate"][late], table[name][late])
        if not np.all(capacitance > 0):
            raise ValueError("a varactor's C-V curve is not positive")
        curves.append((volts, capacitance))
    return curves


def nearest_start(starts, band):
    """The start of the band's mode nearest to its vctrl, then to its bank."""
    offset = band["vctrl"] - band["vcm"]
    same = [start for start in starts if start["mode"] == band["mode"]]
    if not same:
        raise ValueError(f"no oscillator start in the {band['mode']} mode")
    return min(same, key=lambda start: (round(abs(start["offset"] - offset), 6), abs(start["bank"] - band["bank"])))


def running_loads(runner, bands, starts):
    """Small-signal capacitance on vctrl of the running cores at each band's code and vctrl, and the
    swing's relative growth with vctrl (1/V)."""
    devices = varactor_devices(runner)
    nets = core_nets(runner)
    gates = [netlist.hierarchical(gate, nets, "xcore") for _, gate, _ in devices]
    points = loop_bench.varactor_points(runner, bands, BENCH, enabled=True, nodes=gates)
    curves = varactor_curves(runner, devices)
    middle = [start for start in starts if start["mode"] == "high" and start["bank"] == VCTRL_CODE]
    growth = varactor.swing_slope([start["offset"] for start in middle], [start["amplitude"] for start in middle])
    loads = []
    for band, (without_swing, gate_voltages) in zip(bands, points):
        start = nearest_start(starts, band)
        load = without_swing
        for (volts, capacitance), gate, swing in zip(curves, gate_voltages, start["swings"]):
            bias = gate - band["vctrl"]
            running = varactor.running_capacitance(volts, capacitance, start["t"], swing, bias, growth)
            load += running - float(np.interp(bias, volts, capacitance))
        if not 0 < load < 10e-12:
            raise ValueError(f"running varactor load of {load:.3g} F at code {band['bank']}, {band['mode']} mode")
        loads.append(load)
    return loads, growth


def log_cpu(runner, stage):
    ngspice.log(BENCH, f"{stage} done, {ngspice.children_cpu():.0f} s of CPU so far")


# LOCK AND RELOCK
def model_parameters(tunings, vcm, detector_per_rad, lf, c_varactor, window, fll_i, corner):
    """The model's parameters from the fits and the corner's measured figures in corner (vdd,
    fll_narrow, fll_wide, hold_tau, div_free, osc_dead)."""
    params = dict(corner)
    for mode, name in MODES.items():
        tuning = tunings[mode]
        params.update({f"osc_a_{name}": tuning.a, f"osc_b_{name}": tuning.b,
                       f"osc_d_{name}": tuning.d, f"osc_e_{name}": tuning.e})
    params.update(vcm=vcm, det_gain=detector_per_rad * 2 * math.pi * DIVIDE * RATES[1],
                  filter_r=lf["r"], filter_c1=lf["c1"], filter_c2=lf["c2"] + c_varactor,
                  fll_i=fll_i, win_low=window[0], win_high=window[1])
    return params


def lock_figures(runner, params):
    """Lock and relock times and the band of the first lock, from the lock testbench (tobrin_ctrl
    around tobrin_model)."""
    missing = [name for name in model_run.TYPICAL if name not in params]
    if missing:
        raise ValueError(f"no corner figure for the model's {', '.join(missing)}")
    values = model_run.run("lock", params, runner.dir / "lock")
    return {name: values[name] for name in ("lock_us", "relock_us", "lock_mode", "lock_bank")}


def main():
    env = ngspice.environment(BENCH)
    runner = loop_bench.Runner(env)
    figures = {}

    # OSCILLATOR FIT
    tunings, vcm, f_max, port_amplitude, fit_figures, starts = fit_modes(runner, swings=True)
    figures.update(fit_figures)
    log_cpu(runner, "oscillator runs")

    # WINDOW THRESHOLDS AND HELPER PUMP
    # A DC sweep of vctrl_window around vcm, and the fll_pump currents near vcm from the bias block
    window = window_thresholds(runner, vcm)
    win_low, win_high = window
    fll_i = helper_current(runner, vcm)
    log_cpu(runner, "window and pump")

    # HELPER PFD AND HOLD
    fll_narrow, fll_wide, pfd_centre = helper_windows(runner, vcm)
    hold_tau, hold_offset = hold_time_constant(runner, vcm)
    log_cpu(runner, "helper windows and hold")

    # DETECTOR
    # The detector blocks at the 4.8 GHz code that lands nearest vcm
    landing = model_fit.landings(tunings, DIVIDE * RATES[1])
    sweep_code = min((key for key in landing if landing[key] is not None), key=lambda key: abs(landing[key]))
    sweep_mode, sweep_bank = divmod(sweep_code, 16)
    sweep_band = band(sweep_mode, sweep_bank, vcm, landing[sweep_code], cm=vcm, port_amplitude=port_amplitude,
                      kvco=tunings[sweep_mode].kvco(sweep_bank, landing[sweep_code]))
    sweep = detector_gain(runner, sweep_band)
    # The A/s figure holds at the fine run's frequency, so it is turned into A/rad of oscillator phase.
    detector_per_rad = sweep["detector"] / (2 * math.pi * sweep["frequency"])
    if not detector_per_rad > 0:
        raise ValueError(f"detector gain of {sweep['detector']:.3g} A/s")
    log_cpu(runner, "detector")

    # FILTER
    # loop_filter measured at the corner, with the running varactors' load added to C2 in each case
    lf = loop_bench.measured_filter(runner, vcm)

    # LOOP CASES
    # One varactor deck holds every case's load and the sweep code's, which is usually a case too.
    bandwidths, margins = {}, {}
    found, ends = cases(tunings, window)
    points = {}
    for key, offset in [(key, offset) for _, key, offset in found] + [(sweep_code, landing[sweep_code])]:
        points.setdefault((key, round(offset, 4)), band(*divmod(key, 16), vcm, offset))
    running, growth = running_loads(runner, list(points.values()), starts)
    loads = dict(zip(points, running))
    for rate, key, offset in found:
        mode, bank = divmod(key, 16)
        c_varactor = loads[(key, round(offset, 4))]
        result = loop_case(tunings, mode, bank, offset, RATES[rate], detector_per_rad, lf, c_varactor)
        name = f"rate{rate}_code{key}"
        bandwidths[name], margins[name] = result["bw"] / 1e6, result["pm"]
        figures.update({f"{name}_vctrl_mv": offset * 1e3, f"{name}_kvco_mhz_per_v": result["kvco"] / 1e6,
                        f"{name}_c_varactor_pf": c_varactor * 1e12, f"{name}_c2_pf": (lf["c2"] + c_varactor) * 1e12,
                        f"{name}_bw_mhz": bandwidths[name],
                        f"{name}_pm_deg": margins[name]})
        ngspice.log(BENCH, f"{name}: pump code ratio {result['ratio']:g}")
    for rate, (lowest, highest) in ends.items():
        figures[f"rate{rate}_lowest_code"] = lowest
        figures[f"rate{rate}_highest_code"] = highest
    worst = model_fit.worst(bandwidths, 2, 4)
    least = model_fit.worst(margins, low=55)
    figures["bw_mhz"] = bandwidths[worst]
    figures["bw_min_mhz"] = min(bandwidths.values())
    figures["bw_max_mhz"] = max(bandwidths.values())
    figures["pm_deg"] = margins[least]
    ngspice.log(BENCH, f"worst bandwidth in {worst}, least phase margin in {least}")
    log_cpu(runner, "loop cases")

    # DIVIDER
    runner.port_cm = fit_figures["port_cm_v"]
    div_free, ring = free_running_output(runner, env)
    highest = divider_limit(runner, env, f_max, ring)
    log_cpu(runner, "divider")
    figures["f_max_ghz"] = f_max / 1e9
    figures["divider_max_ghz"] = highest / 1e9
    figures["divider_margin_pct"] = (highest / f_max - 1) * 100

    # LOCK AND RELOCK
    c_sweep = loads[(sweep_code, round(landing[sweep_code], 4))]
    corner = dict(vdd=runner.vdd, fll_narrow=fll_narrow, fll_wide=fll_wide, hold_tau=hold_tau, div_free=div_free,
                  osc_dead=int(port_amplitude < DEAD_AMPLITUDE))
    params = model_parameters(tunings, vcm, detector_per_rad, lf, c_sweep, window, fll_i, corner)
    before = ngspice.children_cpu()
    figures.update(lock_figures(runner, params))
    runner.cpu += ngspice.children_cpu() - before
    log_cpu(runner, "lock testbench")

    figures.update({
        "detector_ua_per_ps": detector_per_rad * 2 * math.pi * DIVIDE * RATES[1] * 1e-6,
        "held_slope_mv_per_ps": sweep["held_slope"] * 1e-9,
        "charge_zero_ps": sweep["charge_zero"] * 1e12,
        "detector_amplitude_v": sweep["sampler_amplitude"],
        "sweep_code": sweep_code,
        "sweep_kvco_mhz_per_v": sweep_band["kvco"] / 1e6,
        "vcm_v": vcm,
        "port_amplitude_v": port_amplitude,
        "filter_r_kohm": lf["r"] / 1e3,
        "filter_c1_pf": lf["c1"] * 1e12,
        "filter_c2_pf": lf["c2"] * 1e12,
        "c_varactor_pf": c_sweep * 1e12,
        "swing_growth_per_v": growth,
        "win_low_mv": win_low * 1e3,
        "win_high_mv": win_high * 1e3,
        "fll_i_ua": fll_i * 1e6,
        "fll_narrow_ns": fll_narrow * 1e9,
        "fll_wide_ns": fll_wide * 1e9,
        "pfd_centre_ns": pfd_centre * 1e9,
        "hold_tau_ns": hold_tau * 1e9,
        "hold_offset_mv": hold_offset * 1e3,
        "div_free_mhz": div_free / 1e6,
        "div2_ring_ghz": ring / 1e9,
        "supply_v": runner.vdd,
        "cpu_s": ngspice.children_cpu(),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        raise SystemExit(f"{BENCH} bench failed: {error}")
