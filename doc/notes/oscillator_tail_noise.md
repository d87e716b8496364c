# Bias noise through the oscillator tails

The first runs of the noise bench miss the jitter row at typical and slow, and the bias noise alone is
2.8 ps of the 2.84 and 2.86 ps. The oscillator's own device noise gives only 0.08 to 0.13 ps after the loop.

## Cause

The cores' frequency moves strongly with their tail current and with the supply. Both were measured on the
oscillator with its loads at the landing code, with vctrl held against ground as the loop filter holds it:

| corner | tail sensitivity | pushing |
|---|---|---|
| typical | -3.19 MHz per µA into ib_vco | -194 MHz/V |
| slow | -1.86 MHz per µA | -182 MHz/V |

A 5 µA step on the 100 µA mirror input (5% more tail current) moves the carrier by about 15 MHz, while the
port common mode rises by only 10 mV, which the varactors turn into about 1 MHz. Most of the shift comes
from the larger swing on the varactors and the pair's junctions (AM to FM).

The tail mirror gate (gtail in vco_core) carries the bias cell's output noise straight to both tails with no
filtering. The .noise run of the bias cell into the cores gives 3.2e-11 A/√Hz at 1 MHz and 1.9e-10 A/√Hz at
10 kHz (typical). With the tail sensitivity that is about -83 dBc/Hz at 1 MHz free-running, some 30 dB above
the cores' own noise (-115.8 dBc/Hz). The loop removes only what lies well inside its bandwidth (3.2 MHz at
typical, 1.5 MHz at slow).

The same sensitivity sets the supply ripple figure: 20 mV at 1 MHz gives 50 ps rms at typical and 88 ps at
slow, against the 0.5 ps stretch row.

## Fix

Not applied yet, because vco_core is outside this work. Two changes are needed in the core:

- a low-pass on gtail (a kit poly resistor in series from the mirror diode and a MIM capacitor to vdd), with
  its corner well below the loop bandwidth. A calculation on the slow run's bias noise and loop gains, with a
  single pole on that noise, gives 2.3 ps for a 1 MHz corner, 0.62 ps for 100 kHz and 0.08 ps for 10 kHz.
  The enable settling (about 5 ns now) then grows to several microseconds, beyond the 1 µs oscillator step of
  the start-up sequence, so the resistor needs a switch that bypasses it while the cores start.
- a tail that follows the supply less, for example a longer tail device or a cascode, so that pushing falls
  by at least two orders of magnitude for the ripple row.

The noise bench reruns both figures at every corner once the core changes.

## Runs

`signoff sim signoff/tobrin.toml noise --corner typical` and `--corner slow`, schematic, on the netlists of
this branch.
