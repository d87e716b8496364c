# CPU time of the transistor loop

The plan asked for the whole loop on transistors over about 1 µs at 50 steps an oscillator cycle (240,000 steps). With every block on transistors that costs about 85 minutes, so the loop bench runs the whole loop for 0.3 µs instead. A 30 ps step settles inside 5 ps in about 0.14 µs, so the last ten reference cycles (0.24 to 0.3 µs) come after the main transient.

## What we measured

All runs are schematic runs at typical with `.options method=trap klu`, one thread.

| run | blocks on transistors | simulated | CPU | per ns |
|---|---|---|---|---|
| partial loop | all but the oscillator, coil, filter, PFD, helper pump and window | 200 ns | 292 s | 1.5 s |
| partial loop | all but the oscillator and coil | 100 ns | 274 s | 2.7 s |
| whole loop | every block | 80 ns | 453 s | 5.7 s |
| whole loop | every block | 300 ns | 1521 s | 5.1 s |

Other simulations shared the machine during these runs, so the figures can move by some tens of percent.

A 40 ns profile of the partial loop showed 3.2 Newton iterations a time step and about 1.1 ms an iteration, 73% of it in device evaluation. The kit's poly resistors are subcircuits with behavioural bodies, which adds to the load, and fll_pfd alone holds 158 devices. KLU saved 14% and device bypass saved nothing. The step ceiling is set by the 50 steps a cycle rule, so nothing can be gained there.

## Whole loop with isolation buffers

The whole loop later also held both isolation buffers and their samplers, and the bench first found its start
with three open-loop oscillator runs, a detector sweep and one or two short runs of the whole loop with the pump
off (about 7 CPU minutes). With the whole loop run for 0.25 µs the bench took 2769, 3037 and 2766 s of CPU at
typical, slow and fast (about 7 s a simulated ns), with three loop runs and other benches sharing the machine.
That is over the 30 minutes a corner past which the specification allows its two-run replacement, and
0.25 µs was too short for the loop to settle.

## Two runs

The earlier two-run code used XSPICE dividers and a behavioural oscillator, and its settling run was no cheaper
than the whole run. The loop bench now runs the replacement with analog behavioural blocks only
(benches/lib/oscillator_behavioural.spice): B sources for the port sine and the divider, with the excess phase
on a 1 F integrator, so the carrier never enters the integrator and its node stays small.

- Settling run. `tobrin_loop` (every block of the top level but the oscillator, its dividers and its other
  loads) on transistors for 1 µs, around the behavioural oscillator and divider fitted at the corner.
- Transistor run. The whole top level for ten reference cycles after the cores start, from one short run
  with the pump off that gives the phase and the start-up push.

CPU at typical, one thread, with two other loop runs sharing the machine:

| run | simulated | CPU | per ns |
|---|---|---|---|
| open-loop runs and varactor load | 3 decks | about 4 min | |
| detector sweep on tobrin_loop | 95 ns | 172 s | 1.8 s |
| settling run | 1 µs | 1734 s | 1.7 s |
| short run with the pump off, transistor run | 16 ns, 85 ns | 867 s | 8.6 s |

The disabled cores first stood in the settling run for their varactor load and replica, and cost 1.2 s a
simulated ns for nothing that moves. The behavioural block now carries the varactor load measured by a
small-signal run of the disabled cores (0.35 pF at typical) and the replica's common mode. What is left of the
settling run's cost is mostly fll_pfd (152 devices) and the kit's poly resistors; the helper PFD must stay in,
because its feedthrough moved the lock point in the first runs.

In the CI run on a clean clone the bench took 2783, 2754 and 2753 s at typical, slow and fast, of which the
settling run took 1514, 1511 and 1525 s and the transistor run 888, 912 and 874 s. At about 46 CPU minutes a
corner the whole CI stays above 200 CPU minutes (262 in that run; it was then listed in signoff/pending as ci_cpu_time).

## Within the CPU share

The plan gives the loop bench 25 CPU minutes a corner. Three changes bring it down without dropping a row, a
corner or a measurement.

