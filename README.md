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

Every figure comes from the schematic, with junction areas and estimated wire loads, or from the real-number
model fitted to schematic runs at the same corner (marked model). Nothing is drawn or extracted yet. Typical is
tt, 1.8 V, 27 °C; slow is ss, 1.71 V, 125 °C with high resistors and capacitors; fast is ff, 1.89 V, -40 °C with
low resistors and capacitors. The figures come from the whole CI run on a clean clone of commit d73eacb
(`.ci/run` with an empty HOME, which runs `signoff run signoff/tobrin.toml`). It ended `SIGNOFF OPEN` with 41 of
47 items passed, and every failed item is on the pending list.

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| sampling-edge error, last ten cycles (ps), settling run | at most 5 | 4.05 | 4.28 | 3.34 | loop |
| divider ratio error, last ten cycles (ppm), settling run | at most 100 | 2.5 | 16.3 | 5.0 | loop |
| phase-step response, model against the settling run (%) | at most 20 | 12.6 | 13.1 | 12.2 | loop |
| power in lock (mW), transistor run | at most 36 at typical | 31.3 | 26.3 | 37.7 | loop |
| closed-loop bandwidth, worst case (MHz), model | 2 to 4 | **5.03** | **1.74** | **6.50** | model |
| phase margin, least (deg), model | at least 55 | 57.6 | 61.9 | 57.3 | model |
| lock from reset release (µs), model | at most 80 | 54.1 | 54.1 | 54.1 | model |
| relock after a rate write (µs), model | at most 80 | 54.5 | 53.3 | 53.3 | model |
| divider margin over the highest frequency (%) | at least 5 | 50 | 20 | 50 | model |
| integrated jitter, 10 kHz to 20 MHz (ps rms), estimate | at most 1.5 | 0.493 | 0.516 | 0.530 | noise |
| lowest frequency (GHz) | at most 4.65 | 4.435 | 4.439 | 4.397 | tuning |
| highest frequency (GHz) | at least 4.88 | 5.025 | 5.061 | 4.923 | tuning |
| least band overlap (MHz) | at least 1 | 78.5 | 55.5 | 75.8 | tuning |
| high and low mode start, mode change | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | vco_mode |
| other resonance, high / low mode (dBc) | at most -40 | -82.5 / -88.7 | -86.9 / -90.5 | -84.9 / -88.5 | vco_mode |
| core synchronisation, high / low (deg) | at most 10 | 0.25 / 0.13 | 0.42 / 0.28 | 0.12 / 0.06 | vco_mode |
| the same over 8 mismatch samples (worst) | as above | -69.9 dBc, 0.35 deg, all start | | | vco_mode |
| output swing at the serializer input (mVppd) | at least 400 | 992 | 971 | 970 | vco_mode |
| reference spur, kick at the output (dBc) | at most -45 | -84.5 | -84.5 | -87.6 | spur |
| reference spur, vctrl ripple (dBc) | at most -45 | -79.1 | -84.1 | -74.6 | spur |
| logic bench, failed checks of 369 | 0 | 0 | | | logic |
| target outside every band flagged, dead oscillator flagged | 1, 1 | 1, 1 | | | logic |
| unknown outputs after reset, Icarus | 0 | 0 | | | logic |
| added jitter for 20 mV of supply ripple at 1 MHz (ps rms), stretch | at most 0.5 | 74.8 | 92.2 | 63.2 | noise |

Figures in bold miss their row, which stays in `signoff/pending`. The logic rows are judged at typical alone,
because the logic bench runs on the model and simulates no transistor corner. The deterministic jitter stretch
row is not measured yet.

The loop figures come from the loop bench's two runs, which stand in for a whole transistor run because that
would take more than 30 CPU minutes a corner (doc/notes/loop_cpu_time.md). The settling run has every block of
the top level on transistors (`tobrin_loop` in `analog/tobrin.spice`) except the oscillator and its dividers,
which are analog behavioural blocks (`benches/lib/oscillator_behavioural.spice`) fitted at the corner. It starts
30 ps from the lock point, at 25 time steps an oscillator cycle, and runs until the real-number model, run first from the same step, has been inside
4 ps for ten reference cycles, and the rows read its last ten cycles. The transistor run has every block on
transistors, starts from the running cores' own state (ports, coil, tails and varactor gates taken from the
open-loop run) about 20 ps from lock, and runs ten reference cycles. It shows the divider's count and a
correction of the right sign, and gives the power. The bench finds the code, vctrl, filter voltages and
reference delay at each corner itself (doc/notes/loop_start.md).

The settling run's sampling-edge timing against the lock point is also the loop's phase-step response. The loop
bench runs the real-number model's sampler loop from the same step with the same fitted oscillator, detector
gain and filter, and reports the largest difference of the two responses, each as a fraction of its own step
(loop.step_err_pct).

