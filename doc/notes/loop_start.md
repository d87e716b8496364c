# Start of the loop runs

The loop bench carries no hand-set presets. At each corner it finds the code, vctrl, filter voltages and
reference delay itself, in the same script, from runs of the committed netlists. A preset goes stale with every
change to the core, the coil or the core's loads, and a bank code from an earlier core was 16.5 MHz off and
never locked (loop_presets.md).

## Method

- Band choice. Two open-loop runs of the oscillator with its loads and the bias block, one a mode, each at two
  bank codes (0 and 15) with vctrl at vcm. The bank adds capacitance in binary steps, so 1/f² is a straight
  line in the code, and the two points give every band's frequency at mid vctrl. The code whose band holds
  30 × f_ref nearest mid vctrl is the one the search and the window step land on.
- Tuning curve. A third run at that code steps vctrl to vcm - 0.1, vcm and vcm + 0.1 V. A parabola through the
  three frequencies gives the vctrl for 4.8 GHz, Kvco with its sign, and the behavioural oscillator's curve.
  The run starts from the running state of the bank run of the same mode (below), so it needs 4 ns before
  its first dwell instead of 12 ns, and each vctrl step is held for 4 ns.
- Code by measurement. The bank line only predicts the code. Where the parabola puts 4.8 GHz outside the
  three vctrl steps, the neighbouring code towards 4.8 GHz gets a tuning run of its own (`next_code`), up to
  three codes in all, and the code whose vctrl lies nearest vcm is kept. Where even that vctrl lies outside
  its steps, one more run at that code centres the steps on it, so vctrl is never extrapolated. The code and
  vctrl never step in the same run, and a centred run steps outwards from vcm, so the varactors start
  nearest their bias (varactor_newton_overflow.md).
- Lock point and held slope. The detector sweep runs `tobrin_loop` (every block of the top level but the
  oscillator, its dividers and its other loads) with vctrl held by a source. The behavioural oscillator drives
  the ports 20 MHz above 30 × f_ref with the port's own amplitude and common mode through 100 Ohm, so the
  sampling phase moves an eighth of a cycle each reference period. Sine fits of the held voltage and of the
  net charge into vctrl against the delay from the sampling edge to the port's falling crossing give the lock
  delay (held voltage zero on the side where the pump pulls the edge back, which takes the sign of Kvco), the
  held slope in mV/ps there, the detector gain, and the offset of the charge zero from the held zero.
- Settling run. The behavioural oscillator is placed so that the first pumped sample is 30 ps from the lock
  point. Its source leads the port node by the 100 Ohm into the buffer input (6.4 ps at typical, measured in
  the sweep), and the sweep and the settling run see the same reference path, so the phase is set exactly.
  The pump is enabled at 4 ns, because the behavioural oscillator needs no start.
- Transistor run. The cores start in their running state (below), and the whole top level runs with the
  sampler pump off until 8 ns. That part of the run does not depend on when the reference edges fall,
  because ss_buffer keeps the sampler's kicks off the tank, so one short run with the pump off (the phase
  run) gives the oscillator's phase. The filter start and the reference delay are then set for a first
  pumped sample 10 ps from the sweep's lock point (below).

lock_err_ps is the held voltage over the held slope from the sweep, so the sampler's own held gain is in the
scale (the port amplitude overstated it by 12 to 22% in the first loop). edge_err_ps times the port's
crossings against the lock delay directly, as a cross-check. On the transistor ports it reads about 3 ps more
than lock_err_ps, because the tank's harmonics move the port's zero crossing but not the buffered sine that
the sampler holds.

## The start-up push on vctrl

The whole-loop runs of 0.25 µs parked at -9 to -13 ps. Their frequency, read a reference cycle at a time,
showed the cause: at typical the oscillator started at 4.80194 GHz and came down to 4.8000 GHz only at
0.24 µs. The cores' swing moves the varactors' mean charge, which pushes vctrl up by about 18 mV while the
pump is still off (16 mV of it still across R at 16 ns). The bench had referred the frequency back to the start
vctrl, so the loop started about 2 MHz fast and pulled that out through the integral path, which a type-II
loop does with a phase error that decays with the zero's time constant.

The transistor run now cancels the push. The phase run from vctrl = zero = V gives both filter nodes at the
pump's enable (16 ns when this was written, 8 ns with the start in the running state).
The charge-weighted mean of the pair moves by the push alone, and their difference decays with R C1 C2 / (C1 +
C2), with R, C1 and C2 read from the netlist's loop_filter and the measured varactor load (0.35 pF at typical)
added to C2 (24 ns). The bench starts the pair where the same push lands both on the vctrl that gives 4.8 GHz,
and moves the reference for the phase that the changed frequency adds by the enable (`filter_preset` and
`preset_volt_seconds` in tobrin_meas/loop.py, with tests). At typical, vctrl started at 0.757 V and zero at
0.787 V, and at 16 ns they were 0.786 and 0.787 V, 0.2 MHz from 4.8 GHz.

## The squarer's coupling and the reference phase

