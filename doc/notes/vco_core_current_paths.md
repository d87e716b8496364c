# Current paths of the drawn core: failures on the way

The cut arrays, plates, leads, rings and the digital ground strap of the drawn core
(doc/notes/vco_core_layout.md) met five failures before the drawing was clean. Each was found by
`make layout` and `signoff run signoff/vco_core.toml` on the extracted layout.

- **vdd shorted to p4.** Magic reported the ports vdd and p4 shorted, and the extraction lost its vdd
  port. The bank inverters' supply rose on metal3 at x = 30 um to the metal4 supply bar, under the new
  p4 drain column of core B (27.35 to 29.9 um). The riser now runs at x = 31 um.
- **Wide-metal spacing.** The first tail-node plates were 3.9 and 4.6 um wide, and the supply pad's
  metal4 made one shape more than 3 um across with the bar. The kit's deck (m3.3cd, m4.5ab) and Magic
  (met3.3d, met4.5a/b) then ask 0.4 um to the neighbouring plates, which were 0.3 um away. Every plate
  is now split below 3 um, and the supply bar beside the tail was moved to y = -1.5 to 0.5 um so that
  its union with the pad stays under 3 um tall.
- **Balance overshoot.** Running the bit, vctrl, vvar and mode lines past the upper buses and adding
  the image of the high-mode links left p1 4.4 fF above p3 (2.6% spread). The tail node's riser to its
  capacitor ran between p1's drain column and p1's NMOS drain plate for about 14 um, with nothing like
  it in the lower half. A stub of the tail node in the lower half now passes p3's lines the same way
  (spread 0.36%). Moving the tail-node plate away from the p1 gate line did not help.
- **Core B's ring inside its switch's well.** The ring procedure assumed its first corner lay left of
  the second, so core B's ring was drawn 0.6 um inward, against the n-tap of the high-mode PMOS switch
  (diff/tap.3, diff/tap.10) and with its ties off the ring (li.6). The procedure now orders the corners.
- **Band after the leads.** The port leads' 0.053 nH adds 4.4% to the high-mode inductance, and the
  arrays and leads add about 20 fF a port, which would have taken range_high at fast below 4.88 GHz.
  The coil was recomputed at 334 um with a 489 um strap to keep both modes' inductance against the new
  port capacitance (analog/coil.spice).