- The settling run is as long as the loop needs. Before it, the bench runs the real-number model's step
  response (`model/step_tb.sv`) from the same 30 ps step, with the oscillator fit, detector gain and filter
  measured at the corner, for up to 1 µs. The run stops 11.5 reference cycles after the model's error last
  leaves 4 ps (`settled_cycles`), so the ten cycles that the rows read come after it. It never runs below
  20 cycles or above 1 µs. The model costs well under a second. The pump is enabled at 4 ns instead of 16 ns,
  because the behavioural oscillator needs no start.
- The transistor run starts from the running cores' state instead of a kick (loop_start.md), so the cores
  need no start-up and the pump is enabled at 8 ns. The phase run with the pump off is 8 ns long.
- The transistor run's start no longer needs the settling run's result, so a settling run that ends
  unsettled no longer moves it.

The model's step response has a tail from the integral path, whose undershoot decays with the zero's time
constant. At typical it peaks near -5 ps at cycle 40, and at slow, where the loop gain is 0.45 of typical's,
near -5.6 ps at cycle 80, so the model and the run leave 4 ps after 58 cycles at typical and 120 at slow. The
slow corner's settling run is therefore about twice as long as typical's, and the bench's CPU at slow follows
the loop gain there. A higher loop gain at slow shortens it without a change to the bench.

### Measured

Loop bench, schematic, `signoff sim signoff/tobrin.toml loop --corner typical` and `--corner slow` of this
branch, one ngspice at a time, with about eight other simulations sharing the machine's 8 cores (so the CPU
figures can move by some tens of percent). CPU is the user time of each part as the bench reports it.

| part | typical | slow |
|---|---|---|
| open-loop runs, varactor load, filter, detector sweep (s) | 458 | |
| model step, plan and comparison (s) | 0.1 | |
| settling run (s) | 830 (438 ns) | 826 ns |
| phase run and transistor run (s) | 756 (8 ns and 78 ns) | |
| whole `signoff sim` (s) | 2052 | |

| figure (schematic) | typical | slow |
|---|---|---|
| lock_err_ps, settling run, last ten cycles | 3.73 | 4.63 |
| ratio_err_ppm, settling run | 19.7 | 17.9 |
| step_err_pct | 12.2 | |
| power_mw, transistor run | 25.3 | |
| transistor run: count, detector gain (µA/ps), mean error (ps) | 30.0022, 0.0368, 7.21 | |
| detector gain of the sweep (µA/ps) | 0.0349 | 0.0247 |

The slow figures are read from the settling run's table with the bench's own measurement, before the bench
had finished. At slow the settling run's undershoot reached -6.3 ps near cycle 80 and was -4.6 ps where the
model had left 4 ps, so the model understates the tail by about 0.7 ps there.

The bench is still over its 25-minute share at typical (34 minutes). The transistor run costs about 8 CPU
seconds a simulated nanosecond on the loaded machine, and the open-loop runs and the sweep about 7.6 minutes.
The fast corner and the two corner crossings were not run with this version.

## Second cut

We then measured where the rest of the time went and cut every part but the settling run, which is
already as long as the 30 ps step needs.

- Tuning runs. The vctrl run starts from the running state that the bank run of the same mode saved at
  the nearer of its two codes, as the transistor run does, so it needs 4 ns before its first dwell instead
  of 12 ns. The frequency settled within 1 ns of each vctrl step's 1 ns ramp, so each step is held for 4 ns
  instead of 5 ns. The run is 16 ns instead of 27 ns, and its frequencies at typical moved by less than
  0.5 MHz (4.7798, 4.7924 and 4.8040 GHz against 4.7801, 4.7928 and 4.8045 GHz). The bank runs still start
  from a kick, because a high-mode run started from the low-mode state was still 10 MHz off at 5 ns at slow
  and -40 °C.
- Detector sweep. Each reference cycle moves the sampling phase by an eighth of a cycle, so the eleven held
  values of the old sweep held only eight phases. The sweep now reads eight (nine cycles after three for
  settling instead of twelve) and runs with KLU. Fitting eight of the old sweep's eleven values, from the
  same run, gave 26.67 ps, 11.34 mV/ps and 0.0356 µA/ps against 26.46 ps, 11.31 mV/ps and 0.0349 µA/ps at
  typical, and 39.91 ps, 9.87 mV/ps and 0.0249 µA/ps against 39.57 ps, 9.85 mV/ps and 0.0247 µA/ps at slow.
  The lock delay of the old sweep itself moved by 0.5 ps when its first value was read one cycle later, so
  the fits are not resolved better than that. The new sweep with KLU gave 26.67 ps, 11.34 mV/ps and
  0.0356 µA/ps at typical, the same as the eight-value fit of the old run, so KLU changes nothing here.
  Starting the fit after two cycles instead of three moved the lock delay by 1 ps and the gain by 5%, so
  the three cycles stay.