The first loop moved the reference by its phase (2 to 3 degrees). The sine then starts away from zero, and the
squarer's 85 ns input coupling holds that offset at the operating point: 0.4 V × sin(3°) = 21 mV, which
moves the threshold crossing by about 52 ps and decays over about 100 ns. That drift came on top of the 30 ps
step in every run. The reference now keeps the spur bench's steady-state phase (-0.62 degrees) and is moved
by a delay.

## Earlier whole-loop runs

Loop bench, schematic, whole transistor loop for 0.25 µs, every run started 27 to 31 ps from the lock point,
before the push was cancelled. These runs are replaced by the two runs of loop_cpu_time.md.

| run | lock_err_ps | ratio_err_ppm | note |
|---|---|---|---|
| typical, start frequency from the sampler input's crossings | 25.4 | 710 | the buffer's AC coupling still settled at 16 ns, so the start was 4 MHz off and the loop slipped cycles |
| typical, ports' crossings | 13.3 | 2.3 | error through zero at 90 ns, then parked at -13 ps |
| slow, ports' crossings | 11.8 | 135 | |
| typical, divider aligned with the PFD window | 9.3 | 10.9 | no helper pulse in the last ten cycles |
| slow, the same | 12.5 | 131 | |
| fast, the same | 9.3 | 37.2 | |

In the second typical run the divider edge sat 0.47 ns before the reference edge, outside the helper's wide
window, so the PFD reported every cycle and the switched-off helper pump's feedthrough (about 2 fC a pulse
in the fll bench) needed about 0.35 µA of pump current to balance, about 12 ps of error. The divider edge now
sits 0.93 ns after the reference edge, inside the window, in both runs.

## Start in the running state

The transistor run used to start the cores from a 40 mV differential kick at the operating point, and they
took most of the first 16 ns to reach full swing, at about three times the CPU of a running nanosecond. The
run now starts where the cores already oscillate. The open-loop tuning run saves the four port voltages, the
drops across the coil's winding and strap resistors and both tail nodes, and the bench reads them at the last
falling zero crossing of core A's differential voltage in the dwell nearest the start vctrl. At that instant
the ports sit near their common mode and the coil carries its peak current. The inductors are shorts at DC,
so the transistor run's `.ic` holds each port at the mean port voltage plus its own path's resistor drops
(`oscillation_start` in tobrin_meas/loop.py), which gives the inductors that current at the operating point,
and holds the tails at their running level. Each varactor gate (vara1 to varb2) is held at its running
voltage moved by the same amount as its port (`varactor_gate_start`), so every coupling capacitor starts
with its running voltage. No bank node is held. The tail filter node and the enable one-shot are left to the
operating point. Both the open-loop runs and the top-level runs hold en high from the start, so the one-shot
never fires and the operating point is already their state long after the bypass.

In the first run (slow corner at -40 °C, schematic, phase run with the pump off) the port amplitude was
1.40 V in the first 0.5 ns and 1.446 V from 2 ns on, against 1.427 V in the open-loop run, and the frequency
was steady within 0.03 MHz from 2 ns.

## Start error of the transistor run

The start used to take the delay from the sampling edge to the port crossing from the settled end of the
settling run. Where that run had not settled (slow and cold, CR-3 of the design review), the transistor run
started 0.08 ps from the lock point instead of 10 ps, and its detector gain was the filter current over a
1.3 ps mean error. The start now comes from the sweep and the phase run alone. The tank's harmonics move the
port's zero crossing against the buffered sine that the sampler holds, so both runs measure the mean lag from
the port's falling crossing to the sampler input's falling crossing, and the sweep's lock delay is moved by
the difference of the two lags.

The transistor run's detector gain is its filter current over the mean held error less the sweep's offset of
the charge zero from the held zero, because the pump's charge is zero at the charge zero and not at the held
zero (`detector_gain`). A mean error within 1 ps of the charge zero gives no gain and fails the bench.

With the cores started in their running state the push comes at once: at slow and -40 °C vctrl rose by 15 mV
within the first nanosecond of the phase run and had fallen back by 3 mV at 10 ns.

## Code and vctrl at the corner crossings

At slow and -40 °C the bank line picked low-mode code 8, which reached only 4.7955 GHz at vcm + 0.1 V, so
the parabola put 4.8 GHz at about vcm + 0.17 V, outside the measured steps. The band step there is about
22 MHz and ±0.1 V of vctrl covers only about 16 MHz, so no code reaches 4.8 GHz inside the fixed steps.
With the code chosen by measurement, code 7 needed vcm - 0.12 V, which is nearer vcm than code 8's, and the
centred run (vcm - 0.02, - 0.12 and - 0.22 V) put 4.8 GHz inside its steps.

Open-loop part of the loop bench (`--open-only`, schematic, from a development configuration that runs
`benches/loop.py --open-only` with the cells of the loop bench), commit 197a2b7 except where noted:

