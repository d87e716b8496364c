# Mode change in the mode bench

The vco_mode bench runs the mode change in both directions. Each starting deck (high mode first, low mode first) runs on past its settled window into the change, and two more decks carry it to the new mode. mode_change is 1 only when both directions end in the selected mode.

## Sequence

The bench follows tobrin_ctrl at 80 MHz. A wait of n holds its state for n + 1 ctrl_clk cycles, and vco_en and the mode outputs are registered a cycle after the state, so:

| event | after en falls | logic |
|---|---|---|
| en falls | 0 | Apply to TailsOff |
| mode switches move | 112.5 ns | TailsOff to Switch (TailsOffWait = 8) |
| en rises | 225 ns | Switch to TailsOn (SwitchWait = 8) |
| search goes on | 225 ns + 1 µs | TailsOn (ModeWait = 80) |

The recovery deck's change edge had en low for 112.5 ns with the mode held. It now follows the table, with the switches moved at 112.5 ns. A test reads the waits from the RTL and fails when the bench's timing no longer matches them.

## Decks

| deck | circuit | step | span |
|---|---|---|---|
| modes_high, modes_low | core, coil, loads, bias cell, sampler clocks running | 4 ps | start in the first mode with the 300 fC kick, the 26 ns window, en falling at 29 ns, then 6.5 ns more |
| gap_high, gap_low | core, coil and bias cell with the ports tied, as in the recovery deck | 1 ns | from the end of the starting deck through the switch edge and the rising edge of en, until the tails carry 90% of their settled current |
| change_high, change_low | as the starting decks, second mode selected, en high | 4 ps | 4 ns from the handover, with the 300 fC kick at 0.3 ns |

Each deck ends with `wrnodev`, and the next one takes the core's own node voltages (`xcore.*` one level down), vctrl, vcm and ibias as `.ic`. The ports, the coil, the supplies, the controls and the loads are left to the operating point. A coil node held by `.ic` would give its inductor a false current, and the varactor model's internal charge node, when held, overflowed cosh at the first time step. The gap deck stops at the recovery deck's 90% time after the change edge, and its own tail current there is printed (to_low_tail_pct, to_high_tail_pct).

The gap deck ties the ports because the idle cores run away on numerical noise at the coarse step once the tails carry current. This drops whatever is left of the old mode at the handover. The swing there is under 12 mVppd (switch_residual_mvppd), and it decays by half every 0.5 ns with the tails off, so it is gone long before the tails carry current again some 300 ns later.

## Reading the old and the new mode

The old mode's swing is read over 5.8 to 6.3 ns after en falls and must be below 100 mVppd. This is harder than the logic's 112.5 ns before the switches move.

The change deck reads the new mode over 1.5 to 4 ns (about 12 cycles). The cores reach full swing within 1 ns of the kick at every corner, and the other pattern has settled by then. The new mode counts as started when:

- core A swings by at least 500 mVppd;
- every cycle shows the selected mode's port pattern within 45° (vco.running_mode, as in vco_start);
- the frequency lies nearer the selected mode's resonance than the other's;
- the other mode's port pattern is at least 40 dB below the selected one (vco.other_pattern_db).

A 2.5 ns read cannot resolve the other resonance 4.5% away with a window, so other_pattern_db takes the other mode's pattern directly. Core B (p2 - p4) added to core A (p1 - p3) is the low mode and subtracted from it the high mode. The carrier's first three harmonics are fitted out of the other pattern first, because the cores' own mismatch puts a copy of the carrier there at -53 to -59 dB. Everything that remains counts, so the figure bounds the other resonance from above. A tone less than a cycle from the carrier over the read is partly fitted out too (1.2 dB at 0.6 cycles).

The time to the new mode (to_low_mode_ns, to_high_mode_ns) runs from the rising edge of en to the first cycle from which every cycle is in the selected pattern. It is the gap deck's 90% time plus about 1 ns, so it mostly shows the tail recovery.

## Seed of the new mode

