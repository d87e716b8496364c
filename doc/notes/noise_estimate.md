# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench
(`benches/noise.py`) builds the jitter from simulated sensitivities and .noise runs at the corner. Every
figure below is such an estimate, from the schematic. None of it is a measured random jitter.

## Oscillator

The landing code, its vctrl and Kvco there come from the model bench's tuning fit at the corner (the code
that lands nearest vcm at 4.8 GHz, with Kvco read on the settled varactor bias), and the detector gain from the
model bench's run of the detector blocks alone. One transient of the core and coil with their loads at that
code and vctrl then gives the impulse sensitivity. Twelve 10 fC kicks from p3 into p1 land 2 5/12 cycles
apart from 2.8 ns on, so they step through the cycle in twelfths. All zero crossings of p1-p3 are fitted at
once with a slow polynomial drift, an alternating term for unequal edges and one step at each kick, leaving
out the cycle after each kick. The phase steps per coulomb are then fitted with a Fourier series of order
four. A fit that took each gap between kicks on its own moved the rms sensitivity by 9% with the number of
cycles left out, because the oscillator is still drifting slowly after its start. On a 24-kick run at typical
the joint fit held within 1% for one to four cycles left out. The kick run takes 50 steps a cycle, and the
oscillator part at typical (0.08 ps) is what the earlier 100-step runs gave.

The device noise is the differential noise current at p1-p3 from .noise, with the four ports held at eight
points of one cycle (1 H to sources, coil joined through 1 F). Each point weights the sensitivity at its
phase (white part, Hajimiri and Lee). The flicker corner of that current, scaled by the square of the
sensitivity's mean over its rms, gives the 1/f³ corner. The mean is below 8% of the rms at every corner, so
flicker in the cores hardly counts.

## Loop sources

| source | how it enters |
|---|---|
| reference | -150 dBc/Hz at 160 MHz, times 30² in band |
| squarer | first stage output noise over its slope at the crossing, read once a reference period |
| buffer and sampler | noise held at sp-sn in track, over the held slope from the detector run |
| pump | output current noise with the pulse open, times the 0.45 duty, over the detector gain |
| filter | the resistor's noise at vctrl, through Kvco |
| bias | .noise of the cores' own bias network, fed by the bias cell, as frequency noise through the tails' gate and vvar |

Noise above 80 MHz in the sampled sources folds back flat below it. The reference, squarer, sampler and pump
pass the loop's closed-loop gain, and the oscillator, filter and bias its error gain, both from
`model/loop_design.py` with the detector gain, Kvco and filter (with the varactor load) measured at the corner.
Supply noise itself is not modelled. The ripple figure takes 20 mV peak at 1 MHz through the pushing and
through the pump's supply gain, added in magnitude.

## Bias noise

The bias noise reaches the frequency on two paths: the tails' gate (gtail) and the varactor bias vvar. Two
short starts of the kick run's deck, one with the tails' gate 5 mV up and one with the supply 50 mV up, are
read against the kick run over 1 to 2 ns. In both, vvar is held by a source at the kick run's operating
point and the gate is held from vdd, so the tail sensitivity (MHz per mV on the gate) and the pushing are
read with vvar held. The varactors see vvar - vctrl, so vvar moves the frequency by -Kvco.

A .noise run of the bias cell into the cores, with the ports held at the same eight points of the cycle as
the core noise and vctrl held, then gives the frequency noise as the output of a noiseless observer,
K_gate·v(gate) - Kvco·v(vvar). The two paths are therefore added with their correlation, and the noise passes
whatever network the netlist puts between the bias cell and those two nodes. The bench finds the gate node as
the gate of the tail devices (xmtail*) and vvar as the node that biases every varactor gate through a
resistor, both read from vco_core in the netlist, and it stops if either is not found. The same .noise run
gives the two paths apart at the first point, and an AC run gives the DC transfer from the mirror input
current to the gate and to vvar, which turns the sensitivities into MHz per µA. The supply pushing is read with
vvar held, and vvar's own supply gain at 1 MHz (from the same network) times -Kvco is added to it.

The bias noise came out the same at all eight points of the cycle in these runs. The core's instance is
written from its port list in the netlist, so a new port on vco_core (a vvar pin, say) stops the bench with
the port's name until the bench drives it.

## Results

