# Corner crossings

The specification's three corners move process, supply, temperature and the passives together. Slow is ss at 1.71 V and 125 °C with high resistors and capacitors, and fast is ff at 1.89 V and -40 °C with low ones. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI. Every figure here is from a schematic run of the netlists of commit 97ccc30, with junction areas and estimated wire loads.

| crossing | process | supply | temperature | resistors, capacitors | `signoff sim` configuration and options |
|---|---|---|---|---|---|
| slow and cold | ss | 1.71 V | -40 °C | high | `signoff/tobrin.toml BENCH --corner slow --at temp=-40` |
| fast, hot, low supply | ff | 1.71 V | 125 °C | low | `signoff/tobrin.toml BENCH --corner fast --at temp=125 --at vdd=1.71` |
| slow, low passives | ss | 1.71 V | 125 °C | low | `crossings/passives.toml BENCH --corner slow_passives_low` |
| fast, high passives | ff | 1.89 V | -40 °C | high | `crossings/passives.toml BENCH --corner fast_passives_high` |

Each run had its own `--out build/BENCH_CROSSING` (slow_cold, fast_hot_low, slow_passives_low or fast_passives_high) and `-j 1`. Note that two settings need two `--at` options, because commas after `--at` make a sweep of one setting.

`--at` takes vdd, temp or a deck parameter, but not the resistor and capacitor corners. The passives crossings therefore come from a development configuration, crossings/passives.toml, which includes signoff/tobrin.toml and adds the two corners with their own res and cap settings. It lies outside signoff/, where CI signs every configuration, so these corners are not part of sign-off. The deck headers of these runs include the kit's res_low and cap_low parameter and rescap files at slow_passives_low, and the high ones at fast_passives_high.

## Results

No block stopped working, and every row that these benches print holds at all four crossings. CPU time is the user and system time of the whole `signoff sim` command, measured while other simulations shared the machine.

