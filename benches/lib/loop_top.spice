* Tobrin closed loop, every analog block, logic outputs tied at their locked levels

* LOGIC INPUT MODEL
* Stands for one flop input of the control logic, which is not yet synthesised.
.subckt logic_input in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwire_in in vss 5f  $ wire estimate, route to the logic
.ends logic_input

.subckt loop_top ref_in b0 b1 b2 b3 mode_h mode_l g0 g1 vdd vdd_ser vss

* BIAS
xbias vdd ib_vco ib_cml ib_pump ib_fll ib_buf vdd vss bias

* OSCILLATOR
xcore p1 p2 p3 p4 vctrl b0 b1 b2 b3 mode_h mode_l vdd ib_vco vcm vdd vss vco_core
xcoil p1 p2 p3 p4 coil_o coil

* REFERENCE PATH
xsquarer ref_in refclk refclkb vdd vss ref_squarer
xpulser refclk vdd pulse vdd vss ss_pulser
xctrl refclk ctrl_clk vdd vss tspc_div2
xctrl_load ctrl_clk vdd vss logic_input
cwire_refclk refclk vss 30f  $ wire estimate, squarer to sampler, pulser, PFD and ctrl divider
cwire_refclkb refclkb vss 20f  $ wire estimate, squarer to the two samplers

* SUB-SAMPLING DETECTOR ON CORE A
xsampler p1 p3 refclk refclkb sp sn vdd vss ss_sampler
xpump sp sn pulse g0 g1 vctrl ib_pump vdd vss ss_pump
cwire_sp sp vss 5f  $ wire estimate, sampler to pump
cwire_sn sn vss 5f  $ wire estimate, sampler to pump
cwire_pulse pulse vss 5f  $ wire estimate, pulser to pump

* FILTER AND WINDOW
xfilter vctrl vcm vss vdd vss loop_filter r=3.7k c1=107p c2=5.6p
xwindow vctrl vcm low high vdd vss vctrl_window
xlow_load low vdd vss logic_input
xhigh_load high vdd vss logic_input
cwire_vctrl vctrl vss 20f  $ wire estimate, filter to core, pumps and window
cwire_vcm vcm vss 20f  $ wire estimate, core replica to filter and window

* FREQUENCY HELPER, REPORTING ONLY
xpfd refclk div vdd vdd up dn vdd vss fll_pfd
xfll up dn vss vctrl ib_fll vdd vss fll_pump

* DIVIDER CHAIN FROM CORE A
xdiv2 p1 p3 d2p d2n ib_cml vdd vss div2_cml
xcml2cmos d2p d2n d2 vdd vss cml2cmos
xdiv15 d2 div vdd vss div15_tspc
xdiv4a div q4 vdd vss tspc_div2
xdiv4b q4 cnt_clk vdd vss tspc_div2
xcnt_load cnt_clk vdd vss logic_input
cwire_d2p d2p vss 10f  $ wire estimate
cwire_d2n d2n vss 10f  $ wire estimate
cwire_d2 d2 vss 5f  $ wire estimate
cwire_div div vss 15f  $ wire estimate, divider to PFD and div4

* OUTPUT FROM CORE B
xbuffer p2 p4 outp outn ib_buf vdd vss out_buffer
xserializer outp outn vdd_ser vss serializer_input

* LOAD-MATCHING DUMMIES
* Each core carries the other core's loads. The dummy CML stages get no tail current, which
* keeps their input capacitance close and saves 5.4 mW, so their outputs sit at vdd.
xdummy_buffer p1 p3 dbp dbn vss vdd vss out_buffer
xdummy_div2 p2 p4 dd2p dd2n vss vdd vss div2_cml
xdummy_sampler p2 p4 refclk refclkb dsp dsn vdd vss ss_sampler

.ends loop_top
