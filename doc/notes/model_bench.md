# Loop model at the corners

The model bench (`benches/model.py`) measures the blocks at its corner, fits the real-number model's
parameters and works out the loop rows from them. Every run is schematic and uses the committed netlists.

| parameter | run that gives it |
|---|---|
| a, b, d, e of each mode | one open-loop run of the oscillator with its loads a mode (the loop bench's deck): codes 0, 4, 12, 15 and 8 at vcm for 2.5 ns each, then vcm - 0.13, vcm and vcm + 0.13 V at code 8 for 5 ns each |
| highest frequency | the high-mode run goes on to code 0 at vcm + 0.4 V |
| vcm | the replica's common mode in both runs |
| win_low, win_high | DC sweep of vctrl_window with vcm through 2 kOhm |
| fll_i | DC run of fll_pump held up and held down from the bias block, with the top level's pump parameters |
| det_gain | the loop bench's detector sweep at the 4.8 GHz code that lands nearest vcm |
| filter_r, filter_c1, filter_c2 | AC run of loop_filter at the corner (the loop bench's), C2 with the varactors' small-signal load at each case's code and vctrl |
| fll_narrow, fll_wide | design values (0.4 and 1.0 ns), because the PFD window transient does not fit the CPU budget |
| hold_tau, div_free, osc_dead | the model's typical defaults |

The bandwidth and phase margin come from `model/loop_design.py` with the half-period sampling delay. The detector
gain is turned into pump current per radian of oscillator phase, which holds at both rates, and the pump code
is the GAIN register's reset value (code 2, ratio 1.0). Lock and relock come from the lock testbench with the
fitted parameters.

## Tuning fit

The bank steps are not binary. In the low mode at typical 1/f² rises by 3.5e-22 a code from code 0 to 4, by
4.1e-22 from 4 to 8 and by 3.0e-22 from 8 to 12, so a straight line in the code misses code 8 by 7.5 MHz. We first fitted all four
terms to all points at once. The bank misfit at code 8, where the vctrl steps run, then bent the vctrl
parabola, and Kvco at code 8 came out as 166 MHz/V at vcm - 0.13 V and 49 MHz/V at vcm + 0.13 V. The frequencies
themselves give 115 and 102 MHz/V over the two halves.

The bank line (a, b) and the vctrl parabola (d, e) are now fitted apart, which gives 121 and 96 MHz/V there.
The largest misfit of any measured point is 6 to 8 MHz at every corner (fit_error figures), about 60 mV of vctrl
at the landing.

## Cases

At each rate every code whose landing vctrl lies inside the window is a case, and the rows take the worst. The
lowest and highest of these codes are printed too. They are not enough on their own. When both modes hold the
target, the lowest code lands low in the low mode and the highest high in the high mode, while the codes
between them land near the window's other edges. At typical the worst bandwidth is at code 28 (high mode,
bank 12, 132 mV below vcm), which is neither end.

## Results

From the CI run of commit 2baf0a8, schematic. The first runs took the filter from the netlist's defaults, which
leave out the resistor and capacitor corners, and gave 1.68 and 4.87 MHz and 53.3 deg at fast. The rows below
the margin are from `signoff sim signoff/tobrin.toml model --corner CORNER` on those first runs, and the filter
does not move them.

| figure | typical | slow | fast |
|---|---|---|---|
| bandwidth, worst (MHz) | 3.56 | 1.96 | 4.61 |
| bandwidth, range over the cases (MHz) | 2.92 to 3.56 | 1.96 to 2.38 | 4.30 to 4.61 |
| phase margin, least (deg) | 57.2 | 60.0 | 56.1 |
| filter R, C1, C2 (kΩ, pF, pF) | 16.3, 24.0, 1.27 | 19.5, 27.0, 1.44 | 13.6, 21.2, 1.11 |
| CPU in CI (s) | 537 | 507 | 508 |
| lock, relock (µs) | 54.1, 54.5 | 54.1, 54.5 | 54.1, 54.5 |
| highest frequency (GHz) | 5.095 | 5.079 | 5.060 |
| divider margin (%) | 62.5 | 31.3 | 100, the top of the search |
| detector gain, sine fit (µA/ps) | 0.0342 | 0.0260 | 0.0420 |
| Kvco over the cases (MHz/V) | 104 to 126 | 79 to 95 | 136 to 146 |
| codes at 4.8 GHz, 4.6875 GHz | 1, 2, 28, 29 and 7 | 1, 27 and 6 | 28, 29 and 5, 6 |
| window thresholds (mV) | -136.8, +135.2 | -128.9, +127.1 | -142.8, +143.1 |
| helper pump current (µA) | 99.0 | 91.7 | 110.3 |
| varactor load at the sweep code (pF) | 0.38 | 0.34 | 0.46 |
| CPU (s) | 468 | 439 | 410 |

The detector gain is now the slope of a three-harmonic fit (0.0349, 0.0260 and 0.0461 µA/ps in the CI run),
as doc/notes/model_agreement.md describes.

With the halved filter resistor (tests/faults/halved_filter_resistor.patch) the bench gives 1.70 MHz and
48.0 deg at typical (bandwidth 1.70 to 1.98 MHz over the cases). Lock and relock do not move. signoff judges
the fault on the phase margin row, because the bandwidth row misses at slow and fast without it, and a fault
on a row that already fails can catch nothing. The first CI run with the fault on the bandwidth row failed its
faults check for that reason.

## Bandwidth at slow and fast

The bandwidth misses at slow and fast, and the phase margin at fast. The detector gain times Kvco runs from
2.06 (slow, code 27) to 6.13 µA/ps × MHz/V (fast, code 29), a 3.0:1 spread, while 2 to 4 MHz allows 1.94:1. Both
terms rise from slow to fast. The GAIN register sets one code for each {mode, bank[3]} and cannot follow the
corner, so the spread has to come down in the circuits (design review LR-5).

## Helper pump current

The top level instantiates fll_pump without a ratio, so it runs at the cell's default of 5 (99 µA at
typical). The fll bench runs the pump at ratio 13 (257 µA), which is also the model's typical default. The
bench reads the top level's instance parameters, so it follows whichever value the top level takes.

## CPU

The oscillator runs take 155 to 185 s, the detector sweep 185 to 200 s and the divider search about 80 s (five
runs of 16 s, or one when the top of the search divides). The window, pump, varactor and lock runs add about
15 s. With two more benches sharing the machine the same bench took 475 to 530 s a corner.