| bench | crossing | figures (schematic) | rows | CPU (s) |
|---|---|---|---|---|
| bias | slow and cold | ib_vco 77.8 µA, ib_cml and ib_buf 78.3 µA, ib_pump 12.9 µA, ib_fll 15.4 µA, ib_ssa 71.5 µA, settles 0.78 µs after en, 0.003 nA with en low | none | 4.7 |
| bias | fast, hot, low supply | ib_vco 131.9 µA, ib_cml and ib_buf 132.3 µA, ib_pump 31.3 µA, ib_fll 26.3 µA, ib_ssa 144.5 µA, settles 0.75 µs, 326 nA with en low | none | 4.0 |
| bias | slow, low passives | ib_vco 154.6 µA, ib_cml and ib_buf 156.0 µA, ib_pump 38.0 µA, ib_fll 30.8 µA, ib_ssa 173.3 µA, settles 0.79 µs, 12.5 nA with en low | none | 4.2 |
| bias | fast, high passives | ib_vco 75.7 µA, ib_cml and ib_buf 75.3 µA, ib_pump 12.6 µA, ib_fll 14.9 µA, ib_ssa 68.9 µA, settles 0.96 µs, 0.007 nA with en low | none | 4.2 |
| ss_buffer | slow and cold | swing 296 mV diff peak, output common mode 670 mV, isolation 49.6 dB, 0.82 mA, input 73.7 fF | none | 7.8 |
| ss_buffer | fast, hot, low supply | swing 556 mV diff peak, output common mode 683 mV, isolation 44.1 dB, 1.58 mA, input 58.5 fF | none | 7.7 |
| ss_buffer | slow, low passives | swing 531 mV diff peak, output common mode 672 mV, isolation 48.7 dB, 1.60 mA, input 58.3 fF | none | 7.3 |
| ss_buffer | fast, high passives | swing 311 mV diff peak, output common mode 750 mV, isolation 45.6 dB, 0.81 mA, input 73.9 fF | none | 7.5 |
| buffer | slow and cold | 1074 mVppd into the serializer input, 3.93 mA | none (output_swing, at least 400 mVppd, is judged on vco_mode) | 2.8 |
| buffer | fast, hot, low supply | 615 mVppd, 3.97 mA | none (as above) | 2.8 |
| buffer | slow, low passives | 551 mVppd, 3.87 mA | none (as above) | 2.6 |
| buffer | fast, high passives | 1131 mVppd, 4.03 mA | none (as above) | 2.7 |
| vco_start | slow and cold | high mode starts (4.935 GHz, 2935 mVppd), low mode starts (4.712 GHz, 2982 mVppd) | start_high_selected, start_low_selected: held | 56.1 |
| vco_start | fast, hot, low supply | high mode starts (4.848 GHz, 2580 mVppd), low mode starts (4.631 GHz, 2629 mVppd) | both held | 53.0 |
| vco_start | slow, low passives | high mode starts (4.938 GHz, 2833 mVppd), low mode starts (4.717 GHz, 2878 mVppd) | both held | 45.6 |
| vco_start | fast, high passives | high mode starts (4.813 GHz, 2784 mVppd), low mode starts (4.593 GHz, 2843 mVppd) | both held | 48.6 |
| divider | slow and cold | divides by 30 from 4.2 to 5.7 GHz (5.8 GHz fails), ratio 1.0 at div15 and div4, 4.09 mW, no output when free-running | none (divider_margin is the model's) | 266.0 |
| divider | fast, hot, low supply | divides by 30 from 4.2 to 6.0 GHz (top of the sweep), ratio 1.0, 4.07 mW, no output when free-running | none | 189.7 |
| divider | slow, low passives | divides by 30 from 4.2 to 6.0 GHz, ratio 1.0, 4.03 mW, no output when free-running | none | 271.2 |
| divider | fast, high passives | divides by 30 from 4.2 to 6.0 GHz, ratio 1.0, 4.71 mW, no output when free-running | none | 276.6 |
| fll | slow and cold | 25 reports with the pump off, 83.0 fC, no misread, window -119.3 / +116.9 mV, PFD windows ±0.51 / ±1.34 ns, pump 250 / 259 µA (5.5% mismatch) | pfd_reports_pump_off, pump_off_charge, window_misreads, window_low_offset, window_high_offset: held | 244.4 |
| fll | fast, hot, low supply | 48 reports with the pump off, 48.4 fC, no misread, window -128.6 / +127.8 mV, PFD windows ±0.31 / ±0.78 ns, pump 259 / 261 µA (2.6%) | all five held | 239.0 |
| fll | slow, low passives | 40 reports with the pump off, 90.3 fC, no misread, window -123.5 / +122.7 mV, PFD windows ±0.36 / ±0.95 ns, pump 258 / 260 µA (2.7%), filter 14.6 kΩ, 21.2 pF | all five held | 228.7 |
| fll | fast, high passives | 35 reports with the pump off, 62.8 fC, no misread, window -148.9 / +146.4 mV, PFD windows ±0.44 / ±1.09 ns, pump 257 / 260 µA (3.5%), filter 18.1 kΩ, 27.0 pF | all five held | 241.5 |
| spur | slow and cold | reference spur -92.7 dBc, kick spur -89.3 dBc, detector gain 0.0259 µA/ps, Kvco 132.9 MHz/V, sampler input 438 mV diff peak | reference_spur, reference_spur_kick: held | 367.5 |
| spur | fast, hot, low supply | reference spur -84.8 dBc, kick spur -87.8 dBc, detector gain 0.0321 µA/ps, Kvco 170.0 MHz/V, sampler input 405 mV diff peak | both held | 357.3 |
| spur | slow, low passives | reference spur -89.7 dBc, kick spur -91.7 dBc, detector gain 0.0326 µA/ps, Kvco 129.9 MHz/V, sampler input 370 mV diff peak | both held | 348.9 |
| spur | fast, high passives | reference spur -83.4 dBc, kick spur -88.8 dBc, detector gain 0.0365 µA/ps, Kvco 163.3 MHz/V, sampler input 465 mV diff peak | both held | 355.3 |

The fourteen runs at the transistor crossings took 1803 CPU seconds (30 minutes), and the fourteen at the passives crossings 1845 CPU seconds (31 minutes). The ss_buffer, buffer, divider and fll figures at the transistor crossings repeat those in the blocks' own notes. The filter figures of the fll bench are the loop_filter cell's own values (16.3 kΩ and 24 pF drawn), read from its admittance.

For comparison we also ran the bias bench at typical, slow and fast (4.0 to 4.2 s each) and vco_start at the same corners (58 to 72 s each), with `--corner CORNER` alone:

| figure (schematic) | typical | slow | fast | slow and cold | fast, hot, low supply | slow, low passives | fast, high passives |
|---|---|---|---|---|---|---|---|
| ib_vco (µA), bias | 100.2 | 92.9 | 111.7 | 77.8 | 131.9 | 154.6 | 75.7 |
| ib_pump (µA), bias | 20.1 | 20.8 | 20.3 | 12.9 | 31.3 | 38.0 | 12.6 |
| ib_ssa (µA), bias | 100.3 | 98.4 | 106.4 | 71.5 | 144.5 | 173.3 | 68.9 |
| high mode, code 8 (GHz), vco_start | 4.874 | 4.831 | 4.906 | 4.935 | 4.848 | 4.938 | 4.813 |
| low mode, code 8 (GHz), vco_start | 4.652 | 4.618 | 4.678 | 4.712 | 4.631 | 4.717 | 4.593 |
| port swing, low mode (mVppd), vco_start | 2937 | 2735 | 2993 | 2982 | 2629 | 2878 | 2843 |

## What the crossings show

- **Bias spread.** The bias block holds its outputs within -8% and +12% over the three corners, but not at the crossings, where process, temperature and the resistors no longer cancel. At the transistor crossings ib_vco moves by -22% and +32%, and ib_pump, which comes from the constant-gm core alone, by -35% and +56%. The passives crossings spread them most, because the currents follow the poly resistors and the three corners pair the high resistors with ss and the low ones with ff. With low resistors at ss and 125 °C, ib_vco rises by 54% and ib_pump by 89%, and with high resistors at ff and -40 °C they fall by 24% and 37%. Over the seven cases ib_vco spans 75.7 to 154.6 µA (2.0:1) and ib_pump 12.6 to 38.0 µA (3.0:1). With en low, the sunk outputs leak up to 326 nA at fast, hot and low supply, against 12.5 nA at slow and at slow with low passives (125 °C). The bias settles within 0.96 µs in every run.
- **Benches with ideal references.** Only the bias and ss_buffer benches (and the loop bench) take their references from the bias block. vco_start, spur, fll, divider and buffer feed each block from ideal 100 µA and 20 µA sources, so their crossing runs hold the references at nominal while the bias block moves them as above. The oscillator's start at 75.7 and 78 µA and the pump's gain at 12.6 to 38.0 µA are therefore not covered by these runs. The output buffer alone was run by hand at 78 µA, slow and cold (841 mVppd, output buffer note).
- **Loop gain.** With ideal references the spur bench gives detector gain times Kvco of 0.61 of typical at slow and cold, 0.97 at fast, hot and low supply, 0.75 at slow with low passives and 1.06 at fast with high passives (0.66 at slow and 1.13 at fast, from the spur bench figures in the spur kick note). That is a spread of 1.85:1 over the seven cases, which the passives crossings do not widen. The ss_buffer bench, which takes its reference from the bias block, gives a schematic sampler swing of 296, 556, 531 and 311 mV at the four crossings, where the spur bench's sampler saw 438, 405, 370 and 465 mV. If the detector gain follows that swing, the loop gain at the crossings becomes 0.42, 1.33, 1.08 and 0.71 of typical, 3.2:1 over the seven cases, against the about 1.94:1 that the bandwidth row's 2 to 4 MHz allows (design review LR-5).
- **Filter resistor.** The product above leaves out the loop filter, whose resistor sets the proportional path and moves with the resistor corner (14.6 kΩ with low passives and 18.1 kΩ with high, fll bench, schematic). Detector gain times Kvco times that resistor spans 1.76:1 over the four crossings, lowest at slow and cold and at slow with low passives, and highest at fast with high passives, where the high resistor adds to the transistors' gain. The three corners have no filter figures in these runs. These loop gain figures are estimates from the benches, not runs, and the bandwidth and margin rows are the model's, which does not exist yet.
- **Oscillator range.** At code 8 (vco_start, schematic) the oscillator runs 94 to 104 MHz above the slow corner at slow and cold, and 47 to 58 MHz below the fast corner at fast, hot and low supply. The passives alone move it further, 99 to 107 MHz above the slow corner with low passives and 85 to 93 MHz below the fast corner with high passives. Shifting the tuning bench's slow and fast figures by those amounts gives about 4.53 to 5.16 GHz at both slow crossings, 4.48 to 5.04 GHz at fast, hot and low supply and 4.44 to 5.01 GHz at fast with high passives, which all still cover 4.65 to 4.88 GHz. This is an estimate, because the tuning bench was not run at the crossings, and band overlap is not covered.
- **Divider.** At slow and cold the chain stops dividing by 30 between 5.7 and 5.8 GHz, the lowest top of any run, and both passives crossings divide up to the top of the sweep (6.0 GHz). Over the estimated highest oscillator frequency (5.16 GHz) that is a margin of about 10% at slow and cold and at least 16% with low passives, and the divider_margin row needs 5%.
- **Reference spur.** The vctrl ripple spur at fast with high passives (-83.4 dBc, 132 µV of ripple) is the highest of all runs, with fast, hot and low supply next (-84.8 dBc). Both are still at least 38 dB inside the row.
- **Output buffer.** The swing into the serializer input falls to 551 mVppd at slow with low passives and 615 mVppd at fast, hot and low supply, with 0.3 V peak drive and an ideal 100 µA reference. The bias block gives 156 and 132 µA there, which should raise the swing, but those cases were not run.

## Not run

- **tuning and vco_mode.** These were left out of the crossing runs, so the range, band overlap, mode, synchronisation and output swing rows are not run at the crossings. The loop bench ran at the two transistor crossings, below.
- **Mismatch.** No mismatch samples were run at the crossings.
- **Blocks fed from the bias block.** As above, only the ss_buffer bench combines a block with the bias block's spread at the crossings.

## Model and loop benches at the crossings

After the tail filter, the isolation buffer's swing replica and the pump's re-centred gain, the model bench was
run at the four crossings (`make crossings` runs it with the block benches, outside CI). The table below is
from the shorter model bench of commit 3cebf35 (doc/notes/model_bench.md), whose netlists are those of commit
d73eacb; the three corners are from the CI run of d73eacb. Each figure is from the model fitted to schematic runs
of the blocks at the crossing. The loop gain is the detector gain times the filter R times Kvco of each landing
case, against the geometric middle of typical's cases in that CI run (0.0354 µA/ps, 16.3 kΩ, 114 to 174 MHz/V).

| run | detector (µA/ps) | R (kΩ) | Kvco over the cases (MHz/V) | loop gain against typical | bandwidth over the cases (MHz) | least margin (deg) | lock, relock (µs) | divider margin (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| typical (CI) | 0.0354 | 16.3 | 114 to 174 | 0.81 to 1.24 | 3.25 to 5.03 | 57.6 | 54.1, 54.5 | 50 | 102 |
| slow (CI) | 0.0232 | 19.5 | 80 to 112 | 0.44 to 0.62 | 1.74 to 2.48 | 61.9 | 54.1, 53.3 | 20 | 96 |
| fast (CI) | 0.0446 | 13.6 | 150 to 209 | 1.12 to 1.57 | 4.59 to 6.50 | 57.3 | 54.1, 53.3 | 50 | 101 |
| slow and cold | 0.0336 | 17.9 | 85 to 98 | 0.63 to 0.72 | 2.50 to 2.90 | 61.4 | 54.1, 54.5 | 5 | 121 |
| fast, hot, low supply | 0.0314 | 14.8 | 110 to 217 | 0.63 to 1.24 | 2.54 to 5.12 | 59.2 | 54.1, 54.5 | 50 | 123 |
| slow, low passives | 0.0318 | 14.6 | 97 to 168 | 0.55 to 0.96 | 2.23 to 3.89 | 60.5 | 54.1, 54.5 | 20 | 114 |
| fast, high passives | 0.0351 | 18.1 | 67 to 162 | 0.52 to 1.27 | 2.07 to 5.01 | **54.6** | 54.1, 53.3 | 50 | 132 |

Over the three corners and four crossings the loop gain spans 0.44 to 1.57 of typical's middle, 3.5:1, against
the 1.94:1 that the bandwidth row allows. Within one run Kvco along the varactor's curve (up to 2.4:1 at fast with
high passives) is the larger part, and from run to run the detector gain times R moves by 0.45 to 0.64
(µA/ps times kΩ), 1.4:1. The bandwidth misses at fast and high passives and at fast, hot and low supply, as at
typical and fast. The phase margin misses at fast and high passives, 54.6 degrees in the case with Kvco of
162 MHz/V, where the high passives put the filter's zero and pole lower. Both stay listed in signoff/pending.
The slow and cold crossing holds the divider margin with nothing to spare (5% against at least 5%). Against the
earlier model bench (commit 7fb2839) the worst bandwidth, the margin and the detector gain moved by at most 2.2%
at the crossings.

The loop bench ran at the two transistor crossings (`make loop-crossings`), schematic:

| crossing | commit | code, Kvco | settling run: lock_err_ps, ratio_err_ppm | step_err_pct | transistor run: count, mean error, detector | power | CPU (s) |
|---|---|---|---|---|---|---|---|
| slow and cold | 7fb2839 with the 2 ps retry | low 5, 86.2 MHz/V | 4.29, 1.26 (settled to 576 ns) | 13.9 | 30.0014, 13.3 ps, 0.0252 µA/ps (sweep 0.0309) | 23.5 mW | 2133 |
| fast, hot, low supply | 7fb2839 | | not printed | | stopped on the charge-zero check, -0.50 ps | | |
| slow and cold | 5d59022 | low 5, 86.2 MHz/V | 4.43, 1.41 (settled to 563 ns) | 14.6 | 30.0014, 23.8 ps, 0.0241 µA/ps (sweep 0.0314) | 23.5 mW | 1208 |
| fast, hot, low supply | 5d59022 | high 11, 149.1 MHz/V | **9.67**, 24.0 (run to 426 ns) | 12.5 | 30.0015, 7.1 ps, 0.0272 µA/ps (sweep 0.0313) | 32.9 mW | 1298 |

At slow and cold every loop row holds in both runs, and the open-loop decks needed the last retry at 2 ps. At
fast, hot and low supply the 7fb2839 run failed on purpose after its transistor run, whose mean error lay
0.50 ps from the sweep's charge zero with the 10 ps start of that commit (see the loop start note), so it
printed none of its figures.

The 5d59022 runs (`signoff sim signoff/tobrin.toml loop --corner slow --at temp=-40 --out
build/crossings/loop-slow-cold` and `--corner fast --at temp=125 --at vdd=1.71 --out
build/crossings/loop-fast-hot-low`) have the 20 ps transistor start and the sweep and settling run at 25 steps
a cycle (CPU time of the transistor loop, third cut). Both transistor runs now print their figures and pull the right way. CPU is the
bench's cpu_s, with two loop runs and other simulations on the machine.

| part (s) | slow and cold | fast, hot, low supply |
|---|---|---|
| bank and tuning runs, varactor load, filter | 158 (bank runs at 0.936 and 0.48 of the step) | 141 |
| detector sweep | 66 | 60 |
| settling run | 484 (563 ns) | 425 (426 ns) |
| phase run | 70 | 85 |
| transistor run | 429 | 586 |
| whole bench (cpu_s), `signoff sim` user time | 1208, 1346 | 1298, 1303 |

At fast, hot and low supply the lock rows miss (lock_err_ps 9.67 against at most 5), and every other loop row
holds. The settling run starts 30 ps out, crosses zero after about 18 cycles, undershoots to -10.6 ps near
cycle 40 and is still at -8.2 ps when it stops. The model, fitted at the same crossing, left 4 ps after 56
cycles, and the run was stopped on that. Two measurements point at a static offset on top of the integral
tail:

- the sweep puts the pump's charge zero 2.77 ps on the other side of the held zero, where the three corners
  and slow and cold put it 1.2 to 1.7 ps on the positive side;
- the port crossings sit 5.0 ps from the sweep's lock delay on average over the last ten cycles
  (settle_edge_offset_ps), against at most 1.3 ps either way at the other runs.

The model carries neither offset, so its step response cannot show where this loop settles. We have
not run the settling run longer at this crossing or separated the two. The circuits were not changed here,
so the miss stays listed (crossing_fast_hot_low_lock).

None of these crossings has been run since the oscillator core was drawn, its coil brought down to 349 um and
its bank made larger (doc/notes/vco_core_layout.md). The figures above belong to the schematic core.

## Model and loop benches at the crossings on the drawn core

We ran the loop and model benches at the four crossings on the drawn core as it now stands: cut arrays, port
leads of 0.80 Ω and 0.053 nH, the 334 µm coil, the settling run that stops on its own error and the transistor
run's division and correction (commit 4001da5, and e18d259 for the loop at the passives crossings, which changed
only plot labels). Every run is the extracted vco_core with the schematics of the other blocks, through
`signoff sim` (signoff/tobrin.toml with `--at`, crossings/passives.toml for the passives corners). The fast
corner's own loop run (ff, 1.89 V, -40 °C) is listed beside them, because the loop bench had not run there on
this core before.

