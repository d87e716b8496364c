# CPU of the mode bench

The vco_mode bench first ran three decks at each corner and mismatch sample. A recovery deck holds the core and the bias cell alone at a 1 ns step for 2.63 µs. Two oscillating decks (high mode first, low mode first) then run the core with its loads at 4 ps, starting from the recovery deck's handover state. Each one covered the start-up, the 26 ns window, tails-off and the switch edge. Almost all of the CPU goes to the two oscillating decks. The recovery deck took 7.4 s on a quiet machine, and 6 to 12 s in the bench runs below.

The oscillating decks now end 6.5 ns after en falls, with no switch edge, and hand their state to a gap deck and a change deck for each direction. The note on the mode change in the mode bench gives their figures and CPU.

## Where the time went

We ran the first 10 ns of the typical high-mode deck on its own with `rusage all`. Matrix load (device evaluation) took 72% of the analysis time, so the cost follows the number of Newton iterations. At the default trtol of 7, the truncation error estimate cut many steps below the 4 ps ceiling and rejected others:

| first 10 ns of modes_high, typical | steps tried | rejected | Newton iterations | CPU (s), quiet machine |
|---|---|---|---|---|
| trtol 7 (before) | 3747 | 811 | 12288 | 21.6 |
| trtol 20 | 2516 | 0 | 8561 | 16.4 |

With trtol 20 every step is 4 ps (about 50 steps a cycle) or ends on a breakpoint. The sampler clocks play no part here, because with the clocks held the deck took as many steps (2920 accepted, 824 rejected). Raising the truncation tolerance is the bench's main saving. abstol = 1e-10, vntol = 1e-5 and reltol = 2e-3 saved at most 7% of the iterations on top of it, so they were not taken.

## Changes

- The oscillating decks run at trtol 20.
- The decks save only the eight vectors that they write. This saved 8% of CPU in the 10 ns test (40.3 s against 37.1 s, loaded machine).
- The window opens 3 ns into the deck in place of 4 ns (table below), and the run ends 0.2 ns after the switch edge, since nothing after it is read. Each oscillating deck now simulates 35.5 ns in place of 37.3 ns. The tails-off time before the switch (6.3 ns), the edges of en and the mode controls, the sampler clocks and the 26 ns window are unchanged, and the tails-off and switch edges come 1 ns earlier.
- The bench prints the CPU of each deck (tails_cpu_s, high_cpu_s, low_cpu_s) ahead of cpu_s.

We measured the settling on the typical, slow and fast runs of the earlier bench. The table gives the mean output swing in 1 ns windows of the high-mode deck (mVppd):

| window | typical | slow | fast |
|---|---|---|---|
| 2 to 3 ns | 996.5 | 976.2 | 972.8 |
| 3 to 4 ns | 993.3 | 973.2 | 969.8 |
| 4 to 5 ns | 991.8 | 972.1 | 969.0 |
| later | 991.2 | 971.6 | 968.7 |

From 3 ns on, the output swing lies within 0.3% of its later value, the core phase difference within 0.01 deg of its later value, and the frequency lies within 2 MHz of its slow drift (the tails keep rising through the window). The Blackman-Harris window gives the first nanoseconds almost no weight in the other-resonance figure.

## Stops at trtol 20

At trtol 20 some mismatch samples stop early in an oscillating deck, with `out of range for cosh` in the kit's varactor model and then `Timestep too small`. In the first typical run of the change, the high-mode decks of samples 1 and 7 stopped 4.0 and 2.9 ns in, and again at 3.9 ps. In the final run the high-mode decks of samples 1, 2 and 7 and the low-mode deck of sample 1 stopped at trtol 20. A 3.9 ps retry alone is therefore not enough, so a deck that stops now runs again with these settings, in order:

| attempt | step | trtol |
|---|---|---|
| 1 | 4 ps | 20 |
| 2 | 4 ps | 10 |
| 3 | 4 ps | 7, the settings of the earlier bench |
| 4 | 3.9 ps | 7, the earlier retry |

