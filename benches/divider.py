#!/usr/bin/env python3
import math
import os
import re
import time
from pathlib import Path

from tobrin_meas import divider, ngspice, power
from tobrin_meas.edges import frequency

F_NOMINAL = 4.8e9
SWEEP_GHZ = [round(4.2 + 0.2 * step, 1) for step in range(10)]
STEPS_PER_CYCLE = 50
SOURCE_OHM = 200          # oscillator port impedance, each side
AMPLITUDE_MAIN = 0.45     # V peak on each side, middle of the port swing
AMPLITUDE_SWEEP = 0.3     # smallest port swing
WORKERS = 1
ROOT = Path(__file__).resolve().parents[1]

MAIN_CYCLES = 420         # three div4 periods after the settle
MAIN_WINDOW = (60, 420)
SWEEP_CYCLES = 130
SWEEP_WINDOW = (40, 130)
TRIAL_CYCLES = 100
TRIAL_WINDOW = (15, 100)
TRIAL_STEPS = 15
# The chain divides up to 2.48 times the highest frequency at fast, and a trial path moves that by about
# 3%, so the ceiling sits well clear of it.
TRIAL_TOP = 4.0           # of the oscillator's highest frequency
TRIAL_RESOLUTION = 0.01
# The chain divided up to 1.21, 1.22 and 1.37 times the free-running ring at slow, typical and fast.
RING_RATIOS = (1.17, 1.40)
FREE_STEP = 2e-12
FREE_STOP = 25e-9
FREE_WINDOW = (5e-9, 25e-9)

SUPPLIES = {"div2_cml": "vdd_div2", "cml2cmos": "vdd_c2c",
            "div15_tspc": "vdd_div15", "div4": "vdd_div4"}

DECK = """\
* tobrin divider bench, {title}
.include {header}
.include {netlist}
{bias_include}
* SUPPLIES
* Each block has its own source so its current can be read. The bias cell has its
* own supply, and the current of its ib_cml output is counted with div2_cml.
Vdd_div2 vdd_div2 0 {vdd}
Vdd_c2c vdd_c2c 0 {vdd}
Vdd_div15 vdd_div15 0 {vdd}
Vdd_div4 vdd_div4 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* BIAS
* div2_cml takes ib_cml from the bias cell, as on the top level. The other outputs
* end in sources at their loads' levels.
xbias vdd_bias ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd_bias 0 bias
vl_vco ib_vco 0 1.2
vl_pump ib_pump 0 0.6
vl_fll ib_fll 0 0.6
vl_buf ib_buf 0 0.6
vl_ssa ib_ssa 0 0.6
vl_ssb ib_ssb 0 0.6
Vmeter_cml ib_cml ibias 0

* OSCILLATOR PORTS
Vsp sp 0 {source_p}
Vsn sn 0 {source_n}
Rsp sp inp {source_ohm}
Rsn sn inn {source_ohm}

* CHAIN
Xdiv2 inp inn d2p d2n ibias vdd_div2 0 div2_cml
Xc2c d2p d2n c2c vdd_c2c 0 cml2cmos
Xdiv15 c2c d15 vdd_div15 0 div15_tspc
Xdiv4a d15 d30 vdd_div4 0 tspc_div2
Xdiv4b d30 d120 vdd_div4 0 tspc_div2

* LOADS
* The fll_pfd div input and the counter clock input are taken as small
* inverters, and the route to the logic as a plain wire estimate.
Xpfd_n pfd d15 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpfd_p pfd d15 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xcnt_n cnt d120 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xcnt_p cnt d120 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cwire_cnt d120 0 20f

* START
* A small offset on the slave outputs, because an exactly balanced static
* divider can sit at its metastable point in simulation.
.ic v(d2p)={vdd} v(d2n)={ic_low}

* Both gmin steppings fail against the .ic, and source stepping then finds the
* operating point, so it is tried first (same waveforms, a second less a deck).
.options method=trap noopiter gminsteps=0
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
wrdata {data} {vectors}
quit
.endc
.end
"""




def bias_include(netlist):
    """The bias cell, unless the bench's netlist already holds it."""
    if re.search(r"^\.subckt\s+bias\s", Path(netlist).read_text(errors="replace"), flags=re.M | re.I):
        return ""
    return f".include {ROOT / 'analog' / 'bias.spice'}\n"


