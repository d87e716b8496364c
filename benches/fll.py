#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tobrin_meas import fll, ngspice
from tobrin_meas.edges import crossings
from tobrin_meas.waves import read_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("fll_static", "fll_pfd")

PERIOD = 6.25e-9
SWEEP_START = 1e-9        # divider edge after the reference at the start of each sweep part
HOLD_START = 20e-9
HOLD_TOLERANCE = 5e-3
FINAL = 50e-9             # last stretch of the hold run, taken as settled
WINDOW_NOMINAL = 0.133    # one sixth of the 0.8 V varactor span
PUMP_POINTS = (0.5, 0.75, 1.0)
VCM_POINTS = (600, 750, 900)
CHECK_STEP = 0.2

# Overflow and singular-matrix messages from gmin stepping are not listed. At the fast corner the
# xhigh_po model raises both in the PFD operating point, and true gmin stepping then converges.
FAILURE = re.compile(r"aborted|error on line|could not find|unknown subckt|no simulations run|"
                     r"timestep too small|incomplete or empty netlist", re.IGNORECASE)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def supply_ua(t, current, span):
    """Time-averaged current drawn from a supply source over the masked span, in uA."""
    return -np.trapezoid(current[span], t[span]) / (t[span][-1] - t[span][0]) * 1e6


def bias_include(netlist):
    """The bias cell, unless the bench's netlist already holds it."""
    if re.search(r"^\.subckt\s+bias\s", Path(netlist).read_text(errors="replace"), flags=re.M | re.I):
        return []
    return [f".include {ROOT}/analog/bias.spice"]


def run_deck(name, run, header, netlist):
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"] + bias_include(netlist) + lines[1:]
    path = run / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = run / f"{name}.log"
    # -n keeps the signoff .spiceinit out: its HSPICE mode solves every DC sweep point from
    # scratch, about ten times the Newton iterations of a continued sweep.
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-n", "-b", path.name], cwd=run, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or FAILURE.search(text):
        raise RuntimeError(f"{name}: ngspice failed, see {log}")


# PFD WINDOWS AND ENABLES

def pfd_figures(table, level):
    t = table["time"]
    offsets, up_times, dn_times = fll.pfd_sweep(t, table["v(ref)"], table["v(div)"], table["v(up)"],
                                                table["v(dn)"], level, PERIOD, start=PERIOD,
                                                centre=SWEEP_START)
    div_edges = crossings(t, table["v(div)"], level, "rise", PERIOD)
    wide = np.interp(div_edges, t, table["v(wide)"]) > level
    enabled = np.interp(div_edges, t, table["v(en_pfd)"]) > level
    narrow_rows = enabled & ~wide
    wide_rows = enabled & wide

    # Both windows are judged from the narrow centre, where acquisition leaves the divider edge.
    narrow = fll.pfd_window(offsets[narrow_rows], up_times[narrow_rows], dn_times[narrow_rows])
    wide_edges = fll.pfd_window(offsets[wide_rows], up_times[wide_rows], dn_times[wide_rows])
    centre = (narrow[0] + narrow[1]) / 2
    narrow_sides = fll.window_sides(*narrow, centre)
    wide_sides = fll.window_sides(*wide_edges, centre)
    figure("window_narrow_ns", min(narrow_sides) * 1e9)
    figure("window_wide_ns", min(wide_sides) * 1e9)
    figure("window_wide_dn_ns", wide_sides[0] * 1e9)
    figure("window_wide_up_ns", wide_sides[1] * 1e9)
    figure("window_centre_ns", centre * 1e9)
    figure("window_centre_shift_ns", ((wide_edges[0] + wide_edges[1]) / 2 - centre) * 1e9)

    # PUMP CHARGE
    current = table["i(vpump_meter)"]
    narrow_span = (t > div_edges[narrow_rows][0] - PERIOD / 2) & (t < div_edges[narrow_rows][-1] + PERIOD / 2)
    wide_span = (t > div_edges[wide_rows][0] - PERIOD / 2) & (t < div_edges[wide_rows][-1] + PERIOD / 2)
    figure("pump_on_charge_pc", np.trapezoid(np.abs(current[narrow_span]), t[narrow_span]) * 1e12)
    figure("pump_off_charge_fc", abs(np.trapezoid(current[wide_span], t[wide_span])) * 1e15)
    figure("pulses_after_handover", np.count_nonzero(up_times[wide_rows] + dn_times[wide_rows] > 0))
    figure("pulses_pfd_off", np.count_nonzero(up_times[~enabled] + dn_times[~enabled] > 0))
    figure("pfd_current_ua", supply_ua(t, table["i(vdd_pfd)"], narrow_span))