- Transistor run. It ends 0.5 ns after the tenth reference cycle that follows the pump's enable, instead of
  1.2 cycles after ten, which saves up to one cycle (74.5 ns instead of 78 ns at typical).
- The phase run stays. Besides the oscillator's phase, it gives the push on vctrl that the filter preset
  cancels and the divider chain's state at the enable. The open-loop runs hold neither the loop filter nor
  the dividers after div2_cml, so they cannot predict those.

KLU was already in the settling and transistor runs. The earlier typical settling run took 105,224 time
points for 438 ns, hardly more than the step ceiling's 105,210, so a looser truncation tolerance would gain
nothing at 50 steps a cycle.

### Measured after the second cut

Loop bench, schematic, `signoff sim signoff/tobrin.toml loop --corner typical` and `--corner slow` of this
branch (commit 197a2b7), run at the same time with about six other simulations on the machine's 8 cores.
CPU is the user time of each part as the bench reports it.

| part | typical | slow |
|---|---|---|
| bank and tuning runs, varactor load, filter (s) | 124 | 126 |
| detector sweep (s) | 121 | 142 |
| settling run (s) | 769 (432 ns) | 1294 (813 ns) |
| phase run (s) | 87 (8 ns) | 75 |
| transistor run (s) | 624 (74.5 ns) | 731 (74.7 ns) |
| whole `signoff sim` (s) | 1732 | 2377 |

| figure (schematic) | typical | slow |
|---|---|---|
| code, vctrl start (V) | 29, 0.790 | 27, 0.843 |
| lock_err_ps, settling run, last ten cycles | 3.82 | 4.76 |
| ratio_err_ppm, settling run | 4.6 | 17.8 |
| step_err_pct | 12.3 | 13.0 |
| power_mw, transistor run | 25.3 | 22.5 |
| transistor run: count, detector gain (µA/ps), mean error (ps) | 30.0022, 0.0367, 7.03 | 30.0023, 0.0270, 9.00 |
| detector gain of the sweep (µA/ps) | 0.0356 | 0.0249 |

Typical now takes 29 CPU minutes and slow 40. Typical took 34 before, and the earlier slow run had used
2008 s when it was stopped in its transistor run. Both are still over the 25-minute share. At typical the
settling run (44%) and the transistor run (36%) are most of it, and at slow the settling run alone is 54%,
because its loop gain makes it settle in 118 cycles against typical's 57. A higher loop gain at slow
shortens that run without a change to the bench.

### Settling run at 25 steps a cycle

We ran the settling run alone at 25 steps an oscillator cycle (`benches/loop.py --settle-only
--settle-steps 25`, from a development configuration, same commit, same stop) at typical and slow, and
compared its rows with the 50-step runs above.

| figure | typical, 50 | typical, 25 | change (tenth of margin) | slow, 50 | slow, 25 | change (tenth of margin) |
|---|---|---|---|---|---|---|
| lock_err_ps | 3.816 | 3.763 | 0.053 (0.118) | 4.755 | 4.729 | 0.027 (0.024) |
| ratio_err_ppm | 4.62 | 4.26 | 0.36 (9.5) | 17.81 | 17.90 | 0.09 (8.2) |
| step_err_pct | 12.332 | 12.330 | 0.002 (0.77) | 13.037 | 13.033 | 0.004 (0.70) |
| settling run CPU (s) | 769 | 520 | | 1294 | 892 | |

At slow the change of lock_err_ps is just over a tenth of its 0.24 ps margin, so the settling run stays at
50 steps a cycle. At 25 steps the typical corner would have taken about 1480 s. The margin at slow is set
by the loop gain there. Once that comes up, the same comparison can be made again.

The fast corner was not run through the settling and transistor runs with this version.

## Third cut

