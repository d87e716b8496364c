# Attempt flags and register writes during a mode change

Two faults of tobrin_ctrl were found in review, and both are fixed in the RTL with a logic bench case each. The figures below come from the logic bench (`signoff sim signoff/tobrin.toml logic --corner typical`, model with Icarus), run once on the fixed RTL and once on the RTL before the fix with the same testbench.

## Flags on the pins

The out_of_band and cal_fail pins were copies of the sticky STATUS bits. After a failed attempt, a new search (override release, restart, rate write or loss of lock) locked again with the pin still high, so lock and out_of_band stood together until the bit was written.

We now keep two sets of flags:

| flag | set | cleared |
|---|---|---|
| STATUS out_of_band, cal_fail, lost_lock | at the end of a failed attempt, at loss of lock | by writing a 1 to the bit |
| out_of_band and cal_fail pins | at the end of a failed attempt, unless a write restarts the search on that edge | when the sequencer leaves Failed or Idle, that is, at every new attempt |

The pin flags can only be set on the transition into Failed, and Locked is reached only through the search, so neither pin can be high with lock. A disable write keeps the pins of the last attempt until the next enable.

The band_override case locks at 160 MHz, writes OVERRIDE 0x70 (high mode, bank 0 forced) and waits for out_of_band. It then restarts the search with the override kept, releases the override on the last edge of that attempt, relocks and holds for 10 µs. Before the fix, in its earlier form with the release written after the flag, it counted 805 ctrl_clk cycles with lock and out_of_band high together and failed 3 of its 9 checks. After the fix it counts none, the pin is low within three cycles of the restart, and the STATUS bit reads 1 until it is written.

## Writes on the last edge of an attempt

An attempt ends in Trial, Confirm or Detect on the edge that takes the counter's done. A restart, rate or OVERRIDE write on that same edge sent the sequencer to Settle, while the case statement set the attempt flag. The flag was cleared on the next edge, because the sequencer had left Failed, so out_of_band or cal_fail stood high for one ctrl_clk cycle during the new search.

The attempt flags are now set only when no write restarts the search on that edge. The sticky STATUS bits are still set, because the attempt did end in failure. A disable write is not a restart, so an attempt that ends on its edge still sets the pins, and they stay until the next enable.

Two bench cases aim a write at that edge, found as the negedge at which the counter's done is high in the last window of the attempt. The sticky bit is cleared before, and it must read 1 after the write to show that the attempt really ended there.

- attempt_writes runs with a dead oscillator and a silent divider, so the first window of every search counts nothing and ends it with cal_fail. A first attempt without a write shows the pin rising two samples after the aimed negedge. Three attempts then get a restart, a rate write and an OVERRIDE write on their last edge, and cal_fail must stay low until the next attempt ends. That last attempt gets no write, and its pin must rise.
- band_override releases the override on the last edge of an attempt at the forced code, and out_of_band must stay low until lock.

All four aimed writes pass on the fixed RTL (logic bench, `signoff sim signoff/tobrin.toml logic --corner typical`, model with Icarus). Run once with the RTL before the fix, all four fail, and out_of_band is high on one sample after the release.

## Writes during a mode change

A mode change runs TailsOff (9 cycles of ctrl_clk with vco_en low), Switch (mode_h and mode_l change on its first edge, 9 cycles) and TailsOn (81 cycles, the 1 µs wait). A CTRL restart, a rate write or an OVERRIDE write used to send the sequencer straight to Settle. On the last TailsOff cycle the same edge also latched the new mode, so vco_en rose with the switch change. During Switch the tails came back before the switches had settled for the full wait.

A restart that arrives in TailsOff, or in Switch before its last cycle, is now held in `restart_pending` and taken at the end of Switch, which goes to Settle instead of TailsOn. Settle keeps the tails on and vctrl held for 1 µs, as TailsOn does. A write on the last Switch cycle goes to Settle directly, which is the same edge. A disable write still goes to Idle at once and drops the pending restart, which keeps the tails off.

The mode_writes case forces a mode change with an OVERRIDE write and aims a second write at edges from the edge before vco_en falls (edge 0) to the first edge after TailsOn (edge 100), for each of a restart, a rate write and an OVERRIDE write. Each trial passes when every switch change has vco_en low on the 8 samples before and after it, mode_h and mode_l never agree, and the trial ends in the new mode with the tails on. When every one of the 101 edges was aimed at (303 trials), 27 trials failed before the fix, the writes on edges 9 to 17 (the last TailsOff cycle and the first eight Switch cycles) of every kind, and the model flagged the switch change with the tails on. After the fix all 303 passed.

The case aims at every one of the 101 edges, 303 trials in all. A sample of the TailsOn edges (every eighth) was tried to save about 300 µs of model time, but the whole sweep costs only about 2 CPU s more on this machine, so it was kept.
