# Isolation buffer swing held by a load replica

The sampler's input amplitude is a direct term of the loop gain, and ss_buffer sets it. The buffer used to take its swing from its tail current, which followed the bias cell's ib_ssa reference. That reference moves 2.5:1 at the corner crossings (68.9 to 173 µA), so the swing went from 296 to 556 mV differential peak. The buffer now holds the product of its tail current and its load resistance to a fraction of vdd, whatever the reference, the resistor corner and the temperature do. This note supersedes the Design and Results sections of the ss_buffer note.

## Design

The pair still switches fully on every cycle, so the fundamental of its output current is set by the tail alone and the swing by the tail current times the load impedance.

- **Load.** Each load is five res_high_po units (2 × 4.9 µm, about 1 kΩ each) in parallel, about 200 Ω. With the 1 kΩ load, the sampler's capacitance set the swing at 4.8 GHz, so any current reference left the swing free to move with the capacitor and resistor corners. At 200 Ω the resistor carries most of the impedance.
- **Replica.** A replica of one half of the stage, fully on, carries a twentieth of the pair device width and one tail unit, with eight load units in series. A five-transistor amplifier (NMOS lvt inputs, 20 µA from ibias) holds the replica drain at vmid, 0.5 of vdd from the bias string, through a PMOS source that feeds the tail diode. The tail is 17 units, so the tail current times the load resistance is 0.21 of vdd. The replica's drain sits near the pair's drains (about 0.9 V), so the two units see the same drain voltage.
- **Compensation.** 1.8 pF on the amplifier output sets the dominant pole well below the pole of the tail gate line.
- **Headroom.** The pair grew to 40 µm and the tail to 272 µm, and the pair gate and cascode taps moved to 0.65 and 0.8 of vdd, so the tail stays saturated at slow with 1.71 V (see the replica headroom note).
- **Input.** The input coupling grew from 50 to 98 fF, so the wider pair still sees about 0.7 of the port swing. The port trim fell from 37 to 22 fF, which keeps the port load near 64 fF.

The ibias port still takes the bias cell's ib_ssa (or ib_ssb), now only for the amplifier's tail. The port list is unchanged.

## Results

ss_buffer bench (`signoff sim signoff/tobrin.toml ss_buffer --corner ...`, the crossings with `--at` and signoff/dev_passives.toml), schematic, before (commit 39e38a7) and after:

| run | swing before (mV) | swing after (mV) | isolation after (dB) | supply after (mA) | input after (fF) |
|---|---|---|---|---|---|
| typical | 424 | 326 | 50.6 | 2.38 | 63.8 |
| slow | 391 | 304 | 50.5 | 1.96 | 69.7 |
| fast | 450 | 344 | 50.6 | 2.94 | 58.3 |
| slow at -40 °C | 296 | 329 | 51.9 | 2.13 | 69.9 |
| fast at 125 °C, 1.71 V | 556 | 299 | 49.1 | 2.50 | 58.1 |
| slow with low passives | 531 | 327 | 51.9 | 2.89 | 58.1 |
| fast with high passives | 311 | 357 | 48.4 | 2.20 | 70.2 |

The swing spans 0.92 to 1.10 of typical over the seven runs, against 0.70 to 1.31 before. What is left follows vdd (the reference is a fraction of it) and, by a few percent, temperature. Isolation stays 18 dB inside its 30 dB floor. Both cores carry the same cell, so their port loads stay matched.

Each buffer draws 1.2 mA more than before at typical, so the PLL's typical power rises by about 4.4 mW from the 25.3 mW of the last loop bench run. This is an estimate from the bench currents. The loop bench was not run.

## Detector gain

The detector terms come from the spur bench's detector sweep, run alone (`SPUR_DETECTOR_ONLY=1` with `signoff sim ... spur`). The tank is driven at 1.47 V differential peak and 0.75 V common mode, 20 MHz above 30·f_ref, with vctrl held at 0.75 V, and the bias cell feeds ss_buffer and ss_pump. The held slope and the detector gain are read at the lock point, as in the loop bench. Swing is the sampler input (differential peak), h the held slope over 2π·f times the swing, gm the detector gain over the held slope and the duty, and R the loop_filter resistor from its admittance at the same corner. Schematic. The tables were made with the pulser enabled after 2.25 reference periods. The bench now enables it after 1.25, and the sweep window still starts after three periods. A trial with two periods of settling read the held slope 14% lower at typical, because the output coupling of ss_buffer (290 fF and 22 kOhm, 6.4 ns) has not settled by then.

