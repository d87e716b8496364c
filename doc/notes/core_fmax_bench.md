# Highest frequency of the drawn core

The drawn oscillator core has a configuration of its own, `signoff/vco_core.toml`, of kind analog. Its one row, core_f_max, needs at least 4.88 GHz from the core bench (`benches/core.py`, figure core.f_max_ghz) at typical, slow and fast, on the extracted core once it is drawn.

## Bench

The core bench runs the tuning bench's deck for the high mode at vcm + 0.4 V, cut to its first dwell. On the schematic it therefore gives the same figure as the tuning bench's f_max_ghz (row range_high). The deck holds:

- vco_core with the coil model, and the loads as the top level wires them (`benches/lib/vco_loads.spice`): div2_cml on core A, out_buffer with the serializer input on core B, an ss_buffer and ss_sampler on each core, and the unbiased divider and buffer copies
- the bias cell, enabled from the start, feeding the core and every load
- high mode (mode_h at vdd, mode_l at 0), empty bank (b0 to b3 at 0) and en high
- vctrl at vcm + 0.4 V through 100 Ω and 2 pF, the high end of the tuning range, which the tuning bench also uses
- sampler clocks held with the main sampler tracking

The run starts from the operating point, a 300 fC kick at 0.3 ns starts the cores, and it ends at 2.55 ns. Trap runs at a held 3 ps step with KLU. The frequency is read on v(p1) − v(p3) from rising and falling edges over 2.05 to 2.55 ns. A deck that stops runs once more at 2 ps with the default solver, which reads 1.2 to 1.9 MHz higher (see "CPU time of the tuning bench"). The bench prints f_max_ghz, port_mvppd, vcm_v, core_supply_ma and cpu_s, and exits non-zero when ngspice fails or the table lacks the dwell.

We ran the typical deck on to 8 ns once. Every 0.5 ns reading from 2.05 ns on lay within 5.0968 to 5.0980 GHz, so the short run reads the settled frequency within about 1 MHz on the schematic.

## Configuration

Only vco_core is a cell, with `layout = "build/layout/vco_core.gds"`. The coil model and the load schematics come in through `[spice] include`, and the bench includes `analog/bias.spice` itself because the netlist that signoff writes holds vco_core alone. A first version listed the bias cell and the loads as cells without a layout. signoff then reported the row as not measured, because those cells have no layout, so it could never have been judged on the extracted core.

The cell also names its extraction, `build/layout/vco_core.spice` (`extracted`), which `make layout` writes
from Magic's extraction with the parallel fingers joined (see "Drawn oscillator core"). Before the GDS existed,
signoff refused the bench without `--schematic` and failed the row with no run made, so the row and the drc,
lvs and pex checks stood on the pending list until the core was drawn.

## Results on the bare schematic

`PYTHONPATH=$PWD signoff sim signoff/vco_core.toml core --corner CORNER --schematic` and `signoff sim signoff/tobrin.toml tuning --corner CORNER`, at commit 0519202, which holds the schematic of c6a370b. All figures come from the schematic, which has had no wire estimates since c6a370b. The CPU figure is the bench's cpu_s, with the user time of the whole `signoff sim` command in parentheses. Other simulations shared the machine.

| figure | typical | slow | fast |
|---|---|---|---|
| core.f_max_ghz | 5.0979 | 5.1352 | 4.9934 |
| core.port_mvppd | 3328 | 3106 | 3493 |
| core bench CPU (s) | 9.7 (12.4) | 10.9 (14.0) | 11.3 (14.6) |
| tuning.f_max_ghz (range_high) | 5.0979 | 5.1352 | 4.9934 |
| tuning.f_min_ghz (range_low) | 4.4817 | 4.4846 | 4.4443 |
| tuning.overlap_min_mhz (band_overlap) | 75.52 | 49.23 | 77.32 |
| tuning.span_min_mhz | 89.96 | 74.10 | 84.44 |
| tuning.step_max_mhz | 27.60 | 34.95 | 20.32 |
| tuning bench CPU (s) | 241 (246) | 239 (243) | 256 (261) |

No deck stopped, so the 2 ps retry did not run. The two benches agree to the last printed digit at every corner. Once the GDS exists, the row costs about 35 CPU seconds of simulation over the three corners on the schematic, and more by the extraction's factor.

These are the figures before extraction. With wire estimates and the earlier sizes, the CI run of d73eacb read f_max_ghz of 5.025, 5.061 and 4.923 GHz, so the bare schematic now reads 70 to 74 MHz higher. At fast the row keeps 113 MHz (2.3%) on the bare schematic, which allows about 4.7% more tank capacitance from the drawn wiring before the row fails.

## Results on the extraction

The extraction put about 155 fF of wiring on each port, and with the 400 um coil the core bench read
4.5029 / 4.5233 / 4.4322 GHz (typical / slow / fast, signoff's own extraction of the layout of commit 7e659d5). The coil was
then brought down to 349 um (see "Drawn oscillator core"). The full `signoff run signoff/vco_core.toml` of
commit 2ef042d, on the joined-finger extraction, met the row at every corner, and so did the CI run of commit
5b27334, whose figures are in the README.
