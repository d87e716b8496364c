.subckt vco_core p1 p2 p3 p4 vctrl b0 b1 b2 b3 mode_h mode_l en ibias vcm vdd vss

* TAIL BIAS AND FILTER
* The tails and the replica see the mirror through a pole near 80 kHz, far inside the loop bandwidth.
xmdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ mirror unit for the 100 uA from bias, a fortieth of a tail
xrtail ibias gtail vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5  $ 98 kOhm, below 100 kOhm so its own noise stays small
xctail gtail vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16  $ 20 pF in units of 25 um, the largest the kit draws is 30 um. The mirror input alone moves it 1.3 V in 0.35 us at 75 uA
xmbypassp ibias bypassb gtail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ shorts xrtail while the tails come up
xmbypassn ibias bypass gtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the PMOS alone turns off near the settled gate, 0.8 V
xmenoff gtail en vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22  $ acts on the filtered node, four times the 16 um that lifted xctail 0.5 V in 3 ns, so the cores have died away before the switch

* BYPASS ONE-SHOT
* Every rising edge of en opens the bypass until xcdelay charges past the inverter threshold, about 1 us.
* en low empties xcdelay within 20 ns, so every mode change gets the full pulse.
xmeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmenbufn enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the delay, so the pin sees no resistor
xmenbufp enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdelay enbuf delay vss sky130_fd_pr__res_xhigh_po_0p35 l=64  $ 460 kOhm
xcdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 m=4  $ 4 pF in four units, 1.9 us with xrdelay, so the bypass lasts about 1 us
xmdelayreset delay enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdelinvn delayb delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, to limit the crossing current of the slow input
xmdelinvp delayb delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnandn1 bypassb en nandmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnandn2 nandmid delayb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnandp1 bypassb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnandp2 bypassb delayb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbypinvn bypass bypassb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbypinvp bypass bypassb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CORE A (p1/p3)
xmtaila tail_a gtail vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5  $ 40 x the diode. The rails hold the swing, so the frequency follows the current least
xmna1 p1 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22  $ wide, so the port common mode stays low
xmna2 p3 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
xmpa1 p1 p3 tail_a tail_a sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9  $ wide, so the tail keeps some headroom at 1.71 V
xmpa2 p3 p1 tail_a tail_a sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9
xctaila tail_a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, shorts the tail at twice the carrier

* BANK A
xcba0x p1 banka0x sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28  $ 12 fF. The bank was made 30% larger once the extraction had compressed the span of each band
xcba0y p3 banka0y sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28
xmswa0 banka0x b0 banka0y vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ switch widths scale with the capacitance, so every bit has the same branch Q
xmpda0x banka0x b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the node down at once, so a bit settles within 1 ns
xmpda0y banka0y b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrba0x banka0x b0b vss sky130_fd_pr__res_xhigh_po_0p35 l=7  $ 51 kOhm. An off switch sits at vdd, so the swing never turns it on
xrba0y banka0y b0b vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xcba1x p1 banka1x sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.88
xcba1y p3 banka1y sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.88
xmswa1 banka1x b1 banka1y vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmpda1x banka1x b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpda1y banka1y b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrba1x banka1x b1b vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xrba1y banka1y b1b vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xcba2x p1 banka2x sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xcba2y p3 banka2y sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xmswa2 banka2x b2 banka2y vss sky130_fd_pr__nfet_01v8_lvt w=10.4 l=0.15 nf=2 ad=1.508 as=3.016 pd=10.98 ps=21.96
xmpda2x banka2x b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpda2y banka2y b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrba2x banka2x b2b vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xrba2y banka2y b2b vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xcba3x p1 banka3x sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xcba3y p3 banka3y sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xmswa3 banka3x b3 banka3y vss sky130_fd_pr__nfet_01v8_lvt w=20.8 l=0.15 nf=4 ad=3.016 as=4.524 pd=21.96 ps=32.94
xmpda3x banka3x b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wider for the largest bit, which settled last
xmpda3y banka3y b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrba3x banka3x b3b vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xrba3y banka3y b3b vss sky130_fd_pr__res_xhigh_po_0p35 l=7

* VARACTORS A
xcva1 p1 vara1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF coupling, about twice the varactor
xvara1 vara1 vctrl vss sky130_fd_pr__cap_var_lvt w=7.5 l=0.5 m=4  $ four gates, each in its own well as the kit draws them; about 90 MHz over vcm +- 0.4 V
xrva1 vara1 vvar vss sky130_fd_pr__res_xhigh_po_0p35 l=1.8  $ 13 kOhm, settles the gate bias in about 4 ns
xcva2 p3 vara2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xvara2 vara2 vctrl vss sky130_fd_pr__cap_var_lvt w=7.5 l=0.5 m=4
xrva2 vara2 vvar vss sky130_fd_pr__res_xhigh_po_0p35 l=1.8

