# Loop-gain spread over corners

Above the filter zero the sampling loop's gain is the detector gain times the filter resistor times Kvco. The
bandwidth row (2 to 4 MHz closed loop) holds while that product stays between ×0.72 and ×1.40 of its design
value, a span of 1.94:1. In the CI run of the loop bench the product is 0.0342 µA/ps × 16.3 kΩ × 116 MHz/V at
typical, 0.0248 × 19.5 × 71.4 at slow and 0.0422 × 13.6 × 158 at fast, so it spans 2.62:1 from slow to fast.
Typical and fast land on the same code (29), so the band choice does not explain the difference.

We split the product into its terms one corner variable at a time, found which devices move them, and tried
the pump's gain code as a compensation, then a pump gm that rises with temperature. Every figure here is from schematic runs of the netlists on branch
`gainspread` (the same cells as the CI run), with the pump at code 2 unless stated.

## Terms

The detector gain is 2π·f·A·b·h·gm·(Tp/T_ref), and the loop gain is that times R and Kvco:

| term | what is measured |
|---|---|
| A | oscillator port amplitude, differential peak, open-loop run at the landing code |
| b | isolation buffer gain, sampler input amplitude over A, detector sweep |
| h | held gain, held slope over 2π·f times the sampler input amplitude, detector sweep |
| Tp/T_ref | pulse duty, width of the pulse node at vdd/2 over T_ref, detector sweep |
| gm | pump transconductance, detector gain over held slope and duty (sweep), and from a DC sweep of ss_pump alone |
| R | the filter's res_high_po_1p41 at its 16.3 kΩ length, alone |
| Kvco | slope of the loop bench's quadratic tuning fit at the landing vctrl, and at vctrl = vcm |

The two Kvco figures separate the varactor's tuning slope at its bias (Kvco at vcm) from where the band choice
puts vctrl on the curve (landing, the ratio of the two).

## Corners

Each variable was moved alone from typical (tt, 1.8 V, 27 °C, nominal resistors and capacitors):

| corner | process | vdd (V) | temperature (°C) | res, cap |
|---|---|---|---|---|
| tt_cold, tt_hot | tt | 1.8 | -40, 125 | nominal |
| tt_lowv, tt_highv | tt | 1.71, 1.89 | 27 | nominal |
| tt_rc_high, tt_rc_low | tt | 1.8 | 27 | high, low |
| ss_room | ss | 1.8 | 27 | high |
| slow | ss | 1.71 | 125 | high |
| fast | ff | 1.89 | -40 | low |
| ff_room, ff_tr | ff | 1.8 | 27 | low, nominal |

The two ff corners at 27 °C stop in the loop bench's own deck (see below), so the transistors' share on the fast
side is not separated from temperature and supply.

## Breakdown

Open-loop runs and detector sweep, schematic, pump code 2:

| corner | code | vctrl − vcm (mV) | Kvco at vcm (MHz/V) | Kvco at landing (MHz/V) | detector (µA/ps) | R (kΩ) | loop gain |
|---|---|---|---|---|---|---|---|
| typical | 29 | +60 | 122.1 | 116.0 | 0.0342 | 16.28 | 1.000 |
| tt_cold | 5 | +31 | 104.4 | 100.2 | 0.0303 | 15.82 | 0.743 |
| tt_hot | 25 | +61 | 127.6 | 125.2 | 0.0362 | 17.26 | 1.212 |
| tt_lowv | 3 | +51 | 124.9 | 120.7 | 0.0323 | 16.28 | 0.981 |
| tt_highv | 28 | +72 | 119.1 | 108.8 | 0.0364 | 16.28 | 0.998 |
| tt_rc_high | 3 | -13 | 95.2 | 97.5 | 0.0259 | 18.53 | 0.725 |
| tt_rc_low | 28 | +10 | 144.9 | 144.7 | 0.0492 | 13.88 | 1.530 |
| ss_room | 30 | +199 | 78.5 | 56.7 | 0.0221 | 18.38 | 0.356 |
| slow | 27 | +94 | 94.1 | 71.4 | 0.0248 | 19.50 | 0.535 |
| fast | 29 | +72 | 159.3 | 158.1 | 0.0422 | 13.59 | 1.402 |

