#!/usr/bin/env python3
import math
import os
import re
from pathlib import Path

import numpy as np

from tobrin_meas import amplitude, fll, loop, model_fit, model_run, ngspice, spur, waves
from tobrin_meas.edges import crossings, frequency
from tobrin_meas.waves import segment

ROOT = Path(__file__).resolve().parent.parent
BENCH = "spur"
F_REF = 160e6
T_REF = 1 / F_REF
N = 30
F_VCO = N * F_REF
STEPS_PER_CYCLE = 50
TANK_C = 2e-12            # per side, the oscillator's 1 pF differential
TANK_Q = 10

# The isolation buffer's load on each port, its trim included (ss_buffer bench). The
# tank capacitor leaves it out, so the loaded port resonates at 4.8 GHz with the
# oscillator's own port amplitude, as in the running oscillator.
BUFFER_C = 65e-15

# The squarer's input coupling (100 kOhm, 0.85 pF) settles over about 100 ns. Starting
# the reference at its steady-state phase lead keeps the sampling edge from drifting.
REF_PHASE = -0.62         # deg
EN_AT = 1.25              # reference periods: the tank (0.7 ns time constant) settles first

# DETECTOR SWEEP
# The tank is driven an eighth of f_ref above 30 f_ref, so the sampling phase moves by an
# eighth of a cycle each reference period and nine held values cover a turn and more.
SWEEP_OFFSET = F_REF / 8
SWEEP_SETTLE = 3
SWEEP_CYCLES = 9

# LOCK RUN
# The ripple is periodic from the first pulses on. The window holds whole periods, and the fourth
# period alone read within 0.2 dB of the fourth and fifth together at typical, slow and fast.
LOCK_STOP = 4
LOCK_WINDOW = (3, 4)

# Detector-only runs of the corner table drive the tank at the cores' typical amplitude.
PORT_AMPLITUDE = 1.47
PORT_CM = 0.75

# OSCILLATOR RUN
# The core runs in low mode at code 8, with vco_loads, both samplers and the pump on the
# loop_filter cell, all clocked from ref_squarer. en is high from the operating point, because the
# tail filter takes 300 to 440 ns to bring the tails up after a rising edge, so the kick at 1 ns
# starts a core with its full current. The kick run holds vctrl at vcm for 1 ns after the kick,
# and its window of two reference periods starts 4 ns after the kick.
OSC_CODE = 8
KICK_AT = 1e-9
HOLD_END = 2e-9
KICK_START = 5e-9
KICK_PERIODS = 2
CARRIER_MEASURE = 1.5e-9

# KVCO AT THE LOCK CODE
# The spur is read with Kvco where the loop locks at 4.8 GHz: the model bench's oscillator fit at
# the corner gives the tuning law, tobrin_ctrl around the fitted model gives the band that the
# search and the window steps settle in, and Kvco is the law's slope at that band's landing vctrl.
# vctrl_window is not among this bench's cells, so the model takes its typical window thresholds,
# which lie within 9 mV of the model bench's readings at the three corners.
# The operating point starts on gmin stepping. On the schematic core source stepping was quicker
# (2 to 3 CPU seconds against 10), but on the extracted core it ends now and then on a singular
# matrix or on an operating point from which the varactor model overflows, which cost a whole
# run each time. A run that still stops runs again on source stepping.
SOURCE_STEPPING = "noopiter gminsteps=0"
GMIN_STEPPING = "noopiter"
KICK_ORDERS = (1, 2)
DRIFT_DEGREE = 4          # polynomial for the carrier's own drift inside the window

BIAS_LOADS = """\
* Bias outputs that no block of this deck takes end in sources at their loads' levels.
{loads}"""
LOAD_LEVELS = {"ib_vco": 1.2, "ib_cml": 0.6, "ib_pump": 0.6, "ib_fll": 0.6, "ib_buf": 0.6,
               "ib_ssa": 0.6, "ib_ssb": 0.6}

