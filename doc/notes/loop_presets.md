# Presets of the transistor loop

The loop bench starts with the logic's outputs tied at a bank code and mode, and with vctrl and the reference phase preset. The helper pump is off in the locked state, so the sub-sampling loop alone must pull in. Its detector only sees the phase within one oscillator cycle, and its proportional path can correct about 1.5 ps a reference cycle at most (the held sine's peak). A preset more than about 1 MHz from 4.8 GHz therefore carries the error over the top of the held sine, where the detector gain falls to zero and only the integral path moves vctrl, at about 25 mV/µs.

## What went wrong

- Near-lock runs at typical with vctrl taken from closed-loop windows drifted by about 2 ps a reference cycle. One passed through zero error by chance and looked like a correct correction. The cores drift down by about 1 MHz over the first 30 ns at a fixed vctrl, and the mean vctrl of a window includes the pump's proportional steps.
- A bank code from an earlier version of the core was 16.5 MHz off after the core changed. That is far outside the pull-in of the sub-sampling loop, and the whole-loop run stayed unlocked (f_vco = 4.7835 GHz).
- Open-loop runs with the pulser disabled read about 1 to 2 MHz lower than the locked loop at the same mean vctrl. With a preset from those runs (low mode, code 1, vctrl = 0.702 V) the error went from +21 ps through zero at 65 ns and on to the negative peak of the held sine, and vctrl was still falling at 0.3 µs (0.694 V, f_vco = 4.8004 GHz). We have not found the cause. The sampler's kickback, which depends on the phase at which it samples, is a candidate.
- From vctrl = 0.692 V at typical the error started at +21.4 ps (about 30 ps of phase) and fell only to 11.3 ps by 0.3 µs, while vctrl rose and levelled at 0.702 V (f_vco = 4.8002 GHz, ratio error 8 ppm over the last ten cycles). The behavioural loop with the same filter settles inside 5 ps in 0.14 µs, so the transistor loop is far slower than its small-signal design near the held peak.
- At slow the phase landed on the held peak from the start, and the error only came back to -15.6 ps by 0.3 µs.

## Fix

The hand-set presets are gone. The loop bench now finds its code, vctrl and reference delay at each corner
itself (loop_start.md). The runs below were made with the presets and are kept for the record.

## Runs with vctrl preset at the settled value

Three more whole-loop runs at typical started from vctrl = 0.702 V, the level at which the 0.692 V run settled, to take the frequency offset out of the start. All ended with the frequency locked and the error parked near the peak of the held sine.

| run | preset | start error | lock_err_ps | edge_offset_ps | ratio_err_ppm | CPU |
|---|---|---|---|---|---|---|
| A | phase 3.0 deg, gain 10 | 21.0 ps | 21.6 | 27.0 | 40.5 | 1592 s |
| B | phase 2.1 deg, gain 10 | 13.3 ps | 21.6 | 27.4 | 13.1 | 1569 s |
| C | phase 2.1 deg, gain 11 | 13.2 ps | 21.5 | 28.9 | 4.7 | 1575 s |

The edge offset of about 27 ps lies a quarter of an oscillator period from the crossing at about 80 ps that the loop was expected to hold, so the loop has an equilibrium at the top of the detector's characteristic, where its gain is zero. The pump must then give no net charge while the held voltage is near its peak. Likely causes are the held nodes moving during the hold (they carry only the pump's gates, about 25 fF) and the pump's response at a held difference near 1 V, far beyond the 0.7 V drive of the spur bench. Neither has been simulated on its own yet. The presets then stayed at 0.692 V and 3.0 deg, whose run came closest (15.5 ps over the last ten cycles, still falling). Two more likely causes came up later: the sampler's kicks on the ports (sampler_kickback.md) and the squarer's coupling offset from a phase-shifted reference (loop_start.md).
