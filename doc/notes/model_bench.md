# Loop model at the corners

The model bench (`benches/model.py`) measures the blocks at its corner, fits the real-number model's
parameters and works out the loop rows from them. Every run is schematic and uses the committed netlists.

| parameter | run that gives it |
|---|---|
| a, b, d, e, high mode | one deck that starts the oscillator with its loads afresh at each point: codes 0 and 15 at vcm for 2.7 ns, code 8 at vcm - 0.13, vcm and vcm + 0.13 V for 3.0 ns each |
| a, b, low mode; d, e scaled | the same deck in the low mode with codes 0 and 15 at vcm |
| highest frequency | a start at code 0 and vcm + 0.4 V for 2.7 ns at a 3.9 ps step, last in the high-mode deck |
| vcm | the replica's common mode in every start |
| win_low, win_high | DC sweep of vctrl_window with vcm through 2 kOhm |
| fll_i | DC run of fll_pump held up and held down from the bias block, with the top level's pump parameters |
| det_gain | the detector blocks alone (below) at the 4.8 GHz code that lands nearest vcm, the charge slope at its stable zero |
| filter_r, filter_c1, filter_c2 | AC run of loop_filter at the corner (the loop bench's), C2 with the running varactors' load at each case's code and vctrl (below) |
| fll_narrow, fll_wide | fll_pfd with its pump on the bias cell, three divider edges outside each window edge (below) |
| hold_tau | transient of loop_filter from 0.3 V below vcm with hold asserted, vcm through 2 kOhm |
| div_free | the divider chain with its ports held at their common mode, over 2 ns (below) |
| osc_dead | 0 when the port amplitude at code 8 and vcm exceeds 0.2 V |
| vdd | the corner's supply, where the model clamps vctrl |

The bandwidth and phase margin come from `model/loop_design.py` with the half-period sampling delay. The detector
gain is turned into pump current per radian of oscillator phase, which holds at both rates, and the pump code
is the GAIN register's reset value (code 2, ratio 1.0). Lock and relock come from the lock testbench with the
fitted parameters.

## Oscillator points

Each point starts from its own operating point, which puts the varactor gates and the bank switch nodes on
their bias. A point read a few ns after a vctrl or bank step inside one run is not settled, because both
recover through tens of kΩ. The note "Kvco read on the settled varactor bias" gives the check against long
runs and what the new reading changes. The frequency is read over the last 0.9 ns of each start, 1.8 to
2.7 ns at a bank point and 2.1 to 3.0 ns at a vctrl point (below).

A start with the tails on sometimes stops ngspice on the varactor model's cosh overflow on a Newton trial.
Each start's operating point begins from the end of the start before it, so whether a start stops depends on
its place in the deck. The starts that stopped run again in a second deck at 3.9 ps, and then from rest with
the tails enabled at 0.3 ns. The top start (code 0, vcm + 0.4 V) is the fragile one. At 4.17 ps it stopped
at typical in its place after the vctrl starts, at fast when it followed code 0 or code 15, and at typical
and fast as the first start. At 3.9 ps it ran in its place at all three corners and read the same frequency
(5.0243 GHz at typical either way), so it runs at 3.9 ps from the start and no corner needs a second deck.

### Reading time of the vctrl points

A start from rest at code 8 grows to full swing within 1 ns and its frequency then settles within about
2 ns. We ran the three vctrl points for 9 ns at typical and 4.2 ns at fast and read 0.9 ns windows ending
at 2.7 to 9.0 ns. Frequencies against the window over 3.3 to 4.2 ns (MHz):

| corner, point | 1.8 to 2.7 ns | 2.1 to 3.0 ns | 2.4 to 3.3 ns | 8.1 to 9.0 ns |
|---|---|---|---|---|
| typical, vcm - 0.13 V | +0.69 | +0.26 | +0.24 | -0.89 |
| typical, vcm | +1.23 | +0.20 | +0.22 | -1.33 |
| typical, vcm + 0.13 V | +0.30 | +0.05 | -0.03 | -1.36 |
| fast, vcm - 0.13 V | -0.09 | +0.21 | +0.40 | |
| fast, vcm | +0.48 | +0.29 | +0.48 | |
| fast, vcm + 0.13 V | +0.88 | +0.63 | +0.02 | |

From 3 ns on the three points move together, so the two Kvco halves read over 2.1 to 3.0 ns lie within
0.9% of the 3.3 to 4.2 ns reading at typical (20.41 and 15.85 MHz against 20.47 and 16.00 MHz). At fast the
windows scatter by a few tenths of a MHz about the settled value wherever they end, which moves the upper
half by up to 2.5% from one window to the next, and the 3 ns reading lies inside that scatter. The slow drift
of all three points by about -1 MHz up to 9 ns is common to them and was there before.

The bank line (a, b) and the vctrl parabola (d, e) are fitted apart, because the bank steps are not exactly
binary and a joint fit lets the bank misfit bend the parabola. The low mode's d and e are the high mode's
scaled by the ratio of the two bank slopes b, because the bank and the varactors load the same ports through
the same coil and both scale with the mode's inductance. That saves three starts a corner. It was not checked
against a low-mode vctrl run.

## Detector

The detector gain comes from the detector blocks alone, wired as in tobrin_loop and fed from the bias cell:
ref_squarer from the 0.4 V reference sine through 50 Ω, ss_buffer from a sine of the port amplitude through
100 Ω a side, ss_sampler, ss_pulser and ss_pump into a held vctrl. The reference clock carries the tspc_div2 of
ctrl_clk with its logic load, an inverter load for the helper PFD's input, and the second sampler's clock
inputs. Two runs use this deck.

- The first finds the lock point. The sine runs at 30·f_ref + f_ref/8, so eight cycles after one for settling
  step the sampling phase once round the oscillator cycle. Sine fits of the held voltage and of the charge per
  cycle give the held zero on the stable side, the held slope and the charge's own zero. It takes 25 steps an
  oscillator cycle and KLU.
- The second gives the gain. The sine runs at 30·f_ref + f_ref/120, so the phase steps 3° a cycle, and the
  middle of its 14 read cycles samples at the first run's charge zero. It reads from the sixth cycle, at 50
  steps an oscillator cycle. A cubic through the points within 6 ps of the stable zero, with an offset for
  alternate reference cycles (ctrl_clk's divider loads alternate reference edges differently), gives the
  slope there.

The charge per cycle is steep only within about 6 ps of its zero, because ss_buffer limits, so a harmonic fit
to eight phases read the gain 9 to 23% low over the corners. doc/notes/loop_margin_measurement.md gives the
checks of the step and the settling.

## Running varactor load

The load on vctrl is that of the running cores. One deck takes an operating point of the enabled cores with
an AC point on vctrl at each case's code and vctrl, which gives the load without swing and each varactor
gate's bias. Each varactor's C-V curve comes from a gate ramp at the corner. The oscillator starts save the
swing across each varactor, between its gate and the kit model's inner node p2, and for each case the nearest
start of its mode gives that swing. The varactor's capacitance at its bias is replaced by its mean over the
swing, less the charge that the swing's growth with vctrl takes back (its growth over the three code-8 starts
of the high mode, used for both modes). At rest, with vvar off, the load read 0.22 pF. Running, it reads 0.39
to 0.56 pF over the corners.

## Cases

At each rate every code whose landing vctrl lies inside the window is a case, and the rows take the worst. The
lowest and highest of these codes are printed too. They are not enough on their own. When both modes hold the
target, the lowest code lands low in the low mode and the highest high in the high mode, while the codes
between them land near the window's other edges.

## Divider margin

The chain's highest dividing frequency is found by bisection above the highest frequency, to 1% of it, with
div2_cml biased from the bias cell as the top level wires it (doc/notes/divider_highest_frequency.md). The
margin is that frequency over the highest frequency, less one. The same code runs in the divider bench.

## Corner constants of the lock run

The lock testbench takes the helper windows, the hold time constant, the dead-oscillator figures and the
supply from runs at the corner, where it took design values and typical defaults before.

The helper windows are read with the fll bench's measurement code (`tobrin_meas/fll.py`) from a shorter run
of fll_pfd, with the helper pump on the bias cell and the logic's inputs on its outputs. Instead of sweeping
the divider edge by 150 ps a cycle through both windows (320 ns at a 20 ps step, 37 CPU seconds at
typical), the run places three divider edges beyond each window edge, 200 ps apart, after an edge inside
the window (15 cycles at a 50 ps step, about 6 CPU seconds). The edges sit where the window edges of every
corner and crossing give pulses of 0.15 to 2.5 ns. Pulses below about 150 ps come out shortened by the
output gates, so the fit takes 0.15 to 2.5 ns instead of the fll bench's 60 to 600 ps. The late edges come
first, because an early edge must not follow a late one (the fll note's sweep order), and an edge inside
the wide window separates its late and early edges, because the measurement counts half a period either
side of each divider edge and would take the tail of a 1.2 ns late pulse. The model's window is symmetric,
so each half width is the nearer side from the narrow window's centre, as the fll bench reports it.

The pulse width grows slightly less than the offset far from the edge, so the short run reads the windows
a little narrower than the fll bench's sweep (half widths in ns):

| corner | narrow, short run | narrow, fll bench | wide, short run | wide, fll bench |
|---|---|---|---|---|
| typical | 0.376 | 0.377 | 0.948 | 0.977 |
| slow | 0.423 | 0.462 | 1.196 | 1.262 |

The fll bench's figures at typical come from its fll_pfd deck run by hand with this run's netlist, and at slow
from `signoff sim signoff/tobrin.toml fll --corner slow` of commit 1b7f106. Without the pump on the PFD
outputs the windows read about 2% narrower at typical, so the pump and its bias cell stay in the deck.

The hold time constant is a straight-line fit of log|vctrl - final| while vctrl closes from 50% to 5% of
its start distance. The model's default was 110 ns, and the cell gives 18.8, 28.3 and 12.1 ns at typical,
slow and fast, because the follower that drives both filter nodes settles much faster than that default.

With the oscillator dead, div2_cml free-runs as a two-latch ring, and cml2cmos shows no edge, so the
chain's output stays still and div_free reads 0 at every corner, as the divider bench found. The ring's
frequency (7.01, 5.62 and 8.75 GHz at typical, slow and fast) starts the divider bisection.

None of these changes moves lock or relock. At typical both runs give 54.14 and 54.50 µs, and a hand run of
the lock testbench with the slow run's fitted parameters gives 54.10 and 65.80 µs with the corner's
constants and with the former defaults, one at a time or all together. The lock time is set by the
sequencer's own windows, not by the helper's window or the hold. The lock testbench also prints the band
of its first lock at rate 1 (lock_mode, lock_bank), which the spur bench uses.

## Results

From `signoff sim signoff/tobrin.toml model --corner CORNER` of commit 2f95311 (runs model_typ6,
model_slow6 and model_fast6), extracted core, model fitted to schematic runs of the blocks:

| figure | typical | slow | fast |
|---|---|---|---|
| bandwidth, worst (MHz) | 4.12 | 1.39 | 4.72 |
| bandwidth over the cases (MHz) | 3.31 to 4.12 | 1.39 to 2.17 | 3.61 to 4.72 |
| phase margin, least (deg) | 58.5 | 60.8 | 58.9 |
| lock, relock (µs) | 54.1, 54.5 | 54.1, 65.8 | 54.1, 53.3 |
| band of the first lock at 4.8 GHz | high, bank 9 | high, bank 8 | high, bank 6 |
| highest frequency (GHz) | 5.006 | 5.010 | 4.947 |
| highest dividing frequency (GHz) | 8.553 | 6.734 | 11.595 |
| divider margin (%) | 70.9 | 34.4 | 134.4 |
| helper half widths (ns) | 0.376, 0.948 | 0.423, 1.196 | 0.282, 0.677 |
| hold time constant (ns) | 18.8 | 28.3 | 12.1 |
| supply (V) | 1.80 | 1.71 | 1.89 |
| CPU (s) | 61 | 68 | 72 |

The older results below are kept for the history of the bench.

From `signoff sim signoff/tobrin.toml model --corner CORNER` of commit 6d352c9 on the core with the filtered
tail gate and the pump's degeneration unit at 84 µm, fitted to schematic runs of the blocks, model:

| figure | typical | slow | fast |
|---|---|---|---|
| bandwidth, worst (MHz) | 5.03 | 1.74 | 6.50 |
| bandwidth over the cases (MHz) | 3.25 to 5.03 | 1.74 to 2.48 | 4.59 to 6.50 |
| phase margin, least (deg) | 57.6 | 61.9 | 57.3 |
| lock, relock (µs) | 54.1, 54.5 | 54.1, 53.3 | 54.1, 53.3 |
| highest frequency (GHz) | 5.024 | 5.059 | 4.923 |
| divider margin (%) | 50 or more | 20 or more | 50 or more |
| detector gain (µA/ps) | 0.0354 | 0.0232 | 0.0446 |
| Kvco over the cases (MHz/V) | 114 to 174 | 80 to 112 | 150 to 209 |
| codes at 4.8 GHz, 4.6875 GHz | 24, 25 and 3, 4, 30, 31 | 0, 26 and 5, 31 | 19, 20, 21 and 26, 27, 28 |
| filter R, C1, C2 (kΩ, pF, pF) | 16.3, 24.0, 1.27 | 19.5, 27.0, 1.44 | 13.6, 21.2, 1.11 |
| window thresholds (mV) | -134.8, +135.2 | -128.9, +127.1 | -142.8, +141.8 |
| helper pump current (µA) | 99.0 | 91.7 | 110.3 |
| CPU (s), two runs | 84, 124 | 96, 129 | 98 |

The phase margin row passes at every corner, and the bandwidth row misses at every corner. The settled Kvco
is steep below vcm (174 MHz/V at typical and 209 at fast for codes landing about 130 mV below it) and flat
above it (80 MHz/V at slow), so the cases alone span 1.5:1 in bandwidth at typical, 1.4:1 at slow and 1.4:1
at fast, before the corner spread. The note on the re-centred pump gain gives the figures with the former unit
of 46 µm. The earlier bench, on the previous core, read Kvco before the varactor bias settled and gave 3.56,
1.96 and 4.61 MHz with 57.2, 60.0 and 56.1° (CI run of commit 2baf0a8). The design review's varactor coupling
finding describes the same curve.

With the halved filter resistor of the planted fault (`tests/faults/halved_filter_resistor.patch` applied to
a copy of commit 6d352c9), the least phase margin is 50.5, 45.9 and 50.3° at typical, slow and fast, so the
phase margin row fails at all three corners. The worst bandwidths are then 1.87, 1.11 and 2.59 MHz, and the
runs took 97, 88 and 86 s of CPU.

### Against the bench before the CPU cuts

The same bench at commit 0941a9e, run here the same way, against commit 6d352c9:

| figure | typical, before | after | slow, before | after | fast, before | after |
|---|---|---|---|---|---|---|
| bandwidth, worst (MHz) | 5.06 | 5.03 | 1.78 | 1.74 | 6.36 | 6.50 |
| bandwidth, least (MHz) | 3.31 | 3.25 | 1.78 | 1.74 | 4.48 | 4.59 |
| phase margin, least (deg) | 57.6 | 57.6 | 61.9 | 61.9 | 57.6 | 57.3 |
| lock, relock (µs) | 54.1, 54.5 | 54.1, 54.5 | 54.1, 53.3 | 54.1, 53.3 | 54.1, 53.3 | 54.1, 53.3 |
| divider margin (%) | 50 | 50 | 20 | 20 | 50 | 50 |
| detector gain (µA/ps) | 0.0356 | 0.0354 | 0.0232 | 0.0232 | 0.0441 | 0.0446 |
| Kvco over the cases (MHz/V) | 115 to 174 | 114 to 174 | 81 to 112 | 80 to 112 | 148 to 208 | 150 to 209 |

The worst bandwidth moved by -0.6%, -2.1% and +2.1%. At fast, +1.2% of it is the detector's phase sampling
and +0.9% the earlier Kvco reading, both inside the scatter that the two readings show on their own
(above). Codes 20 and 21 land 48 mV either side of vcm at fast, so the detector run moved from code 20 to
code 21 with a 1.4 mV change in the landing.

## Corner crossings

The bench ran once at each of the four crossings from commit 3cebf35 (`signoff sim signoff/tobrin.toml model
--corner slow --at temp=-40`, `--corner fast --at temp=125 --at vdd=1.71`, and `signoff sim
crossings/passives.toml model --corner slow_passives_low` and `fast_passives_high`), model fitted to schematic
runs of the blocks. The loop gain is the detector gain times the filter R times each case's Kvco, against
typical's middle in the CI run of commit 7fb2839 (0.0356 µA/ps, 16.3 kΩ and the geometric mean of 115 and
174 MHz/V).

| run | detector (µA/ps) | R (kΩ) | Kvco over the cases (MHz/V) | loop gain against typical | bandwidth over the cases (MHz) | least margin (deg) | lock, relock (µs) | divider margin (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| slow and cold | 0.0336 | 17.9 | 85 to 98 | 0.62 to 0.72 | 2.50 to 2.90 | 61.4 | 54.1, 54.5 | 5 | 121 |
| fast, hot, low supply | 0.0314 | 14.8 | 110 to 217 | 0.63 to 1.23 | 2.54 to 5.12 | 59.2 | 54.1, 54.5 | 50 | 123 |
| slow, low passives | 0.0318 | 14.6 | 97 to 168 | 0.55 to 0.95 | 2.23 to 3.89 | 60.5 | 54.1, 54.5 | 20 | 114 |
| fast, high passives | 0.0351 | 18.1 | 67 to 162 | 0.52 to 1.26 | 2.07 to 5.01 | **54.6** | 54.1, 53.3 | 50 | 132 |

Against the crossings run of commit 7fb2839 with the earlier bench, the detector gain, the least margin and
the worst bandwidth moved by at most 2.2% (5.12 against 5.01 MHz at fast, hot and low supply). The flat end of
the Kvco moved most, 110 against 115 MHz/V at fast, hot and low supply and 67 against 64 MHz/V at fast with
high passives, and the lowest bandwidths with it (2.54 against 2.63 and 2.07 against 1.97 MHz). Those cases
land 120 to 130 mV above vcm, where the slope is smallest, so the same change in the fitted curve moves it
most in relative terms.
The bandwidth misses at fast, hot and low supply and at fast with high passives, and the phase margin misses
at fast with high passives (54.6° in the case with 162 MHz/V), as before. The slow and cold crossing again
holds the divider margin with nothing to spare. At slow with low passives code 15 of the high mode stopped on
the varactor model and ran again in a second deck. The crossings took more CPU than the corners, because they
carry up to seven cases, one retry, and eight to ten other simulations on the machine.

## Helper pump current

The top level instantiates fll_pump without a ratio, so it runs at the cell's default of 5 (99 µA at
typical). The fll bench runs the pump at ratio 13 (257 µA), which is also the model's typical default. The
bench reads the top level's instance parameters, so it follows whichever value the top level takes.

## CPU

### Divider bisection and corner constants

The bisection and the runs of the corner constants add to the bench, and the savings were found in the
divider trial itself:

- A trial checks both output edges, so it runs 100 input cycles instead of 130, at 15 steps a cycle
  instead of 30, which found the same threshold.
- The trial decks start on source stepping (`gminsteps=0`), because both gmin steppings fail against the
  divider's .ic. The edges are the same to 0.1 fs, and each deck costs about a second less.
- The bisection starts between 1.17 and 1.40 times the free-running ring, so five or six trials find the
  threshold to 1% of the highest frequency, where the whole range from 1 to 2.6 times takes eight.
- The helper windows take 15 reference cycles of fll_pfd at a 50 ps step instead of the fll bench's sweep
  of 51 cycles at 20 ps (6 CPU seconds against 37 at typical).

CPU seconds by part from the stage lines at typical, the bench of commit 4e9cbcb (run model_base_typ, on
its own) against commit 2f95311 (run model_typ6, beside one other simulation of this work):

| part | before | after |
|---|---|---|
| oscillator starts | 26 | 23 |
| window and pump | 1 | 1 |
| helper windows and hold | | 7 |
| detector | 9 | 8 |
| filter, varactor loads, cases | 0 | 1 |
| divider: one trial before; ring and six trials after | 5 | 19 |
| lock testbench | 3 | 2 |
| whole bench | 44 | 61 |

At slow the bench of commit 4e9cbcb took 44 s (run model_old_slow, two trials) and commit 2f95311 took
68 s (run model_slow6), each beside one other simulation of this work. The bench therefore costs a
third to a half more than before. Against the CI run of commit 28e9ec8 (88, 84 and 116 s, and 106, 129 and 98 s for
the planted fault), it would reach about 120 to 170 s a run, over its share of 120 s at every corner
and in the planted fault. The oscillator starts, the detector run and the lock testbench were left as they were.

The bench's CPU is the user time of its ngspice and Icarus runs as it prints it (cpu_s). Before these
changes it spent about two thirds of it on the oscillator starts and a sixth on the detector run, so the cuts
went there, and no row, case, corner or measurement was dropped:

- The three vctrl starts run 3.0 ns instead of 4.2 ns, which the reading times above allow.
- The top start runs at 3.9 ps from the start, so none of the three corners reruns it in a second deck.
- The detector run reads one turn of the sampling phase (eight cycles) instead of one and a half, and runs
  with KLU, which made the deck 13% cheaper at typical with the same figures. It is 62.8 ns instead of 85 ns.
- Every case's varactor load and the detector code's load come from one deck with an operating point and an
  AC point each, instead of one deck a case and a second run of the detector code's. The loads agreed with
  the separate runs to five digits at typical.

KLU made the oscillator start slower (9.6 s against 6.5 s for one start at typical) and the divider trial no
cheaper (7.4 s against 7.2 s), so those decks keep the default solver. A start from the running state of an
earlier start (.ic on the ports, tails and varactor gates, as the loop bench does) settled no sooner than a
start from rest, because the ports' common mode and the swing still recover over about 1 ns, so the starts
keep their kick. Each deck costs about 0.2 s to read, so merging the remaining small decks would save little.
The divider trial cannot be shorter, because its first output edge comes 47 input cycles in and the check needs
three rising edges. The lock testbench (about 4 s) is left as it is.

CPU in seconds by part, from the stage lines of two runs at typical started side by side, so under the same
load (five to eight other simulations): commit 0941a9e before, commit 3cebf35 after.

| part | before | after |
|---|---|---|
| oscillator starts | 94 | 89 |
| window and pump | 2 | 3 |
| detector | 23 | 16 |
| filter and varactor loads | 5 | 2 |
| divider trial (one) | 8 | 10 |
| varactor at the detector code, lock testbench | 4 | 3 |
| whole bench | 136 | 123 |

The same decks run again in pairs, before and after at the same time, took 51.7 and 43.2 s (high-mode
oscillator starts), 9.7 and 9.7 s (low mode) and 19.1 and 13.4 s (detector). The changes therefore save about
16% of the oscillator starts, 30% of the detector and most of the varactor runs, about 10 to 20% of the bench
in all, which is less than the single runs below suggest.

Single runs scatter by tens of percent with the load on the machine:

| run | commit | typical | slow | fast |
|---|---|---|---|---|
| CI on a clean clone | 7fb2839 | 171 | 173 | 177 |
| before, one to eight other simulations | 0941a9e | 153 | 157 | 109 |
| after, eight to ten other simulations | 6d352c9 | 84 | 96 | 98 |
| after, planted fault, eight to ten others | 6d352c9 | 97 | 88 | 86 |
| after, repeat, seven to eight others | 3cebf35 | 124 | 129 | |

The figures of commits 6d352c9 and 3cebf35 agree to every printed digit but the detector's sampler amplitude,
which 3cebf35 reads over a longer run. The bench is therefore near its share of 120 s under load and not
reliably at 90 s. The slow corner needs two divider trials and costs about 10 s more than the others. What is
left is mostly the eight oscillator starts (on a quiet machine about 1 s each to read the deck and find the
operating point, then about 2 s a simulated ns) and the detector run.
