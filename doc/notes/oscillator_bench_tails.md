# Oscillator benches with a slow tail enable

With the tail filter in place, the tails take 360 to 470 ns to come back after en rises (typical), and the cores start only when they do. The oscillator benches cost 2 to 2.5 CPU seconds a simulated nanosecond with their loads at 4 ps steps, because div2_cml free-runs and the sampler clocks switch. Half a microsecond of recovery in every deck would cost about 20 CPU minutes a run, against 4 minutes for vco_mode and 1 minute for vco_start.

## Recovery deck

Each run of vco_mode and vco_start therefore begins with a recovery deck of the core, the coil and the bias cell alone, at a 1 ns step. en follows the logic: low at the operating point (rest), high at 320 ns (start-up), low again 1.1 µs later for 225 ns (the eighteen ctrl_clk cycles of TailsOff and Switch at 80 MHz, the switches moving after the first nine), then high (mode change). The bench prints the time to 90% and 98% of the settled core supply after each edge, the current at the end of the 1 µs wait and the length of the bypass pulse.

The oscillating decks then begin at the moment that deck's supply first reaches 90% of its settled value after the last edge. They take the filtered gate and the one-shot's delay node from it as initial conditions (`.ic`), and ngspice finds the rest of the operating point around them. Because TailsOffWait pulls the filtered gate all the way to vdd, a mode change and a start-up begin from the same state, which the recovery deck confirms (the two edges' figures agree within 1 ns). Each oscillating deck of vco_mode turns the tails off after its start to check that the cores are quiet before the switches move, and the mode change then runs on from its state (vco_mode_change.md). The tuning bench starts from the operating point with en high, which is the state at the end of the wait.

## Problems met

- **Cores running away at the coarse step.** Without loads and at a 0.5 ns step, the recovery deck stopped with `Timestep too small` at p1 once the tails came up (728 ns, typical), because the idle cores began to oscillate on numerical noise. The ports of each core are now tied through 10 Ohm in that deck. At rest both ports of a core sit at one voltage, so the ties carry no current.
- **Varactor overflow in the operating point.** The recovery deck's operating point, and the tuning deck's with en high, printed `out of range for cosh` in a core B varactor during the first direct Newton iteration, before gmin stepping converged. The benches fail on any error line, so every oscillator deck now sets `.options noopiter` and starts with gmin stepping. One of the eight mismatch samples at typical (sample 7) still printed the overflow during gmin stepping, with en high at the recovery deck's operating point. With en low there the same sample's operating point converged without it, so the recovery deck now starts at rest.
- **Overflow in the range decks.** With the codes swept from 15 down, both vcm + 0.4 V decks at fast stopped with the same overflow about 30 ps after a code edge that turned bit 0 on and bit 1 off, at every step from 3.8 to 4.1 ps and with 400 ps bit edges. A bit that turns off leaves its bank nodes near ground until the 51 kOhm pull-up lifts them, so the off switch is briefly half on. The sweep runs upward again, and the bit-3 bank nodes, which settled last on the way up, have 2 µm pull-downs in place of 0.42 µm. The upward sweep still stopped at fast, and a stopped deck now runs again at 2 ps (see the note on the tuning decks that stopped at fast).
- **KLU.** A 4 ns vco_start deck took 63.6 CPU seconds with `.options klu` and 12.1 s with the default solver. The oscillator benches keep the default solver.

## Kicks

vco_start keeps two 5 fC kicks (0.3 and 2.3 ns) as a stand-in for noise. From the handover state the cores reach full swing within 1.5 ns at typical, so its decks end at 7 ns with a 4 ns window. vco_mode and tuning use one 300 fC kick at 0.3 ns, which brings the cores near full swing within 1 ns, so vco_mode's window opens at 4 ns and the tuning sweep at 2 ns. The tuning bench dwells 1.3 ns on each code and reads the last 0.75 ns, three periods at the lowest frequency.