DETECTOR = """\
* tobrin spur bench, {title}
.include {header}
.include {netlist}
{bias_cell}

* SUPPLY, BIAS AND CONTROLS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vben bens 0 {vdd}
Rben bens ben 1k
Xbias ben ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd vss bias
{bias_loads}
Cwssa ib_ssa 0 50f
Cwpump ib_pump 0 50f
Vg0 g0s 0 0
Rg0 g0s g0 1k
Vg1 g1s 0 {vdd}
Rg1 g1s g1 1k
Ven ens 0 pwl(0 0 {t_en} 0 {t_en_top} {vdd})
Ren ens en 1k

* REFERENCE
Vref refs 0 sin(0 0.4 {f_ref} 0 0 {ref_phase})
Rref refs ref 50

* OSCILLATOR PORTS
* Each port is a parallel tank at 4.8 GHz driven by a sine current, so the isolation
* buffer sees the tank's own impedance.
Vcm cm 0 {vcm}
Lp vp cm {tank_l}
Cp vp 0 {tank_c}
Rp vp cm {tank_r}
Ip cm vp sin(0 {drive} {f_drive} 0 0 {phase})
Ln vn cm {tank_l}
Cn vn 0 {tank_c}
Rn vn cm {tank_r}
In cm vn sin(0 {drive} {f_drive} 0 0 {phase_n})

* DETECTOR
Xbuf vp vn bp bn ib_ssa vdd vss ss_buffer
Xsq ref clk clkb vdd vss ref_squarer
Xsa bp bn clk clkb sp sn vdd vss ss_sampler
Xpu clk en pulse vdd vss ss_pulser
Xpp sp sn pulse g0 g1 vctrl ib_pump vdd vss ss_pump

* SQUARER LOADS
* The frequency detector and the control divider hang on clk, the dummy on clkb.
Xl1n l1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
Xl1p l1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xl2n l2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
Xl2p l2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Cwclk clk vss 20f
Cwclkb clkb vss 10f

* CONTROL NODE
{vctrl_load}

.options method=trap klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
wrdata {data} v(vp) v(vn) v(bp) v(bn) v(sp) v(sn) v(xsa.track) v(pulse) v(clk) {probe}
quit
.endc
.end
"""

SWEEP_LOAD = "Vvc vctrl 0 {vcm}"
LOCK_LOAD = ("Vhold holds 0 0\nRhold holds hold 1k\n"
             "Xlf vctrl cm hold vdd vss loop_filter\n.ic v(vctrl)={vcm} v(xlf.zero)={vcm}")

# The filter's resistor at the corner, from the admittance of the loop_filter cell.
FILTER = """\
* tobrin spur bench, filter admittance
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vfilter_ac filter_ac 0 dc 0.75 ac 1
xfilter_ac filter_ac filter_vcm 0 vdd 0 loop_filter
vfilter_vcm filter_vcm 0 0.75
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 1 10k 100meg
let y_real = real(-i(vfilter_ac))
let y_imag = imag(-i(vfilter_ac))
wrdata {data} y_real y_imag
quit
.endc
.end
"""

OSCILLATOR = """\
* tobrin spur bench, oscillator with its loads, {title}
.include {header}
.include {netlist}
{bias_cell}
.include {root}/benches/lib/serializer_input.spice
.include {root}/benches/lib/vco_loads.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vben bens 0 {vdd}
rben bens ben 1k
xbias ben ibias ibcml ibpump ib_fll ibbuf ibssa ibssb vdd 0 bias
{bias_loads}

* OSCILLATOR
xcoil p1 p2 p3 p4 o coil
xcore p1 p2 p3 p4 vctrl b0 b1 b2 b3 mode_h mode_l en ibias vcm vdd vss vco_core
xload p1 p2 p3 p4 clk clkb ibcml ibbuf ibssa ibssb outp outn vdd vss vco_loads

* CONTROLS
vmodeh modeh0 0 0
vmodel model0 0 {vdd}
rmodeh modeh0 mode_h 1k
rmodel model0 mode_l 1k
{bits}
ven en0 0 {vdd}
ren en0 en 1k
vpen pens 0 {vdd}
rpen pens pen 1k
vg0 g0s 0 0
rg0 g0s g0 1k
vg1 g1s 0 {vdd}
rg1 g1s g1 1k
vhold holds 0 {hold}
rhold holds hold 1k
ikick 0 p1 pwl(0 0 {kick_at} 0 {kick_top} 1m {kick_end} 0)

* REFERENCE AND SAMPLING PATH
vref refs 0 sin(0 0.4 {f_ref} 0 0 {ref_phase})
rref refs ref 50
xsq ref clk clkb vdd vss ref_squarer
xl1n l1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xl1p l1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xl2n l2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xl2p l2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
cwclk clk vss 20f
cwclkb clkb vss 10f
xpu clk pen pulse vdd vss ss_pulser

* PUMP AT ZERO ERROR
* The sampler's hold nodes stay inside the load cell, so the pump's inputs share
* one divider at the held common mode, as in lock.
xrh1 vdd held vss sky130_fd_pr__res_high_po w=0.35 l=60
xrh2 held vss vss sky130_fd_pr__res_high_po w=0.35 l=36
xch held vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpp held held pulse g0 g1 vctrl ibpump vdd vss ss_pump
xlf vctrl vcm hold vdd vss loop_filter

.options method=trap klu {op_options}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
let vout = v(outp) - v(outn)
let vport = v(p1) - v(p3)
let vsample = v(xload.sap) - v(xload.san)
let vctrl = v(vctrl)
let vcm_out = v(vcm)
wrdata {data} vout vport vsample vctrl vcm_out
quit
.endc
.end
"""


