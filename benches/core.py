#!/usr/bin/env python3
import time
from pathlib import Path

import numpy as np

from tobrin_meas import ngspice

import tuning
import vco_mode

NAME = "core_f_max"

# The deck is the tuning bench's own, cut to its first dwell (high mode, code 0, vctrl at
# vcm + 0.4 V), so on the schematic this figure equals the tuning bench's f_max_ghz. A deck
# that stops runs once more at 2 ps with the default solver, as the tuning bench's retry does.
MODE = "high"
END = "high"
CODE = 0
ATTEMPTS = ((tuning.STEP,), (tuning.RETRY_STEPS[0],))
VECTORS = ("time", "vd", "vcm_out", "supply")


def steps():
    return tuning.schedule(END, [CODE])


def deck(env, step=tuning.STEP):
    return tuning.deck(env, MODE, END, steps(), step, NAME)


def figures(table):
    """Frequency, core A swing, port common mode and core supply of the one dwell."""
    missing = [name for name in VECTORS if name not in table]
    if missing:
        raise ValueError("no " + ", ".join(missing) + " in the table")
    t = table["time"]
    end = tuning.starts(steps())[-1]
    if t.size < 2 or t[-1] < end - tuning.STEP:
        raise ValueError(f"the table ends at {t[-1] if t.size else 0:g} s, before the dwell ends at {end:g} s")
    frequency, swing = tuning.measure(table, steps())[CODE]
    late = t > tuning.RANGE_START
    return {
        "f_max_ghz": frequency / 1e9,
        "port_mvppd": 1e3 * swing,
        "vcm_v": float(np.mean(table["vcm_out"][late])),
        "core_supply_ma": -1e3 * float(np.mean(table["supply"][late])),
    }


def main():
    env = ngspice.environment("core")
    ngspice.prepare(env["DIR"])
    clock = time.time()

    table = vco_mode.run(lambda step: deck(env, step), "core", ATTEMPTS)
    try:
        values = figures(table)
    except ValueError as error:
        raise SystemExit(f"core bench: {error}")

    print(f"f_max_ghz = {values['f_max_ghz']:.4f}")
    print(f"port_mvppd = {values['port_mvppd']:.0f}")
    print(f"vcm_v = {values['vcm_v']:.4f}")
    print(f"core_supply_ma = {values['core_supply_ma']:.3f}")
    print(f"cpu_s = {ngspice.children_cpu():.1f}")
    ngspice.log("core", f"{Path(env['NETLIST']).name}, {time.time() - clock:.0f} s wall")


if __name__ == "__main__":
    main()