The mode rows are measured with the sampler clocks running at 160 MHz, as in operation, and the mode change
includes the old mode dying away (under 100 mV at the switch) after the tails go off. Power includes a logic
estimate of 0.5 mW until the logic goes through the flow. The specification sets power at typical alone, and the
cores at 40 times the mirror and the isolation buffers at 2.4 mA raised it from 25.3 to 31.3 mW there.

## Loop model and bandwidth

The model bench (`benches/model.py`, doc/notes/model_bench.md) measures the blocks at its corner, fits the
real-number model and works out the loop rows. Per mode the oscillator is fitted as
1/f² = a + b·bank + d·(vctrl - vcm) + e·(vctrl - vcm)² from open-loop runs with its loads, each point started
afresh so that Kvco is read on the settled varactor bias (doc/notes/kvco_settling.md). The detector gain comes
from a run of the detector blocks alone (squarer, isolation buffer, sampler, pulser and pump on the bias cell),
the filter from an AC run of loop_filter, and the window thresholds and helper pump current from short DC runs.
Bandwidth and phase margin are worked out for every code that the search and the window step can leave the loop
on, at both rates, and the rows take the worst. Lock and relock come from running `tobrin_ctrl` around the
fitted model in Icarus (`model/lock_tb.sv`).

| figure (model bench, CI run of d73eacb) | typical | slow | fast |
|---|---|---|---|
| Kvco over the landing codes (MHz/V) | 114 to 174 | 80 to 112 | 150 to 209 |
| detector gain (µA/ps) | 0.0354 | 0.0232 | 0.0446 |
| filter R at the corner (kΩ) | 16.3 | 19.5 | 13.6 |
| bandwidth over the cases (MHz) | 3.25 to 5.03 | 1.74 to 2.48 | 4.59 to 6.50 |
| least phase margin (deg) | 57.6 | 61.9 | 57.3 |

The settled Kvco is higher than the 100 MHz/V that the loop was designed for, so the pump's degeneration unit
was lengthened to bring the loop gain down and hold the phase margin at every corner
(doc/notes/pump_gain_recentre.md). The bandwidth still misses at every corner, because the cases spread about
3.8:1 over the three corners against the 1.94:1 that 2 to 4 MHz allows. The isolation buffer's swing is now held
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

| part of the jitter (ps rms, estimate, noise bench, CI run of d73eacb) | typical | slow | fast |
|---|---|---|---|
| total, 10 kHz to 20 MHz | 0.493 | 0.516 | 0.530 |
| oscillator | 0.079 | 0.128 | 0.069 |
| reference path | 0.409 | 0.384 | 0.430 |
| sampler and pump | 0.149 | 0.204 | 0.119 |
| filter | 0.060 | 0.076 | 0.050 |
| bias, through the tails | 0.147 | 0.152 | 0.218 |
| bias, through vvar | 0.076 | 0.095 | 0.067 |
| free-running phase noise at 1 MHz (dBc/Hz) | -114.9 | -112.5 | -115.2 |
| tail sensitivity with vvar held (MHz/µA) | -1.49 | -1.00 | -2.40 |

The tail sensitivity and the pushing are read from starts of their own with the gate or the supply already
stepped, because a step inside the kick run had not settled when it was read (doc/notes/noise_estimate.md).
The tail mirror gate now sits behind 98 kΩ and 20 pF (81 kHz at typical), bypassed by a one-shot from en for
about 1 µs after every rising edge, so the bias cell's noise reaches the tails only far inside the loop bandwidth
(doc/notes/oscillator_tail_filter.md). Before the filter the bias part alone was 2.3 to 2.6 ps. The cores also
run at 40 times the mirror current, where their frequency follows the current about half as much as before.

The supply pushing rose with the larger tail current to -276 to -383 MHz/V with vvar held (noise bench, CI run),
so 20 mV of ripple at 1 MHz adds 63 to 92 ps rms (the stretch row asks for 0.5 ps). A regulated supply for the cores is the fix, after every
binding part of the specification stands (design review CR-8).

## Control logic

`tobrin_ctrl` (rtl/) runs on ctrl_clk with its frequency counter in the cnt_clk domain behind a request and
acknowledge handshake. It holds the start-up sequence, the SAR search over {mode, bank} with the tails off
across a mode change, the helper, the hand-over, the vctrl window step, lock and loss-of-lock detection, the
end of an attempt with out_of_band or cal_fail, and the register block. The out_of_band and cal_fail pins
describe the attempt under way, so a new search clears them and neither is high together with lock, while the
STATUS register keeps its sticky record until a 1 is written. A register write that arrives during a mode change
waits until the switches have moved, and the tails then come back through the 1 µs settle. A write is accepted
from the third rising edge of ctrl_clk after reset release. Yosys synthesises the logic to 1279 cells and 180
flops with no latch.

