# Port load with the isolation buffer

## Range moved up

The first ss_buffer presented about 13 fF on each port, where the sampler it replaced had presented about 70 fF. In the tuning bench at typical the high mode then ran at 5.29 GHz at code 0 and vcm + 0.4 V, against 5.096 GHz before, about 4% up. The bands had been placed with the sampler's load, so the whole range would have moved up by a similar share, and the low end at 4.486 GHz (4.511 GHz at fast) would have lost the 4.65 GHz limit.

Each buffer input now carries a fixed MIM trim to vss (37 fF with the final 50 fF coupling cap), which brings the port load to 66 fF at typical. The trim is MIM, so it moves with the cap corner in the same direction as the banks. Taking the same capacitance out of the core's fixed capacitance instead would save the trim's area, but it would change the core.

Tuning bench at typical (`signoff sim signoff/tobrin.toml tuning --corner typical`), schematic:

| figure | earlier loads (README) | with ss_buffer |
|---|---|---|
| lowest frequency (GHz) | 4.486 | 4.486 |
| highest frequency (GHz) | 5.096 | 5.087 |
| least band overlap (MHz) | 82.6 | 77.6 |
| Kvco at code 8, low / high mode (MHz/V) | 155 / 172 | 148 / 164 |
| port swing (Vppd) | 2.85 to 3.11 | 2.87 to 3.12 |
| core current (mA) | 4.10 | 4.09 |

Slow and fast were not run with the new loads.

## Tuning deck stopped by the varactor model

While the loads were being changed, the high-mode deck at vcm + 0.4 V (tuning_high_high) stopped at typical three times with `out of range for cosh` in a core B varactor and then `Timestep too small` at the core's ibias node, between 9.5 and 12.7 ns, where nothing changes in that deck. The Kvco deck in the spur bench stopped the same way at fast, at 34.9 ns. The same decks ran with the earlier loads, and with the new loads at a 3.9 ps step or with gmin = 1e-10.

Cutting the loads down by hand on the failing deck showed that it stopped only with a sampler on a buffer output and with the small pfet gates that vco_loads then hung on the sampler's hold nodes (sp, sn) to stand in for the pump's input. Without those gates the deck ran, and so did the whole tuning bench at typical (the table above). The hold nodes of the dummy half float whenever that half holds, and the pump's gates add nothing that the ports can see, so vco_loads now leaves the hold nodes bare, as it did before. We take the failures for the varactor model's Newton overflow described in varactor_newton_overflow.md, which these nearly floating nodes made more likely. Other circuit changes can bring it back, and a retry at a slightly different step in the oscillator benches would catch it.
