Isolation buffer between an oscillator core and the sampler, at 4.8 GHz

.options method=trap

* SUPPLIES
vsup vdd 0 {vdd}
vbuf vddb 0 {vdd}
vbias vddi 0 {vdd}

* BIAS
* The buffer takes its reference from the bias block, so the swing figures include
* the way that reference tracks the load resistors.
ven ens 0 {vdd}
ren ens en 1k
xbias en ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vddi 0 bias
vlvco ib_vco 0 1.2
vlcml ib_cml 0 0.6
vlpump ib_pump 0 0.6
vlfll ib_fll 0 0.6
vlbuf ib_buf 0 0.6
vlssb ib_ssb 0 0.6
cwssa ib_ssa 0 50f  $ wire estimate, bias line

* OSCILLATOR PORTS
* Each port is a parallel tank with Q of 10 that resonates at 4.8 GHz with the
* buffer's 65 fF on it, driven by a sine current to 0.735 V peak (the core's
* 1.47 V differential peak) about its 0.75 V common mode.
vcm cm 0 0.75
lp tp cm 550p
cp tp 0 1.935p
rp tp cm 166
ip cm tp dc 0 ac 0 sin(0 4.43m 4.8g 0 0 0)
ln tn cm 550p
cn tn 0 1.935p
rn tn cm 166
in cm tn dc 0 ac 0 sin(0 4.43m 4.8g 0 0 180)
vsenp tp inp 0
vsenn tn inn 0

* BUFFER
xdut inp inn outp outn ib_ssa vddb 0 ss_buffer

* SAMPLER
* Clocked at 160 MHz through 50 Ohm with 100 ps edges, main and dummy on opposite phases.
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
vclkb clkbs 0 pulse({vdd} 0 1n 100p 100p 3.025n 6.25n)
rclk clks clk 50
rclkb clkbs clkb 50
xsa outp outn clk clkb sp sn vdd 0 ss_sampler
xpa vdd sp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36  $ pump input gates, bootstrapped
xpb vdd sn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36

* KICK INJECTION
iko 0 outp dc 0 ac 0
ikn 0 outn dc 0 ac 0

.control
set num_threads=1

* REVERSE ISOLATION
* The same AC current goes into the buffer outputs and then into the ports, as a
* differential and as a common-mode pair, and the port voltages are compared.
alter @iko[acmag] = 1
alter @ikn[acmag] = 1
alter @ikn[acphase] = 180
ac lin 1 4.8g 4.8g
let out_dm = abs(v(inp) - v(inn))
alter @ikn[acphase] = 0
ac lin 1 4.8g 4.8g
let out_cm = abs(v(inp) + v(inn))
alter @iko[acmag] = 0
alter @ikn[acmag] = 0
alter @ip[acmag] = 1
alter @in[acmag] = 1
alter @in[acphase] = 180
ac lin 1 4.8g 4.8g
let port_dm = abs(v(inp) - v(inn))
let input_cap_ff = 1e15*imag(i(vsenp)/v(inp))/(2*pi*4.8e9)
alter @in[acphase] = 0
ac lin 1 4.8g 4.8g
let port_cm = abs(v(inp) + v(inn))
let isolation_dm_db = db(ac3.port_dm/ac1.out_dm)
let isolation_cm_db = db(port_cm/ac2.out_cm)
let isolation_db = (isolation_dm_db + isolation_cm_db - abs(isolation_dm_db - isolation_cm_db))/2
let input_cap_ff = ac3.input_cap_ff
print isolation_dm_db isolation_cm_db isolation_db input_cap_ff

* SWING, COMMON MODE AND CURRENT
tran 4.1667p 20n 0 4.1667p
let vdiff = v(outp) - v(outn)
meas tran vdiff_max max vdiff from=10n to=20n
meas tran vdiff_min min vdiff from=10n to=20n
let vcmo = (v(outp) + v(outn))/2
meas tran cm_out avg vcmo from=10n to=20n
meas tran ibuf avg i(vbuf) from=10n to=20n
let vin = v(inp)-v(inn)
meas tran vin_max max vin from=10n to=20n
let swing_mv = 500*(vdiff_max - vdiff_min)
let vcm_out_mv = 1000*cm_out
let supply_ma = -1000*ibuf
let port_swing_mv = 1000*vin_max
print swing_mv vcm_out_mv supply_ma port_swing_mv
.endc
.end
