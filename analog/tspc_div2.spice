* TSPC divide-by-2.
.subckt tspc_div2 in out vdd vss

* TOGGLE FLIP-FLOP
Xp1a_0 n1_0 f_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum flip-flop, divides 1.5 GHz at slow
Xp1c_0 x_0 in n1_0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn1_0 x_0 f_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xp2_0 y_0 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn2x_0 y_0 x_0 m2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xn2c_0 m2_0 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xp3_0 f_0 y_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn3c_0 f_0 in m3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xn3y_0 m3_0 y_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cf_0 f_0 vss 1e-15 $ wire estimate

* KEEPER
* A weak inverter from out back onto f_0 holds the state through long clock
* phases, where leakage at 125 C would flip it below about 5 MHz.
Xnkeep f_0 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 10x weaker than stage 3
Xpkeep f_0 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT BUFFER
Xnout out f_0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the next tspc_div2 or a logic clock pin
Xpout out f_0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cout out vss 5e-15 $ wire estimate
.ends tspc_div2