def deck(env, name, f_in, amplitude, stop, step, vectors, port_cm):
    vdd = float(env["VDD"])
    vcm = port_cm
    if amplitude > 0:
        source_p = f"sin({vcm} {amplitude} {f_in:.6g})"
        source_n = f"sin({vcm} {-amplitude} {f_in:.6g})"
    else:
        source_p = source_n = f"{vcm}"
    text = DECK.format(
        title=name, header=env["HEADER"], netlist=env["NETLIST"], bias_include=bias_include(env["NETLIST"]),
        vdd=vdd, source_p=source_p, source_n=source_n, source_ohm=SOURCE_OHM,
        ic_low=f"{vdd - 0.4:.3f}", step=f"{step:.6g}", stop=f"{stop:.6g}", data=name + ".txt",
        vectors=vectors)
    path = Path(env["DIR"]) / (name + ".sp")
    path.write_text(text)
    return path


# DIVIDING TRIAL
# One trial asks only whether the chain divides by 30 at f_in, at the smallest port swing. Both
# output edges are checked, so the window can open at 15 input cycles, before the first falling
# edge, and two periods of each edge fit in 100 cycles. The first edges come later near the
# threshold (the second rising edge 81.6 cycles in at 8.22 GHz at typical, 86.0 cycles in at
# 11.33 GHz at fast), and an 85-cycle run cut off chains that divided.
def trial_deck(env, name, f_in, port_cm):
    return deck(env, name, f_in, AMPLITUDE_SWEEP, TRIAL_CYCLES / f_in, 1 / (f_in * TRIAL_STEPS), "v(d15)",
                port_cm)


def trial_divides(table, f_in, vdd):
    return divider.divides_by(table["time"], table["v(d15)"], vdd / 2, 1 / f_in, 30,
                              TRIAL_WINDOW[0] / f_in, TRIAL_WINDOW[1] / f_in, edges="both")


def highest_dividing(env, f_top, port_cm, ring=None, bench="divider", prefix="trial"):
    """Highest frequency that the chain divides by 30, by bisection above f_top to
    TRIAL_RESOLUTION of f_top, first between RING_RATIOS times the free-running div2_cml ring
    when given, and the CPU seconds of its runs."""
    vdd = float(env["VDD"])
    cpu = 0.0

    def divides(f_in):
        nonlocal cpu
        path = trial_deck(env, f"{prefix}_{f_in / 1e9:.4f}", f_in, port_cm)
        before = ngspice.children_cpu()
        table = ngspice.finish(path, ngspice.start(path, bench), bench)
        cpu += ngspice.children_cpu() - before
        passed = trial_divides(table, f_in, vdd)
        ngspice.log(bench, f"divider at {f_in / 1e9:.4f} GHz: {'divides by 30' if passed else 'fails'}")
        return passed

    guess = None
    if ring:
        low, high = (max(1.0, ratio * ring / f_top) for ratio in RING_RATIOS)
        if high < TRIAL_TOP and high - low > TRIAL_RESOLUTION:
            guess = (low, high)
    found, _ = divider.highest_dividing(divides, f_top, TRIAL_TOP, TRIAL_RESOLUTION, guess)
    return found, cpu


def sweep_deck(env, f_ghz, port_cm):
    f_in = f_ghz * 1e9
    return deck(env, f"sweep_{f_ghz:.1f}", f_in, AMPLITUDE_SWEEP, SWEEP_CYCLES / f_in,
                1 / (f_in * STEPS_PER_CYCLE), "v(d15)", port_cm)


def sweep_point(table, f_ghz, vdd):
    f_in = f_ghz * 1e9
    return divider.divides_by(table["time"], table["v(d15)"], vdd / 2, 1 / f_in, 30,
                              SWEEP_WINDOW[0] / f_in, SWEEP_WINDOW[1] / f_in)


# OSCILLATOR PORTS
# The model bench's starts of the oscillator with its loads at the run's corner: code 8 in the
# high mode at vcm gives the ports' common mode for the decks at and below 4.8 GHz, and code 0
# at vcm + 0.4 V the oscillator's highest frequency and the common mode for the bisection.
def oscillator_points(env):
    """Port common mode at code 8 and vcm, and the highest frequency and the common mode there."""
    import loop as loop_bench
    import model as model_bench

    runner = loop_bench.Runner(env)
    middle = (model_bench.VCTRL_CODE, 0.0, model_bench.SETTLED_START)
    found = model_bench.oscillator_starts(runner, 1, points=[middle, model_bench.TOP])
    return found["port_cm"][0], found["points"][1][2], found["port_cm"][1]


