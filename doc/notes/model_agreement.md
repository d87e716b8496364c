# Phase-step agreement of the model and the settling run

The loop bench compares the settling run's phase-step response with the real-number model's (loop.step_err_pct,
at most 20%). Both responses are the sampling-edge timing against the lock point at each reference cycle, each
divided by its own first value less its settled value. The model runs `model/step_tb.sv` with the settling
run's own step, oscillator fit, detector gain and filter.

## First comparison

With the filter taken from the netlist's loop_filter defaults and the detector gain from the slope of a sine
fitted to the sweep's charge, the comparison on the CI run's settling tables gave 9.6%, 8.8% and 22.4% at
typical, slow and fast. The model was slower than the settling run at fast: 11.6 ps against 7.5 ps after ten
cycles.

## Causes

- The filter's values move with the resistor and capacitor corners (19.5 kΩ and 27.0 pF at slow, 13.6 kΩ and
  21.2 pF at fast), which the netlist defaults leave out.
- The detector's charge against the sampling phase is flattened at its peaks, so it is steeper at its zero than
  its sine fit. A fit with the first three harmonics leaves a residual six times smaller at fast and gives a
  slope 2% higher at typical, 0.6% lower at slow and 9.6% higher at fast.
- A slower sweep (5 MHz offset, 40 cycles) read 4% more gain at fast than the 20 MHz sweep. We kept the faster
  sweep because it costs four times less CPU.

## Fix

The loop bench measures loop_filter at its corner with a short AC run, and takes the detector gain as the slope
of the three-harmonic fit at the lock point. The lock point and the held slope still come from the sine fits.
On the CI run's settling tables the comparison then gives 8.5%, 8.9% and 17.8% at typical, slow and fast. The
model is still slower than the settling run at fast, by 4.2 ps at cycle 10 of a 29 ps step.
