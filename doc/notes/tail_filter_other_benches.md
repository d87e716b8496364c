# Other benches after the tail filter

The tail filter changes how vco_core behaves at its en pin and at its operating point, and three benches outside the oscillator set depend on both. These were found while running the noise bench and reading the others, and are not fixed here.

## Operating point of the open-loop decks

The noise bench at typical stopped in the loop bench's open-loop deck (bank_low.sp): the first direct Newton iteration of its operating point printed `Error: -2681.51 out of range for cosh` in a core B varactor, gmin stepping then converged, and the error scan failed the run. The same deck with `.options method=trap noopiter` and an `op` analysis in place of the transient converged without the error (typical, schematic). The oscillator benches already start their operating points with gmin stepping for the same reason. The open-loop decks in the loop bench (and through them the model and noise benches) need the same option. In a copy of the project with that option added to the loop bench's open-loop deck, the noise bench then stopped in its own kick deck (kicks.sp) with the same overflow, so the noise bench's decks need it too.

## Decks that raise en at the start

The spur bench's oscillator deck raises en at 0.2 ns and kicks the cores at 3 ns. With the filter the tails reach 90% of their current 300 to 440 ns after en rises, so a kick at 3 ns finds the cores without current. That deck should hold en high from its operating point, as the tuning bench now does. The spur bench was not run with the new core.

## Port common mode while the tails are off

The replica that makes vcm now takes its current from the filtered node, so vcm falls while en is low and comes back with the tails. The loop filter's hold follower and the vctrl window take vcm, so vctrl is held at a falling reference during every tails-off gap and recovers within the same 0.3 to 0.6 µs. No top-level run of a mode change has been made with the new core.