def main():
    env = ngspice.environment("divider")
    vdd = float(env["VDD"])
    Path(env["DIR"]).mkdir(parents=True, exist_ok=True)
    ngspice.prepare(env["DIR"])
    clock = time.process_time()

    # DECKS
    port_cm, f_top, top_cm = oscillator_points(env)
    ngspice.log("divider", f"port common mode {port_cm:.4f} V")
    period = 1 / F_NOMINAL
    supply_currents = " ".join(f"i({source})" for source in SUPPLIES.values())
    jobs = [deck(env, "main", F_NOMINAL, AMPLITUDE_MAIN, MAIN_CYCLES * period, period / STEPS_PER_CYCLE,
                 "v(inp) v(sp) v(d15) v(d120) i(vmeter_cml) " + supply_currents, port_cm),
            deck(env, "free_run", 0, 0, FREE_STOP, FREE_STEP, "v(d2p) v(d2n) v(d15)", port_cm)]
    jobs += [sweep_deck(env, f_ghz, port_cm) for f_ghz in SWEEP_GHZ]
    tables = ngspice.run_all(jobs, "divider", WORKERS)
    main_table, free_table = tables[0], tables[1]

    # SWEEP
    # Where two neighbouring points of the list disagree, the point between
    # them is run as well, so each edge of the band is known to 0.1 GHz.
    results = {f_ghz: sweep_point(table, f_ghz, vdd)
               for f_ghz, table in zip(SWEEP_GHZ, tables[2:])}
    middles = [round((low + high) / 2, 2) for low, high in zip(SWEEP_GHZ, SWEEP_GHZ[1:])
               if results[low] != results[high]]
    tables = ngspice.run_all([sweep_deck(env, f_ghz, port_cm) for f_ghz in middles], "divider", WORKERS)
    results.update({f_ghz: sweep_point(table, f_ghz, vdd)
                    for f_ghz, table in zip(middles, tables)})
    for f_ghz in sorted(results):
        ngspice.log("divider", f"{f_ghz:.1f} GHz {'divides by 30' if results[f_ghz] else 'fails'}")
    f_min, f_max = divider.passing_band(list(results), list(results.values()),
                                        F_NOMINAL / 1e9)

    # RATIO AND CURRENTS AT THE NOMINAL INPUT
    t = main_table["time"]
    start_time, stop_time = MAIN_WINDOW[0] * period, MAIN_WINDOW[1] * period
    ratio = frequency(t, main_table["v(d15)"], vdd / 2, start_time, stop_time) * 30 / F_NOMINAL
    ratio_div4 = (frequency(t, main_table["v(d120)"], vdd / 2, start_time, stop_time)
                  * 120 / F_NOMINAL)
    currents = {}
    for block, source in SUPPLIES.items():
        drawn = main_table[f"i({source})"]
        if block == "div2_cml":
            drawn = drawn - main_table["i(vmeter_cml)"]
        currents[block] = power.average_power_mw(t, drawn, vdd, start_time, stop_time) / vdd  # mA

    # INPUT ADMITTANCE OF ONE PORT
    port_current = (main_table["v(sp)"] - main_table["v(inp)"]) / SOURCE_OHM
    admittance = divider.admittance(t, main_table["v(inp)"], port_current, F_NOMINAL,
                                    start_time, stop_time)

    # FREE RUNNING
    # A dead oscillator leaves div2_cml running as a two-latch ring. A chain
    # output that does not toggle reads as 0.
    free_run = {}
    for name, signal, level in (("div2", free_table["v(d2p)"] - free_table["v(d2n)"], 0.0),
                               ("div15", free_table["v(d15)"], vdd / 2)):
        try:
            free_run[name] = frequency(free_table["time"], signal, level, *FREE_WINDOW)
        except ValueError:
            free_run[name] = 0.0

    # HIGHEST DIVIDING FREQUENCY
    # Bisection above the oscillator's highest frequency, as in the model bench
    highest, _ = highest_dividing(env, f_top, top_cm, free_run["div2"])

    children = os.times()
    cpu = time.process_time() - clock + children.children_user + children.children_system

    figures = {
        "ratio": ratio,
        "ratio_div4": ratio_div4,
        "f_max_ghz": f_max,
        "f_min_ghz": f_min,
        "free_run_mhz": free_run["div2"] / 1e6,
        "free_run_out_mhz": free_run["div15"] / 1e6,
        "div2_cml_ma": currents["div2_cml"],
        "cml2cmos_ma": currents["cml2cmos"],
        "div15_tspc_ma": currents["div15_tspc"],
        "div4_ma": currents["div4"],
        "power_mw": sum(currents.values()) * vdd,
        "cin_ff": admittance.imag / (2 * math.pi * F_NOMINAL) * 1e15,
        "gin_us": admittance.real * 1e6,
        "port_cm_v": port_cm,
        "osc_max_ghz": f_top / 1e9,
        "top_port_cm_v": top_cm,
        "divider_max_ghz": highest / 1e9,
        "divider_margin_pct": (highest / f_top - 1) * 100,
        "cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
