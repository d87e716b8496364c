.subckt ss_sampler vp vn clk clkb sp sn vdd vss

* MAIN CLOCK BUFFER
* The last stage pulls down hard for a sharp hold edge and pulls up with the
* same width into twice the load, so the track window opens after the pump
* has closed.
Xnc1 ck1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54      $ fan-out of 4 into the last stage
Xpc1 ck1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.01 as=1.01 pd=8.04 ps=8.04
Xnc2 track ck1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.35 as=1.35 pd=10.54 ps=10.54    $ sharp fall into about 90 fF of switch gates
Xpc2 track ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.35 as=1.35 pd=10.54 ps=10.54    $ slow rise, opens tracking late
Cw_ck1 ck1 vss 1f                                                  $ wire estimate
Cw_track track vss 4f                                              $ wire estimate

* DUMMY CLOCK BUFFER
* Fast rise and slow fall, so the dummy takes over the port load as the main
* sampler lets go and keeps it until the main sampler is back on.
Xnd1 dk1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54
Xpd1 dk1 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.01 as=1.01 pd=8.04 ps=8.04
Xnd2 dtrack dk1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.68 as=0.68 pd=5.54 ps=5.54
Xpd2 dtrack dk1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.24 as=3.24 pd=24.54 ps=24.54
Cw_dk1 dk1 vss 1f                                                  $ wire estimate
Cw_dtrack dtrack vss 4f                                            $ wire estimate

* MAIN SAMPLER
* At the slow corner the port common mode rises to 0.9 V, which leaves the switch
* 0.8 V of gate drive less its body effect. The 20 um switches keep the detector
* gain there at 0.8 of its typical value. The hold node is the pump's input gate and
* the junctions (about 25 fF), and a MIM on top would only slow tracking.
Xsp vp track sp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.4 as=5.4 pd=40.54 ps=40.54
Xsn vn track sn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.4 as=5.4 pd=40.54 ps=40.54

* Half-width shorted switches on the opposite phase take back the channel charge,
* which would otherwise pull the held common mode down by 0.4 V at the fast corner
* and starve the pump's input pair.
Xkp sp dtrack sp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.7 as=2.7 pd=20.54 ps=20.54
Xkn sn dtrack sn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.7 as=2.7 pd=20.54 ps=20.54
Cw_sp sp vss 3f                                                    $ wire estimate to the pump
Cw_sn sn vss 3f                                                    $ wire estimate to the pump

* DUMMY SAMPLER
* Tracks while the main sampler holds, so the oscillator sees the same load in both
* halves of the reference (within about 1 fF of 70 fF a side on the detector bench).
Xdp vp dtrack dp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.4 as=5.4 pd=40.54 ps=40.54
Xdn vn dtrack dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.4 as=5.4 pd=40.54 ps=40.54
Xdkp dp track dp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.7 as=2.7 pd=20.54 ps=20.54
Xdkn dn track dn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.7 as=2.7 pd=20.54 ps=20.54
Xdgp vdd dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36   $ stands in for the pump's bootstrapped input gate
Xdgn vdd dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36
Cw_dp dp vss 3f                                                    $ wire estimate, as sp
Cw_dn dn vss 3f                                                    $ wire estimate, as sn

.ends ss_sampler
