# Port load with the isolation buffer

## Range moved up

The first ss_buffer presented about 13 fF on each port, where the sampler it replaced had presented about 70 fF. In the tuning bench at typical the high mode then ran at 5.29 GHz at code 0 and vcm + 0.4 V, against 5.096 GHz before, about 4% up. The bands had been placed with the sampler's load, so the whole range would have moved up by a similar share, and the low end at 4.486 GHz (fast: 4.511 GHz) would have lost the 4.65 GHz limit.

We added a 50 fF MIM trim from each buffer input to vss, which brings the port load to 66 fF at typical. The tuning bench at typical then gave 4.481 to 5.081 GHz with 77 MHz of least overlap (schematic, see below). The trim is MIM, so it moves with the cap corner in the same direction as the banks. Taking the same capacitance out of the core's fixed capacitance instead would save the trim's area, but it would change the core.

## Tuning deck stopped by the varactor model

With the new loads, the high-mode deck at vcm + 0.4 V (tuning_high_high) stopped at typical with `out of range for cosh` in a core B varactor and then `Timestep too small` at the core's ibias node, at 12.7 ns without the trim and at 9.5 ns with it. Nothing changes in that deck at those times. The same deck with the earlier loads ran to the end. The same deck with the new loads and a 3.9 ps step in place of 4 ps also ran to the end, so we take it for the varactor model's Newton overflow described in varactor_newton_overflow.md, moved to a new place by the new circuit.

The tuning figures above therefore come from the six decks of the bench run by hand, with tuning_high_high at a 3.9 ps step and the other five as the bench writes them. The bench itself (`signoff sim signoff/tobrin.toml tuning --corner typical`) still stops on that deck. It needs a retry at a slightly different step, or a varactor model that cannot overflow, and that change is outside the cells touched here.

| figure | earlier loads (README) | with ss_buffer |
|---|---|---|
| lowest frequency (GHz) | 4.486 | 4.481 |
| highest frequency (GHz) | 5.096 | 5.081 |
| least band overlap (MHz) | 82.6 | 77.1 |
| Kvco at code 8, low / high mode (MHz/V) | 155 / 172 | 146 / 161 |
| port swing (Vppd) | 2.85 to 3.11 | 2.88 to 3.13 |
