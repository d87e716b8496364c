# Tobrin

Tobrin is a 4.8 GHz sub-sampling PLL for the transmit clock of a 9.6 Gb/s half-rate serializer, delivered as
hard IP on SKY130 at 1.8 V (±5%) from -40 to 125 °C. A dual-core LC oscillator, coupled through a
single-centre-tapped switched inductor, is sampled at each reference edge through an isolation buffer, so the
divider and pump noise are not multiplied by N² in band. A dead-zone frequency loop brings the oscillator into
the sampler's capture range and then only reports. The control logic picks the oscillator mode and bank before
either loop runs.

```
 REF_IN ─► ref_squarer ──┬──────────────────────────► ss_pulser ─► ss_pump ─┐
 (sine)                  │  sample clock                                     │
                         ├─► ss_sampler ◄── ss_buffer ◄── core A             │
                         ├─► fll_pfd ─► fll_pump ─────────────────────► loop_filter ─► vctrl
                         └─► tspc_div2 ─► ctrl_clk 80 MHz                    ▲          │
                                 ▲                                          hold       ├─► vctrl_window
 tobrin_ctrl (SV) ◄─ cnt_clk ◄ div4 ◄┬ div15_tspc ◄ cml2cmos ◄ div2_cml ◄ core A      │
   mode, bank, enables, hold, gain ──┘                             vco_core + coil ◄─┘
                                                  CLK_OUT ◄ out_buffer ◄ core B
```

Every analog block is a hand-written SPICE subcircuit in `analog/`, one block a file, with the reason for
each size beside the device. The top level `analog/tobrin.spice` wires them with the datasheet's pins: both
isolation buffers and samplers (core B carries a live copy of core A's), the unbiased dummies of the other
core's CML loads, and the loop filter with the values that live in the loop_filter cell alone. The coil is a
set of coupled pi models and sits outside the drawn core. The control logic `tobrin_ctrl` is synthesisable
SystemVerilog in `rtl/`, and `model/` holds real-number SystemVerilog models of the analog blocks around it. The
oscillator core is drawn in Magic from the kit's device generators (`layout/`), and every bench that uses it
simulates its extraction. The logic's OpenROAD flow and the datasheet are not built yet. They are listed in
`signoff/pending` with every row that they will cover.

## Results

Every figure comes from the extracted layout of the oscillator core with the other blocks' schematics (junction
areas and estimated wire loads), or from the real-number model fitted to such runs at the same corner (marked
model). Typical is tt, 1.8 V, 27 °C; slow is ss, 1.71 V, 125 °C with high resistors and capacitors; fast is ff,
1.89 V, -40 °C with low resistors and capacitors. The figures come from the whole CI run on a clean clone of
commit 2725999 (`.ci/run` with an empty HOME, which runs `signoff run` on both configurations). Both ended
`SIGNOFF OPEN`: `tobrin` with 43 of 49 items passed and every failed item on the pending list, `vco_core` with
one open item, a DRC mark of Magic's that is listed as a tool row.

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| sampling-edge error, last ten cycles (ps), settling run | at most 5 | 3.95 | 3.93 | 3.81 | loop |
| divider ratio error, last ten cycles (ppm), settling run | at most 100 | 0.62 | 0.76 | 3.7 | loop |
| phase-step response, model against the settling run (%) | at most 20 | 12.4 | 12.4 | 13.3 | loop |
| oscillator cycles per divider cycle, transistor run | 29.99 to 30.01 | 30.0022 | 30.0025 | 30.0015 | loop |
| pump correction of the right sign in every cycle over 5 ps, transistor run | 1 | 1 | 1 | 1 | loop |
| power in lock (mW), transistor run | at most 36 at typical | 32.1 | 26.8 | 38.8 | loop |
| closed-loop bandwidth, worst case (MHz), model | 2 to 4 | **4.80** | **1.79** | **6.48** | model |
| phase margin, least (deg), model | at least 55 | 58.2 | 63.2 | 55.9 | model |
| lock from reset release (µs), model | at most 80 | 54.1 | 54.1 | 54.1 | model |
| relock after a rate write (µs), model | at most 80 | 54.5 | 53.3 | 61.3 | model |
| divider margin over the highest frequency (%), model | at least 5 | 75.6 | 34.7 | 146.4 | model |
| integrated jitter, 10 kHz to 20 MHz (ps rms), estimate | at most 1.5 | 0.465 | 0.474 | 0.494 | noise |
| lowest frequency (GHz) | at most 4.65 | 4.460 | 4.433 | 4.455 | tuning |
| highest frequency (GHz) | at least 4.88 | 5.024 | 5.022 | 4.969 | tuning |
| least band overlap (MHz) | at least 1 | 58.4 | 28.9 | 58.3 | tuning |
| high and low mode start, mode change both ways | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | vco_mode |
| other resonance, high / low mode (dBc) | at most -40 | -92.2 / -92.9 | -91.7 / -85.3 | -92.8 / -93.9 | vco_mode |
| core synchronisation, high / low (deg) | at most 10 | 0.13 / 0.12 | 0.22 / 0.21 | 0.07 / 0.07 | vco_mode |
| the same over 8 mismatch samples (worst) | as above | -87.6 dBc, 0.27 deg, all start and change | | | vco_mode |
| output swing at the serializer input (mVppd) | at least 400 | 986 | 960 | 965 | vco_mode |
| reference spur, kick at the output (dBc) | at most -45 | -88.2 | -88.1 | -83.1 | spur |
| reference spur, vctrl ripple (dBc) | at most -45 | -77.8 | -84.2 | -72.2 | spur |
| logic bench, failed checks of 383 | 0 | 0 | | | logic |
| target outside every band flagged, dead oscillator flagged | 1, 1 | 1, 1 | | | logic |
| unknown outputs after reset, Icarus | 0 | 0 | | | logic |
| added jitter for 20 mV of supply ripple at 1 MHz (ps rms), stretch | at most 0.5 | 48.3 | 69.2 | 28.3 | noise |