The logic bench (`benches/logic.py`) closes the loops around the model in 16 cases with 369 counted checks,
among them a target outside every band, a dead oscillator whose divider free-runs, a rate write during a search,
a reference step that loses lock, a bank override that cannot reach the target and its release, a restart, a
rate write and an OVERRIDE write aimed at each of 101 cycles of a mode change, and a rate-0 start. The model's
oscillator holds its output invalid until the filtered tail gate has recovered, and it flags a mode switch that
moves in the same time step as tails-on. The Icarus reset test checks every output for x or z after reset with
unknown inputs. Every lock is awaited for at most 100 µs, and a case whose first lock fails stops there with the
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
| oscillator | Kvco at the spur bench's code (varactor gates settled), swing at the switch after tails-off | 144 MHz/V, 7.4 mVppd | spur, vco_mode |
| oscillator | frequency against tail current, high / low mode (code 8) | -1.81 / -1.61 MHz/µA (slow -1.08 / -0.98, fast -3.18 / -2.80) | development deck, doc/notes/oscillator_tail_filter.md |
| oscillator | tail recovery to 98% after en rises, bypass pulse | 471 ns, 980 ns (slow 580, 1099; fast 382, 703) | vco_start |
| isolation buffer | swing into the sampler over the corners and crossings, supply current, port load | 299 to 357 mV differential peak, 2.38 mA, 63.8 fF | ss_buffer, sim (doc/notes/ss_buffer_swing.md) |
| detector | gain, held slope, sampler input, pump gm while the pulse is open, duty | 0.0344 µA/ps, 11.3 mV/ps, 323 mV peak, 6.8 µS, 0.448 | spur |
| detector | pump's static offset from the held zero | 1.24 ps | spur |
| helper PFD | narrow / wide window | ±0.38 / ±0.98 ns | fll |
| helper pump | up / down current at its own ratio of 5, mismatch | 105.1 / 106.5 µA, 3.3% | fll |
| vctrl window | thresholds against vcm | -137 / +135 mV | fll |
| loop filter | R (measured), zero, pole | 16.3 kΩ, 0.41 MHz, 8.1 MHz | fll |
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
Python 3.11, NumPy, SciPy, Matplotlib and pytest, Icarus Verilog for the logic and the model, Magic for the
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
d73eacb on a clean clone, in which signoff ran the benches side by side on this machine's 8 cores. The share is
the plan's. Figures under that load run some tens of percent above a run on a quiet machine.

| bench | CPU a run (s), typical / slow / fast | runs in a signoff run | share a run (s) |
|---|---|---|---|
| loop | 1101 / 1009 / 1114 | 3 corners | 1500 |
| vco_mode | 161 / 152 / 175, the eight samples 152 to 206 | 3 corners and 8 mismatch samples at typical | 240 |
| tuning | 162 / 176 / 172 | 3 corners | 240 |
| noise | 134 / 117 / 141 | 3 corners | 180 |
| spur | 124 / 119 / 118 | 3 corners | 180 |
| model | 102 / 96 / 101, the planted fault 80 / 82 / 90 | 3 corners, and the planted fault at 3 corners | 120 |
| fll | 73 / 68 / 82 | 3 corners | 120 |
| vco_start | 37 / 34 / 35, the planted fault 34 / 34 / 32 | 3 corners, and the planted fault at 3 corners | 60 |
| logic | 50, the planted fault 42 (CI run of 06434c4; the bench printed no CPU figure in the run of d73eacb) | once, and the planted fault once | 60 |
| divider, ss_buffer, bias, buffer | not run in CI | none (no row yet) | |

The loop bench's parts at typical / slow / fast: open-loop oscillator, varactor and filter runs 197 / 163 / 181,
of which the detector sweep 63 / 56 / 58, settling run 299 / 481 / 308, phase run 76 / 41 / 146 and transistor
run 529 / 323 / 479 (doc/notes/loop_cpu_time.md).

The whole CI run of commit d73eacb took 29 minutes 41 seconds on 8 cores and 126.5 CPU minutes (125.6 minutes
of user time and 0.9 of system time, from `time bash .ci/run`), inside the 200 CPU minutes that a 2-core CI
machine can finish in its 120 minutes. The spec check took 1566 s of that and the three planted faults 177 s.

Two later clean-clone CI runs gave the same figures with every bench 15 to 30% dearer, because this machine ran
slower then. Commit b56c16e took 37 minutes 35 seconds and 155.9 CPU minutes, and commit 06434c4 took 35 minutes
19 seconds and 143.9 CPU minutes. In both the model bench went over its 120 s share at one corner (129 s at slow
and 130 s at fast), and it stays listed in `signoff/pending` (model_bench_cpu). In the run of 06434c4 the logic
bench took 50 s and its planted fault 42 s, after a case whose first lock fails was made to stop there (the
fault had taken 106 s in the run of b56c16e).

The CI run of commit c824691, the last, took 35 minutes 18 seconds and 137.6 CPU minutes with every bench inside
its share: loop 1328 / 1253 / 1432 s, vco_mode 154 to 198, tuning 158 to 167, noise 105 to 129, spur 108 to 118,
model 90 to 104 and its fault 94 to 108, fll 75 to 86, vco_start 35 to 46, logic 33 and its fault 43.
