.subckt varactor_bias clk en vcm vvar vdd vss

* CURRENT REFERENCE
* The ladder step is a resistor ratio times (vdd - vgs), so it follows neither the poly corner nor the
* varactor's. Its exact value only moves the bridge null by a few mV (d = 0.25 V gives -4.8 mV).
xrref vdd nref vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.4  $ about 105 kOhm, 10 uA
xmref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsink l0 nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32  $ 40 uA out of the ladder
xmpull pref nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmpdiode pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xmsource l3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48  $ 40 uA into the ladder
xmtail tailsw nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 24 uA, integrator transconductor
xmtailen tail en tailsw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off with en, so the preset holds

* LEVEL LADDER
* Four levels at vcm -1.5d, -0.5d, +0.5d, +1.5d. The difference of source and sink flows into vcm,
* whose replica takes 200 uA. The ladder is kept stiff against the switched varactors, which load
* each step like a 200 kOhm resistor and would otherwise make the outer and middle swings unequal.
xrl3a l3 l3a vss sky130_fd_pr__res_xhigh_po w=1.41 l=1.05  $ half units, for the start tap
xrl3b l3a l3b vss sky130_fd_pr__res_xhigh_po w=1.41 l=1.05
xrl3c l3b l3c vss sky130_fd_pr__res_xhigh_po w=1.41 l=1.05
xrl3d l3c l2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=1.05
xrl2m l2 vcm vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.1
xrlm1 vcm l1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.1
xrl10a l1 l10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.1
xrl10b l10 l0 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.1
xcl3 l3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, holds each level through a clock edge
xcl2 l2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcl1 l1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcl0 l0 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
cwladder l3 vss 5f  $ wire estimate

* CLOCK PHASES
* The wells switch two inverters after the sampling switches, so each sample is held before its edge.
xmck1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmck1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmck2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmck2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmck3n wb ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmck3p wb ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmck4n wa wb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmck4p wa wb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwck ck vss 5f  $ wire estimate
cwwa wa vss 10f  $ wire estimate, to six switches
cwwb wb vss 10f  $ wire estimate

* REPLICA BRIDGE
* Common gate g at the integrator's output through xrbias. Unit 1 sits a step d lower in V, unit 3 a
* step higher and the double unit 2 in the middle. The outer and middle wells swing by d in opposite
* senses, so each edge leaves d*(C1 + C3 - 2*C2) on g, which is zero where the C-V curve is odd about
* its own centre.
xvar1 g w1 vss sky130_fd_pr__cap_var_lvt w=8 l=0.5 vm=2  $ same finger as the core's varactor
xvar2 g w2 vss sky130_fd_pr__cap_var_lvt w=8 l=0.5 vm=4
xvar3 g w3 vss sky130_fd_pr__cap_var_lvt w=8 l=0.5 vm=2
xmw1an w1 wa l2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 kOhm with its p half, a well settles in 0.3 ns
xmw1ap w1 wb l2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmw1bn w1 wb l3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmw1bp w1 wa l3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmw2an w2 wa l2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmw2ap w2 wb l2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmw2bn w2 wb l1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmw2bp w2 wa l1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmw3an w3 wa l0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmw3ap w3 wb l0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmw3bn w3 wb l1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmw3bp w3 wa l1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbias int g vss sky130_fd_pr__res_xhigh_po w=0.35 l=68  $ 500 kOhm, 100 ns with g, far longer than a clock period
cwg g vss 5f  $ wire estimate
cww1 w1 vss 3f  $ wire estimate
cww2 w2 vss 3f  $ wire estimate
cww3 w3 vss 3f  $ wire estimate

* SYNCHRONOUS DETECTOR
xmsh1n g ck h1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsh1p g ckb h1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsh2n g ckb h2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsh2p g ck h2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xch1 h1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF
xch2 h2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* START
* Far from its centre the bridge gives almost no signal and the detector's inputs may sit below its
* range, so the integrator and the output are held at vcm + 1.25d, near the typical centre, with the
* transconductor off, until en rises.
xmeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpren1 int enb l3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmprep1 int en l3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpren2 vvar enb l3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmprep2 vvar en l3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* INTEGRATOR
* A transconductor on 5 pF, then a 25 kOhm and 20 pF post-filter outside the loop, which puts the
* integrator's own noise and the clock ripple far below the loop filter resistor's at the loop bandwidth.
xmin1 m1 h2 tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small gate, so its kickback on the hold capacitors stays small
xmin2 int h1 tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cascoded load. int sits up to 0.3 V away from the mirror's diode, and with a plain mirror that
* difference over the stage's gain, divided by the bridge gain, moved vvar by tens of mV at slow.
xmld1 a1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmld2 a2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcs1 m1 pcas a1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcs2 int pcas a2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cascode bias, about vdd - 1.1 V
xmpcasn pcas nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA
xcint int vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF
xrfilt int vvar vss sky130_fd_pr__res_xhigh_po w=1.41 l=16.5  $ 25 kOhm
xcfilt vvar vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF, so the charge the cores' gates take as they start (about 0.3 pC, estimated) moves vvar by about 15 mV
cwvvar vvar vss 20f  $ wire estimate, to both cores
.ends varactor_bias
