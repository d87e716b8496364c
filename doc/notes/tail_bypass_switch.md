# Tail bypass that opened before the gate settled

The first bypass across the tail filter resistor was a single pfet_01v8 (4/0.15 µm) with its gate on the one-shot's active-low output and its body at vdd. It conducts well while the filtered gate is near vdd, but the settled gate sits about 1.26 V below vdd at typical. With both terminals near 0.54 V and the body at 1.8 V, the device runs out of gate drive and body-effect headroom, and it turned off once the gate had fallen to about 1 V. From there the gate only followed through the 98 kOhm filter resistor.

## What we saw

In a development deck of the core, the coil and the bias cell at typical (ports tied, 0.5 ns step), the core supply after a start-up edge reached 50% of its final value after 740 ns, 90% after 1.30 µs and 98% after 1.40 µs. The logic counts after a 1 µs wait, so a search trial would have counted a core still starting.

## Fix

An nfet_01v8 (2/0.15 µm) in parallel, driven by an inverter from the same one-shot output, turns the bypass into a transmission gate. The n device conducts best where the p device gives up. The same deck then gave 50% after 265 ns, 90% after 357 ns and 98% after 447 ns (diode 4.8 µm at that time). The figures of the drawn sizes are in the tail filter note.
