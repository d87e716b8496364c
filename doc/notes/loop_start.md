# Start of the transistor loop

The loop bench no longer carries hand-set presets. At each corner it finds the code, vctrl and reference
delay itself, in the same script, from runs of the committed netlists. A preset goes stale with every change to
the core, the coil or the core's loads, and a bank code from an earlier core was 16.5 MHz off and never locked
(loop_presets.md).

## Method

- Band choice. Two open-loop runs of the oscillator with its loads and the bias block, one a mode, each at two
  bank codes (0 and 15) with vctrl at vcm. The bank adds capacitance in binary steps, so 1/f² is a straight
  line in the code, and the two points give every band's frequency at mid vctrl. The code whose band holds
  30 × f_ref nearest mid vctrl is the one the search and the window step land on.
- vctrl. A third run at that code steps vctrl to vcm - 0.1, vcm and vcm + 0.1 V. A straight line through the
  three frequencies gives the vctrl for 4.8 GHz and Kvco with its sign.
- Lock point and held slope. A detector sweep drives ss_buffer from a sine 20 MHz above 30 × f_ref (the
  port's own amplitude and common mode, through 100 Ohm), with the real squarer, sampler, pulser and pump,
  and the pump's output held at the start vctrl. The sampling phase moves an eighth of a cycle each reference
  period. Sine fits of the held voltage and of the pump charge against the delay from the sampling edge to
  the sampler input's falling crossing give the lock delay (held voltage zero on the side where the pump
  pulls the edge back, which takes the sign of Kvco) and the held slope in mV/ps at that point.
- Phase. The whole loop runs with the sampler pump disabled until 16 ns, while the cores start. That part of
  the run does not depend on when the reference edges fall, because ss_buffer keeps the sampler's kicks off
  the tank. A short run up to 16 ns gives the oscillator's phase. The reference source is then delayed (its
  delay, not its phase, so the squarer's coupling starts on its settled bias) to put the first pumped sample
  30 ps from the lock point. When that run is more than 0.5 MHz off 4.8 GHz, vctrl is corrected once with the
  measured Kvco and the short run repeated.

lock_err_ps is the held voltage over the held slope from the sweep, so the sampler's own held gain is in the
scale (the port amplitude overstated it by 12 to 22% in the first loop). edge_err_ps times the sampler
input's crossings against the lock delay directly, as a cross-check.

## The squarer's coupling and the reference phase

The first loop moved the reference by its phase (2 to 3 degrees). The sine then starts away from zero, and the
squarer's 85 ns input coupling holds that offset at the operating point: 0.4 V × sin(3°) = 21 mV, which
moves the threshold crossing by about 52 ps and decays over about 100 ns. That drift came on top of the 30 ps
step in every run. The reference now keeps the spur bench's steady-state phase (-0.62 degrees) and is moved
by a delay.

## Runs

Loop bench (`signoff sim signoff/tobrin.toml loop --corner ...`), schematic, 0.25 µs, every run started 27 to
31 ps from the lock point.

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
in the fll bench) needed about 0.35 µA of pump current to balance, about 12 ps of error. With the divider
aligned the error still parks near -9 ps and recovers slowly. The cores' start-up pushes 15 to 18 mV onto
vctrl (C2 is 1.24 pF), which drains into C1 through R with the zero's 0.4 µs time constant. That tail is the
likely cause and has not been simulated apart. Presetting C1 to the level that vctrl reaches after start-up
would take it out.
