# Bias noise through the oscillator tails

The noise bench misses the jitter row at every corner, and the bias noise alone is 2.5 to 2.6 ps of the 2.56
to 2.64 ps. The oscillator's own device noise gives only 0.07 to 0.13 ps after the loop.

## Cause

The cores' frequency moves strongly with their tail current and with the supply. Both were measured on the
oscillator with its loads at the landing code, with vctrl held against ground as the loop filter holds it:

| corner | tail sensitivity | pushing |
|---|---|---|
| typical | -2.96 MHz per µA into ib_vco | -201 MHz/V |
| slow | -1.66 MHz per µA | -187 MHz/V |
| fast | -3.76 MHz per µA | -223 MHz/V |

A 5 µA step on the 100 µA mirror input (5% more tail current) moves the carrier by about 15 MHz at typical,
while the port common mode rises by only 10 mV, which the varactors turn into about 1 MHz. The rest is
expected to come from the larger swing on the varactors and the pair's junctions (AM to FM), which was not
separated.

The tail mirror gate (gtail in vco_core) carries the bias cell's output noise straight to both tails with no
filtering. The .noise run of the bias cell into the cores gives 3.2e-11 A/√Hz at 1 MHz and 1.9e-10 A/√Hz at
10 kHz (typical). With the tail sensitivity that is about -84 dBc/Hz at 1 MHz free-running, some 30 dB above
the cores' own noise (-115.8 dBc/Hz). The loop removes only what lies well inside its bandwidth (3.2 MHz at
typical, 1.5 MHz at slow).

The supply pushing sets the ripple figure: 20 mV at 1 MHz gives 52 ps rms at typical, 91 ps at slow and
33 ps at fast, against the 0.5 ps stretch row.

## Fix

Not applied yet. Two changes are needed in vco_core:

- a low-pass on gtail (a kit poly resistor in series from the mirror diode and a MIM capacitor to vdd), with
  its corner well below the loop bandwidth. A calculation on the slow run's bias noise and loop gains, with a
  single pole on that noise, gives 2.0 ps for a 1 MHz corner, 0.55 ps for 100 kHz and 0.07 ps for 10 kHz.
  The enable settling (about 5 ns now) then grows to several microseconds, beyond the 1 µs oscillator step of
  the start-up sequence, so the resistor needs a switch that bypasses it while the cores start.
- a tail that follows the supply less, for example a longer tail device or a cascode, so that pushing falls
  by at least two orders of magnitude for the ripple row.

The noise bench reruns both figures at every corner once the core changes. It propagates the bias noise by
.noise through whatever network the netlist has between the bias cell, the tails' gate and vvar, so a filter
on the gate or a new varactor bias cell shows in the figures without a change to the bench.

## Tail and varactor-bias paths apart

The noise bench now reads the tail sensitivity with vvar held and adds the vvar path through -Kvco, both from
the same .noise run (the note "Jitter estimate", section Bias noise). Per µA more into the mirror input, at the
landing code that the settled tuning fit picks:

| corner | code | tails' gate, vvar held | vvar path | bias jitter (ps) | through the gate alone | through vvar alone |
|---|---|---|---|---|---|---|
| typical | 1 | -3.18 MHz/µA | -0.62 MHz/µA | 3.10 | 2.60 | 0.51 |
| slow | 1 | -1.91 MHz/µA | -0.54 MHz/µA | 2.40 | 1.87 | 0.53 |
| fast | 29 | -3.79 MHz/µA | -0.56 MHz/µA | 3.30 | 2.88 | 0.42 |

The two paths add in phase. A filter on gtail alone would leave the vvar share, 0.4 to 0.5 ps, which
is already more than the 0.2 ps that the budget gives bias and supply together. vvar, or the replica that
makes it, needs the same filter.

## Runs

`signoff sim signoff/tobrin.toml noise --corner typical`, `--corner slow` and `--corner fast`, schematic.
The filter calculation reuses the slow run's bias noise and loop gains in Python and is not a simulation. The
separated paths come from `python3 benches/noise.py` with signoff's environment for each corner, schematic.
