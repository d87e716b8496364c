#!/usr/bin/env python3
"""Closed sub-sampling loop on transistors, started near lock with a phase error."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from tobrin_meas import edges, loop, plots, power, waves
from tobrin_meas.amplitude import swing_pp

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "benches" / "lib"

CELLS = [
    "coil", "vco_core", "div2_cml", "cml2cmos", "div15_tspc", "tspc_div2", "ref_squarer",
    "ss_sampler", "ss_pulser", "ss_pump", "fll_pfd", "fll_pump", "vctrl_window", "loop_filter",
    "bias", "out_buffer",
]
OSCILLATOR_AND_DIVIDERS = {"coil", "vco_core", "div2_cml", "cml2cmos", "div15_tspc", "tspc_div2"}

F_REF = 160e6
F_VCO = 30 * F_REF
STEPS_PER_CYCLE = 50
LOGIC_MW = 0.5  # control logic estimate until it is synthesised
LOCK_SLOPE = "fall"  # port zero crossing that the loop settles on
REF_AMPLITUDE = 0.4  # crystal-derived sine, V peak at the source
CYCLES = 10

# The whole loop on transistors costs about 5 s of CPU a simulated ns, so it runs 0.3 us,
# enough for a 30 ps step to settle. The two-run replacement (a settling run with a
# behavioural oscillator and dividers, and ten cycles on transistors started near lock) is
# kept for corners where the whole run would take over 30 minutes.
WHOLE_STOP = 0.3e-6
SETTLE_STOP = 0.6e-6
TRANSISTOR_STOP = 80e-9
START_AFTER = 10e-9  # the cores reach full swing within this

# The ports are pulled apart at the operating point, which starts the oscillator from a
# known phase with no source in the circuit.
KICK = 0.04
KICK_CM = 0.65

# PRESETS
# Logic outputs and start values of each corner: mode, bank b3..b0, pump gain g1g0, vctrl (V)
# and reference phase (degrees). vctrl puts the free-running cores near 4.8 GHz and the phase
# starts the sampling edge about 30 ps ahead of lock. Runs that gave them (schematic):
#   typical  whole loop from vctrl 0.702 V: error ran to the held peak, vctrl 0.694 V at 0.3 us;
#            from 0.692 V: vctrl levelled at 0.702 V at 4.8002 GHz, error 11 ps at 0.3 us
#   slow     whole loop from vctrl 0.737 V: vctrl settled at 0.730 V at 4.8008 GHz, with the
#            error still on the held peak at -2.3 deg, so the phase moves 82 ps earlier
#   fast     open loop, high mode, code 11, vctrl 0.728 V: 4.8059 GHz (not yet run closed)
PRESETS = {
    "typical": dict(mode="low", bank="0001", gain="10", vctrl=0.692, phase=3.0),
    "slow": dict(mode="high", bank="1011", gain="10", vctrl=0.724, phase=2.4),
    "fast": dict(mode="high", bank="1011", gain="10", vctrl=0.695, phase=-1.3),
}
for preset in PRESETS.values():
    preset.setdefault("settle_phase", -2.0)
    preset.setdefault("transistor_phase", preset["phase"])

# OSCILLATOR FIT
# Behavioural oscillator of the settling run at each corner: frequency at the preset vctrl,
# Kvco and differential peak amplitude at the sampler, and the port common mode. Kvco is the
# tuning bench's at typical. Amplitude and common mode come from the runs above.
FIT = {
    "typical": dict(bhv_fvco=4.8e9, bhv_kvco=110.7e6, bhv_amp=1.46, bhv_vcm=0.66),
    "slow": dict(bhv_fvco=4.8e9, bhv_kvco=110.7e6, bhv_amp=1.30, bhv_vcm=0.64),
    "fast": dict(bhv_fvco=4.8e9, bhv_kvco=110.7e6, bhv_amp=1.51, bhv_vcm=0.66),
}

SAVED = {
    "p1": "v(xtop.p1)", "p3": "v(xtop.p3)", "refclk": "v(xtop.refclk)", "sp": "v(xtop.sp)",
    "sn": "v(xtop.sn)", "vctrl": "v(xtop.vctrl)", "div": "v(xtop.div)", "isupply": "i(vsupply)",
}


def note(text):
    print(text, file=sys.stderr)


# NETLIST
def defined_cells(path):
    pattern = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
    return {name.lower() for name in pattern.findall(Path(path).read_text())}


def without_cells(source, target, dropped):
    """Copy a netlist, leaving out the subcircuits named in dropped."""
    kept, skipping = [], False
    for line in Path(source).read_text().splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1].lower() in dropped:
            skipping = True
        if not skipping:
            kept.append(line)
        if head == ".ends" and skipping:
            skipping = False
    Path(target).write_text("\n".join(kept) + "\n")
    return target


def stand_ins(missing, fit=None):
    """Top-level .param and .model lines, and the stand-in subcircuits of the missing cells.

    fit replaces the default value of any .param named in it.
    """
    fit = fit or {}
    kept, block, name = [], [], None
    for line in (LIB / "behavioural_blocks.spice").read_text().splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            name, block = words[1].lower(), [line]
        elif name is not None:
            block.append(line)
            if head == ".ends":
                if name in missing:
                    kept.extend(block)
                name = None
        elif head == ".model":
            kept.append(line)
        elif head == ".param":
            for word in words[1:]:
                key, value = word.split("=")
                kept.append(f".param {key}={fit.get(key, value)}")
    return "\n".join(kept)


def control_pins(preset):
    code = {f"b{i}": preset["bank"][3 - i] for i in range(4)}
    code["mode_h"] = "1" if preset["mode"] == "high" else "0"
    code["mode_l"] = "0" if preset["mode"] == "high" else "1"
    code["g1"], code["g0"] = preset["gain"]
    return " ".join("vdd" if code[pin] == "1" else "0"
                    for pin in ("b0", "b1", "b2", "b3", "mode_h", "mode_l", "g0", "g1"))


def write_deck(path, setup, missing, fit, preset, phase, stop, data_name):
    step = 1 / (STEPS_PER_CYCLE * F_VCO)
    vctrl = float(preset["vctrl"])
    netlist = without_cells(setup["netlist"], path.with_suffix(".cells.spice"), missing)
    lines = [
        "Tobrin closed loop",
        f".include {setup['header']}",
        f".include {netlist}",
        stand_ins(missing, dict(fit, bhv_vzero=vctrl)),
        f".include {LIB / 'serializer_input.spice'}",
        f".include {LIB / 'loop_top.spice'}",
        "",
        f"xtop ref_in {control_pins(preset)} vdd vdd_ser 0 loop_top",
        f"vsupply vdd 0 {setup['vdd']}",
        f"vserializer vdd_ser 0 {setup['vdd']}",
        f"vref ref_src 0 sin(0 {REF_AMPLITUDE} {F_REF:g} 0 0 {phase})",
        "rref ref_src ref_in 50",
        "",
        f".ic v(xtop.vctrl)={vctrl} v(xtop.p1)={KICK_CM + KICK / 2} v(xtop.p3)={KICK_CM - KICK / 2}",
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".options method=trap klu",
        ".save " + " ".join(SAVED.values()),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "run",
        f"wrdata {data_name} " + " ".join(SAVED.values()),
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def run_ngspice(deck):
    workdir = deck.parent
    log_path = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = log_path.read_text(errors="replace")
    if status != 0 or re.search(r"simulation interrupted|doAnalyses|timestep too small", text, re.I):
        raise RuntimeError(f"ngspice failed, see {log_path}")
    return cpu


def simulate(setup, name, missing, fit, preset, phase, stop):
    deck = setup["dir"] / f"{name}.sp"
    write_deck(deck, setup, missing, fit, preset, phase, stop, f"{name}.txt")
    cpu = run_ngspice(deck)
    table = waves.read_table(setup["dir"] / f"{name}.txt")
    if table["time"][-1] < 0.999 * stop:
        raise RuntimeError(f"ngspice stopped early in the {name} run")
    return table, cpu


# MEASUREMENTS
def measure(table, vdd):
    t = table["time"]
    column = {key: table[name] for key, name in SAVED.items()}
    port = column["p1"] - column["p3"]
    start, stop = loop.last_cycles(t, column["refclk"], vdd / 2, CYCLES, edge="rise")
    window = (start + 1e-12, stop)

    amplitude = swing_pp(t, port, *window) / 2
    f_vco = edges.frequency(t, port, 0.0, *window)
    held = column["sp"] - column["sn"]
    ends, values = loop.held_voltages(t, held, column["refclk"], vdd / 2, *window)
    errors = loop.edge_errors_ps(values, f_vco, amplitude)
    figures = {
        "lock_err_ps": float(np.max(np.abs(errors))),
        "edge_offset_ps": loop.edge_offset_ps(t, port, column["refclk"], vdd / 2, *window, slope=LOCK_SLOPE),
        "ratio_err_ppm": loop.ratio_error_ppm(t, column["div"], column["refclk"], vdd / 2, vdd / 2, *window),
        "power_analog_mw": power.average_power_mw(t, column["isupply"], vdd, start, stop),
        "amplitude_v": amplitude,
        "f_vco_ghz": f_vco / 1e9,
        "vctrl_v": float(np.mean(column["vctrl"][(t >= start) & (t <= stop)])),
    }

    # A correction of the right sign shrinks the error from cycle to cycle.
    slope = np.polyfit(ends, errors, 1)[0]
    figures["correction_sign"] = float(-np.sign(slope * np.mean(errors)))

    all_ends, all_values = loop.held_voltages(t, held, column["refclk"], vdd / 2, t[0], t[-1])
    all_errors = loop.edge_errors_ps(all_values, f_vco, amplitude)
    figures["start_err_ps"] = float(all_errors[all_ends > START_AFTER][0])
    history = {"ends": all_ends, "errors": all_errors, "t": t, "vctrl": column["vctrl"]}
    return figures, history


def plot_lock(path, history, title):
    """Sampling-edge error and vctrl, each a value a reference cycle."""
    ends, t, vctrl = history["ends"], history["t"], history["vctrl"]
    mean_vctrl = [np.mean(vctrl[(t > end - 1 / F_REF) & (t <= end)]) for end in ends]
    figure, axes = plots.new_figure(rows=2)
    axes[0, 0].plot(ends * 1e9, history["errors"], marker=".", markersize=3, linewidth=0.8)
    axes[0, 0].set_ylabel("sampling-edge error (ps)")
    axes[0, 0].set_title(title)
    axes[1, 0].plot(ends * 1e9, mean_vctrl, marker=".", markersize=3, linewidth=0.8)
    axes[1, 0].set_ylabel("vctrl, cycle mean (V)")
    axes[1, 0].set_xlabel("time (ns)")
    plots.save_png(path, figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", nargs="+", default=["whole"], choices=["whole", "settle", "transistor"])
    parser.add_argument("--whole-stop", type=float, default=WHOLE_STOP)
    parser.add_argument("--settle-stop", type=float, default=SETTLE_STOP)
    parser.add_argument("--transistor-stop", type=float, default=TRANSISTOR_STOP)
    for key in ("mode", "bank", "gain", "vctrl", "phase", "settle_phase", "transistor_phase"):
        parser.add_argument("--" + key.replace("_", "-"), dest=key, help="override the corner's preset")
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    setup = {
        "dir": Path(os.environ.get("SIGNOFF_DIR", "build/loop")).resolve(),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
    }
    setup["dir"].mkdir(parents=True, exist_ok=True)
    (setup["dir"] / ".spiceinit").write_text("set ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    preset = dict(PRESETS[corner])
    for key in preset:
        if getattr(args, key, None) is not None:
            preset[key] = getattr(args, key)

    missing = set(CELLS) - defined_cells(setup["netlist"])
    if missing:
        note("stand-ins for missing cells: " + " ".join(sorted(missing)))
    figures = {}

    # WHOLE LOOP
    if "whole" in args.runs:
        table, cpu = simulate(setup, "whole", missing, FIT[corner], preset, preset["phase"], args.whole_stop)
        whole, history = measure(table, setup["vdd"])
        for key in ("lock_err_ps", "edge_offset_ps", "ratio_err_ppm", "power_analog_mw", "start_err_ps",
                    "amplitude_v", "f_vco_ghz", "vctrl_v"):
            figures[key] = whole[key]
        figures["power_mw"] = whole["power_analog_mw"] + LOGIC_MW
        figures["cpu_s"] = cpu
        if corner == "typical":
            path = ROOT / "doc" / "plots" / "lock_typical.png" if not missing else setup["dir"] / "lock_typical.png"
            plot_lock(path, history, "Whole loop on transistors, typical (schematic)")

    # SETTLING RUN
    if "settle" in args.runs:
        table, cpu = simulate(setup, "settle", missing | OSCILLATOR_AND_DIVIDERS, FIT[corner], preset,
                              preset["settle_phase"], args.settle_stop)
        settle, history = measure(table, setup["vdd"])
        for key in ("lock_err_ps", "edge_offset_ps", "start_err_ps", "vctrl_v"):
            figures["settle_" + key] = settle[key]
        figures["settle_cpu_s"] = cpu
        figures["lock_err_ps"] = settle["lock_err_ps"]
        figures["edge_offset_ps"] = settle["edge_offset_ps"]
        if corner == "typical":
            path = ROOT / "doc" / "plots" / "lock_typical.png" if not missing else setup["dir"] / "lock_typical.png"
            plot_lock(path, history, "Settling run, behavioural oscillator and dividers, typical")

    # TRANSISTOR RUN
    if "transistor" in args.runs:
        table, cpu = simulate(setup, "transistor", missing, FIT[corner], preset,
                              preset["transistor_phase"], args.transistor_stop)
        cycles, history = measure(table, setup["vdd"])
        for key in ("lock_err_ps", "ratio_err_ppm", "start_err_ps", "correction_sign", "power_analog_mw",
                    "amplitude_v", "f_vco_ghz", "vctrl_v", "edge_offset_ps"):
            figures["transistor_" + key] = cycles[key]
        figures["transistor_cpu_s"] = cpu
        figures["ratio_err_ppm"] = cycles["ratio_err_ppm"]
        figures["power_analog_mw"] = cycles["power_analog_mw"]
        figures["power_mw"] = cycles["power_analog_mw"] + LOGIC_MW
        if corner == "typical":
            plot_lock(setup["dir"] / "transistor_typical.png", history, "Transistor run, typical")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        note(f"loop bench failed: {error}")
        sys.exit(1)
