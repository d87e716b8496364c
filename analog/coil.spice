.subckt coil p1 p2 p3 p4 o

* GEOMETRY
* Each half (p1-b1-p2, p3-b2-p4) is a symmetric two-turn octagon of 400 um outer
* diameter, 10 um top-metal trace and 20 um spacing, with its centre tap b
* on the inner turn. Each path from a port to its tap makes one full turn, so the two
* paths of a half overlap and couple strongly. In the sign convention of the
* single-centre-tapped inductor paper (Section II, equations (2) to (5)) that
* coupling is negative.
*
* Modified Wheeler (octagon, K1 = 2.25, K2 = 3.55), d_avg = 360 um:
*   two turns, rho = 0.111   L_diff = 2.920 nH (port to port through the tap)
*   one turn,  rho = 0.028   L0     = 0.927 nH (port to tap)
*   L_diff = 2 (1 - k) L0  so  k = -0.576
* Common-mode strap b-o, 620 um x 20 um, straight-trace formula: L_CM = 0.558 nH
*
* Inductance at each port:
*   high mode, b is a virtual ground:  (1 - k) L0          = 1.460 nH
*   low mode, o is a virtual ground:   (1 + k) L0 + 2 L_CM = 1.509 nH
*   f_H / f_L = 1.017 from the inductances alone
* The capacitance at the taps (cb1, cb2) loads the low mode only and brings the
* simulated ratio to about 1.045.
*
* The series resistors set the Q seen at the ports, the coil's own capacitance
* included, to 11 at 27 C in both modes (AC check at 4.9 and 4.66 GHz). Each
* winding takes R0 = 2 pi 4.89 GHz (1 - k) L0 / 11.7 and each strap 1.25% of R0.
* That strap resistance is the share that keeps the low-mode Q equal to the
* high-mode Q, and it needs a strap of far lower loss than the windings.
* tc1 and tc2 move Q to 12 at -40 C and 10 at 125 C.

* HALF 1
r1a p1 n1a 3.829 tc1=1.153e-3 tc2=-1.354e-6
l1a n1a b1 0.9265n
r1b p2 n1b 3.829 tc1=1.153e-3 tc2=-1.354e-6
l1b n1b b1 0.9265n
k1 l1a l1b -0.5757
rcm1 b1 ncm1 0.0479 tc1=1.153e-3 tc2=-1.354e-6
lcm1 ncm1 o 0.5580n

* HALF 2
r2a p3 n2a 3.829 tc1=1.153e-3 tc2=-1.354e-6
l2a n2a b2 0.9265n
r2b p4 n2b 3.829 tc1=1.153e-3 tc2=-1.354e-6
l2b n2b b2 0.9265n
k2 l2a l2b -0.5757
rcm2 b2 ncm2 0.0479 tc1=1.153e-3 tc2=-1.354e-6
lcm2 ncm2 o 0.5580n

* CAPACITANCE TO SUBSTRATE
* Half of each segment's oxide capacitance is placed at each end.
cp1 p1 0 45f
cp2 p2 0 45f
cp3 p3 0 45f
cp4 p4 0 45f
cb1 b1 0 140f
cb2 b2 0 140f
co o 0 100f
.ends coil
