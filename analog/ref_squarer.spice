.subckt ref_squarer in out outb vdd vss

* INPUT COUPLING AND REPLICA BIAS
* The input is biased from a shorted quarter-size copy of the first stage, not from
* the stage's own output, so the bias does not follow the output's duty and the
* DC operating point is already the settled state.
Xcin in gin sky130_fd_pr__cap_mim_m3_1 w=20 l=20                   $ 0.8 pF, large against the first stage's Miller load
Xrb gin trip vss sky130_fd_pr__res_high_po w=0.35 l=100            $ 100 kOhm, high-pass corner near 2 MHz
Xnr trip trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54        $ quarter of Xn1
Xpr trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 ad=0.74 as=0.74 pd=6.04 ps=6.04     $ quarter of Xp1
Xcr trip vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                   $ 0.2 pF, keeps the first stage's kickback off the bias
Cw_gin gin vss 5f                                                   $ wire estimate
Cw_trip trip vss 2f                                                 $ wire estimate

* FIRST STAGE
* Class A at its trip point, so it sets the noise and most of the current.
Xn1 a1 gin vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54          $ most of the 0.11 mA, at the trip point
Xp1 a1 gin vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=2.97 as=2.97 pd=22.54 ps=22.54       $ trip point near mid-supply
Cw_a1 a1 vss 3f                                                     $ wire estimate

* SHARPENING STAGES
Xn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54           $ small, a1 is a slow node
Xp2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.68 as=0.68 pd=5.54 ps=5.54
Cw_a2 a2 vss 2f                                                     $ wire estimate
Xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54           $ fan-out of 2
Xp3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.35 as=1.35 pd=10.54 ps=10.54
Cw_a3 a3 vss 3f                                                     $ wire estimate

* OUTPUT DRIVERS
* The out branch passes an always-on transmission gate in place of the extra
* inverter of outb, so the two outputs switch within about 16 ps of each other.
Xn4 a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xp4 a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.35 as=1.35 pd=10.54 ps=10.54
Cw_a4 a4 vss 3f                                                     $ wire estimate
Xn5 outb a4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54         $ drives the sampler and about 30 fF of wire
Xp5 outb a4 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.03 as=2.03 pd=15.54 ps=15.54
Xtn b4 vdd a3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54           $ as Xn4, same delay
Xtp b4 vss a3 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.35 as=1.35 pd=10.54 ps=10.54
Cw_b4 b4 vss 3f                                                     $ wire estimate
Xn6 out b4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54          $ drives the sampler, pulser and dividers
Xp6 out b4 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.03 as=2.03 pd=15.54 ps=15.54

.ends ref_squarer