Figures in bold miss their row, which stays in `signoff/pending`. The plots doc/plots/tuning_typical.png,
doc/plots/lock_typical.png and doc/plots/phase_noise_slow.png come from the same CI run. The logic rows are judged at typical alone,
because the logic bench runs on the model and simulates no transistor corner. The deterministic jitter stretch
row is not measured yet.

The loop figures come from the loop bench's two runs, which stand in for a whole transistor run because that
would take more than 30 CPU minutes a corner (doc/notes/loop_cpu_time.md). The settling run has every block of
the top level on transistors (`tobrin_loop` in `analog/tobrin.spice`) except the oscillator and its dividers,
which are analog behavioural blocks (`benches/lib/oscillator_behavioural.spice`) fitted at the corner. It starts
30 ps from the lock point, at 25 time steps an oscillator cycle, and ngspice is halted, read and resumed every
reference cycle. The run stops once its own sampling-edge error has stayed inside 4 ps for ten reference cycles
with the trend of those ten still inside 4 ps ten cycles on, within a longest run of 1.6 µs, and the rows read
its last ten cycles. A run that reaches 1.6 µs unsettled is read as it stands and prints settle_settled = 0
(doc/notes/loop_settling_stop.md). The transistor run has every block on transistors, starts from the running
cores' own state (ports, coil, tails and varactor gates taken from the open-loop run) about 20 ps from lock, and
runs ten reference cycles. It prints the start's frequency offset from 30·f_ref, counts the oscillator cycles per
divider output cycle on its own waveforms (loop.transistor_division), reads the sign of the sampler pump's own
charge in every cycle with more than 5 ps of error (loop.transistor_correction, so the start's offset cannot fake
a correction), and gives the power (doc/notes/loop_transistor_evidence.md). The bench finds the code, vctrl,
filter voltages and reference delay at each corner itself (doc/notes/loop_start.md).

The settling run's sampling-edge timing against the lock point is also the loop's phase-step response. The loop
bench runs the real-number model's sampler loop from the same step with the same fitted oscillator, detector
gain and filter, and reports the largest difference of the two responses, each as a fraction of its own step
(loop.step_err_pct).

The mode rows are measured with the sampler clocks running at 160 MHz, as in operation. The mode change is
simulated in both directions at the logic's timing: the old mode must be under 100 mVppd 6.3 ns after the tails
go off, the switches move 112.5 ns and the tails return 225 ns after that edge through the filtered gate and its
bypass, and the new mode must show every cycle in its port pattern with the other pattern 40 dB down
(doc/notes/vco_mode_change.md). Power includes a logic
estimate of 0.5 mW until the logic goes through the flow. The specification sets power at typical alone, and the
cores at 40 times the mirror and the isolation buffers at 2.4 mA raised it from 25.3 to 31.3 mW there.