| loop bench | ss, 1.71 V, -40 °C | ff, 1.71 V, 125 °C | ss, low passives | ff, high passives | fast corner |
|---|---|---|---|---|---|
| settling run stop (ns), settled | 725.6, yes | 800, **no** | 544.2, yes | 381.5, yes | 406.5, yes |
| lock_err_ps (at most 5) | 3.91 | 4.92 | 3.93 | 3.86 | 3.97 |
| ratio_err_ppm (at most 100) | 0.84 | 2.84 | 5.06 | 2.72 | 5.52 |
| step_err_pct (at most 20) | 16.8 | 3.7 | 12.8 | 14.4 | 13.8 |
| transistor start offset (ppm) | -31 | -20 | -138 | -56 | -152 |
| transistor_division (29.99 to 30.01) | 30.0008 | 30.0018 | 30.0018 | 30.003 | 30.0018 |
| transistor_correction, cycles judged, wrong | 1, 10, 0 | 1, 7, 0 | 1, 10, 0 | 1, 9, 0 | 1, 8, 0 |
| power_mw (a row at typical only) | 24.1 | 33.1 | 36.5 | 28.0 | 38.2 |
| cpu_s | 607 | 614 | 534 | 463 | 472 |

| model bench | ss, 1.71 V, -40 °C | ff, 1.71 V, 125 °C | ss, low passives | ff, high passives |
|---|---|---|---|---|
| Kvco over the cases (MHz/V) | 71 to 77 | 127 to 163 | 86 to 165 | 76 to 154 |
| bandwidth over the cases (MHz, 2 to 4) | 2.08 to 2.26 | 2.89 to 3.74 | 2.01 to 3.82 | 2.43 to **4.81** |
| least phase margin (deg, at least 55) | 61.4 | 60.0 | 58.7 | **53.5** |
| lock, relock (µs, at most 80) | 54.1, 54.5 | 54.1, 54.5 | 54.1, 54.5 | 54.1, 54.5 |
| oscillator's highest frequency (GHz) | 5.144 | 5.041 | 5.036 | 5.060 |
| highest dividing frequency (GHz), margin (at least 5%), commit 4001da5 | none, **-100%** | 10.03, 99% | none, **-100%** | 10.65, 110% |
| the same after the div2_cml bias change, commit db74c12 | 5.927, 15.2% | 9.932, 97.0% | 6.764, 34.3% | 10.853, 114.5% |
| cpu_s | 75 | 59 | 75 | 83 |

