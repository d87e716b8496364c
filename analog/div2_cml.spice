* Static CML divide-by-2 on the oscillator port, AC-coupled.
.subckt div2_cml inp inn outp outn ibias vdd vss

* BIAS
* The reference branch is a scaled copy of one tail and one clock device at the
* clock crossing. Tail gates and the clock common mode both sit on ibias, which
* keeps the tails out of a cascode stack that 1.71 V can't hold.
Xref_top ibias ibias nref vss sky130_fd_pr__nfet_01v8_lvt w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ clock device over 4.5
Xref_bot nref ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail over 9
Cibias ibias vss 2e-15 $ wire estimate

* INPUT COUPLING
Xcin_p inp ckp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF, keeps 75% of the port swing on the clock gates
Xcin_n inn ckn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xrb_p ckp ibias vss sky130_fd_pr__res_xhigh_po w=0.35 l=14 $ 100 kOhm, light load on the tank
Xrb_n ckn ibias vss sky130_fd_pr__res_xhigh_po w=0.35 l=14
Cckp ckp vss 5e-15 $ wire estimate
Cckn ckn vss 5e-15 $ wire estimate

* MASTER LATCH, TRANSPARENT ON CKP
* Its track pair takes the slave output crossed, so the pair toggles.
Xtail_m tail_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.9 mA
Xck_mt trk_m ckp tail_m vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ steers the tail with 0.15 V peak at slow
Xck_ml hld_m ckn tail_m vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xtrk_mp mn outn trk_m vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion for gm
Xtrk_mn mp outp trk_m vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xhld_mp mn mp hld_m vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as strong as the track pair, holds off the ring
Xhld_mn mp mn hld_m vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrl_mp vdd mp vss sky130_fd_pr__res_high_po w=2.85 l=5.0 $ 740 Ohm, 0.63 V swing, the chain's limit at slow and cold rises with it
Xrl_mn vdd mn vss sky130_fd_pr__res_high_po w=2.85 l=5.0
Cmp mp vss 3e-15 $ wire estimate
Cmn mn vss 3e-15 $ wire estimate

* SLAVE LATCH, TRANSPARENT ON CKN
Xtail_s tail_s ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xck_st trk_s ckn tail_s vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xck_sl hld_s ckp tail_s vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xtrk_sp outn mp trk_s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtrk_sn outp mn trk_s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xhld_sp outn outp hld_s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xhld_sn outp outn hld_s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrl_sp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=5.0
Xrl_sn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=5.0
Coutp outp vss 10e-15 $ wire estimate, route to cml2cmos
Coutn outn vss 10e-15 $ wire estimate, route to cml2cmos
.ends div2_cml
