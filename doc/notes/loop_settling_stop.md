# Stop of the settling run

The settling run stops on its own error. Its transient is halted one reference cycle at a time, read and
resumed, so no part of it is run twice. From SETTLE_MIN (20 cycles after the pump's enable) ngspice halts
0.1 ns after every rising reference edge, the bench reads the held voltage over the last ten hold
intervals exactly as the lock rows read them, and the run stops once both of these hold:

- each of the last ten sampling-edge errors lies inside 4 ps (`SETTLED_PS`);
- the straight line through those ten errors is still inside 4 ps ten cycles later (`settled` in
  tobrin_meas/loop.py).

The rows then read those ten cycles. The longest run is 1.6 µs (`SETTLE_LONGEST`), which the bench prints as
settle_longest_ns. A run that reaches it unsettled is read over its last ten cycles as they are, prints
settle_settled = 0 and says so in its log. The stop time is printed as settle_stop_ns.

The 4 ps leaves 1 ps of the 5 ps lock row for a tail that still moves. The longest run was 800 ns at first,
set by the CPU share. On the drawn core with its simulated port leads the slow corner lands on a band with
Kvco of 59 MHz/V, and in the CI run of commit fed528c its held error undershot to -5.9 ps at 600 ns and was
still at -5.2 ps at 800 ns, recovering about 0.004 ps a ns, so lock_corners read 5.91 ps on an unsettled tail.
The longest run went to 1.6 µs. A corner that settles early stops early, so only a slow tail pays for it.

The first run at 1.6 µs stopped at 1000.5 ns with "ngspice stopped early". Each halt was written into ngspice's
`stop when time >` with six significant digits, which past 1 µs is 10 ps, more than the 8.3 ps time step, so
ngspice could halt just before the bench's halt time and the bench's own check refused the table. Halt times
are now written with twelve digits, and tests/test_loop_session.py holds a halt past 1 µs at a 1 ps step. Settled at
1006.7 ns, the slow run's divider ratio error reads 0.044 ppm. `signoff sim` at that corner alone takes a ppm
figure that small against a 100 ppm limit for one printed in the wrong unit and reports it not measured, while
`signoff run` judges the row over all three corners (worst 5.1 ppm at fast) and passes it.

## Why the trend is part of the rule

The first run with the bare rule (ten cycles inside 4 ps) stopped the typical corner at 212.9 ns. The error
was then on its way through zero to its undershoot, at 2.8, 2.3, 0.5, 0.2, -1.2, -1.3, -2.5, -2.4, -3.5 and
-3.3 ps, and lock_err_ps read 3.48 ps. Run on, the same run undershot to -5.5 ps near cycle 45 and came
back inside 4 ps only at about cycle 63. A response that crosses the 8 ps band in ten cycles therefore counts
as settled under the bare rule. The trend condition takes that case out, and a tail that recovers towards
zero (about 0.13 ps a cycle at the fast crossing) still counts.

## Halting ngspice

The deck's own `.control` block sets `stop when time > T` before its `tran`, and the bench then drives ngspice
through its pipe (`ngspice -p`, class `Session` in benches/loop.py): `delete all`, the next `stop when`,
`resume`, and a `wrdata` of the held voltage and the reference clock at each halt. The last `wrdata` writes the
whole run's table. CPU is counted when the one ngspice process ends.

ngspice 45 reports the first halt of the deck's own `tran` as "doAnalyses: Too many iterations without
convergence" and every later halt as "pause requested". We ran the typical settling deck to 40 ns once
straight through and once halted at 20 and 30 ns. At 40 ns the held voltage of the two differed by 4.5 µV
(0.0004 ps), and by 42 µV at most over 30 to 40 ns, so the resumed run is sound and the bench drops a
doAnalyses line that directly follows a halt's "condition met" line. Any other error line still fails the
run, and a halt whose table ends before its time fails it too.

## Results

Loop bench, drawn core (extracted vco_core from `make layout` of this tree, schematic of every other block),
`signoff sim signoff/tobrin.toml loop --corner typical`, `--corner slow` and `--corner fast --at temp=125 --at
vdd=1.71`, commit a0d1dca, with a light load on the machine. CPU is the bench's own figure.

| figure | typical | slow | ff, 1.71 V, 125 °C |
|---|---|---|---|
| settling run stop (ns) | 481.6, settled | 800 (longest run), not settled | 800 (longest run), not settled |
| lock_err_ps, last ten cycles | 3.92 | 4.22 | **5.70** |
| ratio_err_ppm | 2.40 | 0.65 | 2.32 |
| step_err_pct | 12.78 | 12.52 | 3.75 |
| settle_edge_offset_ps (port crossings against the sweep's lock delay) | +1.00 | -0.64 | -1.72 |
| settling run CPU (s) | 222 | 324 | 367 |
| cpu_s of the bench | 543 | 640 | 666 |

At typical the held error undershot to -5.5 ps near cycle 45 and the run stopped about 76 cycles after the
enable, against the 382 ns that the model's stop gave in the CI run of commit 5d59022. At slow it undershot to
-5.8 ps near 494 ns and was at -3.2 to -4.2 ps at 800 ns, a few cycles short of settling, so the row reads
4.22 ps from a tail that still recovers by about 0.1 ps a cycle. At the crossing the held error crossed zero
after about 21 cycles, undershot to -11.4 ps at 319 ns and was back at -5.3 to -5.9 ps at 800 ns, recovering
about 0.1 ps a cycle (a time constant of about 630 ns from 319 to 800 ns), so it would need about 1.1 µs to
settle. The lock row misses there on the loop's own tail, not on where the run was stopped.

The held error and the port crossings disagree in every run. At typical the crossings sit at +1.0 ps from
the sweep's lock delay over the last ten cycles while the held error reads -3.9 to -2.7 ps, and the crossings
had stopped moving by about 250 ns while the held error still moved by 2.5 ps. Over the last ten cycles the
crossings read -0.6 ps at slow against a held error of -3.2 to -4.2 ps, and -1.7 ps at the crossing against
-5.7 ps. The lock plots show the crossings. The lock rows read the held error, so the stop does too. We have
not found what moves the held voltage against the crossings after the loop has settled in phase.