| run | code tried | code, vctrl (V) | Kvco (MHz/V) | lock delay (ps), held slope (mV/ps), detector (µA/ps) | CPU (s) |
|---|---|---|---|---|---|
| slow, -40 °C | low 8, low 7, low 7 centred | low 7, 0.645 | 101 | 40.5, 7.67, 0.0241 | 305 |
| fast, 125 °C, 1.71 V | high 8 | high 8, 0.759 | 195 | 24.5, 14.12, 0.0475 | 274 |
| typical, -40 °C | low 5 | low 5, 0.774 | 99 | 25.8, 9.87, 0.0317 | 267 |
| fast, 27 °C | high 8 | high 8, 0.751 | 176 | 14.0, 14.87, 0.0574 | 262 |
| fast corner (commit daa16db) | high 13 | high 13, 0.779 | 157 | 14.3, 12.37, 0.0459 | 334 |

The slow and -40 °C run is of commit 57a9ed8, which differs only in starting the open-loop operating points
without gmin stepping. No run stopped once the varactor load's operating point started with gmin stepping
(varactor_newton_overflow.md). At fast, 125 °C and 1.71 V the varactor load was 0.502 pF, and 0.576 pF
in the run before gmin stepping, which had found an operating point with vcm at -3.1 V. The settling and
transistor runs were not run at these four points.

## Runs on the filtered-tail core

On the core with the filtered tail mirror gate, the phase run first stopped on the varactor model, at its
operating point and again at 2.93 ns (varactor_newton_overflow.md). The top-level decks now start their
operating point with gmin stepping (`.options noopiter`), the varactor gates are part of the running state
(above), and every oscillator deck of the bench runs again at 0.975 and then 0.936 of the step when the
varactor model stops it. The transistor run starts at the step of its phase run. A stop at the shortest
step still fails the bench. The measurements are unchanged.

Loop bench, schematic, `signoff sim signoff/tobrin.toml loop --corner CORNER`:

| figure | slow (commit 10ed925) | typical (commit 3a0b765) |
|---|---|---|
| code, Kvco (MHz/V) | low 0, 89.2 | high 9, 120.8 |
| sweep detector (µA/ps), lock delay (ps) | 0.0281, 55.8 | 0.0360, 47.6 |
| lock_err_ps (settling run) | 4.47 | not printed |
| ratio_err_ppm (settling run) | 15.4 | not printed |
| step_err_pct | 13.2 | not printed |
| transistor run: step, lock_err_ps, count | full, 10.8, 30.0023 | 0.936, not printed |
| transistor run: detector (µA/ps) | 0.0248 | none, mean error 0.43 ps from the charge zero |
| power_mw | 26.4 | not printed |
| CPU: open-loop and sweep, settling, phase, transistor (s) | 327, 1001, 72, 554 | not printed |
| CPU in all (s) | 1882 | 1962 (whole command) |

The slow run is of the pump with the 46 µm degeneration unit, before the merge of the re-centred pump gain
(pump_gain_recentre.md). Its phase and transistor runs ran through at the full step. The transistor run's
detector gain is 0.88 of the sweep's. The run starts 10 ps from the lock point, and its first pumped sample read
7.2 ps and its last, ten cycles on, 7.6 ps, so it did not pull in over the run. We have not
looked into this.

At typical, after the merge of the re-centred pump, the phase run stopped on the varactor model at the full
step and ran at 0.975 of it, and the transistor run stopped at 1.06 ns at 0.975 and ran through at 0.936. The
bench then failed on purpose: the transistor run's mean error lay 0.43 ps from the sweep's charge zero, too
close for a detector gain (`detector_gain`), so it printed no figures. The settling run's lock_err_ps,
ratio_err_ppm and step_err_pct at typical are therefore not known from this run. The fast corner was not run.

## Start error of the transistor run and the last retries

The CI run of commit 7fb2839 ran the transistor run at typical at the full step, and it again failed on the
charge-zero check, with the mean error -0.43 ps from the charge zero where 10 ps was planned. At slow the same
run landed 13.8 ps out and gave every figure. The fast, hot and low-supply crossing failed on the same check
(-0.50 ps). So the landing moves from the plan by up to about 10 ps either way, from the pump's static offset
against the held zero (1.24 ps at typical in the spur bench) and the start placement, which we have not
separated. The transistor run is now planned 20 ps out, which keeps its mean error several ps from the charge
zero at every corner and stays inside the detector's linear range (its sine is 8% below its slope there).

Two more changes came from the same CI run:

- At fast the open-loop vctrl deck stopped at every step. Its log showed the varactor model's cosh overflow on a
  trial inside the operating point's dynamic gmin stepping, which then completed, and the run itself was sound
  at the full step. The project's ngspice runner now lets such a log stand, while an overflow anywhere else, or
  in a gmin stepping that failed, still fails the run (tests/test_ngspice.py). A last retry at 2 ps (0.48 of
  the step), as in the tuning bench, is kept for a deck that stops in its transient.
- A transistor run that needs a shorter step than its phase run is placed again from a phase run at its own
  step, because the trapezoidal rule reads the tank slower at the longer step. A transistor run that the
  varactor model stops goes straight to the phase run at the next shorter step and then runs at that step,
  so no completed transistor run is thrown away (CPU time of the transistor loop, third cut).

The loop bench was then run at typical, slow and fast on the final commit (see the README's results).
