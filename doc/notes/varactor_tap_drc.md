# Varactor taps and the licon.16 marks

Magic's full rules give one licon.16 mark ("All taps must be contacted") for every cap_var_lvt gate in the
drawn core, 16 in all. The kit's KLayout deck that signoff runs (sky130A_mr.drc, with its front-end,
back-end and grid groups on) gives none. That deck has no licon.16 rule at all, and no varactor rule either,
so its silence is no evidence on this point. The item therefore stays a tool row in signoff/pending, and
this note records what was run. `make varactor-drc` repeats both runs, outside CI, into build/varactor_drc/.

## Magic

The tech file (sky130A.tech) lists the varactor type `var` in its alias allnactivetap, together with the
n-taps. Its full-variant rule builds tap_missing_licon from allnactivetap less the taps bloated into
contacted nsd. The varactor's own channel under each gate is therefore counted as an uncontacted tap.

We ran Magic's full rules on a lone cap_var_lvt from the kit's generator with ten option sets
(layout/varactor_drc.tcl). Every set gives exactly one licon.16 mark per gate:

| generator options | licon.16 | other marks |
|---|---|---|
| w 7.5 l 0.5 nf 4 guard 0 (as drawn) | 4 | none |
| w 7.5 l 0.5 nf 4 guard 1 | 4 | varac.5 (8) |
| w 7.5 l 0.5 nf 1 guard 1 | 1 | varac.5 (2) |
| nf 4, guard 1, topc 0 botc 0 | 4 | none |
| nf 4, guard 1, viagate 0 | 4 | varac.5 (8) |
| nf 4, guard 1, poverlap 1 | 4 | varac.5 (8) |
| nf 4, guard 1, doverlap 0 | 4 | varac.5 (8) |
| nf 4, guard 1, diffcov 50 polycov 50 | 4 | varac.5 (8) |
| nf 4, guard 1, full_metal 0 | 4 | varac.5 (8) |
| w 1.0 l 0.18 nf 1 guard 1 (generator default size) | 1 | varac.5 (2), met1.6 (6) |

The varac.5 marks come from the generator's guard ring, whose well ends 15 nm past the gate heads. The core
draws each varactor without the ring, inside one well that reaches 0.3 um past its gates (vco_core_layout.md).

## KLayout

The kit's other deck, sky130A.lydrc, has both licon.16 and the varactor rules, but it ships with its
front-end group off. With FEOL switched on (and the back-end and grid groups off) over the drawn core's GDS
it reports:

| rule | marks | where |
|---|---|---|
| licon.16 | 0 | |
| licon.17 "tap must not straddle poly" | 8 | the generated cap_var_lvt cell, both edges of each of its four 7.5 um gates (reported once for the cell, which the core places four times) |
| licon.1 | 48 | the slotted contacts of the res_xhigh_po heads |
| licon.7 | 12 | the same resistor heads |

The licon.1 and licon.7 marks follow from that deck excluding only res_high_po heads from the square-contact
rules, and sky130A_mr.drc, which carries the kit's resistor exceptions, passes the same heads. The licon.17
marks sit where the varactor's gate crosses its n+ channel, which is how the device is built. Neither deck
therefore settles licon.16 for this device, and the KLayout deck that signoff runs stands in for DRC.