## Drawn oscillator core

`layout/vco_core.tcl` draws vco_core in Magic from the kit's generated devices (doc/notes/vco_core_layout.md,
plot in doc/plots/vco_core_layout.png). Core B is the mirror image of core A, each core's p1 and p3 halves
mirror each other about its centre line, and the ports end in metal5 pins at the side edges. The cell is
228 um wide and 188.5 um tall, about a quarter of it the 20 pF tail filter capacitor. `make layout` also
extracts it with Magic (capacitance only) and joins the parallel fingers of each device
(`layout/merge.py`), and every bench that uses vco_core simulates that netlist.

The current paths carry cut arrays and metal3 plates sized from the kit's per-cut and per-width ratings at
90 °C, derated to 125 °C by Black's equation (×0.28, because the kit gives no derating) with 1.2 times the
current on top (doc/notes/vco_core_current_paths.md). `layout/cuts.py` counts the cuts of 44 paths in the GDS,
and tests/test_layout_currents.py fails any path below its rating:

| path (core A, the others mirror it) | current | cuts needed | before | now |
|---|---|---|---|---|
| tail source, via2 / via3 / via4 | 4 mA | 36 / 36 / 7 | 1 / 1 / 1 | 55 / 55 / 8 |
| tail drain, via2 | 4 mA | 36 | 2 | 70 |
| PMOS sources, via2 (upper / lower) | 2 mA | 18 | 2 / 2 | 48 / 30 |
| NMOS sources, via2 / via3 | 2 mA | 18 | 1 / 1 | 27 / 48 |
| ground rail to metal5, via4 | 4 mA | 7 | 1 | 8 |
| port lead, via4 | 16.2 mA rms (tank current at fast) | 28 | 1 | 49 |

Each port reaches its pin on 2 um of metal5 over its metal4 bus with a via4 row along it, 0.80 Ω and
0.053 nH a port, which analog/coil.spice carries in series with each coil port with the working beside it (the
old 2 um metal4 lead, about 2.4 Ω, was never simulated). The leads are wider but no shorter, because the pins
sit at the cell's side edges. The upper buses see the same control-line and high-mode-link crossings as the
lower ones, so the four ports carry 179.3, 179.3, 178.7 and 179.3 fF of wiring (0.36% apart against 2.4% before,
held within 1% by tests/test_layout_balance.py), and the schematic's PMOS mode switches have the drawn nf = 15.
A p-tap ring surrounds each core and the block, and the one-shot's and bank inverters' ground runs on a metal5
strap of its own that meets the core's ground at the vss pin. With the leads and the cut arrays the coil went
from 349 to 334 um with a 489 um strap.

`signoff/vco_core.toml` judges the drawn core alone: the kit's DRC decks, LVS, the extraction and the row
core_f_max from the core bench (the core with the coil model and its loads, high mode, empty bank, vctrl at
its high end). The planted fault tests/faults/missing_via.patch leaves out one via and fails LVS.

Results of the CI run of commit 2725999 (`signoff run signoff/vco_core.toml`, extracted layout):

| check or row | result |
|---|---|
| DRC, the kit's KLayout deck | no marks |
| DRC, Magic's full rules | 16 marks of licon.16 at the varactor gates (tool row in `signoff/pending`, evidence in doc/notes/varactor_tap_drc.md) |
| LVS | the extraction matches the schematic |
| core_f_max, highest frequency of the drawn core (GHz, at least 4.88) | 5.024 / 5.022 / 4.969 at typical / slow / fast |
| planted fault, one via left out | fails LVS |

The tuning range over the drawn core's history (tuning bench, range_low to range_high in GHz):

| netlist | typical | slow | fast |
|---|---|---|---|
| bare schematic, 400 um coil (commit 0519202) | 4.482 to 5.098 | 4.485 to 5.135 | 4.444 to 4.993 |
| extracted core, 400 um coil, highest frequency alone (core bench, commit 7e659d5) | to 4.503 | to 4.523 | to 4.432 |
| extracted core, 349 um coil, larger bank (CI run of 5b27334) | 4.429 to 5.008 | 4.408 to 5.012 | 4.421 to 4.949 |
| extracted core with cut arrays, simulated leads, 334 um coil (CI run of 5260141) | 4.460 to 5.024 | 4.433 to 5.022 | 4.455 to 4.969 |

