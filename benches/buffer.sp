Output buffer driving the serializer clock input at 4.8 GHz

.include $ROOT/benches/lib/serializer_input.spice
.options method=trap

* SUPPLIES
vsup vdd 0 {vdd}
vbuf vddb 0 {vdd}

* BIAS CELL
* ib_buf feeds the buffer as at the top level. The other outputs sit at their loads' levels.
xbias vdd ib_vco ib_cml ib_pump ib_fll nbias ib_ssa ib_ssb vdd 0 bias
vl_vco ib_vco 0 1.2
vl_cml ib_cml 0 0.6
vl_pump ib_pump 0 0.6
vl_fll ib_fll 0 0.6
vl_ssa ib_ssa 0 0.6
vl_ssb ib_ssb 0 0.6

* OSCILLATOR PORTS
* Smallest port swing, 0.3 V peak each side, through the port source impedance.
vdrvp srcp 0 dc 0.75 ac 0.5 sin(0.75 0.3 4.8g 0 0 0)
vdrvn srcn 0 dc 0.75 ac 0.5 180 sin(0.75 0.3 4.8g 0 0 180)
rsrcp srcp senp 200
rsrcn srcn senn 200
vsenp senp inp 0
vsenn senn inn 0

* BUFFER AND LOAD
xdut inp inn outp outn nbias vddb 0 out_buffer
xload outp outn vdd 0 serializer_input

.control
set num_threads=1

* INPUT CAPACITANCE
ac lin 1 4.8g 4.8g
let input_cap_ff = 1e15*imag(i(vsenp)/v(inp))/(2*pi*4.8e9)
print input_cap_ff

* SWING AND CURRENT
tran 4.1667p 12n 0 4.1667p
let vdiff = v(outp) - v(outn)
meas tran vdiff_max max vdiff from=8n to=12n
meas tran vdiff_min min vdiff from=8n to=12n
meas tran ibuf avg i(vbuf) from=8n to=12n
let out_swing_mvpp = 1000*(vdiff_max - vdiff_min)
let buffer_current_ma = -1000*ibuf
print out_swing_mvpp
print buffer_current_ma
.endc

.end
