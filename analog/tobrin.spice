* Tobrin analog top level. Not a signoff cell: the benches include it after the leaf cells.
.subckt tobrin ref_in bias_en vco_en mode_h mode_l b0 b1 b2 b3 g0 g1 ss_en fll_en wide hold
+ ctrl_clk cnt_clk up dn low high outp outn vdd vss

* LOOP
xloop ref_in bias_en g0 g1 ss_en fll_en wide hold ctrl_clk up dn low high p1 p3 div vctrl vcm
+ refclk refclkb ib_vco ib_cml ib_buf ib_ssb vdd vss tobrin_loop

* OSCILLATOR
xcore p1 p2 p3 p4 vctrl b0 b1 b2 b3 mode_h mode_l vco_en ib_vco vcm vdd vss vco_core
xcoil p1 p2 p3 p4 coil_o coil

* DIVIDER CHAIN FROM CORE A
xdiv2 p1 p3 d2p d2n ib_cml vdd vss div2_cml
xcml2cmos d2p d2n d2 vdd vss cml2cmos
xdiv15 d2 div vdd vss div15_tspc
xdiv4a div q4 vdd vss tspc_div2
xdiv4b q4 cnt_clk vdd vss tspc_div2
cwire_d2p d2p vss 10f  $ wire estimate
cwire_d2n d2n vss 10f  $ wire estimate
cwire_d2 d2 vss 5f  $ wire estimate
cwire_div div vss 15f  $ wire estimate, divider to PFD and div4

* OUTPUT FROM CORE B
xbuffer p2 p4 outp outn ib_buf vdd vss out_buffer

* LOAD MATCHING ON CORE B
* The second buffer and sampler are live and clocked like the first, so both cores see the
* same input network and the same kick residue.
xssb p2 p4 sbp sbn ib_ssb vdd vss ss_buffer
xsampler_b sbp sbn refclk refclkb dsp dsn vdd vss ss_sampler
cwire_sbp sbp vss 5f  $ wire estimate, as sap
cwire_sbn sbn vss 5f  $ wire estimate, as san
xgate_dsp vdd dsp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36  $ stands in for the pump's bootstrapped input gate
xgate_dsn vdd dsn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36

* Unbiased copies of the other core's CML loads. They keep the input network and save
* 5.4 mW, and their outputs sit at vdd.
xdummy_buffer p1 p3 dbp dbn vss vdd vss out_buffer
xdummy_div2 p2 p4 dd2p dd2n vss vdd vss div2_cml

.ends tobrin


* Everything but the oscillator, its dividers and its other loads. The settling run of the loop
* bench drives this part from a behavioural oscillator and divider.
.subckt tobrin_loop ref_in bias_en g0 g1 ss_en fll_en wide hold ctrl_clk up dn low high p1 p3 div
+ vctrl vcm refclk refclkb ib_vco ib_cml ib_buf ib_ssb vdd vss

* BIAS
xbias bias_en ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd vss bias

* REFERENCE PATH
xsquarer ref_in refclk refclkb vdd vss ref_squarer
xpulser refclk ss_en pulse vdd vss ss_pulser
xctrl refclk ctrl_clk vdd vss tspc_div2
cwire_refclk refclk vss 30f  $ wire estimate, squarer to samplers, pulser, PFD and ctrl divider
cwire_refclkb refclkb vss 20f  $ wire estimate, squarer to the samplers

* SUB-SAMPLING DETECTOR ON CORE A
xssa p1 p3 sap san ib_ssa vdd vss ss_buffer
xsampler sap san refclk refclkb sp sn vdd vss ss_sampler
xpump sp sn pulse g0 g1 vctrl ib_pump vdd vss ss_pump
cwire_sap sap vss 5f  $ wire estimate, buffer to sampler
cwire_san san vss 5f  $ wire estimate, buffer to sampler
cwire_sp sp vss 5f  $ wire estimate, sampler to pump
cwire_sn sn vss 5f  $ wire estimate, sampler to pump
cwire_pulse pulse vss 5f  $ wire estimate, pulser to pump

* FILTER AND WINDOW
xfilter vctrl vcm hold vdd vss loop_filter
xwindow vctrl vcm low high vdd vss vctrl_window
cwire_vctrl vctrl vss 20f  $ wire estimate, filter to core, pumps and window
cwire_vcm vcm vss 20f  $ wire estimate, core replica to filter and window

* FREQUENCY HELPER
xpfd refclk div bias_en wide up dn vdd vss fll_pfd
xfll up dn fll_en vctrl ib_fll vdd vss fll_pump

.ends tobrin_loop
