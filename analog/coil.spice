.subckt coil p1 p2 p3 p4 o

* GEOMETRY
* Each half (p1-b1-p2, p3-b2-p4) is a symmetric two-turn octagon of 334 um outer
* diameter, 10 um top-metal trace and 20 um spacing, with its centre tap b
* on the inner turn. Each path from a port to its tap makes one full turn, so the two
* paths of a half overlap and couple strongly. In the sign convention of the
* single-centre-tapped inductor paper (Section II, equations (2) to (5)) that
* coupling is negative.
*
* The diameter was brought down from 400 um to 349 um once the drawn core was extracted
* (about 180 fF of wiring and finger coupling at each port), and to 334 um once the port
* leads below were simulated and the cut arrays of the current paths had added about
* 17 fF a port.
*
* Modified Wheeler (octagon, K1 = 2.25, K2 = 3.55), d_avg = 294 um:
*   two turns, rho = 0.136   L_diff = 2.242 nH (port to port through the tap)
*   one turn,  rho = 0.034   L0     = 0.7417 nH (port to tap)
*   L_diff = 2 (1 - k) L0  so  k = -0.5115
* Common-mode strap b-o, 489 um x 20 um, straight-trace formula: L_CM = 0.4172 nH
*
* Inductance at each port, the leads included:
*   high mode, b is a virtual ground:  (1 - k) L0 + L_lead          = 1.174 nH
*   low mode, o is a virtual ground:   (1 + k) L0 + 2 L_CM + L_lead = 1.250 nH
*   f_H / f_L = 1.032 from the inductances alone, as with the 349 um coil
* The capacitance at the taps (cb1, cb2) loads the low mode only. The strap is longer
* than the inductances alone would ask, because the port capacitance of the drawn core
* dilutes the taps' share, and the other resonance must lie about 4% away for the
* vco_mode bench to resolve it.
*
* The series resistors set the Q seen at the ports, the coil's own capacitance
* included, to about 11 at 27 C in both modes (AC check at 4.9 and 4.66 GHz on the
* 400 um coil, not repeated since). Each
* winding takes R0 = 2 pi 4.89 GHz (1 - k) L0 / 11.7 and each strap 1.25% of R0.
* That strap resistance is the share that keeps the low-mode Q equal to the
* high-mode Q, and it needs a strap of far lower loss than the windings.
* tc1 and tc2 move Q to 12 at -40 C and 10 at 125 C.

* PORT LEADS
* Drawn core, from the metal5 pin to the outer pair drains: 78.8 um of 2 um metal5 over
* the 2 um metal4 bus with a via4 row along it, then 4.3 um of the bus alone.
*   R = (39.4 sq x 0.0285) || (39.4 sq x 0.047) + 2.15 sq x 0.047 = 0.70 + 0.10 = 0.80 Ohm
*   L = 0.2 l (ln(2 l / (w + t)) + 0.5 + (w + t) / 3 l), l = 83.1 um, w + t = 5 um: 0.067 nH,
*       less 0.014 nH of mutual inductance with the antiphase lead 42 um away = 0.053 nH
* Sheet resistances from the kit's sky130_fd_sc_hd__nom.tlef, tc1 and tc2 of metal4 from
* its sky130_fd_pr__res_generic_m4 model.
rl1 p1 nl1 0.80 tc1=3.424e-3 tc2=-7.739e-7
ll1 nl1 c1 0.053n
rl2 p2 nl2 0.80 tc1=3.424e-3 tc2=-7.739e-7
ll2 nl2 c2 0.053n
rl3 p3 nl3 0.80 tc1=3.424e-3 tc2=-7.739e-7
ll3 nl3 c3 0.053n
rl4 p4 nl4 0.80 tc1=3.424e-3 tc2=-7.739e-7
ll4 nl4 c4 0.053n

* HALF 1
r1a c1 n1a 2.944 tc1=1.153e-3 tc2=-1.354e-6
l1a n1a b1 0.7417n
r1b c2 n1b 2.944 tc1=1.153e-3 tc2=-1.354e-6
l1b n1b b1 0.7417n
k1 l1a l1b -0.5115
rcm1 b1 ncm1 0.0368 tc1=1.153e-3 tc2=-1.354e-6
lcm1 ncm1 o 0.4172n

* HALF 2
r2a c3 n2a 2.944 tc1=1.153e-3 tc2=-1.354e-6
l2a n2a b2 0.7417n
r2b c4 n2b 2.944 tc1=1.153e-3 tc2=-1.354e-6
l2b n2b b2 0.7417n
k2 l2a l2b -0.5115
rcm2 b2 ncm2 0.0368 tc1=1.153e-3 tc2=-1.354e-6
lcm2 ncm2 o 0.4172n

* CAPACITANCE TO SUBSTRATE
* Half of each segment's oxide capacitance is placed at each end, scaled from the
* 349 um coil by the mean diameter and the strap length.
cp1 c1 0 37f
cp2 c2 0 37f
cp3 c3 0 37f
cp4 c4 0 37f
cb1 b1 0 114f
cb2 b2 0 114f
co o 0 79f
.ends coil
