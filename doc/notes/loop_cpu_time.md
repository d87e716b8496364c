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
corner the whole CI stays above 200 CPU minutes (262 in that run; signoff/pending, ci_cpu_time).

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