`make layout` takes about 25 CPU s. `make varactor-drc` repeats, outside CI, the runs behind the licon.16 tool
row: Magic's full rules on lone varactors from ten option sets of its generator, and the kit's sky130A.lydrc
with its front-end rules switched on over the core.

## Loop model and bandwidth

The model bench (`benches/model.py`, doc/notes/model_bench.md) measures the blocks at its corner, fits the
real-number model and works out the loop rows. Per mode the oscillator is fitted as
1/f² = a + b·bank + d·(vctrl - vcm) + e·(vctrl - vcm)² from open-loop runs with its loads, each point started
afresh so that Kvco is read on the settled varactor bias (doc/notes/kvco_settling.md). The detector gain is the
slope of the pump charge at its stable zero, from a run of the detector blocks alone (squarer, isolation
buffer, sampler, pulser and pump on the bias cell) that steps the sampling phase 3° a reference cycle across
it. The filter comes from an AC run of loop_filter, with the varactor load of the running cores at each case's
code and vctrl added to C2, and the window thresholds and helper pump current from short DC runs
(doc/notes/loop_margin_measurement.md).
Bandwidth and phase margin are worked out for every code that the search and the window step can leave the loop
on, at both rates, and the rows take the worst. Lock and relock come from running `tobrin_ctrl` around the
fitted model in Icarus (`model/lock_tb.sv`), with the helper's window half-widths from a short run of fll_pfd,
the hold time constant, the dead oscillator's divider output and the supply all taken at the corner. The
divider margin comes from the chain's highest dividing frequency, found by bisection to 1% of the oscillator's
highest frequency with 0.3 V peak on each port (the smallest port swing) and div2_cml on the bias cell
(doc/notes/divider_highest_frequency.md).

| figure (model bench, CI run of 2725999, extracted core) | typical | slow | fast |
|---|---|---|---|
| Kvco over the landing codes (MHz/V) | 113 to 145 | 75 to 95 | 120 to 161 |
| detector gain at the stable zero (µA/ps) | 0.0406 | 0.0255 | 0.0584 |
| filter R, C2 at the corner (kΩ, pF) | 16.3, 0.86 | 19.5, 0.97 | 13.6, 0.75 |
| varactor load of the running cores over the cases (pF) | 0.44 to 0.50 | 0.39 to 0.43 | 0.47 to 0.56 |
| bandwidth over the cases (MHz) | 3.71 to 4.80 | 1.79 to 2.28 | 4.82 to 6.48 |
| least phase margin (deg) | 58.2 | 63.2 | 55.9 |
| helper window half-widths, narrow / wide (ns) | 0.376 / 0.948 | 0.423 / 1.196 | 0.282 / 0.677 |
| hold time constant (ns) | 18.5 | 28.0 | 11.9 |
| highest dividing frequency over the oscillator's highest (GHz) | 8.82 / 5.02 | 6.76 / 5.02 | 12.24 / 4.97 |

The settled Kvco is higher than the 100 MHz/V that the loop was designed for, so the pump's degeneration unit
was lengthened to bring the loop gain down and hold the phase margin at every corner
(doc/notes/pump_gain_recentre.md). loop_filter's C2 is 0.82 pF, so that with the running varactors' load the
upper pole stays near 8 MHz at typical. The bandwidth still misses at every corner, because the cases spread
about 3.6:1 over the three corners against the 1.94:1 that 2 to 4 MHz allows. The drawn core's wiring lowered Kvco
(115 to 143 MHz/V at typical in the CI run of 5b27334 against 114 to 174 in that of d73eacb), which brought
typical and fast closer to 4 MHz and slow further below 2 MHz. The isolation buffer's swing is now held
by a replica of its load (doc/notes/ss_buffer_swing.md), which keeps the detector gain times R within 0.81 to
1.04 of typical over the corners and crossings. What is left is mostly Kvco along the varactor's large-signal
curve. A varactor bias servo built on cap_var_lvt replicas (`analog/varactor_bias.spice`,
doc/notes/varactor_bias.md) follows the curve's process shift, but the tank's large-signal curve peaks 0.41 V from
the centre that the servo finds and moves with the swing, so the cell is not yet wired into vco_core. The three
attempts on the loop-gain spread are in doc/notes/loop_gain_spread.md, and the crossings in
doc/notes/corner_crossings.md.