# DECKS

def bias_cell(env):
    """The bias cell's include line, unless the bench's netlist already holds the cell."""
    text = Path(env["NETLIST"]).read_text(errors="replace")
    if re.search(r"^\.subckt\s+bias\s", text, flags=re.M | re.I):
        return ""
    return f".include {ROOT}/analog/bias.spice"


def bias_loads(taken):
    loads = [f"vl_{name} {name} 0 {level:g}" for name, level in LOAD_LEVELS.items() if name not in taken]
    return BIAS_LOADS.format(loads="\n".join(loads))


def tank(f_drive, port_amplitude):
    omega = 2 * math.pi * F_VCO
    tank_r = TANK_Q / (omega * TANK_C)
    return dict(tank_l=1 / (omega ** 2 * TANK_C), tank_c=TANK_C - BUFFER_C, tank_r=tank_r,
                drive=port_amplitude / 2 / tank_r, f_drive=f_drive)


def tank_phase(f):
    """Phase (rad) of the port voltage against the drive current of the ideal tank."""
    omega, omega0 = 2 * math.pi * f, 2 * math.pi * F_VCO
    return -math.atan(TANK_Q * (omega / omega0 - omega0 / omega))


def detector_deck(env, name, port, phase, load, stop, f_drive):
    vcm = port["vcm"]
    text = DETECTOR.format(
        title=name, header=env["HEADER"], netlist=env["NETLIST"], bias_cell=bias_cell(env),
        bias_loads=bias_loads(("ib_ssa", "ib_pump")), vdd=env["VDD"], ref_phase=REF_PHASE,
        t_en=EN_AT * T_REF, t_en_top=EN_AT * T_REF + 50e-12, f_ref=F_REF, vcm=vcm,
        **tank(f_drive, port["port_amplitude"]), phase=phase, phase_n=phase + 180,
        vctrl_load=load.format(vcm=vcm), step=1 / (STEPS_PER_CYCLE * F_VCO),
        stop=stop * T_REF, data=name + ".txt", probe="i(vvc)" if load is SWEEP_LOAD else "v(vctrl)")
    path = Path(env["DIR"]) / (name + ".sp")
    path.write_text(text)
    return path


def filter_deck(env):
    path = Path(env["DIR"]) / "filter.sp"
    path.write_text(FILTER.format(header=env["HEADER"], netlist=env["NETLIST"], vdd=env["VDD"],
                                  data="filter.txt"))
    return path


def oscillator_deck(env, name="oscillator"):
    """The kick run."""
    vdd = float(env["VDD"])
    bits = []
    for bit in range(4):
        bits.append(f"vb{bit} b{bit}0 0 {vdd * ((OSC_CODE >> bit) & 1):g}")
        bits.append(f"rb{bit} b{bit}0 b{bit} 1k")
    hold = f"pwl(0 {vdd:g} {HOLD_END:g} {vdd:g} {HOLD_END + 0.1e-9:g} 0)"
    text = OSCILLATOR.format(
        title="sampler kick", header=env["HEADER"], netlist=env["NETLIST"], bias_cell=bias_cell(env), root=ROOT,
        vdd=vdd, bias_loads=bias_loads(("ib_vco", "ib_cml", "ib_pump", "ib_buf", "ib_ssa", "ib_ssb")),
        bits="\n".join(bits), hold=hold, f_ref=F_REF, ref_phase=REF_PHASE,
        kick_at=KICK_AT, kick_top=KICK_AT + 0.05e-9, kick_end=KICK_AT + 0.1e-9, op_options=GMIN_STEPPING,
        step=1 / (STEPS_PER_CYCLE * F_VCO), stop=f"{kick_stop():.6g}", data=name + ".txt")
    path = Path(env["DIR"]) / (name + ".sp")
    path.write_text(text)
    return path


