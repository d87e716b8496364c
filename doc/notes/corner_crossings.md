# Corner crossings

The specification's three corners move process, supply, temperature and the passives together. Slow is ss at 1.71 V and 125 °C with high resistors and capacitors, and fast is ff at 1.89 V and -40 °C with low ones. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI. Every figure here is from a schematic run of the netlists of commit 97ccc30, with junction areas and estimated wire loads.

| crossing | process | supply | temperature | resistors, capacitors | options of `signoff sim signoff/tobrin.toml BENCH` |
|---|---|---|---|---|---|
| slow and cold | ss | 1.71 V | -40 °C | high | `--corner slow --at temp=-40` |
| fast, hot, low supply | ff | 1.71 V | 125 °C | low | `--corner fast --at temp=125 --at vdd=1.71` |
| passives against transistors | ss with low, ff with high | | | | not run, see below |

Each run had its own `--out build/BENCH_slow_cold` or `--out build/BENCH_fast_hot_low` and `-j 1`. Note that two settings need two `--at` options, because commas after `--at` make a sweep of one setting.

## Results

No block stopped working, and every row that these benches print holds at both crossings. CPU time is the user and system time of the whole `signoff sim` command, measured while other simulations shared the machine.

| bench | crossing | figures (schematic) | rows | CPU (s) |
|---|---|---|---|---|
| bias | slow and cold | ib_vco 77.8 µA, ib_cml and ib_buf 78.3 µA, ib_pump 12.9 µA, ib_fll 15.4 µA, ib_ssa 71.5 µA, settles 0.78 µs after en, 0.003 nA with en low | none | 4.7 |
| bias | fast, hot, low supply | ib_vco 131.9 µA, ib_cml and ib_buf 132.3 µA, ib_pump 31.3 µA, ib_fll 26.3 µA, ib_ssa 144.5 µA, settles 0.75 µs, 326 nA with en low | none | 4.0 |
| ss_buffer | slow and cold | swing 296 mV diff peak, output common mode 670 mV, isolation 49.6 dB, 0.82 mA, input 73.7 fF | none | 7.8 |
| ss_buffer | fast, hot, low supply | swing 556 mV diff peak, output common mode 683 mV, isolation 44.1 dB, 1.58 mA, input 58.5 fF | none | 7.7 |
| buffer | slow and cold | 1074 mVppd into the serializer input, 3.93 mA | none (output_swing, at least 400 mVppd, is judged on vco_mode) | 2.8 |
| buffer | fast, hot, low supply | 615 mVppd, 3.97 mA | none (as above) | 2.8 |
| vco_start | slow and cold | high mode starts (4.935 GHz, 2935 mVppd), low mode starts (4.712 GHz, 2982 mVppd) | start_high_selected, start_low_selected: held | 56.1 |
| vco_start | fast, hot, low supply | high mode starts (4.848 GHz, 2580 mVppd), low mode starts (4.631 GHz, 2629 mVppd) | both held | 53.0 |
| divider | slow and cold | divides by 30 from 4.2 to 5.7 GHz (5.8 GHz fails), ratio 1.0 at div15 and div4, 4.09 mW, no output when free-running | none (divider_margin is the model's) | 266.0 |
| divider | fast, hot, low supply | divides by 30 from 4.2 to 6.0 GHz (top of the sweep), ratio 1.0, 4.07 mW, no output when free-running | none | 189.7 |
| fll | slow and cold | 25 reports with the pump off, 83.0 fC, no misread, window -119.3 / +116.9 mV, PFD windows ±0.51 / ±1.34 ns, pump 250 / 259 µA (5.5% mismatch) | pfd_reports_pump_off, pump_off_charge, window_misreads, window_low_offset, window_high_offset: held | 244.4 |
| fll | fast, hot, low supply | 48 reports with the pump off, 48.4 fC, no misread, window -128.6 / +127.8 mV, PFD windows ±0.31 / ±0.78 ns, pump 259 / 261 µA (2.6%) | all five held | 239.0 |
| spur | slow and cold | reference spur -92.7 dBc, kick spur -89.3 dBc, detector gain 0.0259 µA/ps, Kvco 132.9 MHz/V, sampler input 438 mV diff peak | reference_spur, reference_spur_kick: held | 367.5 |
| spur | fast, hot, low supply | reference spur -84.8 dBc, kick spur -87.8 dBc, detector gain 0.0321 µA/ps, Kvco 170.0 MHz/V, sampler input 405 mV diff peak | both held | 357.3 |

The fourteen runs took 1803 CPU seconds (30 minutes). The ss_buffer, buffer, divider and fll figures repeat those in the blocks' own notes.

For comparison we also ran the bias bench at typical, slow and fast (4.0 to 4.2 s each) and vco_start at the same corners (58 to 72 s each), with `--corner CORNER` alone:

| figure (schematic) | typical | slow | fast | slow and cold | fast, hot, low supply |
|---|---|---|---|---|---|
| ib_vco (µA), bias | 100.2 | 92.9 | 111.7 | 77.8 | 131.9 |
| ib_pump (µA), bias | 20.1 | 20.8 | 20.3 | 12.9 | 31.3 |
| ib_ssa (µA), bias | 100.3 | 98.4 | 106.4 | 71.5 | 144.5 |
| high mode, code 8 (GHz), vco_start | 4.874 | 4.831 | 4.906 | 4.935 | 4.848 |
| low mode, code 8 (GHz), vco_start | 4.652 | 4.618 | 4.678 | 4.712 | 4.631 |
| port swing, low mode (mVppd), vco_start | 2937 | 2735 | 2993 | 2982 | 2629 |

## What the crossings show

- **Bias spread.** The bias block holds its outputs within -8% and +12% over the three corners, but not at the crossings, where process and temperature no longer cancel. ib_vco moves by -22% and +32%, and ib_pump, which comes from the constant-gm core alone, by -35% and +56%. With en low, the sunk outputs leak up to 326 nA at fast, hot and low supply, against 12.5 nA at slow (125 °C).
- **Benches with ideal references.** Only the bias and ss_buffer benches (and the loop bench) take their references from the bias block. vco_start, spur, fll, divider and buffer feed each block from ideal 100 µA and 20 µA sources, so their crossing runs hold the references at nominal while the bias block moves them as above. The oscillator's start at 78 µA and the pump's gain at 12.9 and 31.3 µA are therefore not covered by these runs. The output buffer alone was run by hand at 78 µA, slow and cold (841 mVppd, output buffer note).
- **Loop gain.** With ideal references the spur bench gives detector gain times Kvco of 0.61 of typical at slow and cold and 0.97 at fast, hot and low supply (0.66 at slow and 1.13 at fast, from the spur bench figures in the spur kick note). That is a spread of 1.85:1 over the five cases. The ss_buffer bench, which takes its reference from the bias block, gives a sampler swing of 296 and 556 mV at the crossings, where the spur bench's sampler saw 438 and 405 mV. If the detector gain follows that swing, the loop gain at the crossings becomes 0.42 and 1.33 of typical, 3.2:1 over the five cases, against the about 1.94:1 that the bandwidth row's 2 to 4 MHz allows (design review LR-5). This is an estimate from the two benches, not a run, and the bandwidth and margin rows are the model's, which does not exist yet.
- **Oscillator range.** At code 8 the oscillator runs 94 to 104 MHz above the slow corner at slow and cold, and 47 to 58 MHz below the fast corner at fast, hot and low supply. Shifting the tuning bench's slow and fast figures by those amounts gives about 4.53 to 5.16 GHz and 4.48 to 5.04 GHz, which still cover 4.65 to 4.88 GHz. This is an estimate, because the tuning bench was not run at the crossings, and band overlap is not covered.
- **Divider.** At slow and cold the chain stops dividing by 30 between 5.7 and 5.8 GHz, the lowest top of any run. Over the estimated highest oscillator frequency there (5.16 GHz) that is a margin of about 10%, and the divider_margin row needs 5%.
- **Reference spur.** The vctrl ripple spur at fast, hot and low supply (-84.8 dBc) is higher than at any of the three corners, and still 40 dB inside the row.
- **Output buffer.** The swing into the serializer input falls to 615 mVppd at fast, hot and low supply with 0.3 V peak drive and an ideal 100 µA reference. The bias block gives 132 µA there, which should raise it, but that case was not run.

## Not run

- **Passives against transistors.** `signoff sim` cannot set the resistor and capacitor corners. Its `--at` takes vdd, temp or a deck parameter, and `--at res=high --at cap=high` stops with "the deck of bench bias never uses {cap}". The corners' res and cap are set only in the locked corner table, so ss with low passives and ff with high passives were not simulated.
- **tuning, vco_mode and loop.** These take about 7, 8 and 46 CPU minutes a corner and were left out. The range, band overlap, mode, synchronisation, output swing and lock rows are therefore not run at the crossings.
- **Mismatch.** No mismatch samples were run at the crossings.
- **Blocks fed from the bias block.** As above, only the ss_buffer bench combines a block with the bias block's spread at the crossings.
