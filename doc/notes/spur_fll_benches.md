# Spur and fll benches on the bias cell

The spur and fll benches now take every bias current from the bias cell, wired as the top level wires it, and each fits its CPU share of the plan (spur 3 minutes a corner, fll 2).

## Bias

Neither bench lists the bias cell among its cells in the signoff configuration, so each bench includes analog/bias.spice itself unless its netlist already holds the cell. The cell is enabled from the operating point on, as in the ss_buffer bench.

| bench and deck | blocks fed by the bias cell | outputs left to their loads' levels |
|---|---|---|
| spur, oscillator run | vco_core (ib_vco), vco_loads (ib_cml, ib_buf, ib_ssa, ib_ssb), ss_pump (ib_pump) | ib_fll |
| spur, sweep and lock runs | ss_buffer (ib_ssa), ss_pump (ib_pump) | the other five |
| fll, PFD deck | fll_pump (ib_fll) | the other six |
| fll, static deck | each of the four fll_pump fixtures from a bias cell of its own | the other six of each |

Outputs that no block of a deck takes end in voltage sources at 1.2 V (ib_vco) or 0.6 V (the sourced outputs).

## Spur bench

The bench ran four detector runs and two oscillator runs in about 6 CPU minutes. It now runs three decks and a small AC deck:

- **Oscillator run.** The tuning bench's Kvco deck and the kick run are one run. The core starts from rest in low mode at code 8 with vco_loads, both samplers clocked from ref_squarer and ss_pump on the loop_filter cell. The start-up kick comes at 1 ns instead of 3 ns. The kick window is two reference periods from 14 ns (see the kick window note), and then a transmission gate of kit devices puts vctrl 0.2 V below vcm for 4.5 ns for Kvco (see the Kvco step note).
- **Kick sidebands.** Two periods are too short for a windowed DFT, which needs six to keep the carrier's leakage away from the 160 MHz sidebands. The bench now fits the phase of every zero crossing and the peak of every half cycle with a fourth-order polynomial for the carrier's own drift and the first two harmonics of f_ref, and reports half the phase deviation plus half the amplitude modulation, an upper bound of each sideband pair. On the earlier bench's 37.5 ns kick run at typical, a window of two periods from 12 ns read -77.6 dBc where the DFT over six periods read -86.6 dBc. The floor set by the start-up drift is -63 to -73 dBc in the new runs, 18 dB or more inside the -45 dBc row.
- **Detector sweep.** One run of 12.2 reference periods at 30·f_ref + f_ref/8 replaces the two phase-finding and two gain runs. It gives the lock point, the held slope, the detector gain, the pump offset and the duty, as in the loop bench. The same sweep, run alone with SPUR_DETECTOR_ONLY set in the environment, gives the detector table of the ss_buffer swing note.
- **Lock run.** Five reference periods at the sweep's lock point, with the ripple read over the last two. The run sits 5.7 to 7.9 ps from the static held zero (see the sweep lock offset note).
- **Filter.** The loop_filter resistor at the corner, from a one-point-a-decade AC run of the cell alone.

Every deck uses KLU, which took the sweep from 72 to 59 CPU seconds in one comparison at typical.

## Fll bench

The PFD sweep now moves the divider edge by 150 ps a cycle instead of 50 ps over the same offset spans, so it runs 320 ns instead of 895 ns. A 150 ps step still leaves at least three pulses between 60 and 600 ps wide on every side, which the window fit needs. The window threshold sweeps run from 0.35 to 1.15 V at 2 mV instead of 0.2 to 1.4 V at 1 mV, which still holds every threshold and every check at vcm ± 0.2 V, and the thresholds are interpolated between points. The pump current sweep steps 0.1 V instead of 0.05 V, and the currents are interpolated at 0.5, 0.75 and 1.0 V as before. The hold run lasts 0.6 µs instead of 2 µs, against a settling time near 110 ns.

With the bias cell, a 100 ps step took 156 CPU seconds at typical. The 150 ps step took 107 at typical and 122 at fast, still over the share at fast, which the shorter window sweeps and hold run then cut.

## Results

