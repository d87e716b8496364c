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

## Two-run replacement

The bench keeps the specification's two-run replacement for a corner where the whole run would pass 30 minutes (`--runs settle transistor`):

- The settling run keeps every block on transistors except the oscillator, the coil and the divider chain, which are the stand-ins of `benches/lib/behavioural_blocks.spice` fitted to the oscillator's figures at that corner (frequency at the preset vctrl, Kvco, differential amplitude and port common mode). It starts about 30 ps from lock and runs 0.6 µs.
- The transistor run has every block on transistors, starts near lock and runs 80 ns, which covers the start-up of the cores and ten reference cycles.

Figures from these runs carry the prefixes `settle_` and `transistor_`. In that mode lock_err_ps comes from the settling run, and ratio_err_ppm and power_mw from the transistor run. The settling run was not completed here: with the XSPICE dividers it ran slower than expected (over 27 CPU minutes without finishing 0.6 µs), so it is no cheaper than the whole run and was stopped.
