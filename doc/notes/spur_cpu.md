# Spur bench CPU time and the settled Kvco

The spur bench (benches/spur.py) runs five decks, one ngspice at a time. Two oscillator runs share one deck, which holds the core in low mode at code 8 with vco_loads, both samplers and ss_pump on the loop_filter cell, clocked from ref_squarer. The sweep deck is unchanged, and the lock run is one period shorter.

| deck | what it gives | simulated before | simulated after | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|
| oscillator | kick sidebands at the output and at core A's ports, amplitudes, common mode, Kvco centre reading | 31.6 ns, Kvco step included | 17.5 ns | 111.0 | 47.4 |
| kvco | Kvco reading 0.2 V below vcm | | 5 ns | | 14.8 |
| sweep | lock point, held slope, detector gain, pump offset, duty | 12.2 reference periods | the same | 43.3 | 41.2 |
| filter | loop_filter resistor (AC) | | | 0.4 | 0.5 |
| lock | vctrl ripple at the lock point | 5 reference periods | 4 | 19.9 | 17.3 |
| whole bench (cpu_s) | | | | 174.7 | 121.2 |

The CPU figures are from runs at typical (`signoff sim signoff/tobrin.toml spur --corner typical`, schematic), before from the bench of commit 0941a9e with a per-deck log added, run alone, and after from the new bench. The bench now logs each deck's CPU time on stderr. CPU time on this machine moves by up to about 25% with the load, so the old and new benches were also run side by side at each corner, where both saw the same load (see the results).

## Kvco from two starts

The old bench read Kvco 3 to 4.5 ns after a 0.2 V step of vctrl through the transmission gate. Each varactor gate reaches vvar through 13 kΩ, and a vctrl step first moves the gates with it through the coupling divider, so that reading was 16 to 19% low. A later reading would cost too much, because the gates settle slowly. In a hand run of the old bench's deck at typical, with the step at 3 ns and held to 28 ns, Kvco read 139.5 MHz/V 21 ns after the step and was still rising.

The bench now starts the oscillator a second time, from an operating point with the gate on and vctrl 0.2 V below vcm, and with the filter's hold off so that the gate and the hold buffer do not fight. The operating point puts every varactor gate on vvar. Both runs are read over the same window, 2.5 to 4 ns after the kick at 1 ns, so the start-up drift that both share cancels. Kvco is the difference of the port frequencies over the difference of the mean vctrl.

We checked the window against starts held much longer. The old bench's kick run at vcm reaches 26.5 ns before its step, and a hand run of the same deck started 0.2 V below vcm ran to 26.6 ns. Kvco from the two, schematic, in MHz/V over 1.5 ns windows:

| corner | old bench (step) | 3.5 to 5 ns (bench window) | 8 to 9.5 ns | 20 to 21.5 ns | 24.5 to 26 ns |
|---|---|---|---|---|---|
| typical | 114.8 | 144.2 | 143.2 | 141.7 | 142.1 |
| slow | 94.1 | 109.5 | 110.8 | 112.5 | 112.5 |
| fast | 123.0 | 155.0 | 150.7 | 147.1 | 146.5 |

The bench's window reads 1.5% high at typical, 2.7% low at slow and 5.8% high at fast against the late windows, which moves the reference spur figure by +0.1, -0.2 and +0.5 dB. At fast the start below vcm carries a drift of about 2 MHz that decays over 10 to 15 ns, which a later window would cut at about 3 CPU seconds a ns.

Note that the settled Kvco is the loop's gain, not what the 160 MHz ripple sees. At 160 MHz the gates follow vctrl through the coupling divider, as in the first ns after a step. The hand run with the step at 3 ns read about 94 MHz/V over the first 0.6 ns after the step (0.66 of the settled value). The reference spur figure from the settled Kvco is therefore about 3.5 dB above the modulation that the ripple itself makes, and bounds it from above.

## Kick window

With en high from the operating point, the ports reach their full swing by 2.5 ns and the frequency comes within 1 MHz of its later slow drift by 3.5 ns at typical, slow and fast. The window of two reference periods now starts at 5 ns instead of 14 ns. The 14 ns start dated from a bench that enabled the tails at 0.2 ns (see the note on the kick window before the core had started).

