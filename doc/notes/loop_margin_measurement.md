# Phase margin hidden by two model bench measurements

The model bench gave a least phase margin of 58.5° and a worst bandwidth of 4.99 MHz at fast (CI run of
commit 5260141). Two of its measurements were wrong in the same direction, and with both corrected the margin
missed 55° at typical and fast. We corrected the measurements first and then moved the filter's C2, because
the running varactors had taken over part of it and pulled the filter's upper pole down.

## Cause

- **Detector gain.** The gain was the slope at the lock point of a three-harmonic fit to eight sampling phases
  45° apart. ss_buffer limits, so the pump charge per cycle is steep only within about 6 ps of its zero and
  flattens beyond it. Eight phases cannot resolve that, and the fit read the slope 9 to 23% low.
- **Varactor load.** The load on vctrl came from an AC point of the cores with en low. There the replica is
  off and the varactor gates sit near ground, where the varactor is near its smallest capacitance. The running
  cores hold the gates at vvar, 0.3 to 0.5 V above vctrl, and swing them by about 1 V peak to peak, which gives
  twice the load.
- The phase-step comparison of the loop bench did not catch either. Its step starts 30 ps from lock, on the
  flat shoulders of the detector curve, so it never checks the slope at the zero, and it uses the same load at
  rest on both sides.

## Measurements now in the model bench

The detector runs twice. The first run finds the lock point as before. The second steps the sampling phase
3° a reference cycle across the charge's stable zero for 14 cycles, and a cubic through the points within
6 ps of the zero gives the slope there. ctrl_clk's divider loads alternate reference edges differently, so
alternate cycles sample about 0.35 ps apart and pump with an offset of their own, which the fit takes out.

- With one settling cycle the first three cycles read up to 1.5 fC below what a longer run read at the same
  delays eight cycles later (typical, development runs), so the fine run reads from the sixth cycle.
- At fast the slope at the zero read 0.0621, 0.0573 and 0.0566 µA/ps at 25, 50 and 100 steps an oscillator
  cycle (development runs with 1.875° steps), so the fine run takes 50 steps.

The load is that of the enabled cores at their operating point (an AC point on vctrl), with each varactor's
capacitance at its bias replaced by its mean over the swing across it. The swing comes from the nearest
oscillator start of the case's mode, read between the gate and the kit model's inner node p2, because the
model's well resistance carries a swing of its own (0.5 V peak to peak at fast), and gate to well read the load
2 to 3% lower. The capacitance comes from each
varactor's C-V curve at the corner (a 3.1 µs gate ramp). The swing grows by 0.5 to 0.75 of itself per volt as
vctrl rises, which takes charge back, and the bench subtracts that term. It lowered the load at typical by
about 5% in a development check on a vctrl ramp.

We checked the load against direct ramps of vctrl (0.1 V over 50 ns) on the running core with every load,
read as the charge drawn against a run without the ramp:

| case | model bench | direct ramp |
|---|---|---|
| fast, high mode code 8, vctrl 15 mV below vcm | 0.511 pF | 0.55 pF, thirds of the ramp 0.46 to 0.67 |
| typical, high mode code 9, vctrl 131 mV below vcm | 0.501 pF | 0.43 pF (halves 0.43, 0.44), and 0.64 pF in a rerun that integrated the current inside ngspice (thirds 0.38 to 0.88) |

The direct ramps draw about 5 fC in 5 ns against several mA of carrier current, and their scatter of about
±20% is numerical. The bench's figure lies inside it at both points.

## Fault shown, then fix

| model bench, extracted core | typical | slow | fast |
|---|---|---|---|
| detector gain, eight-phase fit (µA/ps, CI run of 5260141) | 0.0355 | 0.0233 | 0.0450 |
| detector gain, slope at the stable zero (µA/ps, development runs of b822775) | 0.0406 | 0.0255 | 0.0584 |
| varactor load at rest (pF, CI run of 5260141) | 0.22 | | 0.22 |
| varactor load running, over the cases (pF, b822775) | 0.44 to 0.50 | 0.39 to 0.43 | 0.47 to 0.56 |
| least phase margin (deg), fit and load at rest | 58.3 | 61.4 | 58.5 |
| least phase margin (deg), both corrected, C2 1.24 pF | **53.8** | 59.4 | **51.9** |
| worst bandwidth (MHz), both corrected, C2 1.24 pF | 4.66 | 1.83 | 6.24 |

