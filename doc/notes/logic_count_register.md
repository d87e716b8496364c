# COUNT register scale

COUNT (address 4) reads the count of the last window less that window's target, as an 8-bit two's complement number that saturates at -128 and +127. The target is 256 for the 512-cycle search window and 128 for the 256-cycle lock window, so a reading of 0 is on target in both. One count is 18.75 MHz at the oscillator. A search trial keeps its bit when COUNT reads 0 or less, and lock detection takes a window that reads -1, 0 or +1.

## Cause

COUNT held the raw count clipped at 255, one below the search target of 256. Every search window above the target read 255, so COUNT could not show on which side of the target a window fell, nor by how much.

## Fix

The count less its target is taken when the window ends, with the target chosen by the window length that the sequencer started. Search counts from 128 to 383 and lock counts from 0 to 255 read without saturation.

## Verification

The midsearch case of the logic bench reads COUNT after the first two trials of the search at the rate-1 reference and compares it with the count the model's oscillator gives over the window. The rate1 case reads it in lock.

| window | model | COUNT |
|---|---|---|
| high mode, bank 15 | 4.7602 GHz, -2.12 | -2 |
| high mode, bank 7 | 4.9076 GHz, +5.74 | +5 |
| lock | | -1 to +1 (checked) |

These come from the logic bench (`signoff sim signoff/tobrin.toml logic --corner typical`, model with Icarus). Run once with the RTL before the fix, the bank-7 window read 255 (-1 when read as signed) and the lock window 127 to 129, so midsearch_count_above and count_readback failed.
