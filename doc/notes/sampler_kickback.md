# Sampler kickback on the oscillator ports

The vco_mode bench first ran with the sampler clocked by a 160 MHz reference. The port spectrum of core A then showed sidebands at -38.8 dBc at ±160 MHz and -40.2 dBc at ±320 MHz (typical, schematic). The mode gap is close to 320 MHz, so the second pair landed in the other-resonance search.

## Cause

The main sampler and its dummy are switched on opposite phases, so the static capacitance that the port sees is the same in both halves. Each switch still injects its channel charge into the port at every clock edge, and the two switches open and close at different times, so the port takes a charge kick twice a reference period. The kick phase-modulates the tank directly. The spur bench does not see this, because it drives the sampler from an ideal tank source and measures only the ripple on vctrl.

## Fix

The samplers no longer sit on the ports. ss_buffer, an AC-coupled cascoded stage with about 47 dB of reverse
isolation, drives each sampler, and core B carries an identical live buffer and sampler (ss_buffer.md). With the
buffer in place the sidebands at ±160 MHz fall to about -90 dBc at the ports and at the output buffer, the floor
of the spur bench's window (spur_kick.md).

The mode and start-up benches now run the sampler clocks as in operation. With the old loads and the clocks
running, the high-mode other-resonance figure read -38.1 dBc at typical and missed the -40 dBc limit. With the
buffers every mode row holds at typical, slow and fast and over the mismatch run.