# PUMP CURRENTS

def pump_figures(table):
    vctrl = table["v-sweep"]
    i_up = np.interp(PUMP_POINTS, vctrl, table["i(vup_meter)"])
    i_dn = np.interp(PUMP_POINTS, vctrl, table["i(vdn_meter)"])
    figure("i_up_ua", i_up[1] * 1e6)
    figure("i_dn_ua", i_dn[1] * 1e6)
    figure("mismatch_pct", fll.mismatch_pct(i_up, i_dn))
    figure("i_compliance_min_ua", min(np.min(table["i(vup_meter)"]), np.min(table["i(vdn_meter)"])) * 1e6)
    return (i_up[1] + i_dn[1]) / 2


# WINDOW THRESHOLDS

def window_figures(run, level):
    low_offsets, high_offsets, misreads = [], [], 0
    for vcm_mv in VCM_POINTS:
        table = read_table(run / f"fll_window_{vcm_mv}.txt")
        vctrl = table["v-sweep"]
        vcm = float(np.interp(vcm_mv / 1000, vctrl, table["v(vcm_w)"]))
        low_offsets.append(fll.threshold(vctrl, table["v(low)"], level, "fall") - vcm)
        high_offsets.append(fll.threshold(vctrl, table["v(high)"], level, "rise") - vcm)

        # READINGS AT VCM AND VCM +- 0.2 V
        for step, expect_low, expect_high in ((-CHECK_STEP, True, False), (0, False, False),
                                              (CHECK_STEP, False, True)):
            point = vcm_mv / 1000 + step
            misreads += (np.interp(point, vctrl, table["v(low)"]) > level) != expect_low
            misreads += (np.interp(point, vctrl, table["v(high)"]) > level) != expect_high
    figure("window_low_offset_mv", fll.worst_offset(low_offsets, -WINDOW_NOMINAL) * 1e3)
    figure("window_high_offset_mv", fll.worst_offset(high_offsets, WINDOW_NOMINAL) * 1e3)
    figure("window_misreads", misreads)
    table = read_table(run / "fll_window_750.txt")
    figure("window_current_ua", -np.interp(0.75, table["v-sweep"], table["i(vdd_window)"]) * 1e6)


# FILTER

def filter_figures(table, leak):
    figure("hold_leak_na", np.max(np.abs(leak["i(vfilter_ac)"])) * 1e9)
    resistance, c1, c2 = fll.filter_values(table["frequency"], table["y_real"], table["y_imag"])
    figure("filter_r_kohm", resistance / 1e3)
    figure("filter_c1_pf", c1 * 1e12)
    figure("filter_c2_pf", c2 * 1e12)
    figure("filter_zero_mhz", 1 / (2 * np.pi * resistance * c1) / 1e6)
    figure("filter_pole_mhz", (c1 + c2) / (2 * np.pi * resistance * c1 * c2) / 1e6)
    return resistance


# HOLD

def hold_figures(table):
    t = table["time"]
    settles = []
    offsets = []
    for name, fixture in (("resistive", "h"), ("replica", "r")):
        end = t > t[-1] - FINAL
        final = float(np.mean(table[f"v(vctrl_{fixture})"][end]))
        offsets.append(final - float(np.mean(table[f"v(vcm_{fixture})"][end])))
        settles.append(fll.settle_time(t, table[f"v(vctrl_{fixture})"], final, HOLD_TOLERANCE, HOLD_START))
        figure(f"hold_settle_{name}_ns", settles[-1] * 1e9)
    figure("hold_settle_ns", max(settles) * 1e9)
    figure("hold_offset_mv", offsets[int(np.argmax(np.abs(offsets)))] * 1e3)
    end = t > t[-1] - FINAL
    figure("hold_current_ua", supply_ua(t, table["i(vdd_hold)"], end))
    figure("hold_off_current_ua", supply_ua(t, table["i(vdd_hold)"], t < HOLD_START))
    figure("pump_idle_current_ua", supply_ua(t, table["i(vdd_pump_idle)"], end))


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    for name in DECKS:
        run_deck(name, run, header, netlist)

    pfd_figures(read_table(run / "fll_pfd.txt"), level)
    pump_current = pump_figures(read_table(run / "fll_pump.txt"))
    window_figures(run, level)
    resistance = filter_figures(read_table(run / "fll_filter.txt"), read_table(run / "fll_leak.txt"))
    figure("pump_ir_v", pump_current * resistance)
    hold_figures(read_table(run / "fll_hold.txt"))
    figure("cpu_s", ngspice.children_cpu())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"fll bench failed: {error}", file=sys.stderr)
        sys.exit(1)
