.subckt loop_filter vctrl vcm hold vdd vss r=16.3k c1=24p c2=0.82p

* FILTER
xr vctrl zero vss sky130_fd_pr__res_high_po_1p41 l={(r - 221)*1.409/325 - 0.247}  $ body length for r at 325 Ohm/sq after the 221 Ohm head
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m={max(1, nint(c1/1.265e-12))}  $ 1.265 pF units
* The running varactors load vctrl with 0.44 to 0.50 pF at typical, so the cell holds only the rest of C2.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={max(1, nint(c2/0.206e-12))}  $ 0.206 pF units
cw_vctrl vctrl vss 20f  $ wire estimate, to both pumps, the varactors and the window
cw_zero zero vss 10f  $ wire estimate, across the C1 array

* HOLD BUFFER
* The hold charge comes from a follower of vcm, not from vcm itself. The oscillator replica
* sources only 50 uA, which takes more than 1 us to move 100 pF by 0.6 V. The follower is
* biased only while hold is asserted.
xhi_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhi_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbd bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA reference
xbr bp bn vss sky130_fd_pr__res_xhigh_po_0p35 l=4.3  $ about 32 kOhm
xbs bn hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cuts the reference when hold is low
xbt tail bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 400 uA, slews 100 pF at 4 V/us
xbi1 mirror vcm tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=5.8 as=6.96 pd=41.16 ps=49.2  $ lvt and wide, so the tail stays in saturation at vcm = 0.9 V and 1.71 V
xbi2 drive drive tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=5.8 as=6.96 pd=41.16 ps=49.2  $ 2.5 mS sets a 40 ns time constant on 100 pF
xbl1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=2.9 as=3.48 pd=21.16 ps=26.32  $ low overdrive, so its VDS stays near the output and the offset small
xbl2 drive mirror vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=2.9 as=3.48 pd=21.16 ps=26.32
cw_bp bp vss 2f  $ wire estimate
cw_tail tail vss 5f  $ wire estimate
cw_drive drive vss 20f  $ wire estimate, to both hold switches

* HOLD SWITCHES
* The zero node is held too. With vctrl alone held, C1 would settle through R (0.4 us for
* each time constant) and pull vctrl away from vcm when the hold opens.
xsv_n vctrl hold drive vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, the gates see only 0.9 V of drive at vcm = 0.9 V
xsv_p vctrl hold_b drive vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsz_n zero hold drive vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ carries the C1 charge, about 100 Ohm on
xsz_p zero hold_b drive vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends loop_filter
