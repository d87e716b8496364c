Frequency helper bench, pump currents, vctrl window and hold

* The loop_filter and fll_pump cells with their own values, as the top level has them.

vdd vdd 0 {vdd}

* BIAS
* Each helper pump takes ib_fll from a bias cell of its own, as on the top level. The other
* outputs end in sources at their loads' levels.
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source bias_en 1k

* PUMP CURRENT FIXTURE
* One pump held up and one held down, both into the swept vctrl.
xpump_up vdd 0 vdd up_out up_bias vdd 0 fll_pump
xbias_up bias_en ib_up_vco ib_up_cml ib_up_pump up_bias ib_up_buf ib_up_ssa ib_up_ssb vdd 0 bias
vl_up_vco ib_up_vco 0 1.2
vl_up_cml ib_up_cml 0 0.6
vl_up_pump ib_up_pump 0 0.6
vl_up_buf ib_up_buf 0 0.6
vl_up_ssa ib_up_ssa 0 0.6
vl_up_ssb ib_up_ssb 0 0.6
vup_meter up_out vctrl_dc 0
xpump_dn 0 vdd vdd dn_out dn_bias vdd 0 fll_pump
xbias_dn bias_en ib_dn_vco ib_dn_cml ib_dn_pump dn_bias ib_dn_buf ib_dn_ssa ib_dn_ssb vdd 0 bias
vl_dn_vco ib_dn_vco 0 1.2
vl_dn_cml ib_dn_cml 0 0.6
vl_dn_pump ib_dn_pump 0 0.6
vl_dn_buf ib_dn_buf 0 0.6
vl_dn_ssa ib_dn_ssa 0 0.6
vl_dn_ssb ib_dn_ssb 0 0.6
vdn_meter vctrl_dc dn_out 0
vvctrl_dc vctrl_dc 0 0.75

* WINDOW FIXTURE
* vcm comes from a source standing in for the oscillator replica, through 2 kOhm.
vcm_w_source vcm_w_ideal 0 0.75
rcm_w vcm_w_ideal vcm_w 2k
vvctrl_w vctrl_w 0 0.75
vdd_window vdd_window 0 {vdd}
xwindow vctrl_w vcm_w low high vdd_window 0 vctrl_window
xmon_low low_seen low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmon_lowp low_seen low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmon_high high_seen high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmon_highp high_seen high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* HOLD FIXTURES
* Each filter starts at one end of the vctrl range with the helper pump off and a window on the
* same vcm as its other loads. In the first, vcm = 0.9 V comes through 2 kOhm and the filter
* starts at 0.3 V. In the second, vcm comes from a copy of the oscillator replica (50 uA into a
* diode-connected lvt device) and the filter starts at 1.3 V. The 10 MOhm resistors set the
* starting voltages in the operating point and give the open filters a DC path in the sweeps.
vdd_hold vdd_hold 0 {vdd}
xfilter_h vctrl_h vcm_h hold_h vdd_hold 0 loop_filter
vcm_h_source vcm_h_ideal 0 0.9
rcm_h vcm_h_ideal vcm_h 2k
vhold_h hold_h 0 pwl(0 0 20n 0 20.1n {vdd})
vdd_pump_idle vdd_pump_idle 0 {vdd}
xpump_h 0 0 0 vctrl_h pump_h_bias vdd_pump_idle 0 fll_pump
xbias_h bias_en ib_h_vco ib_h_cml ib_h_pump pump_h_bias ib_h_buf ib_h_ssa ib_h_ssb vdd 0 bias
vl_h_vco ib_h_vco 0 1.2
vl_h_cml ib_h_cml 0 0.6
vl_h_pump ib_h_pump 0 0.6
vl_h_buf ib_h_buf 0 0.6
vl_h_ssa ib_h_ssa 0 0.6
vl_h_ssb ib_h_ssb 0 0.6
xwindow_h vctrl_h vcm_h low_h high_h vdd 0 vctrl_window
vstart_h start_h 0 0.3
rstart_h start_h vctrl_h 10meg

xfilter_r vctrl_r vcm_r hold_h vdd 0 loop_filter
irep vdd vcm_r 50u
xrep vcm_r vcm_r 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.15 ad=0.56 as=0.56 pd=4.42 ps=4.42
xpump_r 0 0 0 vctrl_r pump_r_bias vdd 0 fll_pump
xbias_r bias_en ib_r_vco ib_r_cml ib_r_pump pump_r_bias ib_r_buf ib_r_ssa ib_r_ssb vdd 0 bias
vl_r_vco ib_r_vco 0 1.2
vl_r_cml ib_r_cml 0 0.6
vl_r_pump ib_r_pump 0 0.6
vl_r_buf ib_r_buf 0 0.6
vl_r_ssa ib_r_ssa 0 0.6
vl_r_ssb ib_r_ssb 0 0.6
xwindow_r vctrl_r vcm_r low_r high_r vdd 0 vctrl_window
vstart_r start_r 0 1.3
rstart_r start_r vctrl_r 10meg

* FILTER ADMITTANCE FIXTURE
vfilter_ac filter_ac 0 dc 0.75 ac 1
xfilter_ac filter_ac vcm_ac 0 vdd 0 loop_filter
vcm_ac vcm_ac 0 0.75

.options method=trap

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* pump currents over the output range
dc vvctrl_dc 0.3 1.3 0.1
wrdata fll_pump.txt i(vup_meter) i(vdn_meter)

* window thresholds at three common modes
alter vcm_w_source 0.6
dc vvctrl_w 0.35 1.15 0.002
wrdata fll_window_600.txt v(low) v(high) v(vcm_w)
alter vcm_w_source 0.75
dc vvctrl_w 0.35 1.15 0.002
wrdata fll_window_750.txt v(low) v(high) v(vcm_w) i(vdd_window)
alter vcm_w_source 0.9
dc vvctrl_w 0.35 1.15 0.002
wrdata fll_window_900.txt v(low) v(high) v(vcm_w)
alter vcm_w_source 0.75

* filter values
ac dec 1 10k 100meg
let y_real = real(-i(vfilter_ac))
let y_imag = imag(-i(vfilter_ac))
wrdata fll_filter.txt y_real y_imag

* hold switch leakage with vctrl at either end of its range
dc vfilter_ac 0.3 1.3 1.0
wrdata fll_leak.txt i(vfilter_ac)

* hold settling
tran 1n 0.6u
wrdata fll_hold.txt v(vctrl_h) v(vcm_h) v(vctrl_r) v(vcm_r) i(vdd_hold) i(vdd_pump_idle)
.endc

.end
