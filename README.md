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
set of coupled pi models and sits outside the drawn core. The control logic (`tobrin_ctrl`), the real-number
model, the noise budget and the oscillator layout are not built yet. They are listed in `signoff/pending` with
every row that they will cover.

## Results

All figures are from schematic runs of the committed netlists, with junction areas and estimated wire loads.
Nothing is drawn or extracted yet, and the model does not exist yet. Typical is tt, 1.8 V, 27 °C; slow is ss,
1.71 V, 125 °C with high resistors and capacitors; fast is ff, 1.89 V, -40 °C with low resistors and
capacitors. Each figure comes from `signoff sim signoff/tobrin.toml BENCH --corner CORNER`, one bench at one
corner, on the netlists of this commit.

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| sampling-edge error, last ten cycles (ps), settling run | at most 5 | 0.65 | 3.30 | 0.24 | loop |
| divider ratio error, last ten cycles (ppm), settling run | at most 100 | 6.0 | 2.2 | 6.2 | loop |
| power in lock (mW), transistor run | at most 36 | 25.3 | 22.5 | 28.9 | loop |
| lowest frequency (GHz) | at most 4.65 | 4.481 | 4.432 | 4.526 | tuning |
| highest frequency (GHz) | at least 4.88 | 5.082 | 5.054 | 5.100 | tuning |
| least band overlap (MHz) | at least 1 | 78.1 | 58.1 | 86.3 | tuning |
| high and low mode start, mode change | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | vco_mode |
| other resonance, high / low mode (dBc) | at most -40 | -81.4 / -92.4 | -68.8 / -92.1 | -84.6 / -93.4 | vco_mode |
| core synchronisation, high / low (deg) | at most 10 | 0.35 / 0.25 | 0.60 / 0.47 | 0.13 / 0.08 | vco_mode |
| the same over 8 mismatch samples (worst) | as above | -76.7 dBc, 0.44 deg, all start | | | vco_mode |
| output swing at the serializer input (mVppd) | at least 400 | 981 | 1033 | 857 | vco_mode |
| reference spur, kick at the output (dBc) | at most -45 | -86.6 | -93.6 | -90.9 | spur |
| reference spur, vctrl ripple (dBc) | at most -45 | -86.8 | -95.1 | -86.2 | spur |

The loop figures come from the loop bench's two runs, which stand in for a whole transistor run of about
1 µs because that would take more than 30 CPU minutes a corner (doc/notes/loop_cpu_time.md). The settling run
has every block of the top level on transistors (`tobrin_loop` in `analog/tobrin.spice`) except the
oscillator and its dividers, which are analog behavioural blocks (`benches/lib/oscillator_behavioural.spice`)
fitted at the corner: a parabola through three open-loop frequencies of the transistor oscillator, its port
amplitude and common mode, and the varactors' load on vctrl. It starts 30 ps from the lock point and runs 1 µs,
and the rows read its last ten reference cycles. The transistor run has every block on transistors, starts
in lock a few ps from the lock point after the cores start, and runs ten reference cycles. It shows the
divider's count and a correction of the right sign, and gives the power. The bench finds the code, vctrl,
filter voltages and reference delay at each corner itself (doc/notes/loop_start.md). At slow the loop gain
(detector gain times Kvco) is 0.45 of typical's, so the settling run's error swings to -6.3 ps near 0.55 µs and
comes back to 3.3 ps by 1 µs. Holding the loop gain over corners is left to the pump's gain code and the model
(design review LR-5).

The mode rows are measured with the sampler clocks running at 160 MHz, as in operation. The kick spur sits at
the floor of the spur bench's 37.5 ns window. The spur figures at slow and fast were run with the loop filter's
earlier values (10 kΩ, 40 pF, 2 pF), the typical ones with the committed values. Power includes a logic
estimate of 0.5 mW until the logic is synthesised.

Project rows (signoff/tobrin.toml), met at typical, slow and fast: the helper PFD reports with its pump off,
the switched-off pump's charge, the vctrl window's misreads and offsets (fll bench), and a start from rest in
each selected mode (vco_start bench).

Block benches that carry no row of the specification (schematic, typical unless stated):

