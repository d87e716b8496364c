# Loop gain with the drawn oscillator

The plan set the loop filter for a differential amplitude of about 0.8 V at the sampler. The drawn cores swing much further, so the filter values had to follow the measured gains.

## Cause

The open-loop gain is L(s) = A·gm·(Tp/T_ref)·Z(s)·2π·Kvco/s, with a half-reference-period delay. The loop filter cell was first sized with the detector figures of the spur bench, which drives the sampler with a tank of about 0.7 V differential peak, and with Kvco = 100 MHz/V. With the spur bench's latest detector slope (0.0771 µA/ps) the drawn filter (R = 10 kΩ, C1 = 40 pF, C2 = 2 pF) gives 3.8 MHz closed loop.

In the loop the cores swing 2.86 to 3.10 Vppd (tuning bench, typical), so A is 1.43 to 1.55 V. Kvco is 111 MHz/V at the middle of the low band in the tuning bench and about 130 MHz/V at low mode, code 2, near vctrl = 0.71 V in our own open-loop runs. The loop gain then doubles, and `model/loop_design.py` gives a closed-loop bandwidth of 7.1 to 9.5 MHz with the drawn filter, far above the specification's 2 to 4 MHz.

## Fix

The loop bench passes its own filter values to the loop_filter cell. They come from `model/loop_design.py` for a crossover of 1.8 MHz, a zero at 0.40 MHz and a pole at 8.1 MHz, taken at the middle of two estimates of the detector gain:

| estimate | A·gm·Tp/T_ref | source |
|---|---|---|
| low | 4.28 µA/rad | A = 1.43 V, gm = 6.59 µS, Tp/T_ref = 0.448 (spur bench, typical) |
| high | 5.18 µA/rad | spur bench slope of 0.0771 µA/ps, scaled from 0.714 V to 1.43 V |

| R | C1 | C2 | closed loop (low, high) | phase margin |
|---|---|---|---|---|
| 3.7 kΩ | 107 pF | 5.6 pF | 2.58, 3.15 MHz (Kvco 111 MHz/V) | 62.5 to 62.9° |

With Kvco at 130 MHz/V the same filter gives about 3.0 to 3.7 MHz. C1 then takes 85 units of the cell's 1.265 pF array.

A smaller pump gain would keep the drawn filter and save about 67 pF of MIM. It needs gm near 0.36 of the present value, for example a degeneration unit of about 128 µm instead of 46 µm in ss_pump. That choice belongs to the pump and filter cells and has not been simulated here.

## Runs

- `python3 model/loop_design.py --detector 0.0771 --kvco 100e6 --r 10e3 --c1 40e-12 --c2 2e-12` for the drawn filter at the spur bench's amplitude.
- `python3 model/loop_design.py --amplitude 1 --gm 4.73e-6 --duty 1 --kvco 110.7e6` for the chosen filter.
- Open-loop frequency at vctrl = 0.694 and 0.724 V (loop deck with the pulser disabled, typical, schematic): 4.7974 and 4.8014 GHz.