The tt_cold sweep ran with typical's varactor load, because the load deck stops at that corner (see below).

| corner | A (V) | sampler input (V) | h | pulse (ns) | gm, DC (µS) | gm, sweep (µS) | gm·R, DC |
|---|---|---|---|---|---|---|---|
| typical | 1.442 | 0.399 | 0.935 | 2.78 | 6.09 | 6.80 | 0.099 |
| tt_cold | 1.496 | 0.340 | 0.960 | 2.78 | 6.23 | 6.90 | 0.099 |
| tt_hot | 1.414 | 0.455 | 0.911 | 2.77 | 5.79 | 6.52 | 0.100 |
| tt_lowv | 1.454 | 0.389 | 0.931 | 2.76 | 6.06 | 6.66 | 0.099 |
| tt_highv | 1.477 | 0.411 | 0.956 | 2.80 | 6.12 | 6.86 | 0.100 |
| tt_rc_high | 1.385 | 0.331 | 0.947 | 2.78 | 5.32 | 6.14 | 0.099 |
| tt_rc_low | 1.565 | 0.503 | 0.916 | 2.78 | 7.21 | 7.92 | 0.100 |
| ss_room | 1.411 | 0.335 | 0.903 | 2.72 | 5.53 | 5.54 | 0.102 |
| slow | 1.341 | 0.365 | 0.891 | 2.71 | 5.26 | 5.82 | 0.102 |
| fast | 1.518 | 0.425 | 0.957 | 2.80 | 7.09 | 7.64 | 0.096 |

Each term against typical. The product of a row is its loop gain.

| corner | Kvco at vcm | landing | A | b | h | Tp/T_ref | gm, sweep | R | loop gain |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 0.855 | 1.010 | 1.037 | 0.820 | 1.026 | 1.000 | 1.014 | 0.972 | 0.743 |
| tt_hot | 1.045 | 1.032 | 0.980 | 1.161 | 0.974 | 0.996 | 0.959 | 1.061 | 1.212 |
| tt_lowv | 1.023 | 1.017 | 1.008 | 0.966 | 0.995 | 0.993 | 0.979 | 1.000 | 0.981 |
| tt_highv | 0.975 | 0.962 | 1.024 | 1.004 | 1.022 | 1.005 | 1.008 | 1.000 | 0.998 |
| tt_rc_high | 0.780 | 1.077 | 0.960 | 0.864 | 1.012 | 0.999 | 0.903 | 1.138 | 0.725 |
| tt_rc_low | 1.187 | 1.050 | 1.085 | 1.161 | 0.980 | 1.001 | 1.165 | 0.853 | 1.530 |
| ss_room | 0.643 | 0.760 | 0.978 | 0.858 | 0.965 | 0.979 | 0.814 | 1.129 | 0.356 |
| slow | 0.771 | 0.798 | 0.930 | 0.983 | 0.952 | 0.974 | 0.856 | 1.198 | 0.535 |
| fast | 1.305 | 1.044 | 1.052 | 1.012 | 1.024 | 1.006 | 1.123 | 0.835 | 1.402 |
| fast / slow | 1.692 | 1.308 | 1.132 | 1.029 | 1.075 | 1.034 | 1.312 | 0.697 | 2.620 |

From slow to fast Kvco carries 2.21 of the 2.62, and the detector gain times R carries 1.18.

- Supply does almost nothing. 1.71 V and 1.89 V move the loop gain by -1.9% and -0.2%.
- Temperature at tt moves the loop gain from 0.743 at -40 °C to 1.212 at 125 °C, 1.63:1. Kvco rises with
  temperature (100 to 125 MHz/V), and so does the isolation buffer's gain (0.82 to 1.16 of typical's).