The loop bench took 1794, 1944 and 2432 CPU seconds at typical, slow and fast in the `signoff sim` runs of
commit 2bd5921, against a share of 1500 s a corner. We first read where that went, from the bench's own
breakdown and each deck's ngspice log.

| part (s) | typical | slow | fast |
|---|---|---|---|
| bank and tuning runs, varactor load, filter | 168 | 143 | 170 |
| detector sweep (76 ns) | 135 | 137 | 142 |
| settling run | 645 (382 ns) | 1147 (645 ns) | 646 (382 ns) |
| phase run (8 ns) | 88 | 69 | 86 |
| transistor run (74.5 ns) | 758 | 447 | 1387, three runs and a second phase run |
| whole bench (cpu_s) | 1794 | 1944 | 2432 |

- The settling run is as long as the 30 ps step needs (Within the CPU share, above), so only its cost a time step could
  move. It runs at the 50-a-cycle ceiling (91,724 points for 382 ns at typical) at about 7 ms a point,
  nearly three quarters of it in device evaluation.
- At fast the transistor run stopped on the varactor model at the full step, ran through at 0.975 of it, and
  was then thrown away and run a third time after a phase run at 0.975, because the phase run had been at
  the full step.
- The top-level runs in high mode (typical and fast) take about 20% more time points than the ceiling,
  because the truncation error control shortens the step (2339 points in the 8 ns phase run at typical
  against 1920). In low mode (slow) they sit at the ceiling. Their operating point takes about 17 s each.

### What changed

- The detector sweep and the settling run use 25 steps an oscillator cycle. Both drive the ports from the
  behavioural oscillator, whose phase is an integrator node and whose sine is exact at each time point, so
  the trapezoidal rule reads no tank in them and cannot move the frequency. The sweep and the settling run
  keep the same step, so the lock point and the start placement come from the same numerics. The model
  bench's detector run already uses twice the loop bench's step.
- A transistor run that the varactor model stops now goes straight to a phase run at the next shorter step
  and then to the transistor run at that step. Before, a completed run at the shorter step was discarded.
- `phase_cpu_s` counts every phase run and `transistor_cpu_s` every transistor run, without the phase runs.

We reran the 50-step decks of the 2bd5921 runs at 25 steps, with nothing else changed, and read them with
the bench's own measurement. The 50-step columns reproduce that run's printed rows.

| figure | typical, 50 | typical, 25 | slow, 50 | slow, 25 |
|---|---|---|---|---|
| lock_err_ps | 4.008 | 3.986 | 4.198 | 4.172 |
| ratio_err_ppm | 2.54 | 2.35 | 1.91 | 2.17 |
| step_err_pct | 12.59 | 12.60 | 13.23 | 13.10 |
| settling run, ngspice analysis time (s) | | 368 | | 648 |
| sweep: lock delay (ps), held slope (mV/ps), detector (µA/ps) | 47.58, 10.93, 0.03597 | 47.84, 10.94, 0.03606 | | |

The rows move by less than 0.03 ps, 0.3 ppm and 0.13 points, a twentieth of the lock row's margin or less.
The sweep's lock delay moves by 0.26 ps, and its lag from the port to the sampler input by 0.48 ps, which
the transistor run's placement takes out because it measures that lag again in its own phase run.

Tried and not kept:

- KLU in the open-loop oscillator decks. The typical vctrl deck took 63.3 s of analysis against 59.6 s
  without it, run one after the other, and its frequencies moved by up to 48 kHz.
- Device bypass (`.options bypass=1`). A 10 ns piece of the typical settling run was 15% faster but its held
  voltage moved by up to 0.49 V.

### Measured after the third cut

Loop bench, schematic, `signoff sim signoff/tobrin.toml loop --corner CORNER` of commit 5d59022, two loop
runs at a time with the other engineers' simulations on the machine (load average 8 to 11 on 8 cores).
CPU is the user time of each part as the bench prints it.

