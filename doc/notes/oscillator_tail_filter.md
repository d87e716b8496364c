# Oscillator tail filter and bypass

The tail mirror gate of vco_core (gtail) now sits behind a low-pass, so the bias cell's noise on ib_vco reaches the tails and the port common-mode replica only below about 80 kHz, far inside the loop bandwidth. A one-shot made from the en pin shorts the filter resistor for about 1 µs after every rising edge of en, so the tails come back within the logic's 1 µs wait at start-up and at every mode change. The cores also run at 40 times the mirror current in place of 25, where the rails hold their swing and the frequency follows the current less.

## Design

| part | device | size | reason |
|---|---|---|---|
| mirror diode | pfet_01v8 | 3/0.25 µm, 2 fingers | a fortieth of each 120/0.25 µm tail |
| filter resistor (xrtail) | res_xhigh_po | 0.35 × 13.5 µm, about 98 kΩ | below 100 kΩ, so its own noise stays small |
| filter capacitor (xctail) | cap_mim_m3_1 to vdd | 100 × 100 µm, 20 pF | 81 kHz with xrtail at typical (91 kHz at the low capacitor corner) |
| bypass | pfet_01v8 4/0.15 µm and nfet_01v8 2/0.15 µm in parallel | | the n device carries the last 0.5 V, where the p device turns off |
| off pull-up (xmenoff) | pfet_01v8 on the filtered node | 64/0.15 µm, 16 fingers | four times the 16 µm device that lifted 20 pF by 0.5 V within 3 ns, so the cores have died away when the switches move |
| one-shot delay | res_xhigh_po 0.35 × 64 µm (460 kΩ) and 4 pF MIM | | about 1 µs to the inverter threshold |
| one-shot reset | nfet_01v8 1/0.15 µm on enb | | empties the delay within 20 ns of en falling |
| replica (xmrepp) | pfet_01v8, gate on the filtered node | 6/0.25 µm | twice the diode, 200 µA, so the varactor offset stays as drawn |

en drives an inverter pair, and the buffered copy charges the delay node through the 460 kΩ resistor. A slow inverter (L = 1 µm) and a NAND with en make the active-low bypass, which is on from the rising edge of en until the delay node crosses the inverter threshold. en low resets the delay node, so a new rising edge always gives a full pulse. While en is low the pull-up holds the filtered node at vdd, which turns off both tails and the replica.

After a rising edge, ib_vco alone pulls the 20 pF from vdd to the diode voltage, about 1.3 V below vdd. That takes roughly C·ΔV/I, 0.26 µs at 100 µA and 0.35 µs at 75 µA, the lowest current that the bias cell gives at any crossing. The settling after that runs with the diode's own conductance through the bypass.

## Tail recovery

The oscillator benches run a recovery deck before their oscillating decks (see the note on the oscillator benches with a slow tail enable). It gives, after the start-up edge (schematic, bias cell, vco_start runs of this design):

| corner | 90% of the settled core supply | 98% | at the end of the 1 µs wait | bypass pulse |
|---|---|---|---|---|
| typical | 365 ns | 475 ns | 100.0% | 980 ns |
| slow | 436 ns | 591 ns | 100.0% | 1099 ns |
| fast | 301 ns | 380 ns | 100.0% | 702 ns |

The mode-change edge, after the logic's eighteen-cycle tails-off gap, gives the same figures within 1 ns (vco_mode, typical). In every run the bypass outlasts the tails' settling.

## Frequency against tail current

We measured df/dI at code 8 with a development deck: the core with its loads (vco_loads, ideal 100 µA into the loads), vctrl held at vcm through 1 kOhm onto 20 pF, sampler clocks held, en high from the operating point, a 300 fC kick, and the frequency of core A from 10 to 16 ns. Two runs at 95 and 105 µA into ibias give each figure (schematic).

| corner | before, high / low mode (MHz/µA) | after, high / low mode (MHz/µA) |
|---|---|---|
| typical | -3.35 / -2.99 | -1.81 / -1.61 |
| slow | -1.70 / -1.53 | -1.08 / -0.98 |
| fast | -4.80 / -4.36 | -3.18 / -2.80 |

"Before" is the netlist of the previous commit (no filter, 25 times the mirror), "after" the design above. At typical the swing grew by 3% for 10% more current before, and by 1.3% after.

