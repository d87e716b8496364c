# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench
(`benches/noise.py`) builds the jitter from simulated sensitivities and .noise runs at the corner. Every
figure below is such an estimate, from the schematic. None of it is a measured random jitter.

## Oscillator

One transient of the core and coil with their loads at the landing code (chosen as in the loop bench) gives
the impulse sensitivity. Twenty 10 fC kicks from p3 into p1 land 3 7/20 cycles apart, so they step through the
cycle in twentieths. All zero crossings of p1-p3 are fitted at once with a slow polynomial drift, an
alternating term for unequal edges and one step at each kick, leaving out the cycle after each kick. The phase
steps per coulomb are then fitted with a Fourier series of order four. A fit that took each gap between kicks
on its own moved the rms sensitivity by 9% with the number of cycles left out, because the oscillator is still
drifting slowly at 12 ns. On a 24-kick run at typical the joint fit held within 1% for one to four cycles left out, and gave the
same result within 0.2% from the 200-step run as from every other point of it, so the kick run uses 100 steps
a cycle.

The device noise is the differential noise current at p1-p3 from .noise, with the four ports held at eight
points of one cycle (1 H to sources, coil joined through 1 F). Each point weights the sensitivity at its
phase (white part, Hajimiri and Lee). The flicker corner of that current, scaled by the square of the
sensitivity's mean over its rms, gives the 1/f³ corner. The mean is below 1.2% of the rms at every corner, so
flicker in the cores hardly counts.

## Loop sources

| source | how it enters |
|---|---|
| reference | -150 dBc/Hz at 160 MHz, times 30² in band |
| squarer | first stage output noise over its slope at the crossing, read once a reference period |
| buffer and sampler | noise held at sp-sn in track, over the held slope from the detector sweep |
| pump | output current noise with the pulse open, times the 0.45 duty, over the detector gain |
| filter | the resistor's noise at vctrl, through Kvco |
| bias | ib_vco current noise into the cores, through the measured tail sensitivity |

Noise above 80 MHz in the sampled sources folds back flat below it. The reference, squarer, sampler and pump
pass the loop's closed-loop gain, and the oscillator, filter and bias its error gain, both from
`model/loop_design.py` with the detector gain, Kvco and filter (with the varactor load) measured at the corner.
Supply noise itself is not modelled. The ripple figure takes 20 mV peak at 1 MHz through the pushing and
through the pump's supply gain, added in magnitude.

## Results

From `signoff sim signoff/tobrin.toml noise --corner CORNER`, schematic:

| figure | typical | slow | fast |
|---|---|---|---|
| integrated jitter, 10 kHz to 20 MHz (ps rms) | 2.64 | 2.56 | 2.56 |
| oscillator (ps) | 0.08 | 0.13 | 0.07 |
| reference path (ps) | 0.40 | 0.37 | 0.44 |
| sampler and pump (ps) | 0.14 | 0.16 | 0.13 |
| filter (ps) | 0.06 | 0.06 | 0.05 |
| bias and supply (ps) | 2.60 | 2.52 | 2.52 |
| free-running oscillator at 1 MHz (dBc/Hz) | -115.8 | -114.6 | -115.9 |
| added jitter for 20 mV ripple at 1 MHz (ps rms) | 51.6 | 90.6 | 33.0 |
| pushing (MHz/V) | -201 | -187 | -223 |
| tail sensitivity (MHz/µA) | -2.96 | -1.66 | -3.76 |
| closed-loop bandwidth in the model (MHz) | 3.22 | 1.46 | 5.25 |
| CPU of the bench (s) | 510 | 489 | 563 |

The jitter row (1.5 ps at slow) and the ripple stretch row are not met. The bias noise through the tails is
the cause of both (doc/notes/oscillator_tail_noise.md). Without it the slow corner would sum to about 0.43 ps.
The design budget had 0.73 ps for the oscillator, 0.25 for the reference path, 0.2 for the sampler and pump,
0.15 for the filter and 0.2 for bias and supply, 0.84 ps in all. The oscillator comes out well under its
share, the reference path above it, and the bias far above it. The crystal's floor alone gives 0.07 to
0.12 ps, so most of the reference path is the squarer's first stage, whose noise at its output rises steeply
below 1 MHz and lands inside the loop bandwidth.

The pushing and tail figures come from 1 ns frequency windows, 2 ns after the supply step and 6 ns after the
tail step. An earlier run with 1.5 ns windows and 4 ns after the supply step read them 4% and 8 to 11% apart,
so they hold to about 10%.

The bench takes 8.1 to 9.4 CPU minutes a corner, above the 8 it should. About 6 of them are the loop bench's
band choice, varactor load and detector sweep, which the noise bench calls for its gains (the sweep alone is
almost 4). The kick run, with the supply and tail steps after the kicks, takes about 2.5 minutes and the
.noise decks about 10 s.

## Limits of the estimate

- The core noise is referred as one differential current at p1-p3 at the carrier. Core B's sources reach it
  through the coil, and the sign of the low-frequency noise steered through the tails is not kept, which is
  why the flicker part uses the sensitivity's mean alone.
- Only the squarer's first stage counts. The later stages switch faster and add less.
- The pump's flicker is gated by the pulse as if it were white.
- The supply's own noise spectrum is not known, so only the ripple figure covers the supply.
