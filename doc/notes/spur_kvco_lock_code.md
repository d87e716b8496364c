# Kvco of the reference spur at the lock code

The reference spur from the vctrl ripple scales with Kvco. The spur bench read Kvco from two starts of its
oscillator deck in the low mode at code 8, 0.2 V apart, which is not where the loop locks at 4.8 GHz. At typical
that code runs at 4.58 GHz (kick carrier of the run below) and gave 144 MHz/V (spur bench, CI run of commit
d73eacb).

The bench now takes Kvco at the band that the loop settles in at its corner:

- The model bench's oscillator starts at the corner (codes 0 and 15 of both modes at vcm, code 8 of the high
  mode at vcm and 0.13 V either side) give the tuning law of both modes.
- tobrin_ctrl runs around the fitted model in the lock testbench, and the band it holds at its first lock at
  rate 1 (4.8 GHz) is the lock code. The search and the window steps therefore decide it, as on the chip.
- Kvco is the law's slope at that band's landing vctrl.

The kick run stays at code 8 of the low mode, so the kick figures are unchanged, and the second start 0.2 V below
vcm is gone. vctrl_window is not among the spur bench's cells, so the model takes the typical window thresholds
(-137 and +135 mV), which lie within 9 mV of the model bench's readings at the three corners. Adding
vctrl_window to the bench's cells in `signoff/tobrin.toml` would let it measure them.

## Results

`signoff sim signoff/tobrin.toml spur --corner typical` (run spur_typ1 of commit 552ac81, extracted core, model
fitted to schematic runs of the other blocks):

| figure | value |
|---|---|
| lock band | high mode, bank 9, landing 4.5 mV above vcm |
| Kvco at the lock band (MHz/V) | 115.3 |
| ripple on vctrl (µV) | 245 |
| reference spur, vctrl ripple (dBc) | -81.1 |
| reference spur, kick (dBc) | -90.4 |
| CPU (s) | 63 |

The model bench lands on the same band at typical (high mode, bank 9) and reads the same Kvco there
(115.3 MHz/V). The oscillator fit and the lock testbench took about 22 CPU seconds of the run, and the start that
was dropped had taken about 6.
