# Helper pump ratio in the fll bench

The fll bench ran fll_pump at ratio 13 (257 µA at typical), set by a parameter in its own decks, while the top
level `tobrin` instantiates the cell without one and so takes its default ratio of 5 (99 µA). The bench therefore
judged a larger pump than the one delivered. The model bench found it, because it reads the pump current from
the top level's instance.

We kept the delivered ratio and took the parameter out of `benches/fll_static.sp` and `benches/fll_pfd.sp`, so
the bench now uses the cell's own value, as the loop, spur and model benches do for loop_filter. I_fll·R stays
above 1 V at every corner (1.62, 1.94 and 1.35 V at typical, slow and fast), which the helper loop's margin
needs.

`signoff sim signoff/tobrin.toml fll --corner CORNER` after the change (schematic):

| figure | typical | slow | fast |
|---|---|---|---|
| up / down current (µA) | 98.8 / 100.0 | 99.1 / 100.0 | 98.7 / 100.0 |
| switched-off pump charge (fC), limit 200 | 21.9 | 29.4 | 14.7 |
| PFD pulses with the pump off, at least 1 | 39 | 27 | 51 |
| window misreads, offsets (mV) | 0, -137 / +135 | 0, -128 / +128 | 0, -145 / +142 |