## Noise

The noise bench (`benches/noise.py`, doc/notes/noise_estimate.md) gives an estimate from simulated sensitivities
and device noise, not a measured random jitter. The oscillator's impulse sensitivity comes from twelve charge
kicks in one transient of the core with its loads, and its device noise from .noise at points of the cycle. The
reference path, sampler, pump, filter and bias noise come from .noise at the locked operating point through the
netlist's own bias network, and the loop's transfer functions from model/loop_design.py with the gains measured
at the corner. The tail path is measured with vvar held, so the bias part is split into what reaches the tails
and what reaches the varactor gates. doc/plots/phase_noise_slow.png shows the sources at slow.

| part of the jitter (ps rms, estimate, noise bench, CI run of 2725999, extracted core with its leads) | typical | slow | fast |
|---|---|---|---|
| total, 10 kHz to 20 MHz | 0.465 | 0.474 | 0.494 |
| oscillator | 0.060 | 0.097 | 0.049 |
| reference path | 0.403 | 0.369 | 0.438 |
| sampler and pump | 0.127 | 0.166 | 0.098 |
| filter | 0.051 | 0.059 | 0.042 |
| bias, through the tails | 0.125 | 0.149 | 0.155 |
| bias, through vvar | 0.063 | 0.080 | 0.051 |
| free-running phase noise at 1 MHz (dBc/Hz) | -117.1 | -115.8 | -117.3 |
| tail sensitivity with vvar held (MHz/µA) | -1.25 | -0.74 | -2.13 |

The tail sensitivity and the pushing are read from starts of their own with the gate or the supply already
stepped, because a step inside the kick run had not settled when it was read (doc/notes/noise_estimate.md).
The tail mirror gate now sits behind 98 kΩ and 20 pF (81 kHz at typical), bypassed by a one-shot from en for
about 1 µs after every rising edge, so the bias cell's noise reaches the tails only far inside the loop bandwidth
(doc/notes/oscillator_tail_filter.md). Before the filter the bias part alone was 2.3 to 2.6 ps. The cores also
run at 40 times the mirror current, where their frequency follows the current about half as much as before.

The supply pushing is -167 to -225 MHz/V with vvar held (noise bench, CI run of 2725999), so 20 mV of ripple at
1 MHz adds 28 to 69 ps rms (the stretch row asks for 0.5 ps). A regulated supply for the cores is the fix, after every
binding part of the specification stands (design review CR-8).

## Control logic

`tobrin_ctrl` (rtl/) runs on ctrl_clk with its frequency counter in the cnt_clk domain behind a request and
acknowledge handshake. It holds the start-up sequence, the SAR search over {mode, bank} with the tails off
across a mode change, the helper, the hand-over, the vctrl window step, lock and loss-of-lock detection, the
end of an attempt with out_of_band or cal_fail, and the register block. The out_of_band and cal_fail pins
describe the attempt under way, so a new search clears them and neither is high together with lock, while the
STATUS register keeps its sticky record until a 1 is written. A register write that arrives during a mode
change waits until the switches have moved, and the tails then come back through the 1 µs settle. A write is
accepted from the third rising edge of ctrl_clk after reset release, and STATUS bit 7 (ready) reads 1 from
that edge. Move the reference to the new rate before writing the rate in CTRL: a reference that moves while
the search runs ends the attempt with cal_fail, and the loop stays unlocked until a restart is written. The
switch flop has no reset: a reset turns the tails off at once, and the switches take the high mode on the
ninth rising edge of ctrl_clk after it, so at power-up they are defined only from that edge. An attempt that
ends on the edge of a write that restarts the search leaves the out_of_band and cal_fail pins low, while
STATUS still records it. COUNT reads the last window's count less its target (256 for a search window, 128 for
a lock window) in two's complement, saturating at -128 and +127. Yosys synthesises the logic to 1317 cells and
187 flops with no latch.