| block | figure | value | bench |
|---|---|---|---|
| oscillator | port swing, core current | 2.87 to 3.12 Vppd, 4.09 mA | tuning |
| oscillator | Kvco at code 8, low mode | 147.7 MHz/V | spur |
| oscillator | mode ratio | 1.047 | vco_mode |
| isolation buffer | swing into the sampler, typical / slow / fast | 424 / 391 / 450 mV differential peak | ss_buffer |
| isolation buffer | reverse isolation, supply current, port load | 47 dB, 1.16 mA, 66 fF | ss_buffer |
| detector | gain, held slope at the lock point | 0.034 µA/ps, 11.3 mV/ps (slow 0.025, 9.9; fast 0.042, 12.3) | loop, sweep |
| loop, transistor run | count, detector gain from the filter's charge | 29.9997, 0.0333 µA/ps (slow 29.9997, 0.0249; fast 29.9995, 0.051, CI run before C2 took the measured varactor load) | loop |
| dividers | divide by 30 from 4.2 to 6.0 GHz at 0.3 V peak | typical, slow and fast | divider |
| dividers | div2_cml free-running frequency, chain output with no input | 7.03 GHz, no output | divider |
| helper PFD | narrow / wide window | ±0.39 / ±0.99 ns | fll |
| helper pump | up / down current at ratio 13, mismatch | 257 / 260 µA, 3.3% | fll |
| vctrl window | thresholds against vcm | -137 / +135 mV | fll |
| loop filter | R, C1, C2 (measured), zero, pole | 16.3 kΩ, 24.0 pF, 1.27 pF, 0.41 MHz, 8.1 MHz | fll |
| bias | ib_vco, ib_cml, ib_pump, ib_fll, ib_buf, ib_ssa | 100, 100, 20, 20, 100, 100 µA | bias |
| output buffer | swing into the serializer input, current | 868 mVppd, 4.0 mA | buffer |

What is not met, and every part not yet built, is listed in `signoff/pending`, which CI prints.

## Commands

The loop bench (settling run and transistor run) at the typical corner:

    make loop

The tests, as CI runs them (`.ci/run` installs what they use first):

    make test

`make test` runs the measurement tests with pytest and then `signoff run` on every configuration in
`signoff/`. `make sim BENCH=tuning CORNER=slow` runs one bench at one corner while designing. Both targets
install the measurement package first.

The project needs the `signoff` command, which judges what the project builds and is not part of it. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list, which CI prints. The other tools are ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, with
Python 3.11, NumPy, SciPy, Matplotlib and pytest.

## Layout of the project

| folder | contents |
|---|---|
| `analog/` | one subcircuit a block, and the top level `tobrin.spice` |
| `benches/` | ngspice decks and the command benches that run them, with bench-only models in `benches/lib/` |
| `tobrin_meas/` | measurements on ngspice tables (crossings, spectra, phase, power, lock error and lock point) |
| `model/` | the loop calculation that sets the filter and pump from measured gains |
| `signoff/` | the configuration, the locked specification tables and the pending list |
| `tests/` | pytest tests, test inputs written here (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the design review table, design notes and plots |

## CPU time of the benches

CPU time of one run at one corner, user time on one core a simulation, measured on this project's machine while
other simulations shared it (so the figures can move by some tens of percent):

| bench | CPU a corner | runs in a signoff run |
|---|---|---|
| loop | 46 min: 25 min settling run, 15 min transistor run, 6 min open-loop runs and sweep | 3 corners |
| tuning | 6.9 to 7.7 min, the most at typical, where one deck runs twice | 3 corners |
| vco_mode | 7.5 to 8.3 min | 3 corners and 8 mismatch samples at typical |
| vco_start | 1.3 to 1.6 min | 3 corners, and the planted fault at 3 corners |
| spur | 5.7 to 7.8 min, the oscillator and kick runs included | 3 corners |
| fll | 2.7 to 3.3 min | 3 corners |
| divider | 3.7 min | none (no row yet, `make sim BENCH=divider`) |
| ss_buffer, bias, buffer | under 10 s each | none (no row yet) |

The last CI run on a clean clone took 262 CPU minutes (15,728 s of user time) and 61 minutes on this machine's
8 cores, more than the 200 CPU minutes that CI may use, because the isolation buffers and their samplers made
every oscillator run slower and the loop bench's two runs still take about 46 CPU minutes a corner. It is listed
in `signoff/pending` (ci_cpu_time). The loop bench, listed first, sets CI's wall time.