- The settling run at ff, 1.71 V, 125 °C reached its longest run without settling, and its last ten cycles read
  4.92 ps, inside the row. The earlier run on the core before its port leads were simulated read 5.70 ps there.
- Both transistor rows hold at every crossing, and the pump's charge had the right sign in every judged cycle.
- At ff, -40 °C with high passives the bandwidth and margin still miss, and they wait for the loop-gain
  calibration (crossing_fast_passives_high_bandwidth and _phase_margin in the pending list). At ff, 1.71 V,
  125 °C the bandwidth now holds (3.74 MHz against 5.12 before the core was drawn).
- The divider trial (0.3 V peak on each port, the divider bench's smallest port swing, div2_cml on the bias
  cell) found no dividing frequency at ss and -40 °C, where the chain fails from 5.14 GHz up, and at ss with
  low passives, where it fails even at 4.8 GHz. The bias cell's ib_cml is 155 µA at the latter, and the same
  trial deck, run by hand with an ideal source in place of ib_cml, divides cleanly by 30 at 4.8 GHz with 100 µA,
  collapses at 130 µA and misses at 155 µA.
  In operation the chain divides at both crossings: the transistor runs above count 30.0008 and 30.0018 with
  the cores' own swing of about 3.2 Vppd. The margin at the smallest port swing is what was lost.
- div2_cml now takes ib_cml mostly from the bias cell's VGS-over-R branch, so its swing holds over the
  resistor corners, and its loads are 740 Ω (divider_bias_crossings.md). The chain then divides at every
  corner and crossing, with the margins in the row below the first. The loop runs above were made before
  that change, and the model bench's other figures come from the runs of commit 4001da5.

## Model bench after the margin fix

The model bench now reads the detector gain at the stable zero and the varactor load of the running cores, and
loop_filter's C2 is 0.82 pF. Its bandwidth and margin at the four crossings after that change are in
doc/notes/loop_margin_measurement.md, and they replace those in the table above. Its other figures did not
move: lock and relock 54.1 and 54.4 to 54.5 µs, and divider margins of 15.2%, 96.8%, 34.3% and 113.7%.
