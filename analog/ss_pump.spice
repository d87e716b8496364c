.subckt ss_pump sp sn pulse g0 g1 vctrl ibias vdd vss
.param unit_l=84                                                    $ degeneration unit in um of 0.35 um poly, sets gm (3.7 uS at code 2)

* BIAS
Xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.27 as=0.27 pd=2.54 ps=2.54    $ 20 uA diode, long for matching
Xnm ptail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.27 as=0.27 pd=2.54 ps=2.54    $ 10 uA to the PMOS diode
Xpb ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.16 as=2.16 pd=16.54 ps=16.54
Cw_ib ibias vss 5f                                                  $ wire estimate
Cw_pt ptail vss 3f                                                  $ wire estimate

* DEGENERATED INPUT PAIR
* PMOS lvt pair, because the held common mode falls to about 0.6 V at the fast
* corner. Each device sits in its own well tied to its source, which removes the
* body effect and bootstraps most of the gate capacitance seen by the hold node.
* The poly resistor between the sources sets gm, so gm*R tracks the loop filter.
Xt1 s1 ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.16 as=2.16 pd=16.54 ps=16.54         $ 5 uA tails, saturated with 0.3 V at slow
Xt2 s2 ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.16 as=2.16 pd=16.54 ps=16.54
Xi1 d1 sp s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.08 as=1.08 pd=8.54 ps=8.54          $ about 5 fF at the hold node
Xi2 d2 sn s2 s2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.08 as=1.08 pd=8.54 ps=8.54
Cw_s1 s1 vss 2f                                                     $ wire estimate
Cw_s2 s2 vss 2f                                                     $ wire estimate

* GAIN CODE
* 4.8 units always, 1.2 shorted by g0 and 2.4 shorted by g1. Codes 0 to 3 give
* 0.77, 0.86, 1.0 and 1.17 of the code 2 gm.
Xra s1 r1 vss sky130_fd_pr__res_high_po w=0.35 l={2.4*unit_l}
Xrb r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l={1.2*unit_l}
Xrc r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l={2.4*unit_l}
Xrd r3 s2 vss sky130_fd_pr__res_high_po w=0.35 l={2.4*unit_l}
Xs0 r1 g0b r2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54           $ about 3 kOhm on, 1% of the string
Xs1 r2 g1b r3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xn0 g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.36 ps=1.36       $ static inputs, minimum size
Xp0 g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.36 ps=1.36
Xn1 g1b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.36 ps=1.36
Xp1 g1b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.36 ps=1.36

* OUTPUT MIRRORS
* sp above sn turns Xi1 down and Xi2 up, and x gets the difference. Every mirror is
* a low-voltage cascode, so the mirrored devices see the same drain voltage on both
* sides whatever vctrl is. Plain mirrors moved the pump offset by 0.6 uA over the
* vctrl range, several picoseconds of static sampling error.
Xm1 e1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.54 as=0.54 pd=4.54 ps=4.54       $ lvt keeps d1 low enough for the pair at 0.55 V and 125 C
Xc1 d1 vbn e1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.08 as=1.08 pd=8.54 ps=8.54
Xm1o e1o d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xc1o x vbn e1o vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.08 as=1.08 pd=8.54 ps=8.54
Xm2 e2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xc2 d2 vbn e2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.08 as=1.08 pd=8.54 ps=8.54
Xm2o e2o d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xc2o m2 vbn e2o vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.08 as=1.08 pd=8.54 ps=8.54
Xm3 e3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.54 as=0.54 pd=4.54 ps=4.54           $ narrow, m2 is the slowest node
Xc3 m2 vbp e3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.08 as=1.08 pd=8.54 ps=8.54
Xm3o e3o m2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xc3o x vbp e3o vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.08 as=1.08 pd=8.54 ps=8.54
Cw_d1 d1 vss 2f                                                     $ wire estimate
Cw_d2 d2 vss 2f                                                     $ wire estimate
Cw_m2 m2 vss 2f                                                     $ wire estimate
Cw_x x vss 2f                                                       $ wire estimate

* CASCODE BIAS
* Diodes at about a fourteenth of the cascodes' W/L leave about 0.17 V (NMOS) and
* 0.25 V (PMOS) across the mirrored devices.
Xvp1 vbn ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.16 as=2.16 pd=16.54 ps=16.54       $ 5 uA, as the pair tails
Xvn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.11 as=0.11 pd=1.36 ps=1.36
Xvn1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.54 ps=2.54        $ 5 uA from the input diode
Xvp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.11 as=0.11 pd=1.36 ps=1.36
Cw_vbn vbn vss 2f                                                   $ wire estimate
Cw_vbp vbp vss 2f                                                   $ wire estimate

* OUTPUT STEERING
* Between pulses the output current goes to a dump node that a follower holds at
* vctrl, so the mirrors stay on and node x does not move at the edges. Node x
* shares no charge with vctrl, which would otherwise be a pump offset of up to
* 0.4 uA wherever vctrl sits away from the dump voltage. pulse drives the NMOS
* halves directly, so the output closes one gate after the pulser. Regular-threshold
* switches barely conduct at ss, -40 C and 1.71 V with vctrl near 0.75 V, which took
* the pump's gm to 0.64 of typical there, so the switches are lvt.
Xq1 pulb pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.36 ps=1.36
Xq2 pulb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Cw_pulse pulse vss 3f                                               $ wire estimate from the pulser
Cw_pulb pulb vss 2f                                                 $ wire estimate
Xon x pulse vctrl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.36 ps=1.36     $ minimum size for the least injection, lvt for the overdrive at vctrl = 0.9 V
Xop x pulb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.11 as=0.11 pd=1.36 ps=1.36
Xfn x pulb dump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.36 ps=1.36
Xfp x pulse dump vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.11 as=0.11 pd=1.36 ps=1.36
Xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                     $ 50 fF, takes the 4.8 GHz swing of x while tracking
Cw_dump dump vss 2f                                                 $ wire estimate
Cw_vc vctrl vss 3f                                                  $ wire estimate to the filter

* DUMP FOLLOWER
* Five-transistor amplifier in unity gain, PMOS lvt inputs in a shared well. It
* follows vctrl from 0.3 V to about 1.05 V at slow, beyond which the window
* logic moves the band anyway.
Xt3 sb ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.16 as=2.16 pd=16.54 ps=16.54         $ 5 uA, as the pair tails
Xb1 bd vctrl sb sb sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.54 as=0.54 pd=4.54 ps=4.54         $ long for a small offset
Xb2 dump dump sb sb sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xb3 bd bd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xb4 dump bd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
Cw_sb sb vss 1f                                                     $ wire estimate
Cw_bd bd vss 1f                                                     $ wire estimate

.ends ss_pump
