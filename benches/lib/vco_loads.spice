.subckt vco_loads p1 p2 p3 p4 clk clkb ib_cml ib_buf outp outn vdd vss

* CORE A (p1/p3)
xdiv p1 p3 divp divn ib_cml vdd vss div2_cml
xsampler p1 p3 clk clkb sp sn vdd vss ss_sampler
* Unbiased copy, so core A carries the buffer's input network without its current.
xbufdummy p1 p3 dbufp dbufn vss vdd vss out_buffer

* CORE B (p2/p4)
xbuf p2 p4 outp outn ib_buf vdd vss out_buffer
* Unbiased copy, so core B carries the divider's input network without its current.
xdivdummy p2 p4 ddivp ddivn vss vdd vss div2_cml
* Clocked like the live sampler, because a tracking switch adds its hold capacitor to the port.
xsamplerdummy p2 p4 clk clkb dsp dsn vdd vss ss_sampler

* SERIALIZER CLOCK INPUT
xser outp outn vdd vss serializer_input
.ends vco_loads
