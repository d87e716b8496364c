.subckt vctrl_window vctrl vcm low high vdd vss

* BIAS
xrb vdd nb vss sky130_fd_pr__res_xhigh_po_0p35 l=15  $ about 110 kOhm, 10 uA, same type as the threshold resistors
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA a unit, long for matching
xmpm pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA a unit
cw_nb nb vss 3f  $ wire estimate
cw_pb pb vss 3f  $ wire estimate

* THRESHOLD LADDER
* The ladder current enters at the top and leaves at the bottom, so only the source and sink
* mismatch (well under 1 uA) flows into vcm. d = I*R = 9 uA * 14.5 kOhm, and I*R tracks as a
* ratio of two resistors of the same type.
xmlp th_high pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrlh th_high vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=2  $ sets d, about 14.5 kOhm
xrll vcm th_low vss sky130_fd_pr__res_xhigh_po_0p35 l=2
xmln th_low nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_thh th_high vss 2f  $ wire estimate
cw_thl th_low vss 2f  $ wire estimate
cw_vcm vcm vss 5f  $ wire estimate, from the oscillator replica

* HIGH COMPARATOR
* NMOS input, because its threshold lies above 0.7 V at every vcm.
xhtl h_tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA tail
xhi1 h_a vctrl h_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt keeps the pair in saturation at a 0.73 V threshold
xhi2 h_b th_high h_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhl1 h_a h_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhl2 h_b h_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhs_p h_c h_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the load at twice its current, no systematic offset
xhs_n h_c nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_n high h_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xho_p high h_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw_htail h_tail vss 1f  $ wire estimate
cw_hb h_b vss 1f  $ wire estimate
cw_high high vss 5f  $ wire estimate, to the logic

* LOW COMPARATOR
* PMOS input, because its threshold lies below 0.8 V at every vcm.
xltl l_tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA tail
xli1 l_a vctrl l_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xli2 l_b th_low l_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xll1 l_a l_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xll2 l_b l_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_n l_c l_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twice the load at twice its current
xls_p l_c pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlo1_n l_d l_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlo1_p l_d l_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlo2_n low l_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlo2_p low l_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw_ltail l_tail vss 1f  $ wire estimate
cw_lb l_b vss 1f  $ wire estimate
cw_low low vss 5f  $ wire estimate, to the logic

.ends vctrl_window
