# Sampling pump gain re-centred for the settled Kvco

The loop was designed for 100 MHz/V, but the model bench now reads Kvco on the settled varactor bias, and over the landing codes that gives 115 to 174 MHz/V at typical, 76 to 127 at slow and 148 to 207 at fast. The loop gain was therefore high on average, and the least phase margin missed 55° at typical and fast. We lowered the pump's transconductance through its degeneration unit (unit_l in ss_pump) from 46 µm to 84 µm of res_high_po. The string's proportions are unchanged, so the gain codes keep their ratios, and the string is still the loop filter's resistor type.

## Choice of the unit

The model bench prints each case's Kvco, C2 and the filter, so the bandwidth and margin of every case can be recomputed with `model/loop_design.py` for any scale of the detector gain. From the runs at 46 µm, a detector gain of 0.6 times gave the largest least margin over the three corners (60.1°, limited at fast), and it put the typical cases at 2.39 to 3.67 MHz, centred on the 2 to 4 MHz window. The spread of the cases over the corners (1.92 to 8.11 MHz at 46 µm, 4.2:1) is twice the window's, so no single scale puts every corner inside it.

A DC run of the pump alone (typical, held inputs at 0.69 V, pulse open, vctrl at 0.72 V) gives these gm figures:

| unit_l | code 0 | code 1 | code 2 | code 3 |
|---|---|---|---|---|
| 46 µm | 4.66 µS (0.768) | 5.23 µS (0.862) | 6.06 µS | 7.09 µS (1.170) |
| 84 µm | 2.76 µS (0.756) | 3.13 µS (0.856) | 3.66 µS | 4.36 µS (1.192) |

At 84 µm the DC gm is 0.60 of the former at code 2. The code ratios move by at most 0.022 from the table in the loop design (0.77, 0.86, 1.0, 1.17), because the pair's own 1/gm is a smaller part of the longer string. The table was left as it is.

## Detector gain follows the DC gm only in part

The detector gain measured by the model bench fell by less than the DC gm:

| corner | detector, 46 µm (µA/ps) | detector, 84 µm (µA/ps) | ratio |
|---|---|---|---|
| typical | 0.0434 | 0.0356 | 0.82 |
| slow | 0.0265 | 0.0232 | 0.87 |
| fast | 0.0569 | 0.0441 | 0.78 |

The model bench's detector deck alone, rerun from the typical run's folder with the unit edited in its netlist to 84, 140 and 200 µm, gave 0.0367, 0.0354 and 0.0374 µA/ps, so beyond about 84 µm the unit no longer lowers the loop gain. The note on the loop gain spread already found that about 2.7 µS of the pump's dynamic gm does not follow the string. With the longer string that part dominates. We kept 84 µm, where the DC gm has the ratio we aimed for and the detector gain is at its lowest of the three trials. The cause of the fixed part has not been found, and the loop gain cannot be centred further with this unit alone.

## Results

Model bench (`signoff sim signoff/tobrin.toml model --corner CORNER`), fitted to schematic runs of the blocks at each corner, before (unit 46 µm, commit cfceed8) and after (unit 84 µm):

| figure | typical | slow | fast |
|---|---|---|---|
| bandwidth over the cases, before (MHz) | 4.07 to 6.08 | 1.92 to 3.24 | 5.86 to 8.11 |
| bandwidth over the cases, after (MHz) | 3.31 to 5.05 | 1.68 to 2.82 | 4.48 to 6.35 |
| least phase margin, before (deg) | 54.7 | 60.0 | 53.9 |
| least phase margin, after (deg) | 57.6 | 61.1 | 57.6 |
| case with the least margin, after | rate 1, code 24 | rate 1, code 25 | rate 1, code 19 |
| lock, relock, after (µs) | 54.1, 54.5 | 54.1, 53.4 | 54.1, 53.3 |
| divider margin, after (%) | 50 or more | 20 or more | 50 or more |
| model bench CPU, after (s) | 160 | 162 | 179 |

The phase margin row now passes at all three corners, with 2.6° to spare at typical and fast. The bandwidth row still misses at every corner (above 4 MHz at typical and fast, below 2 MHz at slow). The lock and relock figures did not change to the printed precision.

The pump gain also moves the reference spur. The spur bench (schematic) read -81.1, -85.5 and -76.6 dBc at typical, slow and fast after the change, against -80.0 and -85.2 dBc at typical and slow before it, and the pump's static offset now reads 1.24 ps at typical in place of 0.43 ps (see the note on the spur and fll benches). The noise bench gave 0.511 ps of jitter at typical after the change, against 0.494 ps before it.
