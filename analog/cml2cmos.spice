* CML to CMOS converter, AC-coupled into self-biased inverters.
.subckt cml2cmos inp inn out vdd vss

* INPUT COUPLING
Xcin_p inp gp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, about 6x the inverter gate
Xcin_n inn gn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xrf_p ap gp vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ 150 kOhm, holds the inverter at its trip point
Xrf_n an gn vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
Cgp gp vss 1e-15 $ wire estimate
Cgn gn vss 1e-15 $ wire estimate

* SELF-BIASED INVERTERS
Xn1_p ap gp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gain near 5 at 2.5 GHz
Xp1_p ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ trip point near vdd/2
Xn1_n an gn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xp1_n an gn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* SECOND STAGE
* It trips above the first stage, so with no input out rests low. A balanced
* chain leaves out at mid-rail, where div15_tspc has no defined state and the
* operating point at slow and cold does not converge.
* The inn side drives a matching inverter so both div2_cml outputs see one load.
Xn2_p bp ap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ P/N of 2.5 against 2 in the first stage
Xp2_p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xn2_n bn an vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xp2_n bn an vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Cbp bp vss 1e-15 $ wire estimate
Cbn bn vss 1e-15 $ wire estimate

* OUTPUT DRIVER
Xn3 out bp vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ full swing into the div15_tspc clock at slow and cold
Xp3 out bp vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Cout out vss 8e-15 $ wire estimate, route to div15_tspc
.ends cml2cmos
