# Tobrin

Tobrin is a 4.8 GHz sub-sampling PLL for the transmit clock of a 9.6 Gb/s half-rate serializer, delivered as
hard IP on SKY130 at 1.8 V (±5%) from -40 to 125 °C. A dual-core LC oscillator, coupled through a
single-centre-tapped switched inductor, is sampled directly at each reference edge, so the divider and pump
noise are not multiplied by N² in band. A dead-zone frequency loop brings the oscillator into the sampler's
capture range and then only reports. The control logic picks the oscillator mode and bank before either loop
runs.

```
 REF_IN ─► ref_squarer ──┬────────────────► ss_pulser ─► ss_pump ─┐
 (sine)                  │  sample clock                           │
                         ├─► ss_sampler (main + dummy) ◄──────┐    ▼
                         ├─► fll_pfd ─► fll_pump ──────────► loop_filter ─► vctrl
                         └─► tspc_div2 ─► ctrl_clk 80 MHz     │    ▲         │
                                 ▲                            │    │ hold    ├─► vctrl_window
 tobrin_ctrl (SV) ◄─ cnt_clk ◄ div4 ◄┬ div15_tspc ◄ cml2cmos ◄ div2_cml ◄ vco_core + coil
   mode, bank, enables, hold, gain ──┘                                       │
                                                       CLK_OUT ◄ out_buffer ◄┘
```

Every analog block is a hand-written SPICE subcircuit in `analog/`, one block a file, with the reason for
each size beside the device. The coil is a set of coupled pi models and sits outside the drawn core. The
control logic (`tobrin_ctrl`), the real-number model, the noise budget and the oscillator layout are not
built yet. They are listed in `signoff/pending` with every row that they will cover.

## Results

All figures are from schematic runs (`signoff sim`, one bench at one corner) of the committed netlists,
with junction areas and estimated wire loads. Nothing is drawn or extracted yet, and the model does not exist
yet. Typical is tt, 1.8 V, 27 °C; slow is ss, 1.71 V, 125 °C with high resistors and capacitors; fast is
ff, 1.89 V, -40 °C with low resistors and capacitors.

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| lowest frequency (GHz) | at most 4.65 | 4.486 | 4.453 | 4.511 | tuning |
| highest frequency (GHz) | at least 4.88 | 5.096 | 5.094 | 5.086 | tuning |
| least band overlap (MHz) | at least 1 | 82.6 | 67.9 | 88.0 | tuning |
| high and low mode start, mode change | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | vco_mode |
| other resonance, high / low mode (dBc) | at most -40 | -90.6 / -92.2 | -73.7 / -91.8 | -88.5 / -93.0 | vco_mode |
| core synchronisation, high / low (deg) | at most 10 | 0.29 / 0.19 | 0.55 / 0.42 | 0.10 / 0.06 | vco_mode |
| the same over 8 mismatch samples (worst) | as above | -78.6 dBc, 0.38 deg, all start | | | vco_mode |
| output swing at the serializer input (mVppd) | at least 400 | 981 | 1030 | 858 | vco_mode |
| reference spur, vctrl ripple (dBc) | at most -45 | -65.8 | -72.0 | -71.7 | spur |
| sampling-edge error, last ten cycles (ps) | at most 5 | 15.5, not met | | | loop |
| divider ratio error, last ten cycles (ppm) | at most 100 | 8.4 | | | loop |
| power in lock (mW) | at most 36 | 20.7 | | | loop |

The spur figure takes the oscillator's own gain (155 MHz/V) and amplitude (1.47 V differential peak) from a
short run of the oscillator at the same corner. Blank cells were not run with the committed netlists and are
first filled by CI. The loop figures come from the loop bench with its committed presets, the whole loop on transistors
(0.3 µs at 50 steps a cycle), and power includes a logic estimate of 0.5 mW until the logic is synthesised.

Block benches that carry no row of the specification (schematic, typical unless stated):

| block | figure | value | bench |
|---|---|---|---|
| oscillator | Kvco at mid vctrl, low / high mode | 155 / 172 MHz/V | tuning |
| oscillator | port swing, core current, vcm | 2.85 to 3.11 Vppd, 4.10 mA, 0.729 V | tuning |
| oscillator | mode ratio | 1.047 | vco_mode |
| dividers | divide by 30 from 4.2 to 6.0 GHz at 0.3 V peak | typical, slow and fast | divider |
| dividers | div2_cml free-running frequency, chain output with no input | 7.03 GHz, no output | divider |
| dividers | chain power | 4.38 mW | divider |
| sampling path | pulse width over the reference period | 0.448 | spur |
| helper PFD | narrow / wide window | ±0.39 / ±0.99 ns | fll |
| helper pump | up / down current at ratio 13, mismatch | 257 / 260 µA, 3.3% | fll |
| vctrl window | thresholds against vcm | -137 / +135 mV | fll |
| bias | ib_vco, ib_cml, ib_pump, ib_fll, ib_buf | 100, 100, 20, 20, 100 µA | bias |
| output buffer | swing into the serializer input, current | 868 mVppd, 4.0 mA | buffer |

What is not met, and every part not yet built, is listed in `signoff/pending`, which CI prints.

## Commands

The closed loop on transistors at the typical corner:

    make loop

The tests, as CI runs them (`.ci/run` installs what they use first):

    make test

`make test` runs the measurement tests with pytest and then `signoff run` on every configuration in
`signoff/`. `make sim BENCH=tuning CORNER=slow` runs one bench at one corner while designing.

The project needs the `signoff` command, which judges what the project builds and is not part of it. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list, which CI prints. The other tools are ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, with
Python 3.11, NumPy, SciPy, Matplotlib and pytest.

## Layout of the project

| folder | contents |
|---|---|
| `analog/` | one subcircuit a block |
| `benches/` | ngspice decks and the command benches that run them, with bench-only models in `benches/lib/` |
| `tobrin_meas/` | measurements on ngspice tables (crossings, spectra, phase, power, lock error) |
| `model/` | the loop calculation that sets the filter and pump from measured gains |
| `signoff/` | the configuration, the locked specification table and the pending list |
| `tests/` | pytest tests, test inputs written here (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the design review table, design notes and plots |

## CPU time of the benches

CPU time of one run at one corner, user time on one core a simulation, measured on this project's machine while
other simulations shared it (so the figures can move by some tens of percent):

| bench | CPU a corner | runs in a signoff run |
|---|---|---|
| tuning | 6.9 to 7.7 min, the most at typical, where one deck runs twice | 3 corners |
| vco_mode | 7.5 to 8.3 min | 3 corners and 8 mismatch samples at typical |
| vco_start | 1.3 to 1.6 min | 3 corners, and the planted fault at 3 corners |
| divider | 3.7 min | none (no row yet, `make sim BENCH=divider`) |
| spur | 4.0 min, the oscillator run included | 3 corners |
| fll | 2.7 to 3.3 min | 3 corners |
| bias, buffer | under 3 s each | none (no row yet) |
| loop | 21 to 32 min | 3 corners |

A whole signoff run therefore takes about four hours of CPU. On this machine's 8 cores a run without the loop
bench took 30 minutes of wall time (25 for the rows and 5 for the planted fault), and in the whole run the loop
bench started only after about 20 minutes, so CI takes about an hour. On a 2-core machine it would come close
to CI's 120-minute limit, which the next changes must bring down.
