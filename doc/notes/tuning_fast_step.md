# Tuning decks that stopped at fast

With the 40 times cores, both vcm + 0.4 V decks of the tuning bench stopped at fast with the varactor model's `out of range for cosh`. The high-mode deck stopped 6.04 ns into the run, 140 ps into the 200 ps edge on which bit 0 turns on for code 3. Up to that point the cores ran at 3.48 Vppd, the largest swing of any corner, with vctrl 0.4 V above vcm, where the varactors' C-V curve is steepest. Steps of 3.8 to 4.1 ps and 400 ps bit edges all stopped the same way, so range_low, range_high and band_overlap had no figure at fast.

## What we tried

We ran copies of the bench's high-mode vcm + 0.4 V deck at fast to 12 ns, which covers five code edges (schematic, bias cell, loads):

| method | result | code 0 to 2 (GHz) | swing (Vppd) | CPU (s) |
|---|---|---|---|---|
| trap, 4 ps (bench) | stops at 6.04 ns | 4.9229, 4.9073, 4.8894 | 3.48 | |
| trap, 2 ps | runs | 4.9253, 4.9097, 4.8925 | 3.48 | 56 |
| gear, maxord 2, 4 ps | stops at 7.58 ns | | | 48 |
| trap, xmu 0.45, 4 ps | stops at 9.29 ns | 4.9453, 4.9281, 4.9117 | 3.43 | 32 |
| trap, xmu 0.4, 4 ps | runs | 4.9711, 4.9543, 4.9374 | 3.38 | 44 |

Trap damping lets the deck through, but its numerical loss lowers the swing and raises the frequency by up to 48 MHz, so it would report a wrong figure. The 2 ps run agrees with the 4 ps run within 3 MHz on every code that both reached (codes 0 to 6).

## Fix

A tuning deck that stopped was first run again whole at 2 ps with the same 200 ps bit edges. The bench now holds its step at 3 ps, where no deck stopped at the three corners, and a deck that stops resumes from the code under way at 2 ps (doc/notes/tuning_cpu.md). The earlier retries at 3.9 ps and with 400 ps edges are gone, because none of them ran at fast. Only decks that stop pay for the finer step.

We have not shown why the 4 ps step fails at this corner only. The large swing at fast is the likely reason, because the varactor gate then swings furthest across the steep part of its curve within one step, but no run with a reduced swing was made.
