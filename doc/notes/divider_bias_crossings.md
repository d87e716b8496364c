# div2_cml bias over the corner crossings

div2_cml takes ib_cml from the bias cell and mirrors it nine times into each latch tail. Its loads are res_high_po, so the latch swing is ib_cml times a poly resistor. We now take ib_cml almost entirely from the bias cell's pc branch, whose current is the VGS of xm5 over xr2, also res_high_po. The swing then follows that VGS and not the resistor corner. It is largest at ss and -40 °C, where the chain's limit is lowest, and smallest when hot at 1.71 V, where the latches have the least headroom. The loads went from 620 Ω to about 740 Ω.

## Failure

With the usual mix of the corrected outputs (59% from pg, 41% from pc), the model bench at commit 4001da5 found no dividing frequency at all at ss, 1.71 V, 125 °C with low passives, and a negative margin at ss, 1.71 V, -40 °C. The pg branch is a constant-gm current, which rises as the resistors fall and as mobility falls when hot, so it moves ib_cml the wrong way at both crossings:

- At slow with low passives ib_cml was 165 µA (trial deck, schematic chain). At that current the two latches collapse to one balanced state at 4.2 to 4.6 GHz, with both outputs near 1.42 V and no swing left. The same deck with an ideal 120 µA source in place of ib_cml and the old loads also collapsed at 4.6 GHz while it still divided from 5.1 to 6.5 GHz, so the limit there is the current and not the swing.
- At fast, hot and low supply ib_cml was 141 µA, and the chain failed from 4.2 to 5.04 GHz in the trial decks and divided only from 5.5 GHz up. The model bench missed this, because its bisection starts at the oscillator's highest frequency.
- At slow and cold ib_cml was 83 µA and div2_cml drew 1.62 mA. div2_cml itself still divided by 2 with 0.54 V of swing where the chain failed (5.26 GHz), so the limit there is cml2cmos and div15_tspc, which need the swing. Ideal sources of 100, 110 and 120 µA moved the chain's limit to 5.71, 5.94 and 6.17 GHz.

The pc branch alone gives about 96 to 109 µA at these three crossings, inside the window that both ends allow.

## Sizing

| device | value | reason |
|---|---|---|
| xmcml_c (bias) | 204/2 µm, nf=20, 97 µA at typical | VGS/R source, keeps I·R of the loads over the resistor corners |
| xmcml_g (bias) | 12/2 µm, 6 µA at typical | see below |
| Xrl_* (div2_cml) | res_high_po 2.85 by 5.0 µm, about 740 Ω | more swing raised the limit at every corner we ran |

The limit at slow and cold rose with the load at the same bias (trial decks on the pc branch alone): 5.68, 5.87, 5.98 and 6.17 GHz at 620, 680, 740 and 830 Ω. At slow with low passives it rose too, from 6.40 to 6.78 GHz. The larger load also raised the current at which the latches collapse at slow with low passives, from below 120 µA to between 135 and 150 µA (ideal source, 4.2 and 4.6 GHz), against 115 µA from the bias cell. We took 740 Ω, which keeps the lowest latch output at 0.93 V at slow and cold and leaves the typical current as it was.

A pc-only ib_cml made the model bench stop at fast on the helper PFD deck. Its operating point hit an overflow in the kit's resistor body inside fll_pfd during dynamic gmin stepping ("out of range for ^"), and true gmin stepping then completed, but the bench counts the error line as a failed run. Every pc-only size we tried (85 to 224 µm) gave the same line, and any pg mirror on ib_cml (6 or 12 µm) gave a clean log. xmcml_g therefore stays at a tenth of its former width. Its 6 µA moves ib_cml by at most 6% at any corner.

The clock devices, coupling capacitors and bias resistors are unchanged, so the load on the oscillator ports stays (cin_ff 30.4 at slow, divider bench).

## Results

Model bench (`signoff sim signoff/tobrin.toml model --corner X`, and `crossings/passives.toml` for the passives crossings) at commit 46e4fde, extracted core, schematic chain. ib_cml and div2_cml's current are from trial decks of the chain on the bias cell at 4.6 GHz with 0.3 V peak (build/dev/trial), before at commit e18d259 and after at 46e4fde. The div2_cml current counts the vdd_div2 supply alone, without ib_cml.

| run | ib_cml before (µA) | ib_cml after (µA) | div2_cml before (mA) | div2_cml after (mA) | f_max (GHz) | highest dividing (GHz) | margin before (%) | margin after (%) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| typical | 107.0 | 103.4 | 2.02 | 1.96 | 5.023 | 8.820 | 50 | 75.6 | 88 |
| slow | 97.5 | 80.9 | 1.81 | 1.54 | 5.020 | 6.749 | 34 | 34.4 | 55 |
| fast | 120.6 | 129.2 | 2.30 | 2.45 | 4.967 | 12.328 | over 50 | 148.2 | 103 |
| slow and cold | 83.4 | 98.4 | 1.62 | 1.89 | 5.143 | 5.852 | -100 | 13.8 | 85 |
| fast, hot, low supply | 140.7 | 103.9 | 2.45 | 1.90 | 5.042 | 9.853 | 99.1 | 95.4 | 58 |
| slow, low passives | 164.5 | 114.8 | 2.72 | 2.07 | 5.038 | 6.678 | -100 | 32.6 | 76 |
| fast, high passives | 80.4 | 94.4 | 1.59 | 1.84 | 5.059 | 10.858 | 110.5 | 114.6 | 89 |

The margins before are from the model bench at commit 4001da5 (the crossing runs in build/crossings of the main tree and the CI corners as last reported). In the trial decks after the change the chain divides at 4.2 and 4.6 GHz with 0.3 V peak at every corner and crossing, and the divider bench at slow divides over its whole 4.2 to 6.0 GHz sweep. div_free reads 0 in every model run, although the free-running ring at slow is now 5.0 GHz (5.6 GHz before).

The fast corner now divides up to 12.3 GHz, 2.48 times the highest frequency. The bisection fails the run when the chain still divides at 2.6 times, and the threshold at fast moves by about 3% with the trials' path, so that ceiling is close.

## Open

The divider bench at slow and cold (`--corner slow --at temp=-40`) now spends about 14 CPU minutes on the operating point of its main deck. Source stepping fails against the .ic on the div2_cml outputs, and the transient operating point that follows converges slowly. The old bias cell with the new loads converges by source stepping, and so does a pg share of 12 µA (24 µm) in place of 6 µA. That variant has not been run on the benches, so it is not taken. The bench was stopped in its free-running deck, which met the same operating point, and gave no figures. The model bench at the same crossing is not affected (85 CPU seconds).