Before (commit 39e38a7 with the new spur bench):

| run | swing (mV) | h | gm (µS) | duty | R (kΩ) | detector (µA/ps) | detector × R against typical |
|---|---|---|---|---|---|---|---|
| typical | 425 | 0.988 | 7.26 | 0.448 | 16.28 | 0.0412 | 1.000 |
| slow | 392 | 0.912 | 6.32 | 0.436 | 19.50 | 0.0298 | 0.865 |
| fast | 450 | 1.015 | 7.91 | 0.451 | 13.59 | 0.0492 | 0.997 |
| slow at -40 °C | 301 | 0.932 | 4.12 | 0.434 | 17.87 | 0.0151 | 0.403 |
| fast at 125 °C, 1.71 V | 555 | 0.950 | 7.04 | 0.447 | 14.83 | 0.0501 | 1.108 |
| slow with low passives | 534 | 0.904 | 8.69 | 0.437 | 14.60 | 0.0554 | 1.206 |
| fast with high passives | 312 | 1.012 | 6.03 | 0.450 | 18.15 | 0.0258 | 0.698 |

After, with the ss_pump steering switches in lvt (ss_pump output switches note):

| run | swing (mV) | h | gm (µS) | duty | R (kΩ) | detector (µA/ps) | detector × R against typical |
|---|---|---|---|---|---|---|---|
| typical | 321 | 1.148 | 8.50 | 0.448 | 16.28 | 0.0423 | 1.000 |
| slow | 301 | 1.060 | 6.81 | 0.436 | 19.50 | 0.0286 | 0.809 |
| fast | 338 | 1.136 | 9.84 | 0.451 | 13.59 | 0.0514 | 1.015 |
| slow at -40 °C | 324 | 1.075 | 8.78 | 0.434 | 17.87 | 0.0401 | 1.040 |
| fast at 125 °C, 1.71 V | 293 | 1.148 | 8.65 | 0.447 | 14.83 | 0.0393 | 0.846 |
| slow with low passives | 316 | 1.130 | 9.36 | 0.437 | 14.60 | 0.0441 | 0.936 |
| fast with high passives | 353 | 1.056 | 6.75 | 0.450 | 18.15 | 0.0341 | 0.898 |

Typical's detector gain times R stays within 3% of its earlier value (0.689 against 0.670 mV/ps), so the loop's design point does not move. Over the seven runs the product now spans 0.81 to 1.04 of typical (1.29:1, or ±12% about its middle), against 0.40 to 1.21 (3.0:1) before. That is not yet the ±8% the gain table needs. Against typical, the terms after the change are:

| run | swing | h | gm·R | duty |
|---|---|---|---|---|
| slow | 0.937 | 0.924 | 0.960 | 0.974 |
| fast | 1.054 | 0.990 | 0.967 | 1.006 |
| slow at -40 °C | 1.010 | 0.937 | 1.134 | 0.969 |
| fast at 125 °C, 1.71 V | 0.913 | 1.000 | 0.927 | 0.998 |
| slow with low passives | 0.986 | 0.984 | 0.988 | 0.976 |
| fast with high passives | 1.098 | 0.920 | 0.885 | 1.004 |

- **Pump gm·R.** It spans 0.885 (fast with high passives) to 1.134 (slow and cold) of typical. Both runs are at -40 °C with high resistors and nearly the same ib_pump (12.6 and 12.9 µA), so the spread comes from the pump's own response to ff and ss devices, not from its bias. Before the switch change, slow and cold read 0.71.
- **Supply.** The swing follows vdd, so the 1.71 V runs are about 5% low and the 1.89 V runs 5% high. A reference that does not follow the supply would need a bandgap-like voltage, which the bias cell does not have. Taken alone it would not narrow the span, because slow and cold, the highest run, is at 1.71 V.
- **Held gain.** h falls by 6 to 8% at slow, at slow and cold and at fast with high passives.

The lowest runs, slow and fast at 125 °C with 1.71 V, lose 5 to 9% to each of swing, held gain and pump gm·R together.

h reads above 1 after the change, because the 200 Ω load passes more of the pair's square wave, and the held slope at the zero crossing is steeper than that of a sine of the same peak.
