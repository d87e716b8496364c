* tobrin detector bench: sampler port load, pump gain codes, offset and leakage

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib vdd ibias 20u
Vcm cm 0 0.75

* SAMPLER PORTS
* One port is driven for the AC runs, the other sits at the common mode. A second
* pump loads the hold nodes.
Vpa vpa 0 dc 0.75 ac 1
Vsense vpa vp 0
Vna vn 0 0.75
Vtrack track 0 1
Bclk clk 0 v=v(track)*v(vdd)
Bclkb clkb 0 v=(1-v(track))*v(vdd)
Xsa vp vn clk clkb sp sn vdd 0 ss_sampler
Ibl vdd ibl 20u
Xload sp sn 0 0 0 cm ibl vdd 0 ss_pump

* Logic levels come from 0/1 select sources scaled by the supply.

* PUMP UNDER TEST
* The transfer runs drive the pump from its own pair of sources, not from the sampler.
Vdiff diff 0 0
Bsp tp 0 v=v(cm)+v(diff)/2
Bsn tn 0 v=v(cm)-v(diff)/2
Von on 0 1
Vc0 c0 0 0
Vc1 c1 0 1
Bpulse pulse 0 v=v(on)*v(vdd)
Bg0 g0 0 v=v(c0)*v(vdd)
Bg1 g1 0 v=v(c1)*v(vdd)
Vctrl vctrl 0 0.75
Xpp tp tn pulse g0 g1 vctrl ibias vdd 0 ss_pump

.options method=trap
.control
set num_threads=1

* PORT LOAD, TRACK AND HOLD HALVES
ac lin 1 4.8e9 4.8e9
let cin_track_ff = imag(i(vsense)) / (2 * pi * 4.8e9) * 1e15
let gin_track_us = real(i(vsense)) * 1e6
print cin_track_ff gin_track_us
alter vtrack dc = 0
ac lin 1 4.8e9 4.8e9
let cin_hold_ff = imag(i(vsense)) / (2 * pi * 4.8e9) * 1e15
let gin_hold_us = real(i(vsense)) * 1e6
print cin_hold_ff gin_hold_us

* GAIN, OFFSET AND COMPLIANCE AT CODE 2
* Current into vctrl is i(vctrl), the current entering the source's + node.
dc vdiff -0.02 0.02 0.04 vctrl 0.3 1.2 0.45
let gm_code2_us = (i(vctrl)[3] - i(vctrl)[2]) / 0.04 * 1e6
let offset_low_na = (i(vctrl)[0] + i(vctrl)[1]) / 2 * 1e9
let offset_mid_na = (i(vctrl)[2] + i(vctrl)[3]) / 2 * 1e9
let offset_high_na = (i(vctrl)[4] + i(vctrl)[5]) / 2 * 1e9
let compliance_low_pct = (i(vctrl)[1] - i(vctrl)[0]) / (i(vctrl)[3] - i(vctrl)[2]) * 100 - 100
let compliance_high_pct = (i(vctrl)[5] - i(vctrl)[4]) / (i(vctrl)[3] - i(vctrl)[2]) * 100 - 100
print gm_code2_us offset_low_na offset_mid_na offset_high_na compliance_low_pct compliance_high_pct

* OTHER CODES
alter vc0 dc = 1
dc vdiff -0.02 0.02 0.04
let gm_code3_us = (i(vctrl)[1] - i(vctrl)[0]) / 0.04 * 1e6
print gm_code3_us
alter vc1 dc = 0
dc vdiff -0.02 0.02 0.04
let gm_code1_us = (i(vctrl)[1] - i(vctrl)[0]) / 0.04 * 1e6
print gm_code1_us
alter vc0 dc = 0
dc vdiff -0.02 0.02 0.04
let gm_code0_us = (i(vctrl)[1] - i(vctrl)[0]) / 0.04 * 1e6
print gm_code0_us
alter vc1 dc = 1

* LEAKAGE WITH THE PULSE LOW
* A full-scale held error is applied, so the leak includes the steering switches at their worst.
alter von dc = 0
alter vdiff dc = 0.5
dc vctrl 0.3 1.2 0.9
let leak_low_pa = i(vctrl)[0] * 1e12
let leak_high_pa = i(vctrl)[1] * 1e12
print leak_low_pa leak_high_pa
.endc
.end
