.subckt ss_buffer inp inn outp outn ibias vdd vss

* INPUT COUPLING
* The gates see about 0.7 of the port swing, so the pair switches fully at every
* corner and its output current is set by the tail alone.
cwire_inp inp vss 2f  $ wire estimate, port to coupling cap
cwire_inn inn vss 2f  $ wire estimate, port to coupling cap
xcc1 inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 98 fF
xcc2 inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg1 vbg gp vss sky130_fd_pr__res_high_po w=0.35 l=40  $ about 44 kOhm, corner near 50 MHz
xrg2 vbg gn vss sky130_fd_pr__res_high_po w=0.35 l=40
cwire_gp gp vss 2f  $ wire estimate
cwire_gn gn vss 2f  $ wire estimate

* PORT TRIM
* The oscillator's bands were set with the sampler's 70 fF on every port. Without
* it the range moved up by 4% and lost the low end, so each input carries a
* fixed trim that brings the port load back to about 65 fF.
xct1 inp vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3  $ 22 fF
xct2 inn vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3

* BIAS STRING
* Cascode gate, pair gate, replica reference and output common mode at 0.8, 0.65,
* 0.5 and 0.42 of vdd. A ratio of one resistor type holds over process, and the
* output common mode settles about 40 mV lower under the sampler's switching.
xrs1 vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=16.17  $ string of about 90 kOhm, 20 uA
xrs2 vcas vbg vss sky130_fd_pr__res_high_po w=0.35 l=11.88
xrs3 vbg vmid vss sky130_fd_pr__res_high_po w=0.35 l=11.88
xrs5 vmid vcm vss sky130_fd_pr__res_high_po w=0.35 l=5.09
xrs4 vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=34.8
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, the cascode gates must stay quiet for isolation
xcbg vbg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cwire_vcas vcas vss 3f  $ wire estimate
cwire_vmid vmid vss 2f  $ wire estimate
cwire_vcm vcm vss 3f  $ wire estimate

* SWING REPLICA
* A twentieth of a pair device and one tail unit, fully on, with eight load units in
* series where each load has five in parallel. The amplifier holds the replica's drain at vmid, so
* the tail (17 units) times the load resistance stays at 0.21 of vdd whatever the
* resistor corner, the temperature and the bias reference do.
xrr1 vdd r1 vss sky130_fd_pr__res_high_po w=2 l=4.9
xrr2 r1 r2 vss sky130_fd_pr__res_high_po w=2 l=4.9
xrr3 r2 r3 vss sky130_fd_pr__res_high_po w=2 l=4.9
xrr4 r3 r4 vss sky130_fd_pr__res_high_po w=2 l=4.9
xrr5 r4 r5 vss sky130_fd_pr__res_high_po w=2 l=4.9
xrr6 r5 r6 vss sky130_fd_pr__res_high_po w=2 l=4.9
xrr7 r6 r7 vss sky130_fd_pr__res_high_po w=2 l=4.9
xrr8 r7 rep vss sky130_fd_pr__res_high_po w=2 l=4.9
xmr rep vbg trep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a twentieth of a pair device, drain near the pair's
xtr trep ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2  $ one tail unit
cwire_rep rep vss 3f  $ wire estimate
cwire_trep trep vss 1f  $ wire estimate

* REPLICA AMPLIFIER
* NMOS inputs at vmid, output on the gate of the PMOS source that feeds the tail diode.
* The output capacitor sets the loop's dominant pole, well below the tail gate line's.
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ takes the reference from bias
xmo ot ibias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ a fifth of ibias for the amplifier tail
xa1 da vmid ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 po rep ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1 da da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 po da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc po vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF compensation
xps ng po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ about 115 uA into the tail diode
xmd ng ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2  $ one tail unit
cwire_ibias ibias vss 20f  $ wire estimate, bias line from the bias block
cwire_ot ot vss 1f  $ wire estimate
cwire_da da vss 1f  $ wire estimate
cwire_po po vss 2f  $ wire estimate
cwire_ng ng vss 5f  $ wire estimate, tail gate line

* TAIL
xmt t ng vss vss sky130_fd_pr__nfet_01v8 w=272 l=0.5 nf=34 ad=39.4 as=41.8 pd=309 ps=327  $ 17 tail units, 2 mA, wide to stay saturated at slow
cwire_t t vss 2f  $ wire estimate

* PAIR AND CASCODE
* The cascode keeps the sampler's kicks off the pair's drains, so the ports see
* the kick about 50 dB down.
xm1 dn gp t vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xm2 dp gn t vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xc1 on vcas dn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3
xc2 op vcas dp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3
cwire_dn dn vss 1f  $ wire estimate
cwire_dp dp vss 1f  $ wire estimate

* LOADS
* Five units in parallel, about 200 Ohm, so the load resistor and not the sampler's
* capacitance sets the swing at 4.8 GHz and the replica can hold it.
xrl1a vdd on vss sky130_fd_pr__res_high_po w=2 l=4.9
xrl1b vdd on vss sky130_fd_pr__res_high_po w=2 l=4.9
xrl1c vdd on vss sky130_fd_pr__res_high_po w=2 l=4.9
xrl1d vdd on vss sky130_fd_pr__res_high_po w=2 l=4.9
xrl1e vdd on vss sky130_fd_pr__res_high_po w=2 l=4.9
xrl2a vdd op vss sky130_fd_pr__res_high_po w=2 l=4.9
xrl2b vdd op vss sky130_fd_pr__res_high_po w=2 l=4.9
xrl2c vdd op vss sky130_fd_pr__res_high_po w=2 l=4.9
xrl2d vdd op vss sky130_fd_pr__res_high_po w=2 l=4.9
xrl2e vdd op vss sky130_fd_pr__res_high_po w=2 l=4.9
cwire_on on vss 4f  $ wire estimate, across the load units
cwire_op op vss 4f  $ wire estimate, across the load units

* OUTPUT COUPLING
* The drains sit near 1.55 V, too high for the sampler's NMOS switches, so the
* output is AC-coupled and re-biased from the string. The coupling cap is four
* times the sampler's load and passes 0.8 of the swing.
xco1 op outp sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 290 fF
xco2 on outn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xro1 vcm outp vss sky130_fd_pr__res_high_po w=0.35 l=20  $ about 22 kOhm
xro2 vcm outn vss sky130_fd_pr__res_high_po w=0.35 l=20
cwire_outp outp vss 5f  $ wire estimate, to the sampler
cwire_outn outn vss 5f  $ wire estimate, to the sampler

.ends ss_buffer
