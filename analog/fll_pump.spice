.subckt fll_pump up dn en vctrl ibias vdd vss ratio=5

* CONTROL GATING
xga_n1 upb_int up ga_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives the PMOS switch gates, about 20 fF at ratio 5
xga_n2 ga_s en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xga_p1 upb_int up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xga_p2 upb_int en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgb_n1 dnb_int dn gb_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgb_n2 gb_s en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgb_p1 dnb_int dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgb_p2 dnb_int en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgc_n dn_int dnb_int vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives the NMOS switch gates
xgc_p dn_int dnb_int vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw_upb upb_int vss 3f  $ wire estimate
cw_dn dn_int vss 3f  $ wire estimate

* BIAS INPUT
* Each current unit carries 10 uA, and every branch has a series switch that is always on, so the
* mirrors see the same drain-source drops as the output and up and down stay matched.
xnd ibias ibias nd_s vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA diode, L = 1 for output resistance
xnd_sw nd_s vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ replica of the down switch
cw_ibias ibias vss 5f  $ wire estimate, from the bias block

* PMOS MIRROR
xnm pbias ibias nm_s vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm_sw nm_s vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd pbias pbias pd_s vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ three times the NMOS width for the same overdrive
xpd_sw pd_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ replica of the up switch
cw_pbias pbias vss 3f  $ wire estimate

* UP SOURCE
xpu_sw pu_s upb_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m={2*ratio} ad=0.29 as=0.29 pd=2.58 ps=2.58  $ source side, away from vctrl, to keep injection off the filter
xpu vctrl pbias pu_s vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m={2*ratio} ad=3.48 as=3.48 pd=24.58 ps=24.58  $ ratio sets the pump current in 20 uA steps

* DOWN SINK
xnu vctrl ibias nu_s vss sky130_fd_pr__nfet_01v8 w=4 l=1 m={2*ratio} ad=1.16 as=1.16 pd=8.58 ps=8.58
xnu_sw nu_s dn_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={2*ratio} ad=0.12 as=0.12 pd=1.42 ps=1.42

cw_vctrl vctrl vss 5f  $ wire estimate, to the loop filter

.ends fll_pump