* CORE B (p2/p4)
xmtailb tail_b gtail vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5  $ 40 x the diode. The rails hold the swing, so the frequency follows the current least
xmnb1 p2 p4 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22  $ wide, so the port common mode stays low
xmnb2 p4 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
xmpb1 p2 p4 tail_b tail_b sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9  $ wide, so the tail keeps some headroom at 1.71 V
xmpb2 p4 p2 tail_b tail_b sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9
xctailb tail_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, shorts the tail at twice the carrier

* BANK B
xcbb0x p2 bankb0x sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28  $ 12 fF. The bank was made 30% larger once the extraction had compressed the span of each band
xcbb0y p4 bankb0y sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28
xmswb0 bankb0x b0 bankb0y vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ switch widths scale with the capacitance, so every bit has the same branch Q
xmpdb0x bankb0x b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the node down at once, so a bit settles within 1 ns
xmpdb0y bankb0y b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbb0x bankb0x b0b vss sky130_fd_pr__res_xhigh_po_0p35 l=7  $ 51 kOhm. An off switch sits at vdd, so the swing never turns it on
xrbb0y bankb0y b0b vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xcbb1x p2 bankb1x sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.88
xcbb1y p4 bankb1y sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.88
xmswb1 bankb1x b1 bankb1y vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmpdb1x bankb1x b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdb1y bankb1y b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbb1x bankb1x b1b vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xrbb1y bankb1y b1b vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xcbb2x p2 bankb2x sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xcbb2y p4 bankb2y sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xmswb2 bankb2x b2 bankb2y vss sky130_fd_pr__nfet_01v8_lvt w=10.4 l=0.15 nf=2 ad=1.508 as=3.016 pd=10.98 ps=21.96
xmpdb2x bankb2x b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdb2y bankb2y b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbb2x bankb2x b2b vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xrbb2y bankb2y b2b vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xcbb3x p2 bankb3x sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xcbb3y p4 bankb3y sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xmswb3 bankb3x b3 bankb3y vss sky130_fd_pr__nfet_01v8_lvt w=20.8 l=0.15 nf=4 ad=3.016 as=4.524 pd=21.96 ps=32.94
xmpdb3x bankb3x b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wider for the largest bit, which settled last
xmpdb3y bankb3y b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbb3x bankb3x b3b vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xrbb3y bankb3y b3b vss sky130_fd_pr__res_xhigh_po_0p35 l=7

* VARACTORS B
xcvb1 p2 varb1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF coupling, about twice the varactor
xvarb1 varb1 vctrl vss sky130_fd_pr__cap_var_lvt w=7.5 l=0.5 m=4  $ four gates, each in its own well as the kit draws them; about 90 MHz over vcm +- 0.4 V
xrvb1 varb1 vvar vss sky130_fd_pr__res_xhigh_po_0p35 l=1.8  $ 13 kOhm, settles the gate bias in about 4 ns
xcvb2 p4 varb2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xvarb2 varb2 vctrl vss sky130_fd_pr__cap_var_lvt w=7.5 l=0.5 m=4
xrvb2 varb2 vvar vss sky130_fd_pr__res_xhigh_po_0p35 l=1.8

* BANK CONTROL
xmbinv0n b0b b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbinv0p b0b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbinv1n b1b b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbinv1p b1b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbinv2n b2b b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbinv2p b2b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbinv3n b3b b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbinv3p b3b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MODE SWITCHES
* High mode joins p1-p4 and p2-p3, low mode joins p1-p2 and p3-p4, so every port
* carries one closed and one open switch in both modes.
xmsh14n p1 mode_h p4 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.15 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06  $ 100 Ohm at 0.85 V, slow corner
xmsh14p p1 mode_l p4 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=15 ad=7.424 as=7.424 pd=55.84 ps=55.84  $ carries the top of the swing
xmsh23n p2 mode_h p3 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.15 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06
xmsh23p p2 mode_l p3 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=15 ad=7.424 as=7.424 pd=55.84 ps=55.84
xmsl12n p1 mode_l p2 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.15 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06
xmsl12p p1 mode_h p2 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=15 ad=7.424 as=7.424 pd=55.84 ps=55.84
xmsl34n p3 mode_l p4 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.15 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06
xmsl34p p3 mode_h p4 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=15 ad=7.424 as=7.424 pd=55.84 ps=55.84

* COMMON-MODE REPLICA
* On with the tails. A scaled pair device at its DC current density gives vcm. The varactor gates sit
* about 0.38 V higher, which puts the middle of the tuning curve at vctrl = vcm.
xmrepp vvar gtail vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ twice the diode, 200 uA, so the vvar offset stays as drawn
xrvoff vvar vcm vss sky130_fd_pr__res_xhigh_po_1p41 l=1.47  $ 2.2 kOhm
xmrepn vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=7.68 l=0.15 nf=2 ad=1.114 as=2.227 pd=8.26 ps=16.52  $ one pair device over 6.25, at its DC current density
xcvvar vvar vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF
.ends vco_core