def to_source_stepping(path):
    text, count = re.subn(f"^(\\.options .*klu) {GMIN_STEPPING}$", f"\\1 {SOURCE_STEPPING}",
                          path.read_text(), flags=re.M)
    if count != 1:
        raise SystemExit(f"spur bench: no gmin stepping option to replace in {path.name}")
    path.write_text(text)


def run_oscillator(runner, path):
    """Table of an oscillator run, run again on source stepping if the gmin-stepping run stopped."""
    try:
        return runner.run(path)
    except SystemExit as error:
        ngspice.log(BENCH, f"{path.name}: stopped after gmin stepping ({str(error)[:80]}), "
                           "running again on source stepping")
        to_source_stepping(path)
        return runner.run(path)


def kick_stop():
    return KICK_START + KICK_PERIODS * T_REF


# RUNS

class Runner:
    """Runs the decks one at a time and adds up their CPU time."""

    def __init__(self):
        self.cpu = 0.0

    def run(self, path, tables=None):
        before = ngspice.children_cpu()
        try:
            return self.finish_retrying(path, tables)
        finally:
            used = ngspice.children_cpu() - before
            self.cpu += used
            ngspice.log(BENCH, f"{path.name}: {used:.1f} CPU seconds")

    @staticmethod
    def finish_retrying(path, tables):
        """Finish a run, retrying once at a 2.5% shorter step if the varactor model overflowed.

        The kit's cap_var_lvt stops ngspice now and then with `out of range for cosh` on a
        Newton trial, at no event in the deck, and a slightly different step runs through.
        An overflow in the operating point that gmin stepping then gets past leaves a whole
        run, which is kept.
        """
        try:
            return ngspice.finish(path, ngspice.start(path, BENCH), BENCH, tables)
        except SystemExit as error:
            if "out of range for cosh" not in str(error):
                raise
        kept = whole_run(path, tables)
        if kept is not None:
            ngspice.log(BENCH, f"{path.name}: the varactor model overflowed in the operating point only")
            return kept
        text, count = re.subn(
            r"^tran (\S+) (\S+) 0 (\S+)$",
            lambda match: f"tran {0.975 * float(match[1]):.5g} {match[2]} 0 {0.975 * float(match[3]):.5g}",
            path.read_text(), flags=re.M)
        if count != 1:
            raise SystemExit(f"spur bench: no tran line to retry in {path.name}")
        path.write_text(text)
        ngspice.log(BENCH, f"{path.name} stopped on the varactor model, retrying at a shorter step")
        return ngspice.finish(path, ngspice.start(path, BENCH), BENCH, tables)


def whole_run(path, tables):
    """The tables of a run whose only error came before the transient and that reached its stop
    time, or None."""
    log = path.with_suffix(".log")
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in text.splitlines() if line.lstrip().startswith("Error")]
    transient = text.find("Initial Transient Solution")
    if not errors or transient < 0 or any(text.find(line) > transient for line in errors):
        return None
    if not all("out of range for cosh" in line for line in errors) or "ngspice-45 done" not in text:
        return None
    stop = re.search(r"^tran \S+ (\S+) 0 \S+$", path.read_text(), flags=re.M)
    names = [path.with_suffix(".txt")] if tables is None else [path.parent / name for name in tables]
    if stop is None or not all(name.is_file() for name in names):
        return None
    read = [waves.read_table(name) for name in names]
    if any(table["time"][-1] < 0.999 * float(stop[1]) for table in read):
        return None
    return read[0] if tables is None else read


# MEASUREMENTS

