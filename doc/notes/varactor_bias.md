# Varactor gate bias from a cap_var_lvt replica

The varactor gates in vco_core are AC-coupled to the ports and biased from vvar, with their wells on vctrl.
The kit's cap_var_lvt moves its whole C-V curve by +0.112 V (ss, sf) and -0.112 V (ff, fs) with no temperature
or supply term, and vvar (a replica current in an xhigh_po resistor) does not follow it. The cell varactor_bias
makes vvar from cap_var_lvt itself, so the curve's centre stays at the same place against vcm at every corner.
It is built and measured on its own bench, but not yet wired into vco_core (see below).

## The servo

A bridge of four replica units (w = 8 µm, l = 0.5 µm, the core's finger) shares one gate node g, which sits at
the servo's output through 500 kΩ. Unit 1 has its well a step d above vcm, unit 3 a step d below, and the double
unit 2 sits at vcm. On each edge of the reference clock the outer wells step by d one way and the middle well by
d the other way, so each edge leaves d·(C1 + C3 − 2·C2) on g. That second difference is zero where the curve is
odd about its own centre. Because the corner parameters only slide the curve and scale it, the null slides with
the curve and does not depend on the scale (for d = 0.25 V it lies 4.8 mV below the half-capacitance point at
tt, ss and ff alike, worked out from the model's charge equation).

Two switches sample g in each half of the clock onto 200 fF, and a transconductor integrates the difference on
5 pF. A 25 kΩ and 20 pF post-filter outside the loop gives vvar. While en is low the integrator and vvar are held
at a ladder tap near the typical centre with the transconductor off, because far from the centre the bridge
gives almost no signal.

| pin | direction | use |
|---|---|---|
| clk | in | squared reference (refclk, 160 MHz) |
| en | in | bias enable; low holds the start value |
| vcm | in | vco_core's common-mode replica, the wells' reference |
| vvar | out | varactor gate bias for both cores |
| vdd, vss | | supply |

| part | size | reason |
|---|---|---|
| reference | 105 kΩ xhigh_po into a 2/2 µm diode, 10 µA | the ladder step is then a resistor ratio times vdd − vgs |
| ladder | 40 µA in 3.1 kΩ units, d ≈ 0.24 V, 0.5 pF on each level | stiff against the switched units, which load each step like 200 kΩ |
| replica | 2, 4 and 2 times the core's finger | bridge gain of about 0.2 V per volt of vvar error on the hold capacitors |
| well switches | 2/4 µm transmission gates | a well settles in about 0.3 ns of the 3.1 ns half period |
| detector | 4/2 µm NMOS pair, cascoded PMOS mirror, 24 µA | small gates against kickback, and no offset from the output's distance to the mirror diode |
| integrator | 5 pF | |
| post-filter | 25 kΩ, 20 pF | its pole at 320 kHz puts the servo's own noise far below the loop filter's at the loop bandwidth, and the 20 pF holds vvar when the cores start |

The current is about 0.1 mA from vdd.

## Servo results

From the varactor_bias bench (`benches/varactor_bias.py`), schematic, through a development configuration. The
true centre is the half-capacitance point of one cap_var_lvt unit read from a slow gate ramp at the same corner.

| corner | true centre (mV) | settled vvar − vcm (mV) | error (mV) | settling to ±2 mV after en (µs) | vvar ripple at 160 MHz (µV) | vcm ripple at 160 MHz (µV) |
|---|---|---|---|---|---|---|
| typical | 275.6 | 274.2 | -1.4 | 3.4 | 2.0 | 751 |
| slow | 387.7 | 356.8 | -30.9 | 5.8 | 1.2 | 556 |
| fast | 163.4 | 154.3 | -9.1 | 3.9 | 3.6 | 864 |

The bench now feeds the replica that makes vcm from the bias cell's ib_vco instead of an ideal 100 µA. At typical
it then gave vvar − vcm of 272.98 mV against a centre of 275.56 mV (error -2.58 mV), settling in 4.04 µs, 225 CPU s
(development configuration, schematic). The other rows were not rerun. The typical and fast rows come from 5 µs runs. At slow the 5 µs run stopped as not settled (vvar still moved by
0.95 mV in its last 0.25 µs), so the bench now runs 8 µs, and the slow row is from that run. The true centre
moves by +112 and -112 mV from typical, and the servo follows it to within 31 mV, so about three quarters of the
shift at slow and all but 9 mV at fast. At slow the transconductor's output is within about 0.1 V of its
cascoded load's limit, which we take to be the cause, but it was not checked. The bench takes 95 to 110 CPU s a
corner at 5 µs and 134 s at 8 µs, more than the minute it was meant to fit in, because the integrator sees the
post-filter's 20 pF and settles with a time constant of about 1 µs.

The vcm ripple is the ladder's switching current into vcm through its tap. It reaches the window comparator's
reference and the hold level, both far slower than 160 MHz.

The servo's own noise was not simulated. By hand, the transconductor's current noise (about 3 pA/√Hz) on 5 pF,
then the post-filter, gives about 3 nV/√Hz on vvar at 3 MHz, and the 25 kΩ resistor about 2 nV/√Hz, against
16 nV/√Hz from the loop filter's resistor on vctrl. Both act on the gates exactly as vctrl noise does.

## Coupling capacitor and varactor size in the core

The cell is not wired into vco_core or the top level yet. vco_core still carries the 0.2 pF coupling, vm = 3.8
and the resistor offset that makes vvar, and every bench runs that core. The figures below come from development
decks on a copy of vco_core that takes vvar on a pin after vcm, with 0.4 pF coupling capacitors (14.1 µm MIM),
3.6 times the varactor's largest capacitance at fast, and vm = 2.9 instead of 3.8. These decks are not kept,
because they need that pin. With vvar forced to the varactor's own centre (a source of 200 Ω and
20 pF in the deck), one deck per vctrl point from rest, bank 13 in high mode, 2 ps steps and the frequency read
over the last 2 ns of 40 ns (a development deck, schematic, typical):

| vctrl − vcm (V) | -0.544 | -0.408 | -0.272 | -0.136 | 0 | +0.136 | +0.272 |
|---|---|---|---|---|---|---|---|
| frequency (GHz) | 4.7509 | 4.7710 | 4.7913 | 4.8087 | 4.8222 | 4.8321 | 4.8387 |

The slopes between neighbouring points are 148, 150, 128, 99, 73 and 49 MHz/V. The tank does not see the
small-signal curve's centre where the model's charge equation puts it. With about 1.2 V peak to peak on the
varactor gates the large-signal tuning curve peaks about 0.41 V below vcm, that is with the gates about 0.69 V
above the wells, and at vcm the slope already falls by 30% per 136 mV. Every deck was still drifting up by 0.5 to
1.9 MHz over its last 10 ns, which moves these slopes by a few MHz/V.

We then raised vvar by 0.408 V above the centre at every corner, which at typical puts the peak on vcm (the
varactor sees only the gate-to-well voltage, so the typical row below is the points above taken 0.408 V lower).
Same deck, bank 13 at typical and fast and bank 11 at slow, Kvco from a quadratic through the three points:

| corner | vvar − vcm (V) | f at vcm (GHz) | Kvco at vcm − 137 mV | at vcm | at vcm + 135 mV | port swing (Vppd) |
|---|---|---|---|---|---|---|
| typical | 0.683 | 4.7710 | 147.0 | 148.7 | 150.4 | 2.82 |
| slow | 0.795 | 4.7628 | 144.8 | 129.3 | 114.0 | 2.63 |
| fast | 0.571 | 4.8065 | 144.4 | 175.6 | 206.4 | 2.89 |
| typical, vvar at the centre | 0.275 | 4.8222 | 112.4 | 85.8 | 59.6 | 2.92 |

Kvco in MHz/V. Before this change the project's settled fits gave 63 to 146 MHz/V at slow, 102 to 168 at
typical and 137 to 210 at fast over vcm ± 136 mV (design review, Varactor coupling), so 3.3:1 over the middle
third and the three corners, and 1.66:1 from slow to fast at vcm (loop-gain spread note, 15 ns dwell).

With the gates at the centre plus 0.408 V the middle third spans 114 to 206 MHz/V, 1.81:1, and the slope at vcm
1.36:1 from slow to fast. At vcm − 137 mV the three corners agree within 2%. The replica therefore removes the
process shift of the curve, but not the movement of the large-signal centre, which follows the swing on the
gates: at slow (the smallest swing) the curve bends down above vcm, at fast (the largest) it still rises.
The target of ±12% over the middle third is not met, and this is the largest remaining Kvco term.

The level is also about 1.5 times the 100 MHz/V aimed at, so vm must come down to about 2.0, which shrinks the
span of a band. The slope falls to about 50 MHz/V 0.6 V from the peak, so by the typical points a band covers about 100 MHz
over vcm ± 0.4 V at vm = 2.9, and scaled, about 70 MHz at vm = 2.0, short of the 80 MHz that four bands a
frequency need. Neither was run with the offset.

## What is open

- The servo tracks the half-capacitance point. The core needs its gates about 0.41 V above that, which the
  servo can give by taking its wells 0.41 V above vcm on the ladder. vvar then reaches 1.56 V at slow, and the
  transconductor's cascoded load stops about 0.5 V below vdd, so its output stage must change first.
- The offset that centres the large-signal curve moves with the swing. Units at staggered gate biases (two or
  three parts of the varactor, each from its own ladder tap) would flatten the sum over the middle third plus
  this movement, and a swing held by the tail's regulation would shrink it. Neither was tried.
- vm, the band span and the range with the new coupling are not measured. A development deck ran the
  tuning bench's decks with the servo started at its own settled value. At slow its servo run gave vvar =
  vcm + 356.8 mV (1.1163 V), and the high-mode deck at vcm + 0.4 V then stopped, at 4 ps on the varactor
  model's cosh overflow and at 2 ps with `Timestep too small` at 7.25 ns, so no range figure exists.
- The servo's error is a few tens of mV and larger at slow. Mismatch was not simulated; the detector's input
  offset appears about five times larger on vvar, so a chopped detector is the next step.
- The cores' gates take charge from vvar as they start, and the servo restores it over about a µs. This was
  estimated, not simulated.

## Runs

Every run is `signoff sim CONFIG BENCH --corner CORNER` from the worktree root with `PYTHONPATH` set to it,
where CONFIG is a development configuration (the project's configuration plus these benches), one ngspice at a
time. CPU is the user time of the bench's simulations.

| run | what it runs | corners | CPU (s) |
|---|---|---|---|
| varactor_bias | `benches/varactor_bias.py`, final cell, 5 µs | typical, fast | 109, 94 |
| varactor_bias | the same, 5 µs, stopped as not settled | slow | 95 |
| varactor_bias | the same, 8 µs | slow | 134 |
| kvco | development deck, vvar at the centre, 7 points | typical | 562, 248 |
| kvco | the same, vvar at the centre + 0.408 V, 3 points | slow, fast | 313, 329 |

Earlier versions of the servo cell and the decks that stopped are described in the note on the problems met.
