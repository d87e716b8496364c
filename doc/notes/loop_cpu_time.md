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