Sample 1's low-mode deck also stopped at trtol 10 and ran at trtol 7. The bench fails when every attempt stops. A stop so early costs about a tenth of a deck. Damping the trapezoidal rule (xmu = 0.45) only moved the stops, to 1.3 ns in sample 2 and 5.4 ns in sample 1. A change of trtol at a `stop` and `resume` after 5 ns had no effect on the steps, so ngspice does not apply it during a run.

## Figures before and after

Schematic runs, with the bias cell's currents and the sampler clocked. "Before" is the bench of commit 0941a9e and "after" the bench of this change. Both were run with `PYTHONPATH=$PWD signoff sim signoff/tobrin.toml vco_mode --corner CORNER`, with `--samples 0` except for the typical run after the change. That run included the eight samples, two at a time (`-j 2`). The mismatch column before the change comes from the typical run with its eight samples in the note on the oscillator tail filter, whose nominal figures match the typical run before the change to within 0.1 dB.

| row | limit | typical before / after | slow before / after | fast before / after | mismatch, worst, before / after |
|---|---|---|---|---|---|
| high / low mode start, mode change | 1 | 1, 1, 1 / 1, 1, 1 | 1, 1, 1 / 1, 1, 1 | 1, 1, 1 / 1, 1, 1 | all 1 / all 1 |
| other resonance, high mode (dBc) | at most -40 | -81.09 / -82.45 | -85.96 / -86.87 | -84.56 / -84.93 | -82.2 / -81.73 |
| other resonance, low mode (dBc) | at most -40 | -82.37 / -88.72 | -89.99 / -90.48 | -86.80 / -88.47 | -70.6 / -69.90 |
| sync, high mode (deg) | at most 10 | 0.251 / 0.250 | 0.427 / 0.423 | 0.121 / 0.120 | 0.36 / 0.354 |
| sync, low mode (deg) | at most 10 | 0.127 / 0.128 | 0.279 / 0.278 | 0.059 / 0.059 | 0.20 / 0.200 |
| swing at the switch (mVppd) | below 100, inside mode_change | 6.7 / 7.4 | 12.2 / 11.8 | 4.1 / 4.2 | 7.6 / 8.6 |
| tail current at the end of the wait (%) | at least 98, inside mode_change | 99.95 / 99.95 | 99.98 / 99.98 | 100.00 / 100.00 | / 99.94 |
| output swing (mVppd) | at least 400 | 991.9 / 992.0 | 971.2 / 971.3 | 969.8 / 970.0 | 962 / 962.0 |

The other-resonance figures lie 30 to 50 dB below their limit, where the content of the search band is the small spread of the carrier and the sampler's sidebands rather than a second oscillation. They moved by up to 6 dB with the steps (typical, low mode), and the worst mismatch figure (sample 1, low mode, -69.9 dBc) came from the deck that ran at trtol 7. The frequencies moved by at most 1.2 MHz (typical, high mode, 4.8567 to 4.8555 GHz at the same window).

## CPU before and after

User CPU seconds of one run (cpu_s, the ngspice children), from the runs above. Other simulations shared the machine at a load of 5 to 10, and the recovery deck, which did not change, took 6.3 to 12.0 s across these runs, so figures from different runs can differ by half for that reason alone.

| run | before | after | recovery / high / low deck, after |
|---|---|---|---|
| typical | 227.3 | 128.5 | 6.5 / 62.5 / 59.5 |
| slow | 177.6 | 135.2 | 10.0 / 71.4 / 53.7 |
| fast | 175.0 | 126.4 | 7.3 / 69.3 / 49.7 |
| mismatch samples at typical | 273 to 307 (CI run of commit 7fb2839) | 171.9 to 222.8 | 6.3 to 12.0 / 82.8 to 118.4 / 82.8 to 97.6 |

At typical the CI run of commit 7fb2839 gave 305, 303 and 298 s. The samples cost more than the nominal run in the same conditions. The first 8 ns of sample 4's high-mode deck took 18.7 s against 14.3 s for the nominal deck, run side by side, with the same number of steps and iterations (2016 and about 6830). Samples 1, 2 and 7 each needed one or more further attempts. Without a stop the samples took 190 to 203 s under a load of 7 to 10. This is inside the 240 s share, but above three quarters of it (180 s), the margin that a loaded CI machine needs.
