* One flop input of the control logic, which is not yet synthesised.
.subckt logic_input in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwire_in in vss 5f  $ wire estimate, route to the logic
.ends logic_input
