# Drawn oscillator core

The oscillator core is drawn by `layout/vco_core.tcl`, a Magic batch script that places the kit's
generated devices and wires them with rectangles written out for this cell (`make layout`). The GDS,
the extraction and the plot are rebuilt from the script and never committed. `layout/extract.tcl`
extracts the GDS with Magic (capacitance only, junction areas shared out among the fingers), and
`layout/merge.py` joins the parallel fingers of each device into one instance with the schematic's
port order and, where all its nets carry labels, the schematic's instance name. Both configurations
simulate that netlist (`extracted` in signoff/tobrin.toml and signoff/vco_core.toml). Its devices
and capacitors are Magic's own, so signoff's match against the schematic and its capacitance check
apply to it.

## Floorplan

- Core A lies left of the vertical axis and core B is its mirror image. Every device of core B is
  placed with the mirrored orientation and its wiring is the mirror of core A's, drain and source
  straps included.
- Within a core the p1 half (upper) and the p3 half (lower) are mirror images about the centre line.
  The tail sits on that line with the PMOS pair either side of it and the NMOS pair outside those.
  Each port runs on a 2 um metal4 bus from the centre to the side edge, where it ends in a metal5
  pin (p1 and p3 on the left, p2 and p4 on the right). The coil's node o joins only its two
  common-mode straps and no device of the core, so the core has no pin for it.
- The mode switches sit between the cores. The low-mode pairs (p1-p2, p3-p4) lie on the axis, the
  high-mode pairs (p1-p4, p2-p3) either side of it. Each port reaches its closed and its open switch
  over the same kind of metal3 line. The two high-mode links cross once, on metal4 just above the p3
  and p4 buses.
- The capacitor banks and varactors follow the core outward. Each bank bit is a column with its
  switch on the centre line and a MIM, pull-down and bias resistor for each half. The varactor's
  coupling MIM is next to the bank and the varactor and its gate resistor are outboard of it.
- Above the cores are the two tail capacitors, the bias switching and one-shot (left), the replica,
  the delay network (right) and, across the top, the 20 pF tail filter capacitor as an 8 x 2 array
  of 25 um units. The bank inverters and the control buses lie below the cores.

Mirror symmetry holds to the extraction's resolution: p1 and p2 differ by 0.3 fF, p3 and p4 by
0.6 fF. The upper and lower halves of a core differ by 3 fF (p1 154.6 fF, p3 157.8 fF). We did not
trace which wires make that difference.

## Wiring capacitance (extraction of the drawn core)

| port | total (fF) | to ground | to its tail node | to the other ports |
|---|---|---|---|---|
| p1 | 154.6 | 37.6 | 32.9 | p2 21.1, p4 20.8, p3 11.3 |
| p2 | 154.9 | 37.7 | 32.9 | p1 21.1, p3 20.8, p4 11.3 |
| p3 | 157.8 | 37.0 | 31.1 | p4 23.2, p2 20.8, p1 11.3 |
| p4 | 158.4 | 36.5 | 31.1 | p3 23.2, p1 20.8, p2 11.3 |

By a hand estimate (not split out of the extraction) most of it is the interleaved metal1 and
local-interconnect stripes of the wide devices, about 0.2 fF for each micron of width: the PMOS pair's
drains against the tail node, and each mode switch's two terminals against each other. In either mode one of the two port-to-port couplings sits across
antiphase ports and counts twice. The schematic had carried 25 to 35 fF of wire estimate at each port.

## The band after extraction

With the 400 um coil the extracted core's highest frequency fell from 5.10 / 5.14 / 4.99 GHz on the
bare schematic to 4.50 / 4.52 / 4.43 GHz (typical / slow / fast, core bench on signoff's extraction of
the layout of commit 7e659d5), about 12%. The bank and varactor together swing less than 100 fF a
port, so no resizing of them alone could win back 180 fF at the top of the band. We changed three
things, each checked with the tuning bench on the extraction (runs of `signoff sim` while the machine
was shared, figures from the extracted layout):

