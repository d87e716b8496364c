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
  plates included.
- Within a core the p1 half (upper) and the p3 half (lower) are mirror images about the centre line.
  The tail sits on that line with the PMOS pair either side of it and the NMOS pair outside those.
  Each port runs on a 2 um metal4 bus from the centre to the side edge, where it ends in a metal5
  pin (p1 and p3 on the left, p2 and p4 on the right). From beside the core to the pin a 2 um metal5
  lead lies on the bus with a via4 row along its length. The coil's node o joins only its two
  common-mode straps and no device of the core, so the core has no pin for it.
- The pair sources return on metal4 ground rails between the PMOS and NMOS rows (y = +-11 um), which
  reach the metal5 ground straps beside each core through via4 arrays. The tail sources reach the
  metal5 supply straps over each core the same way.
- The mode switches sit between the cores. The low-mode pairs (p1-p2, p3-p4) lie on the axis, the
  high-mode pairs (p1-p4, p2-p3) either side of it. Each port reaches its closed and its open switch
  over the same kind of metal3 line. The two high-mode links cross once, on metal4 just above the p3
  and p4 buses, and a metal4 image of them on p2 and p1 lies just below the p1 and p2 buses.
- The capacitor banks and varactors follow the core outward. Each bank bit is a column with its
  switch on the centre line and a MIM, pull-down and bias resistor for each half. The varactor's
  coupling MIM is next to the bank and the varactor and its gate resistor are outboard of it.
- Above the cores are the two tail capacitors, the bias switching and one-shot (left), the replica,
  the delay network (right) and, across the top, the 20 pF tail filter capacitor as an 8 x 2 array
  of 25 um units. The bank inverters and the control buses lie below the cores.
- A p-tap ring on local interconnect surrounds each core (tied to the pair-source rails) and every
  device of the block (tied to the outer ground rails). The one-shot's and the bank inverters' ground
  returns run on a metal5 strap of their own, which meets the core's ground strap only at the vss
  pin. A dummy strap of the same shape lies over core B.

## Current paths

The kit rates its cuts and metals at 90 C only (sky130_fd_sc_hd__nom.tlef, the only current figures
in the PDK here, every one marked "Tj = 90oC"). We found no derating to 125 C in the PDK under
$PDK_ROOT or in SkyWater's published rules, whose maintainers state that no electromigration rules
were supplied. We therefore scale the ratings by Black's equation with a current exponent of 2 and
an activation energy of 0.9 eV, which gives a factor of 0.28 from 90 to 125 C, and ask for 1.2 times
the current on top.

| item | 90 C (tlef) | 125 C (x 0.28) |
|---|---|---|
| via2, via3 | 0.48 mA a cut | 0.134 mA a cut |
| via4 | 2.49 mA a cut | 0.70 mA a cut |
| metal3, metal4 (DC) | 6.8 mA/um | 1.90 mA/um |
| metal5 (DC) | 10.17 mA/um | 2.85 mA/um |

The currents are the design values, above every bench's figure: 4 mA a tail (40 times the 100 uA
mirror unit) and 2 mA for each pair device. The core and tuning benches read 4.7 to 5.9 mA for the whole core
(both tails and the replica) at the three corners. The coil ports carry the tank current, 16.2 mA rms
at fast (3.41 V peak-to-peak across 2.394 nH at 4.95 GHz), against which the via4 rows are rated with
the DC figure, since the kit gives none for alternating current through a cut.

`layout/cuts.py` counts the cuts in the GDS inside the window of every path (44 paths), and
tests/test_layout_currents.py fails on any path below its need. Core A, from build/layout/vco_core.gds
(core B and the lower half are the mirror image and give the same counts):

| path | current | needed | before | now |
|---|---|---|---|---|
| tail source to vdd, via2 / via3 | 4 mA | 36 | 1 / 1 | 55 / 55 |
| tail source to the metal5 strap, via4 | 4 mA | 7 | 1 | 8 |
| tail drain, via2 | 4 mA | 36 | 2 | 70 |
| PMOS sources, via2 (upper / lower) | 2 mA | 18 | 2 / 2 | 48 / 30 |
| PMOS drains, via2 / via3 | 2 mA | 18 | 2 / 2 | 33 / 44 |
| NMOS drains, via2 / via3 | 2 mA | 18 | 2 / 2 | 33 / 56 to 60 |
| NMOS sources, via2 / via3 | 2 mA | 18 | 1 / 1 | 27 / 48 |
| ground rail to the metal5 strap, via4 | 4 mA (both cores) | 7 | 1 | 8 |
| coil port lead, via4 | 16.2 mA rms | 28 | 1 | 49 |

The metal3 plates that carry these currents are 4.3 um wide in all on the tail node, 4.8 um on the
PMOS drains and 4.9 to 5.1 um on the NMOS drains and sources. No plate is 3 um wide or more, so the
plain spacing rules apply. The metal5 supply and ground straps beside the cores are 3.2 um wide and
the ground rails between the rows 2 um (2 mA of core B reaches the left strap along them).

## Port leads

