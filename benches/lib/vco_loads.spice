.subckt vco_loads p1 p2 p3 p4 clk clkb ib_cml ib_buf ib_ssa ib_ssb outp outn vdd vss

* CORE A (p1/p3)
xdiv p1 p3 divp divn ib_cml vdd vss div2_cml
xssa p1 p3 sap san ib_ssa vdd vss ss_buffer
xsampler sap san clk clkb sp sn vdd vss ss_sampler
* Unbiased copy, so core A carries the buffer's input network without its current.
xbufdummy p1 p3 dbufp dbufn vss vdd vss out_buffer

* CORE B (p2/p4)
xbuf p2 p4 outp outn ib_buf vdd vss out_buffer
* Live and clocked like core A's, so both buffers drive the same load and both
* cores see the same input network.
xssb p2 p4 sbp sbn ib_ssb vdd vss ss_buffer
xsamplercopy sbp sbn clk clkb csp csn vdd vss ss_sampler
* Unbiased copy, so core B carries the divider's input network without its current.
xdivdummy p2 p4 ddivp ddivn vss vdd vss div2_cml

* HOLD NODE LOADS
* The pump's bootstrapped input gates, as the sampler's own dummy holds carry them.
xgsp vdd sp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36
xgsn vdd sn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36
xgcsp vdd csp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36
xgcsn vdd csn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36

* SERIALIZER CLOCK INPUT
xser outp outn vdd vss serializer_input
.ends vco_loads