- The resistor and capacitor corners alone, at tt and 27 °C, give 0.725 and 1.530, a 2.11:1 span and the
  largest single variable. They move Kvco at vcm by 0.78 and 1.19 and the buffer gain by 0.86 and 1.16.
- The ss transistors on top of high passives take the loop gain from 0.725 to 0.356, through Kvco at vcm
  (0.643 against 0.780) and a landing 199 mV above vcm.
- The slow and fast corners pair the variables so that they partly cancel. Slow is ss and high passives
  (down) at 125 °C (up), and fast is ff and low passives (up) at -40 °C (down). A pump gm that rises with
  temperature would narrow the spread between slow and fast, but it would widen the 1.63:1 spread over
  temperature at tt, because Kvco and the buffer gain rise with temperature there rather than fall.

## Kvco

The slope at vcm carries more of the Kvco spread than the landing does (1.69:1 and 1.31:1 from slow to fast).

The slope at vcm is the cap_var_lvt varactor's, seen through its 0.2 pF coupling capacitor at the port swing.
A small-signal run of the disabled cores (capacitance on vctrl from vcm - 0.3 V to vcm + 0.3 V, and vvar at
the operating point) shows two separate movements:

| corner | vvar − vcm (mV) | vctrl − vcm at 300 fF (mV) | vvar − vctrl at 300 fF (mV) |
|---|---|---|---|
| typical | 371 | +104 | 267 |
| tt_hot | 431 | +162 | 269 |
| tt_lowv, tt_highv | 357, 384 | +89, +118 | 268, 266 |
| tt_rc_high, tt_rc_low | 353, 401 | +86, +134 | 267, 267 |
| ss_room | 369 | -36 | 405 |
| ff_room | 382 | +248 | 134 |
| slow | 410 | +6 | 404 |
| fast | 332 | +197 | 135 |

- The varactor's own curve stays at the same gate-to-well voltage over temperature, supply and passives, and
  moves by about +137 mV at ss and -132 mV at ff. This is the varactor's own process shift, and nothing in
  the bias follows it.
- The vvar offset (replica current times the xhigh_po offset resistor) moves by +60 mV at 125 °C, by
  -18 and +30 mV with the passives and by ±14 mV with the supply, which slides the curve along vctrl.

The large-signal slope does not follow the small-signal one. At slow the small-signal slope at vcm is steeper
than at typical, yet Kvco at vcm is 0.77 of typical's, and at tt_rc_high the curve moves by only 18 mV while
Kvco at vcm falls to 0.78. The swing on the varactor gates (set by the port amplitude and the coupling
capacitor, which both move with the passive corner) averages the curve, so the small-signal curve locates the
varactor's centre but cannot give Kvco. We have not separated the coupling capacitor from the swing.

The landing term comes from the curvature. The tuning fit bends down above vcm at every corner (-121 MHz/V² at
slow against -50 at typical and -8 at fast), and a band step of 20 to 24 MHz leaves vctrl anywhere within
about ±0.07 V of vcm at fast and ±0.17 V at slow. The bench picks the code from a straight line of 1/f² through
codes 0 and 15 and can miss by more. Slow lands at +94 mV, where Kvco is 0.76 of its value at vcm, and ss_room
at +199 mV (0.72), which is outside the middle third that the logic's window check keeps. A gain
table indexed by mode and bank cannot correct either term, because typical and fast land on the same code with
116 and 158 MHz/V.

The loop bench's Kvco steps dwell 5 ns, which does not let a vctrl step settle through the varactor gate bias.
With 15 ns the same codes read:

| corner | vctrl − vcm (mV) | Kvco at vcm (MHz/V) | Kvco at landing (MHz/V) | curvature (MHz/V²) |
|---|---|---|---|---|
| typical | +45 | 135.0 | 124.1 (+6.9%) | -121 |
| slow | +79 | 104.6 | 80.5 (+12.7%) | -154 |
| fast | +53 | 173.8 | 159.6 (+1.0%) | -133 |