The kick figures are the fit's floor, not the kick, and the floor depends on where the window sits. The same old-bench runs read over windows placed at 5 ns and at 14 ns:

| corner | output, window at 5 ns (dBc) | output, window at 14 ns (dBc) | ports, 5 ns | ports, 14 ns |
|---|---|---|---|---|
| typical | -83.9 | -86.6 | -86.5 | -78.8 |
| slow | -84.3 | -89.4 | -82.7 | -87.2 |
| fast | -87.5 | -89.9 | -92.2 | -90.1 |

Every reading stays at least 37 dB inside the -45 dBc row. A kick at 0.2 ns, as in the model bench, would save about 5 CPU seconds more and was not taken.

## Operating point

The oscillator deck set `noopiter` because the cap_var_lvt model overflows cosh on a direct Newton solution. Its dynamic gmin stepping then failed and true gmin stepping finished it. With `gminsteps=0` as well, the operating point goes straight to source stepping, which took 2 to 3 CPU seconds at typical, slow and fast where gmin stepping took 10 at typical (operating point alone, parsing included), and gave the same node voltages within 4 µV. In an operating point alone of the old deck at fast, one cosh overflow came inside the source stepping, which then completed. The bench keeps such a run, as it keeps a run whose only overflow came before the transient. Where source stepping fails, ngspice finishes the operating point by a transient of its own, and the bench runs that deck again on gmin stepping.

## Lock window

The ripple is read over the fourth reference period alone instead of the fourth and fifth. On the old bench's lock runs this read 246.6, 181.7 and 385.8 µV against 245.9, 179.2 and 384.2 µV at typical, slow and fast, at most 0.12 dB apart. The ripple falls slowly from period to period, so an earlier window reads slightly high.

## Left as they were

- The detector sweep keeps three settling periods and nine cycles. Read offline from the old bench's sweep tables, two settling periods moved the detector gain by 4.6% at typical, and eight cycles leave seven points, too few for the charge fit's three harmonics.
- Every deck keeps 50 steps an oscillator cycle.

## Results

Spur bench (`signoff sim signoff/tobrin.toml spur --corner ...`), schematic. Before is the bench of commit 0941a9e, run side by side with the new one at each corner.

| figure | typical, before | typical, after | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|---|---|
| reference spur (dBc), at most -45 | -81.1 | -79.1 | -85.6 | -84.1 | -76.6 | -74.6 |
| kick spur at the output (dBc), at most -45 | -86.6 | -84.5 | -89.4 | -84.5 | -89.9 | -87.6 |
| kick spur at core A's ports (dBc) | -78.8 | -88.1 | -87.2 | -83.0 | -90.1 | -92.2 |
| Kvco (MHz/V) | 114.8 | 144.2 | 94.1 | 109.6 | 123.0 | 154.7 |
| vctrl ripple (µV peak) | 245.9 | 246.6 | 179.2 | 181.7 | 384.2 | 385.7 |
| CPU (s), share 180 | 159.5 | 121.2 | 140.6 | 113.5 | 129.7 | 106.3 |

Both rows are met at every corner. The reference spur rises by 2.0, 1.4 and 2.0 dB at typical, slow and fast, nearly all of it from the settled Kvco (25.6%, 16.4% and 25.8% above the old reading). The detector gain is the same to within 0.01% (0.0344, 0.0251 and 0.0392 µA/ps), because the sweep is the same deck and the port amplitude it takes from the kick window moved by 0.15% at most. The lock run's error moves by -0.06 to -0.23 ps, since it is now read over one period.

At the two transistor crossings (`--corner slow --at temp=-40` and `--corner fast --at temp=125 --at vdd=1.71`) the new bench read a reference spur of -80.0 and -78.7 dBc, a kick spur of -83.7 and -91.2 dBc and Kvco of 110.7 and 176.4 MHz/V, in 112.6 and 113.8 CPU seconds. At slow and -40 °C the ports reached full swing by 2.9 ns and the frequency came within 1 MHz of its drift by 3.6 ns in both runs, so the windows from 3.5 and 5 ns hold there too.

The CI run of commit 7fb2839, with the same spur bench as before, took 193, 193 and 202 CPU seconds. The old bench run alone on this machine took 174.7, 135.7 and 139.7.
