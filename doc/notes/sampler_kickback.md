# Sampler kickback on the oscillator ports

The vco_mode bench first ran with the sampler clocked by a 160 MHz reference. The port spectrum of core A then showed sidebands at -38.8 dBc at ±160 MHz and -40.2 dBc at ±320 MHz (typical, schematic). The mode gap is close to 320 MHz, so the second pair landed in the other-resonance search.

## Cause

The main sampler and its dummy are switched on opposite phases, so the static capacitance that the port sees is the same in both halves. Each switch still injects its channel charge into the port at every clock edge, and the two switches open and close at different times, so the port takes a charge kick twice a reference period. The kick phase-modulates the tank directly. The spur bench does not see this, because it drives the sampler from an ideal tank source and measures only the ripple on vctrl.

## What was done

- The tuning and vco_mode benches now hold the sampler clocks with the main sampler tracking, so they measure the oscillator's own modes and tuning.
- The reference spur row (spur bench) still covers only the vctrl ripple. The direct kickback is listed in signoff/pending until a bench measures the output spectrum of the locked loop and the sampler is changed (smaller switches behind an isolation buffer, or the dummy's edges aligned with the main sampler's).