| step | typical | slow | fast | what went wrong |
|---|---|---|---|---|
| bare schematic, 400 um coil (commit 0519202) | 4.482 to 5.098, 75.5 | 4.485 to 5.135, 49.2 | 4.444 to 4.993, 77.3 | |
| 342 um coil | 4.655 to 5.116, 63.8 | | | range_low missed by 5 MHz |
| 349 um coil (commit 2ef042d) | 4.575 to 5.031, 62.4 | 4.562 to 5.037, 43.0 | 4.559 to 4.970, 65.3 | modes 3.5% apart, which the vco_mode bench cannot resolve |
| strap 505 to 522 um | 4.502 to 5.029, 50.6 | 4.491 to 5.035, 41.8 | 4.483 to 4.969, 4.3 | the bands of the two modes barely overlap at fast |
| bank 30% larger (commit 41c6f7d, the same in the CI run of 5b27334) | 4.429 to 5.008, 58.0 | 4.408 to 5.012, 29.2 | 4.421 to 4.949, 59.1 | |

Each cell gives range_low to range_high in GHz and band_overlap in MHz.

- On the extraction each mode covers less (the high mode spanned 4.712 to 4.969 GHz at fast with the
  505 um strap, 5.5%), while the two modes must stay about 5% apart. The modes had come to 3.5% apart
  (1.045 on the schematic), which we put down to the tap capacitance that loads the low mode alone
  becoming a smaller share of the port's. The common-mode strap was lengthened until the modes were
  5.1% apart (4.846 and 4.610 GHz in the vco_mode bench at typical).
- The bank's four MIMs grew from 2.00 / 2.53 / 3.64 / 5.22 um to 2.28 / 2.88 / 4.15 / 5.95 um, and its
  switches by the same 30% in width, so each bit keeps its Q. That widened each band enough for the two
  modes to overlap again.
- With the schematic alone the 349 um coil puts every band above 4.88 GHz, so the tuning bench on
  `--schematic` now stops with "no band starts inside" the window. The coil is sized for the drawn core.

## Simulation time

The extraction holds 514 transistor fingers against 110 transistors in the schematic. Simulated as
extracted, the core bench took 22 to 25 CPU s a corner against about 10 s on the schematic, and the
spur bench's operating point stopped converging with source stepping, so it fell back to gmin
stepping and ran its first two decks twice (303 CPU s at typical). `layout/merge.py` joins the fingers,
which reads the highest frequency within 0.2% of the finger-by-finger netlist, and puts the couplings
below 1 fF to ground at both ends, which takes about a fifth off the core's simulation time. With both,
the spur bench's operating point converged on source stepping again in our runs at typical.

Magic writes the devices and capacitors in an order that changes from one extraction to the next. In the CI
run of commit 41c6f7d one such order left the spur bench at slow on an operating point from which the
varactor model overflowed, and the model bench's start at the top of the band at fast on a dead oscillator
(17.96 GHz read from noise, port common mode 0.18 V), which gave a divider margin of -100%. The same decks ran
in our own runs with another order. `layout/merge.py` now sorts everything, so every build writes the same
netlist, and the spur bench starts its operating point on gmin stepping and falls back to source stepping.
In the CI run of commit 5b27334 every row of both benches was met at every corner.

## Checks

- DRC: the kit's KLayout deck finds nothing. Magic's full rules find one kind of mark, licon.16 at the
  tap under each varactor gate (16 in all). A lone varactor from Magic's own generator, written to GDS
  and read back flat, shows the same marks, so the item is listed as a tool row in signoff/pending.
- Magic's full rules also flagged the generator's well, which ends 15 nm past the varactor's gate heads
  (varac.5 asks for 0.15 um). Each varactor is therefore drawn without its guard ring and under one well
  that reaches 0.3 um past the gates, shared by its four gates, which all sit on vctrl.
- LVS: the extraction matches the schematic. A source tied to the substrate only through its tap is not
  accepted, so every pull-down and the replica's diode have a metal path to ground.
- The planted fault tests/faults/missing_via.patch leaves out one metal3-to-metal4 via on gtail and must
  fail LVS.
