.subckt coil p1 p2 p3 p4 o

* GEOMETRY
* Each half (p1-b1-p2, p3-b2-p4) is a symmetric two-turn octagon of 349 um outer
* diameter, 10 um top-metal trace and 20 um spacing, with its centre tap b
* on the inner turn. Each path from a port to its tap makes one full turn, so the two
* paths of a half overlap and couple strongly. In the sign convention of the
* single-centre-tapped inductor paper (Section II, equations (2) to (5)) that
* coupling is negative.
*
* The diameter was brought down from 400 um once the drawn core was extracted: its
* wiring and the finger-to-finger coupling of the pair and switch devices add about
* 180 fF at each port, which moved the whole band down by about 12%.
*
* Modified Wheeler (octagon, K1 = 2.25, K2 = 3.55), d_avg = 309 um:
*   two turns, rho = 0.129   L_diff = 2.394 nH (port to port through the tap)
*   one turn,  rho = 0.032   L0     = 0.784 nH (port to tap)
*   L_diff = 2 (1 - k) L0  so  k = -0.528
* Common-mode strap b-o, 522 um x 20 um, straight-trace formula: L_CM = 0.452 nH
*
* Inductance at each port:
*   high mode, b is a virtual ground:  (1 - k) L0          = 1.197 nH
*   low mode, o is a virtual ground:   (1 + k) L0 + 2 L_CM = 1.274 nH
*   f_H / f_L = 1.031 from the inductances alone
* The capacitance at the taps (cb1, cb2) loads the low mode only. On the extracted
* core the two give a simulated ratio of 1.051 (4.846 and 4.610 GHz, vco_mode bench at
* typical). The strap is longer than the inductances alone would ask, because the port
* capacitance of the drawn core dilutes the taps' share, and the other resonance must lie
* about 4% away for the vco_mode bench to resolve it.
*
* The series resistors set the Q seen at the ports, the coil's own capacitance
* included, to about 11 at 27 C in both modes (AC check at 4.9 and 4.66 GHz on the
* 400 um coil, not repeated at 349 um). Each
* winding takes R0 = 2 pi 4.89 GHz (1 - k) L0 / 11.7 and each strap 1.25% of R0.
* That strap resistance is the share that keeps the low-mode Q equal to the
* high-mode Q, and it needs a strap of far lower loss than the windings.
* tc1 and tc2 move Q to 12 at -40 C and 10 at 125 C.

* HALF 1
r1a p1 n1a 3.144 tc1=1.153e-3 tc2=-1.354e-6
l1a n1a b1 0.7836n
r1b p2 n1b 3.144 tc1=1.153e-3 tc2=-1.354e-6
l1b n1b b1 0.7836n
k1 l1a l1b -0.5277
rcm1 b1 ncm1 0.0393 tc1=1.153e-3 tc2=-1.354e-6
lcm1 ncm1 o 0.4519n

* HALF 2
r2a p3 n2a 3.144 tc1=1.153e-3 tc2=-1.354e-6
l2a n2a b2 0.7836n
r2b p4 n2b 3.144 tc1=1.153e-3 tc2=-1.354e-6
l2b n2b b2 0.7836n
k2 l2a l2b -0.5277
rcm2 b2 ncm2 0.0393 tc1=1.153e-3 tc2=-1.354e-6
lcm2 ncm2 o 0.4519n

* CAPACITANCE TO SUBSTRATE
* Half of each segment's oxide capacitance is placed at each end.
cp1 p1 0 39f
cp2 p2 0 39f
cp3 p3 0 39f
cp4 p4 0 39f
cb1 b1 0 120f
cb2 b2 0 120f
co o 0 84f
.ends coil
