Frequency helper bench, PFD windows and helper pump enable

* The loop_filter and fll_pump cells with their own values, as the top level has them.

vdd vdd 0 {vdd}

* BIAS
* The helper pump takes ib_fll from the bias cell, as on the top level. The other outputs end
* in sources at their loads' levels.
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source bias_en 1k
xbias bias_en ib_vco ib_cml ib_pump pump_bias ib_buf ib_ssa ib_ssb vdd 0 bias
vl_vco ib_vco 0 1.2
vl_cml ib_cml 0 0.6
vl_pump ib_pump 0 0.6
vl_buf ib_buf 0 0.6
vl_ssa ib_ssa 0 0.6
vl_ssb ib_ssb 0 0.6

* REFERENCE, 160 MHz, STOPPED AFTER THE PFD SWEEP
vref_clock ref_clock 0 pulse(0 {vdd} 5n 40p 40p 3.085n 6.25n)
bref ref_source 0 v = time < 316n ? v(ref_clock) : 0

* DIVIDER EDGE SWEEP
* Each part starts inside the dead zone, 1.0 ns after the reference, and moves the divider edge
* by 150 ps a cycle: later, earlier, then both again with the wide window. The last part holds
* the edge far outside the window with the PFD disabled.
vdiv0 div0 0 pulse(0 {vdd} 6.0n 40p 40p 3.1n 6.40n)
vdiv1 div1 0 pulse(0 {vdd} 68.5n 40p 40p 3.1n 6.10n)
vdiv2 div2 0 pulse(0 {vdd} 118.5n 40p 40p 3.1n 6.40n)
vdiv3 div3 0 pulse(0 {vdd} 218.5n 40p 40p 3.1n 6.10n)
vdiv4 div4 0 pulse(0 {vdd} 295.0n 40p 40p 3.1n 6.25n)
bdiv div_source 0 v = time < 66.5n ? v(div0) : time < 116.5n ? v(div1) : time < 216.5n ? v(div2) : time < 291.5n ? v(div3) : v(div4)

* CLOCK DRIVERS
* Output stages like those of ref_squarer and div15_tspc give the PFD real edges.
xrd1n ref_mid ref_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd1p ref_mid ref_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd2n ref ref_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd2p ref ref_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd1n div_mid div_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd1p div_mid div_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd2n div div_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd2p div div_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cref ref 0 20f  $ wire and the other loads of the squarer output
cdiv div 0 10f  $ wire from the divider

* CONTROLS
* The helper pump turns off at hand-over while the PFD goes on reporting with the wide window.
vwide wide 0 pwl(0 0 116.5n 0 116.6n {vdd})
ven_pump en_pump 0 pwl(0 {vdd} 116.5n {vdd} 116.6n 0)
ven_pfd en_pfd 0 pwl(0 {vdd} 291.5n {vdd} 291.6n 0)

* HELPER PATH
vdd_pfd vdd_pfd 0 {vdd}
xpfd ref div en_pfd wide up dn vdd_pfd 0 fll_pfd
xpump up dn en_pump pump_out pump_bias vdd 0 fll_pump
vpump_meter pump_out vctrl_a 0
xfilter_a vctrl_a vcm_a hold_a vdd 0 loop_filter
vcm_a_source vcm_a_ideal 0 0.75
rcm_a vcm_a_ideal vcm_a 2k
vhold_a hold_a 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* LOCK MONITOR INPUTS
xmon_up up_seen up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmon_upp up_seen up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmon_dn dn_seen dn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmon_dnp dn_seen dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cup up 0 10f
cdn dn 0 10f

.options method=trap

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20p 320n
wrdata fll_pfd.txt v(ref) v(div) v(up) v(dn) v(wide) v(en_pfd) v(en_pump) i(vpump_meter) i(vdd_pfd)
.endc

.end
