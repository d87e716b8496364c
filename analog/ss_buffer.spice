.subckt ss_buffer inp inn outp outn ibias vdd vss

* INPUT COUPLING
* A small coupling cap against the gate gives about 0.38 of the port swing at the
* gates, which still switches the pair fully, and keeps the port load near 13 fF.
cwire_inp inp vss 2f  $ wire estimate, port to coupling cap
cwire_inn inn vss 2f  $ wire estimate, port to coupling cap
xcc1 inp gp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5  $ 12.5 fF
xcc2 inn gn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xrg1 vbg gp vss sky130_fd_pr__res_high_po w=0.35 l=40  $ about 44 kOhm, corner near 120 MHz
xrg2 vbg gn vss sky130_fd_pr__res_high_po w=0.35 l=40
cwire_gp gp vss 2f  $ wire estimate
cwire_gn gn vss 2f  $ wire estimate

* PORT TRIM
* The oscillator's bands were set with the sampler's 70 fF on every port. Without
* it the range moved up by 4% and lost the low end, so each input carries a
* fixed trim that brings the port load back to about 60 fF.
xct1 inp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF
xct2 inn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* BIAS STRING
* Cascode gate, pair gate and output common mode at 0.75, 0.6 and 0.425 of vdd.
* A ratio of one resistor type holds over process, and the output common mode
* settles about 40 mV lower under the sampler's switching.
xrs1 vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=20.45  $ string of about 90 kOhm, 20 uA
xrs2 vcas vbg vss sky130_fd_pr__res_high_po w=0.35 l=12.27
xrs3 vbg vcm vss sky130_fd_pr__res_high_po w=0.35 l=14.3
xrs4 vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=34.8
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, the cascode gates must stay quiet for isolation
xcbg vbg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cwire_vcas vcas vss 3f  $ wire estimate
cwire_vcm vcm vss 3f  $ wire estimate

* TAIL
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ takes the 100 uA from bias
xmt t ibias vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.9 as=15.1 pd=103 ps=112  $ 1.2 mA, about 0.25 V across it at slow
cwire_ibias ibias vss 20f  $ wire estimate, bias line from the bias block
cwire_t t vss 2f  $ wire estimate

* PAIR AND CASCODE
* The cascode keeps the sampler's kicks off the pair's drains, so the ports see
* the kick 50 dB down.
xm1 dn gp t vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3
xm2 dp gn t vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3
xc1 on vcas dn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3
xc2 op vcas dp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3
cwire_dn dn vss 1f  $ wire estimate
cwire_dp dp vss 1f  $ wire estimate

* LOADS
* The sampler's capacitance limits the swing at 4.8 GHz more than the load does, so
* the swing follows the tail current most. The bias mix for this cell is set for that.
xrl1 vdd on vss sky130_fd_pr__res_high_po w=2 l=4.9  $ about 1 kOhm
xrl2 vdd op vss sky130_fd_pr__res_high_po w=2 l=4.9
cwire_on on vss 3f  $ wire estimate
cwire_op op vss 3f  $ wire estimate

* OUTPUT COUPLING
* The drains sit near 1.3 V, too high for the sampler's NMOS switches, so the
* output is AC-coupled and re-biased from the string. The coupling cap is four
* times the sampler's load and passes 0.8 of the swing.
xco1 op outp sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 290 fF
xco2 on outn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xro1 vcm outp vss sky130_fd_pr__res_high_po w=0.35 l=20  $ about 22 kOhm
xro2 vcm outn vss sky130_fd_pr__res_high_po w=0.35 l=20
cwire_outp outp vss 5f  $ wire estimate, to the sampler
cwire_outn outn vss 5f  $ wire estimate, to the sampler

.ends ss_buffer
