# Evidence of the transistor run

The two-run replacement of the whole transistor loop rests on the transistor run for two things that the
settling run cannot show, because its oscillator and divider are behavioural: that the divider chain counts
30, and that the sampler pump corrects the phase with the right sign. The transistor run now measures both on
its own waveforms, over the ten reference cycles after the pump's enable, and the locked table reads them at
every corner.

| figure | what it is | row |
|---|---|---|
| transistor_division | oscillator cycles per divider output cycle | 29.99 to 30.01 |
| transistor_correction | 1 when the pump's charge has the right sign in every cycle with more than 5 ps of error | at least 1 |
| transistor_judged_cycles, transistor_wrong_cycles | the cycles behind the figure above | |
| transistor_start_offset_ppm | the oscillator's frequency over the 5 ns before the enable, against 30·f_ref | |

## Division

`division_ratio` in tobrin_meas/loop.py counts the rising zero crossings of the core A port voltage between
the first and last rising divider edges of the ten cycles, with the part cycle at each end interpolated
between the two crossings around the edge, and divides by the number of divider cycles. It is a count, not a
ratio of frequencies, so a start off frequency does not move it. One cycle of 29 or 31 among ten reads 29.9 or
30.1, outside the row. A drift of the chain's delay moves the figure by that drift over ten oscillator
periods, so the row's ±0.01 allows about 21 ps of drift over the run.

## Correction

The pump's charge for each sample is read on the pump itself, through its two output switches (Xon and Xop
in ss_pump, from node x to vctrl), from the falling reference edge that starts the hold to 0.25 ns after the
rising edge that ends it. The pulse lies inside that interval. A cycle is judged when its held error is above
5 ps. The error is positive for a late oscillator, which needs the oscillator faster, so the charge times Kvco
must have the error's sign. A charge of exactly zero counts as wrong, and no judged cycle gives 0, because
nothing was decided.

ngspice gives the channel current of a BSIM4 device (`@m...[id]`) as a magnitude whichever way the device
conducts, and its source, gate and bulk currents are empty in a transient. The first version summed the two
switches' `[id]` and read 5.5 to 6.2 fC of positive charge in every cycle at typical, nearly flat with the
error. A test deck of the pump alone with a series ammeter on vctrl showed the cause: with sp 50 mV below
sn the ammeter read -0.72 fC a cycle and the summed `[id]` +0.72 fC. The bench now saves node x and takes
the direction from the voltage across the switches (`switch_current`). Over seven input steps from +100 mV
to -100 mV that signed sum matched the ammeter within 1 aC a cycle.

A start off frequency moves the phase a cycle at a time whatever the pump does (1.5 to 3.4 ps a cycle at the
offsets of the earlier runs), so a falling error alone shows no correction. The figure reads the sign of the
pump's own charge in each cycle, so such a trend cannot make it 1.

## Results

Loop bench, drawn core (extracted vco_core, schematic of every other block), commit a0d1dca, transistor run
at the full step in every run.

| figure | typical | slow | ff, 1.71 V, 125 °C |
|---|---|---|---|
| start offset from 30·f_ref (ppm) | -87 | -57 | -136 |
| transistor_division | 30.0020 | 30.0022 | 30.0016 |
| transistor_correction (judged, wrong) | 1 (9, 0) | 1 (10, 0) | 1 (8, 0) |
| errors of the ten cycles (ps) | +21.3 to +1.2 | +22.6 to +25.0 | +21.5 to -9.9 |
| pump charge of the ten cycles (fC) | +3.50 to +0.03 | +2.91 to +3.21 | +3.12 to -1.59 |
| detector gain from the filter charge (µA/ps) | 0.0271 | 0.0211 | 0.0255 |
| power_mw | 31.62 | 26.90 | 33.01 |
| transistor run CPU (s), phase run (s) | 203, 37 | 191, 37 | 169, 35 |

At typical the pump's charge falls with the error at 0.17 fC/ps and reaches zero near 1 ps. The filter
charge's detector gain (0.0271 µA/ps) gives 0.169 fC/ps over a reference period, and the sweep puts the
charge zero 1.41 ps from the held zero, so the signed reading agrees with both. At the crossing the error
went through zero in the sixth cycle and the last two judged cycles (-6.2 and -9.9 ps) carried -1.03 and
-1.59 fC, so the pump was seen to correct on both sides of lock. The oscillator started slow in every run,
which on its own moves the error up. At typical and at the crossing the error fell all the same. At slow,
with the least loop gain, the error rose from 22.6 to 25.0 ps over five cycles and came back to 22.6 ps, while
the pump's charge stayed positive in every cycle and followed the error, so the figure reads the pump's sign
and not the trend.
