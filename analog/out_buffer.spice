.subckt out_buffer inp inn outp outn ibias vdd vss

* INPUT COUPLING
cwire_inp inp vss 3f  $ wire estimate, port to coupling cap
cwire_inn inn vss 3f  $ wire estimate, port to coupling cap
xcc1 inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF, seven times the gate load, loses 12% of the swing
xcc2 inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg1 vcm gp vss sky130_fd_pr__res_high_po w=0.35 l=12  $ about 13 kOhm, corner near 110 MHz
xrg2 vcm gn vss sky130_fd_pr__res_high_po w=0.35 l=12
cwire_gp gp vss 3f  $ wire estimate
cwire_gn gn vss 3f  $ wire estimate

* GATE COMMON MODE
xrd1 vdd vcm vss sky130_fd_pr__res_high_po w=0.5 l=18  $ divider puts the gates near 1.1 V, 55 uA
xrd2 vcm vss vss sky130_fd_pr__res_high_po w=0.5 l=30
xcd vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds vcm against the coupled edges

* FIRST STAGE
xm1 d1n gp t1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ small pair keeps the port load low
xm2 d1p gn t1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr1n vdd d1n vss sky130_fd_pr__res_high_po w=2 l=1.2  $ about 400 Ohm, 0.4 V swing at 1 mA
xr1p vdd d1p vss sky130_fd_pr__res_high_po w=2 l=1.2
cwire_d1n d1n vss 8f  $ wire estimate, stage to stage
cwire_d1p d1p vss 8f  $ wire estimate, stage to stage
cwire_t1 t1 vss 2f  $ wire estimate

* SECOND STAGE
xm3 outn d1p t2 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=25.16  $ 3 mA switched fully by 0.8 Vppd
xm4 outp d1n t2 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=25.16
xr2n vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.2  $ about 200 Ohm, pole above 8 GHz with the serializer input
xr2p vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.2
cwire_outn outn vss 10f  $ wire estimate, inside the cell
cwire_outp outp vss 10f  $ wire estimate, inside the cell
cwire_t2 t2 vss 3f  $ wire estimate

* TAIL MIRROR
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes the 100 uA from bias
xmt1 t1 ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=45.8 ps=55.16  $ 1 mA
xmt2 t2 ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=131.6 ps=141.16  $ 3 mA
cwire_ibias ibias vss 20f  $ wire estimate, bias line from the bias block

.ends out_buffer