The logic bench (`benches/logic.py`) closes the loops around the model in 17 cases with 383 counted checks,
among them a target outside every band, a dead oscillator whose divider free-runs, a rate write during a search,
a reference step that loses lock, a bank override that cannot reach the target and its release, a restart, a
rate write and an OVERRIDE write aimed at each of 101 cycles of a mode change, a reset in Helper, Handover,
Check, Detect and Locked with the cores in the low mode, writes on the last edge of a failed attempt, COUNT on
both sides of its target, and a rate-0 start that reads the ready bit. The model's oscillator holds its output
invalid until the filtered tail gate has recovered, and it flags a mode switch that moves in the same time step
as tails-on. The Icarus reset test checks every output for x or z after reset with unknown inputs (the switch
lines from the ninth edge of the first reset, because a flop that holds through reset has no defined value
before it) and through two resets in operation. Every lock is awaited for at most 100 µs, and a case whose first lock fails stops there with the
checks it did not reach counted as failures, so a broken search costs no more CPU than a working one.

Project rows (signoff/tobrin.toml), met at typical, slow and fast: the helper PFD reports with its pump off,
the switched-off pump's charge, the vctrl window's misreads and offsets (fll bench), and a start from rest in
each selected mode (vco_start bench). The oscillator, spur, fll and output buffer benches take their blocks'
bias currents from the bias cell, as the top level wires it.

Block benches that carry no row of the specification (schematic, typical, CI run of commit d73eacb where the
bench is tuning, vco_mode, spur or fll, and of commit 7fb2839 otherwise, unless stated):

| block | figure | value | bench |
|---|---|---|---|
| oscillator | port swing, core current | 3.16 to 3.36 Vppd, 5.05 mA | tuning |
| oscillator | smallest band span, largest band step | 87 MHz, 23 MHz | tuning |
| oscillator | Kvco at the band of the model's first lock (high mode, bank 9, varactor gates settled) | 116 MHz/V (slow 75, fast 142; CI run of 5260141) | spur |
| oscillator | swing at the switch 6.3 ns after tails-off, new mode after a change high to low / low to high | 8.0 mVppd, -78.6 / -74.2 dB other pattern (development run of e8986fc, doc/notes/vco_mode_change.md) | vco_mode |
| oscillator | frequency against tail current, high / low mode (code 8) | -1.81 / -1.61 MHz/µA (slow -1.08 / -0.98, fast -3.18 / -2.80) | development deck, doc/notes/oscillator_tail_filter.md |
| oscillator | tail recovery to 98% after en rises, bypass pulse | 471 ns, 980 ns (slow 580, 1099; fast 382, 703) | vco_start |
| isolation buffer | swing into the sampler over the corners and crossings, supply current, port load | 299 to 357 mV differential peak, 2.38 mA, 63.8 fF | ss_buffer, sim (doc/notes/ss_buffer_swing.md) |
| detector | gain, held slope, sampler input, pump gm while the pulse is open, duty | 0.0344 µA/ps, 11.3 mV/ps, 323 mV peak, 6.8 µS, 0.448 | spur |
| detector | pump's static offset from the held zero | 1.24 ps | spur |
| helper PFD | narrow / wide window | ±0.38 / ±0.98 ns | fll |
| divider chain | div2_cml supply, ib_cml, highest dividing frequency at 0.3 V peak | 1.98 mA, 104 µA, 8.82 GHz (development trial decks and model bench of db74c12, doc/notes/divider_bias_crossings.md) | model, divider |
| helper pump | up / down current at its own ratio of 5, mismatch | 105.1 / 106.5 µA, 3.3% | fll |
| vctrl window | thresholds against vcm | -137 / +135 mV | fll |
| loop filter | R (measured), zero, pole alone and with the running varactors | 16.3 kΩ, 0.41 MHz, 11.8 MHz and 7.8 MHz (CI run of 2725999 and model bench) | fll |
| varactor bias servo (not wired in) | settled vvar against the varactor's centre, typical / slow / fast | -1.4 / -30.9 / -9.1 mV | varactor_bias, sim (doc/notes/varactor_bias.md) |

What is not met, and every part not yet built, is listed in `signoff/pending`, which CI prints.

## Commands

The loop bench (settling run and transistor run) at the typical corner:

    make loop

The tests, as CI runs them (`.ci/run` installs what they use first):

    make test

`make test` runs the measurement tests with pytest and then `signoff run` on every configuration in
`signoff/`. `make sim BENCH=tuning CORNER=slow` runs one bench at one corner while designing. `make crossings`
runs each block's shortest bench and the model bench at the corner crossings that the specification's ranges
allow, outside CI, and `make loop-crossings` runs the loop bench at slow and cold and at fast, hot and low supply
(doc/notes/corner_crossings.md). The passives crossings need their own resistor and capacitor corners, which
`crossings/passives.toml` adds outside `signoff/`. Every target that runs a bench installs the measurement
package first.

