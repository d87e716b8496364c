# div2_cml bias over the corner crossings

div2_cml takes ib_cml from the bias cell and mirrors it nine times into each latch tail. Its loads are res_high_po, so the latch swing is ib_cml times a poly resistor. We now take 88% of ib_cml from the bias cell's pc branch, whose current is the VGS of xm5 over xr2, also res_high_po. The swing then follows that VGS and not the resistor corner. It is largest at ss and -40 °C, where the chain's limit is lowest, and smallest when hot at 1.71 V, where the latches have the least headroom. The loads went from 620 Ω to about 740 Ω.

## Failure

With the usual mix of the corrected outputs (59% from pg, 41% from pc), the model bench at commit 4001da5 found no dividing frequency at all at ss, 1.71 V, 125 °C with low passives, and a negative margin at ss, 1.71 V, -40 °C. The pg branch is a constant-gm current, which rises as the resistors fall and as mobility falls when hot, so it moves ib_cml the wrong way at both crossings:

- At slow with low passives ib_cml was 165 µA (trial deck, schematic chain). At that current the two latches collapse to one balanced state at 4.2 to 4.6 GHz, with both outputs near 1.42 V and no swing left. The same deck with an ideal 120 µA source in place of ib_cml and the old loads also collapsed at 4.6 GHz while it still divided from 5.1 to 6.5 GHz, so the limit there is the current and not the swing.
- At fast, hot and low supply ib_cml was 141 µA, and the chain failed from 4.2 to 5.04 GHz in the trial decks and divided only from 5.5 GHz up. The model bench missed this, because its bisection starts at the oscillator's highest frequency.
- At slow and cold ib_cml was 83 µA and div2_cml drew 1.62 mA. div2_cml itself still divided by 2 with 0.54 V of swing where the chain failed (5.26 GHz), so the limit there is cml2cmos and div15_tspc, which need the swing. Ideal sources of 100, 110 and 120 µA moved the chain's limit to 5.71, 5.94 and 6.17 GHz.

The pc branch alone gives about 96 to 109 µA at these three crossings, inside the window that both ends allow.

## Sizing

| device | value | reason |
|---|---|---|
| xmcml_c (bias) | 192/2 µm, nf=20, 91 µA at typical | VGS/R source, keeps I·R of the loads over the resistor corners |
| xmcml_g (bias) | 24/2 µm, 12 µA at typical | operating points of two testbenches, see below |
| Xrl_* (div2_cml) | res_high_po 2.85 by 5.0 µm, about 740 Ω | more swing raised the limit at every corner we ran |

The limit at slow and cold rose with the load at the same bias (trial decks on the pc branch alone): 5.68, 5.87, 5.98 and 6.17 GHz at 620, 680, 740 and 830 Ω. At slow with low passives it rose too, from 6.40 to 6.78 GHz. The larger load also raised the current at which the latches collapse at slow with low passives, from below 120 µA to between 135 and 150 µA (ideal source, 4.2 and 4.6 GHz), against 121 µA from the bias cell. We took 740 Ω, which keeps the lowest latch output at 0.93 V at slow and cold and leaves the typical current as it was.

A pc-only ib_cml made two testbench operating points fail, although the circuit's own operating point was found in both:

- The model bench stopped at fast on its helper PFD deck. Dynamic gmin stepping hit an overflow in the kit's resistor body inside fll_pfd ("out of range for ^"), and true gmin stepping then completed, but the bench counts the error line as a failed run. Every pc-only size we tried (85 to 224 µm) gave the same line.
- The divider bench's main deck at slow and cold failed source stepping against the .ic on the div2_cml outputs, and the transient operating point that followed took about 14 CPU minutes.

A pg mirror of 6 or 12 µm gave a clean PFD log, and 24 µm also let the divider deck converge by source stepping, so xmcml_g stays at a fifth of its former width. Its share of ib_cml is 12% at typical and at most 19% (slow with low passives).

The clock devices, coupling capacitors and bias resistors are unchanged, so the load on the oscillator ports stays (cin_ff 30.4 at slow and 29.4 at slow with low passives, divider bench).

## Results

Model bench (`signoff sim signoff/tobrin.toml model --corner X`, and `crossings/passives.toml` for the passives crossings) at commit db74c12, extracted core, schematic chain. ib_cml and div2_cml's current are from trial decks of the chain on the bias cell at 4.6 GHz with 0.3 V peak (build/dev/trial), before at commit e18d259 and after at db74c12. The div2_cml current counts the vdd_div2 supply alone, without ib_cml.

| run | ib_cml before (µA) | ib_cml after (µA) | div2_cml before (mA) | div2_cml after (mA) | f_max (GHz) | highest dividing (GHz) | margin before (%) | margin after (%) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| typical | 107.0 | 104.3 | 2.02 | 1.98 | 5.022 | 8.822 | 50 | 75.6 | 80 |
| slow | 97.5 | 83.1 | 1.81 | 1.58 | 5.020 | 6.763 | 34 | 34.7 | 59 |
| fast | 120.6 | 128.9 | 2.30 | 2.45 | 4.967 | 12.326 | over 50 | 148.2 | 91 |
| slow and cold | 83.4 | 97.2 | 1.62 | 1.87 | 5.143 | 5.927 | -100 | 15.2 | 76 |
| fast, hot, low supply | 140.7 | 108.5 | 2.45 | 1.98 | 5.042 | 9.932 | 99.1 | 97.0 | 76 |
| slow, low passives | 164.5 | 120.9 | 2.72 | 2.15 | 5.038 | 6.764 | -100 | 34.3 | 73 |
| fast, high passives | 80.4 | 93.3 | 1.59 | 1.82 | 5.059 | 10.853 | 110.5 | 114.5 | 87 |

The margins before are from the model bench at commit 4001da5 (the crossing runs in build/crossings of the main tree and the CI corners as last reported). In the trial decks after the change the chain divides at 4.2 and 4.6 GHz with 0.3 V peak at every corner and crossing. The divider bench divides over its whole 4.2 to 6.0 GHz sweep at slow (commit 46e4fde, 6 µA pg share, div2_cml_ma 1.65, cin_ff 30.4, 152 CPU s) and at slow with low passives (commit f709180, div2_cml_ma 2.23, cin_ff 29.4, margin 32.9%, 161 CPU s). Its div2_cml_ma includes ib_cml and is taken at 4.8 GHz with 0.45 V peak. div_free reads 0 in every model run, although the free-running ring at slow is now 5.0 GHz (5.6 GHz before).

The fast corner now divides up to 12.3 GHz, 2.48 times the highest frequency. The bisection fails the run when the chain still divides at 2.6 times, and the threshold at fast moves by about 3% with the trials' path, so that ceiling is close.
