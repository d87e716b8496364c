# Loop filter hold settling

The hold must bring vctrl to vcm within 1 µs with both pumps off. Both filter nodes are held (vctrl and the node between R and C1), so C1 charges through a switch instead of through R, and vctrl does not step when the hold opens.

## Failure

With the switches tied straight to vcm, the charge for C1 came from the oscillator replica. That worked with the plan filter (40 pF), at 456 ns from 1.3 V to 0.6 V through 2 kOhm at typical. With the loop filter rescaled to R = 4.1 kOhm, C1 = 96 pF and C2 = 5 pF, the same fixture took 1075 ns. A copy of the replica as the source (50 µA into a diode-connected lvt device) took 1329 ns, because the replica can source no more than its bias current.

## Fix

The switches are now driven by a follower of vcm inside loop_filter: a PMOS lvt pair with an NMOS mirror, 400 µA of tail current, biased only while `hold` is asserted. The hold voltage still comes from vcm, and vcm now sees only a gate. The pair is lvt and wide so that the tail stays in saturation at vcm = 0.9 V on a 1.71 V supply.

The follower has a systematic offset of up to 8 mV (vctrl against vcm) because its mirror and output sit at different drain voltages. At 100 MHz/V that is under 1 MHz, well inside one band step.

## What was run

The hold fixtures of benches/fll_static.sp (from 0.3 V to vcm = 0.9 V through 2 kOhm, and from 1.3 V to the replica copy), with the filter at 4.1 kOhm, 96 pF and 5 pF. Schematic, settling to within 5 mV of the final vctrl:

| corner | before (replica copy) | after, worst of the two fixtures |
|---|---|---|
| typical | 1329 ns | 421 ns |
| slow | | 679 ns |
| fast | | 281 ns |
| slow, -40 °C | | 771 ns |
| fast, 125 °C, 1.71 V | | 431 ns |

The follower draws 150 µA (slow, -40 °C) to 440 µA (fast, 125 °C) while hold is asserted, and nothing measurable while it is not.
