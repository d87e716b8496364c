.subckt ss_pulser clk en pulse vdd vss

* GUARD DELAY
* Two plain inverters and the NOR pull-up stack set the guard after the sampling
* edge. The guard is a small share of the period, so Tp/T_ref moves by about 3%
* over corners.
Xn1 d1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.11 as=0.11 pd=1.36 ps=1.36       $ 0.25 um length for delay, not starved
Xp1 d1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xn2 late d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.11 as=0.11 pd=1.36 ps=1.36
Xp2 late d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.27 as=0.27 pd=2.54 ps=2.54
Cw_d1 d1 vss 1f                                                     $ wire estimate
Cw_late late vss 1f                                                 $ wire estimate

* ENABLE
Xne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.36 ps=1.36       $ static input, minimum size
Xpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Cw_enb enb vss 1f                                                   $ wire estimate

* OUTPUT GATE
* pulse is high while clk, the delayed clk and enb are all low. clk has its own
* pull-down, so the pump closes within one gate of the rising clk edge, before
* the sampler opens.
Xna pulse clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54        $ fast closing edge
Xnb pulse late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.36 ps=1.36
Xnc pulse enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.36 ps=1.36
Xpa pa enb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54          $ stack of three, about 100 ps rise into the pump
Xpb pb late pa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
Xpc pulse clk pb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
Cw_pa pa vss 0.5f                                                   $ wire estimate
Cw_pb pb vss 0.5f                                                   $ wire estimate

.ends ss_pulser
