# Presets of the transistor loop

The loop bench starts with the logic's outputs tied at a bank code and mode, and with vctrl and the reference phase preset. The sub-sampling detector only sees the phase within one oscillator cycle, so the preset must put the free-running frequency close to 4.8 GHz. Otherwise the proportional path cannot hold the phase while the integral path catches up, and the error runs over the top of the held sine.

## What went wrong

The first near-lock runs at typical took vctrl from closed-loop windows (low mode, code 2, vctrl = 0.707 and 0.710 V). Both drifted at about 2 ps a reference cycle. One passed through zero error by chance, which looked like a correct correction. The other ran away from the zero on the same slope and stuck near the held peak. Two things were behind it:

- The cores drift down by about 1 MHz over the first 30 ns after start-up at a fixed vctrl, so windows in that time read a frequency that the loop never sees later.
- The mean vctrl of a closed-loop window includes the pump's proportional steps, which are large while the error is large.

## Fix

The presets now come from open-loop runs of the same deck with the pulser disabled, read over whole reference cycles after 7 ns, and are confirmed by a locked run at the corner.

| corner | mode | code | vctrl (V) | frequency (GHz) | run |
|---|---|---|---|---|---|
| typical | low | 2 | 0.694 | 4.7974 | open loop, schematic |
| typical | low | 2 | 0.724 | 4.8014 | open loop, schematic |

From these, 4.8 GHz lies at vctrl = 0.715 V and Kvco is about 130 MHz/V. The lock point is the falling zero crossing of p1 - p3 about 80 ps after the falling edge of the squared reference, which is the delay through the sampler's clock buffers to the moment its switches open.