Spur and fll benches (`signoff sim signoff/tobrin.toml BENCH --corner ...`, the crossing with `--corner slow --at temp=-40`), schematic, with the ss_buffer and ss_pump changes of this work. CPU is the user time of the bench's ngspice runs (cpu_s), measured while other benches shared the machine.

| figure | typical | slow | fast | slow at -40 °C |
|---|---|---|---|---|
| reference spur (dBc), at most -45 | -79.8 | -86.0 | -73.9 | -81.7 |
| kick spur at the output (dBc), at most -45 | -83.4 | -94.4 | -84.3 | -51.9 |
| kick spur at core A's ports (dBc) | -82.7 | -93.9 | -84.9 | -52.3 |
| vctrl ripple (µV peak) | 270 | 183 | 454 | 303 |
| lock run error (ps) | -6.9 | -6.2 | -8.1 | -9.3 |
| Kvco, 3 to 4.5 ns after the step (MHz/V) | 121.5 | 87.7 | 141.5 | 87.3 |
| detector gain (µA/ps) | 0.0424 | 0.0288 | 0.0513 | 0.0402 |
| spur bench CPU (s), share 180 | 144 | 159 | 150 | 161 |
| helper pump charge with the pump off (fC), at most 200 | 10.5 | 16.4 | 5.3 | 9.4 |
| PFD reports with the pump off, at least 1 | 12 | 9 | 16 | 8 |
| window misreads, at most 0 | 0 | 0 | 0 | 0 |
| window offsets (mV), -200 to -80 and 80 to 200 | -136.8 / +135.2 | -127.1 / +127.1 | -144.8 / +142.9 | -118.8 / +117.2 |
| fll bench CPU (s), share 120 | 103 | 84 | 109 | 81 |

Every row is met at the three corners and at the crossing. At slow and -40 °C the kick figure is the start-up floor of the fit rather than the kick, because the core's amplitude and frequency still settle through the window there. It stays 6.9 dB inside the row.

Before the change, the spur bench took 371 CPU seconds at typical on this machine (the same command on commit 39e38a7) and read -86.8 dBc for the reference spur and -86.6 dBc for the kick. The fll bench took 2.7 to 3.3 CPU minutes a corner.

## Spur bench on the filtered tail gate

With the filtered tail gate, en high from the operating point replaces the enable edge at 0.2 ns in the oscillator run, because the tails need 300 to 440 ns after a rising edge to reach their current. The start-up kick stays at 1 ns. Spur bench at three corners, schematic, first with the pump's degeneration unit at 46 µm (commit cfceed8, not run at fast) and then at 84 µm (see the note on the re-centred pump gain). CPU is the bench's cpu_s, measured with five to eight other simulations on the machine.

| figure | typical, 46 µm | slow, 46 µm | typical, 84 µm | slow, 84 µm | fast, 84 µm |
|---|---|---|---|---|---|
| reference spur (dBc), at most -45 | -80.0 | -85.2 | -81.1 | -85.5 | -76.6 |
| kick spur at the output (dBc), at most -45 | -83.6 | -83.7 | -83.5 | -83.6 | -89.9 |
| kick spur at core A's ports (dBc) | -79.9 | -79.2 | -79.6 | -79.2 | -90.1 |
| vctrl ripple (µV peak) | 280 | 185 | 246 | 179 | 384 |
| lock run error (ps) | -7.1 | -6.2 | -7.1 | -6.2 | -8.7 |
| detector gain (µA/ps) | 0.0421 | 0.0286 | 0.0344 | 0.0250 | 0.0392 |
| pump gm in the sweep (µS) | 8.46 | 6.82 | 6.81 | 5.88 | 7.41 |
| pump offset (ps) | 0.43 | 0.87 | 1.24 | 2.15 | 0.93 |
| Kvco, 3 to 4.5 ns after the step (MHz/V) | 114.8 | 95.2 | 114.8 | 95.2 | 123.0 |
| CPU (s), share 180 | 194 | 169 | 167 | 168 | 179 |

Both rows are met at every corner. The lower pump gain lowers the vctrl ripple, and the pump's static offset current now reads as about 2.9 and 2.5 times as many picoseconds at typical and slow, because the same current is divided by a smaller gain.
