# Pump offset from the dump node and the mirrors

## First cause: the dump node

The pump steers its output between vctrl (pulse high) and a dump node (pulse low), so its mirrors never switch off. The first dump node was a resistive divider at half the supply. Node x (the mirror outputs and the four steering switches, about 7 fF) then swung between the dump voltage and vctrl at every pulse and carried C·(V_dump - vctrl) into vctrl each cycle. With vctrl at the port common mode this was a pump offset of 0.18 uA at typical, 0.43 uA at fast and -0.04 uA at slow, and it moved with vctrl. In lock the held voltage settled at -60 mV (typical) and -163 mV (fast) to cancel it. That is 2.8 ps and 7.7 ps of static sampling error as the loop bench reads it (held voltage over the slope of a 0.7 V sine), and the fast figure alone exceeds the 5 ps lock row.

## First fix

The divider is replaced by a five-transistor follower of vctrl (PMOS lvt inputs, 5 uA from the pump's tail bias) that drives the dump node. Node x now stays at vctrl across the edges. The 50 fF MIM stays on the dump node to take the 4.8 GHz current of x while the sampler tracks.

| corner | held in lock, before | held in lock, after | pump offset, after |
|---|---|---|---|
| typical | -60 mV | -3 mV | 0.015 uA |
| fast | -163 mV | -37 mV | 0.064 uA |

## First runs

Spur bench at typical and fast, before and after, from the schematic.

## Second cause: mirror output conductance

With the dump node fixed, the detector bench still showed a DC pump offset of +0.27 uA at vctrl = 0.3 V, -0.07 uA at 0.75 V and -0.33 uA at 1.2 V (typical), and -0.2 uA at mid vctrl at slow and -40 C. The plain 1 um mirrors had their diode sides at about 0.6 V and their output sides at vctrl. In lock at slow and -40 C the held voltage sat at 80 mV, 3.8 ps as the loop bench reads it.

Every mirror is now a low-voltage cascode, biased from a diode at a tenth of the cascode's W/L, so the mirrored devices on both sides sit at about 0.17 V (NMOS) and 0.23 V (PMOS) whatever vctrl is. The mirrors use 0.5 um devices, which also halves their gate capacitance.

| detector bench | offset at 0.3 V | at 0.75 V | at 1.2 V |
|---|---|---|---|
| typical, plain mirrors | 271 nA | -73 nA | -326 nA |
| typical, cascodes | 21 nA | -1 nA | -15 nA |
| slow, -40 C, cascodes | 12 nA | -8 nA | -21 nA |
| fast, 125 C, 1.71 V, cascodes | 36 nA | 2 nA | -15 nA |

The gain changes by less than 1% between vctrl = 0.3 V and 1.2 V at every corner run.