Kvco then spans 1.98:1 from slow to fast instead of 2.21:1, the slope at vcm 1.66:1 and the landing 1.19:1.
With these Kvco figures and the sweeps' detector gains the loop gain spans 2.35:1 rather than 2.62:1. Part of
the CI spread is therefore the bench's reading, and the loop itself sees the settled curve. The curvature
changes most, so the split between the slope at vcm and the landing is the least certain figure here.

## Detector

The pump does what it was designed to do. Its DC gm times R stays within -2.8% and +3.3% of typical at every
corner, because both come from res_high_po. The pulse duty moves by at most 2.6%. The rest of the detector's
share is:

- the port amplitude (0.930 to 1.052),
- the held gain (0.891 to 0.957, the sampler's tracking at the corner),
- the isolation buffer's gain, which the slow and fast corners hide. It moves by 0.82 and 1.16 at -40 and 125 °C
  and by 0.86 and 1.16 with the passives. At slow and at fast these cancel (0.983 and 1.012), but at other
  crossings of the specification's ranges they need not.
- a part of the pump's dynamic gm (below), which is 12% above its DC gm at typical and equal to it at ss_room.

## Trial: gain code chosen from Kvco

The pump's 2-bit code is the only gain control the loop has, so we set it as a logic that knew Kvco at the
landing would: code 3 at slow (71.4 MHz/V × 1.17 is nearest to typical's 116) and code 0 at fast
(158 MHz/V × 0.77), with typical at code 2. No file was changed for this trial. Kvco, the band and vctrl are
unchanged by the code, and the runs read the same values.

| corner | code | gm, DC (µS) | gm, sweep (µS) | detector (µA/ps) | Kvco (MHz/V) | R (kΩ) | loop gain |
|---|---|---|---|---|---|---|---|
| typical | 2 | 6.09 | 6.80 | 0.0342 | 116.0 | 16.28 | 1.000 |
| slow | 3 | 6.15 | 6.34 | 0.0270 | 71.4 | 19.50 | 0.581 |
| fast | 0 | 5.43 | 6.48 | 0.0359 | 158.1 | 13.59 | 1.195 |

The spread falls from 2.62:1 to 2.06:1, still above 1.94:1, and slow stays below ×0.72. The codes are at the
ends of the register, so no code does better at these corners. With the settled Kvco of the 15 ns runs in place
of the bench's, the same detector gains give 0.612 at slow and 1.128 at fast against typical, a 1.84:1 span.
That would fit the 1.94:1 window only if the design point were moved to between 0.81 and 0.85 of today's typical
gain, which leaves no room for the crossings.

The code moves the DC gm by the designed ratios (1.169 at slow, 0.765 at fast), but the detector gain only by
1.086 and 0.852. About 2.7 µS of the pump's dynamic gm (of 5.8 to 7.6 µS) does not follow the degeneration
string, so the code's reach on the loop gain is about 0.85 to 1.09 rather than 0.77 to 1.17. The second attempt
below points at the capacitance of the res_high_po string for that part.

What else the trial moves:

- Power does not change, because the code only shorts degeneration segments and the tails stay at 5 µA.
- The vctrl ripple spur scales at most with the pump's gm, so it can rise by up to 1.4 dB at slow (from
  -95.1 dBc) and falls at fast. The kick spur does not depend on the pump. The spur bench was not run.
- The lock rows were not run. Both codes move the crossover back toward the middle of the zero and the pole,
  where the margin is largest. At slow the settling run's swing to -6.3 ps comes from the low loop gain, and
  8.6% more gain helps it a little.
- The logic would need Kvco at the landing. It has no known vctrl step, and its counter resolves 18.75 MHz in a
  512-cycle window, so it cannot pick the code today.

## Second attempt: pump gm rising with temperature

The slow and fast corners would be pulled together by a pump gm that rises with temperature, and the kit's
model card gives res_xhigh_po a tc1 of about -2.5e-3/K. We therefore ran the pump with its four degeneration
segments in res_xhigh_po (0.35 µm wide, a unit of 6.27 µm for the same resistance at typical) at slow and fast.
The change was run from the working tree and is not committed.

It did not do what the model card suggests, because the kit's res_xhigh_po carries no temperature coefficient
in ngspice. A 15 µm segment reads 110.42, 110.43 and 110.39 kΩ at -40, 27 and 125 °C, while a res_high_po
segment of the same resistance reads 107.7, 110.8 and 117.6 kΩ (operating point, typical). The brackets
below compare with the res_high_po pump at the same corner.

| corner | gm, DC (µS) | gm, sweep (µS) | detector (µA/ps) | loop gain |
|---|---|---|---|---|
| slow | 5.34 (+1.6%) | 5.38 | 0.0229 (-8.0%) | 0.492 |
| fast | 7.16 (+1.0%) | 7.39 | 0.0406 (-3.7%) | 1.350 |

The spread widened to 2.74:1. Typical and tt_cold were stopped part-way once the resistor's flat temperature
curve was known. Two things follow from it:

- The sweep gm came down to within 0.8% (slow) and 3.2% (fast) of the DC gm, from 10.7% and 7.7% above it with
  res_high_po. The part of the pump's gm that does not follow the code therefore likely comes through the
  capacitance of the long res_high_po string, which the shorter xhigh_po string does not have.
- vco_core uses res_xhigh_po for the vvar offset and the varactor gate bias. The simulated +60 mV movement of
  vvar at 125 °C leaves out that resistor's own temperature coefficient, so the temperature share of Kvco in
  these runs need not be that of silicon.

## What a fix needs

Kvco must be held first. With the detector times R at 1.18:1 and the code's reach at 1.28:1, Kvco has to stay
within about 1.64:1 from slow to fast with no code, and within about 2.1:1 with a code the logic can pick, at
every landing the band choice allows.

- The varactor's bias must follow the varactor. A vvar offset taken from a replica of cap_var_lvt (its C-V
  centre) rather than from a current into an xhigh_po resistor would remove the ±135 mV process movement and
  the temperature movement of the curve against vcm.