We took the case figures of those runs (Kvco, filter, running load, detector gain) through
`model/loop_design.py` for the drawn C2 of loop_filter in units of 0.206 pF:

| C2 in the cell | typical margin, worst bandwidth | slow | fast | ff, -40 °C, high passives |
|---|---|---|---|---|
| 6 units, 1.24 pF | 53.7°, 4.65 MHz | 59.3°, 1.83 MHz | 51.8°, 6.24 MHz | 45.4°, 5.65 MHz |
| 5 units | 55.8°, 4.73 | 61.2°, 1.81 | 53.7°, 6.37 | 47.7°, 5.88 |
| 4 units, 0.82 pF | 58.1°, 4.80 | 63.1°, 1.79 | 55.8°, 6.48 | 50.3°, 6.12 |
| 3 units, 0.62 pF | 60.7°, 4.82 | 65.3°, 1.76 | 58.2°, 6.56 | 53.4°, 6.36 |

- **First attempt, 0.62 pF.** The bench confirmed 60.7°, 65.3° and 58.2°, and the loop bench held every row
  at the three corners. At ff, -40 °C with high passives it took the worst bandwidth, a listed miss, from
  5.65 to 6.36 MHz, 12.6% further out, so it was left out.
- **Second attempt, 0.82 pF, kept.** With the running load C2 is about 1.3 pF at typical, which puts the
  upper pole back near the 8.1 MHz of the plan. Every listed bandwidth moves by less than a tenth: 4.66 to
  4.80 MHz at typical (+3.1%), 1.83 to 1.79 MHz at slow (-2.2%), 6.24 to 6.48 MHz at fast (+3.8%) and 5.65 to
  6.12 MHz at ff, -40 °C with high passives (+8.2%). The margin has 0.9° to spare at fast.

Runs of the kept filter (`signoff sim` at each corner, extracted core, tree of commit 2725999; the CI run of
2725999 gave the same figures):

| bench | typical | slow | fast |
|---|---|---|---|
| model: least margin (deg), worst bandwidth (MHz) | 58.2, 4.80 | 63.2, 1.79 | 55.9, 6.48 |
| model: lock, relock (µs) | 54.1, 54.5 | 54.1, 53.3 | 54.1, 61.3 |
| loop: lock_err (ps), ratio (ppm), step_err (%) | 3.95, 0.62, 12.4 | 3.93, 0.76, 12.4 | 3.81, 3.74, 13.3 |
| loop: division, correction, power (mW) | 30.0022, 1, 32.1 | 30.0025, 1, 26.8 | 30.0015, 1, 38.8 |
| spur (dBc), vctrl ripple and kick | | | -72.2, -83.1 |
| jitter (ps rms, estimate) | | 0.474 | |

The loop filter alone now has its pole at 11.8 MHz (fll bench, typical), and 7.8 MHz with the running load.
The halved filter resistor of the planted fault, taken through the same calculation, leaves 52.6°, 46.9° and
51.0° at typical, slow and fast, so the fault still fails the margin row.

## Crossings

The model bench at the four crossings with the kept filter (`signoff sim` with `--at`, and crossings/passives.toml):

| crossing | worst bandwidth (MHz) | least margin (deg) |
|---|---|---|
| ss, 1.71 V, -40 °C | **4.64** (cases 2.42 to 4.64) | 58.0 |
| ff, 1.71 V, 125 °C | 3.99 | 60.1 |
| ss, 1.71 V, 125 °C, low passives | 2.74 | 61.6 |
| ff, 1.89 V, -40 °C, high passives | **6.12** | **50.4** |

At ss and -40 °C a case in the low mode with 142 MHz/V now lands in the window. With the corrected
measurements and 1.24 pF it reads 4.44 MHz and 52.9° (calculated), so the new filter clears its margin and
adds 4.5% to its bandwidth. Both bandwidth misses and the margin at ff with high passives wait for the
loop-gain calibration, and stay in the pending list.

## Left as it is

- The held slope, which the noise bench uses to refer the sampler's noise to time and the loop bench uses to
  read its lock error, still comes from the eight-phase sine fit. At fast the held voltage's slope at its zero
  was about twice the fit's (23 against 11.7 mV/ps, development run), so the noise estimate of that part is
  pessimistic.
- The loop bench's own sweep, which gives the model its gain in the phase-step comparison, still uses the
  harmonic fit.
