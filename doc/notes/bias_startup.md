# Bias start-up and headroom

The bias is a constant-gm core (xm1 to xm4, xrs) and a CTAT loop that puts the VGS of a wide nfet_01v8 (xm5) across a second res_high_po (xr2). Every corrected output mixes the two through its own pair of PMOS mirrors, 59% from pg and 41% from pc. ib_pump comes from pg alone.

## Failures met

We met three problems while sizing the block, all in schematic runs.

- **CTAT loop railed.** The first cut used pfet_01v8 mirrors at L = 1 µm. Their threshold is above 1 V there, so the diode xm8 took about 1.3 V and left 0.5 V for xm6 and xr2. Node b sat at the supply and xm5 carried 23 nA. We moved every mirror to pfet_01v8_lvt (0.65 V diode at 10 µA) and made xm6 an lvt follower, which puts b at 1.3 V with xm7 saturated.
- **Slow start-up.** The start-up device first injected from pg into ng. ng rose to the VGS of xm1 (0.6 V) at a few microamps, so the injecting device lost its gate drive and pg crawled through the mirror gate capacitance. The outputs settled 1.07 µs after en. xms now pulls pg to vss directly, and settling dropped to 0.46 µs (bias bench, typical). The core overshoots to about twice its current for 100 ns, which the loads tolerate.
- **CTAT loop started late.** With a 1 µA trickle (xm9) and 200 fF on b, the loop waited about 400 ns for b to reach 1.3 V. The trickle is now 3 µA and the capacitor 100 fF. In the bench transient b settles with 2 mV of overshoot and no ringing.

## Checks run

- Bias bench at typical, slow and fast, and typical at -40 and 125 °C.
- Crossings: slow at -40 °C, and fast at 125 °C with 1.71 V.
- Supply ramps of 1 µs and 50 µs with en tied high, at tt 27 °C, ss 125 °C, ff -40 °C, tt -40 °C and tt 125 °C. The block started every time, and the final currents matched the enable-step runs.
- Output compliance by DC sweep at tt, ss 125 °C, ss -40 °C and ff -40 °C. Sourced outputs move by at most 3.3% from 0.4 to 1.0 V and 5% up to 1.3 V. ib_vco moves by at most 2.4% from 0.9 to 1.5 V.

Note that ngspice must run with `ngbehavior=hsa` (the kit's spinit) for hand runs. Without it, nf is read per finger and the mirrored currents came out 10% high.
