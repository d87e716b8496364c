#!/usr/bin/env python3
import re
import time
from pathlib import Path

import numpy as np

from tobrin_meas import ngspice, varactor

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 160e6
STOP = 8e-6
STEP = 200e-12
SETTLED = 0.5e-6             # last part of the run, taken as settled
TOLERANCE = 2e-3           # settling band on vvar - vcm
RELEASE = 0.1e-6          # en rises
RAMP = (-1.0, 1.6, 1e-6)   # gate-to-well sweep of the C-V deck

SERVO = """\
* tobrin varactor bias servo, {corner}
.include {header}
.include {netlist}
.include {root}/analog/varactor_bias.spice
{bias_cell}

* SUPPLY AND VCM
* The core's common-mode replica, as vco_core builds it from ib_vco of the bias cell.
vdd vdd 0 {vdd}
xbiascell vdd ibias ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd 0 bias
vl_cml ib_cml 0 0.6
vl_pump ib_pump 0 0.6
vl_fll ib_fll 0 0.6
vl_buf ib_buf 0 0.6
vl_ssa ib_ssa 0 0.6
vl_ssb ib_ssb 0 0.6
xmdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.25 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xmrepp vcm ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
xmrepn vcm vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.68 l=0.15 nf=2 ad=1.114 as=2.227 pd=8.26 ps=16.52

* REFERENCE CLOCK
* The squared reference, with its edges and output resistance.
vclk clk0 0 pulse(0 {vdd} 1n 100p 100p {high} {period})
rclk clk0 clk 200

* ENABLE
ven en0 0 pwl(0 0 {release} 0 {release_end} {vdd})
ren en0 en 1k

xbias clk en vcm vvar vdd 0 varactor_bias
* The operating point's first Newton steps overflow cosh in the replica varactors without it.
.nodeset v(xbias.g)=0.95 v(xbias.int)=0.95 v(vvar)=0.95 v(vcm)=0.7 v(xbias.l3)=1.05
+ v(xbias.l2)=0.82 v(xbias.l1)=0.58 v(xbias.l0)=0.35 v(xbias.w1)=1.05 v(xbias.w2)=0.58 v(xbias.w3)=0.58

.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
let vvar_out = v(vvar)
let vcm_out = v(vcm)
linearize vvar_out vcm_out
wrdata {data} vvar_out vcm_out
quit
.endc
.end
"""

CURVE = """\
* tobrin varactor bias, cap_var_lvt curve, {corner}
.include {header}
vgate gate 0 pwl(0 {low} {ramp} {high})
xvar gate 0 0 sky130_fd_pr__cap_var_lvt w=8 l=0.5 vm=1
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n {ramp}
let v_gate = v(gate)
let i_gate = -i(vgate)
wrdata {data} v_gate i_gate
quit
.endc
.end
"""


def bias_cell(netlist):
    """The bias cell's include line, unless the bench's netlist already holds the cell."""
    if re.search(r"^\.subckt\s+bias\s", Path(netlist).read_text(errors="replace"), flags=re.M | re.I):
        return ""
    return f".include {ROOT}/analog/bias.spice"


def main():
    env = ngspice.environment("varactor_bias")
    folder = ngspice.prepare(env["DIR"])
    clock = time.time()
    vdd = float(env["VDD"])
    corner = env["CORNER"]

    servo = folder / "varactor_bias_servo.sp"
    servo.write_text(SERVO.format(
        corner=corner, header=env["HEADER"], netlist=env["NETLIST"], root=ROOT, vdd=vdd,
        bias_cell=bias_cell(env["NETLIST"]),
        high=0.5 / CLOCK - 100e-12, period=1 / CLOCK,  release=RELEASE, release_end=RELEASE + 1e-9, step=STEP, stop=STOP,
        data=servo.stem + ".txt"))
    curve = folder / "varactor_bias_curve.sp"
    low, high, ramp = RAMP
    curve.write_text(CURVE.format(corner=corner, header=env["HEADER"], low=low, high=high, ramp=ramp,
                                  data=curve.stem + ".txt"))
    servo_table, curve_table = ngspice.run_all([servo, curve], "varactor_bias", workers=2)

    t = curve_table["time"]
    volts, caps = varactor.capacitance_from_ramp(t[t > 10e-9], curve_table["v_gate"][t > 10e-9],
                                                 curve_table["i_gate"][t > 10e-9])
    centre = varactor.half_capacitance_point(volts, caps)

    # vcm carries the ladder's clock ripple, so vvar is read against its mean.
    t, vvar = servo_table["time"], servo_table["vvar_out"]
    late = t > STOP - SETTLED
    vcm = np.mean(servo_table["vcm_out"][late])
    final = np.mean(vvar[late]) - vcm
    halves = np.array_split(vvar[late], 2)
    drift = np.mean(halves[1]) - np.mean(halves[0])
    if abs(drift) > TOLERANCE / 4:
        raise SystemExit(f"varactor_bias bench: vvar still moves by {1e3 * drift:.2f} mV in the last "
                         f"{1e6 * SETTLED / 2:g} us")
    settle = varactor.settling_time(t, vvar - vcm, final, TOLERANCE) - RELEASE
    offset = vvar - vcm
    ripple = varactor.tone_amplitude(t, servo_table["vvar_out"], CLOCK, STOP - SETTLED, STOP)
    vcm_ripple = varactor.tone_amplitude(t, servo_table["vcm_out"], CLOCK, STOP - SETTLED, STOP)

    print(f"vvar_offset_mv = {1e3 * final:.2f}")
    print(f"centre_mv = {1e3 * centre:.2f}")
    print(f"error_mv = {1e3 * (final - centre):.2f}")
    print(f"settling_us = {1e6 * settle:.2f}")
    print(f"ripple_uv = {1e6 * ripple:.3f}")
    print(f"vcm_ripple_uv = {1e6 * vcm_ripple:.1f}")
    print(f"wander_mv = {1e3 * np.ptp(offset[late]):.3f}")
    print(f"cpu_s = {ngspice.children_cpu():.1f}")
    ngspice.log("varactor_bias", f"{time.time() - clock:.0f} s wall")


if __name__ == "__main__":
    main()