`make layout` draws the oscillator core into `build/layout/vco_core.gds`, extracts it and renders
`doc/plots/vco_core_layout.png` (every target that runs a bench builds it first).

The project needs the `signoff` command, which judges what the project builds and is not part of it. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list, which CI prints. The other tools are ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, with
Python 3.11 with NumPy, SciPy, Matplotlib, pytest and KLayout's Python module (for the layout tests and plot) at the versions pinned in `requirements.txt`, Icarus Verilog for the logic and the model, Magic for the
drawn core, and Netgen and KLayout, which signoff uses for its checks of the drawn core.

## Layout of the project

| folder | contents |
|---|---|
| `analog/` | one subcircuit a block, and the top level `tobrin.spice` |
| `layout/` | the Magic script that draws the oscillator core, its extraction script, the finger-joining step and the plot script |
| `benches/` | ngspice decks and the command benches that run them, with bench-only models in `benches/lib/` |
| `tobrin_meas/` | measurements on ngspice tables (crossings, spectra, phase, power, lock error and lock point), the model fit, the noise budget and the Icarus runner |
| `rtl/` | the control logic `tobrin_ctrl`, synthesisable SystemVerilog |
| `model/` | real-number SystemVerilog models of the analog blocks with their testbenches, and the loop calculation |
| `signoff/` | the configuration of the whole IP (`tobrin.toml`) and of the drawn core (`vco_core.toml`), the locked specification tables and the pending list |
| `crossings/` | the development configuration of the passives crossings, outside sign-off |
| `tests/` | pytest tests, test inputs written here (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the design review table, design notes and plots |

## CPU time of the benches

CPU time of one run, the user time of its simulations as the bench prints it (cpu_s), from the CI run of commit
2725999 on a clean clone, in which signoff ran the benches side by side on this machine's 8 cores with the drawn
core's extraction. The share is the plan's (architecture, Verification), which gives the model bench room for the
loop-gain calibration's seeds to come.

| bench | CPU a run (s), typical / slow / fast | runs in a signoff run | share a run (s) |
|---|---|---|---|
| loop | 479 / 701 / 452 | 3 corners | 1080 |
| vco_mode | 78 / 74 / 75, the eight samples 74 to 88 | 3 corners and 8 mismatch samples at typical | 240 |
| tuning | 74 / 72 / 73 | 3 corners | 240 |
| noise | 81 / 80 / 93 | 3 corners | 180 |
| spur | 63 / 65 / 79 | 3 corners | 180 |
| model | 108 / 85 / 124, the planted fault 104 / 85 / 116 | 3 corners, and the planted fault at 3 corners | 300 |
| fll | 41 / 38 / 43 | 3 corners | 120 |
| vco_start | 17 / 16 / 16, the planted fault 17 / 15 / 18 | 3 corners, and the planted fault at 3 corners | 60 |
| logic | 24, the planted fault 21 | once, and the planted fault once | 60 |
| core (`vco_core.toml`) | 3 / 3 / 3 | 3 corners | |
| divider, ss_buffer, bias, buffer | not run in CI | none (no row yet) | |

The whole CI run took 20 minutes 22 seconds on 8 cores and 71.0 CPU minutes (70.1 minutes of user time and 1.0
of system time, from `time bash .ci/run`), inside the 200 CPU minutes that a 2-core CI machine can finish in its
120 minutes. signoff's spec check of `tobrin.toml` took 938 s of that and its three planted faults 212 s. Every
bench stayed inside its share. The model bench's second detector run and the running varactor load add about
25 CPU s to it, and the second detector run about 25 s to the noise bench. The loop bench's settling run stops
on its own error, so it costs what its corner needs (456.6 / 994.2 / 406.5 ns of simulated time at typical /
slow / fast), and the transistor run
starts from the running cores. The CI run of commit 28e9ec8, before these changes, took 34 minutes 10 seconds
and 135.0 CPU minutes. The extraction joins the fingers of each device and puts the couplings below 1 fF to
ground, without which the core alone had simulated about 25% slower still (doc/notes/vco_core_layout.md).