- The landing term needs a flatter curve or a narrower landing. A varactor split into parts at staggered biases
  flattens the curve, and a fifth bank bit halves the landing window. Either belongs to vco_core.
- The bench must read Kvco with the vctrl step settled. With 15 ns dwell slow reads 12.7% higher.
- The temperature share must be simulated with a resistor whose temperature coefficient ngspice applies, or
  checked by hand, wherever res_xhigh_po sets a bias (vco_core above all).
- A compensation in the pump must act on the whole detector gain. The 2.7 µS that does not follow the code
  (likely the res_high_po string's capacitance) has to be confirmed and removed, or the code given a wider
  range.
- A gain code from a measurement needs a measurement. Counting the frequency at the two vctrl_window thresholds
  (vcm ± 136 mV) with a window of a few thousand cycles would give the mean slope over the middle third, which
  is not the slope at the landing where the curve bends.

## Bench failures met on the way

The loop bench's own open-loop decks stop at two crossings of the specification's ranges, with the kit's
cap_var_lvt overflowing cosh (as in "Varactor model overflow at the first time step"):

- at tt, 1.8 V, -40 °C, the varactor load deck (`ac` at the landing vctrl) stops in its operating point at every
  vctrl we tried (the landing, ±2 mV, +5 mV, ±50 mV). The detector sweep does not use that load, because vctrl
  is held by a source there, so we ran the sweep at that corner with typical's 350 fF in its place.
- at ff, 1.8 V, 27 °C, with low or nominal passives, the low-mode code run (`bank_low`) stops in its transient
  at the 4.17 ps step and again at 3.9 ps.

Neither is fixed here. The fast corner itself (ff, -40 °C) runs.

## Third attempt: the terms held at their cause

The third attempt went to the terms themselves rather than to a compensation. Each part is described in its own
note, and every figure below comes from schematic runs of the blocks or from the model bench fitted to them.

- The isolation buffer's swing is now set by a replica of its load against a fraction of vdd
  (doc/notes/ss_buffer_swing.md). Over typical, slow, fast and the four crossings its swing stays within 0.92 to
  1.10 of typical, where the bias current moved it 2:1, and the detector gain times R within 0.81 to 1.04 of
  typical (detector-only deck), against 0.40 to 1.21 before.
- The varactor gate bias from a servo on cap_var_lvt replicas (doc/notes/varactor_bias.md) follows the curve's
  process shift within 31 mV, and at vctrl = vcm - 137 mV the three corners then agree within 2%. The tank,
  however, sees the large-signal curve, whose peak lies 0.41 V from the small-signal centre that the servo finds
  and moves with the swing on the gates. With 0.4 pF coupling and the gates raised by that offset, Kvco over the
  middle third still spans 114 to 206 MHz/V (1.81:1) in development decks. The servo needs an offset output
  stage before it can drive vco_core, so it is not wired in yet.
- The model bench now reads Kvco from settled starts (doc/notes/kvco_settling.md). The settled reading is
  higher and wider than the 5 ns dwell gave: 115 to 174 MHz/V at typical, 76 to 127 at slow and 148 to 207 at
  fast over the landing codes. The loop gain was therefore re-centred by the pump's degeneration unit
  (doc/notes/pump_gain_recentre.md), which keeps the phase margin at 55 degrees or more at every corner.

The model bench's cases then span 3.31 to 5.05 MHz at typical, 1.68 to 2.82 MHz at slow and 4.48 to 6.35 MHz at
fast, about 3.8:1 over the corners against the 1.94:1 that the bandwidth row allows. The spread is now set by
Kvco along the varactor's large-signal curve within the middle third and by the part of the pump's dynamic gm
that does not follow its degeneration. The bandwidth row stays on the pending list with these three attempts.

## Runs

Every run is `signoff sim CONFIG BENCH --corner LIST -j N --out FOLDER` from the worktree root with `PYTHONPATH`
set to it, where CONFIG is a development configuration (kind models, the corners above, the loop bench's cells)
kept outside the project with the scripts of its three command benches. CPU is the user time of each
`signoff sim`.

| bench | what it runs | corners | CPU (s) |
|---|---|---|---|
| breakdown | the loop bench's `choose_band`, `varactor_load` and `detector_sweep`, unchanged, with the varactor load also at ±50 mV, an ss_pump and bias DC sweep at the held common mode (±60 mV), and the filter resistor alone | typical, slow, fast, tt_hot, tt_cold, tt_lowv, tt_highv, ss_room, ff_room, tt_rc_high, tt_rc_low (-j 2, tt_cold and ff_room stopped) | 3580 |
| breakdown | as above, with one retry of an oscillator deck at 3.9 ps, and in the second run the landing load also at ±2 and +5 mV | tt_cold, ff_room, then tt_cold, ff_tr (all stopped) | 187, 175 |
| breakdown | as above, with typical's varactor load in the sweep | tt_cold | 364 |
| breakdown | pump code 3 at slow and 0 at fast | slow, fast (-j 2) | 762 |
| breakdown | pump degeneration in res_xhigh_po | slow, fast (typical and tt_cold stopped part-way) | about 850 |
| Kvco dwell | `choose_band` with a 15 ns vctrl dwell | slow, fast, then typical | 475, 229 |
| varactor curve | operating point and 1 MHz `ac` of the disabled cores at code 29, vctrl = vcm - 0.3 to + 0.3 V | as the first row (-j 2, tt_cold stopped in its operating point) | 96 |

A breakdown run takes 340 to 420 s a corner, of which about 230 s is the detector sweep. At typical, slow and
fast it gives the CI run's code, vctrl, Kvco, held slope and detector gain to every printed digit. The settling
and transistor runs of the loop bench, the spur bench and the model (not built) were not run for this note.
