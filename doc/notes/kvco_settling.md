# Kvco read on the settled varactor bias

Each varactor gate of vco_core sits behind a 0.2 pF coupling capacitor and reaches vvar through 13 kΩ,
a time constant of 4 to 6 ns. A step of vctrl moves the gates with it at first (the varactor and the
coupling capacitor divide it), and the gates then return to vvar. A Kvco read a few ns after a vctrl step
is therefore low. The loop moves vctrl far more slowly than that, so the loop sees the settled curve.

## Old reading

The loop bench and the earlier model bench stepped vctrl inside one run (5 ns a step in the loop bench, and
two 2.5 ns dwells a step in the model bench) and read the frequency at the end of each step. The note
"Loop-gain spread over corners" measured 12.7% more Kvco at the slow landing with 15 ns steps than with 5 ns
steps.

The same runs also stepped the bank inside a run. A bank switch that turns off leaves its nodes to rise
through 51 kΩ, and its neighbours' gates see the port swing change, so a bank step is not settled within
2.5 ns either. In the low mode at typical code 0 reached from code 15 read 9 MHz below code 0 from a start,
and code 15 reached from code 0 read 9 MHz above code 15 from a start.

## New reading

The model bench now starts the oscillator afresh for every point of its fit, one ngspice deck a mode with one
transient a point. The operating point of each start puts the varactor gates and the bank nodes on their
bias, so nothing recovers from a step. The frequency is read over the last 0.9 ns of 2.7 ns at a bank point
and, in the first version of the bench, of 4.2 ns at a vctrl point. The vctrl points now run 3.0 ns and are read
over 2.1 to 3.0 ns (doc/notes/model_bench.md). The start itself leaves the frequency up to 2 MHz off its settled value away
from vcm, which decays within about 4 ns, so the vctrl points take the longer start.

We checked the reading against runs that hold each vctrl value for 20 ns (typical) and 25 ns (slow), high
mode, code 8. Frequencies in GHz, Kvco over each half of the span in MHz/V:

| corner | run | vcm - 0.13 V | vcm | vcm + 0.13 V | lower half | upper half |
|---|---|---|---|---|---|---|
| typical | 20 ns steps | 4.87271 | 4.89384 | 4.90906 | 162.5 | 117.0 |
| typical | a start for each point (bench) | 4.87361 | 4.89424 | 4.90922 | 158.7 | 115.2 |
| slow | 25 ns steps | 4.84679 | 4.86352 | 4.87416 | 128.7 | 81.9 |
| slow | a start for each point, read at 3 ns | 4.8468 | 4.8631 | 4.8729 | 125.4 | 75.7 |
| slow | a start for each point (bench) | 4.84785 | 4.8643 | 4.8741 | 126.5 | 75.8 |

A single start at vcm + 0.13 V (slow) held for 20 ns read 4.87292 GHz at 2.1 to 3.0 ns, 4.87410 at 3.3 to
4.2 ns, 4.87501 at 8 to 9 ns and 4.87446 at 19 to 20 ns, so it settles to within about 0.5 MHz of the long
steps by 4.2 ns. At slow the starts below vcm and at vcm read about 1 MHz above the long steps, which we have
not explained. Against the long steps the bench's Kvco is 2.3% and 1.5% low at typical, and 1.7% and 7.5% low
at slow over the lower and upper halves.

## What it changes

The settled curve is much steeper below vcm than the old reading gave, so the codes that land below vcm get
a larger Kvco:

| corner | Kvco over the landing codes, old (MHz/V) | new (MHz/V) | worst bandwidth, old | new |
|---|---|---|---|---|
| typical | 104 to 126 | 113 to 168 | 3.56 MHz | 4.47 MHz |
| fast | 136 to 146 | 137 to 237 | 4.61 MHz | 6.55 MHz |
| slow | 79 to 95 | 65 to 152 | 1.96 MHz | 1.71 MHz |

At typical the low-mode code 6 at rate 0 lands 135 mV below vcm with 168 MHz/V, and the bandwidth there is
4.47 MHz with 54.5° of margin, so the bandwidth and phase-margin rows now miss at typical too. The curve
itself has not changed. The old reading hid the bend below vcm that the design review's varactor coupling
finding describes.

## Runs

Model bench `python3 benches/model.py` with signoff's environment for each corner (header and netlist from
`signoff sim signoff/tobrin.toml`), schematic. The long-step and long-start runs used the bench's oscillator
deck from a script outside the project.