| part (s) | typical | slow | fast |
|---|---|---|---|
| bank and tuning runs, varactor load, filter | 169 | 146 | 170 |
| detector sweep | 91 | 85 | 104 |
| model step, plan and comparison | 0.1 | 0.1 | 0.1 |
| settling run | 359 (382 ns) | 574 (638 ns) | 310 (370 ns) |
| phase runs | 78 | 52 | 175 (full step and 0.975) |
| transistor runs | 691 | 453 | 609 (stopped at 0.85 ns at the full step, then 0.975) |
| whole bench (cpu_s) | 1388 | 1310 | 1368 |
| user time of the whole `signoff sim` | 1394 | 1316 | 1403 |

| figure (schematic) | typical | slow | fast |
|---|---|---|---|
| code, vctrl start (V) | high 9, 0.758 | low 0, 0.731 | high 5, 0.775 |
| lock_err_ps, settling run (2bd5921) | 4.05 (4.01) | 4.28 (4.20) | 3.34 (3.08) |
| ratio_err_ppm, settling run | 2.5 | 16.3 | 5.0 |
| step_err_pct (2bd5921) | 12.57 (12.59) | 13.11 (13.23) | 12.19 (12.31) |
| model settles after (cycles), settling run stop (ns) | 49, 382.1 | 90, 638.4 | 47, 369.6 |
| power_mw, transistor run | 31.35 | 26.32 | 37.66 |
| transistor run: count, first and mean error (ps) | 30.0020, 20.1, 13.0 | 30.0024, 19.3, 23.9 | 30.0014, 23.4, 7.4 |
| detector (µA/ps): transistor run, sweep | 0.0281, 0.0361 | 0.0213, 0.0249 | 0.0376, 0.0413 |

Every loop row holds at the three corners, and the transistor run's detector gain is 0.78, 0.86 and 0.91 of
the sweep's. The lock rows read 0.04, 0.08 and 0.26 ps higher than in the 2bd5921 runs. The 25-step sweep
reads the detector gain 0.2%, 1.0% and 2.9% higher, so the model's step settles up to two cycles sooner, the
settling run stops there, and its last ten cycles sit that much earlier in the tail. The fast settling deck
of this run, run again two cycles longer (382.1 ns) and read with the bench's measurement, gave lock_err_ps
3.08, ratio_err_ppm 3.8 and step_err_pct 11.8, so a longer guard takes that back for about 6 s a cycle. The
bench itself was left at the measured version. At slow the tail still moves by about 0.1 ps a cycle
over the last ten cycles, which is the 16 ppm of ratio_err_ppm.

The bench now takes 1310 to 1388 s a corner, inside its 1500 s share but above the 1150 s that leaves room
for CI load. The transistor run and its phase run are now 39 to 57% of it (769, 505 and 784 s), at 50 steps a
cycle with every block on transistors, and in high mode at the step that the truncation error control sets.
The settling run is 23 to 44% of a corner.

## Stop on the settling run's own error

The settling run no longer stops where the model says the loop has settled. It is halted after every
reference cycle, read and resumed, and stops once its own error has settled, within a longest run of 800 ns
at first and 1.6 µs now (loop_settling_stop.md). Nothing is run twice, so its cost is that of the simulated time, and the model's
planning run is gone. The 800 ns is set by the share: at about 0.9 CPU s a simulated ns on a loaded machine
the settling run then costs up to about 720 s, and the other parts took about 700 s a corner in the CI run
of 5d59022.

Loop bench, drawn core, commit a0d1dca, two loop runs at a
time with a light load on the machine otherwise:

| part (s) | typical | slow | ff, 1.71 V, 125 °C |
|---|---|---|---|
| bank and tuning runs, varactor load, filter | 81 | 88 | 96 |
| detector sweep | 32 | 31 | 32 |
| settling run | 222 (481.6 ns, settled) | 324 (800 ns, not settled) | 367 (800 ns, not settled) |
| phase run | 37 | 37 | 35 |
| transistor run | 203 | 191 | 169 |
| whole bench (cpu_s) | 543 | 640 | 666 |

At slow the held error undershot to -5.8 ps near 494 ns and was at -3.2 to -4.2 ps at 800 ns, recovering by
about 0.1 ps a cycle, so it would have settled a few cycles later. The rows read 4.22 ps there, and the bench
printed settle_settled = 0. A longer limit settles slow for about 0.5 CPU s a simulated ns on this load and
about twice that under CI load, which the share does not leave room for. The lead's CI run is the figure that
counts against the share.

