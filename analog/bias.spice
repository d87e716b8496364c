.subckt bias en ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd vss

* ENABLE
xmi_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, drives gates only
xmi_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwire_enb enb vss 2f  $ wire estimate

* CONSTANT-GM CORE
* xrs is res_high_po, the loop filter's type, so gm of xm1 times the filter R holds over corners.
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long for matching, 10 uA in moderate inversion
xm2 pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ four units of xm1, so gm1 = 1/R
xrs ns vss vss sky130_fd_pr__res_high_po w=1 l=38  $ 12.7 kOhm gives 10 uA at typical
xm3 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 10 uA unit, lvt keeps the diode at 0.65 V
xm4 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
cwire_pg pg vss 10f  $ wire estimate, runs to every mirror
cwire_ng ng vss 3f  $ wire estimate
cwire_ns ns vss 2f  $ wire estimate

* START-UP
* kick stays high through a weak pull-up until ng carries current, so the zero-current state cannot hold.
xmk_p kick enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 1 uA, always on while enabled
xmk_n kick ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ overpowers the pull-up once ng is up
xms pg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide enough to pull the mirror gates down in 30 ns
cwire_kick kick vss 2f  $ wire estimate

* CTAT LOOP
* xm5 conducts what xm7 sources, so the loop settles with VGS of xm5 across xr2.
xm9 b pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3 uA trickle from the core starts this loop
xm7 b pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ same as xm8
xm8 pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ wide, so xm7 stays saturated at b = 1.3 V
xm5 b a vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ near threshold, VGS falls 0.65 mV/K
xm6 pc b a vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ follower, lvt keeps b low
xr2 a vss vss sky130_fd_pr__res_high_po w=1 l=100  $ 33 kOhm, about 10 uA at typical
xcb b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF, dominant pole of the loop
cwire_pc pc vss 8f  $ wire estimate, runs to every mirror
cwire_a a vss 2f  $ wire estimate

* DISABLE
xoff_pg pg en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switches, minimum size
xoff_pc pc en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ng ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_b b enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_kick kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_nv nv enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SOURCED OUTPUTS
* Each corrected output takes 59% of its current from pg and 41% from pc, which gives +20% from -40 to 125 C.
* ib_cml comes almost entirely from pc, whose VGS/R tracks the div2_cml loads (both res_high_po).
* The latch swing then holds over the resistor corners and is smallest when hot at 1.71 V, where
* headroom is least. The usual 59% from pg raised ib_cml to 155 uA at ss, 125 C and low resistors,
* and the latches collapsed. Without the small pg share the operating points of the fll_pfd and
* divider testbenches failed to converge at fast and at slow and cold.
xmpump ib_pump pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ two units of xm3, constant-gm alone
xmcml_g ib_cml pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ 12 uA
xmcml_c ib_cml pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=20 ad=27.8 as=30.6 pd=197.8 ps=217.6  $ 91 uA
xmbuf_g ib_buf pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.4 ps=143.9  $ 59 uA
xmbuf_c ib_buf pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=85.3 l=2 nf=9 ad=13.75 as=13.75 pd=97.7 ps=97.7
* The isolation buffers' swing follows their current more than their load resistor.
* Their outputs take 80% from pg and 20% from pc, which holds that swing within 7%
* over the corners. The mix above leaves it 12% low at slow, and pg alone makes it
* move by twice as much with temperature.
xmssa_g ib_ssa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=16 ad=23.2 as=26.1 pd=165 ps=185  $ 78 uA
xmssa_c ib_ssa pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=2 nf=4 ad=6.09 as=9.14 pd=43.2 ps=64.7  $ 20 uA
xmssb_g ib_ssb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=16 ad=23.2 as=26.1 pd=165 ps=185  $ as ib_ssa
xmssb_c ib_ssb pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=2 nf=4 ad=6.09 as=9.14 pd=43.2 ps=64.7
xmfll_g ib_fll pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23.6 l=2 nf=3 ad=4.56 as=4.56 pd=32.6 ps=32.6  $ a fifth of ib_cml
xmfll_c ib_fll pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=2 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8

* SUNK OUTPUT
xmsum_g nv pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23.6 l=2 nf=3 ad=4.56 as=4.56 pd=32.6 ps=32.6  $ 20 uA, mixed as ib_fll
xmsum_c nv pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=2 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8
xmnv nv nv vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for output resistance at ib_vco
xmvco ib_vco nv vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74  $ five units of xmnv, 100 uA
xcnv nv vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, filters noise into the oscillator tails
cwire_nv nv vss 5f  $ wire estimate

.ends bias