The bench seeds the new mode with the kick that the starting decks use. Both modes get an equal share, at nearly full tail current, where the unwanted mode has the most spare gain. We checked this against two continuous runs at typical, which had no kick after the first start and ran the whole sequence at 4 ps to 680 ns (development decks made from the bench's starting decks, schematic loads and extracted core as in the bench, 572 CPU s each):

| continuous run, typical | high to low | low to high |
|---|---|---|
| core A before the switches move (mVppd) | 0.58 | 0.56 |
| core A swings by 500 mVppd, after en rises (ns) | 241 | 242 |
| core supply then (mA, of 4.7 to 4.8) | 0.89 | 0.92 |
| every later cycle in the new mode | yes | yes |
| frequency at 676 to 680 ns (GHz) | 4.6020 | 4.8371 |
| other pattern at 674.5 to 680 ns (dB) | -79.0 | -74.0 |

With the tails off, the samplers' kickback and the free-running divider hold about 0.5 mVppd on the ports. The new mode grows from it during the ramp, at a fifth of the tail current, where the switches leave the unwanted mode the least gain. Both runs end in the new mode, with the other pattern within 0.5 dB of the bench's change decks (below), so that figure is set by the running mode and not by the seed. The bench's kick is therefore kept as the harder case, and it costs about a hundredth of a continuous run.

## Results

Runs of `signoff sim signoff/tobrin.toml vco_mode --corner CORNER --samples 0` with the bench of commit e8986fc (schematic loads, extracted core, bias cell currents, sampler clocks running):

| figure | typical | slow | fast |
|---|---|---|---|
| change_start | 1 | 1 | 1 |
| high to low, frequency (GHz) | 4.6201 | 4.6032 | 4.5852 |
| high to low, other pattern (dB) | -78.6 | -78.5 | -77.4 |
| high to low, new mode after en rises (ns) | 389.8 | 465.3 | 321.4 |
| low to high, frequency (GHz) | 4.8570 | 4.8322 | 4.8256 |
| low to high, other pattern (dB) | -74.2 | -74.3 | -74.9 |
| low to high, new mode after en rises (ns) | 389.8 | 465.3 | 321.3 |
| old mode 5.8 to 6.3 ns after en falls (mVppd) | 8.0 | 11.6 | 5.4 |
| tail current at the end of the wait (%) | 99.92 | 99.97 | 100.00 |
| high / low start | 1 / 1 | 1 / 1 | 1 / 1 |
| other resonance, high / low (dBc) | -92.3 / -93.6 | -93.7 / -93.7 | -82.2 / -92.8 |
| sync, high / low (deg) | 0.186 / 0.117 | 0.327 / 0.253 | 0.092 / 0.052 |
| output swing (mVppd) | 992.4 | 970.4 | 969.6 |

The new mode's frequency lies 6 to 14 MHz above the settled window's, because the tails are still rising during the read.

A typical run with its eight mismatch samples, two at a time (`signoff sim signoff/tobrin.toml vco_mode --corner typical -j 2`, same bench), gave change_start = 1 in every sample, with no deck run again:

| figure, eight samples | range | worst sample |
|---|---|---|
| high to low, other pattern (dB) | -78.2 to -71.8 | 5 |
| low to high, other pattern (dB) | -74.3 to -70.8 | 5 |
| new mode after en rises (ns) | 373.6 to 396.3 | 4 |
| old mode 5.8 to 6.3 ns after en falls (mVppd) | 6.9 to 9.0 | 5 |
| tail current at the end of the wait (%) | 99.86 to 100.07 | 4 |
| other resonance, high / low (dBc) | -93.3 to -91.0 / -93.6 to -92.5 | 5 |
| sync, high / low (deg) | 0.009 to 0.322 / 0.009 to 0.172 | 4 / 2 |
| cpu_s | 74.4 to 102.4 | 2 |

The nominal run of that set repeated the typical figures above, with cpu_s 83.7.

## CPU

User CPU seconds as the bench prints them, from the runs above. Other simulations shared the machine.

| deck group | typical | slow | fast |
|---|---|---|---|
| recovery | 4.8 | 4.9 | 4.5 |
| high mode first / low mode first | 31.3 / 27.8 | 31.6 / 27.9 | 32.5 / 36.6 |
| gap and change, to low / to high | 6.2 / 5.7 | 5.3 / 5.5 | 5.2 / 6.1 |
| cpu_s | 75.8 | 75.3 | 84.9 |

A gap deck takes about 2 s and a change deck 3 to 4 s. The change adds 11 to 12 s to a run, about 15%.
