# CPU time of the transistor loop

The loop bench was planned as one run of the whole loop on transistors, about 1 µs at 50 steps an oscillator cycle (240,000 steps). That run costs far more than the 30 minutes a corner allowed, so the bench uses the specification's two-run replacement.

## What we measured

All runs are schematic runs at typical with `.options method=trap`, one thread.

| run | blocks on transistors | simulated | CPU | per ns |
|---|---|---|---|---|
| partial loop | all but the oscillator, coil, filter, PFD, helper pump and window | 200 ns | 292 s | 1.5 s |
| partial loop | all but the oscillator and coil | 100 ns | 274 s | 2.7 s |
| whole loop | every block | 80 ns | 453 s | 5.7 s |

The machine was shared by other simulations during these runs, so the figures can move by some tens of percent.

A 40 ns profile of the partial loop showed 3.2 Newton iterations a time step and about 1.1 ms an iteration, 73% of it in device evaluation. The kit's poly resistors are subcircuits with behavioural bodies, which adds to the load. KLU saved 14% and device bypass saved nothing. The step ceiling is set by the 50 steps a cycle rule, so nothing can be gained there.

At 5.7 s a simulated ns the whole loop needs about 95 minutes for 1 µs, and still about 40 minutes for the 0.4 µs that a 30 ps step needs to settle inside 5 ps with margin.

## What the bench does instead

- The settling run keeps every block on transistors except the oscillator, the coil and the divider chain, which are behavioural stand-ins fitted to the oscillator's tuning figures at that corner (frequency at the preset vctrl, Kvco, differential amplitude and port common mode). It starts about 30 ps from lock and runs 0.6 µs.
- The transistor run has every block on transistors. It starts near lock and runs 80 ns, which covers the start-up of the cores and ten reference cycles. It shows the divide-by-30 count and that the sampling-edge error shrinks from cycle to cycle.

Figures from the settling run carry the prefix `settle_` and those from the transistor run the prefix `transistor_`. The locked rows take lock_err_ps from the settling run and ratio_err_ppm and power_mw from the transistor run.