The drawn lead from each pin to the outer pair drains is 78.8 um of 2 um metal5 over the 2 um metal4
bus, followed by 4.3 um of the bus alone. With the kit's sheet resistances (metal4 0.047, metal5
0.0285 ohm/sq) the two layers in parallel give 0.70 ohm and the bus alone 0.10 ohm, 0.80 ohm in all.
The 49 via4 cuts in parallel add less than 0.01 ohm. The straight-trace formula gives 0.067 nH
for 83.1 um with w + t of 5 um, less 0.014 nH of mutual inductance with the antiphase lead 42 um
away, so 0.053 nH. The earlier lead (84.5 um of the 2 um bus and one via4 at the pin) came to
2.37 ohm and about 0.064 nH, and none of it had been simulated. analog/coil.spice now carries the
0.80 ohm (with metal4's tc1 and tc2) and 0.053 nH in series at each port.

The lead inductance adds 4.4% to the high-mode inductance, and the cut arrays, plates and leads add
about 20 fF at each port, so the band would have fallen by about 3%. The coil's mean diameter was
brought from 309 to 294 um (334 um outer) and its strap from 522 to 489 um, recomputed with the same
formulas, so that the high-mode and low-mode inductances with the leads (1.174 and 1.250 nH) stand
to the new port capacitance as before. The windings' R0 follows the same Q rule (2.944 ohm), and the
coil's own capacitances are scaled by the mean diameter and the strap length.

## Port balance

The bank's bit lines, vctrl, vvar and the mode lines now run on past the upper buses to 23 um, as
they pass the lower buses, and the image of the high-mode links lies under the upper buses. That
alone left p1 4.4 fF above p3, because the tail node's riser to its capacitor ran between p1's metal3
lines. A stub of the tail node now passes p3's lines in the lower half the same way. The schematic's
PMOS mode switches have the drawn fingering, nf = 15 (w = 48 um), with eight drain and eight source
stripes and equal areas on both ports. tests/test_layout_balance.py reads the four totals from
build/layout/vco_core.spice and holds them within 1%.

## Wiring capacitance (extraction of the drawn core)

From build/layout/vco_core.spice (fingers joined, couplings below 1 fF put to ground), before this
change (CI run of 5b27334) and now:

| port | total before | total now | to ground now | to its tail node now | to the other ports now |
|---|---|---|---|---|---|
| p1 | 156.2 | 179.3 | 54.5 | 34.6 | p2 22.4, p4 20.8, p3 11.8 |
| p2 | 156.6 | 179.3 | 54.3 | 34.6 | p1 22.4, p3 20.8, p4 11.8 |
| p3 | 159.4 | 178.7 | 53.5 | 34.0 | p4 23.2, p2 20.8, p1 11.8 |
| p4 | 160.0 | 179.3 | 53.9 | 34.0 | p3 23.2, p1 20.8, p2 11.8 |

All figures are in fF. The spread over the four ports fell from 2.42% to 0.36%. Most of the added
capacitance is to ground: the ground rails and plates beside the drain plates, and the metal5 leads.
By a hand estimate (not split out of the extraction) most of the rest is the interleaved metal1 and
local-interconnect stripes of the wide devices, about 0.2 fF for each micron of width: the PMOS pair's
drains against the tail node, and each mode switch's two terminals against each other. In either mode
one of the two port-to-port couplings sits across antiphase ports and counts twice.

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
| cut arrays and metal5 leads, leads in the coil model, 334 um coil and 489 um strap (commit 6f1990e) | | | 4.467 to 4.989, 60.0 | |
| balanced crossings, rings and digital ground strap (commit b89645f) | 4.460 to 5.024, 58.4 | 4.432 to 5.022, 29.1 | 4.456 to 4.970, 58.4 | |

Each cell gives range_low to range_high in GHz and band_overlap in MHz.

- On the extraction each mode covers less (the high mode spanned 4.712 to 4.969 GHz at fast with the
  505 um strap, 5.5%), while the two modes must stay about 5% apart. The modes had come to 3.5% apart
  (1.045 on the schematic), which we put down to the tap capacitance that loads the low mode alone
  becoming a smaller share of the port's. The common-mode strap was lengthened until the modes were
  5.1% apart (4.846 and 4.610 GHz in the vco_mode bench at typical).
- The bank's four MIMs grew from 2.00 / 2.53 / 3.64 / 5.22 um to 2.28 / 2.88 / 4.15 / 5.95 um, and its
  switches by the same 30% in width, so each bit keeps its Q. That widened each band enough for the two
  modes to overlap again.
- With the leads simulated and the coil at 334 um, the core bench reads core_f_max of 5.024 / 5.022 /
  4.970 GHz at typical / slow / fast, and the vco_mode bench at typical (without its mismatch samples)
  puts the modes at 4.866 and 4.644 GHz (4.8% apart), with the other resonance at -92.7 and -92.5 dBc
  and sync within 0.13 degrees (commit b89645f, extracted layout).
- With the schematic alone the coil puts every band above 4.88 GHz, so the tuning bench on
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
- Current paths and balance: tests/test_layout_currents.py counts the cuts of every path in
  build/layout/vco_core.gds and tests/test_layout_balance.py reads the port totals from
  build/layout/vco_core.spice. Both fail when the file is missing. They read the GDS with the klayout
  Python module, which the plain `python3` that pytest runs imports here through /opt/eda (as
  layout/plot.py already does in `make layout`).
- The substrate rings and the digital ground strap are checked by DRC and LVS alone. The extraction is
  capacitance only, so the isolation they buy is not simulated.
