.subckt serializer_input inp inn vdd vss

* INPUT WIRE
cwire_inp inp vss 50f  $ wire estimate, buffer to serializer
cwire_inn inn vss 50f  $ wire estimate, buffer to serializer

* INPUT PAIR
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ clock input pair of the serializer
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* LOADS
xrl1 vdd outn vss sky130_fd_pr__res_high_po w=2 l=6  $ about 1.2 kOhm, 0.7 V swing at 0.6 mA
xrl2 vdd outp vss sky130_fd_pr__res_high_po w=2 l=6
cwire_outn outn vss 10f  $ wire estimate, latch inputs
cwire_outp outp vss 10f  $ wire estimate, latch inputs

* TAIL AND LOCAL BIAS
xrb vdd nb vss sky130_fd_pr__res_high_po w=1 l=55  $ about 60 uA reference
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=25.8 ps=31.6  $ 10 to 1 mirror, 0.6 mA tail
cwire_tail tail vss 2f  $ wire estimate

.ends serializer_input
