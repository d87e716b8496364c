# Reference spur with the isolation buffer

The spur bench (benches/spur.py) now measures both ways in which the sampling path reaches the oscillator output: the ripple that the pump leaves on vctrl, and the charge that the sampler's switches kick back towards the tank at every clock edge.

## Detector chain

The detector runs keep their tank source at 4.8 GHz, but the tank now drives ss_buffer, which drives the sampler, as in the IP. The tank's own capacitance leaves out the buffer's 65 fF, and its drive gives the port amplitude that the oscillator run measures at the same corner. The loop filter of the spur run is the loop_filter cell with its own values.

The oscillator run is the tuning bench's Kvco deck (low mode, code 8), which now also writes the differential input of core A's sampler. It gives Kvco, the port amplitude for the tank source and the amplitude at the sampler input, which is the loop's amplitude term (osc_amplitude_mv).

## Kick run

The whole core and coil run with vco_loads, so both buffers and both samplers are live. The sampler clocks come from ref_squarer, driven by the 160 MHz sine through 50 Ohm, and ss_pulser and ss_pump run into the loop_filter cell on the core's vctrl, which starts at vcm. The core runs free in low mode at code 8, near 4.66 GHz. The sidebands at ±160 and ±320 MHz are read on the out_buffer output into the serializer input model (kick_spur_dbc) and on core A's ports (port_kick_dbc), each against its own carrier.

The sampler's hold nodes stay inside vco_loads, so the pump's inputs share one poly divider at the held common mode. The pump then runs at zero held error, as in lock, and its ripple is in the run.

The window is six reference periods (37.5 ns) from 10 ns, with a four-term Blackman-Harris window. The 27 MHz bins put the first sidebands six bins from the carrier, where the window's own leakage of the carrier is below -90 dBc. The carrier still drifts by a few MHz after start-up, and its skirt sets a floor near -90 dBc at 160 MHz. Each sideband is therefore looked for within half a bin of its place. A longer window lowers the floor at about 3 CPU seconds a ns.

## Results

Spur bench (`signoff sim signoff/tobrin.toml spur --corner ...`), schematic.

| figure | typical | slow | fast |
|---|---|---|---|
| kick sideband at the output (dBc) | -90.2 | -93.6 | -90.9 |
| kick sideband at core A's ports (dBc) | -90.2 | -93.4 | -91.3 |
| reference spur from vctrl ripple (dBc) | -91.1 | -95.1 | -86.2 |
| vctrl ripple at 160 MHz (µV peak) | 60.6 | 44.1 | 98.7 |
| amplitude at the sampler input, oscillator run (mV diff peak) | 450 | 425 | 448 |
| amplitude at the sampler input, detector run (mV diff peak) | 427 | 398 | 424 |
| port amplitude, oscillator run (mV diff peak) | 1474 | 1376 | 1501 |
| Kvco at code 8, low mode (MHz/V) | 147.7 | 127.0 | 158.9 |
| detector gain (µA/ps) | 0.038 | 0.029 | 0.040 |
| held gain | 0.96 | 0.93 | 0.92 |
| buffer delay (ps) | 45 | 50 | 39 |
| kick run carrier (GHz) | 4.662 | 4.629 | 4.684 |
| bench CPU (s) | 422 | 417 | 468 |

At fast the Kvco deck stopped once on the varactor model's cosh overflow and ran through on the bench's retry at a 2.5% shorter step, and that CPU time includes the stopped attempt. The bench runs at 7 to 8 CPU minutes a corner with other runs sharing the machine, of which the kick run takes about half.

Before the buffer, a hand deck built like the kick run with the earlier loads (sampler straight on core A's ports, typical, 50 ns window) gave -39.6 dBc at ±160 MHz on the ports and at the output. With the buffer in place the kick sits at the floor of the measurement, at least 45 dB below the -45 dBc limit.

The detector now sees about 0.43 V differential peak instead of the ports' 1.47 V. At typical the detector gain fell from 0.078 to 0.038 µA/ps, and the held voltage now rises almost linearly with the timing error (held gain near 1 instead of 0.88). The loop gain of the first loop is therefore about halved, and the pump code or the filter must be sized again for the 2 to 4 MHz bandwidth. The product of detector gain and Kvco spans 1.73:1 over the three corners (3.71 to 6.40 µA·MHz/(ps·V)), against 3.3:1 with the sampler on the ports.