From `python3 benches/noise.py` with signoff's environment for each corner (as `signoff sim
signoff/tobrin.toml noise --corner CORNER` sets it), schematic, estimate:

| figure | typical | slow | fast |
|---|---|---|---|
| integrated jitter, 10 kHz to 20 MHz (ps rms) | 3.13 | 2.44 | 3.34 |
| oscillator (ps) | 0.08 | 0.10 | 0.07 |
| reference path (ps) | 0.41 | 0.40 | 0.43 |
| sampler and pump (ps) | 0.16 | 0.19 | 0.12 |
| filter (ps) | 0.06 | 0.07 | 0.05 |
| bias (ps) | 3.10 | 2.40 | 3.30 |
| bias through the tails' gate alone (ps) | 2.60 | 1.87 | 2.88 |
| bias through vvar alone (ps) | 0.51 | 0.53 | 0.42 |
| free-running oscillator at 1 MHz (dBc/Hz) | -115.5 | -114.3 | -116.4 |
| added jitter for 20 mV ripple at 1 MHz (ps rms) | 33.6 | 49.6 | 24.8 |
| pushing, with vvar held (MHz/V) | -161, -137 | -184, -161 | -139, -115 |
| tail sensitivity with vvar held (MHz/µA) | -3.18 | -1.91 | -3.79 |
| vvar path (MHz/µA) | -0.62 | -0.54 | -0.56 |
| code, Kvco there (MHz/V) | 1, 146 | 1, 116 | 29, 156 |
| closed-loop bandwidth in the model (MHz) | 3.94 | 3.09 | 4.47 |
| CPU of the bench (s) | 144 | 126 | 208 |

The bias line sets the jitter at every corner, and the jitter row (1.5 ps) is not met. The two bias paths add
in phase (2.60 + 0.51 = 3.10 ps at typical), because a bias current that rises raises both the tail current
and vvar, and both lower the frequency. vvar carries a sixth to a fifth of the sensitivity, less than the
design review's estimate of a quarter to a third, because the replica moves vvar by 4.2 mV per µA at
typical rather than about 6.

The figures moved from the earlier bench (2.62, 2.37 and 2.55 ps in the CI run of commit 2baf0a8) for three
reasons: the code is the one that lands nearest vcm on the settled curve (code 1 in the low mode at typical
and slow in place of codes 29 and 27), Kvco and the loop bandwidth are read on the settled varactor bias, and the tail
sensitivity is now read on the gate with vvar held where the earlier bench stepped the mirror input and read
the frequency 6 ns later. The pushing reads -161 MHz/V at typical against the earlier -201 (-184 against -187
at slow). The earlier bench read it 2 ns after a supply step with vvar free, and this one holds vvar and adds
vvar's path from its 1 MHz transfer. We have not separated the causes of the difference at typical.

The bench takes 2.1 to 3.5 CPU minutes a corner (126, 144 and 208 s at slow, typical and fast), above its
share of 3 minutes at fast: about 60 to 85 s for the model bench's oscillator decks (at fast one start runs
again at 3.9 ps), 26 to 31 s for the detector, 40 to 70 s for the kick run and 10 to 25 s for the .noise decks.
The figures were measured while four to six other simulations shared the machine.

## On the filtered tail gate

The core with the filtered tail gate raised two problems in this bench, both in operating points. The kick deck
(the model bench's oscillator deck) and the bias and core .noise decks solved their operating points by direct
Newton, and its first iteration overflowed cap_var_lvt (`out of range for cosh`), which failed the run. These
decks now start with gmin stepping (`.options noopiter`), as the oscillator benches do. At fast the bias and
core decks then still print the same overflow on trials inside the dynamic gmin stepping of every operating
point, and each stepping completes. The bench keeps such a .noise or .ac deck when every error line in its log
is a cosh overflow between the start of a gmin stepping and its completion and the run ended normally. An
overflow anywhere else, or any other error, still fails the run.

Noise bench (`signoff sim signoff/tobrin.toml noise --corner CORNER`) with the pump's degeneration unit at
84 µm, schematic, estimate from simulated sensitivities and device noise. The typical run at 46 µm (commit
cfceed8) gave 0.494 ps with a 4.99 MHz model bandwidth.

| figure | typical | slow | fast |
|---|---|---|---|
| integrated jitter, 10 kHz to 20 MHz (ps rms), at most 1.5 | 0.511 | 0.548 | 0.547 |
| oscillator (ps) | 0.081 | 0.128 | 0.066 |
| reference path (ps) | 0.409 | 0.382 | 0.439 |
| sampler and pump (ps) | 0.149 | 0.202 | 0.128 |
| filter (ps) | 0.060 | 0.074 | 0.055 |
| bias (ps) | 0.248 | 0.302 | 0.287 |
| bias through the tails' gate alone (ps) | 0.186 | 0.223 | 0.232 |
| bias through vvar alone (ps) | 0.076 | 0.093 | 0.070 |
| free-running oscillator at 1 MHz (dBc/Hz) | -114.7 | -112.6 | -115.0 |
| added jitter for 20 mV ripple at 1 MHz (ps rms), at most 0.5 | 78.2 | 106.2 | 59.3 |
| pushing, with vvar held (MHz/V) | -399, -387 | -324, -310 | -435, -421 |
| tail sensitivity with vvar held (MHz/µA) | -1.90 | -1.42 | -2.95 |
| code, Kvco there (MHz/V) | 25, 140 | 0, 109 | 20, 183 |
| detector gain (µA/ps) | 0.0357 | 0.0233 | 0.0443 |
| closed-loop bandwidth in the model (MHz) | 4.09 | 2.41 | 5.61 |
| CPU of the bench (s), share 180 | 254 | 221 | 271 |

The jitter row is met at every corner, and the reference path now sets the jitter. The ripple row still misses
by two orders of magnitude. The bench is above its CPU share at every corner, measured while five to eight
other simulations shared the machine.

## Settled pushing and tail sensitivity

The earlier bench stepped the supply and then the tails' gate inside the kick run and read each step 2 to 3 ns
after it. Neither reading had settled. After either step the varactor gates follow the ports' common mode
through their 13 kΩ and return to vvar with 4 to 6 ns, so the frequency keeps moving for several
nanoseconds. In a kick run with 10 ns dwells at slow, gate step first, the gate step's frequency change fell
from 1.47 MHz over 1-2 ns to 1.17 MHz over 8-9 ns, and the supply step's went from -15.0 to -14.0 MHz. The
gate step also came 3 ns after the supply step, while the frequency was still returning from it, so the
earlier tail sensitivity held part of the supply step's tail.

The gate step and the supply step now each get a start of their own (the note's section Bias noise). A start
begins at its own operating point, where every slow node sits where it settles, and the three starts are read
over the same nanosecond (1 to 2 ns), so the start's own drift drops out of the differences. At typical and
slow the differences stayed within about 3% for read windows from 1-2 ns to 1.8-2.8 ns. Read over 1.8-2.8 ns
with the supply 50 mV up, the settled gate sensitivity is 0.580 MHz/mV at typical and 0.273 at slow, against
0.548 and 0.278 at the corner's own supply, so the 50 mV on which the earlier bench read it is not what moved
it.

The kick run and the two starts keep ngspice's own time points in their tables, and each frequency is read
from a least-squares line through every zero crossing of its window. Over a steady stretch at typical,
successive 0.8 ns readings on the earlier, linearized table spread over 0.8 MHz, and over 0.35 MHz with
ngspice's own points and the line. A 5 mV gate step moves the frequency by 1.4 to 5 MHz.

| figure | typical, before | after | slow, before | after | fast, before | after |
|---|---|---|---|---|---|---|
| tail sensitivity on the gate, vvar held (MHz/mV) | 0.720 | 0.531 | 0.466 | 0.280 | 1.270 | 1.010 |
| tail sensitivity, vvar held (MHz/µA) | -1.98 | -1.46 | -1.49 | -0.89 | -2.95 | -2.35 |
| pushing with vvar held (MHz/V) | -388 | -365 | -305 | -276 | -420 | -374 |
| pushing (MHz/V) | -401 | -378 | -318 | -290 | -434 | -389 |

## CPU time

The bench's CPU goes to three groups of decks: the model bench's tuning fit, the loop bench's varactor and
filter decks and the model bench's detector run, which choose the band and give the loop gains (80 to 115 s
in these runs); the oscillator runs (kick run, and now the two step starts); and the .noise decks. Timed one deck at a
time from a typical run's folder, the earlier kick run took 61 s, the core deck 19.5 s and the bias deck 10 s.

We changed only the bench's own decks:

- The gate and supply steps moved out of the kick run into two 2 ns starts (see above), which replace 7 ns
  of the kick run.
- The kick run reads the ports from 2 ns, 1 ns earlier, and spaces the kicks by 2 5/12 cycles instead of
  3 5/12, so it ends at 9.2 ns instead of 19.5 ns. The sensitivity's rms moved by 2.7% with the closer
  spacing at typical (0.5% with the earlier spacing), inside the scatter between fits of the same kicks
  over slightly different spans.
- The core deck reads each point of the cycle from one linear sweep from 100 kHz to the carrier in 48 steps,
  one operating point a point instead of three. The three levels agree with the earlier runs within 0.003%,
  and the deck takes about 8 s instead of 19.5 s.
- The bias deck runs its first point last, so the two paths apart are read at the first point, as intended.
  Before, they were read at the eighth.

The band choice, detector run and .noise decks still solve the same operating points, and the model bench's
functions are called as they were. The figures that come from them (code, vctrl, Kvco, detector gain, held
slope, bandwidth, reference path, sampler and pump, filter, bias through vvar) came out unchanged.

Before and after, run at the same time at each corner on the shared machine (load average 9 to 10 from other
simulations), with `signoff sim signoff/tobrin.toml noise --corner CORNER`, the earlier bench from an export
of commit 0941a9e. Schematic, estimate from simulated sensitivities and device noise:

| figure | typical, before | after | slow, before | after | fast, before | after |
|---|---|---|---|---|---|---|
| integrated jitter (ps rms), at most 1.5 | 0.515 | 0.492 | 0.552 | 0.509 | 0.547 | 0.524 |
| oscillator (ps) | 0.080 | 0.078 | 0.125 | 0.128 | 0.067 | 0.066 |
| reference path (ps) | 0.409 | 0.409 | 0.384 | 0.384 | 0.439 | 0.439 |
| sampler and pump (ps) | 0.149 | 0.149 | 0.204 | 0.204 | 0.128 | 0.128 |
| filter (ps) | 0.060 | 0.060 | 0.076 | 0.076 | 0.055 | 0.055 |
| bias (ps) | 0.256 | 0.206 | 0.307 | 0.219 | 0.286 | 0.240 |
| bias through the tails' gate alone (ps) | 0.194 | 0.143 | 0.227 | 0.136 | 0.232 | 0.184 |
| bias through vvar alone (ps) | 0.076 | 0.076 | 0.095 | 0.095 | 0.070 | 0.070 |
| ripple jitter, 20 mV at 1 MHz (ps rms), at most 0.5 | 78.4 | 74.0 | 101.1 | 92.0 | 59.1 | 52.9 |
| free-running oscillator at 1 MHz (dBc/Hz) | -114.7 | -114.9 | -112.7 | -112.5 | -115.0 | -115.1 |
| CPU of the bench (s), share 180 | 227.9 | 198.1 | 152.6 | 134.4 | 173.3 | 144.6 |
| band choice and detector (s) | 115 | 114 | 90 | 87 | 82 | 80 |
| the bench's own decks (s) | 113 | 85 | 63 | 47 | 91 | 65 |
| oscillator runs (s) | | 63 | | 33 | | 39 |
| .noise decks (s) | | 22 | | 14 | | 26 |

The bias part moves by 16% to 29% and the ripple figure by 6% to 10%, because the tail sensitivity and the
pushing are now read settled. The jitter moves by 4% to 8% with them. Every other part stays within 2.5%.
The sensitivity's mean over its rms (2% to 8%) moves by up to a third between fits, and the oscillator part
with it by at most 2.4%, because the flicker corner it scales is small. doc/plots/phase_noise_slow.png comes
from the slow run of this table.

The bench's own decks take 25% to 30% less CPU than before. Single runs of the same bench under similar load
gave 157 and 165 s at typical, 139 s at slow and 191 s at fast, so a run moves by some tens of percent with
the load. At fast the bias and core decks take twice their typical time, because every operating point there
goes through the varactor overflows inside gmin stepping. The band choice and the detector run, which are the
model bench's and unchanged here, are now more than half of the bench, so the bench reaches about 135 s a run
only as far as those runs get shorter.

## Corner crossing

`signoff sim signoff/tobrin.toml noise --corner slow --at temp=-40` ran through in 130 s of CPU. It lands on
code 6 with 79.8 MHz/V and a detector gain of 0.0058 µA/ps, so the model's loop bandwidth is 0.54 MHz, and the
bias noise then gives 13.8 ps (12.5 through the tails' gate, 1.3 through vvar) with 83 ps for the ripple. The
detector gain there is the same low reading as the model bench's at that crossing, which the note "Loop model
at the corners" leaves open, so these figures wait on it.

## Limits of the estimate

- The core noise is referred as one differential current at p1-p3 at the carrier. Core B's sources reach it
  through the coil, and the sign of the low-frequency noise steered through the tails is not kept, which is
  why the flicker part uses the sensitivity's mean alone.
- Only the squarer's first stage counts. The later stages switch faster and add less.
- The pump's flicker is gated by the pulse as if it were white.
- The supply's own noise spectrum is not known, so only the ripple figure covers the supply.
