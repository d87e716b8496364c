# Loop model at the corners

The model bench (`benches/model.py`) measures the blocks at its corner, fits the real-number model's
parameters and works out the loop rows from them. Every run is schematic and uses the committed netlists.

| parameter | run that gives it |
|---|---|
| a, b, d, e, high mode | one deck that starts the oscillator with its loads afresh at each point: codes 0 and 15 at vcm for 2.7 ns, code 8 at vcm - 0.13, vcm and vcm + 0.13 V for 4.2 ns each |
| a, b, low mode; d, e scaled | the same deck in the low mode with codes 0 and 15 at vcm |
| highest frequency | a start at code 0 and vcm + 0.4 V in the high-mode deck |
| vcm | the replica's common mode in every start |
| win_low, win_high | DC sweep of vctrl_window with vcm through 2 kOhm |
| fll_i | DC run of fll_pump held up and held down from the bias block, with the top level's pump parameters |
| det_gain | the detector blocks alone (below) at the 4.8 GHz code that lands nearest vcm |
| filter_r, filter_c1, filter_c2 | AC run of loop_filter at the corner (the loop bench's), C2 with the varactors' small-signal load at each case's code and vctrl |
| fll_narrow, fll_wide | design values (0.4 and 1.0 ns), because the PFD window transient does not fit the CPU budget |
| hold_tau, div_free, osc_dead | the model's typical defaults |

The bandwidth and phase margin come from `model/loop_design.py` with the half-period sampling delay. The detector
gain is turned into pump current per radian of oscillator phase, which holds at both rates, and the pump code
is the GAIN register's reset value (code 2, ratio 1.0). Lock and relock come from the lock testbench with the
fitted parameters.

## Oscillator points

Each point starts from its own operating point, which puts the varactor gates and the bank switch nodes on
their bias. A point read a few ns after a vctrl or bank step inside one run is not settled, because both
recover through tens of kΩ. The note "Kvco read on the settled varactor bias" gives the check against long
runs and what the new reading changes. A start with the tails on sometimes stops ngspice on the varactor
model's cosh overflow at its first steps. The starts whose tables are missing or short then run once more at
a 2.5% shorter step, as in the spur bench (once at fast in these runs).

The bank line (a, b) and the vctrl parabola (d, e) are fitted apart, because the bank steps are not exactly
binary and a joint fit lets the bank misfit bend the parabola. The low mode's d and e are the high mode's
scaled by the ratio of the two bank slopes b, because the bank and the varactors load the same ports through
the same coil and both scale with the mode's inductance. That saves three starts a corner. It was not checked
against a low-mode vctrl run.

## Detector

The detector gain comes from the detector blocks alone, wired as in tobrin_loop and fed from the bias cell:
ref_squarer from the 0.4 V reference sine through 50 Ω, ss_buffer from a sine of the port amplitude through
100 Ω a side at 30·f_ref + f_ref/8, ss_sampler, ss_pulser and ss_pump into a held vctrl. The reference clock
carries the tspc_div2 of ctrl_clk with its logic load, an inverter load for the helper PFD's input, and the
second sampler's clock inputs. The run takes one reference cycle to settle and twelve more, which step the
sampling phase one and a half times round the oscillator cycle, at 25 steps an oscillator cycle (0.8% from a
50-step run at typical). The gain is the slope at the lock point of a fit of the first three harmonics to
the charge per cycle, as in the loop bench's sweep.

At typical this gives 0.0333 µA/ps against 0.0349 µA/ps from the loop bench's sweep around the behavioural
oscillator in the CI run of commit 2baf0a8, and 0.0337 µA/ps from the loop bench's transistor run. We have
not found the cause of the 5% difference to the sweep.

## Cases

At each rate every code whose landing vctrl lies inside the window is a case, and the rows take the worst. The
lowest and highest of these codes are printed too. They are not enough on their own. When both modes hold the
target, the lowest code lands low in the low mode and the highest high in the high mode, while the codes
between them land near the window's other edges.

## Divider margin

The divider chain is run at 1.5, 1.2 and 1.05 times the highest frequency, highest first, up to the first that
divides by 30, at 30 steps an input cycle, the divider bench's smallest port swing and the ports' common mode
measured at the top of the high mode in the same corner. The margin is that multiple less one, so it reads
low by up to the gap to the next multiple (50% means at least 50%). A chain that does not divide at 1.05 is
tried at the highest frequency itself and prints 0, or -100 when that fails too.

## Results

From `signoff sim signoff/tobrin.toml model --corner CORNER` on the core with the filtered tail gate and the
pump's degeneration unit at 84 µm, fitted to schematic runs of the blocks, model:

| figure | typical | slow | fast |
|---|---|---|---|
| bandwidth, worst (MHz) | 5.05 | 1.68 | 6.35 |
| bandwidth over the cases (MHz) | 3.31 to 5.05 | 1.68 to 2.82 | 4.48 to 6.35 |
| phase margin, least (deg) | 57.6 | 61.1 | 57.6 |
| lock, relock (µs) | 54.1, 54.5 | 54.1, 53.4 | 54.1, 53.3 |
| highest frequency (GHz) | 5.024 | 5.056 | 4.923 |
| divider margin (%) | 50 or more | 20 or more | 50 or more |
| detector gain (µA/ps) | 0.0356 | 0.0232 | 0.0441 |
| Kvco over the cases (MHz/V) | 115 to 174 | 76 to 127 | 148 to 207 |
| codes at 4.8 GHz, 4.6875 GHz | 24, 25 and 3, 4, 30, 31 | 0, 25, 26 and 5, 31 | 19, 20, 21 and 26, 27, 28 |
| filter R, C1, C2 (kΩ, pF, pF) | 16.3, 24.0, 1.27 | 19.5, 27.0, 1.44 | 13.6, 21.2, 1.11 |
| window thresholds (mV) | -134.8, +135.2 | -128.9, +127.1 | -142.9, +143.1 |
| helper pump current (µA) | 99.0 | 91.7 | 110.3 |
| CPU (s) | 160 | 162 | 179 |

The phase margin row passes at every corner, and the bandwidth row misses at every corner. The settled Kvco
is steep below vcm (174 MHz/V at typical and 207 at fast for codes landing about 130 mV below it) and flat
above it (76 MHz/V at slow 104 mV above it), so the cases alone span 1.5:1 in bandwidth at typical, 1.7:1 at
slow and 1.4:1 at fast, before the corner spread. The note on the re-centred pump gain gives the figures
with the former unit of 46 µm (least margins 54.7, 60.0 and 53.9°). The earlier bench, on the previous core,
read Kvco before the varactor bias settled and gave 3.56, 1.96 and 4.61 MHz with 57.2, 60.0 and 56.1° (CI
run of commit 2baf0a8). The design review's varactor coupling finding describes the same curve. The CPU
figures were measured with five to eight other simulations on the machine and are above the bench's share
of 120 s at every corner.

## Corner crossing

`signoff sim signoff/tobrin.toml model --corner slow --at temp=-40` (ss, 1.71 V, -40 °C, high resistors and
capacitors) ran through and gave a worst bandwidth of 0.52 MHz and 42.2° of margin, lock in 55.2 µs and
relock in 68.1 µs, and a divider margin of 5% or more (the chain failed at 1.2 times the highest frequency of
5.226 GHz). Only codes 6 (+66 mV) and 10 (-94 mV) land inside the window. The detector gain there is
0.0054 µA/ps with 0.28 V at the sampler input, against 0.0121 µA/ps from the loop bench's sweep at a similar
crossing in the design review's ideal bias finding. We have not found the cause of that difference, and the
crossing's bandwidth should not be taken before it is found. The run took 111 s of CPU.

## Helper pump current

The top level instantiates fll_pump without a ratio, so it runs at the cell's default of 5 (99 µA at
typical). The fll bench runs the pump at ratio 13 (257 µA), which is also the model's typical default. The
bench reads the top level's instance parameters, so it follows whichever value the top level takes.

## CPU

At typical the oscillator decks take about 60 s, the detector about 26 s, one divider trial about 10 s and the
window, pump, filter, varactor and lock runs about 10 s. At fast the high mode's start at vcm + 0.13 V stops
on the varactor model at 4.17 ps and runs again at 3.9 ps, and seven cases need seven varactor runs, which
takes the bench to 146 s, above its share of 2 minutes. Each further divider trial adds about 10 s. The figures
were measured while four to six other simulations shared the machine.
