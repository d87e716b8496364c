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

## Now

The whole loop now also holds both isolation buffers and their samplers, and the bench first finds its start
with three open-loop oscillator runs, a detector sweep and one or two short runs of the whole loop with the pump
off (about 7 CPU minutes). With the whole loop run for 0.25 µs the bench took 2769, 3037 and 2766 s of CPU at
typical, slow and fast (about 7 s a simulated ns), with three loop runs and other benches sharing the machine.
That is over the 30 minutes a corner past which the specification allows its two-run replacement.

The earlier two-run code used XSPICE dividers and a behavioural oscillator, and its settling run was no cheaper
than the whole run, so it was removed with the hand-set presets. A settling run with analog behavioural
oscillator and dividers fitted at the corner (no XSPICE) is still to be built.
