# Attempt flags and register writes during a mode change

Two faults of tobrin_ctrl were found in review, and both are fixed in the RTL with a logic bench case each. The figures below come from the logic bench (`signoff sim signoff/tobrin.toml logic --corner typical`, model with Icarus), run once on the fixed RTL and once on the RTL before the fix with the same testbench.

## Flags on the pins

The out_of_band and cal_fail pins were copies of the sticky STATUS bits. After a failed attempt, a new search (override release, restart, rate write or loss of lock) locked again with the pin still high, so lock and out_of_band stood together until the bit was written.

We now keep two sets of flags:

| flag | set | cleared |
|---|---|---|
| STATUS out_of_band, cal_fail, lost_lock | at the end of a failed attempt, at loss of lock | by writing a 1 to the bit |
| out_of_band and cal_fail pins | at the end of a failed attempt | when the sequencer leaves Failed or Idle, that is, at every new attempt |

The pin flags can only be set on the transition into Failed, and Locked is reached only through the search, so neither pin can be high with lock. A disable write keeps the pins of the last attempt until the next enable.

The band_override case locks at 160 MHz, writes OVERRIDE 0x70 (high mode, bank 0 forced), waits for out_of_band, releases the override, relocks and holds for 10 µs. Before the fix it counted 805 ctrl_clk cycles with lock and out_of_band high together and failed 3 of its 9 checks. After the fix it counts none, the pin is low within three cycles of the release, and the STATUS bit reads 1 until it is written.

## Writes during a mode change

A mode change runs TailsOff (9 cycles of ctrl_clk with vco_en low), Switch (mode_h and mode_l change on its first edge, 9 cycles) and TailsOn (81 cycles, the 1 µs wait). A CTRL restart, a rate write or an OVERRIDE write used to send the sequencer straight to Settle. On the last TailsOff cycle the same edge also latched the new mode, so vco_en rose with the switch change. During Switch the tails came back before the switches had settled for the full wait.

A restart that arrives in TailsOff, or in Switch before its last cycle, is now held in `restart_pending` and taken at the end of Switch, which goes to Settle instead of TailsOn. Settle keeps the tails on and vctrl held for 1 µs, as TailsOn does. A write on the last Switch cycle goes to Settle directly, which is the same edge. A disable write still goes to Idle at once and drops the pending restart, which keeps the tails off.

The mode_writes case forces a mode change with an OVERRIDE write and aims a second write at each of 101 edges, from the edge before vco_en falls to the first edge after TailsOn, for each of a restart, a rate write and an OVERRIDE write (303 trials). Each trial passes when every switch change has vco_en low on the 8 samples before and after it, mode_h and mode_l never agree, and the trial ends in the new mode with the tails on. Before the fix, 27 trials failed, the writes on edges 9 to 17 (the last TailsOff cycle and the first eight Switch cycles) of every kind, and the model flagged the switch change with the tails on. After the fix all 303 pass.