def kick_sidebands_dbc(t, v, f_offset, start, stop, orders=KICK_ORDERS, degree=DRIFT_DEGREE):
    """Upper bound of the sidebands at k·f_offset, in dBc, from phase and amplitude modulation.

    The phase comes from every zero crossing of v about its window mean, fitted with a
    polynomial for the carrier's own drift, a term for unequal rising and falling edges and
    the harmonics of f_offset. The amplitude comes from the peak of each half cycle, fitted
    alike. A sideband pair carries half the phase deviation plus half the amplitude
    modulation at most. Returns (dBc, offset in Hz) of the largest.
    """
    f_offset = float(f_offset)
    orders = sorted({int(order) for order in orders})
    if not orders or orders[0] < 1 or not f_offset > 0:
        raise ValueError("orders must be positive integers and f_offset positive")
    t, v = segment(t, v, start, stop)
    span = t[-1] - t[0]
    if span * f_offset < 1.99:
        raise ValueError(f"window of {span:g} s holds {span * f_offset:.2f} periods of "
                         f"{f_offset:g} Hz, at least 2 are needed")
    level = float(np.trapezoid(v, t) / span)
    times = np.sort(np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")]))
    if times.size < 8 * (degree + 2 + 2 * len(orders)):
        raise ValueError(f"{times.size} crossings in the window, too few for the fit")
    if np.max(np.diff(times)) > 3 * np.median(np.diff(times)):
        raise ValueError("the carrier skips crossings in the window")

    def modulation(when, values):
        count = np.arange(when.size)
        x = (when - t[0]) / span - 0.5
        columns = [x ** power for power in range(degree + 1)] + [np.where(count % 2 == 0, 0.5, -0.5)]
        for order in orders:
            angle = 2 * np.pi * order * f_offset * when
            columns += [np.cos(angle), np.sin(angle)]
        fit, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
        harmonics = fit[degree + 2:]
        return fit[0], [math.hypot(harmonics[2 * i], harmonics[2 * i + 1]) for i in range(len(orders))]

    _, phase = modulation(times, np.pi * np.arange(times.size))
    peaks, where = half_cycle_peaks(t, np.abs(v - level), times)
    mean, envelope = modulation(where, peaks)
    if not mean > 0:
        raise ValueError("no carrier in the window")
    levels = [20 * math.log10(max((p + e / mean) / 2, 1e-15)) for p, e in zip(phase, envelope)]
    worst = int(np.argmax(levels))
    return levels[worst], orders[worst] * f_offset


def half_cycle_peaks(t, magnitude, times):
    """Peak of magnitude between successive crossings, by a parabola through its top samples."""
    peaks, where = [], []
    for left, right in zip(times[:-1], times[1:]):
        inside = np.flatnonzero((t > left) & (t < right))
        if inside.size < 3:
            raise ValueError("fewer than three samples in a half cycle")
        top = min(max(int(np.argmax(magnitude[inside])), 1), inside.size - 2)
        y0, y1, y2 = magnitude[inside[top - 1:top + 2]]
        curvature = y0 - 2 * y1 + y2
        shift = 0.5 * (y0 - y2) / curvature if abs(curvature) > 1e-9 * abs(y1) else 0.0
        peaks.append(y1 - 0.25 * (y0 - y2) * shift)
        where.append(t[inside[top]] + shift * (t[inside[top + 1]] - t[inside[top - 1]]) / 2)
    return np.array(peaks), np.array(where)


def kick(table):
    """Sampler kick at the output and at core A's ports, amplitude and common mode in the kick window."""
    t = table["time"]
    start, stop = KICK_START, kick_stop()
    kick_dbc, kick_offset = kick_sidebands_dbc(t, table["vout"], F_REF, start, stop)
    port_dbc, _ = kick_sidebands_dbc(t, table["vport"], F_REF, start, stop)
    late = (t >= start) & (t <= stop)
    return {
        "kick_dbc": kick_dbc, "kick_offset": kick_offset, "port_kick_dbc": port_dbc,
        "frequency": frequency(t, table["vport"], 0.0, stop - CARRIER_MEASURE, stop),
        "port_amplitude": amplitude.swing_pp(t, table["vport"], start, stop) / 2,
        "amplitude": amplitude.swing_pp(t, table["vsample"], start, stop) / 2,
        "vcm": float(np.mean(table["vcm_out"][late])),
    }


def lock_kvco(env):
    """Kvco (Hz/V) at the band where the loop first locks at 4.8 GHz, that band (mode, bank), its
    landing vctrl against vcm, and the CPU seconds of the runs."""
    import loop as loop_bench
    import model as model_bench

    runner = loop_bench.Runner(env)
    before = ngspice.children_cpu()
    tunings, vcm, _, _, _ = model_bench.fit_modes(runner, top=False)
    params = dict(model_run.TYPICAL, vcm=vcm, vdd=float(env["VDD"]))
    for mode, name in model_bench.MODES.items():
        params.update({f"osc_{term}_{name}": getattr(tunings[mode], term) for term in "abde"})
    values = model_run.run("lock", params, Path(env["DIR"]) / "lock")
    mode, bank = int(values["lock_mode"]), int(values["lock_bank"])
    landing = model_fit.landings(tunings, F_VCO).get(model_fit.code(mode, bank))
    if landing is None:
        raise ValueError(f"the fitted law does not reach {F_VCO / 1e9:g} GHz in the band the model locked in")
    return tunings[mode].kvco(bank, landing), (mode, bank), landing, ngspice.children_cpu() - before


def integral(t, values, start, stop):
    t, values = segment(t, values, start, stop)
    return float(np.trapezoid(values, t))


def sweep(runner, env, port, kvco, vdd):
    """Lock point, held slope, detector gain and offset from one run across the sampling phase,
    and the filter resistor at the corner."""
    f_drive = F_VCO + SWEEP_OFFSET
    cycles_stop = SWEEP_SETTLE + SWEEP_CYCLES + 0.2
    table = runner.run(detector_deck(env, "sweep", port, 0.0, SWEEP_LOAD, cycles_stop, f_drive))
    filter_table = runner.run(filter_deck(env))
    t, clock = table["time"], table["v(clk)"]
    level = vdd / 2
    start, stop = SWEEP_SETTLE * T_REF, cycles_stop * T_REF
    port_signal = table["v(vp)"] - table["v(vn)"]
    falls, delays = loop.sampling_delays(t, clock, level, port_signal, start, stop - T_REF, "fall")
    ends, held = loop.held_voltages(t, table["v(sp)"] - table["v(sn)"], clock, level, start, stop)
    held = np.array([held[np.searchsorted(ends, fall)] for fall in falls])
    # ngspice gives the current that enters the source at its + node, the pump's output
    charge = np.array([integral(t, table["i(vvc)"], fall, fall + T_REF) for fall in falls])

    held_fit = loop.sine_fit(delays, held, f_drive)
    charge_fit = loop.sine_fit(delays, charge, f_drive)
    lock_delay, held_slope = loop.lock_point(held_fit, charge_fit, f_drive, kvco)
    charge_slope = loop.harmonic_slope(delays, charge, f_drive, lock_delay)
    a, b, c = charge_fit
    w = 2 * math.pi * f_drive
    charge_at_lock = a * math.sin(w * lock_delay) + b * math.cos(w * lock_delay) + c

    # The port lags the drive by the tank's phase at f_drive and by what the buffer adds.
    zeros = crossings(t, port_signal, 0.0, "fall", start, stop)
    source = (np.round(zeros * f_drive - 0.5) + 0.5) / f_drive
    lag = float(np.median(zeros - source)) * w
    extra_lag = lag + tank_phase(f_drive)

    sampler_input = table["v(bp)"] - table["v(bn)"]
    resistance, _, _ = fll.filter_values(filter_table["frequency"], filter_table["y_real"],
                                         filter_table["y_imag"])
    return {
        "lock_delay": lock_delay, "held_slope": held_slope, "detector": charge_slope * F_REF,
        "offset": -charge_at_lock / charge_slope, "fall": float(falls[0]), "extra_lag": extra_lag,
        "sampler_amplitude": amplitude.swing_pp(t, sampler_input, start, stop) / 2,
        "duty": spur.duty(t, table["v(pulse)"], level, start, stop), "filter_r": resistance,
    }


def lock_phase(found):
    """Drive phase (deg) at 30 f_ref that puts a falling port zero lock_delay after a falling clock edge."""
    w = 2 * math.pi * F_VCO
    at = found["fall"] + found["lock_delay"]
    # sin(w t + phase - lag) falls through zero where its argument is pi
    return math.degrees((math.pi - w * at + found["extra_lag"] - tank_phase(F_VCO)) % (2 * math.pi))


def lock_run(runner, env, port, found, vdd):
    path = detector_deck(env, "lock", port, lock_phase(found), LOCK_LOAD, LOCK_STOP, F_VCO)
    table = runner.run(path)
    start, stop = LOCK_WINDOW[0] * T_REF, LOCK_WINDOW[1] * T_REF
    t = table["time"]
    ripple = spur.ripple_peak(t, table["v(vctrl)"], F_REF, start, stop)
    edges = crossings(t, table["v(xsa.track)"], vdd / 2, "fall", start, stop)
    sampler_input = table["v(bp)"] - table["v(bn)"]
    skew = np.mean(spur.timing_errors(t, sampler_input, edges))
    port_skew = np.mean(spur.timing_errors(t, table["v(vp)"] - table["v(vn)"], edges))
    _, common = loop.held_voltages(t, (table["v(sp)"] + table["v(sn)"]) / 2, table["v(clk)"], vdd / 2,
                                   start, stop)
    _, held = loop.held_voltages(t, table["v(sp)"] - table["v(sn)"], table["v(clk)"], vdd / 2, start, stop)
    drift = table["v(vctrl)"][-1] - np.interp(start, t, table["v(vctrl)"])
    return {
        "ripple": ripple,
        "vripple_uv": ripple * 1e6,
        "held_cm_mv": float(np.mean(common)) * 1e3,
        "lock_held_mv": float(np.mean(held)) * 1e3,
        "lock_error_ps": float(np.mean(held)) / found["held_slope"] * 1e12,
        "sampling_skew_ps": skew * 1e12,
        "buffer_delay_ps": (skew - port_skew) * 1e12,
        "vctrl_drift_mv": drift * 1e3,
    }


def detector_figures(found):
    detector, duty_cycle, slope = found["detector"], found["duty"], found["held_slope"]
    sampler = found["sampler_amplitude"]
    return {
        "det_gain_ua_per_ps": detector * 1e-6,
        "held_slope_mv_per_ps": slope * 1e-9,
        "sampler_amplitude_mv": sampler * 1e3,
        "held_gain": slope / (2 * math.pi * F_VCO * sampler),
        "loop_gm_us": detector / (slope * duty_cycle) * 1e6,
        "tp_over_tref": duty_cycle,
        "filter_r_kohm": found["filter_r"] / 1e3,
        "det_gain_r_mv_per_ps": detector * found["filter_r"] * 1e-9,
        "offset_ps": found["offset"] * 1e12,
    }


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    env = ngspice.environment(BENCH)
    vdd = float(env["VDD"])
    ngspice.prepare(env["DIR"])
    runner = Runner()

    # The corner table of the detector runs the sweep alone, on the typical port drive.
    if os.environ.get("SPUR_DETECTOR_ONLY"):
        port = {"port_amplitude": PORT_AMPLITUDE, "vcm": PORT_CM}
        found = sweep(runner, env, port, 1.0, vdd)
        report({**detector_figures(found), "cpu_s": runner.cpu})
        return

    # OSCILLATOR AND KICK
    osc = kick(run_oscillator(runner, oscillator_deck(env, "oscillator")))

    # KVCO AT THE LOCK CODE
    osc["kvco"], (lock_mode, lock_bank), landing, cpu = lock_kvco(env)
    runner.cpu += cpu

    # DETECTOR SWEEP AND LOCK RUN
    found = sweep(runner, env, osc, osc["kvco"], vdd)
    locked = lock_run(runner, env, osc, found, vdd)

    report({
        "ref_spur_dbc": spur.spur_dbc(osc["kvco"], locked.pop("ripple"), F_REF),
        "kick_spur_dbc": osc["kick_dbc"],
        "kick_offset_mhz": osc["kick_offset"] / 1e6,
        "port_kick_dbc": osc["port_kick_dbc"],
        "kick_carrier_ghz": osc["frequency"] / 1e9,
        **locked,
        **detector_figures(found),
        "kvco_mhz_per_v": osc["kvco"] / 1e6,
        "lock_mode": lock_mode,
        "lock_bank": lock_bank,
        "lock_vctrl_mv": landing * 1e3,
        "osc_amplitude_mv": osc["amplitude"] * 1e3,
        "osc_port_amplitude_mv": osc["port_amplitude"] * 1e3,
        "osc_vcm_mv": osc["vcm"] * 1e3,
        "cpu_s": runner.cpu,
    })


if __name__ == "__main__":
    main()