We first tried the other way, toward a tail at the edge of the current-limited regime. At typical a 6.4 µm diode (18.75 times) gave -3.41 / -3.16 MHz/µA with 2.60 Vppd, and an 8 µm diode (15 times) -3.09 / -2.85 MHz/µA with 2.42 Vppd, while the frequency rose by 90 and 150 MHz. With less current the swing still followed the current by about a third, and the frequency followed the swing. A 3.6 µm diode (33 times) gave -2.43 / -2.16 and a 3 µm diode (40 times) -2.07 / -1.83 MHz/µA, with the replica still at the diode's ratio. Setting the replica back to 200 µA gave the figures in the table, because the vvar offset then no longer moves with the ratio. The 40 times mirror puts the cores at 5.06 mA at typical (tuning bench, schematic), the plan's 2 × 2.5 mA, where the README gives 4.09 mA for the old cores.

## Rows

Schematic runs of this design with the bias cell's currents and the 64/0.15 µm off pull-up, made after the isolation buffers (ss_buffer) in the loads had changed. "Mismatch" is the eight samples of the vco_mode rows at typical.

| row | limit | typical | slow | fast | mismatch, worst |
|---|---|---|---|---|---|
| range_low (GHz) | at most 4.65 | 4.4332 | 4.4365 | 4.3954 | |
| range_high (GHz) | at least 4.88 | 5.0238 | 5.0586 | 4.9253 | |
| band_overlap (MHz) | at least 1 | 79.96 | 54.07 | 78.73 | |
| high / low mode start | 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| other resonance, high / low (dBc) | at most -40 | -81.1 / -82.4 | -86.0 / -90.0 | -84.6 / -86.8 | -82.2 / -70.6 |
| sync, high / low (deg) | at most 10 | 0.25 / 0.13 | 0.43 / 0.28 | 0.12 / 0.06 | 0.36 / 0.20 |
| mode_change | 1 | 1 | 1 | 1 | 1 |
| swing at the mode switch (mVppd) | below 100, inside mode_change | 6.7 | 12.2 | 4.1 | 7.6 |
| output_swing (mVppd) | at least 400 | 992 | 971 | 970 | 962 |
| start_high_selected, start_low_selected | 1 | 1, 1 | 1, 1 | 1, 1 | |

The tuning bench sweeps the codes upward. At fast both vcm + 0.4 V decks stopped at 4 ps on the varactor model's overflow and ran again at 2 ps (see the note on the tuning decks that stopped at fast). At typical and slow every deck ran at 4 ps. The typical figures lie 9 and 12 MHz above those of the earlier bench runs (4.4245 to 5.0118 GHz), which were made before the isolation buffers changed. We did not separate that change from the pull-up, which carries no current while en is high.

The vco_mode runs at slow and fast, and the nominal typical run, left out the mismatch samples (`--samples 0`). A second typical run with its eight samples, two at a time, repeated the nominal figures and gave the mismatch column.

## Noise

The noise bench stops with the new core (see the note on other benches after the tail filter). In a copy of the project whose loop and noise bench decks add `.options noopiter`, and nothing else, it gave at typical (schematic, estimate from simulated sensitivities and device noise, 598 CPU seconds):

| part | before (README) | after |
|---|---|---|
| jitter | 2.62 ps | 0.445 ps |
| bias and supply | 2.58 ps | 0.071 ps |
| oscillator | | 0.086 ps |
| reference path | | 0.402 ps |
| sampler and pump | | 0.145 ps |
| loop filter | | 0.057 ps |
| supply pushing | -201 MHz/V | -397 MHz/V |
| 20 mV ripple at 1 MHz | 51.6 ps | 90.3 ps |

The pushing doubled, because the 40 times tails run further into triode and the core current follows the supply more. The ripple row already missed by two orders of magnitude and waits for the regulated supply.

## CPU

User CPU seconds of one run as the bench prints it (cpu_s, the ngspice children), schematic, while other simulations shared the machine:

| bench | typical | slow | fast | share |
|---|---|---|---|---|
| tuning | 313.5 | 266.9 | 427.9 | 240 |
| vco_mode | 231.2, samples 151 to 280 | 265.1 | 254.0 | 240 |
| vco_start | 47.1 | 45.3 | 50.6 | 60 |

The fast tuning figure includes the two vcm + 0.4 V decks that stopped at 4 ps before their 2 ps runs. Every tuning run shared the machine with two other simulations of ours and with those of other projects, and the same typical bench took 207 s in an earlier, less loaded run.

## Runs

All figures are from schematic runs with junction areas and estimated wire loads, made with `PYTHONPATH=$PWD signoff sim signoff/tobrin.toml BENCH --corner CORNER` (vco_mode at slow and fast, and one run at typical, with `--samples 0`). The df/dI and noise figures come from the earlier design with the 16/0.15 µm pull-up, which does not conduct while en is high, and from development decks outside the repository, as described above.
